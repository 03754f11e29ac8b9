# Design failures

Each entry is a circuit, bench or flow that did not work on the way, what caused it and how it was fixed. Runs are schematic runs through `signoff sim` unless stated.

## Comparator

**Latch regeneration suppressed by the integrator.** With `method=gear` and a 0.5 ns maximum step, both latch outputs settled at the metastable point (0.854 V) after every 1 mV decision, and q never moved. With the default trapezoidal method and the same step the latch resolved, but half the decisions went the wrong way. Implicit integration with a step much longer than the regeneration time constant damps or flips the growing mode. We dropped gear and bound the maximum step: 50 ps in the comparator benches. At tt the delay bench decided correctly at 100 ps and 200 ps and failed at 400 ps.

**Offset too high for 40 draws.** The first cut (input pair 8/0.3 um, latch at L = 0.15 um) gave an offset sigma of 5.0 mV over 40 draws at tt, worst 10.7 mV, against the 3.7 mV target that lets 40 draws pass the 15 mV row with margin. A 12/0.4 um pair brought it to 4.1 mV. The rest came from the latch, so its pairs and pull-downs went to L = 0.3 um, which gave 2.8 mV with the decision still under 2.2 ns at ss_cold.

**Tail current twice the design value.** The sizing report showed the preamp tail (W = 1, L = 0.5) passing 70 uA at the frozen integration point, so the input pair sat at gm/ID 16.5 instead of 18. A tail of L = 1 um sets 21 uA a side at gm/ID 18.5. Noise fell from 0.33 mV to 0.25 mV at tt, and the decision at ss_cold went from 1.6 ns to 2.1 ns.

**Latch PMOS widened for a common gm/ID raised the offset.** Sizing the latch to one gm/ID of 13 in both devices at tt took the PMOS pair from 3 um to 7 um (NMOS unchanged at 1.5 um). The decision got faster (1.52 ns at tt, 1.95 ns at ss_cold), but the offset sigma over 40 draws at tt went from 2.71 mV to 3.77 mV, worst draw 8.2 mV, over the 3.7 mV target. The stronger latch regenerates earlier, while the preamp has built less gain, so more of the latch's own mismatch reaches the input. We kept the 3 um PMOS and took the latch targets from the stack as drawn instead (gm/ID 14.5 and 11 at 7.5 uA), which the sizing report now predicts within 3% in gm/ID.

**Noise window ended at the latch, not at the hand-over.** The first noise estimate integrated the preamp's noise over the time from the clock edge until the latch outputs parted by a tenth of the supply, 1.45 ns at tt, while the preamp hands over to the latch well before that, and it left the latch's own noise out. A longer window reads lower, so the first figure (0.244 mV at tt) was optimistic. The window is now the time the integration nodes take to fall by the latch pull-down's threshold at their mean slope (0.97 ns at tt with the drawn wire loads), and a frozen latch adds its own noise through the preamp gain. The estimate at tt is 0.292 mV, and 0.380 mV at ff_hot.

**Noise bench transient stalled at ff_hot.** The frozen copy of the comparator holds its integration nodes through inductors. With 1 kH the transient of the clocked copy in the same deck stopped at 3 fs with a timestep too small at ff_hot. 10 H is enough, since it is above 6 MOhm from 100 kHz up, and the noise is now integrated from 100 kHz.

## Comparator layout

