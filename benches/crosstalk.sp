front end: crosstalk through the multiplexer from a full-scale neighbour to a 0 V channel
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

* Conversions start at 562.5 ns + k us and sample for 375 ns. The sources switch 0.3 ns after
* the clock edge, as the logic's registers would.
* Order of channels: 0 (warm-up), 1, 0, 2, 0, 3, 0. Channel 0 is the 0 V victim, and
* channels 1, 2 and 3 are its neighbours at 0 V, +0.98 V and -0.98 V.
vclk clk_src 0 pulse(0 {vdd} 0 250p 250p 31n 62.5n)
xclk clk_src vss vss vddd vddd clk sky130_fd_sc_hd__buf_4
vsample sample_src 0 pulse(0 {vdd} 562.8n 100p 100p 374.9n 1u)
xsample sample_src vss vss vddd vddd sample sky130_fd_sc_hd__buf_4
ven cmp_en_src 0 pulse(0 {vdd} 937.8n 100p 100p 624.9n 1u)
xen cmp_en_src vss vss vddd vddd cmp_en sky130_fd_sc_hd__buf_4

* selects: each falls one cycle after its sampling instant, and the next rises a cycle later
vsel0 sel0_src 0 pwl(0 0 62.8n 0 62.9n {vdd} 1000.3n {vdd} 1000.4n 0
+ 2062.8n 0 2062.9n {vdd} 3000.3n {vdd} 3000.4n 0
+ 4062.8n 0 4062.9n {vdd} 5000.3n {vdd} 5000.4n 0
+ 6062.8n 0 6062.9n {vdd} 7000.3n {vdd} 7000.4n 0)
vsel1 sel1_src 0 pwl(0 0 1062.8n 0 1062.9n {vdd} 2000.3n {vdd} 2000.4n 0)
vsel2 sel2_src 0 pwl(0 0 3062.8n 0 3062.9n {vdd} 4000.3n {vdd} 4000.4n 0)
vsel3 sel3_src 0 pwl(0 0 5062.8n 0 5062.9n {vdd} 6000.3n {vdd} 6000.4n 0)
vidle idle_src 0 0
xsel0 sel0_src vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_2
xsel1 sel1_src vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_2
xsel2 sel2_src vss vss vddd vddd sel2 sky130_fd_sc_hd__buf_2
xsel3 sel3_src vss vss vddd vddd sel3 sky130_fd_sc_hd__buf_2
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

* arrays held in the sampling state through the interface buffers, as after every conversion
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

* channels through 1 kOhm per side; the idle ones sit at vcm
vch0p src0p cm 0
vch0n src0n cm 0
vch1p src1p cm 0
vch1n src1n cm 0
vch2p src2p cm 0.49
vch2n src2n cm -0.49
vch3p src3p cm -0.49
vch3n src3n cm 0.49
rch0p src0p ch0p 1k
rch0n src0n ch0n 1k
rch1p src1p ch1p 1k
rch1n src1n ch1n 1k
rch2p src2p ch2p 1k
rch2n src2n ch2n 1k
rch3p src3p ch3p 1k
rch3n src3n ch3n 1k

xmux ch0p ch0n ch1p ch1n ch2p ch2n ch3p ch3n
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ muxp muxn vdda vss input_mux

xadc muxp muxn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc

* No step guard through the latch's regeneration: one with corners every 200 ps gave the same
* figure within 0.0002 LSB at tt and ff_hot and took 2.4 times as long.

.control
save sample xadc.topp xadc.topn
tran 1n 6980n 0 4n
echo "pattern crosstalk 0.98"
linearize sample xadc.topp xadc.topn
wrdata crosstalk.txt sample xadc.topp xadc.topn
.endc
.end
