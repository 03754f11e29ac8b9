# stoke-latch datasheet

stoke-latch is a 10-bit, 1 MS/s fully differential successive-approximation ADC in SKY130 (sky130A,
1.8 V devices). It is the shared converter of a 32-channel wearable biopotential front end, where it
serves each channel at 31.25 kS/s for ECG, EMG and spike-band recording. The input is sampled on the
top plates of two binary MIM capacitor arrays through bootstrapped switches, the arrays switch
conventionally, and a double-tail dynamic comparator sized by gm/ID resolves one bit per cycle of
the 16 MHz clock. It reaches about 60 dB SNDR near Nyquist on its behavioural model, with 36 uW of
analog power at typical. In its multiplexed mode (sar_adc_mux) an input multiplexer of 32
differential channels and a zero channel sits in front of the core, and the logic converts the
enabled channels in turn.

## Block diagram

```
              1 kOhm (source)
   vinp --/\/\/--+--[sample_switch]----------- topp ----------+
                 +--[sample_switch_range x2]-- range units    |
                         [cdac P] <-- dacp[9:0]               v
                                                        [comparator] --> cmp
                         [cdac N] <-- dacn[9:0]          preamp, latch,
                 +--[sample_switch_range x2]-- range units sr_latch
   vinn --/\/\/--+--[sample_switch]----------- topn ----------+    ^ clk_cmp = ~clk & cmp_en
              1 kOhm (source)
                                                                   |
   clk (16 MHz), rst_n --> [sar_logic] --> sample, cmp_en, dacp, dacn --+
                                  ^ cmp            --> data[9:0], valid
```

Each array has 1024 units of 2 um by 2 um (9.3 fF at typical). Seventeen units of bit 9 and
seventeen of bit 8 are range units, which sample the input on both plates and join their bit's driver after
sampling, so that the conversion range still covers full scale with the top-plate parasitic and the
comparator's offset. Each bit has its own inverter driver from vref.

## Pins

| Pin | Direction | Supply | Description |
|---|---|---|---|
| vinp, vinn | analog input | vdda | Differential input, 0.4 V to 1.4 V on each pin around a 0.9 V common mode, from a source of up to 1 kOhm |
| vref | analog input | | 1.0 V reference for the array drivers; it carries the array's switching charge |
| clk | input | vddd | 16 MHz conversion clock, 50% duty |
| rst_n | input | vddd | Reset, active low, asynchronous assertion; release it from a register on clk |
| data[9:0] | output | vddd | Code of the last conversion, offset binary (0 at -1 V, 1023 at +1 V differential) |
| valid | output | vddd | High for one clock cycle when data takes a new code |
| vdda | supply | | Analog supply, 1.62 V to 1.98 V |
| vddd | supply | | Logic supply, 1.62 V to 1.98 V. vdda and vddd are one rail: they may be separate nets for noise, but vddd stays within 100 mV of vdda |
| vss | ground | | Analog and logic ground |

Full scale is 2 V differential peak to peak, so one LSB is 1.953 mV. The specification covers -20 C
to 85 C.

Every logic output drives gates on vdda at vddd's levels. With vddd below vdda those gates are left
partly on and draw static current from vdda, most at fast and hot. The converter's own rows hold its codes and its analog power with vddd 100 mV below vdda at ff_hot,
and its codes with vddd 100 mV above vdda at ss_cold (see Converter below). A larger difference is
outside what was simulated.

## Conversion timing

A conversion takes 16 cycles of clk, one every microsecond. The logic acts on the rising edge only.
The comparator evaluates while clk is low, so the arrays settle while it is high.

| Cycle | Sampling switches | Comparator | At the rising edge that starts the cycle |
|---|---|---|---|
| 0 | on | reset | data takes D9 to D0 of the last conversion and valid rises for one cycle; both arrays return to the sampling state |
| 1 to 5 | on | reset | nothing (375 ns of tracking in all) |
| 6 | open at the edge (sampling instant) | evaluates D9 | sample falls, cmp_en rises |
| 7 to 15 | off | evaluates D8 to D0 | the last decision is registered and the next bit is tried |

