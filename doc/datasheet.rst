Pewcap capacitive sensor front end
==================================

Pewcap turns a 2 to 12 pF capacitive sensor into the period of a relaxation oscillator on the IHP SG13G2 process. A trimmed current of about 6 uA charges and discharges the selected capacitor between the two thresholds of a comparator whose hysteresis comes from positive feedback in its own load, about 200 mV around the 0.4 V threshold input. At start-up the calibration logic trims the current with a 6-bit successive-approximation search until the on-chip 5 pF cap_cmim reference gives a period within 2 % of 400 ns (160 counts of the 100 MHz clock over four periods). The measurement logic then counts the clock over 16 sensor periods and four reference periods beside them, so that you can form their ratio and cancel the drift of the window with temperature.

The period follows the ladder of the node (Cint), the selector's resistance Ron, the capacitor behind it and, for the sensor, its pin capacitance, series resistance Rs and plate Cs:

    T = 2 Ctot dV / I - 4 Ron Cb^2 / Ctot - 4 Rs Cs^2 / (Cs + Cpin + Cint) + 4 td

where dV is the window, I the current, Cb the capacitance behind the selector and td the time from a threshold crossing to the reversal of the current. The real-number model in model/pewcap_model.sv integrates this ladder step by step rather than using the closed form.

