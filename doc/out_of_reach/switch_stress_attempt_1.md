# switch_stress, attempt 1: first cut on the 2 um array

The first bootstrapped switch on the array of 2 um units (b = 16), with a pull-up (XM14) holding the
stack node at vdda while tracking. Switch bench, schematic, trtol=1 and reltol=1e-4, sample from a
kit buf_2.

| Corner | Largest terminal voltage | Pair |
|---|---|---|
| ff_hot | 2.041 V | XM13 drain stack to source vss |
| ff, 1.98 V, -20 C | 2.051 V | XM13 drain stack to source vss |

The rising edge of sample_b kicked stack 60 mV above vdda while XM14, which held it there, let go.
The row stayed open.