The code of a sample appears at the tenth rising edge after its sampling instant (625 ns). The
first conversion after reset gives no valid pulse, because the bootstrap capacitors of the sampling
switches charge only once sample has fallen. The array controls must leave the logic within 2.5 ns
of the rising edge, which the routed logic meets at all four timing corners (see below).

## Multiplexed mode

```
 ch0p/ch0n ---[sample_switch x2]---+
   ...                             +--- muxp/muxn ---> core (vinp/vinn)
 ch31p/ch31n -[sample_switch x2]---+
 vcm ---------[sample_switch x2]---+   zero channel, for the offset trim
                                   ^ sel0..sel32
 ch_enable[31:0] --> [sar_logic_mux] --> data[9:0], channel[4:0], valid
```

sar_adc_mux has the core's pins, less vinp and vinn, and these:

| Pin | Direction | Supply | Description |
|---|---|---|---|
| ch0p, ch0n ... ch31p, ch31n | analog input | vdda | 32 differential channels, each with the range and source impedance of vinp and vinn |
| vcm | analog input | | 0.9 V common mode, which also feeds the zero channel |
| ch_enable[31:0] | input | vddd | Channels that take turns, one conversion each, in ascending order with wrap-round; the mask is read at cycle 8 of each conversion |
| channel[4:0] | output | vddd | Channel of the code on data; it changes with data on the rising edge of valid |

Each side of each channel is a bootstrapped switch of the sampling switch's circuit, on while its
select is high. The select of the channel just sampled falls at the edge that starts cycle 7, and
the next channel's select rises at the edge that starts cycle 8, so no two channels are ever
connected at once and the sampling switches are already open. The next channel settles on the
shared node for eight cycles and is then tracked for the 375 ns of cycles 0 to 5. A conversion
reports its code only when a channel was selected at its sampling instant, so an empty mask gives
no valid and the first code after reset comes from the second conversion. One enabled channel is
converted at 1 MS/s, and 32 at 31.25 kS/s each. The zero channel stays off until the offset trim
uses it.

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| 0 V channel after a +0.98 V or -0.98 V neighbour, held top-plate difference against the same after a 0 V neighbour (LSB) | at most 0.25 | 0.0118 | 0.0070 | 0.0130 | front end with the mux, extracted switches, arrays and comparator |
| Near-Nyquist full-scale sine on one channel through the mux, held-value error (LSB) | at most 0.5 | 0.077 | 0.136 | 0.054 | front end with the mux, extracted switches and arrays |
| Three neighbouring channels at +0.95 V, -0.95 V and 0 V, worst code difference from the core alone (LSB) | at most 1 | 0 | | | whole converter with the mux and logic, extracted |
| Eight channels of a sparse mask, worst code difference from the core alone (LSB) | | 1 | 1 | | whole converter with the mux and logic, extracted arrays, schematic switches (doc/mux_records.md) |
| Analog power at 1 MS/s, vdda, vref and vcm (uW) | at most 80 | 34.9 | | | whole converter with the mux and logic, extracted |
| SNDR of a full-scale near-Nyquist sine through the mux, worst of 5 draws (dB) | at least 56 | 59.58 | 59.04 | 59.31 | model, on the extracted blocks |
| Mux switch resistance, largest over the range and its change, draw 1 (Ohm) | | 189, 18 | 243, 44 | 191, 26 | extracted switch, model bench |

These figures come from the CI run of commit 92c522e, on the drawn switches, and the eight-channel
row from `make mux-records` (doc/mux_records.md), which ran before the switches were drawn. There
the code differences against the core alone fell at the ends of the range, one code at -0.95 V at
tt and at +0.95 V at ss_cold, right after a neighbour at the other end. The analog power of the
three channel conversions splits into 17.8 uW from vdda, 15.4 uW from vref and 1.7 uW from vcm,
about 1.4 uW of vdda more than the core alone on the same levels.

## Electrical characteristics

Conditions are the three corners of the specification: tt (typical devices and passives, 1.8 V,
27 C), ss_cold (slow devices, high resistance and capacitance, 1.62 V, -20 C) and ff_hot (fast
devices, low resistance and capacitance, 1.98 V, 85 C), with vref = 1.0 V, a 0.9 V input common
mode, a 16 MHz clock and 1 kOhm in series with each input. Every transistor-level figure was
simulated in ngspice with the kit's models. The comparator, both capacitor arrays and both
sizes of the sampling switch are simulated from their extracted layouts (capacitance only) in
every bench that holds them, except the noise estimate, and the clock gate and the kit's buffers
from their schematics with junction areas. Model figures come from the behavioural model with its
parameters simulated at the same corner and mismatch draw.

