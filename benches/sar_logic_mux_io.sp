* SAR logic of the multiplexed mode in d_cosim with its bridges and kit interface buffers

* Keep the transient's maximum step at 25 ps or more. At 10 ps and 20 ps the logic testbench stopped
* with a timestep too small at a source breakpoint, while 25 ps to 1 ns ran clean.

.subckt sar_logic_mux_io clk rst_n cmp en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 sample
+ cmp_en dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5
+ dacn4 dacn3 dacn2 dacn1 dacn0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ channel4 channel3 channel2 channel1 channel0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ sel26 sel27 sel28 sel29 sel30 sel31 sel32 vddd vss

* Input bridges
ainputs [clk rst_n cmp en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16
+ en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31]
+ [clk_d rst_n_d cmp_d en0_d en1_d en2_d en3_d en4_d en5_d en6_d en7_d en8_d en9_d en10_d en11_d
+ en12_d en13_d en14_d en15_d en16_d en17_d en18_d en19_d en20_d en21_d en22_d en23_d en24_d en25_d
+ en26_d en27_d en28_d en29_d en30_d en31_d] logic_threshold
.model logic_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Logic
* The first node of each vector is its most significant bit, and the wrapper's ports follow each
* other by C type: in_bits then ch_enable in, and channel, array_n, array_p, code and the three select
* groups out. Hold rst_n low across at least one rising edge of clk, because Verilator starts rst_n
* at 0 and sees no falling edge at time zero. The d_cosim delay stands in for the clock-to-output
* delay of the registers.
alogic [rst_n_d cmp_d clk_d en31_d en30_d en29_d en28_d en27_d en26_d en25_d en24_d en23_d en22_d
+ en21_d en20_d en19_d en18_d en17_d en16_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d
+ en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d]
+ [channel4_d channel3_d channel2_d channel1_d channel0_d cmp_en_d dacn9_d dacn8_d dacn7_d dacn6_d
+ dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d sample_d dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d
+ dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d valid_d data9_d data8_d data7_d data6_d data5_d data4_d
+ data3_d data2_d data1_d data0_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d
+ sel1_d sel0_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d sel15_d sel14_d sel13_d sel12_d
+ sel11_d sel32_d sel31_d sel30_d sel29_d sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d]
+ sar_logic_mux
.model sar_logic_mux d_cosim simulation="$ROOT/build/logic_mux/sar_logic_mux_cosim.so" delay=300p

* Output bridges
aoutputs [sample_d cmp_en_d dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d
+ dacp0_d dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d sel0_d
+ sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d
+ sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d sel23_d sel24_d sel25_d
+ sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d sel32_d]
+ [sample_drive cmp_en_drive dacp9_drive dacp8_drive dacp7_drive dacp6_drive dacp5_drive dacp4_drive
+ dacp3_drive dacp2_drive dacp1_drive dacp0_drive dacn9_drive dacn8_drive dacn7_drive dacn6_drive
+ dacn5_drive dacn4_drive dacn3_drive dacn2_drive dacn1_drive dacn0_drive sel0_drive sel1_drive
+ sel2_drive sel3_drive sel4_drive sel5_drive sel6_drive sel7_drive sel8_drive sel9_drive
+ sel10_drive sel11_drive sel12_drive sel13_drive sel14_drive sel15_drive sel16_drive sel17_drive
+ sel18_drive sel19_drive sel20_drive sel21_drive sel22_drive sel23_drive sel24_drive sel25_drive
+ sel26_drive sel27_drive sel28_drive sel29_drive sel30_drive sel31_drive sel32_drive]
+ logic_level
* data and channel change on the same edge as valid rises and then hold until the next report, so
* read them at the falling edge of valid.
areport [valid_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ channel4_d channel3_d channel2_d channel1_d channel0_d]
+ [valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4 channel3 channel2
+ channel1 channel0] logic_level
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

* Select buffers, each for the two switches of one channel
xsel0_buffer sel0_drive vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_2
xsel1_buffer sel1_drive vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_2
xsel2_buffer sel2_drive vss vss vddd vddd sel2 sky130_fd_sc_hd__buf_2
xsel3_buffer sel3_drive vss vss vddd vddd sel3 sky130_fd_sc_hd__buf_2
xsel4_buffer sel4_drive vss vss vddd vddd sel4 sky130_fd_sc_hd__buf_2
xsel5_buffer sel5_drive vss vss vddd vddd sel5 sky130_fd_sc_hd__buf_2
xsel6_buffer sel6_drive vss vss vddd vddd sel6 sky130_fd_sc_hd__buf_2
xsel7_buffer sel7_drive vss vss vddd vddd sel7 sky130_fd_sc_hd__buf_2
xsel8_buffer sel8_drive vss vss vddd vddd sel8 sky130_fd_sc_hd__buf_2
xsel9_buffer sel9_drive vss vss vddd vddd sel9 sky130_fd_sc_hd__buf_2
xsel10_buffer sel10_drive vss vss vddd vddd sel10 sky130_fd_sc_hd__buf_2
xsel11_buffer sel11_drive vss vss vddd vddd sel11 sky130_fd_sc_hd__buf_2
xsel12_buffer sel12_drive vss vss vddd vddd sel12 sky130_fd_sc_hd__buf_2
xsel13_buffer sel13_drive vss vss vddd vddd sel13 sky130_fd_sc_hd__buf_2
xsel14_buffer sel14_drive vss vss vddd vddd sel14 sky130_fd_sc_hd__buf_2
xsel15_buffer sel15_drive vss vss vddd vddd sel15 sky130_fd_sc_hd__buf_2
xsel16_buffer sel16_drive vss vss vddd vddd sel16 sky130_fd_sc_hd__buf_2
xsel17_buffer sel17_drive vss vss vddd vddd sel17 sky130_fd_sc_hd__buf_2
xsel18_buffer sel18_drive vss vss vddd vddd sel18 sky130_fd_sc_hd__buf_2
xsel19_buffer sel19_drive vss vss vddd vddd sel19 sky130_fd_sc_hd__buf_2
xsel20_buffer sel20_drive vss vss vddd vddd sel20 sky130_fd_sc_hd__buf_2
xsel21_buffer sel21_drive vss vss vddd vddd sel21 sky130_fd_sc_hd__buf_2
xsel22_buffer sel22_drive vss vss vddd vddd sel22 sky130_fd_sc_hd__buf_2
xsel23_buffer sel23_drive vss vss vddd vddd sel23 sky130_fd_sc_hd__buf_2
xsel24_buffer sel24_drive vss vss vddd vddd sel24 sky130_fd_sc_hd__buf_2
xsel25_buffer sel25_drive vss vss vddd vddd sel25 sky130_fd_sc_hd__buf_2
xsel26_buffer sel26_drive vss vss vddd vddd sel26 sky130_fd_sc_hd__buf_2
xsel27_buffer sel27_drive vss vss vddd vddd sel27 sky130_fd_sc_hd__buf_2
xsel28_buffer sel28_drive vss vss vddd vddd sel28 sky130_fd_sc_hd__buf_2
xsel29_buffer sel29_drive vss vss vddd vddd sel29 sky130_fd_sc_hd__buf_2
xsel30_buffer sel30_drive vss vss vddd vddd sel30 sky130_fd_sc_hd__buf_2
xsel31_buffer sel31_drive vss vss vddd vddd sel31 sky130_fd_sc_hd__buf_2
xsel32_buffer sel32_drive vss vss vddd vddd sel32 sky130_fd_sc_hd__buf_2

.ends
