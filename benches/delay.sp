comparator decision delay at 1 mV overdrive
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* 16 MHz clock through 100 Ohm with 250 ps edges, gated as in the converter
vclk clk_src 0 pulse(0 {vdd} 0 250p 250p 31n 62.5n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 437.5n 0 437.7n {vdd} 499.8n {vdd} 500n 0 r=0)
ren en_src cmp_en 100
xgate clk cmp_en vss vss vdda vdda clk_cmp sky130_fd_sc_hd__nor2b_1
vss vss 0 0

* inputs through 5 kOhm onto array-sized capacitors (9.5 pF, a 48 ns time constant), alternating sign every 500 ns
vinp srcp 0 pwl(0 {vcm-0.5m} 0.499u {vcm-0.5m} 0.5u {vcm+0.5m} 0.999u {vcm+0.5m} 1u {vcm-0.5m} 1.499u {vcm-0.5m} 1.5u {vcm+0.5m} 1.999u {vcm+0.5m} 2u {vcm-0.5m} 2.499u {vcm-0.5m})
vinn srcn 0 pwl(0 {vcm+0.5m} 0.499u {vcm+0.5m} 0.5u {vcm-0.5m} 0.999u {vcm-0.5m} 1u {vcm+0.5m} 1.499u {vcm+0.5m} 1.5u {vcm-0.5m} 1.999u {vcm-0.5m} 2u {vcm+0.5m} 2.499u {vcm+0.5m})
rinp srcp inp 5k
rinn srcn inn 5k
xcp inp vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xcn inn vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69
.ic v(inp)={vcm-0.5m} v(inn)={vcm+0.5m}

* comparator loaded by the interface buffers
xcmp inp inn clk_cmp q qb vdda vss comparator
xbq q vss vss vddd vddd q_buf sky130_fd_sc_hd__buf_1
xbqb qb vss vss vddd vddd qb_buf sky130_fd_sc_hd__buf_1

.control
save clk_cmp q qb
tran 50p 2.5u 0 50p
wrdata delay.txt v(clk_cmp) v(q) v(qb)
.endc
.end
