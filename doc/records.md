# Long records on the model

These records run the behavioural model, whose parameters come from the model bench's block
simulations at each corner and mismatch draw. They are too long for CI. The figures below are
from `make records, commit 441aedf, 2026-12-25`, and every figure on this page comes from the model.

The ramp has at least 64 hits a code. DNL and INL are read from its code histogram
over codes 1 to 1022, with the INL taken against the end points. A miss is a DNL beyond 1 LSB or
an SNDR below 56 dB.

| Corner | Draw | SNDR near Nyquist (dB) | SFDR (dB) | Worst DNL (LSB) | Worst INL (LSB) | Lowest SNDR, 10 kHz to Nyquist (dB) | Result |
|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 60.09 | 80.8 | 0.168 | 0.147 | 60.06 | met |
| ff_hot | 2 | 60.15 | 81.7 | 0.168 | 0.156 | 60.14 | met |
| ff_hot | 3 | 60.32 | 80.1 | 0.183 | 0.173 | 60.06 | met |
| ff_hot | 4 | 60.23 | 80.8 | 0.183 | 0.142 | 60.14 | met |
| ff_hot | 5 | 60.09 | 80.5 | 0.183 | 0.220 | 59.99 | met |
| ss_cold | 1 | 60.83 | 72.2 | 0.179 | 0.137 | 60.83 | met |
| ss_cold | 2 | 60.91 | 73.0 | 0.141 | 0.124 | 60.91 | met |
| ss_cold | 3 | 60.85 | 72.7 | 0.141 | 0.209 | 60.85 | met |
| ss_cold | 4 | 60.86 | 72.2 | 0.165 | 0.113 | 60.86 | met |
| ss_cold | 5 | 60.71 | 72.1 | 0.141 | 0.159 | 60.71 | met |
| tt | 1 | 60.51 | 77.1 | 0.184 | 0.125 | 60.51 | met |
| tt | 2 | 60.60 | 77.6 | 0.155 | 0.151 | 60.58 | met |
| tt | 3 | 60.53 | 75.9 | 0.169 | 0.163 | 60.47 | met |
| tt | 4 | 60.63 | 77.3 | 0.184 | 0.167 | 60.60 | met |
| tt | 5 | 60.62 | 77.2 | 0.151 | 0.198 | 60.62 | met |

SNDR against input frequency at full scale and against amplitude at 497.8 kHz, for the worst run (ff_hot, draw 5):

| Input (kHz) | SNDR (dB) |
|---|---|
| 10.0 | 60.00 |
| 24.7 | 59.99 |
| 97.9 | 60.21 |
| 246.3 | 60.13 |
| 390.9 | 60.02 |
| 497.8 | 60.09 |

| Amplitude (dBFS) | SNDR (dB) |
|---|---|
| -40 | 19.89 |
| -20 | 40.08 |
| -6 | 54.30 |
| -3 | 57.24 |
| -1 | 59.13 |
| -0.1 | 60.07 |
