# switch_stress, attempt 3: larger bootstrap capacitor

XC1 went from 7 x 7 um to 9 x 9 um to win back the gate drive of attempt 2. Switch bench as in
attempt 1.

| Corner | Largest terminal voltage | Pair |
|---|---|---|
| ff_hot | 2.032 V | XM19 gate late_b to drain bottom |
| ff, 1.98 V, -20 C | 2.025 V | XM19 |

The resistance change at ss_cold came down to 31 Ohm (352 ps), but the larger capacitor pulls the
bottom plate 40 mV below vss at turn-on, across XM19. The row stayed open.
