* sample_switch_range: the sampling switch's circuit, sized for one range-unit group
.subckt sample_switch_range in out sample vdda vss

* gate inverter, a quarter of the main switch's, as its load is
XM1 sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 sample_b sample vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* main pair, 1.5 um each. The group's bottom plate is about 0.25 pF, so 0.65 to 1.35 kOhm over
* the corners keeps the resistance change times the load under 90 ps and the time constant
* under 0.35 ns.
XM3 out gate in vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 out sample_b in vdda sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bootstrap capacitor, c0 on the boosted side. The drawn cell's wiring on gate and boost does not
* shrink with the cell, and at 4.5 x 4.5 um it left 1045 ps of resistance change times the load at
* ss_cold on the extracted switch alone; 5.5 x 5.5 um gives 291 ps.
XC1 boost bottom sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5

* recharge and bottom-plate pull-down while off
XM5 boost gate vdda boost sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 bottom sample_b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* capacitor between the input and the gate while on
XM7 bottom gate in vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 gate pass boost boost sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate of XM8, at the kit's minimum width
XM9 pass sample bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 pass gate boost boost sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 pass gate bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate discharge. XM13 is already at the minimum width, so XM12 is half the main switch's
* cascode, not a quarter. At 1 um it let stack fall ahead of the gate and put 1.90 V across XM12
* at ss_cold (the main switch's worst there is 1.76 V). A longer XM13 instead pulled stack 70 mV
* below vss at turn-on at ff_hot.
XM12 gate vdda stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 stack sample_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delayed bottom-plate pull-down. XC2 keeps the main switch's size, because the delay must still
* outlast the turn-on of XM7. XC3 and XM19 are at a quarter. XM18 is at half, because in the drawn
* cell the falling bottom plate kicked late_b 84 mV below vss at ff_hot with 0.5 um; a larger XC3
* held it as well but cost 0.2 uW a switch.
XM15 late sample_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 late sample_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 late vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XM17 late_b late vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 late_b late vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3 late_b vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XM19 bottom late_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends sample_switch_range
