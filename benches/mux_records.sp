multiplexed converter: a warm-up and eight conversions of a sparse mask
* typed out by benches/gen_mux_conversion.py; edit the script, not this deck
.include ../circuits/sample_switch.sp
.include ../circuits/cdac.sp
.include ../circuits/preamp.sp
.include ../circuits/latch.sp
.include ../circuits/sr_latch.sp
.include ../circuits/comparator.sp
.include ../circuits/sar_adc.sp
.include ../circuits/input_mux.sp
.include ../circuits/sar_adc_mux.sp
.include sar_logic_mux_io.sp

* vddd may sit up to 100 mV off vdda in the logic's interface; here it does not
.param vddd_offset=0

* supplies; vcm sets the common mode of the inputs and feeds the zero channel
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

* enabled channels through 1 kOhm per side
vch0p src0p cm 0.475
rch0p src0p ch0p 1k
vch0n src0n cm -0.475
rch0n src0n ch0n 1k
vch3p src3p cm -0.475
rch3p src3p ch3p 1k
vch3n src3n cm 0.475
rch3n src3n ch3n 1k
vch7p src7p cm 0.3
rch7p src7p ch7p 1k
vch7n src7n cm -0.3
rch7n src7n ch7n 1k
vch12p src12p cm -0.3
rch12p src12p ch12p 1k
vch12n src12n cm 0.3
rch12n src12n ch12n 1k
vch18p src18p cm 0.15
rch18p src18p ch18p 1k
vch18n src18n cm -0.15
rch18n src18n ch18n 1k
vch24p src24p cm -0.15
rch24p src24p ch24p 1k
vch24n src24n cm 0.15
rch24n src24n ch24n 1k
vch29p src29p cm 0.025
rch29p src29p ch29p 1k
vch29n src29n cm -0.025
rch29n src29n ch29n 1k
vch31p src31p cm 0
rch31p src31p ch31p 1k
vch31n src31n cm 0
rch31n src31n ch31n 1k

* other channels at the common mode, enables on the logic supply or ground
xtop ch0p ch0n cm cm cm cm ch3p ch3n cm cm cm cm cm cm ch7p ch7n cm cm cm cm cm cm cm cm ch12p ch12n
+ cm cm cm cm cm cm cm cm cm cm ch18p ch18n cm cm cm cm cm cm cm cm cm cm ch24p ch24n cm cm cm cm cm
+ cm cm cm ch29p ch29n cm cm ch31p ch31n vref cm clk rst_n vddd vss vss vddd vss vss vss vddd vss
+ vss vss vss vddd vss vss vss vss vss vddd vss vss vss vss vss vddd vss vss vss vss vddd vss vddd
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4 channel3 channel2 channel1
+ channel0 valid vdda vddd vss sar_adc_mux

.control
set num_threads=1
save xtop.sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4 channel3
+ channel2 channel1 channel0 vdda#branch vref#branch vcm#branch
tran 1n 9500n
* charge from each analog supply between the sampling instants of the reported conversions
meas tran first_sample when v(xtop.sample)=0.8 fall=2
meas tran last_sample when v(xtop.sample)=0.8 fall=10
meas tran charge_vdda integ vdda#branch from=$&first_sample to=$&last_sample
meas tran charge_vref integ vref#branch from=$&first_sample to=$&last_sample
meas tran charge_vcm integ vcm#branch from=$&first_sample to=$&last_sample
echo "pattern mux 0.95 -0.95 0.6 -0.6 0.3 -0.3 0.05 0"
echo "channels 0 3 7 12 18 24 29 31"
linearize xtop.sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4
+ channel3 channel2 channel1 channel0
wrdata mux_codes.txt xtop.sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ channel4 channel3 channel2 channel1 channel0
.endc
.end
