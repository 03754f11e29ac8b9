model switching: the comparator's switching point inside the converter, at a set code near each end
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp

* The model bench writes the array controls of the two set codes, the two input levels and the
* step guard for D1 and D0 of each conversion.
.include model_switching.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vss vss 0 0

* 16 MHz clock; two conversions of 16 cycles from time zero, sample and cmp_en switching 0.3 ns
* after their edges as the logic's registers would
vclk clk_src 0 pulse(0 {vdd} 0 250p 250p 31n 62.5n)
xclk clk_src vss vss vddd vddd clk sky130_fd_sc_hd__buf_4
vsample sample_src 0 pwl(0 0 0.3n 0 0.4n {vdd} 375.3n {vdd} 375.4n 0 1000.3n 0 1000.4n {vdd} 1375.3n {vdd} 1375.4n 0)
xsample sample_src vss vss vddd vddd sample sky130_fd_sc_hd__buf_4
ven cmp_en_src 0 pwl(0 0 375.3n 0 375.4n {vdd} 1000.3n {vdd} 1000.4n 0 1375.3n 0 1375.4n {vdd})
xen cmp_en_src vss vss vddd vddd cmp_en sky130_fd_sc_hd__buf_4

* array controls through the interface buffers
xdacp9 dacp9_src vss vss vddd vddd dacp9 sky130_fd_sc_hd__buf_2
xdacp8 dacp8_src vss vss vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xdacp7 dacp7_src vss vss vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xdacp6 dacp6_src vss vss vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xdacp5 dacp5_src vss vss vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xdacp4 dacp4_src vss vss vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xdacp3 dacp3_src vss vss vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xdacp2 dacp2_src vss vss vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xdacp1 dacp1_src vss vss vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xdacp0 dacp0_src vss vss vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xdacn9 dacn9_src vss vss vddd vddd dacn9 sky130_fd_sc_hd__buf_2
xdacn8 dacn8_src vss vss vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xdacn7 dacn7_src vss vss vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xdacn6 dacn6_src vss vss vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xdacn5 dacn5_src vss vss vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xdacn4 dacn4_src vss vss vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xdacn3 dacn3_src vss vss vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xdacn2 dacn2_src vss vss vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xdacn1 dacn1_src vss vss vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xdacn0 dacn0_src vss vss vddd vddd dacn0 sky130_fd_sc_hd__buf_2

* inputs through 1 kOhm per side
rinp srcp vinp 1k
rinn srcn vinn 1k
rguard guard 0 1k

xadc vinp vinn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc

* Steps of up to 4 ns elsewhere; D1 and D0 keep to the guard's corners while they regenerate.
.control
set num_threads=1
save xadc.topp xadc.topn xadc.clk_cmp xadc.xcmp.outp xadc.xcmp.outn xadc.decision
tran 1n 1985n 0 4n
wrdata switching.txt xadc.topp xadc.topn xadc.clk_cmp xadc.xcmp.outp xadc.xcmp.outn xadc.decision
.endc
.end
