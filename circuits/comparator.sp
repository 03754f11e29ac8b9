* comparator: preamp, latch and set-reset output latch
.subckt comparator inp inn clk q qb vdda vss
Xpre inp inn clk dip din vdda vss preamp
Xlat dip din clkb outp outn vdda vss latch
Xsr outp outn q qb vdda vss sr_latch

* local clock inverter for the latch tail
XM1 clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM2 clkb clk vdda vdda sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends comparator
