# Sampling switch layout

The sampling switch is drawn in two sizes, each its own Magic cell: sample_switch, which the top
plates and the 66 multiplexer switches use, and sample_switch_range for the four range-unit
switches. One script, layout/sample_switch.tcl, draws both from the kit's device generators
(nfet_01v8, pfet_01v8 and cap_mim_m3_1) on the helpers in layout/geometry.tcl, and draws every wire
itself. It reads each device's size from circuits/sample_switch.sp and
circuits/sample_switch_range.sp, so a new width or capacitor there only needs `make layout`. The
device list and the row order in the script must agree, and the script stops if they do not.

![Sampling switch layout](sample_switch_layout.png)

| Cell | Size (um) | Bootstrap capacitor | GDS |
|---|---|---|---|
| sample_switch | 43.0 by 29.2 | 10 by 10 um | build/layout/sample_switch.gds |
| sample_switch_range | 43.0 by 20.6 | 5.5 by 5.5 um | build/layout/sample_switch_range.gds |

`make layout` prints both sizes in build/layout/sample_switch.log.

## Placement

Every transistor is one finger, as in the schematic, and they stand in one row. From the left, the
row holds the delay chain that releases the second bottom-plate pull-down (XM19, XM18, XM16), the
PMOS on vdda in one shared n-well (XM17, XM15, XM1, XM4), the main pair (XM4 and XM3 side by side,
where in and out are labelled), the cluster on the boosted gate (XM3, XM7, XM11, XM12, then XM10,
XM8 and XM5 in a well of their own on boost), and last XM9, XM6, XM13 and the gate inverter's NMOS
XM2. The cluster stands on the floor of the row, so all of its gate contacts are at one height just
above the gate line, and the other devices hang from the top of the row to keep their source and
drain risers short. The three MIM capacitors sit in a row above the routing, each near the middle of
its nets, and the bootstrap capacitor XC1 is placed over the boost well.

## Wiring

Sources, drains and the tap rings rise on metal2 to metal3 lines above the row, and gates drop on
metal1 to metal2 lines below it. A net with both kinds of terminal crosses the row on a metal4
spine over the tap ring nearest the middle of its terminals. Both plates of the two delay
capacitors and the bottom plate of XC1 drop on metal4 to their lines.

The two boosted nets are wired apart from this scheme, because every femtofarad that they couple to
a net that stands still while the switch conducts (vss, vdda, stack, sample_b, sample) takes charge
from the bootstrap capacitor and lowers the gate drive. The gate takes the innermost line below the
row, one line clear of the rest, and the drains on the gate (XM8 and XM12) drop to it on metal2
from the lower end of their strips, so the gate has no line above the row and no spine. Boost has
no channel line at all. Its three strips and the well's tap rise on metal2 to a short metal3 bar
just above the boost well, and the top plate of XC1 comes down onto that bar on one metal4 strap.

| Net | Wiring to fixed nets, previous drawing (fF) | Now (fF) |
|---|---|---|
| gate | 10.3 | 4.2 |
| boost | 8.9 | 6.8 |

About 2.6 fF of what is left on boost is the boost well's own area to the substrate. The figures are
the sum of the extraction's coupling capacitors from each net to every net but in, out, bottom and
pass, which follow the input while the switch conducts (`signoff extract signoff/sample_switch.toml
sample_switch`).

The ports (in out sample vdda vss) are labelled on their lines in that order, and the inner nets
(sample_b gate boost bottom pass stack late late_b) carry labels, so the extraction names them as
the schematic does and probes such as xswitch.gate keep working.

## Bootstrap capacitor

The wiring that is left still shares the bootstrap charge, so the main switch's XC1 was enlarged
from the schematic's 9 by 9 um to 10 by 10 um. On the extracted switch alone at ss_cold, 9 by 9 um
gave 632 ps, 10 by 10 um 459 ps, 11 by 11 um 364 ps and 12 by 12 um 306 ps. We took 10 by 10 um,
which keeps the converter's own switch_ron_array at 526 ps at ss_cold. The gate does not rise
further above the input than on the schematic, because the wiring takes more than the larger
plate adds. The largest gate-to-input voltage of XM3 in the converter's switch bench is 1.438 V at
tt and 1.330 V at ss_cold, against 1.492 V and 1.381 V on the schematic (from the saved waveforms
of the runs in the table under Checks).

