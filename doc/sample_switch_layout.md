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
| sample_switch | 43.5 by 30.6 | 9 by 9 um | build/layout/sample_switch.gds |
| sample_switch_range | 43.0 by 21.6 | 4.5 by 4.5 um | build/layout/sample_switch_range.gds |

## Placement

Every transistor is one finger, as in the schematic, and they stand in one row with their tops
level. From the left, the row holds the delay chain that releases the second bottom-plate
pull-down (XM19, XM18, XM16), the PMOS on vdda in one shared n-well (XM17, XM15, XM1, XM4), the
main pair (XM4 and XM3 side by side, where in and out are labelled), the devices on the boosted
gate (XM3, XM7, XM11, XM12) with the three PMOS on boost in a well of their own (XM10, XM8, XM5),
and then XM9, XM6, XM13 and the gate inverter's NMOS XM2. The three MIM capacitors sit in a row
above the routing, each near the middle of its nets, so the bootstrap capacitor XC1 ends up over
the gate devices and the boost well.

## Wiring

Sources, drains and the tap rings rise on metal2 to metal3 lines above the row, and gates drop on
metal1 to metal2 lines below it. A net with both kinds of terminal crosses the row on a metal4
spine over the tap ring nearest the middle of its terminals. Both plates of each capacitor drop on
metal4 to their lines, the bottom plate from the generator's own via3 strip. The boosted nets (gate
and boost) take the outermost line of each channel, one line clear of the rest, because every
femtofarad that they couple to a net that stands still while the switch is on takes bootstrap
charge from the gate. The ports (in out sample vdda vss) are labelled on their lines in that order,
and the inner nets (sample_b gate boost bottom pass stack late late_b) carry labels, so the
extraction names them as the schematic does and probes such as xswitch.gate keep working.

## Checks

Both cells are clean in Magic's full rules (`make layout` prints one count a cell and stops on any
error) and in the kit's KLayout deck, and both match their schematics in LVS.
signoff/sample_switch.toml checks them and judges two rows on the drawn switches alone at tt,
ss_cold and ff_hot: the resistance change over 0.4 V to 1.4 V times the capacitance charged, at most
630 ps, measured as switch_ron_array is. The bench (benches/switch_alone.sp) drives each switch
through 1 kOhm into kit MIM capacitors that stand for its load in the converter, 10.03 pF for the
top plate and 0.40 pF for a range group at tt.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch_ron_main (ps) | 358 | 1063 | 196 |
| switch_ron_range (ps) | 534 | 4788 | 44 |

Both rows miss at ss_cold. On the schematic the same bench gives 192 ps and 286 ps for the main
switch at tt and ss_cold, and 36 ps and 68 ps for the range switch. The difference is the wiring on
the gate and boost nets, which the schematic's 1 fF estimates left out. The drawn main switch has
about 10 fF from the gate and 9 fF from boost to nets that stand still while it conducts (vss,
vdda, stack, sample_b), against a 9 by 9 um capacitor of about 170 fF, and the gate then sits about
1.2 V instead of 1.5 V above the input. doc/failures.md (Sampling switch layout) has the figures.

In the converter's own benches at tt (`signoff sim signoff/sar_adc.toml switch --corner tt -j 1`
and the same for tracking) the drawn switch reads as follows, against the schematic.

| Figure at tt | Schematic | Drawn |
|---|---|---|
| switch_ron_array (ps) | 193 | 385 |
| switch_stress (V) | 1.847 | 1.919 |
| switch_stress_cold, 1.98 V and -20 C (V) | 2.029 | 2.105 |
| Switch power (uW) | 0.44 | 0.73 |
| tracking (LSB) | 0.043 | 0.077 |

## Extraction

No transistor has fingers, so the benches simulate Magic's own extraction through signoff
(parasitics = "c"), and no netlist of our own is needed. Each extracted switch holds the
schematic's 18 transistors and 3 capacitors on the same 13 nets, plus 70 wiring capacitors, so the
66 switches of the multiplexer add no devices and no nodes. signoff/sar_adc.toml lists both cells
with their layouts, so every bench that holds a switch simulates the extracted one.
