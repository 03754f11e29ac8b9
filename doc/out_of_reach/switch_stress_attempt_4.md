# switch_stress, attempt 4: wider bottom-plate pull-down

XM19 went to W = 6 to hold the bottom-plate dip of attempt 3. Switch bench as in attempt 1.

| Corner | Largest terminal voltage | Pair |
|---|---|---|
| ff_hot | 2.024 V | XM17 drain late_b to source vdda |
| ff, 1.98 V, -20 C | 2.021 V | XM17 |

The dip was held, but the larger overlap of XM19 then kicked late_b below vss at turn-off, across
XM17. The row stayed open.
