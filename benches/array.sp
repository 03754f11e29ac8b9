array mismatch: every bit of both arrays stepped alone for one mismatch draw
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp

* A weight must come out to well under 0.01 LSB, a few uV on a top plate that moves by up to
* 0.5 V. With reltol 1e-5 no weight moves by more than 0.5 uV (0.0003 LSB) against 1e-6.
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
vss vss 0 0

* comparator held in reset
vclk clk 0 0
ven cmp_en 0 0

* one sampling phase of vcm through 1 kOhm, as at the top level
vsample sample_src 0 pwl(0 0 10n 0 10.1n {vdd} 385n {vdd} 385.1n 0)
xsample sample_src vss vss vddd vddd sample sky130_fd_sc_hd__buf_4
rinp cm vinp 1k
rinn cm vinn 1k

* Each bit leaves the sampling state alone for one hold and returns for the next: the N MSB, the
* P MSB, P bits 8 to 0, then N bits 8 to 0. Every level is read at the end of its hold.
* With the comparator in reset its tail node floats, and a top plate that rises above its earlier
* levels drags it up for microseconds, which pulls the top plate along. Both top plates are first
* lifted by half a volt, which leaves the P steps flat to 0.1 uV. The N MSB step still creeps, by
* 4 uV (0.002 LSB) from 60 ns to 100 ns. That belongs to the loaded array, so the hold is fixed.

.param lift=400n drop=900n t0=1000n hold=60n period={2*hold} edge=100p

* N array MSB, stepped first
vdacn9 dacn9_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+0*period} 0 {t0+0*period+edge} {vdd} {t0+0*period+hold} {vdd} {t0+0*period+hold+edge} 0)
xdacn9 dacn9_src vss vss vddd vddd dacn9 sky130_fd_sc_hd__buf_2

* P array, bits 9 to 0
vdacp9 dacp9_src 0 pwl(0 {vdd} {t0+1*period} {vdd} {t0+1*period+edge} 0 {t0+1*period+hold} 0 {t0+1*period+hold+edge} {vdd})
xdacp9 dacp9_src vss vss vddd vddd dacp9 sky130_fd_sc_hd__buf_2
vdacp8 dacp8_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+2*period} 0 {t0+2*period+edge} {vdd} {t0+2*period+hold} {vdd} {t0+2*period+hold+edge} 0)
xdacp8 dacp8_src vss vss vddd vddd dacp8 sky130_fd_sc_hd__buf_2
vdacp7 dacp7_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+3*period} 0 {t0+3*period+edge} {vdd} {t0+3*period+hold} {vdd} {t0+3*period+hold+edge} 0)
xdacp7 dacp7_src vss vss vddd vddd dacp7 sky130_fd_sc_hd__buf_2
vdacp6 dacp6_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+4*period} 0 {t0+4*period+edge} {vdd} {t0+4*period+hold} {vdd} {t0+4*period+hold+edge} 0)
xdacp6 dacp6_src vss vss vddd vddd dacp6 sky130_fd_sc_hd__buf_2
vdacp5 dacp5_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+5*period} 0 {t0+5*period+edge} {vdd} {t0+5*period+hold} {vdd} {t0+5*period+hold+edge} 0)
xdacp5 dacp5_src vss vss vddd vddd dacp5 sky130_fd_sc_hd__buf_2
vdacp4 dacp4_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+6*period} 0 {t0+6*period+edge} {vdd} {t0+6*period+hold} {vdd} {t0+6*period+hold+edge} 0)
xdacp4 dacp4_src vss vss vddd vddd dacp4 sky130_fd_sc_hd__buf_2
vdacp3 dacp3_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+7*period} 0 {t0+7*period+edge} {vdd} {t0+7*period+hold} {vdd} {t0+7*period+hold+edge} 0)
xdacp3 dacp3_src vss vss vddd vddd dacp3 sky130_fd_sc_hd__buf_2
vdacp2 dacp2_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+8*period} 0 {t0+8*period+edge} {vdd} {t0+8*period+hold} {vdd} {t0+8*period+hold+edge} 0)
xdacp2 dacp2_src vss vss vddd vddd dacp2 sky130_fd_sc_hd__buf_2
vdacp1 dacp1_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+9*period} 0 {t0+9*period+edge} {vdd} {t0+9*period+hold} {vdd} {t0+9*period+hold+edge} 0)
xdacp1 dacp1_src vss vss vddd vddd dacp1 sky130_fd_sc_hd__buf_2
vdacp0 dacp0_src 0 pwl(0 0 {lift} 0 {lift+edge} {vdd} {drop} {vdd} {drop+edge} 0 {t0+10*period} 0 {t0+10*period+edge} {vdd} {t0+10*period+hold} {vdd} {t0+10*period+hold+edge} 0)
xdacp0 dacp0_src vss vss vddd vddd dacp0 sky130_fd_sc_hd__buf_2

