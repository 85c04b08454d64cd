Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked from the requirements and the plan alone. They worked each case by hand and ran no simulation. The table keeps each failing case they could show, its severity, the fix taken into the plan, and the test or run that covers it. A run that is still to come names the part of the design that will bring it. A second reading of the plan and the requirements, also without simulation, added the last case, which was then run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The selector's on-resistance was missing from the period. A transmission gate of 0.6 to 1 kOhm holds back 4 Ron Cb²/Ctot a period, 19 ns per kOhm at the reference and 55 ns at 12 pF, so a model without it misses the 1 % agreement by 2 to 5 %.
     - serious
     - The period equation is a ladder of Cint, Ron, Cpin, Rs and Cs. The model takes Ron of each path at both thresholds from a block simulation at each corner.
     - The model bench (model_reference and model_12p), whose selector DC sweep gives Ron of each path at both thresholds (367, 639 and 308 Ohm at the upper threshold at tt, ss and ff). The model agrees with the extracted transistors within 0.61 % at the reference and 0.12 % at 12 pF at every corner (signoff sim model).
   * - The trim range was centred on an ideal 400 ns. With Cint and the comparator delay, code 32 gives 430 to 450 ns at typical and about 545 ns at 85 C with the cap_cmim at wcs, beyond what code 63 can pull back.
     - serious
     - Inom is set so that code 32 gives about 385 ns at typical, in the middle of the 260 to 540 ns capture range.
     - The spread row (calibration.untrimmed_ns) at every corner, and the calibration bench run by hand at ff, 85 C, 1.08 V with the cap_cmim at wcs and at ss, -20 C, 1.08 V with it at bcs. See the crossing runs below.
   * - The final choice measured code c + 1, which wraps from 63 to 0 and could overflow the count.
     - serious
     - The logic keeps the counts of the last kept and the last dropped trial (codes c and c + 1) and ends on the one nearer to 160. It keeps 63 at the top, measures code 0 once only when no bit was kept, and saturates its counter.
     - The calibration bench at every corner and at the two crossings above, and the logic testbench with the model (signoff sim logic), whose cases end at code 0 and code 63 from untrimmed periods of 230 to 600 ns and check each chosen code against the model's own periods at codes c and c + 1.
   * - The comparator tail had no headroom under square-law sizing. At ss, -20 C, 1.08 V the tail was left 20 to 70 mV at the upper trip.
     - serious
     - The input pair runs near moderate inversion with long channels and its bulk on its source, k is set by the DC sweep, and the tail's Vdsat stays under 0.08 V.
     - The hysteresis row at ss, -20 C, 1.08 V with mismatch. The hysteresis bench also prints the tail's source-drain voltage at the upper trip (tail_vsd_mv).
   * - Headroom was budgeted at the wrong corner. The window grows to about 235 mV at 85 C, the node falls to about 0.28 V, and the discharge sink at 7.4 uA leaves saturation at the end of every discharge.
     - serious
     - Every path is budgeted at ss, -20 C, 1.08 V, at ff, 85 C, 1.32 V and at ff, 85 C, 1.08 V with the full current. The sink and its cascode keep Vdsat under 0.1 V at 85 C and 7.4 uA.
     - The linearity bench at every corner, which prints the least headroom of the charge source and of the discharge sink (source_headroom_mv, sink_headroom_mv), and the linearity bench run by hand at ff, 85 C, 1.08 V with code 63.
   * - The PMOS charge switch drops about 0.2 V, not 20 mV. A minimum-length switch with its gate at 0 V conducts only once its source passes |Vtp|, about 0.62 V at ss and -20 C.
     - minor
     - Long-channel, low-threshold PMOS switches, whose source sits near 0.57 V, counted in the headroom budget.
     - The same headroom figures at ss, -20 C, 1.08 V.
   * - The linearity budget used the typical span. The smallest span is at ss, -20 C (663 ns, so 1.66 ns allowed), and the series-resistance term alone takes 0.75 ns.
     - minor
     - The budget is set at ss, -20 C. The comparator's regeneration time constant stays under 0.3 ns, and Cint must stay near 0.3 pF after extraction.
     - The nonlinearity row at ss, -20 C, now judged on the extracted core and read settled: 0.232 % of span (the clean-clone CI run of `signoff run`). Cint itself was not measured after extraction. The period at code 32 at tt, which it enters, reads 374.4 ns on the extracted core against 367.5 ns on the schematic (power bench: signoff sim power, and the schematic figure in doc/notes.rst).
   * - Start-up calibration leaves a temperature drift of about 0.3 %/K, because the window follows temperature while the bench current is fixed.
     - serious for the product
     - The drift is stated in the plan, the measurement logic reports four reference periods beside each 16-period sensor count so that the host can form the ratio, and the datasheet reports the drift of both.
     - The datasheet's drift record on the model from -20 to 85 C at tt (make records), whose parameters come from the model bench at each temperature, which also simulates the transistor oscillator there: at code 32 the ratio moves by 0.84 % on both. The measurement logic reports reference_count beside sensor_count, and the logic testbench checks both against the model's periods.
   * - The quoted periods left out Cint, td and the selector. After calibration the sensor period is about 320 to 1130 ns, so 16 periods reach about 1.9k counts.
     - minor
     - The figures are restated from the full equation, and counters, time-outs and bench stop times use them.
     - The calibration bench prints the sensor period at 12 pF after sense rises (sensor_period_ns). The logic testbench saturates the calibration count and both 16-bit measurement counts with a slow model and a silent osc.
   * - Linearity is judged at code 32 only, but a chip calibrated hot holds a higher code when it cools. Calibrated at 85 C with the cap_cmim high, the code settles near 54, and at ss, -20 C the span then shrinks to about 533 ns, so 0.25 % is 1.33 ns against a budget of 1.30 ns.
     - serious
     - The linearity bench also runs at ss, -20 C, 1.08 V with the highest code that calibration can choose at 85 C, and that case is held to 0.25 %. The budget is redone for that span: 498.8 ns allows 1.25 ns, against a largest deviation of 1.04 ns on the schematic.
     - The project's own row nonlinearity_hot_code, at ss, -20 C, 1.08 V with code 49. Calibration chose code 47 at ss, 85 C, 1.08 V with the cap_cmim at wcs, and two codes more shrink the span by about 3 %, which covers the count resolution. Mismatch moves the chosen code (27 to 37 over five samples at typical), but calibration then restores the same reference period, and with it the span. On the schematic the row read 0.208 % over a span of 498.8 ns with the first comparator (bench run of the linearity bench at that corner with code=49). On the extracted core it reads 0.190 % over 473.3 ns (signoff sim linearity --at code=49, and the CI run), and calibration at ss, 85 C, 1.08 V with the cap_cmim at wcs chose code 42 there (crossing runs below).

