* array case for the model's unit count
.subckt cdac top rngh rngl d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample vref vdda vss
XC1 top bottom9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2 top bottom9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC3 top bottom9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC4 top rngh sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC5 top bottom8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC6 top rngl sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC7 top bottom0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC8 top bottom1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC9 top bottom2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC10 top bottom3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC11 top bottom4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC12 top bottom5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC13 top bottom6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC14 top bottom7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC15 top vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XMP9 bottom9 gate9 vref vref sky130_fd_pr__pfet_01v8 W=9 L=0.15
.ends cdac
