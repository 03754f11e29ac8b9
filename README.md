# stoke-latch

stoke-latch is a 10-bit, 1 MS/s fully differential SAR ADC in SKY130. It is the shared converter of a
32-channel wearable biopotential chip and serves each channel at 31.25 kS/s for ECG, EMG and
spike-band recording. The input is sampled on the top plates of two binary MIM arrays through
bootstrapped switches, the arrays switch conventionally, and a double-tail dynamic comparator sized
by gm/ID resolves one bit per cycle of the 16 MHz clock. The target is 56 dB SNDR within 80 uW of
analog power. In the multiplexed mode (sar_adc_mux) a 32-channel input multiplexer of bootstrapped
switches sits in front of the core, and the logic converts the enabled channels in turn (see
Multiplexed mode).

```
              1 kOhm
   vinp --/\/\/--+--[sample_switch]----------- topp ----------+
                 +--[sample_switch_range x2]-- rngh, rngl     |
                         [cdac P] <-- dacp[9:0]               v
                                                        [comparator] --> cmp
                         [cdac N] <-- dacn[9:0]          preamp, latch,
                 +--[sample_switch_range x2]-- rngh, rngl sr_latch
   vinn --/\/\/--+--[sample_switch]----------- topn ----------+    ^ clk_cmp = ~clk & cmp_en
              1 kOhm

   clk (16 MHz) --> [sar_logic] --> sample, cmp_en, dacp[9:0], dacn[9:0], data[9:0], valid
                         ^ cmp
```

The reference (1.0 V), the common mode (0.9 V) and the clock come from outside. Full scale is 2 V
differential peak to peak, so one LSB is 1.953 mV.

## Results

