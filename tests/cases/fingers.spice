* Written for tests/test_fingers.py: three fingers of one PMOS (the middle one drawn the other way
* round), a lone NMOS, a PMOS of another length between the same nets, two MIM units, and four
* copies of the PMOS finger that each differ from it in one net only (drain, gate, source, bulk)
.subckt part top bot g vref vss bot2 g2 vdda
X0 bot g vref vref sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=3.0 w=1 l=0.15
X1 vref g bot vref sky130_fd_pr__pfet_01v8 ad=0.4 pd=4.0 as=0.2 ps=2.0 w=1 l=0.15
X2 bot g vref vref sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
X3 bot g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=0.42 l=0.15
X4 bot g vref vref sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.3
X5 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 top bot sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 top vss 1.5f
X7 bot2 g vref vref sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
X8 bot g2 vref vref sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
X9 bot g vdda vref sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
X10 bot g vref vdda sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.15
.ends
