# switch_stress, attempt 5: stiffer late_b

XM18 went to W = 2 and XC3 to 4 x 4 um, so late_b moves less when the bottom plate falls. This is
the switch in circuits/sample_switch.sp today. It adds 0.13 uW a switch at tt.

| Corner | Largest terminal voltage | Pair |
|---|---|---|
| ff_hot | 2.014 V | XM19 gate late_b to drain bottom |
| ff, 1.98 V, -20 C | 2.015 V | XM2 gate sample to source vss |

With sample from a buf_2, sample itself peaked at 2.009 V and 2.015 V, 29 mV and 35 mV over the
1.98 V rail, and that sits across XM2's gate and source. No resizing inside the switch moves it.

The switch bench now drives sample from the buf_4 that the converter uses. On the same switch,
`signoff sim signoff/sar_adc.toml switch --corner ff_hot,tt,ss_cold` and the same with
`--at vdd=1.98 --at temp=-20` gave:

| Corner | Largest terminal voltage | Pair | Peak of sample |
|---|---|---|---|
| ff_hot | 2.026 V | XM2 drain sample_b to source vss, first turn-on | 2.022 V |
| ff, 1.98 V, -20 C | 2.030 V | XM2 drain sample_b to source vss | 2.026 V |
| ss, 1.98 V, -20 C | 2.038 V | XM2 gate sample to source vss | 2.038 V |

The ff_hot deck with a 10 ps maximum step gave 2.026 V on the same pair, so the figure is not the
integrator's. These are the best figures for the row with the converter's own driver.
