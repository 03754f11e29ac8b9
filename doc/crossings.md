# Crossings of the supply and temperature ranges

The three signoff corners pair slow devices with low supply and cold, and fast devices with high
supply and heat. A block can fail at a pairing that none of them covers, so each block's shortest
bench was run once at five crossings as well. Their configuration is benches/crossings.toml, which
takes the benches and rows of signoff/sar_adc.toml and adds the corners below. It lives outside
signoff/ because CI runs every configuration there.

| Crossing | Devices | Supply (V) | Temperature (C) | Resistors and MIM |
|---|---|---|---|---|
| ss_low_hot | ss | 1.62 | 85 | high |
| ff_low_hot | ff | 1.62 | 85 | low |
| ff_high_cold | ff | 1.98 | -20 | low |
| ss_low_rc | ss | 1.62 | -20 | low |
| ff_high_rc | ff | 1.98 | 85 | high |

The last two set the passives against the transistors. The switch_stress_cold row carries its own
`at = {vdd = 1.98, temp = -20}`, so the switch bench also ran at 1.98 V and -20 C with each
crossing's devices and passives.

## Results

The comparator and both arrays are simulated from their extracted layouts (capacitance only)
wherever a bench holds them, except the noise bench, which stays on the schematic; the sampling
switches and the kit's cells are schematics. The benches that hold the arrays (switch, settling,
tracking, range and array) come from one run of `make crossings` on 2026-12-25 with 16 range units
a group, on the extracted arrays, which is

```
signoff sim benches/crossings.toml switch settling tracking range array \
    --corner ss_low_hot,ff_low_hot,ff_high_cold,ss_low_rc,ff_high_rc --samples 5 -j 6 --out build/crossings
```

It took 34 min of wall time on 6 cores. The comparator's benches (delay, noise and offset) hold no
array and come from the earlier run of the same command with those benches added, on the drawn
comparator and the schematic arrays, which took 47 min on 4 cores. With `--samples 5` every bench
ran once without mismatch and five times with the kit's mismatch models. Offset and array_dnl give
the worst of the five draws. The other figures give the run without mismatch, and their draws
stayed within the limits too (range_spare down to 0.95 mV at ff_low_hot), except the decision delay
and the switch's terminal voltage, for which see the notes below the table.

| Row | Limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| decision_delay (ns) | at most 5 | 3.03 | 2.24 | 1.66 | 2.83 | 2.04 |
| decision_hold (mV) | at most 100 | 19.7 | 19.1 | 25.7 | 25.3 | 20.5 |
| input_noise (mV, estimate) | at most 0.6 | 0.322 | 0.366 | 0.270 | 0.240 | 0.360 |
| offset, worst of 5 draws (mV) | at most 15 | 5.55 | 5.36 | 4.35 | 4.82 | 5.03 |
| switch_ron_array (ps) | at most 630 | 461 | 372 | 50 | 350 | 316 |
| switch_stress (V) | at most 1.98 | 1.668 | 1.661 | **2.023** | 1.678 | **2.021** |
| switch_stress at 1.98 V and -20 C (V) | at most 1.98 | **2.030** | **2.023** | **2.023** | **2.031** | **2.024** |
| switch_power_up (mV) | at most 0.98 | 0.0006 | 0.0027 | 0.0002 | 0.0003 | 0.0025 |
| tracking (LSB) | at most 0.5 | 0.067 | 0.051 | 0.031 | 0.043 | 0.027 |
| range_spare (mV) | at least 0 | 5.70 | 0.98 | 1.16 | 1.26 | 5.71 |
| settling (LSB) | at most 0.25 | 0.0051 | 0.0058 | 0.0100 | 0.0188 | 0.0058 |
| array_dnl, worst of 5 draws (LSB) | at most 1 | 0.184 | 0.244 | 0.244 | 0.244 | 0.187 |

Misses are in bold. Every block works at every crossing, and every row but the switch's terminal
voltage holds. That row misses wherever the supply is 1.98 V, by the 40 mV to 50 mV of edge
overshoot that it misses by at ff_hot (doc/failures.md, Sampling switch, and the analysis in
doc/out_of_reach). The highest figure found is 2.031 V, with the slow devices and low passives at
1.98 V and -20 C. Both rows stay in signoff/pending.

