SAR logic through its interface with a fake comparator
* The comparator output carries codes 718 then 305, one decision a cycle from the falling edge of cycles 6 to 15.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sar_logic_io.sp
.param vdd=1.8
.param vddd_offset=0
.temp 27

* Supplies and stimulus
vddd vddd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})
vcmp cmp 0 pwl(0n 0 426.25n 0 426.35n {vdd} 488.75n {vdd} 488.85n 0 551.25n 0 551.35n {vdd} 676.25n {vdd}
+ 676.35n 0 801.25n 0 801.35n {vdd} 988.75n {vdd} 988.85n 0 1488.75n 0 1488.85n {vdd} 1551.25n {vdd}
+ 1551.35n 0 1676.25n 0 1676.35n {vdd} 1801.25n {vdd} 1801.35n 0 1988.75n 0 1988.85n {vdd})

* Logic and its interface, unloaded
xlogic clk rst_n cmp sample cmp_en dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vddd 0 sar_logic_io

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save clk cmp sample cmp_en valid dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 0.25n 2.1u
wrdata logic_cosim.txt clk cmp sample cmp_en valid dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
.endc
.end
