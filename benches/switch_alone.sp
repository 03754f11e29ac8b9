sampling switches alone, resistance over the input range into kit MIM loads
.include ../circuits/sample_switch.sp
.include ../circuits/sample_switch_range.sp

* supplies ramp up from zero, as in the converter
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vss vss 0 0

* input through 1 kOhm to each switch: a normal tracking phase at mid-rail, a step to 0.25 V while
* the switches are off, then a ramp up and down while they are on, 0.15 V beyond the range at each
* end so that the current has settled at 0.4 V and 1.4 V
vinput source 0 pwl(0 0 20n 0.9 700n 0.9 705n 0.25 1300n 0.25 1560n 1.55 1620n 1.55 1880n 0.25)
rmain source in_main 1k
rrange source in_range 1k

* sample from a kit buffer: one tracking phase of 375 ns, the off time, then a long one for the ramp
vsample sample_source 0 pwl(0 0 25n 0 25.1n {vdd} 400n {vdd} 400.1n 0 1025n 0 1025.1n {vdd}
+ 1900n {vdd} 1900.1n 0)
xbuffer sample_source vss vss vddd vddd sample sky130_fd_sc_hd__buf_4

.options trtol=1 reltol=1e-4

* Loads as the converter's switches see them at tt, from the switch bench on the extracted array:
* its array_pf of 10.03 pF on the top plate, and 0.80 pF for both range groups from the charge
* through their 1 kOhm over the same ramp with the top plate held at 0.9 V, so 0.40 pF a group.
* Kit MIM capacitors move with the corner as the array's units do.
xmain in_main top sample vdda vss sample_switch
xtop1 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xtop2 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xtop3 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xtop4 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xtop5 top vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
xtop6 top vss sky130_fd_pr__cap_mim_m3_1 W=21.5 L=21.5

xrange in_range rng sample vdda vss sample_switch_range
xrng rng vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14

.control
set wr_singlescale
set wr_vecnames
save source sample_source in_main top in_range rng
tran 0.1n 1950n
let source_voltage = v(source)
let sample_voltage = v(sample_source)
let main_in = v(in_main)
let main_out = v(top)
let range_in = v(in_range)
let range_out = v(rng)
wrdata switch_alone.txt source_voltage sample_voltage main_in main_out range_in range_out
.endc
.end
