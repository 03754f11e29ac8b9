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

On the extracted arrays, in the CI run of commit b694500, the rows read 2.021 V at ff_hot and
2.023 V at ff, 1.98 V and -20 C, both on XM2 (drain sample_b to source vss). The figures above were
taken on the schematic arrays.

Passing the rows would need control nodes that swing inside the rails, for example a switch whose
gate inverters run from a supply a little below vdda, which is a different circuit with its own
start-up and headroom questions. The rows keep their limit and stay open with the figures of
attempt 5.
