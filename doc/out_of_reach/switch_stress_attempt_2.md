# switch_stress, attempt 2: stack pull-up removed

XM14 was removed, so stack is left to the cascode while the switch is on and sits a threshold below
vdda. XM18 went to W = 1 and XC3 to 3 x 3 um. Switch bench as in attempt 1.

| Corner | Largest terminal voltage | Pair |
|---|---|---|
| ff_hot | 2.023 V | XM19 gate late_b to drain bottom |
| ff, 1.98 V, -20 C | 2.017 V | XM19 |

The stack pair dropped out. Stack now takes its charge from the bootstrap capacitor at every
turn-on, so the boosted gate sat 60 mV lower and the resistance change at ss_cold rose from 49 Ohm
to 67 Ohm (747 ps with the array, over the 630 ps row). The row stayed open.