The figures are from the CI run (`.ci/run` on a clean clone) of commit 92c522e on 2026-12-26,
which ran `signoff run` on signoff/cdac.toml, signoff/comparator.toml, signoff/sample_switch.toml
and signoff/sar_adc.toml. "Extracted" marks the drawn blocks, simulated from their layouts.

### Converter

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR, full-scale 497.8 kHz sine, worst of 5 draws (dB) | at least 56 (stretch 59) | 59.95 | 60.23 | 59.39 | model, on the extracted blocks |
| SNR, same records (dB) | | 60.34 to 60.56 | 60.91 to 61.03 | 59.69 to 59.90 | model |
| SFDR, same records (dB) | | 72.0 to 73.5 | 69.3 to 70.7 | 72.1 to 72.9 | model |
| ENOB, worst draw (bits) | | 9.67 | 9.71 | 9.57 | model |
| Five DC inputs over 90% of full scale, worst error against a best-fit line (LSB) | at most 1 | 0.40 | 0.40 | 0.40 | whole converter, extracted |
| The same with vddd 100 mV below vdda (LSB) | at most 1 | | | 0.40 | whole converter, extracted |
| The same with vddd 100 mV above vdda (LSB) | at most 1 | | 0.40 | | whole converter, extracted |
| Model codes against the transistors for the same five inputs, noise off (LSB) | at most 1 | 0 | 0 | 0 | model and whole converter, extracted |
| Model's code transitions near -0.9 V and +0.45 V against the transistors' (LSB) | at most 0.15 | 0.05 | 0.05 | 0.05 | model and whole converter, extracted |
| Bench pattern (eight codes of a 125 kHz sine at 0.9 of full scale), worst error against a best-fit sine (LSB) | at most 1 | 0.18 | | | whole converter, extracted |
| Analog power at 1 MS/s, vdda, vref and vcm (uW) | at most 80 | 36.1 | | | whole converter, extracted |
| The same with vddd 100 mV below vdda (uW) | at most 80 | | | 51.0 | whole converter, extracted |
| Worst DNL from both arrays' bit weights, each of 20 mismatch draws (LSB) | at most 1 | 0.244 | | | extracted arrays, kit mismatch models |
| Draws of 200 with a worst DNL of 1 LSB or more, every unit drawn at 1.4% (libs.ref MIM figure) | at most 2 | 0 | | | model, on the extracted arrays' weights |
| Near-Nyquist sine through 1 kOhm into the loaded arrays, held-value error (LSB) | at most 0.5 | 0.099 | 0.078 | 0.072 | extracted |
| Half range less 1 V, the 15 mV offset limit and half an LSB (mV) | at least 0 | 4.33 | 7.18 | 1.68 | extracted |
| Array error 28 ns after each bit's worst step (LSB) | at most 0.25 | 0.010 | 0.036 | 0.008 | extracted arrays |

