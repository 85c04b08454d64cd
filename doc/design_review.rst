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
     - The model bench (model_reference and model_12p) with a selector DC sweep. Not built yet, so both rows are on the pending list.
   * - The trim range was centred on an ideal 400 ns. With Cint and the comparator delay, code 32 gives 430 to 450 ns at typical and about 545 ns at 85 C with the cap_cmim at wcs, beyond what code 63 can pull back.
     - serious
     - Inom is set so that code 32 gives about 385 ns at typical, in the middle of the 260 to 540 ns capture range.
     - The spread row (calibration.untrimmed_ns) at every corner, and the calibration bench run by hand at ff, 85 C, 1.08 V with the cap_cmim at wcs and at ss, -20 C, 1.08 V with it at bcs. See the crossing runs below.
   * - The final choice measured code c + 1, which wraps from 63 to 0 and could overflow the count.
     - serious
     - The logic keeps the counts of the last kept and the last dropped trial (codes c and c + 1) and ends on the one nearer to 160. It keeps 63 at the top, measures code 0 once only when no bit was kept, and saturates its counter.
     - The calibration bench at every corner and at the two crossings above. The logic bench cases at both ends of the capture range and beyond it come with the logic bench, which is on the pending list.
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
     - The nonlinearity row at ss, -20 C on the extracted core. The core is not drawn yet, so the row is judged on the schematic until then.
   * - Start-up calibration leaves a temperature drift of about 0.3 %/K, because the window follows temperature while the bench current is fixed.
     - serious for the product
     - The drift is stated in the plan, the measurement logic reports four reference periods beside each 16-period sensor count so that the host can form the ratio, and the datasheet reports the drift of both.
     - The datasheet's drift sweep on the model, with transistor checks at -20, 27 and 85 C. It comes with the model and the measurement logic, both on the pending list.
   * - The quoted periods left out Cint, td and the selector. After calibration the sensor period is about 320 to 1130 ns, so 16 periods reach about 1.9k counts.
     - minor
     - The figures are restated from the full equation, and counters, time-outs and bench stop times use them.
     - The calibration bench prints the sensor period at 12 pF after sense rises (sensor_period_ns). The logic bench's saturation case comes with the logic bench.
   * - Linearity is judged at code 32 only, but a chip calibrated hot holds a higher code when it cools. Calibrated at 85 C with the cap_cmim high, the code settles near 54, and at ss, -20 C the span then shrinks to about 533 ns, so 0.25 % is 1.33 ns against a budget of 1.30 ns.
     - serious
     - The linearity bench also runs at ss, -20 C, 1.08 V with the highest code that calibration can choose at 85 C, and that case is held to 0.25 %. The budget is redone for that span: 498.8 ns allows 1.25 ns, against a largest deviation of 1.04 ns on the schematic.
     - The project's own row nonlinearity_hot_code, at ss, -20 C, 1.08 V with code 49. Calibration chose code 47 at ss, 85 C, 1.08 V with the cap_cmim at wcs, and two codes more shrink the span by about 3 %, which covers the count resolution. Mismatch moves the chosen code (27 to 37 over five samples at typical), but calibration then restores the same reference period, and with it the span. On the schematic the row reads 0.208 % over a span of 498.8 ns (bench run of the linearity bench at that corner with code=49).

Crossing runs
-------------

The shortest benches were run once on the schematic at the crossings that the ranges allow, outside CI, with `make crossings` (each line is one `tools/run_bench.sh` run). The cap_cmim corner is crossed against the process, which also crosses the passives against the transistors, because the oscillator has no kit resistor.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Crossing
     - Result
   * - ss, -20 C, 1.08 V, cap_cmim at bcs
     - Window 192.5 mV with 106 mV across the tail at the upper trip (hysteresis, no mismatch). Reference 317.3 ns at code 32 and 59.1 uW (power). Untrimmed 317.1 ns, code 13, 400.55 ns after 13.85 us, sensor 1133.2 ns at 12 pF (calibration).
   * - ff, 85 C, 1.08 V, cap_cmim at wcs
     - Window 202.5 mV (hysteresis). Reference 403.3 ns at code 32 and 63.2 uW (power). Untrimmed 403.1 ns, code 32, 402.8 ns after 13.47 us, sensor 928.0 ns at 12 pF (calibration).
   * - ff, 85 C, 1.08 V, cap_cmim at wcs, code 63
     - Monotonic, span 456.4 ns, least headroom 431 mV for the charge source and 245 mV for the discharge sink (linearity). The nonlinearity reads 0.253 %, over the 0.25 % limit. Calibration never holds code 63 at this corner (it chose 32), but the case stays listed as unmet under crossings in the pending list.
   * - ss, 85 C, 1.08 V, cap_cmim at wcs
     - Untrimmed 487.4 ns, code 47, 402.1 ns after 14.64 us (calibration, an earlier cut of the bench that took the untrimmed period before reset release and left d_cosim's output delay at its 1 ns default). This run sets the code of the nonlinearity_hot_code row.

The residual of the line fit has the same shape at every corner and code: about -1.1 ns at 2 pF, +0.6 ns near 6 pF and -0.7 ns at 12 pF. Its size barely changes with the current, so the deviation in percent grows as the span shrinks at high codes. That is the signature of the sensor's series resistance and of the comparator delay against slope, which do not scale with the current.
