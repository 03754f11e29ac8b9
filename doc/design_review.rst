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
       voltage. The model bench measures the resistance against input on a short ramp of its own
       at the same corner, and the model holds each sample one local time constant late.
     - rows switch_ron_array, switch_stress, switch_power_up and
       tracking (a full-scale 484 kHz sine through 1 kOhm into the loaded arrays, held-value error
       against a best-fit sine), and row sndr on the model
   * - R2
     - With 16 range units the range falls 0.8 mV short at ff_hot (1.98 fF unit against about
       65 fF of top-plate parasitic). The comparator offset shifts the window, so a few mV of
       offset already clips a full-scale sine.
     - high
     - 32 range units a side, sampled through their own bootstrapped switches and tied to the
       bit 9 and bit 8 drivers through isolation gates after sampling.
     - row range_spare (half range less 1 V, the 15 mV offset limit and half an LSB), and row
       sndr, whose model takes each draw's offset, parasitic and range units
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
       time is in the README and is over the minute. The model's block benches are kept short
       (the arrays by small signal, about a minute of one core a run), and the whole ``make signoff``
       with every row, the model and the four planted faults took 13 minutes on 8 cores.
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
   * - R8
     - The plan took a unit sigma of 0.4% for the 1 um MIM unit. The kit's model draws 2.8%
       divided by the square root of the area in um2 (2.84% on 60 simulated 1 um units), so an
       array of 1 um units has a code with \|DNL\| of 1 LSB or more in about one draw in six.
     - high
     - 2 um by 2 um units (1.4%), with the drivers, range units, switches and the comparator
       benches' loads carried over to the larger array. Note that the models signoff loads
       (libs.tech/combined) give the unit far less mismatch, 0.47% divided by the square root of
       the drawn sides plus 0.15 um, and there the 1 um array gave 0.28 LSB at worst in 20 draws.
       The 2.8% figure belongs to the kit's other model set. The 2 um array holds under both
       (doc/failures.md, Array).
     - array mismatch bench, which prints every bit's weight on both arrays, and the row
       array_dnl (20 draws at tt)
   * - R9
     - The switch rows bounded the resistance change at 250 Ohm and 180 Ohm, figures derived for
       the 1 um array. Distortion goes with the product of the change and the array capacitance,
       so the rows would pass a switch giving about -55 dBc of third harmonic on the 2 um array.
     - medium
     - One row on the product of the resistance change and the array capacitance measured in the
       same run, at most 630 ps at every corner.
     - the switch product row
   * - R10
     - No bench had run at the crossings of the supply and temperature ranges.
     - medium
     - ``make crossings`` runs each block's shortest bench at five crossings, and
       ``make crossing-adc`` the whole converter at the worst one. Cases that broke are kept as
       rows or listed in signoff/pending.
     - doc/crossings.md
   * - R11
     - The latch's gm/ID target of 10 cannot be reached, because the stacked NMOS and PMOS need
       2.07 V of VGS at ss_cold against 1.62 V. The sizing report showed the latch NMOS 208% away
       from its target current density.
     - low
     - The sizing code solves the stacked operating point from the drawn widths and the supply,
       and the latch targets are that solution at tt (NMOS gm/ID 14.5, PMOS 11, 7.5 uA a branch).
       The widths stay as drawn: a PMOS wide enough to bring both devices to gm/ID 13 raised the
       offset sigma from 2.71 mV to 3.77 mV, over the 3.7 mV target. In the regenerated report
       the targets meet the simulated gm/ID and current within 3% at tt, while the tables still
       read the NMOS current density 21% above the drawn device.
     - doc/sizing.md
   * - R12
     - The noise window ended when the latch outputs parted by a tenth of the supply (1.45 ns at
       tt), well after the preamp hands over, and the latch's own noise was left out.
     - low
     - The window is the time the integration nodes take to fall by the latch pull-down's
       threshold, at their mean slope, and the latch's noise from a frozen latch is referred to
       the input through the preamp gain measured at that moment.
     - row input_noise, which prints the window, the gain and both parts
   * - R13
     - The switch missed its 1.98 V terminal row at ff_hot (2.035 V), and the fast, cold,
       high-supply crossing is worse (2.052 V with the first cut).
     - medium
     - The switch bench names the closest device and terminal pair, and four changes protected
       the pairs it named (doc/failures.md). What is left is edge overshoot of the control nodes,
       about 30 mV to 46 mV past vdda, so both rows still miss. They are recorded as out of
       reach (R17) and stay in signoff/pending.
     - rows switch_stress and its crossing row
   * - R14
     - The unit values applied the kit's area and edge terms to a side of exactly 2 um, while the
       kit first shrinks each side by m3_dw and the corner's tol_m3.
     - low
     - Unit values from the kit's formula at each corner (9.30 fF, 11.01 fF and 7.50 fF), and the
       switch row takes the capacitance from the simulation.
     - the switch product row and range_spare
   * - R15
     - "About 16 units a side" read as b = 8, which leaves the half range 8 mV to 12 mV short.
       b counts the units in each of the two groups.
     - low
     - b chosen as the smallest count that keeps the spare half range at or above zero at every
       corner: b = 14 leaves 1.85 mV at ff_hot (range bench, schematic with the extracted
       comparator), where b = 13 leaves -0.20 mV. The plan's b = 16 assumed 90 fF of top-plate
       parasitic, and the schematic's was about 70 fF. On the drawn arrays b is 16 again (R22).
     - row range_spare
   * - R16
     - vdda and vddd are separate pins, but every logic output drives vdda gates at vddd levels.
       With vdda at 1.98 V and vddd at 1.80 V the static vdda power rose from 5 uW to 34 uW, and
       every bench tied the two pins together.
     - high
     - The pins are one rail, at most 100 mV apart, and the datasheet's pin table says so. The
       conversion and DC benches take the offset of vddd from vdda as a parameter.
     - rows supply_skew_low_codes and supply_skew_low_power (ff_hot, vddd 100 mV below vdda) and
       supply_skew_high_codes (ss_cold, vddd 100 mV above)
   * - R17
     - The switch's terminal rows hold an instantaneous limit equal to the highest supply, which
       no node switched by a CMOS gate at 1.98 V holds. The failure notes put the overshoot of
       sample at 10 mV and 15 mV, where it is 29 mV and 35 mV over the rail, and the switch bench
       drove sample from a buf_2 where the converter has a buf_4.
     - medium
     - The switch bench drives sample from a buf_4. The failure notes give the measured figures,
       and both rows keep their limit with out_of_reach records (five attempts and the analysis
       in doc/out_of_reach). They stay in signoff/pending, printed with their best figure.
     - rows switch_stress and switch_stress_cold
   * - R18
     - array_dnl runs on the kit's combined MIM model (0.22% for a 2 um unit), so it cannot see
       the libs.ref figure (1.4%) that the unit was chosen for. The rejected 1 um array passed it.
     - medium
     - A model row draws every unit of both arrays at 1.4% around the nominal weights that the
       array's small-signal bench measures at tt, 200 fixed-seed draws.
     - row array_mismatch (bench mismatch), which prints the count, the 99th percentile of the
       worst |DNL| and the median SNDR
   * - R19
     - The flow timed its slow corner at ss_100C_1v60, but the kit's slow cells are slower cold at
       1.60 V, and the routed logic had -0.020 ns of setup slack at ss_n40C_1v60.
     - medium
     - The flow repairs and times both slow and both fast Liberty corners, each slack row takes the
       worse of its pair, and the registers that reset to 1 are built from dfrtp flip-flops,
       because the kit's set flip-flops were too slow for the 2.5 ns port budget at ss_n40C_1v60.
     - rows setup_slack_slow, hold_slack_slow, setup_slack_fast and hold_slack_fast
   * - R20
     - The long records counted a |DNL| of at most 1 LSB as met, so a missing code (DNL of -1)
       next to a wide one passed.
     - low
     - A code with no hits is a miss.
     - tests/test_records.py, with one unit taken from bit 9 of both arrays and the noise off
   * - R21
     - No test exercised the model's kT/C term, so dropping its square root or passing the
       temperature in C left every test passing.
     - low
     - None needed in the design.
     - tests/test_model.py, arrays of 1 aF and 4 aF units against the SNR of 2kT/C noise, and
       tests/test_blocks.py, which builds the model from block logs at 27 C and -20 C (R34)
   * - R22
     - range_spare had 1.85 mV at ff_hot, which covers about 14 fF of top-plate capacitance
       beyond the estimate, before the array was drawn.
     - low
     - The arrays are drawn and every bench that holds them simulates the extracted layout. Its
       top plate carries 76.7 fF to vss against the 30 fF estimated, and 14 range units left
       -0.03 mV at tt, so each group now has 16, the fewest that keep range_spare at or above
       zero everywhere: 0.98 mV at the least of the crossings (ff_low_hot, `make crossings`).
       Once the switches were drawn, 16 left -0.31 mV at ff_hot, so each group has 17.
     - row range_spare on the extracted arrays at every corner, and the crossings in
       doc/crossings.md
   * - R23
     - A calibration at power-up would sample the zero channel before any bootstrap capacitor has
       charged, and take the unfinished settling as offset.
     - high
     - Open, since nothing of the calibration is built yet. The offset trim (step 6 of the plan)
       calibrates only on request and after one whole conversion since reset, with a whole
       sampling phase on the zero channel.
     - the offset trim (step 6): a calibration from ramped supplies at ss_cold; the reset test of
       the multiplexed mode already checks sample and every select (row logic_reset)
   * - R24
     - A capacitor trim on the preamp outputs is referred to the input through the pair's ID/gm,
       which moves by 2 to 2.6 times across the corners, so five bits cannot give both the range
       and the step.
     - high
     - Open until the offset trim (step 6) is built. It will be a bank of MIM units on the top
       plates, a ratio of like capacitors.
     - the offset trim (step 6): step and range rows at every corner and crossing
   * - R25
     - The multiplexer adds about 1,200 transistors, and a nine-conversion multiplexed bench would
       not fit in CI.
     - high
     - The locked benches stay on the core. One multiplexed conversion was measured at about
       2.5 min of one core (a warm-up and three channel conversions took 11 min 23 s at tt), so CI
       runs that bench, a warm-up and three neighbouring channels, at tt alone, and the eight-channel
       records at tt and ss_cold are ``make mux-records`` (doc/mux_records.md). The drawn blocks'
       configurations run beside the converter's in CI.
     - rows mux_conversion and mux_power at tt; the CI wall time in the README (27 min 36 s for the
       run of commit 92c522e)
   * - R26
     - A trim inside the comparator would fail the offset and delay rows by construction at its
       extreme codes.
     - medium
     - Open until the offset trim (step 6) is built. The trim will act on the top plates, so the
       comparator and its rows stay unchanged.
     - the offset trim (step 6), with the offset and delay rows as they are
   * - R27
     - At 1.4% units one draw in about 600 reaches 1 LSB of DNL, so a row asking every one of 200
       draws to stay under 1 LSB fails a correct array about a quarter of the time.
     - medium
     - The row holds the count: at most 2 of 200 draws reach 1 LSB (0.32 expected).
     - row array_mismatch
   * - R31
     - The four range-unit switches were full copies of the sampling switch with about a
       twenty-fifth of its load, and drew 1.82 uW of the 2.70 uW that the switches took at tt. The
       comparator's latch draws 5.28 uW at tt, mostly as shoot-through while the preamp outputs
       are still high.
     - medium
     - The range-unit switches are a second cell of the same circuit, sample_switch_range, at about
       a quarter of the size (a 1.5 um pair, a 2 um cascode, a 1 um late_b pull-down and a
       5.5 um bootstrap capacitor sized on the drawn cell). On the schematic the four drew 0.60 uW
       at tt against 1.74 uW as full copies (switch bench). Drawn, the wiring that the bootstrap
       charges takes them to 1.44 uW, beside 1.42 uW for the two main switches. The
       latch's shoot-through is left to the power step (step 7), which is not built yet.
     - the switch bench's switch_uw and range_power_uw; rows range_spare, tracking,
       switch_power_up, switch_ron_array and switch_stress on the drawn range switch; the power
       split and the analog power at every corner come with step 7
   * - R32
     - The model's code transitions sat 0.09 LSB (ss_cold, -0.9 V), 0.10 LSB (+0.9 V) and
       0.23 LSB (ff_hot, +0.45 V) from the transistors', because the comparator switches in the
       converter at a level that differs from the offset bench's and moves with the input, and
       the hold gain was fitted at half scale.
     - medium
     - The model takes the held error from a table of nine DC levels across the range
       (benches/model_hold.sp, read 100 ns after each sampling instant, when the range units have
       settled) and the comparator's switching point at both ends of the range from a front-end
       bench in the converter's own context (benches/model_switching.sp), interpolated by level.
     - row model_gap at every corner (0.05 LSB at both places at every corner in the CI run of commit 92c522e, the closest that it reads), and model_agreement
   * - R33
     - The switch_stress analysis counted only gate, source and drain pairs, while a gate-to-bulk
       of 2.93 V and a drain-to-bulk above 1.98 V went unexplained, and the analysis ended on
       attempt 5's figures.
     - low
     - The analysis in doc/out_of_reach states why the bulk pairs are outside the rows: the
       inverted channel screens the oxide from the bulk, and a reversed drain or source junction
       is inside the kit's VDS and VBS ranges and far below the junction's breakdown. The switch
       bench now prints the largest gate-to-bulk, reverse and forward junction voltages with their
       devices. It found XM5's junction forward-biased by up to 0.69 V for a fraction of a
       nanosecond at each turn-off at ff_hot, beyond the PMOS's VBS range, which the analysis and
       the datasheet give as a finding with no row.
     - the analysis, with the figures of the CI run of commit 92c522e; the datasheet's sampling switch table
   * - R34
     - Tests and records claimed more than they held. This table gave R23 to R26 as built. R21's
       test fed kelvin to the model, so dropping the conversion from Celsius passed it. The
       finger-merge case had no devices that differ only in a net. The array-mismatch figures
       kept any coupling beyond a bit's units, so a bit that lost or gained a unit passed.
       ``make convert`` ran the conversion bench twice and took 563 s from a fresh clone.
     - low
     - R23 to R26 are given as open, with the step that will cover each. The model bench's
       parameters are built in a test from known block logs, the merge case has four fingers that
       each differ from a merged group in one net, and the mismatch figures refuse a bit whose
       coupling beyond its units is over 2% of them (1.38% at most on the extracted arrays, at
       ff_hot). One unit on bits 7 to 9 is within the spread of that coupling and still passes.
       ``make convert`` sets vddd_offset=0 for every row, so the rows share one run, and took
       3 min 33 s from a fresh clone with an empty home, beside other simulations.
     - tests/test_blocks.py (kT/C at 27 C and -20 C through the parameters), tests/test_fingers.py
       (a finger on another drain, gate, source or bulk stays apart), tests/test_mismatch.py (a
       unit lost or gained, and the extracted weights at tt passing), and the time of
       ``make convert``
   * - R39
     - A gap measured on the held top-plate difference cannot see the comparator's share, and
       passes 0.25 LSB before any repair.
     - low
     - The gap is measured where the codes change. ``python3 -m stoke.blocks gap`` finds the
       model's transitions nearest -0.9 V and +0.45 V and converts four levels around each (0.05
       and 0.15 LSB either side) on the transistors in one run.
     - row model_gap at every corner

