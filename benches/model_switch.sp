model switch: sampling switch resistance against input, and the capacitance it charges
.include ../circuits/sample_switch.sp
.include ../circuits/sample_switch_range.sp
.include ../circuits/cdac.sp

* supplies up from the start; the operating point charges the bootstrap capacitor
vswitch vdda_switch 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vss vss 0 0

* input through 1 kOhm: a ramp up and down across the range and 0.15 V beyond it, so that the
* current has settled at 0.4 V and 1.4 V
vinput source 0 pwl(0 0.25 60n 0.25 320n 1.55 380n 1.55 640n 0.25)
rinput source in 1k
rrange source in_range 1k

* one long sample pulse from a kit buffer
vsample sample_source 0 pwl(0 0 20n 0 20.1n {vdd} 660n {vdd} 660.1n 0)
xbuffer sample_source vss vss vddd vddd sample sky130_fd_sc_hd__buf_2

.options trtol=1 reltol=1e-4

* switch under test into one array in its sampling state
xswitch in top sample vdda_switch vss sample_switch
xrange_high in_range rngh sample vdda vss sample_switch_range
xrange_low in_range rngl sample vdda vss sample_switch_range
xarray top rngh rngl vddd vss vss vss vss vss vss vss vss vss sample vref vdda vss cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save source in top sample_source vswitch#branch
tran 0.1n 680n
let source_voltage = v(source)
let sample_voltage = v(sample_source)
let supply_charge = integ(-i(vswitch))
let switch_in = v(in)
let switch_out = v(top)
wrdata switch.txt source_voltage sample_voltage supply_charge switch_in switch_out
.endc
.end