Review of the first circuit
---------------------------

The schematic that met every transistor row at the three corners was read again against the requirements by one reviewer who had no part in it, and the suspect cases were rerun on that schematic. Each case below was then repaired on the schematic and rerun on the drawn core: the comparator, the buffer, the steering switches and the mirrors extracted from their layouts, with the selector, the reference capacitor and the wires between blocks still schematic with their estimated loads. "signoff sim" is `signoff sim signoff/pewcap.toml BENCH` at the three corners, with the mismatch samples of the bench's rows; "bench" is `tools/run_bench.sh --extracted BENCH ...` at one corner.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sink replica loop (follower, replica and 1 pF hold capacitor in the mirrors) is a feedback amplifier whose phase margin was stated only in a comment.
     - serious
     - The loop is measured. The replica's gate input became a port of the mirrors (sense_fb), tied to sense at the top level, so a bench can break the loop there with its loads and operating point unchanged; the product gains no switch.
     - The locked row stability (at least 60 degrees) with benches/stability.sp, which breaks the loop at the follower gate and injects voltage and current in turn (Middlebrook's double injection), with the DC tie kept through the probe source. On the extracted core: phase margin 70.5, 68.8 and 71.5 degrees at tt, ss and ff, with the loop gain crossing unity at 2.78, 3.14 and 2.39 MHz from 51.5, 52.9 and 47.8 dB at low frequency (signoff sim stability). benches/settling.sp shows isnk after the supply ramp and after a code step from 31 to 32 (`tools/run_bench.sh --extracted settling` at each corner: after the ramp isnk rises without overshoot and stays within 0.1 % from 2.83, 2.54 and 2.17 us after the supply is up at tt, ss and ff; after the code step the switch edges put a glitch of charge into the held pin, and from 10 ns after the edge isnk overshoots by 0.13, 0.14 and 0.08 % and then settles within 0.1 % by 92, 84 and 18 ns, with no dip after the peak beyond 0.006 %, so no ringing. The calibration drops at least 260 ns after every code change).
   * - The window is widest at the slow corner when hot, which no locked corner combines: 224.5 to 257.5 mV at ss, 85 C, 1.08 V with 30 samples, within 3 mV of the 260 mV limit.
     - serious
     - The latch was doubled to a 50 uA tail into two 0.15 um by 0.4 um diode fingers and fourteen cross-coupled fingers (k = 7), which cuts the load mismatch as 1/sqrt(I), and the input pair was shortened to 0.2 um. doc/notes.rst has the before and after on the schematic.
     - The locked row hysteresis (30 samples, three corners) and the project's own row hysteresis_slow_hot (30 samples at ss, 85 C, 1.08 V and 1.32 V), both run by `signoff run` on the extracted comparator. On the extracted core (signoff sim, 30 samples each): 188.5 to 217 mV at tt, 168.5 to 197 mV at ss, 181 to 202.5 mV at ff, 208.5 to 236.5 mV at ss, 85 C, 1.08 V and 211 to 239 mV at ss, 85 C, 1.32 V; at the two crossings that the review asked for, 202 to 228 mV at tt, 85 C (sigma 6.6 mV) and 168.5 to 195 mV at ff, -20 C, 1.08 V (sigma 6.9 mV), both by `signoff sim signoff/pewcap.toml hysteresis --corner CORNER --at temp=T [--at vdd=1.08]`.
   * - Calibration could count its first trial on a bias that was still settling: code 32 read 404.3 ns over the first microsecond at tt against 387.3 ns settled, and the synchroniser reset to 0, so an osc high at release gave a false first edge.
     - serious
     - The logic lets eight rising edges of osc pass after reset before its first trial, by count, and its synchroniser resets high. The calibration bench releases reset at supply-good (1.0 us) and ramps the bias with the supply.
     - The calibration bench, which prints each of the eight warm-up periods, the first period's error against the settled one, and the period that the first trial counts. On the extracted core at tt (signoff sim): the first whole period after release reads 411.6 ns against 367.6 ns settled (12.0 % long), the sixth to eighth read 367.8 to 367.7 ns, within 0.05 % of the period that the first trial counts, and calibration ends at 402.4 ns (code 24) after 17.18 us; over five mismatch samples the first period is 11.7 to 12.6 % long and calibration ends at 399.2 to 400.1 ns. At ss and ff the first period is 8.2 % and 18.5 % long and the eighth is within 0.02 % of the settled one.
   * - A dead oscillator hangs calibration, and a period beyond the capture range is reported as calibrated.
     - serious for the product
     - A time-out by count with an error output, and a range flag when the search ends at code 0 or 63 away from the target.
     - The logic testbench with the model (signoff sim logic, 103 checks, 0 failed): osc held low and held high, the bias off in mid-trial and past reset each end with cal_error, cal_done and code 32 about 2050 cycles after the last edge, and untrimmed periods of 230 and 600 ns end at code 0 (353.1 ns) and code 63 (448.2 ns) with cal_range raised, while 262 and 533 ns end in range without it. The calibration's time-out is 2048 cycles and its range margin 2 counts.
   * - The period followed the supply by 15.5 ns/V at tt, because the discharge switch parked isnk one Vgs below vdd and its charge was shared with the node at every reversal.
     - serious for the product
     - isnk now parks on a level that does not follow vdd: a cascoded copy of the array reference (ipark) feeds a stack of two NMOS diodes in the steering block, and a follower holds the park node about one Vgs above ground.
     - benches/supply.sp prints the reference period at code 32 at 1.08, 1.2 and 1.32 V and the slope (supply_coefficient_ns_per_v). doc/notes.rst holds the schematic before and after; on the extracted core (signoff sim): 4.6, 15.9 and 6.3 ns/V at tt, ss and ff. At ss, -20 C most of it lies between 1.08 and 1.2 V (369.84, 373.05 and 373.65 ns), and it is not traced to a block yet. No limit applies; the datasheet will give the period against supply.
   * - The linearity fit judged any record of three or more points, so a record cut short by a failed run passed as if it held the 11 points that the row names.
     - minor
     - tools/linearity.py takes the number of points (--points 11 in the sign-off configuration and in tools/run_bench.sh) and fails on any other count.
     - The unit tests in tests/test_linearity.py, with the short record tests/cases/linearity_short.txt.
   * - The series resistance alone uses most of the linearity budget, and extraction slows the comparator.
     - minor, a margin
     - The comparator's delay against input slope is measured on its own (benches/delay.sp: the comparator loaded by the buffer, the node ramped through each threshold at 0.1 to 1.5 V/us, the delays to chg and chg_b from the static threshold). The second cut of the comparator cut its slope-dependent part on the schematic.
     - The delay bench at the three corners, and the nonlinearity rows on the extracted core, read settled: 0.219, 0.232 and 0.228 % of span at tt, ss and ff at code 32, and 0.262 % at ss, -20 C, 1.08 V with code 49, which misses and stands in signoff/pending (the clean-clone CI run of `signoff run`; ff from signoff sim linearity, and listed in signoff/pending while its CI run stops). At ff, 85 C, 1.08 V with code 63 and the cap_cmim at wcs it read 0.187 % with the first comparator, before the bench read settled (crossing runs below). The curve is below.
   * - After sense selects the sensor, and after any later change of the selection, the node starts from the voltage left on the newly connected capacitor, so the first periods are wrong. A reset in mid-calibration must also restart cleanly.
     - serious for the product
     - The measurement logic drops the period that a change of selection cuts and one more before it counts, as calibration does after a code change, and ignores an edge that left osc before the change. The calibration restarts from code 32 on any reset.
     - The logic testbench with the model (signoff sim logic): the sensor and reference counts at 2 and 12 pF match 16 and four settled periods of the model within one count, each window spans 18 and 6 edges, and a reset in mid-calibration ends on the same code as an uninterrupted run. The planted fault measure_discard_one (one period fewer dropped) fails that bench.

Comparator delay against input slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay bench ramps the node through each static threshold at a fixed slope, with the comparator loaded by the buffer, whose outputs drive no switch in this bench, and times chg from the node crossing the threshold (signoff sim of the delay bench, all four drawn blocks extracted). A rise is the node rising through the upper threshold. chg_b follows chg within 20 ps at every point. Each cell reads rise / fall in ns. The model takes the delays to chg_b, and the model bench measures separately the charge that each reversal moves on the node beyond a switch placed after this delay, which also covers the switches' load on the buffer (doc/notes.rst).

.. list-table::
   :header-rows: 1

   * - Slope (V/us)
     - tt, 27 C, 1.2 V
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.32 V
   * - 0.1
     - 10.21 / 10.63
     - 10.35 / 8.88
     - 11.09 / 13.60
   * - 0.2
     - 8.17 / 9.04
     - 8.45 / 7.69
     - 8.80 / 11.49
   * - 0.4
     - 6.57 / 7.74
     - 6.95 / 6.78
     - 7.00 / 9.79
   * - 0.7
     - 5.54 / 6.85
     - 5.99 / 6.16
     - 5.84 / 8.64
   * - 1.0
     - 4.98 / 6.32
     - 5.47 / 5.78
     - 5.22 / 7.98
   * - 1.5
     - 4.44 / 5.73
     - 4.96 / 5.33
     - 4.62 / 7.27
   * - 0.1 less 1.5
     - 5.77 / 4.90
     - 5.39 / 3.55
     - 6.48 / 6.33

On the schematic the slope-dependent part (0.1 V/us less 1.5 V/us) read 4.64 / 3.72, 4.32 / 2.30 and 5.50 / 5.35 ns at tt, ss and ff (doc/notes.rst). Extraction adds 0.8 to 1.3 ns to it. The extracted comparator carries 9.4 and 8.3 fF of wiring capacitance on its two latch nodes (left and right), against the 3 fF each that the schematic estimated, and 67 fF on the tail (build/extracted/comparator.spice from `make extracted`, summed over its capacitors).

Crossing runs
-------------

The shortest benches were run once at the crossings that the ranges allow, outside CI, with `make crossings`: each line is one `tools/run_bench.sh --extracted` run, with the four drawn blocks extracted. The cap_cmim corner is crossed against the process, which also crosses the passives against the transistors, because the oscillator has no kit resistor.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Crossing
     - Result
   * - ss, -20 C, 1.08 V, cap_cmim at bcs
     - Window 183.0 mV with 94 mV across the tail at the upper trip (hysteresis, no mismatch). Reference 313.8 ns at code 32 and 86.7 uW (power). Untrimmed 306.0 ns, code 10, 402.88 ns after 16.26 us, sensor 1132.4 ns at 12 pF (calibration, with the clock generated on the digital side).
   * - ff, 85 C, 1.08 V, cap_cmim at wcs
     - Window 190.5 mV (hysteresis). Reference 383.6 ns at code 32 and 93.1 uW (power). Untrimmed 377.6 ns, code 27, 399.18 ns after 17.52 us, sensor 923.6 ns at 12 pF (calibration). With the analog clock source the bench had stopped here with "Timestep too small" at 12.66 us (doc/notes.rst); with the clock generated on the digital side it finishes.
   * - ff, 85 C, 1.08 V, cap_cmim at wcs, code 63
     - Monotonic, span 427.2 ns, least headroom 447 mV for the charge source and 277 mV for the discharge sink, nonlinearity 0.187 % of span (linearity, read before the bias settled, first comparator). This case missed the limit twice before the core was drawn, both on the schematic: 0.253 % with the first comparator, and 0.254 % with the re-centred comparator (a run that was labelled extracted but took the schematic, see doc/notes.rst). On the extracted core it meets the limit. Calibration does not hold code 63 at this corner in any run so far.
   * - ss, 85 C, 1.08 V, cap_cmim at wcs
     - Untrimmed 444.5 ns, code 42, 400.44 ns after 17.95 us, sensor 924.3 ns at 12 pF (calibration). This run sets the code of the nonlinearity_hot_code row, which holds code 49, above what calibration chose here in every run (47 on the first schematic).

The residual of the line fit has the same shape at every corner and code. On the schematic it read about -1.1 ns at 2 pF, +0.6 ns near 6 pF and -0.7 ns at 12 pF, and its size barely changed with the current, so the deviation in percent grows as the span shrinks at high codes. That is the signature of the sensor's series resistance and of the comparator delay against slope, which do not scale with the current. On the extracted core at code 32 it reads -0.70, +0.53 (7 pF) and -0.66 ns at tt and -1.35, +0.48 (6 pF) and -0.66 ns at ff (signoff sim linearity), and at the code-63 crossing -0.80, +0.56 (5 pF) and -0.65 ns. At ff the 2 pF point stands out: the step from 2 to 3 pF is 60.45 ns against 59.11 ns for the next, where tt reads 63.77 and 63.69 ns. That point set the ff figure of 0.229 %. It was the early reading: the 2 pF period was read while the bias still settled, 0.43 % long at ff (see "Review of the whole specification built" below).

Review of the whole specification built
---------------------------------------

With every row of the specification built and the four core blocks drawn, the linearity bench, the supply bench and the comparator's headroom were read again on the extracted core. Both cases below were repaired and rerun on the extracted core ("signoff sim" as above).

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The linearity bench read the small capacitances before the bias had settled. The bias settled with a time constant near 0.33 us, the 2 pF period read 0.43 to 0.49 % long, and read settled the nonlinearity failed at ff (0.263 %) and at the hot code (0.272 %).
     - serious
     - The array reference runs at 4.16 uA over 64 units, so every bias line is within 1 uV of its final value 2 us after power-up. The linearity bench settles once and opens one 1 pF plate every four periods, dropping two periods and reading two after each step, and the model bench reads its transistor periods in one settled transient. The comparator was re-sized to cut its delay against slope (doc/notes.rst).
     - The settling bench (benches/settling.sp), which prints each bias line's distance from its final value at 2 and 3 us. The linearity bench prints the difference between the two periods read at each point (settle_change_pct); the model bench prints settle_reference_pct and settle_12p_pct. The rows nonlinearity and nonlinearity_hot_code on the extracted core: 0.219 and 0.232 % at tt and ss in the clean-clone CI run, met; 0.228 % at ff from signoff sim linearity with the earlier driver feed, since the ff run stops in CI and stands in signoff/pending; and 0.262 % at the hot code, which misses and stays in signoff/pending with three recorded attempts.
   * - The model's 0.53 % error at 2 pF was the unsettled transistor reading, and the model's 11-point bow differs from the settled transistors' by about 0.05 % of span, which its 101-point record then carries.
     - minor
     - The records are remade from the model bench's present runs, and the datasheet compares the model with settled transistor periods at 2 and 12 pF. No row compares the model at 2 pF, and its delay and reversal tables still come from the ramp decks, not from the oscillator's own conditions.
     - make model-runs and make records on a9d779c: at tt the model reads 289.25 ns at 2 pF against 289.60 ns settled (0.12 %; signoff sim linearity at tt, extracted core), and its 11-point bow 0.260 % against 0.219 %. The unbuilt parts stand in signoff/pending (model_2pf).
   * - The comparator tail sat at the edge of saturation at the upper trip at ss, -20 C, 1.08 V (93 mV across it against a saturation voltage of 96 mV), and the period followed the supply by 14.8 ns/V at ss, against 2.9 and 3.6 ns/V at tt and ff, read settled.
     - minor, a margin
     - The input pair's well is tied to icomp, which lowers the pair's threshold and lifts the tail's source.
     - The hysteresis bench prints tail_vdsat_mv, from the model's saturation voltage on a copy of the tail, and tail_margin_mv at the upper trip: 55.6 to 66.0 mV over 30 samples at ss, -20 C, 1.08 V (comparator sign-off). The supply bench reads every period once two successive averages agree within 0.01 % and prints the coefficient at each corner: -12.8, -7.5 and -9.3 ns/V at tt, ss and ff (signoff sim of the supply bench), so ss now lies with the others. The well on icomp moves the pair's threshold with vdd, so tt and ff now follow the supply more than the 2.9 and 3.6 ns/V read settled before; signoff/pending keeps that as an open item.

Linearity budget
~~~~~~~~~~~~~~~~

The bow is split with the model (`make budget` on the parameters of the model bench at each corner): the model's 11 points at code 32 as they are, with the delay table held at its 0.7 V/us value, and with the reversal-charge table held as well. What is left then is the ladder of the sensor's series resistance and the selector against the pin and node capacitance. Each term is the largest deviation that it adds at any point, in ns, so the terms do not add up exactly. The model's bow is larger than the transistors' (0.249 against 0.232 % at ss, 0.263 against 0.225 % at ff), so the split is an estimate. The measured bow is the largest deviation of the settled transistor points (signoff sim of the linearity bench, extracted core, code 32).

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Term
     - ss, -20 C, 1.08 V
     - ff, 85 C, 1.32 V
   * - Span, 2 to 12 pF
     - 563.2 ns
     - 643.5 ns
   * - Allowed at 0.25 % / aimed at 0.20 %
     - 1.41 / 1.13 ns
     - 1.61 / 1.29 ns
   * - Ladder of series resistance and selector (model)
     - -0.75 ns
     - -0.76 ns
   * - Charge moved by each reversal, against slope (model)
     - -0.25 ns
     - -0.40 ns
   * - Comparator delay against slope (model)
     - -0.40 ns
     - -0.53 ns
   * - Whole bow (model)
     - -1.40 ns (0.249 %)
     - -1.69 ns (0.263 %)
   * - Measured bow, extracted core
     - 1.30 ns (0.232 %)
     - 1.45 ns (0.225 %)

Both corners hold the 0.25 % limit and neither reaches the 0.20 % aim. The hot code (ss, code 49) shrinks the span to 465.3 ns, where the measured bow of 1.24 ns is 0.267 % and misses the limit.

