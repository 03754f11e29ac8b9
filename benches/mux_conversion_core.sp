core alone: a warm-up and three conversions of neighbouring channels
* typed out by benches/gen_mux_conversion.py; edit the script, not this deck
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp
.include sar_logic_io.sp

* vddd may sit up to 100 mV off vdda in the logic's interface; here it does not
.param vddd_offset=0

* supplies; vcm sets the common mode of the inputs
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
vss vss 0 0

* 16 MHz clock through 100 Ohm with 250 ps edges; reset across the first two edges
vclk clk_src 0 pulse(0 {vdd} 0 250p 250p 31n 62.5n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 100n 0 100.25n {vdd})
rrst rst_src rst_n 100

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

* inputs through 1 kOhm per side; each level changes early in the tracking phase of its conversion
vinp srcp 0 pwl(0 {vcm+(0.475)} 2100n {vcm+(0.475)} 2101n {vcm+(-0.475)}
+ 3100n {vcm+(-0.475)} 3101n {vcm+(0)})
rinp srcp vinp 1k
vinn srcn 0 pwl(0 {vcm+(-0.475)} 2100n {vcm+(-0.475)} 2101n {vcm+(0.475)}
+ 3100n {vcm+(0.475)} 3101n {vcm+(0)})
rinn srcn vinn 1k

xadc vinp vinn vref clk cmp_en sample dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 cmp vdda vddd vss sar_adc
xlogic clk rst_n cmp sample cmp_en dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn9
+ dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 data9 data8 data7 data6 data5 data4 data3
+ data2 data1 data0 valid vddd vss sar_logic_io

.control
set num_threads=1
save sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 vdda#branch
+ vref#branch vcm#branch
tran 1n 4500n
* charge from each analog supply between the sampling instants of the reported conversions
meas tran first_sample when v(sample)=0.8 fall=2
meas tran last_sample when v(sample)=0.8 fall=5
meas tran charge_vdda integ vdda#branch from=$&first_sample to=$&last_sample
meas tran charge_vref integ vref#branch from=$&first_sample to=$&last_sample
meas tran charge_vcm integ vcm#branch from=$&first_sample to=$&last_sample
echo "pattern dc 0.95 -0.95 0"
linearize sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
wrdata conversion_codes.txt sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
.endc
.end