"CI run" is the clean-clone run of .ci/run on revision 5047ea5 (27.0 minutes), in which the linearity bench gave no figure at ff ("Timestep too small" at 28.95 us) and one of 30 mismatch samples of the hysteresis bench read 147.5 mV at ss; doc/notes.rst has the causes. The clean-clone run on da2bba8 (24.6 minutes) gave the noise and model rows below, after their benches changed, and read every other row of pewcap.toml as the run on 5047ea5 did. Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout. "Extracted" means the core with its four drawn blocks (comparator, buffer, steering switches, mirrors) extracted by `signoff` with device and wiring capacitance but no wire resistance. The selector, the reference capacitor and the wires between the blocks are still schematic with estimated loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V analog supply and ground
   * - ibias
     - input
     - 5 uA bias current into the pin
   * - vthr
     - input
     - 0.4 V threshold, high impedance
   * - sensor
     - inout
     - sensor electrode
   * - osc
     - output
     - full-swing oscillator output, high while the node discharges
   * - clk
     - input
     - 100 MHz count clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - sense
     - input
     - starts the sensor measurement once cal_done is high
   * - trim[5:0], sel_ref
     - internal
     - current code (32 after reset) and capacitor select (1 selects the reference), from the logic to the oscillator
   * - cal_done, cal_error, cal_range
     - output
     - calibration ended, ended by the time-out of 2048 cycles with code 32, ended at code 0 or 63 at least 3 counts from 160
   * - sensor_count[15:0], reference_count[15:0], valid
     - output
     - clock counts over 16 sensor and four reference periods, saturating at 0xFFFF, and the flag that a complete pair is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corner of the tables
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.2 V (tt), 1.08 V (ss), 1.32 V (ff)
   * - Temperature
     - -20 to 85 C
     - 27 C (tt), -20 C (ss), 85 C (ff)
   * - Process
     - ss to ff, passives bcs to wcs
     - passives typical (tt), wcs (ss), bcs (ff)
   * - Bias current ibias
     - 5 uA
     -
   * - Threshold vthr
     - 0.4 V through 10 kOhm, 1 pF at the pin
     -
   * - Sensor
     - 2 to 12 pF in series with 1 kOhm, 2 pF from the pin to ground
     -
   * - Count clock
     - 100 MHz
     -

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 12 12 12 14

   * - Parameter
     - Condition
     - Limit
     - tt
     - ss
     - ff
     - Source and run
   * - Period rises at every step, 2 to 12 pF
     - code 32
     - yes
     - yes
     - yes
     - yes
     - extracted, CI run (ff: signoff sim linearity after the CI run, with the driver feed of 1 kOhm and 10 fF restored)
   * - Nonlinearity, 11 points from 2 to 12 pF, read settled (the ff row has no CI figure and is listed in signoff/pending)
     - code 32
     - at most 0.25 % of span
     - 0.219 %
     - 0.232 %
     - 0.228 %
     - extracted, CI run (ff: signoff sim linearity after the CI run, with the driver feed of 1 kOhm and 10 fF restored)
   * - Nonlinearity, 11 points, at the code of a hot calibration, read settled (not met, listed in signoff/pending)
     - code 49
     - at most 0.25 % of span
     -
     - 0.262 %
     -
     - extracted, CI run
   * - Nonlinearity, 101 points from 2 to 12 pF
     - code 32
     - record (see Curves)
     - 0.300 %
     - 0.288 %
     - 0.303 %
     - model, make records
   * - Reference period before calibration (spread)
     - code 32
     - reported
     - 360.2 ns
     - 360.2 ns
     - 338.0 ns
     - extracted with the logic, CI run
   * - Reference period after calibration
     -
     - 392 to 408 ns
     - 399.1 ns
     - 399.6 ns
     - 403.1 ns
     - extracted with the logic, CI run
   * - Reference period after calibration, 5 mismatch samples
     -
     - 392 to 408 ns
     - 400.1 to 402.8 ns (codes 21 to 30)
     -
     -
     - extracted with the logic, CI run
   * - Code after calibration
     -
     -
     - 23
     - 23
     - 17
     - extracted with the logic, CI run
   * - Calibration time from reset release
     -
     - at most 25 us
     - 16.57 us
     - 16.66 us
     - 15.77 us
     - extracted with the logic, CI run
   * - Hysteresis window, 30 mismatch samples (one sample missed at ss, listed in signoff/pending)
     -
     - 150 to 260 mV
     - 165.5 to 224.5 mV
     - 147.5 to 205.0 mV
     - 175.9 to 230.9 mV
     - extracted, CI run
   * - Hysteresis window at ss and 85 C, 30 samples
     - 1.08 V / 1.32 V
     - 150 to 260 mV
     -
     - 187.0 to 249.0 / 188.0 to 248.0 mV
     -
     - extracted, CI run
   * - Start-up, supply at 90 % to the third rising edge
     -
     - at most 5 us
     - 0.966 us
     - 0.962 us
     - 0.922 us
     - extracted, CI run
   * - Supply power, logic excluded
     - code 32
     - at most 150 uW
     - 107.0 uW
     -
     -
     - extracted, CI run
   * - Phase margin of the sink replica loop
     -
     - at least 60 degrees
     - 70.5 degrees
     - 68.8 degrees
     - 71.4 degrees
     - extracted, CI run
   * - Reference period against supply, 1.08 to 1.32 V, read settled
     - code 32
     -
     - -12.8 ns/V
     - -7.5 ns/V
     - -9.3 ns/V
     - extracted, signoff sim supply
   * - Model against transistors, reference
     - code 32
     - at most 1 %
     - 0.060 % (360.41 against 360.20 ns)
     - 0.566 % (362.20 against 360.16 ns)
     - 0.021 % (338.14 against 338.07 ns)
     - model against extracted, CI run on da2bba8
   * - Model against transistors, 12 pF sensor
     - code 32
     - at most 1 %
     - 0.004 % (912.22 against 912.19 ns)
     - 0.071 % (829.16 against 828.57 ns)
     - 0.017 % (942.65 against 942.48 ns)
     - model against extracted, CI run on da2bba8
   * - Capacitance noise at 12 pF over 16 periods (estimate)
     -
     - at most 5 fF rms (stretch)
     - 5.71 fF (missed)
     - 5.55 fF (missed)
     - 5.95 fF (missed)
     - extracted, estimate from .noise, CI run on da2bba8
   * - Failed checks of the logic testbench (103 checks)
     -
     - 0
     - 0
     -
     -
     - logic with the model in Icarus, signoff sim logic
   * - Outputs unknown after reset
     -
     - 0
     - 0
     -
     -
     - logic in Icarus, signoff sim logic
   * - Worst setup / hold slack of the logic at 100 MHz, slow and fast corners, 5 % derate
     -
     - at least 0 ns
     - 1.659 / 0.127 ns
     -
     -
     - OpenROAD flow, signoff sim flow
   * - Violations after detailed routing
     -
     - 0
     - 0
     -
     -
     - OpenROAD flow, signoff sim flow

