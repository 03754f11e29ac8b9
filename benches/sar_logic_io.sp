* SAR logic in d_cosim with its bridges and kit interface buffers

* Keep the transient's maximum step at 25 ps or more. At 10 ps and 20 ps the logic testbench stopped
* with a timestep too small at a source breakpoint, while 25 ps to 1 ns ran clean.

.subckt sar_logic_io clk rst_n cmp sample cmp_en dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vddd vss

* Input bridges
ainputs [clk rst_n cmp] [clk_d rst_n_d cmp_d] logic_threshold
.model logic_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Logic
* The first node of each vector is its most significant bit. Hold rst_n low across at least one
* rising edge of clk, because Verilator starts rst_n at 0 and sees no falling edge at time zero.
* The d_cosim delay stands in for the clock-to-output delay of the registers.
alogic [rst_n_d cmp_d clk_d]
+ [cmp_en_d dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+ sample_d dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+ valid_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/logic/sar_logic_cosim.so" delay=300p

* Output bridges
aoutputs [sample_d cmp_en_d
+ dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+ dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ [sample_drive cmp_en_drive
+ dacp9_drive dacp8_drive dacp7_drive dacp6_drive dacp5_drive dacp4_drive dacp3_drive dacp2_drive dacp1_drive dacp0_drive
+ dacn9_drive dacn8_drive dacn7_drive dacn6_drive dacn5_drive dacn4_drive dacn3_drive dacn2_drive dacn1_drive dacn0_drive]
+ logic_level
* data changes on the same edge as valid rises and then holds for a whole conversion, so read it
* at the falling edge of valid.
adata [valid_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0] logic_level
.model logic_level dac_bridge out_low=0 out_high={vdd+vddd_offset} out_undef={(vdd+vddd_offset)/2} input_load=0 t_rise=100p t_fall=100p

* Control buffers
xsample_buffer sample_drive vss vss vddd vddd sample sky130_fd_sc_hd__buf_4
xcmp_en_buffer cmp_en_drive vss vss vddd vddd cmp_en sky130_fd_sc_hd__buf_4

* Array buffers
xdacp9_buffer dacp9_drive vss vss vddd vddd dacp9 sky130_fd_sc_hd__buf_2
xdacp8_buffer dacp8_drive vss vss vddd vddd dacp8 sky130_fd_sc_hd__buf_2
xdacp7_buffer dacp7_drive vss vss vddd vddd dacp7 sky130_fd_sc_hd__buf_2
xdacp6_buffer dacp6_drive vss vss vddd vddd dacp6 sky130_fd_sc_hd__buf_2
xdacp5_buffer dacp5_drive vss vss vddd vddd dacp5 sky130_fd_sc_hd__buf_2
xdacp4_buffer dacp4_drive vss vss vddd vddd dacp4 sky130_fd_sc_hd__buf_2
xdacp3_buffer dacp3_drive vss vss vddd vddd dacp3 sky130_fd_sc_hd__buf_2
xdacp2_buffer dacp2_drive vss vss vddd vddd dacp2 sky130_fd_sc_hd__buf_2
xdacp1_buffer dacp1_drive vss vss vddd vddd dacp1 sky130_fd_sc_hd__buf_2
xdacp0_buffer dacp0_drive vss vss vddd vddd dacp0 sky130_fd_sc_hd__buf_2
xdacn9_buffer dacn9_drive vss vss vddd vddd dacn9 sky130_fd_sc_hd__buf_2
xdacn8_buffer dacn8_drive vss vss vddd vddd dacn8 sky130_fd_sc_hd__buf_2
xdacn7_buffer dacn7_drive vss vss vddd vddd dacn7 sky130_fd_sc_hd__buf_2
xdacn6_buffer dacn6_drive vss vss vddd vddd dacn6 sky130_fd_sc_hd__buf_2
xdacn5_buffer dacn5_drive vss vss vddd vddd dacn5 sky130_fd_sc_hd__buf_2
xdacn4_buffer dacn4_drive vss vss vddd vddd dacn4 sky130_fd_sc_hd__buf_2
xdacn3_buffer dacn3_drive vss vss vddd vddd dacn3 sky130_fd_sc_hd__buf_2
xdacn2_buffer dacn2_drive vss vss vddd vddd dacn2 sky130_fd_sc_hd__buf_2
xdacn1_buffer dacn1_drive vss vss vddd vddd dacn1 sky130_fd_sc_hd__buf_2
xdacn0_buffer dacn0_drive vss vss vddd vddd dacn0 sky130_fd_sc_hd__buf_2

.ends
