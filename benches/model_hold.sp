model hold: held top-plate difference against input over the whole range
.include ../circuits/sample_switch.sp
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

* arrays held in the sampling state through the interface buffers
vhigh high_src 0 {vdd}
vlow low_src 0 0
xdacp9 high_src vss vss vddd vddd dacp9 sky130_fd_sc_hd__buf_2
xdacp8 low_src vss vss vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xdacp7 low_src vss vss vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xdacp6 low_src vss vss vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xdacp5 low_src vss vss vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xdacp4 low_src vss vss vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xdacp3 low_src vss vss vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xdacp2 low_src vss vss vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xdacp1 low_src vss vss vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xdacp0 low_src vss vss vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xdacn9 low_src vss vss vddd vddd dacn9 sky130_fd_sc_hd__buf_2
xdacn8 high_src vss vss vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xdacn7 high_src vss vss vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xdacn6 high_src vss vss vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xdacn5 high_src vss vss vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xdacn4 high_src vss vss vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xdacn3 high_src vss vss vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xdacn2 high_src vss vss vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xdacn1 high_src vss vss vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xdacn0 high_src vss vss vddd vddd dacn0 sky130_fd_sc_hd__buf_2

* 375 ns of tracking in every 500 ns; the bootstrap capacitors recharge within the 125 ns off,
* and a period of 1 us gave the same held values within 0.2 uV
vsample sample_src 0 pulse(0 {vdd} 0 100p 100p 374.8n 500n)
xsample sample_src vss vss vddd vddd sample sky130_fd_sc_hd__buf_4

* nine levels from -1 V to +1 V differential, each set 1 ns into its tracking phase
vsigp srcp cm pwl(0 -0.5 501n -0.5 502n -0.375 1001n -0.375 1002n -0.25 1501n -0.25 1502n -0.125
+ 2001n -0.125 2002n 0 2501n 0 2502n 0.125 3001n 0.125 3002n 0.25 3501n 0.25 3502n 0.375
+ 4001n 0.375 4002n 0.5)
vsign srcn cm pwl(0 0.5 501n 0.5 502n 0.375 1001n 0.375 1002n 0.25 1501n 0.25 1502n 0.125
+ 2001n 0.125 2002n 0 2501n 0 2502n -0.125 3001n -0.125 3002n -0.25 3501n -0.25 3502n -0.375
+ 4001n -0.375 4002n -0.5)
rinp srcp vinp 1k
rinn srcn vinn 1k

xadc vinp vinn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc

* At the default reltol of 1e-3 the held values at ss_cold stray by up to 0.1 mV from their
* converged values; 1e-4 agrees with trtol=1 on top of it within 0.01 mV.
.options reltol=1e-4
.control
set num_threads=1
save sample xadc.topp xadc.topn
tran 1n 4490n 0 4n
echo "pattern hold -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1"
linearize sample xadc.topp xadc.topn
wrdata hold.txt sample xadc.topp xadc.topn
.endc
.end
