multiplexed converter: a warm-up and eight conversions of a sparse mask, beside the core alone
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
.include sar_logic_io.sp
.include sar_logic_mux_io.sp

* supplies of the multiplexed converter; vcm sets the channels' common mode and feeds the zero channel
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
vss vss 0 0

* the core alone, on supplies of its own so that the power figures are the multiplexed converter's
vdda_ref vdda_ref 0 {vdd}
vddd_ref vddd_ref 0 {vdd}
vref_ref vref_ref 0 {vref}

* 16 MHz clock through 100 Ohm with 250 ps edges, into each converter; reset across the first two edges
vclk clk_src 0 pulse(0 {vdd} 0 250p 250p 31n 62.5n)
rclk clk_src clk 100
rclk_ref clk_src clk_ref 100
vrst rst_src 0 pwl(0 0 100n 0 100.25n {vdd})
rrst rst_src rst_n 100
rrst_ref rst_src rst_n_ref 100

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

* enabled channels through 1 kOhm per side; the others sit at the common mode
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

* the enables tied to the logic supply or ground
xtop ch0p ch0n cm cm cm cm ch3p ch3n cm cm cm cm cm cm ch7p ch7n cm cm cm cm cm cm cm cm ch12p ch12n
+ cm cm cm cm cm cm cm cm cm cm ch18p ch18n cm cm cm cm cm cm cm cm cm cm ch24p ch24n cm cm cm cm cm
+ cm cm cm ch29p ch29n cm cm ch31p ch31n vref cm clk rst_n vddd vss vss vddd vss vss vss vddd vss
+ vss vss vss vddd vss vss vss vss vss vddd vss vss vss vss vss vddd vss vss vss vss vddd vss vddd
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4 channel3 channel2 channel1
+ channel0 valid vdda vddd vss sar_adc_mux

* the core alone converts the same levels in the same order
vinp_ref srcp_ref 0 pwl(0 {vcm+(0.475)} 2100n {vcm+(0.475)} 2101n {vcm+(-0.475)}
+ 3100n {vcm+(-0.475)} 3101n {vcm+(0.3)} 4100n {vcm+(0.3)} 4101n {vcm+(-0.3)}
+ 5100n {vcm+(-0.3)} 5101n {vcm+(0.15)} 6100n {vcm+(0.15)} 6101n {vcm+(-0.15)}
+ 7100n {vcm+(-0.15)} 7101n {vcm+(0.025)} 8100n {vcm+(0.025)} 8101n {vcm+(0)})
rinp_ref srcp_ref vinp_ref 1k
vinn_ref srcn_ref 0 pwl(0 {vcm+(-0.475)} 2100n {vcm+(-0.475)} 2101n {vcm+(0.475)}
+ 3100n {vcm+(0.475)} 3101n {vcm+(-0.3)} 4100n {vcm+(-0.3)} 4101n {vcm+(0.3)}
+ 5100n {vcm+(0.3)} 5101n {vcm+(-0.15)} 6100n {vcm+(-0.15)} 6101n {vcm+(0.15)}
+ 7100n {vcm+(0.15)} 7101n {vcm+(-0.025)} 8100n {vcm+(-0.025)} 8101n {vcm+(0)})
rinn_ref srcn_ref vinn_ref 1k
xref vinp_ref vinn_ref vref_ref clk_ref cmp_en_ref sample_ref dacp_ref9 dacp_ref8 dacp_ref7
+ dacp_ref6 dacp_ref5 dacp_ref4 dacp_ref3 dacp_ref2 dacp_ref1 dacp_ref0 dacn_ref9 dacn_ref8
+ dacn_ref7 dacn_ref6 dacn_ref5 dacn_ref4 dacn_ref3 dacn_ref2 dacn_ref1 dacn_ref0 cmp_ref vdda_ref
+ vddd_ref vss sar_adc
xlogic_ref clk_ref rst_n_ref cmp_ref sample_ref cmp_en_ref dacp_ref9 dacp_ref8 dacp_ref7 dacp_ref6
+ dacp_ref5 dacp_ref4 dacp_ref3 dacp_ref2 dacp_ref1 dacp_ref0 dacn_ref9 dacn_ref8 dacn_ref7
+ dacn_ref6 dacn_ref5 dacn_ref4 dacn_ref3 dacn_ref2 dacn_ref1 dacn_ref0 data_ref9 data_ref8
+ data_ref7 data_ref6 data_ref5 data_ref4 data_ref3 data_ref2 data_ref1 data_ref0 valid_ref vddd_ref
+ vss sar_logic_io

.control
save xtop.sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4 channel3
+ channel2 channel1 channel0 valid_ref data_ref9 data_ref8 data_ref7 data_ref6 data_ref5 data_ref4
+ data_ref3 data_ref2 data_ref1 data_ref0 vdda#branch vref#branch vcm#branch
tran 1n 9500n
* charge from each analog supply over the conversions of channels, between their sampling instants
meas tran first_sample when v(xtop.sample)=0.8 fall=2
meas tran last_sample when v(xtop.sample)=0.8 fall=10
meas tran charge_vdda integ vdda#branch from=$&first_sample to=$&last_sample
meas tran charge_vref integ vref#branch from=$&first_sample to=$&last_sample
meas tran charge_vcm integ vcm#branch from=$&first_sample to=$&last_sample
echo "pattern mux 0.95 -0.95 0.6 -0.6 0.3 -0.3 0.05 0"
echo "channels 0 3 7 12 18 24 29 31"
linearize xtop.sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 channel4
+ channel3 channel2 channel1 channel0 valid_ref data_ref9 data_ref8 data_ref7 data_ref6 data_ref5
+ data_ref4 data_ref3 data_ref2 data_ref1 data_ref0
wrdata mux_codes.txt xtop.sample valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ channel4 channel3 channel2 channel1 channel0 valid_ref data_ref9 data_ref8 data_ref7 data_ref6
+ data_ref5 data_ref4 data_ref3 data_ref2 data_ref1 data_ref0
.endc
.end
