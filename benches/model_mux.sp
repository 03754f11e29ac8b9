model mux: multiplexer switch resistance against input, in front of the sampling switch and a loaded array
.include ../circuits/sample_switch.sp
.include ../circuits/sample_switch_range.sp
.include ../circuits/cdac.sp
.include ../circuits/input_mux.sp

* supplies up from the start; the operating point charges the bootstrap capacitors
vmux vdda_mux 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vcm cm 0 {vcm}
vss vss 0 0

* input through 1 kOhm into channel 0, ramping up and down across the range and 0.15 V beyond it,
* as in the sampling switch's own bench
vinput source 0 pwl(0 0.25 60n 0.25 320n 1.55 380n 1.55 640n 0.25)
rinput source ch0p 1k

* channel 0 and the sampling switches on for one long pulse, each from a kit buffer; every other
* select held low by a buffer of its own
vselect select_source 0 pwl(0 0 20n 0 20.1n {vdd} 660n {vdd} 660.1n 0)
xselect select_source vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_2
vsample sample_source 0 pwl(0 0 20n 0 20.1n {vdd} 660n {vdd} 660.1n 0)
xsample sample_source vss vss vddd vddd sample sky130_fd_sc_hd__buf_4
xoff vss vss vss vddd vddd sel_off sky130_fd_sc_hd__buf_1

.options trtol=1 reltol=1e-4

* the other 31 channels and the zero channel at vcm
xmux ch0p cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ sel0 sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off sel_off
+ sel_off sel_off sel_off sel_off sel_off sel_off sel_off muxp muxn vdda_mux vss input_mux

* the shared node into the core's sampling switch, its range-unit switches and one array in its
* sampling state
xswitch muxp top sample vdda vss sample_switch
xrange_high muxp rngh sample vdda vss sample_switch_range
xrange_low muxp rngl sample vdda vss sample_switch_range
xarray top rngh rngl vddd vss vss vss vss vss vss vss vss vss sample vref vdda vss cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save source ch0p muxp select_source vmux#branch
* A 1 ns step, where the switch's own bench takes 0.1 ns: the multiplexer's 1,250 transistors
* made that run 2 min at tt, and the resistance moved by under 0.1 Ohm at 1 ns.
tran 1n 680n
let source_voltage = v(source)
let sample_voltage = v(select_source)
let supply_charge = integ(-i(vmux))
let switch_in = v(ch0p)
let switch_out = v(muxp)
wrdata mux.txt source_voltage sample_voltage supply_charge switch_in switch_out
.endc
.end
