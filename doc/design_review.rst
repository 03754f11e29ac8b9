Design review
=============

The plan was reviewed before any circuit was drawn, and the review was repeated on the plan
later with the specification in hand. Each finding below gives the failing case, how serious it
is, what we changed (or why nothing was changed), and the bench or run that now covers it. The
rows named in the last column are rows of signoff/sar_adc.toml, run by ``signoff run`` at every
corner unless the row says otherwise. Status is from the last whole run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A plain transmission gate barely conducts near mid-rail at ss, 1.62 V and -20 C: about
       100 kOhm at 0.9 V for a 10 um pair, a 0.5 us time constant on the cap-high array against
       375 ns of tracking. Samples near the zero crossings of a near-Nyquist sine are tens of LSB
       off.
     - high
     - The NMOS gate of every sampling switch is bootstrapped to the input plus vdda while
       tracking. The switch bench measures resistance against input and the largest terminal
       voltage, and writes the resistance table for the model.
     - rows switch_ron_array, switch_stress, switch_power_up and
       tracking (a full-scale 484 kHz sine through 1 kOhm into the loaded arrays, held-value error
       against a best-fit sine)
   * - R2
     - With 16 range units the range falls 0.8 mV short at ff_hot (1.98 fF unit against about
       65 fF of top-plate parasitic). The comparator offset shifts the window, so a few mV of
       offset already clips a full-scale sine.
     - high
     - 32 range units a side, sampled through their own bootstrapped switches and tied to the
       bit 9 and bit 8 drivers through isolation gates after sampling.
     - row range_spare (half range less 1 V, the 15 mV offset limit and half an LSB)
   * - R3
     - The PMOS half of each array driver has only vref of gate drive. Sized for a 3 ns time
       constant it gives about 38 uA, and the MSB step into 0.9 pF slews for 20 ns and settles
       for 17 ns more, against 25 ns.
     - medium
     - The drivers are sized at ss_cold into the cap-high load, with their n-wells on vref
       (see S1 for the sizing rule).
     - row settling
   * - R4
     - An offset sigma of 5 mV puts the 15 mV row at 3 sigma, so one of 40 draws fails with 10%
       probability. A short latch adds 1.5 mV to 3 mV at the input.
     - medium
     - Input pair of 12/0.4 um (4.8 um2) and latch pairs at L = 0.3 um. The first cut (8/0.3 um
       pair, minimum-length latch) measured 5.0 mV sigma at tt and was changed (doc/failures.md).
     - row offset (40 draws a corner) and the offset estimate in doc/sizing.md
   * - R5
     - The distortion and settling budgets used the typical MIM value. At ss_cold the array is
       31% larger.
     - medium
     - Budgets are held per corner: the switch's resistance change times the capacitance it
       charges, measured on each corner's array, and drivers sized at the cap-high load.
     - rows switch_ron_array and settling at ss_cold
   * - R6
     - A NAND set-reset latch sees the latch's reset (both outputs low) as its forbidden input
       and drives both outputs high after every rising edge, which leaves the logic no hold
       margin on cmp.
     - low
     - The output latch is a NOR latch driven by outp and outn.
     - row decision_hold (the delay bench measures the output's departure from its held level in
       every reset phase)
   * - R7
     - The CI time estimate left out the planted faults. The whole run fits 30 minutes on 8 cores
       only if one whole-converter conversion simulates in about a minute.
     - low
     - Fingered drivers are one instance each with nf, and the whole-converter benches bound the
       step at 100 ps, the largest that still resolves a 1 mV decision with margin. The measured
       time is in the README and is over the minute.
     - README, simulation time of one conversion
   * - S1
     - Drivers scaled by bit weight from the MSB are too slow for bit 8. After D9 = 1 the P
       array's MSB falls while bit 8 rises and the top plate ends 0.25 V lower, so the bit 8
       PMOS must supply 256 x 3.46 fF x 1.25 V = 1.1 pC at ss_cold, 29 ns of slewing at 37.5 uA.
       An MSB-only step would not show it.
     - high
     - Each driver is sized for its own worst rising step, 2^k (1 + 2^k/1024) units of charge
       (384 units for the MSB, which only rises while bit 8 falls), one 1 um PMOS finger per 12
       units. The settling bench steps every bit both ways: bit k rising while bit k+1 falls, and
       the reverse.
     - row settling, at every corner
