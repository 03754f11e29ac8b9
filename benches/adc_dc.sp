whole converter: a warm-up and DC inputs at the levels that its command writes
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp
.include sar_logic_io.sp

* vddd may sit up to 100 mV off vdda, which rows of our own set
.param vddd_offset=0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd+vddd_offset}
vref vref 0 {vref}
vss vss 0 0

* 16 MHz clock through 100 Ohm with 250 ps edges; reset across the first two edges
vclk clk_src 0 pulse(0 {vdd} 0 250p 250p 31n 62.5n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 100.25n {vdd})
rrst rst_src rst_n 100

* inputs through 1 kOhm per side and the run's length, from the command (stoke.blocks): the first
* level is held through the warm-up conversion, and each later one set early in its conversion's
* tracking phase
.include dc_levels.spice
rinp srcp vinp 1k
rinn srcn vinn 1k

* step guard: a source on a node of its own whose breakpoints hold the step to 100 ps
* through the first 5 ns of every low clock phase, where the latch regenerates. Longer steps
* there damp or flip the regeneration, and a bound on the whole run costs twice the time.
vguard guard 0 pwl(0 0 31.2n 0 31.25n 1m 31.35n 0m 31.45n 1m 31.55n 0m 31.65n 1m 31.75n 0m
+ 31.85n 1m 31.95n 0m 32.05n 1m 32.15n 0m 32.25n 1m 32.35n 0m 32.45n 1m 32.55n 0m 32.65n 1m
+ 32.75n 0m 32.85n 1m 32.95n 0m 33.05n 1m 33.15n 0m 33.25n 1m 33.35n 0m 33.45n 1m 33.55n 0m
+ 33.65n 1m 33.75n 0m 33.85n 1m 33.95n 0m 34.05n 1m 34.15n 0m 34.25n 1m 34.35n 0m 34.45n 1m
+ 34.55n 0m 34.65n 1m 34.75n 0m 34.85n 1m 34.95n 0m 35.05n 1m 35.15n 0m 35.25n 1m 35.35n 0m
+ 35.45n 1m 35.55n 0m 35.65n 1m 35.75n 0m 35.85n 1m 35.95n 0m 36.05n 1m 36.15n 0m 36.25n 1m
+ 36.5n 0 62.5n 0 r=0)
rguard guard 0 1k

xadc vinp vinn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc
xlogic clk rst_n cmp sample cmp_en
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid vddd vss sar_logic_io

.control
set num_threads=1
save sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 1n $&stop
echo "pattern dc"
linearize sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
wrdata conversion_codes.txt sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
.endc
.end
