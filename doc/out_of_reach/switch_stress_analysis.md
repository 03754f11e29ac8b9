# switch_stress and switch_stress_cold: why the rows are out of reach

Both rows hold every pair of gate, source and drain of every switch device to 1.98 V at every
instant, which is the highest supply itself. A node that a CMOS gate switches at vdda = 1.98 V
overshoots its rail on each edge, because the output's own drain-gate overlap and the gates it
drives couple the input edge forward before the output stage takes over. The kit's own cells do
it too: the buf_4 that drives sample peaks at 2.022 V at ff_hot and 2.026 V at ff, 1.98 V and
-20 C. Such a node, seen from a device whose other terminal sits at vss or whose gate sits at vdda,
is above 1.98 V for that instant, so no sizing of the switch meets the rows while its control nodes
swing rail to rail. The five attempts moved the worst pair around the switch (XM13, XM19, XM17,
XM2) and brought it from 2.051 V to 2.014 V, and the last 30 mV to 46 mV are the edges themselves.

The excursions are short. Over the switch bench's first 3.65 us at ff_hot, no pair stays above
2.0 V for more than 70 ps (XM19 gate late_b to drain bottom), and at ff, 1.98 V and -20 C none for
more than 66 ps (XM6). The figure counts the time between the last sample below and the first
sample after, from the deck's output points. Slow devices at 1.98 V and -20 C, a crossing that no
signoff corner has, reach 191 ps on XM6.

On the drawn switches and arrays (both extracted, capacitance only), in the CI run of commit 92c522e, the rows read
2.036 V at ff_hot and 2.041 V at ff, 1.98 V and -20 C, both on the range-unit switch's XM19 (gate
late_b to drain bottom, as the bottom plate falls at turn-off). The main switch's own worst pair
reads 2.028 V at ff_hot. Attempt 5 and the figures above it were taken on the schematic switch, and
the CI run of commit b694500 read 2.021 V and 2.023 V on the schematic switch's XM2.

Passing the rows would need control nodes that swing inside the rails, for example a switch whose
gate inverters run from a supply a little below vdda, which is a different circuit with its own
start-up and headroom questions. The rows keep their limit and stay open with the figures of
the CI run of commit 92c522e given above.

## Why the rows leave out the bulk

The rows count the pairs of gate, source and drain, and no pair with the bulk. The kit rates its
1.8 V devices by the voltages that its models cover, VGS and VDS from 0 to 1.95 V and VBS from +0.3 V
to -1.95 V for the NMOS (-0.1 V to +1.95 V for the PMOS), in the SkyWater PDK documentation, section
"Device Details" (1.8V NMOS FET and 1.8V PMOS FET), and the project holds 1.98 V, the highest
supply, as its limit for every pair. The bulk pairs are left out for these reasons.

- **Gate to bulk.** The largest is on the bootstrapped devices (XM3, XM7 and XM11 of the main switch,
  whose bulk is vss), 2.87 V at ff_hot, because their gate rides a supply above the input for the
  whole tracking phase. While a device conducts, its channel is inverted and sits at the source and
  drain potential, so the oxide carries only the gate-to-channel voltage, which is the gate-source
  pair the row already counts (at most 1.54 V on XM3 while on at ff_hot). The rest of the gate-to-bulk
  voltage, the input level itself, drops across the depletion layer between the channel and the
  p-well, a reverse-biased junction. With the device off, the gate sits at vss and the pair is near
  zero. A gate-to-bulk figure above 1.98 V therefore never reaches the oxide.
- **Drain or source to bulk, reversed.** The largest is the drain of XM12 (the gate node) to vss,
  2.87 V at ff_hot, for the same reason. That is an n+ diffusion in the p-well under reverse bias.
  The kit's model covers it as a VDS and a VBS within their ranges (the source of XM12 sits about a
  threshold below vdda), since each is at most 1.95 V and together they allow 3.9 V. The junction
  itself is the kit's diode_pw2nd_05v5, of its 5.5 V class, whose model in the kit on this machine
  breaks down at 11.7 V (12.69 V for the p+ diffusion in the n-well, diode_pd2nw_05v5).
- **Drain or source to bulk, forward.** This is the one bulk pair that the kit's ranges do not
  cover. XM5, which recharges the bootstrap capacitor, has its n-well on boost so that the well
  stays above its p+ diffusions while the switch conducts. When the switch opens, the bottom plate
  falls to vss before XM5 has recharged the capacitor, so boost sits below vdda for a fraction of a
  nanosecond and the p+ diffusion at vdda forward-biases its well: 0.64 V on the main switch and
  0.69 V on the range-unit switch at ff_hot, at every turn-off, and 0.70 V to 0.98 V once during the
  supply ramp at power-up. That exceeds the PMOS's VBS range (-0.1 V). The junction is 0.29 um2 on
  the main switch, and the charge it passes in that time goes into recharging boost. It is written
  down here and in the datasheet as a finding. It is not counted by these rows, which are about
  breakdown and oxide stress, and it has no row of its own.

The figures are those of the CI run of commit 92c522e, from the switch bench's report (gate_bulk_max_v,
junction_reverse_max_v and junction_forward_max_v with the devices named below them). The turn-off
figures of XM5 after power-up come from the same run's waveforms.

