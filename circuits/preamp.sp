* preamp: double-tail first stage
.subckt preamp inp inn clk dip din vdda vss

* input pair at gm/ID 18 for low noise per unit current; 4.8 um2 each for offset
XM1 dip inp tail vss sky130_fd_pr__nfet_01v8 W=12 L=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 din inn tail vss sky130_fd_pr__nfet_01v8 W=12 L=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* clocked tail, in triode while evaluating, sets about 40 uA at tt for 20 uA a side
XM3 tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset of the integration nodes while clk is low
XM4 dip clk vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 din clk vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration capacitors, about 9 fF each, which with the latch gates set the noise bandwidth
XC1 dip vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2 din vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends preamp
