sampling switch resistance, terminal voltages and first tracking phase
.include ../circuits/sample_switch.sp
.include ../circuits/sample_switch_range.sp
.include ../circuits/cdac.sp

* supplies ramp up from zero, so the bootstrap capacitor starts uncharged
vswitch vdda_switch 0 pwl(0 0 20n {vdd})
vrange vdda_range 0 pwl(0 0 20n {vdd})
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vdd})
vref vref 0 pwl(0 0 20n {vref})
vss vss 0 0

* input through 1 kOhm: mid-rail for the first tracking phase, full-scale steps while the
* switch is off, then a ramp up and down while it is on, 0.15 V beyond the range at each end
* so that the current has settled at 0.4 V and 1.4 V
vinput source 0 pwl(0 0 20n 0.9 700n 0.9 705n 1.4 1700n 1.4 1705n 0.4 2700n 0.4 2705n 1.4
+ 3700n 1.4 3705n 0.25 4100n 0.25 4360n 1.55 4420n 1.55 4680n 0.25)
rinput source in 1k

* each range switch gets its own 1 kOhm, so that the current in each resistor is its switch current
rrange_high source in_range 1k
rrange_low source in_low 1k

* sample from the converter's kit buffer: first pulse straight after power-up, three more at 1 MS/s,
* then a long one for the ramp. Sample stays low until 5 ns after the supplies are up, because
* the bootstrap capacitor charges only while it is low.
vsample sample_source 0 pwl(0 0 25n 0 25.1n {vdd} 400n {vdd} 400.1n 0 1025n 0 1025.1n {vdd}
+ 1400n {vdd} 1400.1n 0 2025n 0 2025.1n {vdd} 2400n {vdd} 2400.1n 0 3025n 0 3025.1n {vdd}
+ 3400n {vdd} 3400.1n 0 4025n 0 4025.1n {vdd} 4875n {vdd} 4875.1n 0)
xbuffer sample_source vss vss vddd vddd sample sky130_fd_sc_hd__buf_4

* The default truncation tolerance lets the trapezoidal rule take 50 ps steps across the sample
* edges and ring 50 mV past the rails. A tolerance of 1 and reltol of 1e-4 agree within 3 mV
* with a 10 ps maximum step, in a seventh of its time.
.options trtol=1 reltol=1e-4

* switch under test, the range-unit switches on their own supply, and one array in its
* sampling state
xswitch in top sample vdda_switch vss sample_switch
xrange_high in_range rngh sample vdda_range vss sample_switch_range
xrange_low in_low rngl sample vdda_range vss sample_switch_range
xarray top rngh rngl vddd vss vss vss vss vss vss vss vss vss sample vref vdda vss cdac

.control
set wr_singlescale
set wr_vecnames
save source in top sample sample_source vdda_switch vss vswitch#branch
+ xswitch.sample_b xswitch.gate xswitch.boost xswitch.bottom xswitch.pass xswitch.stack
+ xswitch.late xswitch.late_b
+ in_range rngh vdda_range vrange#branch xrange_high.sample_b xrange_high.gate xrange_high.boost
+ xrange_high.bottom xrange_high.pass xrange_high.stack xrange_high.late xrange_high.late_b
tran 0.1n 4900n
let switch_in = v(in)
let switch_out = v(top)
let switch_sample = v(sample)
let switch_vdda = v(vdda_switch)
let switch_vss = v(vss)
let switch_sample_b = v(xswitch.sample_b)
let switch_gate = v(xswitch.gate)
let switch_boost = v(xswitch.boost)
let switch_bottom = v(xswitch.bottom)
let switch_pass = v(xswitch.pass)
let switch_stack = v(xswitch.stack)
let switch_late_b = v(xswitch.late_b)
let switch_late = v(xswitch.late)
let source_voltage = v(source)
let sample_voltage = v(sample_source)
let supply_charge = integ(-i(vswitch))

* inner nodes of the range switch on the cap-high group
let range_in = v(in_range)
let range_out = v(rngh)
let range_sample = v(sample)
let range_vdda = v(vdda_range)
let range_vss = v(vss)
let range_sample_b = v(xrange_high.sample_b)
let range_gate = v(xrange_high.gate)
let range_boost = v(xrange_high.boost)
let range_bottom = v(xrange_high.bottom)
let range_pass = v(xrange_high.pass)
let range_stack = v(xrange_high.stack)
let range_late_b = v(xrange_high.late_b)
let range_late = v(xrange_high.late)
let range_charge = integ(-i(vrange))

wrdata switch.txt source_voltage sample_voltage supply_charge switch_in switch_out switch_sample
+ switch_vdda switch_vss switch_sample_b switch_gate switch_boost switch_bottom switch_pass switch_stack
+ switch_late switch_late_b range_charge range_in range_out range_sample range_vdda range_vss
+ range_sample_b range_gate range_boost range_bottom range_pass range_stack range_late range_late_b
.endc
.end