* N array, bits 8 to 0
vdacn8 dacn8_src 0 pwl(0 {vdd} {t0+11*period} {vdd} {t0+11*period+edge} 0 {t0+11*period+hold} 0 {t0+11*period+hold+edge} {vdd})
xdacn8 dacn8_src vss vss vddd vddd dacn8 sky130_fd_sc_hd__buf_2
vdacn7 dacn7_src 0 pwl(0 {vdd} {t0+12*period} {vdd} {t0+12*period+edge} 0 {t0+12*period+hold} 0 {t0+12*period+hold+edge} {vdd})
xdacn7 dacn7_src vss vss vddd vddd dacn7 sky130_fd_sc_hd__buf_2
vdacn6 dacn6_src 0 pwl(0 {vdd} {t0+13*period} {vdd} {t0+13*period+edge} 0 {t0+13*period+hold} 0 {t0+13*period+hold+edge} {vdd})
xdacn6 dacn6_src vss vss vddd vddd dacn6 sky130_fd_sc_hd__buf_2
vdacn5 dacn5_src 0 pwl(0 {vdd} {t0+14*period} {vdd} {t0+14*period+edge} 0 {t0+14*period+hold} 0 {t0+14*period+hold+edge} {vdd})
xdacn5 dacn5_src vss vss vddd vddd dacn5 sky130_fd_sc_hd__buf_2
vdacn4 dacn4_src 0 pwl(0 {vdd} {t0+15*period} {vdd} {t0+15*period+edge} 0 {t0+15*period+hold} 0 {t0+15*period+hold+edge} {vdd})
xdacn4 dacn4_src vss vss vddd vddd dacn4 sky130_fd_sc_hd__buf_2
vdacn3 dacn3_src 0 pwl(0 {vdd} {t0+16*period} {vdd} {t0+16*period+edge} 0 {t0+16*period+hold} 0 {t0+16*period+hold+edge} {vdd})
xdacn3 dacn3_src vss vss vddd vddd dacn3 sky130_fd_sc_hd__buf_2
vdacn2 dacn2_src 0 pwl(0 {vdd} {t0+17*period} {vdd} {t0+17*period+edge} 0 {t0+17*period+hold} 0 {t0+17*period+hold+edge} {vdd})
xdacn2 dacn2_src vss vss vddd vddd dacn2 sky130_fd_sc_hd__buf_2
vdacn1 dacn1_src 0 pwl(0 {vdd} {t0+18*period} {vdd} {t0+18*period+edge} 0 {t0+18*period+hold} 0 {t0+18*period+hold+edge} {vdd})
xdacn1 dacn1_src vss vss vddd vddd dacn1 sky130_fd_sc_hd__buf_2
vdacn0 dacn0_src 0 pwl(0 {vdd} {t0+19*period} {vdd} {t0+19*period+edge} 0 {t0+19*period+hold} 0 {t0+19*period+hold+edge} {vdd})
xdacn0 dacn0_src vss vss vddd vddd dacn0 sky130_fd_sc_hd__buf_2

xadc vinp vinn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc

.control
set wr_singlescale
set wr_vecnames
save xadc.topp xadc.topn sample_src dacp9_src dacp8_src dacp7_src dacp6_src dacp5_src dacp4_src
+ dacp3_src dacp2_src dacp1_src dacp0_src dacn9_src dacn8_src dacn7_src dacn6_src dacn5_src
+ dacn4_src dacn3_src dacn2_src dacn1_src dacn0_src
tran 1n 3400n
let threshold = 0.5 * vecmax(v(sample_src))
let sampling = v(sample_src) gt threshold
let code_p = 512*(v(dacp9_src) gt threshold) + 256*(v(dacp8_src) gt threshold) +
+ 128*(v(dacp7_src) gt threshold) + 64*(v(dacp6_src) gt threshold) + 32*(v(dacp5_src) gt
+ threshold) + 16*(v(dacp4_src) gt threshold) + 8*(v(dacp3_src) gt threshold) + 4*(v(dacp2_src)
+ gt threshold) + 2*(v(dacp1_src) gt threshold) + 1*(v(dacp0_src) gt threshold)
let code_n = 512*(v(dacn9_src) gt threshold) + 256*(v(dacn8_src) gt threshold) +
+ 128*(v(dacn7_src) gt threshold) + 64*(v(dacn6_src) gt threshold) + 32*(v(dacn5_src) gt
+ threshold) + 16*(v(dacn4_src) gt threshold) + 8*(v(dacn3_src) gt threshold) + 4*(v(dacn2_src)
+ gt threshold) + 2*(v(dacn1_src) gt threshold) + 1*(v(dacn0_src) gt threshold)
let topp = v(xadc.topp)
let topn = v(xadc.topn)
wrdata array.txt topp topn code_p code_n sampling
.endc
.end