Each entry below is from building layout/comparator.tcl (`make layout`, Magic's full DRC at the end of the script), from `signoff extract signoff/comparator.toml comparator` (Netgen LVS) or from `signoff run signoff/comparator.toml` (KLayout and Magic DRC, LVS, and the delay bench on the extracted netlist at every corner).

**Rings of unequal devices too close.** Devices of equal height abut, so their tap rings overlap and merge. Between devices of different height the first script left 0.3 um, and the rings, which the generator centres on the cell's edge, ended closer than the tap and local-interconnect spacings allow. Magic reported 283 errors (li.3, diff/tap.3, licon.2, li.c2). A 0.6 um gap between unequal neighbours cleared them.

**Gate contacts on both sides of a short two-finger PMOS.** The latch tail was first drawn as two fingers of 2 um at L = 0.15 um. At that length the generator alternates the gate contacts top and bottom, whatever topc and botc say, and the script drew its gate bar at the mean height of the contacts, straight across the sources and drains. LVS found clkb, the latch top node and vdda shorted (9 PMOS against 10). The tail is now one 4 um finger, and the script stops when a generated device has a gate contact on the side where its sources and drains leave.

**Integration capacitors left floating.** The m4 strap from each MIM top plate was placed with the mirror sign of its plate's offset, so it landed beside the plate, and LVS showed both top plates on nets of their own. The plate position is now taken from the generated cell with the cell's own flip.

**Estimated wire loads in a drawn block.** The schematics still held the 1 fF and 2 fF capacitors that stood in for wiring, and LVS refused them as ideal elements. They were removed from preamp, latch and comparator, since the extracted netlist now carries the wiring.

**MIM too close to a spine.** With the capacitors at x = 8.5 um the dip and din spines came within 0.67 um of the capm edge, against 1.34 um for unrelated metal3 (capm.11, 52 errors). The capacitors moved out to 9.3 um. The vss spine runs through the bottom plates, which is allowed because it is the same net.

**Notches between same-net pads.** Where a shared track takes two vias 0.43 um apart, and where a spine lands on two tracks of its net 0.5 um apart, the pads left gaps of 0.1 um (met1.2, met2.2). The script now joins pads of one net that lie closer than 0.6 um.

**Extracted decision too slow at ss_cold.** The first clean layout had every row facing up and the spines of outp, outn, q and qb out at 6 um to 7.3 um from the axis. It held 104 fF of wiring, about 17 fF on each latch output, and the extracted decision at ss_cold was 3.71 ns against the 3 ns design target (2.62 ns at tt, 2.21 ns at ff_hot), with the output droop at 86 mV against the 100 mV row. Dropping the wiring of one net group at a time from the extracted netlist showed the latch outputs worth 1.1 ns, dip and din 0.55 ns and q and qb 0.5 ns at ss_cold, and most of the droop came from q coupling to the latch outputs. The rows now face alternately, so each channel takes either the gates or the sources and drains of both its rows and a net that both rows reach shares one track. The spines moved next to their devices. Wiring fell to 80 fF, the decision at ss_cold to 2.94 ns, and the droop to 25 mV.

## Benches and tools

**Clock edges that ngspice cannot step over.** A clock of `pulse(0 vdd 0 200p 200p 31.05n 62.5n)` stopped every transient at 93.75 ns, the second falling edge, with a timestep too small. Breakpoints of the pulse fall too close together after rounding. 250 ps edges with a 31 ns width run clean, and every bench uses that clock.

**gm/ID tables wrong between lengths.** The first table had ten lengths, and interpolation between them was off by up to 39% in gm/gds near L = 0.22 um. The kit's models are binned in L, and the figures jump at the bin edges (0.18, 0.25, 0.5, 1 and 2 um). The table now has 37 lengths, dense between 0.18 um and 0.25 um, with a point just below each edge so that no lookup interpolates across one.

**Logic outputs corrupted through vlnggen.** A single 33-bit output vector made valid copy sample and data9 read as data9 or valid. ngspice's Verilator shim tests port bits with a shift of a 32-bit int. The wrapper now has three 11-bit output vectors, and a test checks the port order that vlnggen generates.

**Transient stalls with the interface buffers at fine steps.** With the logic, its bridges and four or more kit buffers in a deck, maximum steps of 10 ps or 20 ps stopped at a source breakpoint with a timestep near 1e-23 s. Steps of 25 ps to 1 ns ran clean, so the whole-converter benches keep the step at 25 ps or more.

**$isunknown wrong in Icarus 13.** In the first cut of the logic testbench, the comparator model gave an X decision whenever `$isunknown({dacp, dacn})` returned 1. Run with vvp, the clean RTL passed, but the same bench with one more task call at time zero, or with a probe module beside it, returned 1 for arrays that printed as known 0s and 1s. Every later decision and code was then X (about 320,000 failed checks). The bench now tests the arrays with a reduction XOR against X, and gives 0 failures with and without the probes.

**Two logic libraries in one run.** The first multiplexed conversion deck held the converter with its multiplexer and, beside it, the core alone with its own logic, so that both converted the same levels in one run. With the core's library and the multiplexed mode's library in the deck, ngspice stopped about 40 s in with "corrupted double-linked list", and with two instances of the multiplexed mode's library it stopped with a segmentation fault after 17 s. Either deck ran without its second logic instance. The core alone now converts in a run of its own beside the multiplexed one, through a command bench that compares the two.

**The flow raced under a parallel make.** Once `make test` ran pytest beside the sign-off through `make -j2`, the flow bench's own make inherited the jobserver through MAKEFLAGS and ran the stock flow's Makefile in parallel, which stopped at once with no rule for 2_1_floorplan.sdc (CI run of commit 312f75b). stoke/flow.py now starts the flow's make without the caller's make variables.

**A planted patch that no longer applied.** The array's bit-swap patch carries the first line of circuits/cdac.sp as context, which names the range-unit count, so the move from 16 to 17 units made the patch fail to apply and the fault could not run (same CI run). The patch was made again from the current files.

## Sampling switch

**Bootstrap discharge dragged the capacitor.** In the first cut the bottom-plate and gate discharges both fired on sample_b, and discharging the gate pulled the capacitor through the pass PMOS. The input was kicked by about 70 mV, the sample was 5.7 mV off, and at turn-on the bottom plate went negative, putting 2.17 V on XM9 and on the cascode. A second bottom-plate pull-down that lets go only after a short delay, a wide cascode with a weak pull-down, and a smaller capacitor fixed it.

**Capacitive kick on the pass-PMOS gate.** Kicking that gate brought the sampling error to -1 mV, but the node stayed high while the bottom plate fell, which put 2.4 V to 2.5 V on XM8 to XM11. It was dropped.

**Gate discharged through a device driven by the kicked node.** The kick at turn-on did not bring that node below threshold, so the switch stayed off for inputs below 0.8 V, with errors up to 338 mV. It was dropped, as was a variant that discharged the gate only after the bottom plate: the input device then stayed on and loaded the input, a -30 mV error.

**Crowbar current at turn-off.** A weak pass-gate pull-up (W = 0.42, L = 0.5) let XM5, XM8 and the discharge path conduct from vdda to vss at turn-off, 3.1 uW a switch at ss_cold. W = 1, L = 0.15 brought it to 0.24 uW.

**Overshoot past the 1.98 V terminal limit at ff_hot.** Long-L delay inverters let edge feedthrough push their outputs 0.17 V to 0.24 V past the rails (2.2 V at ff_hot). Minimum-length inverters loaded by 2 x 2 um MIMs brought the worst pair to 2.05 V. Wider bottom-plate pull-downs (XM6 and XM19, W = 1 to 3) left it at 2.05 V, driving sample from a buf_4 instead of a buf_2 in the bench made it 2.055 V, and a gate inverter of twice the width brought it to 2.035 V. The rest is sample_b undershooting vss by 55 mV at the first turn-on after power-up, seen from a device whose source sits at vdda = 1.98 V. The row switch_stress stayed open with that figure.

**Terminal figure set by the integrator.** The 55 mV undershoot of sample_b in the last entry came from the trapezoidal rule, which took 50 ps steps across the sample edges and rang. The same deck with a 10 ps maximum step, or with the gear method, showed under 10 mV there. The switch bench now runs with trtol=1 and reltol=1e-4, which agrees with a 10 ps step within 3 mV on every device and takes 40 s instead of 5 min. On the array of 2 um units with b = 16, the first cut then read 2.041 V at ff_hot and 2.051 V at ff, 1.98 V and -20 C, both on XM13, whose drain (stack) was kicked 60 mV above vdda by sample_b's rising edge while the PMOS that held it at vdda let go.

**Stack pull-up removed, bootstrap capacitor enlarged.** Without XM14 the cascode leaves stack a threshold below vdda while the switch is on, and that pair dropped out. Stack now takes its charge from the bootstrap capacitor at every turn-on, so the gate sat 60 mV lower and the resistance change at ss_cold rose from 49 Ohm to 67 Ohm (747 ps with the array, against 630 ps). A 9 x 9 um capacitor instead of 7 x 7 um brought it to 31 Ohm (352 ps), but it pulls the bottom plate 40 mV below vss at turn-on, across XM19. A wider XM19 held that dip, and its larger overlap then kicked late_b below vss at turn-off, across XM17, which a stiffer late_b fixed. The steps, with the worst pair at ff_hot and at ff, 1.98 V and -20 C:

| Step | ff_hot | ff, 1.98 V, -20 C |
|---|---|---|
| First cut | 2.041 V, XM13 drain stack to source vss | 2.051 V, XM13 |
| XM14 removed, XM18 at W = 1, XC3 at 3 x 3 um | 2.023 V, XM19 gate late_b to drain bottom | 2.017 V |
| XC1 at 9 x 9 um | 2.032 V, XM19 | 2.025 V, XM19 |
| XM19 at W = 6 | 2.024 V, XM17 drain late_b to source vdda | 2.021 V, XM17 |
| XM18 at W = 2, XC3 at 4 x 4 um | 2.014 V, XM19 | 2.015 V, XM2 gate sample to source vss |

The last step is the one kept. It adds 0.13 uW a switch at tt, where each switch now draws 0.44 uW.

What is left is edge feedthrough that no resizing removes. With the buf_2 that the switch bench used then, sample peaked at 2.009 V at ff_hot and 2.015 V at ff, 1.98 V and -20 C, which is 29 mV and 35 mV over the 1.98 V rail (an earlier version of this note said 10 mV and 15 mV, measured against the wrong level). That overshoot sits across the gate and source of XM2. Every other inverter output in the switch does the same by 5 mV to 20 mV. With vdda at 1.98 V, any such overshoot puts a device above the 1.98 V row.

**Switch bench driven from the wrong buffer.** The switch bench drove sample from a buf_2, while the converter drives it from a buf_4. With the buf_4 the faster edge couples more through XM2, and the same switch, then on the schematic arrays, reads 2.026 V at ff_hot (XM2 drain sample_b to source vss, at the first turn-on, with sample peaking at 2.022 V) and 2.030 V at ff, 1.98 V and -20 C (`signoff sim signoff/sar_adc.toml switch`, and the ff_hot deck again with a 10 ps maximum step, which gave 2.026 V). The bench now uses the buf_4. No pair stays above 2.0 V for more than 70 ps. switch_stress and switch_stress_cold are recorded as out of reach, with the five attempts above and the analysis in doc/out_of_reach, and keep their limit. On the extracted arrays they read 2.021 V and 2.023 V (CI run of commit b694500).

**Stack node kicked below vss at slow, cold and high supply.** `make crossings` ran the switch bench with slow devices at 1.98 V and -20 C, a pairing that no signoff corner has, and it read 2.025 V on XM12 (gate vdda to source stack), above the 2.015 V of the fast, cold crossing. With XM14 gone, the falling edge of sample_b couples through XM13's overlap and takes stack 45 mV below vss as the switch turns on. It is the same edge feedthrough as above and is not mended. The switch_stress_cold row names it in signoff/pending.

**First tracking phase after reset not bootstrapped.** The logic held sample high from reset, so the bootstrap capacitor never charged before the first tracking phase, which at ss_cold ended 337 mV off with a 0.9 V input. The second phase was right. The logic now withholds valid for the first conversion after reset, and the switch bench starts with sample low.

## Sampling switch layout

Each entry below is from building layout/sample_switch.tcl (`make layout`), from `signoff extract signoff/sample_switch.toml sample_switch sample_switch_range` (Netgen LVS), or from `signoff sim signoff/sample_switch.toml switch_alone --corner tt,ss_cold,ff_hot` on the extracted switches.

**Capacitor bottom plates floating.** The script kept each capacitor's schematic nets and its drawn extents in one dictionary, and the lowest edge of the plate went in under the key bottom, which is also the bootstrap capacitor's net name. The bottom-plate straps then landed on lines named -1.2, -2.2 and -4.7, and LVS showed every bottom plate on a net of its own. The extent now has a key of its own.

**Estimated wire loads in a drawn block.** LVS refused C1 to C3 of both schematics (1 fF on gate, boost and bottom) as ideal elements. They were removed, since the extraction carries the wiring.

**Bench ramp taken from the wrong edge.** The first bench of the switches alone stepped the input from 0.9 V to 0.25 V inside the long sample pulse, and the ramp search took that step, 26 times steeper than the ramp, for the ramp down, so the post stopped on an empty window. The step now falls in the off time.

**Bootstrap charge lost to the wiring.** The schematic's bootstrap capacitor (9 by 9 um, about 170 fF) sets the gate about 1.5 V above the input at tt. The first drawing had about 22 fF of wiring on gate and 23 fF on boost, most of it to vss, vdda, stack and sample_b, which stand still while the switch conducts. The gate sat 1.12 V to 1.28 V above the input, falling as the input rose, and the main switch on its 10 pF load gave 574 ps at tt and 2053 ps at ss_cold against 192 ps and 286 ps on the schematic. The same netlist with its wiring capacitors deleted gave 193 ps at tt, so the wiring accounts for all of it. On the schematic at ss_cold, 5 fF added from each of gate and boost to vss gave 490 ps, 10 fF gave 802 ps and 20 fF gave 2255 ps. Gathering the gate devices and the boost well into one group, placing each spine nearest the middle of its net, levelling the device tops and giving the boosted nets lines of their own brought it to 358 ps at tt and 1063 ps at ss_cold (about 10 fF on gate and 9 fF on boost to fixed nets).

**Boosted nets still on the channel lines.** That drawing still ran the gate along a metal2 line below the row, up a metal4 spine and along a metal3 line above it, with long metal1 drops from the short devices, and ran boost along the outermost line above the row on long risers. The gate's metal1 alone was about 47 um long. The cluster now stands on the floor of the row with its gate contacts at one height, the gate takes the innermost line below the row, and the drains of XM8 and XM12 drop straight to it, so the gate has neither spine nor upper line. Boost rises only to a short bar over its well, and XC1's top plate comes down onto the bar. The wiring to fixed nets fell to 4.2 fF on gate and 6.8 fF on boost, and with the same 9 by 9 um capacitor the main switch gave 230 ps at tt and 632 ps at ss_cold, and the range switch 190 ps and 1045 ps.

**Bootstrap capacitor too small for the drawn wiring.** The 632 ps at ss_cold still missed switch_ron_main's aim of about 500 ps, with the converter's switch_ron_array near its 630 ps limit. On the extracted main switch at ss_cold, 10 by 10 um gave 459 ps, 11 by 11 um 364 ps and 12 by 12 um 306 ps, each with its own plate's wiring. XC1 is now 10 by 10 um, and the converter's switch bench gives 526 ps at ss_cold. The range switch's capacitor is not resized here. On its extracted cell, 5 by 5 um gave 506 ps at ss_cold and 5.5 by 5.5 um 291 ps, against 1045 ps at 4.5 by 4.5 um.

**late kicked below vss.** In the first row the delay chain's devices sat at both ends, so late ran the length of the cell beside sample_b and coupled 6.8 fF to it. At the first turn-on the falling sample_b took late 0.26 V below vss, and the converter's switch bench at tt read 2.062 V (gate late to source vdda of XM15), over the 1.98 V of switch_stress. XM19, XM18, XM16, XM17 and XM15 now stand together at one end, which leaves 0.9 fF between the two nets. The same bench then read 1.919 V at tt, on XM12 (gate vdda to source stack, stack kicked below vss at the first turn-on), against 1.847 V on the schematic, and 2.105 V at tt, 1.98 V and -20 C against 2.029 V.

## Array

**Isolation gate too weak for the range units.** With two PMOS fingers in series with the driver and only 1 V of gate drive, the range units left a 7.6 ns tail, 0.68 LSB at 28 ns at ss_cold. Eight fingers bring it to 0.026 LSB.

**Less unit mismatch than planned for the 1 um array.** The move to 2 um units rested on a unit sigma of 2.8% divided by the square root of the area in um2. On the schematic of the 1 um array (b = 32), `signoff sim signoff/sar_adc.toml array --corner tt --samples 20` gave a worst |DNL| of 0.277 LSB (sample 5) and a worst |INL| of 0.169 LSB, and none of the 20 draws reached 1 LSB. The models that signoff loads (libs.tech/combined) draw each MIM unit with 0.47% divided by the square root of wc times lc, the drawn sides plus 0.15 um at typical, which is 0.41% for a 1 um unit and 0.22% for a 2 um unit. The bit 0 weights of the 20 draws (0.30% and 0.41% sigma on the two arrays) agree with that. The 2.8% figure belongs to the kit's libs.ref model, which libs.tech/ngspice loads. The same deck run by ngspice outside signoff on libs.tech/ngspice (tt_mm, seeds 1 to 8) gave a worst |DNL| of 1.65 LSB on the 1 um array, with 3 of 8 draws at 1 LSB or more, and 0.58 LSB on the 2 um array with none. That library has no model bin for the widest driver PMOS or the narrow pre-driver fingers, so those runs split XMP9 and XMP8 in two and drew the pre-drivers without nf. We moved to 2 um units so that the array holds under either model. Through signoff the 2 um array (b = 15) gave 0.136 LSB of |DNL| and 0.086 LSB of |INL| at worst with the same command as above, again with no draw at 1 LSB.

**Array mismatch bench read the comparator's creep.** In the first array bench the N MSB came out 32 uV (0.017 LSB) larger with 300 ns holds than with 150 ns, and the top plate did not return to its starting level after the step. The preamp tail node floats while the comparator is reset. A top plate that rises above its earlier levels drags the tail up through the input device for microseconds, and the tail pulls the top plate along. Both top plates are now lifted by half a volt before the steps, which leaves the P steps flat to 0.1 uV, and every level is read at the end of a fixed hold. The N MSB still creeps by 4 uV (0.002 LSB) between 60 ns and 100 ns with 2 um units.

**Comparator held in evaluation gave a false DNL.** With cmp_en high the tail is driven and the weights stay put, but the input pair is then in strong inversion at 0.9 V and near threshold at 0.4 V, so its gate capacitance changes along the P MSB step. The nominal 1 um array read 0.44 LSB of DNL at code 511 that way, against 0.05 LSB with the comparator reset. The bench keeps the comparator reset, as it is while the array settles in a conversion.

**Range units short on the drawn array.** The schematic carried an estimate of 30 fF of wiring on each top plate. The drawn array has 76.7 fF from its top plate to vss (the shield and the ring), so with 14 range units a group `signoff sim signoff/sar_adc.toml range --corner tt` on the extracted arrays gave -0.03 mV of spare range, against 4.10 mV on the schematic. 15 units would leave about -0.8 mV at ff_hot, going by 1.17 mV with 16 units and 3.17 mV with 17 there. With 16, the same command gave 3.97 mV at tt, 5.68 mV at ss_cold and 1.17 mV at ff_hot, and 0.98 mV at the least of the five crossings (ff_low_hot). The weights stay binary: the extraction adds 7% to 8% to each bit's MIM capacitance in coupling from its bottom plates and tracks to the top plate, in proportion to its units.

**Array bench stepped past its end.** The first bench of the array alone stepped the N bits in slots 12 to 20 of 120 ns, so the last step ended at 2960 ns, after the 2950 ns transient, and the post script stopped with "no step for bits N0". The N bits now follow in slots 11 to 19, as in the converter's array bench.

**`make convert` ran two conversions.** `signoff sim` runs a bench once for each `at` variant that a row on it asks for, and the supply-skew power row sits on the conversion bench with vddd_offset = -0.1. `make convert` therefore converted the bench pattern twice at tt, the second time with vddd 100 mV low, and took 563 s from a fresh clone. The target now passes `--at vddd_offset=0`, which puts every row of the bench on the plain supplies, so they share one run (3 min 33 s from a fresh clone with an empty home, beside other simulations).

## Whole converter

**Conversion far too slow to simulate.** The first whole-converter run took 143 s for 1.2 us of a 9.5 us bench (about 19 min for the bench). The drivers were written as hundreds of separate 1 um fingers, and the step was bound to 50 ps everywhere. Each driver is now one instance with nf (the same narrow-width model bin, within 8% of the fingered current at ss_cold), and a source on a node of its own holds the step to 100 ps only through the first 5 ns of each low clock phase, where the latch regenerates. The bench now takes about 4 min on one core, about 27 s a conversion, and the whole CI run stays within its 30 minutes.

**Extracted arrays brought the fingers back.** Magic extracts each finger of a transistor as its own device, so the two extracted arrays held 760 transistors against 116 on the schematic. `signoff sim signoff/sar_adc.toml conversion --corner tt -j 1` took 20 min for its first run on the extracted arrays, beside five other simulations, against 4 min 25 s for the same run on the netlist that the benches now use. layout/extract.tcl extracts the flattened array with capacitance only, keeping every coupling capacitor, and stoke/fingers.py merges the fingers of each transistor into one instance with m and their mean junction areas and perimeters, which keeps each net's junction area as extracted and every MIM unit its own device. Magic's own merge (ext2spice merge conservative) was tried first: it left one finger's junction areas on the merged device, up to 16.8 um2 of source area for one finger of the rngl isolation gate, which m then multiplies by 13.

## Model

**Regeneration fitted across the preamp's range.** The first fit of t = t0 - tau ln|v| took every overdrive of the delay deck, 20 uV to 40 mV, and gave 470 ps at ss_cold. Above about 1 mV the preamp's integration shortens the decision faster than regeneration does, so the slope there is shallower, and the fit put tau low where metastability is decided. The decision times at 20 uV and 100 uV at ss_cold sit 0.5 ns above that line. The fit now keeps to overdrives up to 1.5 mV and gives 725 ps to 801 ps at ss_cold.

**The two arrays of the ideal converter shared one list of capacitors.** The model's arrays kept the list they were given, and the ideal converter gave both arrays the same one, so a unit taken from bit 5 of one array left both arrays two units short. The test of one missing unit read 51.2 dB where 55.9 dB was due. Each array now copies its lists.

**Ramp records too narrow for the range.** The first ramp ran from -1.02 V to +1.02 V, and at ss_cold the end codes 1, 2 and 1022 got no hits (DNL of -1), because the range units and the offset take the conversion range out to about 1.026 V there. The ramp now runs to 1.06 V either side, and no run has a DNL beyond 0.23 LSB.

**Missing code passed the long records.** The records took a |DNL| of at most 1 LSB as met, and a code with no hits has a DNL of exactly -1, so a missing code next to a wide one passed. A code with no hits is now a miss. The test takes one unit from bit 9 of both arrays with the noise off, which leaves code 512 empty. A unit taken from bit 5 of one array, the first case tried, is only half an LSB differentially and misses no code.

**Mismatch draws around a weight the units did not explain.** The array-mismatch figures kept each bit's coupling beyond its units as measured, whatever its size, so a bit with a unit too few or too many was drawn around the wrong weight and passed. A bit whose coupling is more than 2% of its units' capacitance is now refused, and the bench fails. The extracted arrays carry 1.14% at most at tt and 1.38% at ff_hot.

**Multiplexer bench slow at the switch bench's step.** The ramp bench of the multiplexer's switch first took the 0.1 ns step of the sampling switch's own bench, and ran for 2 min 2 s at tt, against 41 s for all the other block benches of a model run. A 1 ns step ran in 37 s and moved the resistance by less than 0.08 Ohm at every level, since the ramp moves at only 5 V/us.

## Logic

**A comment read as a Verilator directive.** A comment in the multiplexed mode's d_cosim wrapper began with the word "Verilator", and Verilator takes every comment that begins so as a directive, so `verilator --lint-only` stopped with BADVLTPRAGMA. The comment was reworded.

**Reset test blind to a synchronous reset.** The first reset test of the multiplexed mode checked the outputs only once reset had been low for a clock, as the core's does, so a sequencer with a synchronous reset passed it. We found it by planting that change in a copy. The test now also checks every reset value 1 ns after each reset asserted between edges.

**First pick after reset not pinned.** Every mask of the first multiplexed testbench left channel 0 out at reset, so a sequencer whose search after reset started above channel 0 passed. The mask before the testbench's last reset now enables channels 0 and 20, and the first report after that reset must name channel 0.

## Logic timing

**Cold slow corner not repaired.** The flow repaired timing only at ss_100C_1v60, but the kit's slow cells are slower at -40 C than at 100 C at 1.60 V, so a dacp9 flip-flop to its port had -0.020 ns of setup slack at ss_n40C_1v60. The flow now repairs and times all four Liberty corners (both slow, both fast), and each slack figure takes the worse of its pair.

**Set flip-flops too slow for the array-control budget.** With repair at all four corners the same kind of path still had -0.051 ns at ss_n40C_1v60. The registers that reset to 1 were dfstp, which take 1.2 ns to 1.9 ns from clock to a rising Q into 8 fF there, against 0.8 ns for dfrtp, and the repair upsized them to dfstp_2, which is slower at that load. Leaving out only dfstp and dfsbp made synthesis pick dfbbp_1 (1.1 ns), for +0.097 ns, below the 0.3 ns margin. The dont-use list now holds dfstp, dfsbp, dfbbp, dfbbn and dfrbp, so every register is a dfrtp, with inverters where it resets to 1. The worst setup slack is now 0.376 ns at ss_n40C_1v60.

**Deeper clock tree in the multiplexed mode.** With the channel sequencer the routed logic holds 89 flip-flops against 38, CTS builds eight leaf buffers instead of four, and the clock reaches the registers 0.87 ns after the clk port at ss_n40C_1v60 against 0.66 ns. The array controls count their 2.5 ns from that port, so the worst setup slack (a dacn flip-flop to its port) fell from 0.376 ns to 0.198 ns, below the flow's 0.3 ns repair margin, and no resizing can win the tree's latency back. CTS_CLUSTER_SIZE = 100 with CTS_CLUSTER_DIAMETER = 300 built the same tree, since the tool still stopped at 15 sinks a cluster. The row is met, and a shallower clock tree is the way to the old margin.

## Multiplexer

**Tracking error hidden by a short record.** Nine samples of the 484.375 kHz sine through the multiplexer would have cut the tracking bench's time by 40%, but they cover only 50 degrees of the sine's 15.625 kHz alias, and the fitted sine takes up most of the error over so short an arc. On the same run at tt, the first nine samples read 0.037 LSB against 0.078 LSB for all fifteen. The multiplexed bench keeps the tracking bench's fifteen samples.

**Multiplexed benches too slow at the core's time step.** The 66 switches add about 1,250 transistors to the front end, and each time point costs eight to ten times as much as without them. The tracking bench with the multiplexer took 10 min 8 s at tt with a 1 ns maximum step (18,247 time points), against 1 min 14 s for the core's tracking bench. A 4 ns maximum step took 6,264 points and 4 min 31 s, and moved every held value by 0.0006 LSB at most. The crosstalk bench first used the conversion bench's step guard and took 16 min 42 s at tt for 7 us (35,779 points). In a 2 us profile of the same deck, about three quarters of the time points sat inside the guard windows, because ngspice shortens the step after every breakpoint, so corners every 100 ps gave steps near 25 ps. Corners every 200 ps and a 4 ns maximum step brought it to 9 min 16 s, and the figure moved from 0.0078 LSB to 0.0155 LSB. Crosstalk below about 0.01 LSB is therefore within the bench's numerical resolution. Later the guard was dropped altogether, since the runs of commit 96e2781's CI decks without it gave the same figures within 0.0002 LSB at tt and ff_hot (0.0155 and 0.0094 LSB) in 193 s and 219 s, against 464 s with it at tt.

## Range-unit switch

**Cascode overstressed at a quarter of the size.** The first cut of sample_switch_range scaled every width of the sampling switch by a quarter, which took the cascode XM12 to 1 um while XM13 stayed at the kit's minimum of 0.42 um, close to the main switch's 0.5 um. At turn-off XM13 then pulled stack down faster than the gate could follow through XM12, and XM12 saw 1.90 V from drain to source at ss_cold, where the worst device of the main switch sees 1.76 V (`signoff sim signoff/sar_adc.toml switch --corner ss_cold`). XM12 at 2 um brought it to 1.73 V. Two other fixes were run on the same decks with only the cell changed. An XM13 of L = 0.5 um with XM12 at 1.5 um gave 1.70 V at ss_cold, but the long device pulled stack 70 mV below vss at turn-on at ff_hot, which put 2.05 V across XM12 against 2.03 V on the main switch. A 5.5 x 5.5 um bootstrap capacitor with the 2 um cascode raised the gate and put 1.86 V across XM12 at ss_cold. The wider cascode adds its junction to the gate, so the resistance change times the load rose from 57 ps to 87 ps at ss_cold, far inside the 630 ps of the main switch.

**Main switch's terminal figure raised by the switch bench's lighter sample net.** The switch bench drives the main switch, both range switches and the array's sample input from one buf_4. With the smaller range switches on that net, the 10% to 90% rise of sample at tt went from 179 ps to 123 ps, and more of the edge couples through the main switch's XM2. Its worst pair (drain sample_b to source vss) now reads 2.033 V at ff_hot instead of 2.021 V, and 2.038 V instead of 2.023 V at ff, 1.98 V and -20 C. The converter has the range switches on sample_range, so the edge that its main switches see has not changed. The tracking deck at ff_hot, run for 4.5 us with the switch bench's step settings and the P side's switches probed, gave 2.031 V on the main switch with either size of range switch, and 2.014 V on the range switches (XM17, drain late_b to source vdda) against 2.008 V at full size. The bench keeps its buffer and load, and switch_stress and switch_stress_cold stay out of reach.

**Range-unit bootstrap capacitor too small for the drawn cell.** The quarter-size cell kept a 4.5 by 4.5 um bootstrap capacitor, which was enough on the schematic, but the drawn cell's gate and boost wiring does not shrink with the devices. On the extracted cell alone switch_ron_range read 1045 ps at ss_cold (`signoff run signoff/sample_switch.toml`), against 630 ps. 5.5 by 5.5 um brings it to 412 ps with the 2 um cascode.

**Range units short once the switches were drawn.** With both switch sizes extracted, the main switch's own wiring and junctions add to each top plate, and `signoff sim signoff/sar_adc.toml range --corner ff_hot` gave -0.31 mV of spare range with 16 range units a group (1.17 mV on the schematic switches). 17 units give 1.68 mV at ff_hot, 4.33 mV at tt and 7.18 mV at ss_cold (circuits/gen_cdac.py sets the count, and the array's script places it).

