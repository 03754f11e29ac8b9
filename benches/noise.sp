comparator input-referred noise, estimated from .noise on the frozen integration phase
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* clocked copy: sets the integration time and the swing of the integration nodes
vclk clk_src 0 pulse(0 {vdd} 10n 250p 250p 20n 40n)
rclk clk_src clk 100
xgate clk_n vddd vss vss vdda vdda clk_cmp sky130_fd_sc_hd__nor2b_1
xinv clk vss vss vdda vdda clk_n sky130_fd_sc_hd__inv_1
vtp srcp 0 {vcm+0.5m}
vtn srcn 0 {vcm-0.5m}
rtp srcp tinp 1k
rtn srcn tinn 1k
xctp tinp vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xctn tinn vss sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xtpre tinp tinn clk_cmp tdip tdin vdda vss preamp
xtlat tdip tdin tclkb toutp toutn vdda vss latch
xtsr toutp toutn tq tqb vdda vss sr_latch
xtinv clk_cmp vss vss vdda vdda tclkb sky130_fd_sc_hd__inv_1

* frozen copy: tail on, integration nodes held at mid-swing through large inductors
vdiff vd 0 dc 0 ac 1
einp finp 0 vol='vcm + 0.5*v(vd)'
einn finn 0 vol='vcm - 0.5*v(vd)'
vfreeze vfz 0 {vdd-0.3}
lfp vfz fdip 10
lfn vfz fdin 10
vfclk fclk 0 {vdd}
vfclkb fclkb 0 0
xfpre finp finn fclk fdip fdin vdda vss preamp
xflat fdip fdin fclkb foutp foutn vdda vss latch
xfsr foutp foutn fq fqb vdda vss sr_latch

.control
noise v(fdip,fdin) vdiff dec 20 100k 100g
setplot noise1
wrdata noise_psd.txt inoise_spectrum
save clk_cmp tdip tdin toutp toutn
tran 20p 32n 0 20p
wrdata noise_tran.txt v(clk_cmp) v(tdip) v(tdin) v(toutp) v(toutn)
.endc
.end