The analog power splits into 16.9 uW from vdda, 18.0 uW from vref and 1.18 uW from vcm. With vddd
100 mV below vdda at ff_hot it splits into 34.3 uW, 15.7 uW and 1.04 uW: the vdda share doubles,
through the gates that the logic leaves partly on. The five DC inputs (-0.9 V to 0.9 V) convert to
60, 286, 511, 737 and 963 at tt, 61, 286, 511, 737 and 962 at ss_cold and 59, 285, 511, 738 and 964
at ff_hot, with the same codes at either supply difference, and the model gives the same codes at
every corner. It takes the error of the held value against the input from a table of nine levels
across the range (a gain of 0.12% to 0.20% end to end, departing from that line by up to 0.3 mV at ff_hot, which we take
to be the switches' input-dependent charge as they open) and the comparator's switching point in
the converter at both ends of the range. Its code transitions near -0.9 V and +0.45 V lie within
0.05 LSB of the transistors' at every corner, the closest that the gap bench reads. The 200 draws at
1.4% unit sigma gave a 99th percentile of 0.784 LSB for the worst |DNL|, a median SNDR of 60.86 dB
and a lowest of 58.88 dB (model, with an ideal switch, comparator and drivers).

### Comparator

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Decision at 1 mV overdrive, either polarity (ns) | at most 5 | 2.21 | 2.94 | 1.91 | extracted layout (signoff/comparator.toml) |
| Input-referred noise, rms (mV) | at most 0.6 (stretch 0.4) | 0.292 | 0.229 | 0.380 | schematic, estimate from .noise on the frozen integration phase |
| Offset, worst of 40 mismatch draws (mV) | at most 15 | 6.77 | 6.67 | 7.02 | extracted layout, kit mismatch models |
| Output departure from its held level while reset (mV) | at most 100 | 23.2 | 24.4 | 23.0 | extracted layout |
| Regeneration time constant, 5 draws (ps) | | 166 to 175 | 726 to 802 | 87 to 93 | extracted layout, model bench |

The noise figure is an estimate, because ngspice has no periodic noise analysis. It covers the
preamp and the latch, not the kT/C noise of the arrays, which the model adds (20 uV rms a side at
tt, on 10.3 pF). The regeneration time constant is fitted to the decision times at 20 uV, 100 uV and 1 mV
beyond the offset. A decision that is not made 1.25 ns before the next rising edge would leave the
output latch on the previous decision. With these constants that takes an input within about
1e-18 V of the trip point at ss_cold, and no model run has met one.

### Sampling switch

The switch comes in two sizes of one circuit, both drawn: sample_switch (43.0 um by 29.2 um, a
6 um pair and a 10 um by 10 um bootstrap capacitor) on each top plate and as the multiplexer's
switch, and sample_switch_range (43.0 um by 20.6 um, a 1.5 um pair and a 5.5 um capacitor) on each
range-unit group. Figures are from the switch bench, which holds the main switch and both range
switches of one array, except the two rows of the switch's own configuration.

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Resistance change over the input range times the capacitance it charges, main switch on its array (ps) | at most 630 | 182 | 505 | 215 | extracted switches and arrays |
| The same, range switch on its group (ps) | | 70 | 236 | 16 | extracted switches and arrays |
| Main switch alone on 10.03 pF (ps) | at most 630 | 181 | 459 | 229 | extracted switch, signoff/sample_switch.toml |
| Range switch alone on 0.40 pF (ps) | at most 630 | 108 | 412 | 19 | extracted switch, signoff/sample_switch.toml |
| Largest voltage across any two of gate, source and drain of a switch device, both sizes (V) | at most 1.98 | 1.871 | 1.711 | 2.036 (missed) | extracted switches and arrays |
| The same at ff, 1.98 V and -20 C (V) | at most 1.98 | | | 2.041 (missed) | extracted switches and arrays |
| Largest gate-to-bulk voltage (V) | | 2.78 | 2.68 | 2.87 | extracted switches and arrays |
| Largest reverse bias of a drain or source junction (V) | | 2.78 | 2.68 | 2.87 | extracted switches and arrays |
| Largest forward bias of a drain or source junction, at power-up (V) | | 0.87 | 0.98 | 0.70 | extracted switches and arrays |
| Error after the first tracking phase from power-up, worse of top plate and range units (mV) | at most 0.98 | 0.0006 | 0.0005 | 0.0015 | extracted switches and arrays |
| Supply power at 1 MS/s, one main switch (uW) | | 0.71 | 0.57 | 1.07 | extracted switches and arrays |
| Supply power at 1 MS/s, the two range switches of one array (uW) | | 0.72 | 0.59 | 1.00 | extracted switches and arrays |

The terminal-voltage rows are not met and are recorded as out of reach. Every node that a CMOS gate
switches at vdda = 1.98 V overshoots its rail on its edges, the kit's buffer that drives sample
included, and the range switch's falling bottom plate kicks its late_b below vss at turn-off, which
puts a device above 1.98 V for tens of picoseconds whenever vdda is at its 1.98 V maximum. The worst
pair at ff_hot is the range switch's XM19, gate late_b to drain bottom. The attempts and the
analysis are in doc/out_of_reach and doc/failures.md.

The gate-to-bulk and drain-to-bulk voltages are outside those rows. The largest gate-to-bulk is on
the bootstrapped devices, whose gate rides the input plus about 0.8 vdda while the inverted channel
sits at the input, so the oxide carries only the gate-to-source voltage. The largest reverse
junction is the gate node's diffusion on XM12, an n+ to p-well junction that the kit's model puts
at 11.7 V breakdown. XM5, which recharges the bootstrap capacitor, has its n-well on the boosted
node, and that well falls below vdda when the switch opens, before XM5 has recharged it. Its p+
diffusion at vdda then forward-biases the well for a fraction of a nanosecond at every turn-off, by
0.64 V on the main switch and 0.69 V on the range switch at ff_hot (0.54 V and 0.57 V at tt), and by
up to 0.98 V once during the supply ramp at power-up. That is beyond the PMOS's stated VBS range of
-0.1 V, and no row covers it.

### Logic

| Parameter | Limit | Figure | Source |
|---|---|---|---|
| Failures of the self-checking testbenches, 4711 conversions covering all 1024 codes and 132 multiplexed conversions over five kinds of mask | 0 | 0 | RTL in Icarus |
| Outputs unknown after one clock of reset, 12 reset cases of the core and 10 of the multiplexed mode | 0 | 0 | RTL in Icarus |
| Violations after detailed routing | 0 | 0 | routed logic, stock OpenROAD flow on sky130hd |
| Setup slack, slow corners (ss, 1.60 V, -40 C and 100 C, the worse), 5% derate (ns) | at least 0 | 0.198 | routed logic, OpenSTA |
| Hold slack, slow corners (ns) | at least 0 | 0.583 | routed logic, OpenSTA |
| Setup slack, fast corners (ff, 1.95 V, -40 C and 100 C, the worse), 5% derate (ns) | at least 0 | 1.589 | routed logic, OpenSTA |
| Hold slack, fast corners (ns) | at least 0 | 0.143 | routed logic, OpenSTA |

The routed logic is that of the multiplexed mode (sar_logic_mux, 89 flip-flops), from the same CI
run. Each corner on its own (setup and
hold, ns): 0.198 and 0.583 at ss_n40C_1v60, 0.369 and 0.633 at ss_100C_1v60, 1.605 and 0.147 at
ff_n40C_1v95, 1.589 and 0.143 at ff_100C_1v95. The kit's slow cells are slower cold than hot at
1.60 V, so the cold slow corner sets the setup slack. The channel sequencer's registers deepen the
clock tree, which takes 0.2 ns from the array controls' 2.5 ns budget against the core's logic
alone (0.376 ns of setup slack).

## Typical performance

The model's output spectrum for the worst of the fifteen sndr records (ff_hot, draw 2, from the
`make records` of commit a1f3fb4, on the extracted comparator and arrays):

