* latch: cross-coupled regenerative stage with PMOS tail
.subckt latch dip din clkb outp outn vdda vss

* tail, on while clkb is low
XM1 top clkb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled inverters; stacked under the tail, their VGS share the supply, which puts the
* NMOS near gm/ID 14.5 and the PMOS near 11 with 7.5 uA at tt. L = 0.3 keeps their offset small
* at the input; a PMOS wide enough for gm/ID 13 in both raised the offset sigma to 3.8 mV.
XM2 outp outn top vdda sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3 outn outp top vdda sky130_fd_pr__pfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 outp outn vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM5 outn outp vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pull-downs from the first stage; outp is released first when dip falls first
XM6 outp dip vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM7 outn din vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends latch