The noise figure is an estimate from .noise on the linearised oscillator: ngspice has no periodic noise analysis and its devices are silent in a transient, so the clocked circuit's noise cannot be simulated directly. It weights the mirror current noise over 16 periods at 12 pF. A threshold error at one trip moves the node's turning point and so every later edge, so it counts the comparator's input noise, 10 kHz to 100 MHz, at each of the 33 trips of the window, with the alternating signs under which noise much slower than a period cancels. The comparator gives 5.26, 5.03 and 5.55 fF of the totals at tt, ss and ff, and the currents 2.23, 2.34 and 2.13 fF, so the stretch target is missed at every corner, and signoff/pending lists it.

Settling after power-up
-----------------------

The trim array's reference runs at 4.16 uA over 64 units, so every bias line of the mirrors is within 1 uV of its final value 2 us after the supply ramp starts at tt, ss and ff (benches/settling.sp, `tools/run_bench.sh --extracted settling`, extracted mirrors). The linearity bench waits 2.5 us before its first step, and the model bench reads its transistor periods from 2.5 us.

The comparator's input pair has its n-well tied to icomp rather than to its source, which keeps the tail at least 55.6 mV above its saturation voltage at ss, -20 C, 1.08 V over 30 samples (comparator sign-off). The well's junction to the pair's source is forward-biased by at most about 0.25 V at ss, -20 C and 0.14 V at ss, 85 C, where it carries 10 fA and 57 pA (schematic, nominal).

Temperature drift
-----------------

Calibration runs once, at start-up, and the comparator's window follows temperature while the bias current is fixed, so the raw period drifts. The record below holds the code that calibration chooses at 27 C on the model, code 23, at every temperature. The model's parameters come from the model bench on the extracted core at tt at -20, 27 and 85 C (make model-runs and make records, doc/records/temperature.csv; model).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Temperature
     - Reference period
     - 12 pF sensor period
     - Ratio, 4 sensor / reference
   * - -20 C
     - 362.47 ns
     - 919.74 ns
     - 10.1496
   * - 27 C
     - 399.27 ns
     - 1017.24 ns
     - 10.1911
   * - 85 C
     - 437.31 ns
     - 1117.90 ns
     - 10.2253

From -20 to 85 C the raw 12 pF period moves by 19.5 % of its 27 C value (1855 ppm/K), and the ratio of the sensor count to the reference count moves by 0.74 % (71 ppm/K). You should therefore always form the ratio of sensor_count to reference_count, which the measurement logic presents together.

