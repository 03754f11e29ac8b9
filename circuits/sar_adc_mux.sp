* sar_adc_mux: the converter in its multiplexed mode, with the input multiplexer, the core and the logic
.subckt sar_adc_mux ch0p ch0n ch1p ch1n ch2p ch2n ch3p ch3n ch4p ch4n ch5p ch5n ch6p ch6n ch7p ch7n ch8p ch8n ch9p ch9n
+ ch10p ch10n ch11p ch11n ch12p ch12n ch13p ch13n ch14p ch14n ch15p ch15n ch16p ch16n ch17p ch17n
+ ch18p ch18n ch19p ch19n ch20p ch20n ch21p ch21n ch22p ch22n ch23p ch23n ch24p ch24n ch25p ch25n
+ ch26p ch26n ch27p ch27n ch28p ch28n ch29p ch29n ch30p ch30n ch31p ch31n vref vcm clk rst_n en0 en1
+ en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22
+ en23 en24 en25 en26 en27 en28 en29 en30 en31 data9 data8 data7 data6 data5 data4 data3 data2 data1
+ data0 channel4 channel3 channel2 channel1 channel0 valid vdda vddd vss

* 32 channels and the zero channel onto the shared node
Xmux ch0p ch0n ch1p ch1n ch2p ch2n ch3p ch3n ch4p ch4n ch5p ch5n ch6p ch6n ch7p ch7n ch8p ch8n ch9p
+ ch9n ch10p ch10n ch11p ch11n ch12p ch12n ch13p ch13n ch14p ch14n ch15p ch15n ch16p ch16n ch17p
+ ch17n ch18p ch18n ch19p ch19n ch20p ch20n ch21p ch21n ch22p ch22n ch23p ch23n ch24p ch24n ch25p
+ ch25n ch26p ch26n ch27p ch27n ch28p ch28n ch29p ch29n ch30p ch30n ch31p ch31n vcm sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19
+ sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 muxp muxn vdda vss
+ input_mux

* core
Xcore muxp muxn vref clk cmp_en sample
+ dacp9 dacp8 dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ cmp vdda vddd vss sar_adc

* logic with its channel sequencer, in d_cosim behind kit interface buffers
Xlogic clk rst_n cmp en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17
+ en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 sample cmp_en dacp9 dacp8
+ dacp7 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn9 dacn8 dacn7 dacn6 dacn5 dacn4 dacn3 dacn2
+ dacn1 dacn0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid channel4 channel3
+ channel2 channel1 channel0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28
+ sel29 sel30 sel31 sel32 vddd vss sar_logic_mux_io

* estimated wire loads: each select runs from the logic to its switch pair
Csel0 sel0 vss 10f
Csel1 sel1 vss 10f
Csel2 sel2 vss 10f
Csel3 sel3 vss 10f
Csel4 sel4 vss 10f
Csel5 sel5 vss 10f
Csel6 sel6 vss 10f
Csel7 sel7 vss 10f
Csel8 sel8 vss 10f
Csel9 sel9 vss 10f
Csel10 sel10 vss 10f
Csel11 sel11 vss 10f
Csel12 sel12 vss 10f
Csel13 sel13 vss 10f
Csel14 sel14 vss 10f
Csel15 sel15 vss 10f
Csel16 sel16 vss 10f
Csel17 sel17 vss 10f
Csel18 sel18 vss 10f
Csel19 sel19 vss 10f
Csel20 sel20 vss 10f
Csel21 sel21 vss 10f
Csel22 sel22 vss 10f
Csel23 sel23 vss 10f
Csel24 sel24 vss 10f
Csel25 sel25 vss 10f
Csel26 sel26 vss 10f
Csel27 sel27 vss 10f
Csel28 sel28 vss 10f
Csel29 sel29 vss 10f
Csel30 sel30 vss 10f
Csel31 sel31 vss 10f
Csel32 sel32 vss 10f
.ends sar_adc_mux
