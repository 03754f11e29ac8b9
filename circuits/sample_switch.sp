* sample_switch: transmission gate with a bootstrapped NMOS gate
.subckt sample_switch in out sample vdda vss

* gate inverter, twice the main PMOS gate needs, so that feedthrough moves sample_b less
XM1 sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 sample_b sample vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main pair, 6 um each for about 200 Ohm; the NMOS carries the low end of the range and the
* PMOS flattens the top
XM3 out gate in vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 out sample_b in vdda sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bootstrap capacitor, c0 on the boosted side. The schematic alone needs 9 x 9 um, which puts the
* gate 0.75 to 0.85 vdda above the input and holds the resistance change to 31 Ohm at ss_cold. The
* drawn switch adds about 4 fF on gate and 7 fF on boost to nets that stand still while it conducts,
* and that wiring shares the capacitor's charge, so the capacitor is 10 x 10 um to keep the
* extracted switch near 460 ps at ss_cold on its 10 pF load.
* It also charges stack at every turn-on.
* It charges only while sample is low, so sample must be low for a few ns after power-up.
XC1 boost bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* recharge to vdda while off, well inside the 625 ns off time; XM6 is wide so that the
* bottom plate dips less below vss when the gate discharges
XM5 boost gate vdda boost sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 bottom sample_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* capacitor placed between the input and the gate while on
XM7 bottom gate in vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 gate pass boost boost sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate of XM8, held at the bottom plate while on so that it never sees more than the capacitor
* voltage. XM10 must shut XM8 quickly when the gate falls, because XM5, XM8 and the discharge
* path otherwise conduct from vdda to vss, and XM9 must still win the turn-on fight against it.
XM9 pass sample bottom vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 pass gate boost boost sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 pass gate bottom vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate discharge; the wide cascode keeps stack near vdda less a threshold while the gate falls.
* Stack is left to the cascode while on, so it sits a threshold below vdda. A pull-up to vdda
* there let sample_b's rising edge kick it 60 mV above vdda, across XM13.
XM12 gate vdda stack vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM13 stack sample_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* second bottom-plate pull-down, released a delay after sample rises once XM7 holds the plate,
* because a floating bottom plate is pulled below vss while the capacitor charges the gate; the
* delay comes from the two capacitors, which also keep edge feedthrough off the small nodes.
* XM19 is wide to hold that dip to 25 mV, and XM18 and XC3 are large because the falling bottom
* plate kicks late_b below vss through XM19 at turn-off.
XM15 late sample_b vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 late sample_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 late vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XM17 late_b late vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 late_b late vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 late_b vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XM19 bottom late_b vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends sample_switch
