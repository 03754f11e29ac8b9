comparator input-referred noise, estimated from .noise on the frozen integration phase
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* clocked copy: sets the integration time and the preamp gain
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

* frozen preamp: tail on, integration nodes held at mid-swing through large inductors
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

* frozen latch: tail on, pull-down gates at the common mode where the preamp hands over, which
* the control block sets to vdd less the pull-down threshold once the operating point is known
vlatchdiff vld 0 dc 0 ac 1
vlatchcm lcm 0 {vdd-0.5}
eldp ldip 0 vol='v(lcm) + 0.5*v(vld)'
eldn ldin 0 vol='v(lcm) - 0.5*v(vld)'
xllat ldip ldin fclkb loutp loutn vdda vss latch
xlsr loutp loutn lq lqb vdda vss sr_latch

* wire loads of the drawn comparator, from its extraction, since this bench stays on the schematic
ctdip tdip vss 8.0f
ctdin tdin vss 8.2f
cttail xtpre.tail vss 10.2f
ctoutp toutp vss 10.0f
ctoutn toutn vss 10.4f
cttop xtlat.top vss 5.3f
ctclk clk_cmp vss 6.8f
ctclkb tclkb vss 5.0f
ctq tq vss 5.3f
ctqb tqb vss 5.3f
cfdip fdip vss 8.0f
cfdin fdin vss 8.2f
cftail xfpre.tail vss 10.2f
cfoutp foutp vss 10.0f
cfoutn foutn vss 10.4f
cftop xflat.top vss 5.3f
cloutp loutp vss 10.0f
cloutn loutn vss 10.4f
cltop xllat.top vss 5.3f

.control
set num_threads=1
op
let pulldown_vth = @m.xllat.xm6.msky130_fd_pr__nfet_01v8[vth]
let handover = v(vdda) - pulldown_vth
echo "noise pulldown_vth $&pulldown_vth"
alter vlatchcm dc = $&handover

noise v(fdip,fdin) vdiff dec 20 100k 100g
setplot noise1
wrdata noise_psd.txt inoise_spectrum
setplot const

noise v(loutp,loutn) vlatchdiff dec 20 100k 100g
setplot noise3
wrdata latch_psd.txt inoise_spectrum
setplot const

save clk_cmp tdip tdin toutp toutn tinp tinn
tran 20p 32n 0 20p
let input_difference = v(tinp) - v(tinn)
wrdata noise_tran.txt v(clk_cmp) v(tdip) v(tdin) v(toutp) v(toutn) input_difference
.endc
.end
