front end: full-scale sine near Nyquist on one channel, through the multiplexer onto the loaded arrays
.include ../circuits/sample_switch.sp
.include ../circuits/input_mux.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
vss vss 0 0

* comparator held in reset
vclk clk 0 0
ven cmp_en 0 0

* array held in the sampling state through the interface buffers
vdacp9 dacp9_src 0 {vdd}
xdacp9 dacp9_src vss vss vddd vddd dacp9 sky130_fd_sc_hd__buf_2
vdacp8 dacp8_src 0 0
xdacp8 dacp8_src vss vss vddd vddd dacp8 sky130_fd_sc_hd__buf_2
vdacp7 dacp7_src 0 0
xdacp7 dacp7_src vss vss vddd vddd dacp7 sky130_fd_sc_hd__buf_2
vdacp6 dacp6_src 0 0
xdacp6 dacp6_src vss vss vddd vddd dacp6 sky130_fd_sc_hd__buf_2
vdacp5 dacp5_src 0 0
xdacp5 dacp5_src vss vss vddd vddd dacp5 sky130_fd_sc_hd__buf_2
vdacp4 dacp4_src 0 0
xdacp4 dacp4_src vss vss vddd vddd dacp4 sky130_fd_sc_hd__buf_2
vdacp3 dacp3_src 0 0
xdacp3 dacp3_src vss vss vddd vddd dacp3 sky130_fd_sc_hd__buf_2
vdacp2 dacp2_src 0 0
xdacp2 dacp2_src vss vss vddd vddd dacp2 sky130_fd_sc_hd__buf_2
vdacp1 dacp1_src 0 0
xdacp1 dacp1_src vss vss vddd vddd dacp1 sky130_fd_sc_hd__buf_2
vdacp0 dacp0_src 0 0
xdacp0 dacp0_src vss vss vddd vddd dacp0 sky130_fd_sc_hd__buf_2
vdacn9 dacn9_src 0 0
xdacn9 dacn9_src vss vss vddd vddd dacn9 sky130_fd_sc_hd__buf_2
vdacn8 dacn8_src 0 {vdd}
xdacn8 dacn8_src vss vss vddd vddd dacn8 sky130_fd_sc_hd__buf_2
vdacn7 dacn7_src 0 {vdd}
xdacn7 dacn7_src vss vss vddd vddd dacn7 sky130_fd_sc_hd__buf_2
vdacn6 dacn6_src 0 {vdd}
xdacn6 dacn6_src vss vss vddd vddd dacn6 sky130_fd_sc_hd__buf_2
vdacn5 dacn5_src 0 {vdd}
xdacn5 dacn5_src vss vss vddd vddd dacn5 sky130_fd_sc_hd__buf_2
vdacn4 dacn4_src 0 {vdd}
xdacn4 dacn4_src vss vss vddd vddd dacn4 sky130_fd_sc_hd__buf_2
vdacn3 dacn3_src 0 {vdd}
xdacn3 dacn3_src vss vss vddd vddd dacn3 sky130_fd_sc_hd__buf_2
vdacn2 dacn2_src 0 {vdd}
xdacn2 dacn2_src vss vss vddd vddd dacn2 sky130_fd_sc_hd__buf_2
vdacn1 dacn1_src 0 {vdd}
xdacn1 dacn1_src vss vss vddd vddd dacn1 sky130_fd_sc_hd__buf_2
vdacn0 dacn0_src 0 {vdd}
xdacn0 dacn0_src vss vss vddd vddd dacn0 sky130_fd_sc_hd__buf_2

* 1 MS/s sampling through the interface buffer: 375 ns of tracking in every microsecond
vsample sample_src 0 pulse(0 {vdd} 0 100p 100p 374.8n 1u)
xsample sample_src vss vss vddd vddd sample sky130_fd_sc_hd__buf_4