The datasheet (doc/datasheet.md) gives the pins, the conversion timing and every characteristic
with its source. The figures here are from the CI run (`.ci/run` on a clean clone, with an empty
HOME) of commit 92c522e on 2026-12-26, which ran `signoff run` on signoff/cdac.toml,
signoff/comparator.toml, signoff/sample_switch.toml and signoff/sar_adc.toml side by side (their
spec/values.csv and the benches' logs).
The comparator, both capacitor arrays and both sizes of the sampling switch are drawn, and every
bench that holds them simulates their layouts, extracted with capacitance only ("extracted"
below); the clock gate and the kit's buffers are schematics with junction areas. The noise
estimate stays on the schematic as the specification asks, with the drawn comparator's wire loads
in its bench. The sndr row comes from the behavioural model, with its parameters simulated at the
same corner and draw on the same netlists. signoff prints "met on the schematic" for every row of
the converter's configuration, because the kit's cells in it have no layout.

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| decision_delay | Comparator decision at 1 mV overdrive (ns) | at most 5 | 2.21 | 2.94 | 1.91 | extracted comparator, signoff/comparator.toml |
| input_noise | Comparator input-referred noise (mV) | at most 0.6 (stretch 0.4) | 0.292 | 0.229 | 0.380 | schematic, estimate from .noise |
| offset | Comparator offset, worst of 40 draws (mV) | at most 15 | 6.77 | 6.67 | 7.02 | extracted comparator, kit mismatch models |
| conversion_typical | Bench pattern, worst error against a best-fit sine (LSB) | at most 1 | 0.18 | - | - | whole converter, extracted |
| dc_linearity | Five DC inputs, worst error against a best-fit line (LSB) | at most 1 | 0.40 | 0.40 | 0.40 | whole converter, extracted |
| analog_power | Analog power at 1 MS/s (uW) | at most 80 | 36.1 | - | - | whole converter, extracted |
| sndr | SNDR near Nyquist, worst of 5 draws (dB) | at least 56 (stretch 59) | 59.95 | 60.23 | 59.39 | model, on the extracted blocks |
| model_agreement | Model codes against transistors (LSB) | at most 1 | 0 | 0 | 0 | model and whole converter, extracted |
| logic_bench | Failures of the self-checking logic testbench | 0 | 0 | - | - | RTL in Icarus |
| logic_reset | Outputs unknown after reset | 0 | 0 | - | - | RTL in Icarus |
| route_violations | Violations after detailed routing | 0 | 0 | - | - | routed logic |
| setup_slack_slow, hold_slack_slow | Slow-corner slack, worse of ss_n40C_1v60 and ss_100C_1v60, 5% derate (ns) | at least 0 | 0.198, 0.583 | - | - | routed logic of the multiplexed mode, OpenSTA |
| setup_slack_fast, hold_slack_fast | Fast-corner slack, worse of ff_n40C_1v95 and ff_100C_1v95, 5% derate (ns) | at least 0 | 1.589, 0.143 | - | - | routed logic of the multiplexed mode, OpenSTA |
| switch_ron_array | Switch resistance change times the capacitance it charges (ps) | at most 630 | 182 | 505 | 215 | extracted switches and arrays |
| switch_stress | Largest switch terminal voltage, both switch sizes (V) | at most 1.98 | 1.871 | 1.711 | 2.036 (open) | extracted switches and arrays |
| switch_stress_cold | The same at ff, 1.98 V and -20 C (V) | at most 1.98 | - | - | 2.041 (open) | extracted switches and arrays |
| switch_power_up | First tracking phase after power-up, error, worse of the top plate and the range units (mV) | at most 0.98 | 0.0006 | 0.0005 | 0.0015 | extracted switches and arrays |
| tracking | Near-Nyquist sine into the loaded arrays, held-value error (LSB) | at most 0.5 | 0.099 | 0.078 | 0.072 | extracted |
| range_spare | Half range less 1 V, 15 mV and half an LSB (mV) | at least 0 | 4.33 | 7.18 | 1.68 | extracted |
| settling | Array error 28 ns after each bit's worst step (LSB) | at most 0.25 | 0.010 | 0.036 | 0.008 | extracted arrays |
| array_dnl | Worst DNL from the bit weights, each of 20 draws (LSB) | at most 1 | 0.244 | - | - | extracted, kit mismatch models |
| array_mismatch | Draws of 200 at 1.4% unit sigma with a worst DNL of 1 LSB or more | at most 2 | 0 | - | - | model, on the extracted arrays' weights |
| decision_hold | Comparator output departure while reset (mV) | at most 100 | 23.2 | 24.4 | 23.0 | extracted comparator |
| supply_skew_low_codes | Five DC inputs with vddd 100 mV below vdda (LSB) | at most 1 | - | - | 0.40 | whole converter, extracted |
| supply_skew_low_power | Analog power with vddd 100 mV below vdda (uW) | at most 80 | - | - | 51.0 | whole converter, extracted |
| supply_skew_high_codes | Five DC inputs with vddd 100 mV above vdda (LSB) | at most 1 | - | 0.40 | - | whole converter, extracted |
| mux_conversion | Three neighbouring channels through the logic and the mux, worst code difference from the core alone (LSB) | at most 1 | 0 | - | - | whole converter with the mux, extracted |
| mux_power | Analog power in the multiplexed mode (uW) | at most 80 | 34.9 | - | - | whole converter with the mux, extracted |
| crosstalk | 0 V channel after a full-scale neighbour, held top-plate difference (LSB) | at most 0.25 | 0.0118 | 0.0070 | 0.0130 | front end with the mux, extracted |
| mux_tracking | Near-Nyquist sine on one channel through the mux, held-value error (LSB) | at most 0.5 | 0.077 | 0.136 | 0.054 | front end with the mux, extracted |
| sndr_mux | SNDR near Nyquist through the mux switch, worst of 5 draws (dB) | at least 56 | 59.58 | 59.04 | 59.31 | model, on the extracted blocks |
| model_gap | Distance from the model's code transitions near -0.9 V and +0.45 V to the transistors' (LSB) | at most 0.15 | 0.05 | 0.05 | 0.05 | model and whole converter, extracted |

The rows from switch_ron_array down are the project's own: those of the design review, the
multiplexed mode's five, which Multiplexed mode below describes, and model_gap. The converter's
configuration also simulates decision_delay on the extracted comparator (2.20, 2.92 and 1.90 ns),
with the kit's clock gate and buffers on the schematic. The comparator's, the array's and the
switch's own configurations are clean in DRC (the kit's KLayout deck and Magic), match in LVS and
end in SIGNOFF PASS. The array's gives array_dnl of 0.265 LSB at worst on two extracted arrays
alone, 20 draws at tt. The switch's gives the resistance change times the load of each drawn cell
alone: 181, 459 and 229 ps for the main switch on 10 pF and 108, 412 and 19 ps for the range
switch on 0.4 pF (tt, ss_cold, ff_hot), against 630 ps. The analog power splits into 16.9 uW from
vdda, 18.0 uW from vref and 1.18 uW from vcm, against 28.4 uW on the schematic arrays: the drawn
arrays' bottom plates carry more wiring than the schematic's estimate (235 fF to vss on bit 9
against 76 fF), the extraction adds 7% to 8% to each bit in coupling to the top plate, and each
range group has three more units. The switches take 1.42 uW (the two main switches) and 1.44 uW
(the four range-unit switches) of the vdda share at tt in the switch bench. The eight codes of the
bench pattern at tt were 958, 876, 581, 245, 65, 147, 442 and 778. The bench-pattern error is
against a sine fitted to eight codes, so quantization alone can take it to half an LSB.
array_mismatch's bench also printed a 99th percentile of 0.784 LSB for the worst |DNL| of its 200
draws, a median SNDR of 60.86 dB and a lowest of 58.88 dB (model, ideal switch, comparator and
drivers).

model_agreement is 0 at every corner, and model_gap 0.05 LSB at both places at every corner: the
transistors' code changes between the two levels 0.05 LSB either side of the model's transition,
the closest that the bench reads. Before the model took the hold error over the whole range and the
comparator's switching point in the converter, it read one code lower than the transistors at
-0.9 V at ss_cold and at 0.45 V at ff_hot, and the gap was 0.09 to 0.23 LSB. The model's SNDR at
ff_hot is now 59.39 dB against 59.58 dB before. Recomputed from the saved parameters of the 15
draws of an earlier CI run (commit 312f75b), the same model without the hold table and the
switching point reads 0.03 to 0.24 dB higher, so most of that drop is the model's own, not the
circuit's.

The switch's terminal-voltage rows are open and recorded as out of reach. Every node that a CMOS
gate switches at vdda = 1.98 V overshoots its rail on its edges, the kit's buffer that drives
sample included, and the falling bottom plate of the range switch kicks its late_b below vss at
turn-off, which puts a switch device above 1.98 V for tens of picoseconds whenever vdda is 1.98 V.
The attempts and the analysis, which also says why the pairs with the bulk are outside the rows,
are in doc/out_of_reach and doc/failures.md, and the crossings in doc/crossings.md.

