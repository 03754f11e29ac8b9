* sar_adc: analog core of the converter
.subckt sar_adc vinp vinn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss

* top-plate switches
Xswp vinp topp sample vdda vss sample_switch
Xswn vinn topn sample vdda vss sample_switch

* range units sample through their own switches, which open after the top-plate ones
Xdly1 sample vss vss vdda vdda sample_mid sky130_fd_sc_hd__buf_1
Xdly2 sample_mid vss vss vdda vdda sample_range sky130_fd_sc_hd__buf_2
Xswph vinp rnghp sample_range vdda vss sample_switch_range
Xswpl vinp rnglp sample_range vdda vss sample_switch_range
Xswnh vinn rnghn sample_range vdda vss sample_switch_range
Xswnl vinn rngln sample_range vdda vss sample_switch_range

* arrays
Xdacp topp rnghp rnglp dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 sample_range vref vdda vss cdac
Xdacn topn rnghn rngln dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 sample_range vref vdda vss cdac

* comparator evaluates while clk is low and cmp_en is high
Xgate clk cmp_en vss vss vdda vdda clk_cmp sky130_fd_sc_hd__nor2b_1
Xcmp topp topn clk_cmp decision decisionb vdda vss comparator

* decision out to the logic on the logic supply
Xout decision vss vss vddd vddd cmp sky130_fd_sc_hd__buf_1

* estimated wire loads
C1 topp vss 10f
C2 topn vss 10f
C3 clk_cmp vss 5f
C4 sample vss 10f
C5 sample_range vss 10f
.ends sar_adc
