* both switches and a cell that is never read
.subckt sample_switch in out sample vdda vss
XM1 sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM3 out gate in vss
+ sky130_fd_pr__nfet_01v8 w=6 l=0.15
XC1 boost bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7
C1 gate vss 1f
.ends sample_switch
.subckt other a b vss
XM9 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt sample_switch_range in out sample vdda vss
XM1 sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XM3 out gate in vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends sample_switch_range