One conversion simulates in about 30 s on one core. The conversion bench (9.5 us of transient, one
warm-up and eight measured conversions with the logic in d_cosim and the extracted comparator and
arrays) took 4 min 25 s of wall time for one run of `signoff sim signoff/sar_adc.toml conversion
--corner tt -j 1` on this machine, beside four to six other simulations. The same run on the
arrays as Magic extracts them, one device a finger, took 20 min beside as many. A conversion of the
multiplexed converter simulates in about 2.5 min on one core (Multiplexed mode below). The whole CI
run must fit in 30 minutes on 8 cores: the run of commit 92c522e (pytest beside the four
configurations, side by side with every row and the seven planted faults) took 27 min 36 s of wall
time on this machine, and the run of commit 5fbe5c0 before it, with the same circuits and benches,
24 min 53 s. Their CPU time was not recorded. The converter's rows took 26 min 28 s, the longest of
them the multiplexed conversion, and its three planted faults 26 s after them. Three
bench changes made the room for the gap bench and the model's two new block benches: the offset
bench's maximum step went from 20 ps to 100 ps (trip points within 6 uV, in 40% of the time), the
crosstalk bench lost its step guard (the same figures within 0.0002 LSB, in 40% of the time), and
the array's bit-swap fault moved to the array's own configuration, where array_dnl catches it in a
few minutes instead of 15 model runs. One run of the model bench takes about 2.5 min of one core.

## Getting started

The project needs these tools on the machine, which no package registry provides:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 with `vlnggen` | every simulation, and the d_cosim library of the logic |
| Verilator, g++ | the logic as a d_cosim library |
| Icarus Verilog (iverilog and vvp) | the logic's testbench and reset test |
| Magic, Netgen, KLayout | the comparator, array and switch layouts, their extraction, LVS and DRC; the layout pictures |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD and Yosys | the logic's synthesis, placement and routing on sky130_fd_sc_hd, and its timing at the slow and fast corners |
| the SKY130 kit under `$PDK_ROOT` (sky130A) | device models and standard cells |

The scripts run on Python 3.11 with numpy, scipy and pytest, which the Makefile installs with pip
the first time it needs them (matplotlib too, for the datasheet plots). Two commands do the work on
a fresh clone:

```
make convert   # converts the bench pattern at typical on transistors and prints the codes
make test      # pytest beside signoff run on each configuration in signoff/
```