**late_b kicked below vss in the drawn range switch.** On the extracted range switch the falling bottom plate pulled late_b 84 mV below vss through XM19 at turn-off at ff_hot, which put 2.064 V across XM17 (drain late_b to source vdda), against 2.028 V for the main switch's worst pair. A 3 by 3 um XC3 gave 2.051 V. A 4 by 4 um XC3 with XM18 at 1 um gave 2.032 V but took the two range switches' supply power at ff_hot from 0.99 uW to 1.18 uW. XM18 at 1 um alone with the 2 by 2 um XC3 gives 2.036 V for 1.00 uW, and is kept.

## Model gap

The hold, tolerance, delay-curve and first step-guard checks below were plain `ngspice -b` runs of the decks that the model bench assembles, on the netlists that signoff wrote for the corner, but without signoff's own simulator settings. Their top-plate figures differ from signoff's runs by up to about 0.2 mV. The settling of the held value (0.63 mV at -1 V at ss_cold between 25 ns and 100 ns, within 4 uV by 40 ns) was confirmed on signoff's own run of the hold bench.

**Held value read before the range units had settled.** The first hold bench read the held top-plate difference 25 ns after each sampling instant, as the crosstalk bench does. At ss_cold the range units were then still settling to their drivers through the isolation gates, and the difference at -0.9 V lay 0.6 mV short of where the last decisions of a conversion find it. Fitted over the range, that settling looked like an S-shaped hold curve of 0.24 mV, and the model built on it moved its transition near -0.9 V about 0.3 LSB away from the transistors' instead of nearer. The switching bench showed it: its residues sat about 0.5 mV off the model's at every bit of the low-end conversion and about 0.3 mV off at the high end. The difference settles within 40 ns, and the bench now reads it 100 ns after the instant. The hold curve at ss_cold fell to 21 uV.

