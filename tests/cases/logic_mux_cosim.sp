SAR logic of the multiplexed mode through its interface, channels 5 and 30 enabled
* The comparator output is high for one cycle in three, changing near the falling edges.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sar_logic_mux_io.sp
.param vdd=1.8
.param vddd_offset=0
.temp 27

* Supplies and stimulus
vddd vddd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vcmp cmp 0 pulse(0 {vdd} 51.35n 100p 100p 62.4n 187.5n)

ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 {vdd}
ven6 en6 0 0
ven7 en7 0 0
ven8 en8 0 0
ven9 en9 0 0
ven10 en10 0 0
ven11 en11 0 0
ven12 en12 0 0
ven13 en13 0 0
ven14 en14 0 0
ven15 en15 0 0
ven16 en16 0 0
ven17 en17 0 0
ven18 en18 0 0
ven19 en19 0 0
ven20 en20 0 0
ven21 en21 0 0
ven22 en22 0 0
ven23 en23 0 0
ven24 en24 0 0
ven25 en25 0 0
ven26 en26 0 0
ven27 en27 0 0
ven28 en28 0 0
ven29 en29 0 0
ven30 en30 0 {vdd}
ven31 en31 0 0

* Logic and its interface, unloaded
xlogic clk rst_n cmp en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17
+ en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 sample cmp_en dacp9 dacp8
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2
+ dacn1 dacn0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid channel4 channel3
+ channel2 channel1 channel0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28
+ sel29 sel30 sel31 sel32 vddd 0 sar_logic_mux_io

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save clk cmp sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4
+ channel3 channel2 channel1 channel0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 sel32
tran 0.25n 4.1u
wrdata logic_mux_cosim.txt clk cmp sample valid data9 data8 data7 data6 data5 data4 data3 data2
+ data1 data0 channel4 channel3 channel2 channel1 channel0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
.endc
.end