The same model bench simulates the transistor oscillator at code 32 at each temperature (signoff sim of the model bench with --at temp, make model-runs, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Temperature
     - Reference, transistors
     - Reference, model
     - 12 pF, transistors
     - 12 pF, model
   * - -20 C
     - 327.19 ns
     - 327.28 ns
     - 824.68 ns
     - 824.55 ns
   * - 27 C
     - 360.20 ns
     - 360.41 ns
     - 912.19 ns
     - 912.22 ns
   * - 85 C
     - 394.44 ns
     - 394.65 ns
     - 1002.54 ns
     - 1002.65 ns

At code 32 the ratio moves by 0.84 % from -20 to 85 C on the transistors and on the model alike.

.. image:: plots/temperature.png

Period against supply
---------------------

The discharge switch's park level does not follow vdd. Read settled, the reference period at code 32 is 361.44, 360.29 and 358.37 ns at 1.08, 1.2 and 1.32 V at tt, and moves by -12.8 ns/V at tt, -7.5 ns/V at ss and -9.3 ns/V at ff (signoff sim supply, extracted). The comparator's input pair has its well on icomp, whose forward bias follows vdd, and that is the likely cause; signoff/pending keeps it open. The plot below was made with the earlier comparator (4.6, 15.9 and 6.3 ns/V, read from 2 us) and has not been made again.

.. image:: plots/supply.png

Curves
------

The period against sensor capacitance comes from the model at code 32 over 101 points (make records, doc/records/linearity.csv). The lower panel gives the deviation from the least-squares line in % of span. On the model the nonlinearity over 101 points reads 0.300, 0.288 and 0.303 % of span at tt, ss and ff, above the 0.25 % limit, and over the 11 points of the specification 0.260, 0.249 and 0.263 %, where the extracted transistors, read settled, give 0.219, 0.232 and 0.228 % (the electrical table). At tt the model's period is 0.12 % short at 2 pF (289.25 against 289.60 ns) and 0.02 % short at 12 pF (912.22 against 912.36 ns) against the settled transistor points (signoff sim linearity at tt, extracted core). A bow of a few tenths of a percent of span is finer than the model resolves, so this record does not measure the circuit's linearity, and the transistor figures stand. The small kink near 6.3 pF lies where the node slope passes 0.7 V/us, a corner of the model's piecewise-linear delay table.

.. image:: plots/linearity.png

The hysteresis loop is the comparator's output against the node voltage, swept up and down in 0.5 mV steps with the comparator loaded by the buffer (extracted comparator, no mismatch, the DC sweeps of benches/delay.sp inside the model bench, doc/records/hysteresis.csv). The window reads 199.5 mV at tt, 180.0 mV at ss and 208.5 mV at ff.

.. image:: plots/hysteresis.png

The calibration trace shows the trim code and the reference period during one start-up calibration at tt (model with the logic, make records, doc/records/calibration_trace.csv). The model already oscillates when reset is released, so the bias start-up is not in it. It ends at code 23 and 399.27 ns after 16.62 us. On the extracted transistors with the logic the same calibration ends at code 23 and 399.1 ns after 16.57 us (the electrical table).

.. image:: plots/calibration.png

Across the capture range the model calibrates untrimmed periods of 260 to 540 ns to within 1.5 % of 400 ns at tt, ss and ff (doc/records/calibration.csv). At ff an untrimmed 540 ns ends at code 63 and 405.71 ns, inside the limit, and still raises cal_range; at tt and ss it does not. An untrimmed period of 230 ns ends at code 0 near 350 ns and one of 600 ns at code 63 near 450 ns, and both raise cal_range. At tt, ss and ff the calibration takes 14.4 to 21.3 us from reset release on the model, which leaves out the bias start-up.

Layout
------

The comparator, the buffer, the steering switches and the mirrors are drawn by layout/pewcap_layout.py from the PDK's PCells, with common-centroid input and mirror pairs, guard rings and substrate ties. Each passes the PDK's DRC and LVS in its own sign-off (`signoff run signoff/BLOCK.toml`).

.. list-table::
   :header-rows: 1
   :widths: 25 25 15 35

   * - Block
     - Size
     - Devices
     - Picture
   * - comparator
     - 42.06 x 55.36 um
     - 38
     - plots/layout_comparator.png
   * - buffer
     - 15.00 x 14.47 um
     - 14
     - plots/layout_buffer.png
   * - steering
     - 17.24 x 11.67 um
     - 10
     - plots/layout_steering.png
   * - mirrors
     - 179.16 x 98.56 um
     - 207
     - plots/layout_mirrors.png

The logic (pewcap_logic) is hardened by flow/run.sh on the PDK's stock OpenROAD flow with sg13g2_stdcell. Its picture is not part of this datasheet.

Open items
----------

What is not met or not run is listed in signoff/pending, which CI prints.