`make convert` builds the logic libraries, the layouts and the array's extracted netlist, and runs
the conversion bench once at tt through `signoff sim` (3 min 33 s from a fresh clone with an empty
HOME, beside other simulations).
It prints the eight codes of a 125 kHz sine at 0.9 of full scale, the worst error against a best-fit
sine, and the analog power from vdda, vref and vcm. Other targets are `make logic`, `make flow` (the
logic through the stock OpenROAD flow, in build/flow), `make gmid` (the gm/ID tables), `make sizing`
(doc/sizing.md), `make generated` (the netlists that scripts type out and the sizing report, which
signoff compares with the committed copies), `make layout` (the comparator's, the array's and both
switches' GDS in build/layout, and the array's extracted netlist build/layout/cdac.spice), `make
picture` (doc/comparator_layout.png, doc/cdac_layout.png and doc/sample_switch_layout.png), `make crossings` and `make crossing-adc` (the
runs at the crossings of the ranges, outside CI), `make records` (the long records on the model, written to
doc/records.md), `make mux-records` (eight multiplexed channels at tt and ss_cold, recorded in
doc/mux_records.md) and `make plots` (the datasheet's plots, after the records).

## How a conversion runs

A conversion takes 16 clock cycles. The logic acts on the rising edge only. The comparator evaluates
while the clock is low, so the arrays settle while it is high.

| Cycles | Sampling switches | Comparator | Logic at the rising edge |
|---|---|---|---|
| 0 to 5 | on, 375 ns of tracking | reset | cycle 0 registers D0 of the last conversion, updates data and pulses valid, returns both arrays to the sampling state and raises sample |
| 6 | open at the edge | evaluates D9 | drops sample, raises cmp_en |
| 7 to 15 | off | evaluates D8 to D0 | registers the last decision, keeps or resets that bit and raises the next |

In the sampling state the P array holds bit 9 at vref and every other bit at ground, and the N array
holds the complement. D9 is the sign of the sampled input. After each decision D the bit under test
is reset on P and set on N when D = 1, and kept otherwise, so dacn holds the decided bits and data
is dacn with D0 appended. The first conversion after reset reports no valid, because the bootstrap
capacitors have not charged before its tracking phase.

## Blocks

| Block | File | Ports |
|---|---|---|
| sample_switch | circuits/sample_switch.sp; drawn by layout/sample_switch.tcl | in out sample vdda vss |
| sample_switch_range | circuits/sample_switch_range.sp; drawn by layout/sample_switch.tcl | in out sample vdda vss |
| cdac | circuits/cdac.sp, typed out by circuits/gen_cdac.py; drawn by layout/cdac.tcl | top rngh rngl d9..d0 sample vref vdda vss |
| preamp | circuits/preamp.sp | inp inn clk dip din vdda vss |
| latch | circuits/latch.sp | dip din clkb outp outn vdda vss |
| sr_latch | circuits/sr_latch.sp | s r q qb vdda vss |
| comparator | circuits/comparator.sp | inp inn clk q qb vdda vss |
| sar_adc | circuits/sar_adc.sp | vinp vinn vref clk cmp_en sample dacp9..dacp0 dacn9..dacn0 cmp vdda vddd vss |
| sar_logic | rtl/sar_logic.sv (SystemVerilog) | clk rst_n cmp sample cmp_en dacp[9:0] dacn[9:0] data[9:0] valid |
| input_mux | circuits/input_mux.sp, typed out by circuits/gen_input_mux.py | ch0p ch0n .. ch31p ch31n vcm sel0..sel32 muxp muxn vdda vss |
| sar_adc_mux | circuits/sar_adc_mux.sp, with the logic's interface in benches/sar_logic_mux_io.sp | ch0p ch0n .. ch31p ch31n vref vcm clk rst_n en0..en31 data9..data0 channel4..channel0 valid vdda vddd vss |
| sar_logic_mux | rtl/sar_logic_mux.sv and rtl/channel_sequencer.sv (SystemVerilog) | clk rst_n cmp ch_enable[31:0] sample cmp_en dacp[9:0] dacn[9:0] data[9:0] valid channel[4:0] select[32:0] |

The sampling switch is a transmission gate whose NMOS gate is bootstrapped to the input plus about
0.75 vdda while tracking. A plain gate barely conducts near mid-rail at ss, 1.62 V and -20 C. It
comes in two sizes of the same circuit. sample_switch charges a top plate (about 10 pF at tt) and is
also the multiplexer's switch. sample_switch_range charges a range-unit group's bottom plate (about
0.29 pF) and is about a quarter of the size, with a 2 um cascode on the gate discharge and a 1 um
late_b pull-down, which hold its terminal voltages to the main switch's. Both are drawn as Magic
cells by layout/sample_switch.tcl, which reads every size from the two schematics
(doc/sample_switch_layout.md), and every bench that holds a switch simulates Magic's extraction of
it. The wiring on the boosted gate and boost nets shares the bootstrap charge, so the capacitors are
sized on the drawn cells: 10 x 10 um for the main switch and 5.5 x 5.5 um for the range switch.

![Sampling switch layout](doc/sample_switch_layout.png)

Each array has 1024 unit MIM capacitors of 2 x 2 um (9.25 fF at tt, 11.24 fF at ss_cold and
7.52 fF at ff_hot, about 9.5 pF a side at tt). We use 2 um units rather than 1 um units so that the
array holds its DNL row under the kit's larger MIM mismatch figure too (doc/failures.md, Array). 17
units of bit 9 and 17 of bit 8 are range units. They sample the input on both plates through
switches of their own and join their bit's driver after sampling, which gives back the range that
the top-plate parasitic takes. 17 is the smallest count that keeps the spare half range at or above
zero at every corner on the extracted arrays and switches, because range beyond that costs SNR:
`signoff sim signoff/sar_adc.toml range --corner ff_hot` gave -0.31 mV with 16 units once the
switches were drawn and 1.68 mV with 17, so each unit buys about 2 mV. The schematic's estimate of
30 fF of top-plate wiring had allowed 14, and the drawn array (76.7 fF) 16. Each bit's driver is an inverter from vref, sized for
its own worst rising step at ss_cold (bit k rising while bit k+1 falls), not scaled by weight from
the MSB.

The comparator's input pair runs at gm/ID 18 and its tail sets about 21 uA a side. The latch's NMOS
and PMOS are stacked under its tail at the metastable point, so their operating point follows from
the supply (gm/ID near 14.5 and 11 at tt), not from a free target. doc/sizing.md (generated by
`make sizing`) compares the gm/ID tables' predictions with the simulated operating points at
typical. The output NOR latch holds the decision while the latch is reset, and cmp reaches the logic
through a kit buffer on vddd.

The comparator (preamp, latch, NOR latch and the latch's clock inverter) is drawn as one Magic cell
by layout/comparator.tcl from the kit's device generators, with a common-centroid input pair and
mirrored latch and reset devices. `make layout` builds build/layout/comparator.gds. The layout is
described in doc/comparator_layout.md.

![Comparator layout](doc/comparator_layout.png)

Each array is one Magic cell too, drawn by layout/cdac.tcl and held twice by the converter: a
32 by 32 grid of 2 um units with every bit's centroid on the array's centre, a ring of dummy units
on vss, each bit's bottom plates joined on metal3 and metal2 tracks down to its driver, a metal4
top-plate mesh, and the drivers and range isolation gates in one row under the grid in bit order.
The two layout scripts share their geometry helpers in layout/geometry.tcl. The cell is 300.8 um by
169.7 um (the size that layout/cdac.tcl prints in `make layout`), most of its width the driver row. doc/cdac_layout.md describes it. Every bench that holds
an array simulates build/layout/cdac.spice: Magic's capacitance-only extraction of the flattened
array with no coupling threshold (layout/extract.tcl), with each transistor's fingers merged into one
instance with m by stoke/fingers.py, which keeps each net's junction area and every MIM unit as its
own device. Without the merge the two arrays hold 760 transistors instead of 116, and a conversion
simulates about four and a half times slower.

![Array layout](doc/cdac_layout.png)

The logic runs inside the transient through d_cosim, built with Verilator. Every logic output
reaches the analog blocks through a bridge with explicit edges and a transistor-level
sky130_fd_sc_hd buffer on vddd (benches/sar_logic_io.sp).

## Multiplexed mode

The converter is the shared ADC of a 32-channel chip, so the channels reach it through an input
multiplexer that the logic sequences. sar_adc_mux is the top level of this mode: the multiplexer,
the core and the logic with its channel sequencer.

```
 ch0p/ch0n ---[sample_switch x2]---+
 ch1p/ch1n ---[sample_switch x2]---+--- muxp/muxn ---> sar_adc (vinp/vinn)
   ...                             |
 ch31p/ch31n -[sample_switch x2]---+
 vcm ---------[sample_switch x2]---+   zero channel, both sides at vcm
                                   ^ sel0..sel32 from sar_logic_mux, one kit buf_2 each
 ch_enable[31:0] --> [sar_logic_mux] --> data[9:0], channel[4:0], valid
```

| Pin | Direction | Description |
|---|---|---|
| ch0p, ch0n ... ch31p, ch31n | analog input | 32 differential channels, each as vinp and vinn of the core |
| vref, vcm | analog input | 1.0 V reference; 0.9 V common mode, which also feeds the zero channel |
| clk, rst_n | input | as in the core |
| ch_enable[31:0] | input | channels that take turns, one conversion each |
| data[9:0], valid | output | as in the core, for the enabled channels only |
| channel[4:0] | output | channel of the word on data, which changes with it |
| vdda, vddd, vss | supply | as in the core |

Each side of each channel passes through a bootstrapped switch of the sampling switch's own circuit
(circuits/sample_switch.sp) with the channel's select as its control, because a plain transmission
gate barely conducts at mid-rail at ss_cold and a wide one would put picofarads of junction on the
shared node. circuits/input_mux.sp is typed out by circuits/gen_input_mux.py. The switch keeps the
sampling switch's sizes: its resistance adds to the sampling switch's, and the tracking row
through the multiplexer, which runs at every corner, holds with ample margin. The zero channel
(select 32) ties both sides to vcm and is held off until the offset trim takes it.

The sequencer (rtl/channel_sequencer.sv) counts the cycles of a conversion in step with sar_logic.
The select of the channel just sampled falls at the rising edge after the sampling instant (cycle
7), and the next enabled channel, taken in ascending order with wrap-round from ch_enable as it is
at that edge, gets its select at the following edge (cycle 8). The switches therefore break before
they make, with the sampling switch already open. The new channel then settles on the shared node
for eight cycles before the sampling switches close, and the arrays track it for the 375 ns of
cycles 0 to 5 through 1 kOhm, the mux switch and the sampling switch. With one enabled channel its
select still falls for that one cycle, because the bootstrap capacitor recharges only while the
switch is off. A conversion with no select high at its sampling instant reports nothing, so an
empty mask gives no valid. The first conversion after reset samples no channel and reports nothing,
as in the core. data and channel change together on the edge where valid rises and hold until the
next report. One enabled channel is converted at 1 MS/s, and 32 at 31.25 kS/s each.

| Row | Figure | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|---|
| crosstalk | 0 V channel after a full-scale neighbour, held top-plate difference (LSB) | at most 0.25 | 0.0118 | 0.0070 | 0.0130 | front end with the mux, extracted |
| mux_tracking | Near-Nyquist sine on one channel through the mux, held-value error (LSB) | at most 0.5 | 0.077 | 0.136 | 0.054 | front end with the mux, extracted |
| mux_conversion | Three neighbouring channels through the logic and the mux, worst code difference from the core alone (LSB) | at most 1 | 0 | - | - | whole converter with the mux, extracted |
| mux_power | Analog power in the multiplexed mode (uW) | at most 80 | 34.9 | - | - | whole converter with the mux, extracted |
| sndr_mux | SNDR near Nyquist through the mux switch, worst of 5 draws (dB) | at least 56 | 59.58 | 59.04 | 59.31 | model, on the extracted blocks |

The figures come from the CI run of commit 92c522e, on the drawn switches. crosstalk
and mux_tracking are front-end benches (benches/crosstalk.sp,
benches/mux_tracking.sp) with every control from kit buffers and no logic. mux_conversion is a
command bench (stoke/multiplexed.py) that runs benches/mux_conversion.sp, the converter with its
multiplexer and logic, and benches/mux_conversion_core.sp, the core alone converting the same
levels in the same order, side by side, and compares their codes. Both are typed out by
benches/gen_mux_conversion.py. Two Verilator libraries, or two instances of one, crash ngspice when
they share a run (doc/failures.md, Benches and tools), so the two converters cannot share one deck.
The three channel words were 988, 35 and 511, the same as the core's, with every word labelled
with its channel. On the schematic switches the -0.95 V channel had read 35 against the core's 34.
The analog power splits into 17.8 uW from vdda, 15.4 uW from vref and 1.7 uW from vcm, where the
core alone drew 31.8 uW on the same levels.

One multiplexed conversion simulates in about 2.5 min on one core, against about 20 s for the core
alone: the multiplexer holds 66 bootstrapped switches, about 1,250 transistors, beside the core's
400. The mux_conversion bench (a warm-up and three channel conversions, 4.5 us) took 11 min 23 s of
wall time at tt beside two other simulations, and its core-alone run 1 min 30 s beside it, which
we measured before setting the CI plan. In CI it took 16.5 min beside seven other runs. CI
therefore runs it at tt only, and the locked benches stay on the core. Eight enabled channels at
tt and ss_cold are `make mux-records`, with the results in doc/mux_records.md: every word carried
its channel, and every code was within one of the core alone's.

The model takes the mux switch's resistance against input from a ramp bench of its own
(benches/model_mux.sp: one selected channel of the real multiplexer in front of the sampling switch
and a loaded array) and adds it to the sampling switch's when tracking. The model bench prints the
SNDR through the mux beside the core's, and sndr_mux holds it at 56 dB with the same draws as sndr.

## Verification

Four signoff configurations judge the design. signoff/sar_adc.toml (kind models) holds every row
of the specification and our own rows, and simulates the drawn comparator, both drawn arrays and
both drawn switch sizes from their extracted netlists (capacitance only) in every bench that holds
them, except the noise bench, which the specification asks for on the schematic.
signoff/comparator.toml (kind analog) checks the comparator's DRC and LVS and its extracted
decision delay. signoff/cdac.toml (kind analog) checks the array's DRC and LVS, checks that the
netlist the benches simulate matches the schematic, and judges array_dnl on two extracted arrays
alone (benches/cdac.sp, 20 draws at tt). signoff/sample_switch.toml (kind analog) checks both
switch cells' DRC and LVS and judges each one's resistance change times the load it charges, on
the extracted cell alone (benches/switch_alone.sp: 10.03 pF for the top plate and 0.40 pF for a
range group, kit MIM capacitors). Each bench is a plain ngspice deck in benches/ with a Python post
script in stoke/ that reads the deck's tables and prints the figures. The post scripts and the gm/ID
code have their own tests in tests/.

| Bench | What it runs | Figures |
|---|---|---|
| delay | comparator through array-sized capacitors, 1 mV overdrive of each sign, loaded by the interface buffer | decision_ns, hold_droop_mv |
| noise | .noise on the frozen integration phase and on the frozen latch, with a clocked copy for the window and gain | input_noise_mv (an estimate) |
| offset | Comparator offset, worst of 40 draws (mV) | at most 15 | 6.77 | 6.67 | 7.02 | extracted comparator, kit mismatch models |
| conversion | whole converter and logic, eight conversions of a 125 kHz sine at 0.9 of full scale through 1 kOhm | error_lsb, analog_uw |
| adc_dc | command: whole converter and logic for five DC inputs from -0.9 V to 0.9 V, and beside it the model with its noise off for the same inputs (the runs with vddd offset from vdda convert on transistors alone, since model_agreement is judged with the supplies equal) | error_lsb, model_error_lsb |
| gap | command: the model's code transitions nearest -0.9 V and +0.45 V, then the whole converter and logic for a warm-up and four levels around each, 0.05 LSB and 0.15 LSB either side | gap_lsb, the transitions and every code |
| switch | the main switch and both range-unit switches into an array, from power-up | ron_array_ps, array_pf, range_ron_array_ps, terminal_max_v over both switches (and the device and pair closest to it), first_track_error_mv (worse of the top plate and the range units' bottom plate), gate_bulk_max_v, junction_reverse_max_v, junction_forward_max_v, switch_uw, range_power_uw |
| switch_alone | each switch size alone on a MIM load (signoff/sample_switch.toml) | main_ron_load_ps, range_ron_load_ps |
| settling | Array error 28 ns after each bit's worst step (LSB) | at most 0.25 | 0.010 | 0.036 | 0.008 | extracted arrays |
| tracking | Near-Nyquist sine into the loaded arrays, held-value error (LSB) | at most 0.5 | 0.099 | 0.078 | 0.072 | extracted |
| range | the input gain and the arrays' whole span | spare_mv |
| array | each bit of both arrays stepped alone for one mismatch draw, 20 draws, in the converter (benches/array.sp) and alone (benches/cdac.sp) | every bit's weight, dnl_lsb, inl_lsb |
| mismatch | command: the arrays' weights by small signal as in the model bench, then 200 fixed-seed draws of every unit of both arrays at 1.4% around them, each through the ramp DNL and the model's SNDR with an ideal switch, comparator and drivers | dnl_1lsb_draws, dnl_p99_lsb, sndr_median_db, sndr_min_db |
| model | command: the model's block benches at the corner and draw, then a full-scale 497.8 kHz sine of 4096 points through the model, and the same through the mux switch's resistance | sndr_db, snr_db, sfdr_db, enob, sndr_mux_db and the parameters it used |
| crosstalk | 0 V channel after a full-scale neighbour, held top-plate difference (LSB) | at most 0.25 | 0.0118 | 0.0070 | 0.0130 | front end with the mux, extracted |
| mux_tracking | Near-Nyquist sine on one channel through the mux, held-value error (LSB) | at most 0.5 | 0.077 | 0.136 | 0.054 | front end with the mux, extracted |
| mux_conversion | Three neighbouring channels through the logic and the mux, worst code difference from the core alone (LSB) | at most 1 | 0 | - | - | whole converter with the mux, extracted |
| flow | sar_logic_mux through the stock OpenROAD flow on sky130hd to a routed design, then OpenSTA on it at each corner | drc_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns |
| logic | sar_logic in Icarus: 4711 conversions through an ideal comparator and ideal arrays (every code, both sides of every code edge, beyond full scale, seeded random inputs), and 12 reset cases from unknown registers; sar_logic_mux: 132 conversions over masks of one channel, none, every channel and a sparse mask changed mid-frame, checking the order of channels, each word's channel, no two selects high at once and a whole cycle between them, and 10 reset cases | failures (with wrong reset values), unknown_outputs, mux_overlaps, and the counts of checks |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It includes the
preamp (input pair, tail and resets) from .noise on the frozen integration phase, integrated with
the sinc-squared response of an integration window, and the latch's own noise from .noise on a
frozen latch whose pull-down gates sit at the hand-over level, referred to the input through the
preamp gain. The window is the time the integration nodes of a clocked copy take to fall by the
latch pull-down's threshold, at their mean slope, and the gain is read from the same copy at that
moment. The noise bench stays on the schematic and carries the drawn comparator's wire loads itself.
The kT/C noise of the array and the noise of the sampling switch are not part of this figure.

The behavioural model (stoke/model.py) converts with the equations of the circuit. Each side
tracks through 1 kOhm and the switch's resistance at the input level into the capacitance that
the switch charges, so a moving input is held one local time constant late, and kT/C noise of the
whole top-plate capacitance is added. The charge that the switches leave as they open moves the
held difference away from the input by an error that depends on the level, and the model takes it
from a table against the differential input, half on each side. The held charge is then shared on
the array as the capacitors say: the top plate sits at the held charge plus vref times the
capacitance of the bits at vref, over the total, with the range units holding no charge from
sampling and the parasitic in the total. The comparator decides on the top-plate difference less
its switching point in the converter plus Gaussian noise (seeded by the mismatch draw). The
switching point is known at both ends of the range and interpolated by input level in between. Its decision time is t0 - tau ln|v|, and a decision not made by
1.25 ns before the next rising edge leaves the output latch on the previous decision. Each
decision sees the residue of the last array step, from the driver's time constant over the 28 ns
that the settling row allows. The SAR loop is the logic's own: conventional switching, D9 first.

The model bench (stoke/blocks.py) simulates its blocks through the header and netlist that signoff
gives it, at the same corner and draw, and takes nothing from other benches: the arrays by small
signal with vref as the stimulus (every bit's capacitance on both arrays, the top-plate total and
parasitic, and each driver's time constant), the switch on a ramp (benches/model_switch.sp), the
offset by the offset bench's bisection, the decision time at ten overdrives around that trip point
and ten more from 0.3 mV to 3 mV (benches/model_delay.sp), the noise bench's estimate, the hold
error and the comparator's switching point from two front-end benches (below), and the mux switch on
a ramp of its own (benches/model_mux.sp). The block runs go side by side, one ngspice thread each.
The longest chain is now the hold bench and then the switching bench, which needs the arrays, the
hold error and the trip point. Five draws at ff_hot took 3 min 35 s of wall time and 516 CPU-s,
against 2 min 37 s and 354 CPU-s before the two benches came in, both runs side by side with
other simulations. The range units' share of bits 9 and 8 is read from the array's unit count in
the netlist.

The hold bench (benches/model_hold.sp) samples nine DC levels from -1 V to +1 V in one transient,
with the arrays in the sampling state and the comparator in reset, and reads the held top-plate
difference 100 ns after each sampling instant. The range units take about 40 ns at ss_cold to
settle to their drivers after their switches open, and a read at 25 ns lay 0.6 mV short near
-0.9 V. What the capacitors do not explain, referred to the input, is the hold error at that level.
It is mostly a gain of 0.08% to 0.14%, but at ff_hot it departs from a straight line by 85 uV, so
the model interpolates the nine values (PCHIP) rather than fitting a gain. The bench runs at reltol
1e-4, because at the default the held values at ss_cold moved by up to 0.18 mV.

The switching bench (benches/model_switching.sp) holds switches, arrays and comparator through
sar_adc, with every control from a kit buffer driven by a source and no logic. It converts one set
code near each end of the range: the arrays step through the code's successive-approximation states
and the comparator is clocked as in a conversion. The model, with the offset bench's trip point,
puts each input in the middle of a code whose last two bits differ, so D1 and D0 see residues about
half an LSB either side of the switching point, and the bench writes those controls and inputs
for each run. It reads the top-plate difference 1 ns before each comparator clock and each decision
time. The switching point lies between the nearest decisions of 1 and 0, where their two times, each
less the stand-alone comparator's time at its distance from the point, leave the same shift. For
example, at ss_cold the low end read -0.87 mV (decided 0, 2.64 ns) and +1.05 mV (decided 1,
2.71 ns), which puts the point at 0.18 mV, against 0.17 mV from the offset bench. The model takes
that point at both ends in place of the trip point. In a mismatch draw the switching bench's
comparator is a draw of its own, so its points can lie several mV from the offset bench's, and a
set code can then miss its point, with every decision alike. Such a code is converted again with
its input moved past its nearest residue by 1 mV, then 4 mV and 16 mV, four runs at most (one draw
of 15 in the CI runs needed all four). adc_dc runs the whole converter and, beside it, the same
blocks and the model with its noise off for the same five inputs, and prints the largest code
difference.

The gap bench (`python3 -m stoke.blocks gap`) builds the model at the corner, finds its code
transitions nearest -0.9 V and +0.45 V with the noise off, and converts four levels around each
(0.05 LSB and 0.15 LSB either side) on the whole converter in one run of a warm-up and eight
conversions (benches/adc_dc.sp, the DC bench's deck, with the levels that the command writes). The transistors' change lies between the two levels that bracket
it, and gap_lsb is the farther of those two from the model's transition, the worse of the two
places. When the code changes outside the four levels, 0.25 is printed with a note. Codes that are
not monotonic are read at every change and noted. model_gap holds the gap at 0.15 LSB, and a gap
read on the held top-plate difference alone would miss the comparator's part. Longer records on the model (a ramp histogram
with at least 64 hits a code, SNDR against frequency and amplitude) are `make records`, outside CI,
with the results in doc/records.md.

The flow bench takes the logic of the multiplexed mode (rtl/sar_logic_mux.sv with the core's
sar_logic and the channel sequencer) through the stock OpenROAD-flow-scripts on sky130hd (Yosys
reads it through its slang frontend) with the constraints in rtl/sar_logic_mux.sdc: a 62.5 ns clock,
5% early and late derates, the comparator's decision arriving 37 ns after the rising edge, and the
array controls due 2.5 ns after it, because the arrays must start settling at once. The selects have
50 ns, because a select falls a whole cycle after the sampling switch opens and the next rises a
whole cycle after that. ch_enable has the budget of rst_n and channel that of data. Port budgets
count from the clk port, where the comparator clock is taken too. The flow repairs timing at four
corners, the kit's nearest to the specification's ranges: both slow ones (ss, 1.60 V, -40 C and
100 C) and both fast ones (ff, 1.95 V, -40 C and 100 C), with margins of 0.3 ns for setup and 0.1 ns
for hold, because the kit's slow cells are slower cold than hot at 1.60 V. The registers that reset
to 1 are dfrtp flip-flops with inverters: the set flip-flops were too slow for the 2.5 ns budget
(doc/failures.md, Logic timing). Its final report gives one worst slack over all corners, so the
script times the routed design again in OpenSTA once per corner, with that corner's Liberty alone,
the SPEF that the flow extracted and the committed SDC, and checks that the lowest figure agrees
with the flow's own. Each slack row takes the worse of its pair of corners. The violation count is read from the
detailed router's report and checked against its metrics. A failed step, a missing report or an
unreadable line ends the script with an error and no figures. `signoff sim signoff/sar_adc.toml flow
--corner tt -j 2` routed the logic with no violation, with setup and hold slack (ns) of 0.198 and
0.583 at ss_n40C_1v60, 0.369 and 0.633 at ss_100C_1v60, 1.605 and 0.147 at ff_n40C_1v95, and 1.589
and 0.143 at ff_100C_1v95, in 3 min 6 s of wall time. The tightest path runs from a flip-flop to an
array control. The sequencer took the logic from 38 to 89 flip-flops and the clock tree one level
deeper, so the clock reaches the registers 0.21 ns later and the worst setup slack fell from
0.376 ns, below the flow's 0.3 ns repair margin (doc/failures.md, Logic timing).

The rows switch_*, tracking, range_spare, settling, decision_hold, array_dnl, array_mismatch and
supply_skew_* are the project's own, from the design review (doc/design_review.rst). The supply
rows run the converter with vddd 100 mV below vdda at ff_hot (codes and analog power) and 100 mV
above it at ss_cold (codes), through the benches' vddd_offset parameter. array_mismatch is a model
figure: signoff's device models draw each 2 um MIM unit at 0.22%, and the kit's libs.ref model at
1.4%, the figure the unit was chosen for, which the mismatch bench draws on the model. Seven
planted faults live in tests/faults/:

| Fault | Slip | Caught by |
|---|---|---|
| latch_inputs_swapped | the integration nodes reach the latch swapped, in the schematic and the layout alike | decision_delay, extracted, at every corner |
| cap_via_dropped | a via3 missing under the integration capacitors' straps | LVS of the comparator |
| cdac_lsb_via_dropped | bit 0's unit loses the via from its bottom plate to its track, so the plate floats | LVS of the array |
| cdac_bits_swapped | the array's port list names d4 before d5, in the schematic and the layout alike, so bits 5 and 4 swap weights | array_dnl of the array's own configuration (16.1 LSB) |
| switch_cap_via_dropped | the via under the main switch's bootstrap capacitor bottom plate is left out | LVS of the sampling switch |
| data_lsb_dropped | data takes dacn alone, so the last decision is lost | logic_bench |
| select_overlap | the sequencer picks the next channel at the sampling instant, so its select rises while the sampled channel's is still high | logic_bench |

Design failures met on the way are in doc/failures.md.

Each block's shortest bench was also run once at the crossings of the supply and temperature ranges
(`make crossings`, outside CI), and the whole converter at the worst of them (`make crossing-adc`).
The results are in doc/crossings.md.

What is not met is listed in signoff/pending, which CI prints: the switch's two terminal-voltage
rows (switch_stress and switch_stress_cold), each with its best figure.