**Hold bench at the default tolerance.** At reltol 1e-3 the held values at ss_cold strayed by up to 0.18 mV from those at 1e-4, which agree with trtol=1 on top within 0.01 mV. The hold bench runs at 1e-4. The whole-converter decks keep the default: the gap deck at ss_cold gave the same eight codes at both tolerances.

**Switching point placed on a coarse delay curve.** The switching bench places the comparator's switching point between the residues of D1 and D0 from their decision times, read against the stand-alone comparator's decision time at the same distances. With the delay deck's first overdrives (20 uV, 100 uV, 1 mV and 10 mV) the curve at ss_cold is interpolated across a bend, since the time per e-fold of overdrive falls from 530 ps below 1 mV to 210 ps above it. Two placements of D1 and D0 (0.6 mV and 1.3 mV from the point, then 1.0 mV and 0.9 mV) gave switching points 0.15 mV apart. The delay deck now adds ten overdrives from 0.3 mV to 3 mV for the curve, which brought the two placements within 0.06 mV of each other. The regeneration fit keeps to the first overdrives, so tau is unchanged.

**Decisions flipped without the step guard.** The switching deck first ran at a 4 ns maximum step with no guard, and at tt D1 and D0 both decided against their residues (-0.84 mV read 1, +1.08 mV read 0). A guard on D1 and D0 alone held them at nominal, but at ff_hot in the first mismatch draw D6, D3 and D2 then decided against residues 13, 2.5 and 5 mV from the point, with decision times up to 4 ns where 1.6 ns was due, and the model bench stopped. The deck now puts corners every 200 ps through the first 5 ns of every decision and the first 8 ns of D1 and D0. On D1 and D0, corners every 100 ps took 18% more time points and moved the switching points by about 0.01 mV.

**Set codes placed from the offset bench's draw.** The model places the switching deck's inputs with the offset bench's trip point, so that D1 and D0 fall either side of the switching point. Without mismatch the two lie within 0.4 mV of each other. In the mismatch draws at ff_hot they lay up to 10 mV apart (-4.99 mV from the offset bench against +5.1 mV in the switching deck). We take this to mean that each deck draws the mismatch of its own instances, so the two comparators are different draws. D1 and D0 then often decided alike. The switching point is now placed between the nearest decisions either side of it, whichever bits they are, and every decision of 1 must still lie above every decision of 0. In a mismatch draw the model therefore takes the switching deck's draw of the comparator, not the offset bench's.

**A set code that missed its draw's switching point.** In the CI run of commit 312f75b the model bench failed at ss_cold, draw 3: every decision of the low-end set code was 0. The switching deck's comparator and arrays are a mismatch draw of their own, not the offset bench's or the array bench's, and in that draw the residues of the set code's path all lay below the comparator's switching point (the nearest, on D6, at -2.1 mV). The deck now converts such a code again with its input moved past its nearest residue by 1 mV, then 4 mV and 16 mV, four runs at most; that draw needed all four.