![Model output spectrum](model_spectrum.png)

DNL and INL from a ramp's code histogram with at least 64 hits a code, for the run with the largest
DNL of all corners and draws (ff_hot, draw 1, from the same `make records`, model). Every run stays
within 0.36 LSB of DNL and 0.39 LSB of INL, and doc/records.md has the table and the SNDR against
frequency and amplitude:

![Model DNL and INL](model_linearity.png)

The comparator's decision time against overdrive, from the model bench's delay deck on the
extracted comparator (draw 1 at each corner), with the fitted regeneration lines:

![Decision time against overdrive](decision_time.png)

The comparator layout (22.5 um by 34.8 um), clean in DRC and matched in LVS:

![Comparator layout](comparator_layout.png)

One capacitor array (300.8 um by 169.7 um; the converter holds two), clean in DRC and matched in
LVS: the 32 by 32 grid of 2 um MIM units in its ring of dummies, and the drivers and range
isolation gates in one row below it (doc/cdac_layout.md):

![Array layout](cdac_layout.png)

The main sampling switch (43.0 um by 29.2 um), clean in DRC and matched in LVS, with the
range-unit switch drawn by the same script at its own sizes (doc/sample_switch_layout.md):

![Sampling switch layout](sample_switch_layout.png)

The plots come from `make plots` (doc/plots.py, which installs matplotlib) and `make picture`
(layout/picture.py).
