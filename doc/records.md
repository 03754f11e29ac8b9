# Long records on the model

These records run the behavioural model, whose parameters come from the model bench's block
simulations at each corner and mismatch draw. They are too long for CI. The figures below are
from `make records, commit a1f3fb4, 2026-12-25`, and every figure on this page comes from the model.

The ramp has at least 64 hits a code. DNL and INL are read from its code histogram
over codes 1 to 1022, with the INL taken against the end points. A miss is a code with no hits,
a DNL beyond 1 LSB or an SNDR below 56 dB.

| Corner | Draw | SNDR near Nyquist (dB) | SFDR (dB) | Worst DNL (LSB) | Worst INL (LSB) | Lowest SNDR, 10 kHz to Nyquist (dB) | Result |
|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 59.68 | 77.6 | 0.360 | 0.347 | 59.68 | met |
| ff_hot | 2 | 59.58 | 72.7 | 0.302 | 0.370 | 59.58 | met |
| ff_hot | 3 | 59.91 | 77.8 | 0.302 | 0.343 | 59.77 | met |
| ff_hot | 4 | 59.79 | 73.9 | 0.346 | 0.386 | 59.64 | met |
| ff_hot | 5 | 59.68 | 74.4 | 0.317 | 0.376 | 59.62 | met |
| ss_cold | 1 | 60.52 | 71.7 | 0.223 | 0.266 | 60.52 | met |
| ss_cold | 2 | 60.47 | 72.5 | 0.243 | 0.266 | 60.47 | met |
| ss_cold | 3 | 60.69 | 72.1 | 0.179 | 0.249 | 60.69 | met |
| ss_cold | 4 | 60.41 | 71.5 | 0.223 | 0.288 | 60.41 | met |
| ss_cold | 5 | 60.58 | 72.0 | 0.257 | 0.302 | 60.58 | met |
| tt | 1 | 60.42 | 76.4 | 0.240 | 0.307 | 60.30 | met |
| tt | 2 | 60.33 | 75.1 | 0.255 | 0.355 | 60.33 | met |
| tt | 3 | 60.46 | 76.2 | 0.269 | 0.307 | 60.46 | met |
| tt | 4 | 60.32 | 75.8 | 0.313 | 0.317 | 60.24 | met |
| tt | 5 | 60.38 | 76.8 | 0.225 | 0.321 | 60.37 | met |

SNDR against input frequency at full scale and against amplitude at 497.8 kHz, for the worst run (ff_hot, draw 2):

| Input (kHz) | SNDR (dB) |
|---|---|
| 10.0 | 59.69 |
| 24.7 | 59.78 |
| 97.9 | 59.60 |
| 246.3 | 59.84 |
| 390.9 | 59.62 |
| 497.8 | 59.58 |

| Amplitude (dBFS) | SNDR (dB) |
|---|---|
| -40 | 20.08 |
| -20 | 40.27 |
| -6 | 54.27 |
| -3 | 56.34 |
| -1 | 58.57 |
| -0.1 | 59.40 |