The array's DNL follows the passives' corner, not the devices': 0.21 to 0.24 LSB with low passives
against 0.15 to 0.19 LSB with high ones. The extracted coupling from each bit's bottom plates to the
top plate (7% to 8% of the bit's MIM capacitance at typical, slightly less for bits 1 and 0) does
not move with the corner while the MIM units do, so it takes a larger share of each weight when the
units are small. We take that to be the cause; it was not checked on its own.

The decision delay under mismatch reads up to 30.9 ns at every crossing. That is the whole
evaluation phase, which the bench counts for a wrong decision, because a draw's offset (up to
5.6 mV) is larger than the 1 mV overdrive. The row is judged without mismatch, as in the signoff
configuration, and offset has its own row.

With 14 range units a group, before the arrays were drawn, the same benches on the schematic
arrays gave range_spare of 1.54 mV to 5.24 mV at the crossings. On the extracted arrays 14 units
left -0.03 mV at tt, and 16 are now used (doc/failures.md, Array).

## Drawn switches

Once both switch sizes were drawn and each range group took 17 units, the benches that hold a
switch and its load ran again at every crossing, without mismatch, on the extracted switches,
arrays and comparator, on commit a04c6d2:

```
signoff sim benches/crossings.toml switch range tracking \
    --corner ss_low_hot,ff_low_hot,ff_high_cold,ss_low_rc,ff_high_rc -j 5 --out build/crossings-sw
```

It took 5 min of wall time on 5 cores. The table above keeps the earlier figures for the other
benches, which hold no switch.

| Row | Limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| switch_ron_array (ps) | at most 630 | 448 | 342 | 65 | 532 | 303 |
| switch_stress (V) | at most 1.98 | 1.695 | 1.686 | **2.041** | 1.735 | **2.032** |
| switch_stress at 1.98 V and -20 C (V) | at most 1.98 | **2.067** | **2.041** | **2.041** | **2.070** | **2.038** |
| switch_power_up (mV) | at most 0.98 | 0.0009 | 0.0025 | 0.0005 | 0.0006 | 0.0021 |
| tracking (LSB) | at most 0.5 | 0.086 | 0.061 | 0.051 | 0.041 | 0.063 |
| range_spare (mV) | at least 0 | 6.74 | 1.85 | 1.89 | 2.00 | 6.54 |

The terminal voltage still misses only at 1.98 V. The highest figure, 2.070 V with slow devices
and low passives at 1.98 V and -20 C, is on the main switch's XM12 (gate vdda to source stack), and
the figure at ff_high_cold is on the range switch's XM19, as at ff_hot.

## Whole converter at the worst crossings

ss_low_hot has the slowest comparator and the largest switch product, and ff_low_hot the least
spare range. adc_dc ran at both on the extracted comparator and arrays (`signoff sim
benches/crossings.toml adc_dc --corner ss_low_hot,ff_low_hot -j 2 --out build/crossings-adc`,
10 min 22 s of wall time, with 16 range units). The configuration's supply rows made it run each
crossing also with vddd 100 mV below and 100 mV above vdda, which gave the same codes.

| Crossing | Codes for -0.9, -0.45, 0, 0.45 and 0.9 V | dc_linearity (LSB, at most 1) | Model codes, noise off | model_agreement (LSB, at most 1) |
|---|---|---|---|---|
| ss_low_hot | 61, 286, 511, 737, 962 | 0.40 | 60, 286, 511, 737, 962 | 1 |
| ff_low_hot | 59, 285, 511, 738, 964 | 0.40 | 58, 285, 511, 737, 964 | 1 |

With 14 range units on the schematic arrays, the same command at ss_low_hot and ff_high_cold gave
60, 286, 511, 737, 963 and 59, 285, 511, 738, 964 (0.40 LSB), before the model was built.

## Multiplexer

The multiplexer's shortest bench is mux_tracking, the near-Nyquist sine on one channel through the
multiplexer into the core's switches and extracted arrays. It ran once at each crossing, without
mismatch, on commit cbd7f62:

```
signoff sim benches/crossings.toml mux_tracking \
    --corner ss_low_hot,ff_low_hot,ff_high_cold,ss_low_rc,ff_high_rc -j 2 --out build/crossings-mux
```

It took 12 min 0 s of wall time, two runs at a time. `make crossings` now lists the bench too, and
runs it with its `--samples 5` like the others.

| Row | Limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| mux_tracking (LSB) | at most 0.5 | 0.169 | 0.062 | 0.030 | 0.090 | 0.063 |

The row holds at every crossing. Slow devices at the low supply and 85 C are the worst, as they are
for the core's tracking row (0.067 LSB there without the multiplexer). The sampling switch's
resistance product is also largest there (461 ps), and the mux switch's resistance change adds to
it. At the signoff corners the same bench gave 0.078, 0.096 and 0.047 LSB at tt, ss_cold and ff_hot.
