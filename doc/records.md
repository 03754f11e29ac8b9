# Long records on the model

These records run the behavioural model, whose parameters come from the model bench's block
simulations at each corner and mismatch draw. They are too long for CI. The figures below are
from `make records, commit 62a7369, 2026-12-25`, and every figure on this page comes from the model.

The ramp has at least 64 hits a code. DNL and INL are read from its code histogram
over codes 1 to 1022, with the INL taken against the end points. A miss is a DNL beyond 1 LSB or
an SNDR below 56 dB.

| Corner | Draw | SNDR near Nyquist (dB) | SFDR (dB) | Worst DNL (LSB) | Worst INL (LSB) | Lowest SNDR, 10 kHz to Nyquist (dB) | Result |
|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 60.13 | 81.2 | 0.228 | 0.221 | 60.01 | met |
| ff_hot | 2 | 60.24 | 82.6 | 0.181 | 0.189 | 60.18 | met |
| ff_hot | 3 | 60.21 | 81.4 | 0.169 | 0.187 | 60.14 | met |
| ff_hot | 4 | 60.28 | 81.1 | 0.181 | 0.198 | 60.01 | met |
| ff_hot | 5 | 60.05 | 78.1 | 0.184 | 0.193 | 59.99 | met |
| ss_cold | 1 | 60.78 | 72.3 | 0.155 | 0.128 | 60.78 | met |
| ss_cold | 2 | 60.82 | 72.6 | 0.140 | 0.145 | 60.82 | met |
| ss_cold | 3 | 60.76 | 72.7 | 0.141 | 0.192 | 60.76 | met |
| ss_cold | 4 | 60.82 | 72.7 | 0.155 | 0.127 | 60.82 | met |
| ss_cold | 5 | 60.78 | 72.2 | 0.140 | 0.178 | 60.78 | met |
| tt | 1 | 60.62 | 77.1 | 0.154 | 0.146 | 60.62 | met |
| tt | 2 | 60.67 | 77.1 | 0.198 | 0.143 | 60.67 | met |
| tt | 3 | 60.74 | 76.4 | 0.182 | 0.167 | 60.67 | met |
| tt | 4 | 60.72 | 77.6 | 0.169 | 0.138 | 60.56 | met |
| tt | 5 | 60.61 | 75.3 | 0.181 | 0.175 | 60.61 | met |

SNDR against input frequency at full scale and against amplitude at 497.8 kHz, for the worst run (ff_hot, draw 5):

| Input (kHz) | SNDR (dB) |
|---|---|
| 10.0 | 60.13 |
| 24.7 | 60.09 |
| 97.9 | 60.13 |
| 246.3 | 59.99 |
| 390.9 | 60.10 |
| 497.8 | 60.05 |

| Amplitude (dBFS) | SNDR (dB) |
|---|---|
| -40 | 19.90 |
| -20 | 40.16 |
| -6 | 54.12 |
| -3 | 57.16 |
| -1 | 59.10 |
| -0.1 | 60.02 |