The range switch's XC1 of 4.5 by 4.5 um missed switch_ron_range at ss_cold (1045 ps). On its
extracted cell in the same bench, 5 by 5 um gave 506 ps at ss_cold and 5.5 by 5.5 um 291 ps with a
1 um cascode, so the cell takes 5.5 by 5.5 um. With the 2 um cascode that its terminal voltages
need, it reads 412 ps at ss_cold.

## Checks

Both cells are clean in Magic's full rules (`make layout` prints one count a cell and stops on any
error) and in the kit's KLayout deck, and both match their schematics in LVS.
signoff/sample_switch.toml checks them and judges two rows on the drawn switches alone at tt,
ss_cold and ff_hot: the resistance change over 0.4 V to 1.4 V times the capacitance charged, at most
630 ps, measured as switch_ron_array is. The bench (benches/switch_alone.sp) drives each switch
through 1 kOhm into kit MIM capacitors that stand for its load in the converter, 10.03 pF for the
top plate and 0.40 pF for a range group at tt. Its planted fault drops the via under XC1's bottom
strap, and LVS catches it.

| Row (CI run of commit 92c522e) | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch_ron_main (ps) | 181 | 459 | 229 |
| switch_ron_range (ps) | 108 | 412 | 19 |

The configuration ends in SIGNOFF PASS. On the schematic the same bench gives 192 ps and 286 ps for
the main switch at tt and ss_cold.

The converter's own benches read as follows on the drawn switches and arrays, in the same CI run.
The schematic column is the switch bench with both switches on their schematics (XC1 of 9 by 9 um,
the range switch a full copy of the main one) and the extracted arrays, and tracking is the figure
of the CI run of commit 96e2781.

| Figure | Schematic, tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| switch_ron_array (ps) | 196 | 182 | 505 | 215 |
| switch_stress, largest terminal voltage (V) | 1.848 | 1.871 | 1.711 | 2.036 |
| switch_power_up (mV) | 0.0003 | 0.0006 | 0.0005 | 0.0015 |
| Main switch power (uW) | 0.44 | 0.71 | 0.57 | 1.07 |
| tracking (LSB) | 0.043 | 0.099 | 0.078 | 0.072 |

switch_stress stays under 1.98 V at tt and ss_cold, where the largest is the main switch's XM12,
gate vdda to source stack, as stack is kicked below vss when the switch turns on. At ff_hot the row
is out of reach, since every CMOS node that switches at 1.98 V overshoots its rail on its edges.
There the largest is the range switch's XM19 (gate late_b to drain bottom, 2.036 V), as its falling
bottom plate kicks late_b below vss at turn-off. A 1 um XM18 brought it from 2.064 V to 2.036 V,
against 2.028 V for the main switch's worst pair. The tracking error at tt doubled against the schematic switches, to 0.1 LSB
of the 0.5 LSB allowed. We have not separated the drawn wiring's part from the smaller range
switch's.

## Extraction

No transistor has fingers, so the benches simulate Magic's own extraction through signoff
(parasitics = "c"), and no netlist of our own is needed. Each extracted switch holds the
schematic's 18 transistors and 3 capacitors on the same 13 nets, plus about 70 wiring capacitors,
so the 66 switches of the multiplexer add no devices and no nodes. signoff/sar_adc.toml lists both
cells with their layouts, so every bench that holds a switch simulates the extracted one.

Magic names the extracted devices X0 to X20. The switch bench's report (stoke/switch.py) matches
each one to the schematic's device with the same gate, bulk and pair of drain and source, and prints
the schematic's name and terminal order, so the stress line reads XM12 where the extraction has X8.
A device without exactly one partner keeps Magic's name.
