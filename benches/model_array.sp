model array: bit weights, top-plate capacitance and driver time constants, small signal
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp

* supplies; vref carries the stimulus, so a bit at vref moves its top plate by its weight
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 dc {vref} ac 1
vcm cm 0 {vcm}
vss vss 0 0

* switches open and comparator in reset, as while a conversion holds its sample
vclk clk 0 0
ven cmp_en 0 0
vsample sample_source 0 0
xsample sample_source vss vss vddd vddd sample sky130_fd_sc_hd__buf_4
rinp cm vinp 1k
rinn cm vinn 1k

* The open top plates need a DC path for the operating point. 10 MOhm is 600 times the
* impedance of the array at 1 MHz and in quadrature with it, so it moves a weight by about 1e-6.
rbleedp xadc.topp cm 10meg
rbleedn xadc.topn cm 10meg

* test current into each top plate, switched on for the capacitance runs only
itopp 0 xadc.topp dc 0 ac 0
itopn 0 xadc.topn dc 0 ac 0

* Every bit at ground to start with; the control block lifts one bit at a time
.csparam high={vdd}
vdacp9 dacp9_source 0 0
vdacp8 dacp8_source 0 0
vdacp7 dacp7_source 0 0
vdacp6 dacp6_source 0 0
vdacp5 dacp5_source 0 0
vdacp4 dacp4_source 0 0
vdacp3 dacp3_source 0 0
vdacp2 dacp2_source 0 0
vdacp1 dacp1_source 0 0
vdacp0 dacp0_source 0 0
vdacn9 dacn9_source 0 0
vdacn8 dacn8_source 0 0
vdacn7 dacn7_source 0 0
vdacn6 dacn6_source 0 0
vdacn5 dacn5_source 0 0
vdacn4 dacn4_source 0 0
vdacn3 dacn3_source 0 0
vdacn2 dacn2_source 0 0
vdacn1 dacn1_source 0 0
vdacn0 dacn0_source 0 0
xdacp9 dacp9_source vss vss vddd vddd dacp9 sky130_fd_sc_hd__buf_2
xdacp8 dacp8_source vss vss vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xdacp7 dacp7_source vss vss vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xdacp6 dacp6_source vss vss vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xdacp5 dacp5_source vss vss vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xdacp4 dacp4_source vss vss vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xdacp3 dacp3_source vss vss vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xdacp2 dacp2_source vss vss vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xdacp1 dacp1_source vss vss vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xdacp0 dacp0_source vss vss vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xdacn9 dacn9_source vss vss vddd vddd dacn9 sky130_fd_sc_hd__buf_2
xdacn8 dacn8_source vss vss vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xdacn7 dacn7_source vss vss vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xdacn6 dacn6_source vss vss vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xdacn5 dacn5_source vss vss vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xdacn4 dacn4_source vss vss vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xdacn3 dacn3_source vss vss vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xdacn2 dacn2_source vss vss vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xdacn1 dacn1_source vss vss vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xdacn0 dacn0_source vss vss vddd vddd dacn0 sky130_fd_sc_hd__buf_2

xadc vinp vinn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc

* Each bit: its top plate at 1 MHz, where the drivers are short circuits, and at 50 MHz, where
* the phase gives the driver's time constant. Then the top-plate capacitance from the test current.
.control
set num_threads=1
foreach source vdacp0 vdacp1 vdacp2 vdacp3 vdacp4 vdacp5 vdacp6 vdacp7 vdacp8 vdacp9 vdacn0 vdacn1 vdacn2 vdacn3 vdacn4 vdacn5 vdacn6 vdacn7 vdacn8 vdacn9
  alter $source dc = $&high
  ac lin 1 1meg 1meg
  let real_p = real(v(xadc.topp))
  let imag_p = imag(v(xadc.topp))
  let real_n = real(v(xadc.topn))
  let imag_n = imag(v(xadc.topn))
  echo "bit $source 1e6 $&real_p $&imag_p $&real_n $&imag_n"
  destroy ac1
  ac lin 1 50meg 50meg
  let real_p = real(v(xadc.topp))
  let imag_p = imag(v(xadc.topp))
  let real_n = real(v(xadc.topn))
  let imag_n = imag(v(xadc.topn))
  echo "bit $source 5e7 $&real_p $&imag_p $&real_n $&imag_n"
  destroy ac1
  alter $source dc = 0
end
alter vref acmag = 0
alter itopp acmag = 1
alter itopn acmag = 1
ac lin 1 1meg 1meg
let real_p = real(v(xadc.topp))
let imag_p = imag(v(xadc.topp))
let real_n = real(v(xadc.topn))
let imag_n = imag(v(xadc.topn))
echo "impedance 1e6 $&real_p $&imag_p $&real_n $&imag_n"
.endc
.end
