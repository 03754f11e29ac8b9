# Multiplexed records

Eight channels of the multiplexed converter (sar_adc_mux) at eight distinct levels, converted in
turn through the logic, the input multiplexer and the core, with the core alone converting the same
levels in the same order in a run beside it. The mask is sparse (channels 0, 3, 7, 12, 18, 24, 29 and
31), so the sequencer skips channels and wraps round, and neighbouring words swing across the
whole range first. Each channel is driven through 1 kOhm per side, and the disabled channels sit at
the common mode.

The runs are `make mux-records` (benches/mux_records.sp and benches/mux_records_core.sp through
`signoff sim benches/mux_records.toml mux_records --corner tt,ss_cold -j 2`) on commit 562c06d,
2026-12-26. The comparator and both arrays are simulated from their extracted layouts, and the
multiplexer, the sampling switches and the kit's buffers from their schematics. The two corners ran
side by side in 26 min 11 s of wall time, each as two ngspice runs of one thread (the multiplexed
converter and the core alone), beside two to four other simulations.

## Codes

| Word | Channel | Level (V) | Code, tt | Core alone, tt | Code, ss_cold | Core alone, ss_cold |
|---|---|---|---|---|---|---|
| 0 | 0 | +0.95 | 988 | 988 | 987 | 988 |
| 1 | 3 | -0.95 | 35 | 34 | 35 | 35 |
| 2 | 7 | +0.60 | 813 | 813 | 812 | 812 |
| 3 | 12 | -0.60 | 210 | 210 | 211 | 211 |
| 4 | 18 | +0.30 | 662 | 662 | 662 | 662 |
| 5 | 24 | -0.30 | 361 | 361 | 361 | 361 |
| 6 | 29 | +0.05 | 537 | 537 | 537 | 537 |
| 7 | 31 | 0 | 511 | 511 | 511 | 511 |

Every word carried the channel it was sampled from. The worst difference from the core alone is one
code at both corners: -0.95 V at tt and +0.95 V at ss_cold, each at the end of the range and right
after a neighbour at the other end. The same one-code difference at -0.95 V and tt appears in the
three-channel bench of CI (row mux_conversion). Which part of it the multiplexer's charge at the
sampling instant takes and which part the sampled level's distance from a code edge, these runs do
not separate. The crosstalk row, which compares held top-plate differences rather than codes, holds
a 0 V channel after a full-scale neighbour within its 0.25 LSB (README, Multiplexed mode).

## Analog power

From vdda, vref and vcm between the first and the last sampling instant of the eight reported
conversions (uW):

| Corner | vdda | vref | vcm | Total | Core alone, total |
|---|---|---|---|---|---|
| tt | 17.68 | 18.20 | 1.46 | 37.34 | 35.00 |
| ss_cold | 13.18 | 20.81 | 1.74 | 35.73 | 33.25 |

The core alone takes its inputs from sources of their own, so its vcm carries nothing, while the
multiplexed converter's channels are referred to vcm and their input current counts there. The
multiplexer's switches add about 0.9 uW at tt and 0.8 uW at ss_cold from vdda.