* Channel 0 is the one enabled. Its select drops one cycle after each sampling instant for one
* cycle, as the logic drops it between conversions, and starts low so that its bootstrap
* capacitors charge.
vsel0 sel0_src 0 pwl(0 0 5n 0 5.1n {vdd} 437.8n {vdd} 437.9n 0 500.2n 0 500.3n {vdd} 1437.8n {vdd} r=437.8n)
xsel0 sel0_src vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_2
vidle idle_src 0 0
xsel1 idle_src vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_2
xsel2 idle_src vss vss vddd vddd sel2 sky130_fd_sc_hd__buf_2
xsel3 idle_src vss vss vddd vddd sel3 sky130_fd_sc_hd__buf_2
xsel4 idle_src vss vss vddd vddd sel4 sky130_fd_sc_hd__buf_2
xsel5 idle_src vss vss vddd vddd sel5 sky130_fd_sc_hd__buf_2
xsel6 idle_src vss vss vddd vddd sel6 sky130_fd_sc_hd__buf_2
xsel7 idle_src vss vss vddd vddd sel7 sky130_fd_sc_hd__buf_2
xsel8 idle_src vss vss vddd vddd sel8 sky130_fd_sc_hd__buf_2
xsel9 idle_src vss vss vddd vddd sel9 sky130_fd_sc_hd__buf_2
xsel10 idle_src vss vss vddd vddd sel10 sky130_fd_sc_hd__buf_2
xsel11 idle_src vss vss vddd vddd sel11 sky130_fd_sc_hd__buf_2
xsel12 idle_src vss vss vddd vddd sel12 sky130_fd_sc_hd__buf_2
xsel13 idle_src vss vss vddd vddd sel13 sky130_fd_sc_hd__buf_2
xsel14 idle_src vss vss vddd vddd sel14 sky130_fd_sc_hd__buf_2
xsel15 idle_src vss vss vddd vddd sel15 sky130_fd_sc_hd__buf_2
xsel16 idle_src vss vss vddd vddd sel16 sky130_fd_sc_hd__buf_2
xsel17 idle_src vss vss vddd vddd sel17 sky130_fd_sc_hd__buf_2
xsel18 idle_src vss vss vddd vddd sel18 sky130_fd_sc_hd__buf_2
xsel19 idle_src vss vss vddd vddd sel19 sky130_fd_sc_hd__buf_2
xsel20 idle_src vss vss vddd vddd sel20 sky130_fd_sc_hd__buf_2
xsel21 idle_src vss vss vddd vddd sel21 sky130_fd_sc_hd__buf_2
xsel22 idle_src vss vss vddd vddd sel22 sky130_fd_sc_hd__buf_2
xsel23 idle_src vss vss vddd vddd sel23 sky130_fd_sc_hd__buf_2
xsel24 idle_src vss vss vddd vddd sel24 sky130_fd_sc_hd__buf_2
xsel25 idle_src vss vss vddd vddd sel25 sky130_fd_sc_hd__buf_2
xsel26 idle_src vss vss vddd vddd sel26 sky130_fd_sc_hd__buf_2
xsel27 idle_src vss vss vddd vddd sel27 sky130_fd_sc_hd__buf_2
xsel28 idle_src vss vss vddd vddd sel28 sky130_fd_sc_hd__buf_2
xsel29 idle_src vss vss vddd vddd sel29 sky130_fd_sc_hd__buf_2
xsel30 idle_src vss vss vddd vddd sel30 sky130_fd_sc_hd__buf_2
xsel31 idle_src vss vss vddd vddd sel31 sky130_fd_sc_hd__buf_2
xsel32 idle_src vss vss vddd vddd sel32 sky130_fd_sc_hd__buf_2

* 484.375 kHz, 0.5 V peak on each input, through 1 kOhm per side; the idle channels sit at vcm
vsigp srcp cm sin(0 0.5 484.375k 0 0 11)
vsign srcn cm sin(0 -0.5 484.375k 0 0 11)
rinp srcp ch0p 1k
rinn srcn ch0n 1k

xmux ch0p ch0n
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ muxp muxn vdda vss input_mux

xadc muxp muxn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc

.control
save sample xadc.topp xadc.topn
* A 4 ns maximum step gives each held value within 0.001 LSB of a 1 ns step, in under half the time.
tran 1n 16.5u 0 4n
echo "pattern sine 484.375e3"
linearize sample xadc.topp xadc.topn
wrdata tracking.txt sample xadc.topp xadc.topn
.endc
.end
