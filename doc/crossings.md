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

Schematic runs, with the drawn comparator simulated from its extracted netlist (capacitance only)
wherever a bench holds it, except the noise bench, which stays on the schematic. The block benches
come from one run of `make crossings` on 2026-12-25 with 14 range units a group, which is

```
signoff sim benches/crossings.toml switch settling tracking range delay noise offset array \
    --corner ss_low_hot,ff_low_hot,ff_high_cold,ss_low_rc,ff_high_rc --samples 5 -j 4 --out build/crossings
```

It took 47 min of wall time on 4 cores. With `--samples 5` every bench ran once without mismatch
and five times with the kit's mismatch models. Offset and array_dnl give the worst of the five
draws. The other figures give the run without mismatch, and their draws stayed within the limits
too (range_spare down to 1.36 mV at ff_high_cold), except the decision delay, for which see the
note below the table.

| Row | Limit | ss_low_hot | ff_low_hot | ff_high_cold | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|
| decision_delay (ns) | at most 5 | 3.03 | 2.24 | 1.66 | 2.83 | 2.04 |
| decision_hold (mV) | at most 100 | 19.7 | 19.1 | 25.7 | 25.3 | 20.5 |
| input_noise (mV, estimate) | at most 0.6 | 0.322 | 0.366 | 0.270 | 0.240 | 0.360 |
| offset, worst of 5 draws (mV) | at most 15 | 5.55 | 5.36 | 4.35 | 4.82 | 5.03 |
| switch_ron_array (ps) | at most 630 | 444 | 346 | 46 | 340 | 299 |
| switch_stress (V) | at most 1.98 | 1.661 | 1.650 | **2.015** | 1.664 | **2.013** |
| switch_stress at 1.98 V and -20 C (V) | at most 1.98 | **2.023** | **2.015** | **2.015** | **2.025** | **2.015** |
| switch_power_up (mV) | at most 0.98 | 0.0006 | 0.0027 | 0.0002 | 0.0003 | 0.0025 |
| tracking (LSB) | at most 0.5 | 0.061 | 0.050 | 0.054 | 0.053 | 0.038 |
| range_spare (mV) | at least 0 | 5.24 | 1.79 | 1.54 | 1.97 | 5.12 |
| settling (LSB) | at most 0.25 | 0.0056 | 0.0066 | 0.0120 | 0.0208 | 0.0064 |
| array_dnl, worst of 5 draws (LSB) | at most 1 | 0.137 | 0.153 | 0.154 | 0.157 | 0.134 |

Misses are in bold. Every block works at every crossing, and every row but the switch's terminal
voltage holds. That row misses wherever the supply is 1.98 V, by the same 30 mV to 45 mV of edge
overshoot that it misses by at ff_hot (doc/failures.md, Sampling switch). The slow devices at 1.98 V
and -20 C give the highest figure found, 2.025 V on XM12 (gate vdda to source stack), where the
falling edge of sample_b kicks the stack node 45 mV below vss through XM13's overlap as the switch
turns on. The fast, cold crossing that the switch_stress_cold row holds gives 2.015 V on XM2. Both
rows stay in signoff/pending.

The decision delay under mismatch reads up to 30.9 ns at every crossing. That is the whole
evaluation phase, which the bench counts for a wrong decision, because a draw's offset (up to
5.6 mV) is larger than the 1 mV overdrive. The row is judged without mismatch, as in the signoff
configuration, and offset has its own row.

An earlier run of the same command with 15 range units a group gave the same picture, with 2 mV
more range spare at every crossing.

## Whole converter at the worst crossings

ss_low_hot has the slowest comparator and the largest switch product, and ff_high_cold the least
spare range. adc_dc ran at both (`signoff sim benches/crossings.toml adc_dc --corner
ss_low_hot,ff_high_cold -j 2 --out build/crossings-adc`, 2 min 35 s, with 14 range units).

| Crossing | Codes for -0.9, -0.45, 0, 0.45 and 0.9 V | dc_linearity (LSB, at most 1) |
|---|---|---|
| ss_low_hot | 60, 286, 511, 737, 963 | 0.40 |
| ff_high_cold | 59, 285, 511, 738, 964 | 0.40 |

model_agreement printed no figure there, since the behavioural model is not built yet.
