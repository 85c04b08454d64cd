Design notes
============

Each design failure met while building Pewcap is kept here with its cause and its fix. Figures name the run that gave them and come from the schematic unless a note says otherwise.

Comparator delay followed the input slope
-----------------------------------------

The first comparator met its window (200 mV at typical, 180 to 184 mV at the extremes) but took 16 ns to decide at 1.2 V/us and 23 ns at 0.3 V/us (block transient at tt, 27 C). The delay goes roughly as slope^-0.27. That is the slow passage of a hysteretic latch through its fold, whose duration scales as (tau^2/slope)^(1/3), and the latch time constant was about 1 ns (5 uA tail, 1 um long loads, 32 fF a side). Because the node slope is I/Ctot, 4 td bends the period against the sensor capacitance by about 2 ns, most of the 1.66 ns that the nonlinearity limit allows at ss, -20 C.

The fix raises the tail current and cuts the capacitance of the latch nodes, so that the latch time constant and the slope-dependent part of the delay shrink together. The second cut runs a 25 uA tail into minimum-width loads 0.4 um long, with 2 to 3 fF of estimated wire on each latch node. Its delay against slope was not measured on its own, and it shows only inside the nonlinearity of the whole oscillator (see below).

Trim code settled in microseconds
---------------------------------

The first mirrors met the code law and the steps (1.105 to 1.116 % of Inom at every corner) but took 0.5 to 1.6 us to settle after a code change (block transient at tt, ss and ff). The master gate node carried about 25 pF from three 80 um by 16 um NMOS devices that had been sized for matching and low saturation voltage. The calibration discards only the cut period and one whole period after each code change (at least 260 ns), so a trial would have been counted on a current still moving by up to a tenth of a step.

Matching between the charge and the discharge current scales every period alike and is trimmed out, so the devices on the master node were made small. The second cut settles within the discarded period.

Oscillator held at its balance point
------------------------------------

The first transient benches stayed flat at every capacitor from 5 pF up. The operating point of a relaxation oscillator at full supply is its unstable balance (node at 0.396 V, the buffer at mid-rail), and a transient without noise never leaves it. A forced initial condition on the node then made the operating point fail to converge at some capacitors. Every transient bench now powers up from a 1 us supply ramp, as the chip does, and measures only after 2 us.

Period jittered with the default time-step control
--------------------------------------------------

With ngspice's default truncation-error control the period at 8 pF moved by 3 to 6 ns from one period to the next and sat 3 ns away from a run with a 2 ns maximum step (linearity bench, tt, 27 C). The time step grew over the slow ramps and stepped across the comparator's regeneration, so each reversal landed a little early or late. At typical the nonlinearity read 0.676 %, all of it numerical.

Every bench and the sign-off configuration now run with Gear integration, reltol=1e-4 and trtol=1. The period at 8 pF then repeats to within 0.04 ns and agrees with a run at a 0.25 ns maximum step, at a quarter of that run's time. The nonlinearity at typical fell to 0.161 % (same bench, same corner).

Reset code sat at the top of the plan's range
---------------------------------------------

The first mirrors gave 402.4 ns at code 32 (power bench, tt, 27 C), against about 385 ns in the plan. At 85 C with the cap_cmim at wcs and 1.08 V the reset code then gave 488 ns at ss, so calibration would have ended near code 52 and left less of the trim range for the cold end. The reference finger of the array's input was widened from 0.50 um to 0.52 um, about 4 % more Inom. Code 32 now gives 387.3 ns at typical and 469.4 ns at ss, 85 C, 1.08 V with the cap_cmim at wcs (same bench).

Coarse time step bent the last linearity point
----------------------------------------------

The linearity bench first let the maximum time step grow with the capacitor (a 400th of the expected period). At ff, 85 C, 1.32 V the 12 pF point then came out 3.6 ns short (927.9 ns against 931.2 ns at a fifth of the step), the last step of the sweep read 59.2 ns against about 62.5 ns for the others, and the nonlinearity read 0.486 % (sign-off simulation of the linearity bench at that corner). The bench now holds the maximum step at 0.5 ns for every point, and the same corner reads 0.173 %.

Time step collapsed beside the logic
------------------------------------

The calibration bench at ff, 85 C, 1.08 V with the cap_cmim at wcs stopped at 2.763 us with "Timestep too small" on a trim driver's input, as the node reached the lower threshold, and the same happened at ss, -20 C, 1.08 V at 2.957 us. The stop came with trtol=7 as well, so it was not the time-step control. A shunt of 1e12 Ohm on every node, slower logic drivers or slower input bridges each carried the ff run through, but the ss run still stopped with the shunt.

d_cosim delivers an output change at once when it lies within its output delay (1 ns by default) of the end of the analog step, and otherwise cuts the step back to the change. With a 2 ns maximum step an output change could lie up to 2 ns behind the end of a step, so the second path was open. The logic's outputs are now delayed 2.5 ns, longer than the maximum step, so no step is ever cut. All four calibration runs (tt, ss and ff corners and the ff crossing) then finish. The delay is far below the 10 ns clock period, and the trim code changes only between counted periods.

Replica cascode fingers off the drawing grid
--------------------------------------------

The replica's PMOS cascode (XPsref_c) was 10 um wide in three fingers. A finger of 3.333 um is no multiple of 10 nm and does not fit the drawing grid of the kit's PCells. The cascode is now 10.2 um in three fingers of 3.4 um, which is 0.252 um per unit against 0.25 um in the other array cascodes. Because the cascode sets no current, the oscillator hardly moved. Code 32 gives 387.29 ns and 69.38 uW against 387.35 ns and 69.38 uW before (sign-off simulation of the power bench at tt, 27 C), and start-up still takes 1.089 us (startup bench, same corner).

Calibration counted on a settling bias
--------------------------------------

With reset released at supply-good (1.0 us) and the bias current ramped with the supply, the first trial counted the reference period while the mirrors still settled. Code 32 read 404.3 ns over the first microsecond at tt, 27 C against 387.3 ns settled, and 487.4 ns against 469.4 ns at ss, 85 C, 1.08 V with the cap_cmim at wcs (calibration bench, schematic). A chip whose code lies near 32 could then keep bit 5 wrongly. The synchroniser also reset to 0, so an osc that was high at reset release gave a false first edge.

The logic now lets eight rising edges of osc pass after reset before the first trial, and its synchroniser resets high, so an edge is only seen after osc has been low. The calibration bench releases reset at 1.0 us and ramps the bias with the supply. The first whole period after release reads 415.2 ns at tt and 500.0 ns at ss, 85 C, 1.08 V (cap_cmim at wcs), and the fifth to eighth read 387.2 ns and 469.0 to 469.3 ns, within 0.05 % of the period that the first trial then counts (387.2 ns and 469.1 ns). Calibration then ends at 399.7 ns (code 29) after 17.57 us at tt and at 402.0 ns (code 47) after 18.35 us at the crossing, against 14.53 us and 14.64 us before (bench calibration at both, schematic).

Reference period followed the supply
------------------------------------

At code 32 the reference period rose with the supply by 15.5 ns/V at typical, 27.6 ns/V at ss, -20 C and 17.3 ns/V at ff, 85 C (supply bench, below). The switch that parks isnk while the node charges had its drain on vdd, so it held isnk one Vgs below vdd. At every reversal the 70 to 90 fF on isnk, mostly the drain of the sink cascode and the switch junctions, share charge with the node, and that charge followed the supply. It acts like an offset capacitance, which the ratio with the reference count does not remove.

isnk now parks on a level that does not follow vdd. The mirrors have one more output, ipark, a cascoded copy of the array reference (1.04 uA), which feeds a stack of two NMOS diodes in the steering block. A follower copies the lower diode onto a park node, and a short switch connects isnk to that node while the node charges. isnk then rests about one NMOS Vgs above ground at any supply, below the upper threshold at every corner. The charge it still shares is fixed, so calibration trims it out. The stack is two diodes high, which at ss, -20 C and 1.08 V still leaves the array cascode of ipark saturated. A copy of the lower diode draws 1 uA from the park node so that the follower stays on while the switch is open. With the park node floating, the power bench stopped at ff, 85 C, 1.32 V with a time step too small.

The supply bench runs the oscillator on the reference at 1.08, 1.2 and 1.32 V at the process and temperature of each corner and averages eight periods. The slope is taken between the two ends. Figures are from `signoff sim signoff/pewcap.toml supply --corner CORNER` on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 1.08 / 1.2 / 1.32 V
     - Before, slope
     - After, 1.08 / 1.2 / 1.32 V
     - After, slope
   * - tt, 27 C
     - 384.95 / 387.26 / 388.68 ns
     - 15.5 ns/V
     - 382.56 / 383.30 / 383.03 ns
     - 1.9 ns/V
   * - ss, -20 C, passives at wcs
     - 381.29 / 385.83 / 387.91 ns
     - 27.6 ns/V
     - 380.54 / 383.53 / 383.84 ns
     - 13.8 ns/V
   * - ff, 85 C, passives at bcs
     - 336.04 / 338.28 / 340.18 ns
     - 17.3 ns/V
     - 331.80 / 332.17 / 332.27 ns
     - 2.0 ns/V

At ss, -20 C almost all of what remains lies between 1.08 and 1.2 V, where the comparator tail and the mirror cascodes have the least headroom. It is not yet traced to a block.

Slots in the pSD of the steering's PMOS row
-------------------------------------------

The first drawing of the steering switches failed the kit's DRC with two pSD.b errors (0.31 um) inside the isrc well (`signoff run signoff/steering.toml --only drc,lvs,pex`). Each PMOS PCell draws its own pSD, 0.18 um beyond the active along the row and 0.3 um beyond it at the ends of the fingers. With XMD2, XMP1 and XMP2 placed 0.42 um apart, slots of 0.06 um remained between neighbours. A cover with a margin of 0.18 um all round still left slots at the ends of the fingers. One pSD rectangle now covers the whole row with the PCell's own margins, and the block passes DRC and LVS.

Well tie rail outside the generated buried layer
------------------------------------------------

The first drawing of the mirrors failed NBL.b at both ends of the well tie rail under the cascodes. The kit's deck derives an nBuLay region from every NWell shrunk by 1 um and joins it to the nBuLay that each ntap1 draws. The rail ran to within 0.3 um of its well's edge, so its own nBuLay stood out of the derived region and left a notch of 0.88 um against the derived region of the array below, where 1.5 um is the least. The rail now stops 1 um inside its well, and the sources that it feeds reach it on Metal1 as before.

Discharge wire beside the replica loop
--------------------------------------

On the first extracted mirrors the power bench gave 402.54 ns at code 32, against 390.45 ns with the schematic mirrors (sign-off simulation at tt, 27 C, both with the park feed and the extracted buffer). The isnk wire ran beside the sense and vbn wires from the sink cascode to the right edge and up the side, with 38.8 fF to sense and 21.1 fF to vbn. isnk steps at every reversal, and the coupled charge moved the replica loop's nodes, which then settle with the loop's time constant. With only those two capacitances moved to ground in the extracted netlist the period fell to 398.1 ns, and with no wiring capacitance at all to 390.5 ns (same bench, run by hand).

isnk now runs above the sense wire in the NMOS section and beside vdd on the side, which leaves 9.6 fF to sense and 4.4 fF to vbn. Code 32 now gives 397.32 ns on the extracted mirrors (same sign-off simulation). The remaining 6.9 ns come from the rest of the wiring capacitance and were not traced further.

Comparator window too wide when slow and hot
--------------------------------------------

With 30 mismatch samples the window read 224.5 to 257.5 mV at ss, 85 C, 1.08 V and 227 to 259 mV at ss, 85 C, 1.32 V, within 3 mV of the 260 mV limit, while ss, -20 C, 1.08 V read 180 to 212.5 mV (signoff sim of the hysteresis bench, schematic). No locked corner puts slow process and heat together. The window grows by about 23 % from -20 C to 85 C at ss, because the input pair runs near weak inversion from a fixed current, so the trip follows kT/q. The spread between samples came from the loads. Each diode load was one 0.15 um by 0.4 um finger in strong inversion, and its mismatch against the cross-coupled device sets the current ratio at the trip, which gave a sigma of 8.8 mV at typical.

In strong inversion the current mismatch of a load goes as 1/(L sqrt(I)) whatever its width, and a longer load slows the latch. The second cut therefore doubles the latch. It runs a 50 uA tail into two diode fingers and 14 cross-coupled fingers, each 0.15 um by 0.4 um, so the capacitance and the current of the latch nodes grow together and the delay does not grow. The input pair was shortened from 0.25 um to 0.2 um, so it carries the doubled current in 12 um (four 3 um fingers) rather than 16.2 um, with less drain capacitance on the latch nodes. With k cut from 8 to 7 the window comes down by about 5 %. The temperature coefficient barely changed, so the margin comes from the smaller sigma and the new centre.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - First cut, 30 samples
     - Second cut, 30 samples
   * - tt, 27 C, 1.2 V
     - 201 to 234.5 mV (sigma 8.8)
     - 193.5 to 217 mV (sigma 6.3)
   * - ss, -20 C, 1.08 V
     - 180 to 212.5 mV
     - 173.5 to 197 mV
   * - ff, 85 C, 1.32 V
     - 194 to 217.5 mV
     - 185 to 201 mV
   * - ss, 85 C, 1.08 V
     - 224.5 to 257.5 mV
     - 213.5 to 236.5 mV
   * - ss, 85 C, 1.32 V
     - 227 to 259 mV
     - 216 to 238.5 mV
   * - tt, 85 C, 1.2 V
     - 217 to 247 mV
     - 206.5 to 227.5 mV
   * - ff, -20 C, 1.08 V
     - 177 to 210.5 mV
     - 172.5 to 196.5 mV

Every figure in the table comes from signoff sim of the hysteresis bench on the schematic. Over 300 samples the second cut reads 164 mV at its narrowest (ff, -20 C, 1.08 V) and 240.5 mV at its widest (ss, 85 C, 1.32 V). The hysteresis_slow_hot row now holds the hot, slow case.

The delay bench ramps the node through each threshold at 0.1 to 1.5 V/us and times chg and chg_b from the static threshold. Its thresholds come from a second DC sweep in 10 uV steps, because the 0.5 mV steps of the hysteresis bench leave up to 5 ns of error at 0.1 V/us. The part of the delay that depends on the slope (0.1 V/us less 1.5 V/us) fell at every corner (signoff sim of the delay bench, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - First cut, rise / fall
     - Second cut, rise / fall
   * - tt, 27 C, 1.2 V
     - 5.21 / 4.18 ns
     - 4.64 / 3.72 ns
   * - ss, -20 C, 1.08 V
     - 4.98 / 2.70 ns
     - 4.32 / 2.30 ns
   * - ff, 85 C, 1.32 V
     - 6.21 / 5.85 ns
     - 5.50 / 5.35 ns

The price is 31 uW, from 69.4 uW to 100.3 uW at typical (power bench). The smaller window also shortens every period, so the span at ss, -20 C, 1.08 V with code 49 fell from 498.8 ns to 472.2 ns and the nonlinearity rose from 0.208 % to 0.233 % of span against the 0.25 % limit (linearity bench, code=49). At typical it moved from 0.168 % to 0.178 % (linearity bench). Code 49 was chosen by a calibration at 85 C with the wider window. The narrower window lowers the period at code 32 from 387.3 ns to 367.5 ns at typical (power bench), so a hot calibration should now hold a lower code, but the calibration bench has not been run again.

Hand runs on the extracted core took the schematic
--------------------------------------------------

`tools/run_bench.sh --extracted` copied the cells with the extracted blocks into the run folder and pointed the deck's own includes there, but the linearity, calibration, power, startup and supply benches reach the cells through benches/fixture.spice, which still read the project's cells/. Those runs were labelled extracted and simulated the schematic. The ff, 85 C, 1.08 V run of the linearity bench at code 63 (cap_cmim at wcs) read 0.254 % of span that way. The script now runs every deck in a copy of the tree whose cells/ holds the extracted blocks and whose other folders link to the project's own, so the fixture reads the extracted blocks too.

Time step collapsed in the calibration
--------------------------------------

With the drawn core extracted, the calibration bench stopped with "Timestep too small" at ff, 1.32 V, 85 C at 18.63 us, while the reference period was counted after cal_done (signoff sim of the calibration bench). On the schematic core it had stopped at ss, 1.08 V, -20 C with the cap_cmim at bcs at 4.91 us, at the first trial's code change, and on the extracted core at that crossing at 18.63 us. ngspice named no node. Lower-order Gear (maxord=2) stopped at the same time at ff. A shunt of 1e12 Ohm on every node (rshunt) carried the ff run to the end but not the ss crossing, and in a full signoff sim it stopped the tt run at 8.86 us and one tt mismatch sample at 4.39 us ("trouble with node code4", a driver input behind 1 kOhm), so it only moved the failures. A maximum step of 1 ns carried both failing runs to the end, with and without the shunt (the failing decks run by hand in a copy): 401.62 ns at code 12 at ff. The calibration bench now holds its maximum step at 1 ns, still under the logic's 2.5 ns output delay, at about twice the run time. The 1 ns step did not carry every run: at the crossing ff, 85 C, 1.08 V with the cap_cmim at wcs the bench still stops at 12.66 us (`tools/run_bench.sh --extracted calibration ff 1.08 85 wcs`), where the 2 ns step with the shunt had finished. The cause was not found then; the crossing finished once the bench's clock moved to the digital side ("The calibration bench lost two mismatch samples after the logic grew").

The first model missed the reference period by 1.8 %
-----------------------------------------------------

The first cut of the model took the comparator's delay to chg_b from benches/delay.sp, the currents at both thresholds, Cint, the reference capacitance and Ron, and nothing else. On the extracted core at tt it read 374.76 ns at the reference against 368.23 ns from the transistor oscillator (1.77 % long) and 937.74 ns at 12 pF against 930.88 ns (0.74 % long). The error was nearly the same in nanoseconds at both capacitors (6.5 and 6.9 ns), so it came from the reversals and not from a capacitance. With the node held by a source and ramped through each threshold, the charge that the source took differed from an ideal switch placed after the comparator's delay by about -30 fC at the upper threshold and +10 fC at the lower one, nearly independent of the slope. The discharge switch shares charge with isnk, and the switch edges put charge on the node. The model bench now measures that charge at four slopes and the model puts it on the node at every reversal. The same parameters then gave 368.14 ns and 931.11 ns (-0.03 % and +0.02 %).

A held node above the window failed at ss
-----------------------------------------

The model bench's ramps that discharge the held node started from a rest 50 mV above the upper threshold. At ss, -20 C, 1.08 V those transients stopped at once with "Transient solution failed" (signoff sim of the model bench), while the DC sweeps from the same level converged with gmin stepping. Every ramp now rests below the window, moves through it within 100 ns, so that the comparator takes the discharge state, and rests 300 ns before the measured ramp.

The model stopped at ss because Ron went negative
-------------------------------------------------

The model took Ron of the selected switch on a straight line through its values at the two thresholds, and extended that line outside the window. At ss, -20 C, 1.08 V (282 Ohm at 0.308 V, 639 Ohm at 0.491 V) the line falls below zero under 0.163 V, and the model starts with the node at 0 V, so the node ran away and osc never toggled (signoff sim of the model bench at ss ran until it was stopped). The model now holds every value that it interpolates in the node voltage at its value at the nearer threshold, and its period bench stops itself after 20 us of simulated time without the periods it needs. At tt and ff the periods moved by less than 0.05 ns.

Model benches ran out of memory side by side
--------------------------------------------

Four model benches at -20, 0, 50 and 85 C at tt, each with its four decks, ran side by side while the three corners ran too. The kernel killed two of the node decks (about 2.7 GB each) and the runs at 0 and 85 C gave no figure. ngspice keeps every plot of a control loop, and after a reset it saved every vector again. The model bench's decks and benches/delay.sp now save only the vectors that they measure, after every reset as well, and free each plot once measured; the decks then held under 60 MB each. At tt and -20 C the transistor oscillator with the 12 pF sensor stopped with "Timestep too small" at 7.34 us ("trouble with node code5", a static driver input), so the model bench now writes the model's parameters before it reads the transistor periods.

The calibration bench lost two mismatch samples after the logic grew
--------------------------------------------------------------------

With the calibration and the measurement logic together in the d_cosim model (pewcap_logic in place of pewcap_cal), the CI run of `signoff run signoff/pewcap.toml` lost two of the five mismatch samples of the calibration bench at tt on the extracted core. Sample 2 stopped with "Timestep too small" at 35.28 us ("trouble with node code5", a static driver input behind 1 kOhm), after it had printed cal_time_us 17.28, period_ns 399.77 and sensor_period_ns 1016.48. Sample 4 stopped at 8.08 us during the search, with no node named. Samples 1, 3 and 5 finished at 400.34, 399.41 and 399.64 ns, and the three corners finished too. The logic's outputs are the same as before during the search, so the new logic did not change what the analog side saw; the failures moved with the time-step sequence.

The sign-off decks of samples 2 and 4, run by hand in a copy, stopped the same way (sample 4 at 8.0779 us, "cause unrecorded"). Raising ngspice's iteration limit per time point to 100 (itl4) did not carry sample 4. The bench's clock was an analog pulse source with 100 ps edges fed to the logic through an input bridge, and each of its edges is a breakpoint where ngspice restarts at first order with a step a tenth of the distance to the next breakpoint: four forced restarts in every 10 ns period, 14,400 over the run. The clock is now a digital oscillator (d_osc at fclk) on the logic side, with no analog node. With it both failing samples finished (399.58 and 399.945 ns by hand), and each run took about 10 minutes instead of about 40. The bench then carried every run: at tt 402.40 ns at code 24, the five tt mismatch samples 399.2 to 400.1 ns at codes 20 to 27, ss 402.64 ns at code 24, ff 401.49 ns at code 12 (signoff sim of the calibration bench on the extracted core). The crossing at ff, 85 C, 1.08 V with the cap_cmim at wcs, where the bench had stopped at 12.66 us with the analog clock, now finishes too: code 27, 399.18 ns (`tools/run_bench.sh --extracted calibration ff 1.08 85 wcs`). The code at tt moved from 25 to 24. The two codes give 397.8 and 402.4 ns, 159.1 and 161.0 clock periods in four periods of osc, nearly equally far from 160, so a new phase of the clock against osc can tip the choice; both lie inside the limit.

The transistor oscillator stopped at 12 pF and -20 C
----------------------------------------------------

The model bench at tt and -20 C stops in its transistor oscillator with the 12 pF sensor (see "Model benches ran out of memory side by side" above). Its oscillator deck, written by the model bench's own generator with the tt models at -20 C and the extracted netlist of a sign-off calibration run, stopped by hand the same way: "Timestep too small" at 7.3436 us, "trouble with node code5", with the reference run before it (338.096 ns) and with the 12 pF run alone. The driver inputs hold static levels in this deck and it has no logic, so the digital clock of the calibration bench does not bear on it. Three changed copies of the 12 pF run each finished: 10 fF on each driver input 851.765 ns, a 1e12 Ohm shunt on every node 851.613 ns, and a 0.4 ns maximum step 851.839 ns (code 32, extracted core, outside CI). Each of them changes the time-step sequence, and none is shown to remove a cause; the shunt only moved the calibration bench's failures before. The model bench's deck is unchanged, so the drift record still has no transistor check at 12 pF and -20 C, and the row stays in signoff/pending.

The deck has since become one transient from a settled bias, and at -20 C it now finishes without a change (make model-runs): 327.24 ns at the reference and 824.58 ns at 12 pF. The 85 C run then stopped instead, at 3.62 us, at an upper trip: "Timestep too small", "trouble with node xdrive5.net1", the node between the two inverters of the driver that holds trim5 high. Four changed copies of that deck finished (by hand, extracted core): trtol=7, whose two reference averages then differed by 0.27 %; a 1e12 Ohm shunt on every node, 394.45 and 394.44 ns; a 0.9 ns maximum step, 394.43 and 394.46 ns; and a gmin of 1e-15, 394.40 and 394.41 ns. The shunt went into model/oscillator.sp, since it leaves the time-step control and the step as they were; 1 pA at 1 V is far below the node's 6 uA and the open selector path's 0.6 GOhm. With it the deck finishes at tt, ss and ff and at tt, -20 and 85 C, and its periods moved by at most 0.02 %. It is not shown to remove a cause.

The noise estimate counted two trips
------------------------------------

The noise bench added the comparator's input noise at the first and the last trip of the 16-period window. A threshold error at any trip moves the node's turning point, and so every later edge: by +2e over the node's slope at an upper trip and by -2e at a lower one. The bench now weights the input noise density by the window's response to all 33 trips, |sum of w_j exp(-j 2 pi f t_j)|^2 with weights 1, -2, 2, ..., -2, 1 half a period apart, sampled finely to 10 MHz and by its mean of 126 from 10 to 100 MHz. Noise much slower than a period cancels. On the extracted core the estimate rose from 2.34, 2.44 and 2.25 fF rms to 5.71, 5.55 and 5.95 fF at tt, ss and ff, of which the comparator gives 5.26, 5.03 and 5.55 fF (signoff sim of the noise bench). The 5 fF stretch target is missed at every corner and stands in signoff/pending.

The selector fault stopped the model bench at ff
------------------------------------------------

In the same CI run the planted fault swapped_select made model_reference fail at tt and ss (the model read 77.8 % and 97.3 % off the transistors), but at ff the transistor oscillator's reference run ended before its sixth rising edge, so the bench printed no figure there and the fault did not count as caught. With part of the 12 pF sensor on the node the reference period is far longer than the 400 ns that the deck's stop time allowed for. The oscillator deck of the model bench now runs 8 us past its settling time on both capacitors, room for five periods of up to 1.5 us. Run by hand on the netlists of that fault run, the faulty ff reference then reads 670.16 ns, and the healthy tt deck still reads 368.233 and 930.881 ns. The next CI run counted the fault as caught.

The bias settled with a 0.33 us time constant after power-up
-------------------------------------------------------------

The first period after the supply ramp came out 8 to 18.5 % long, and a 2 pF period was still 0.45 % long 2.7 us after power-up. The settling bench now prints the distance of each bias line from its final value at 2 and 3 us after the ramp starts, and the time constant between them (`tools/run_bench.sh --extracted settling` at each corner, extracted mirrors). At tt every line of the mirrors settles with the same time constant: pref 0.334 us (14.67 mV off at 2 us, 0.73 mV at 3 us), vbn 0.332 us, nsink_g 0.330 us and vbpd 0.337 us. At ss the time constant is 0.304 us, with pref 8.90 mV off at 2 us. On the schematic it is 0.297 us at tt.

pref leads. It is the gate line of every unit of the trim array, about 200 units of 0.5 by 6 um, several picofarads in all, and only the 1.04 uA reference diode (XPref, 16 units) drives it, first as a slew after the supply ramp and then with the diode's small transconductance. vbn and the sink gate are copies taken from pref, so they follow it. The comparator's icomp comes from the ibias mirror and is within 3 uV by 2 us.

A reference four times as strong removes the tail: XNref is widened to four 0.52/8 fingers (4.16 uA), XPref to 64 units and its cascode to 16 um, so that the unit current stays 65 nA. On the schematic pref is then within 0.1 uV of its final value 2 us after the ramp starts, against 6.3 mV before (settling bench, tt). The 48 new units are drawn as five rows of 0.5 um unit fingers beside the array, since a mismatch of the reference only scales the nominal current, which calibration trims. On the extracted mirrors every bias line is now within 1 uV by 3 us at tt, ss and ff, pref is 0.3 uV off at 2 us at tt, and isnk is within 0.1 % 0.56 us after the ramp ends, against 2.83 us before (settling bench). The first whole period after reset release reads 369.56 ns at tt, 0.53 % long, against 12.0 % before (signoff sim of the calibration bench, extracted core, no mismatch). The power at typical rose from 102.8 to 106.6 uW (signoff sim of the power bench), and the trim step error still holds at 0.226, 0.243 and 0.212 LSB at tt, ss and ff with 10 samples (mirrors sign-off).

Linearity was read before the bias settled
------------------------------------------

The linearity bench ran one transient from power-up for each of the 11 capacitances and averaged three periods from 2 us plus two estimated periods, so the small capacitances were read while the bias still moved (their periods are short, so their windows came earliest). The 2 pF period read 0.43 % long at ff, and the error lifted the low end towards the fitted line. The nonlinearity at ff read 0.229 % of span, and 0.125 % at ss.

The bench now runs one transient per corner. It powers up on 12 pF, waits 2.5 us (5 us before the reference below was strengthened), and then opens one of ten 1 pF plates every four periods, counted by XSPICE flip-flops on osc (benches/plate_steps.spice, ideal switches of 1 Ohm on the bench side). After each step it drops two periods, reads two, and prints how far the second read period lies from the first. The largest difference over the 11 points is printed as settle_change_pct. With the first comparator and a 5 us wait it read 0.021 % at ss and 0.003 % at the first point, and with the present core and a 2.5 us wait 0.034 % at ss, at the last point, and 0.005 % at the first. The differences change sign from point to point and do not shrink along the run, so they are the time step's jitter and not settling. Read settled with the first comparator, the nonlinearity at ss read 0.229 % of span over 572.9 ns and at the hot code (ss, code 49) 0.271 % over 474.0 ns (signoff sim of the linearity bench, extracted core). The old bench took 2330 CPU seconds at ff and the new one 1036 s.

Edge searches that started on an edge
-------------------------------------

The first runs of the one-transient linearity bench read half periods. Each plate step is clocked by a rising edge of osc, and the search for the next rising edge started at the step, on that very edge. ngspice's measure then returned crossings in both directions, falling ones included, and at ss with code 49 two crossings 0.4 ns apart. Each search for a falling edge now starts 10 ns after the rising edge before it, and each search for a rising edge 10 ns after the falling edge, and the bench finds every edge of a period.

The sign-off ran for two hours
------------------------------

At the last release CI took 87 minutes, and `signoff run signoff/pewcap.toml` alone took 87 minutes for its rows and 30 more for its two faults on an idle 8-core machine. The long runs were the model bench (44 minutes of wall time a corner, with its delay table, reversal table, node deck and transistor oscillator side by side), the linearity bench (34 to 39 minutes a corner, eleven transients from power-up), and the calibration bench (12.5 to 14.6 minutes a run, eight runs). The hysteresis bench ran 330 times: 150 in pewcap.toml, 90 in comparator.toml and 90 more for the fault equal_loads.

Each bench was measured again in CPU time, one run at one corner, and cut to what its figures need. No row, corner or sample was dropped.

.. list-table::
   :header-rows: 1
   :widths: 18 14 20 20 28

   * - Bench
     - Runs in CI
     - CPU seconds a run, before
     - After
     - Change
   * - model
     - 3, and 3 for the fault swapped_select
     - 4120 (ff)
     - 1292 (ff)
     - one transient for both transistor periods, from a settled bias; fine DC steps only within 2 mV of each trip; node currents at code 32 alone (all 64 codes for the records); the delay deck biased by the mirrors' icomp copy alone
   * - linearity
     - 4
     - 2330 (ff)
     - 1036 (ff)
     - one transient with plates opened by the oscillator's own edges
   * - calibration
     - 8
     - 811 (tt)
     - 586 (tt)
     - the run ends four periods after cal_done, once the calibrated period is read
   * - hysteresis
     - 330
     - 18.8 (ss)
     - 5.5 (ss)
     - a coarse sweep, then 0.25 mV steps across each trip from below the window; the comparator biased by the mirrors' icomp copy alone
   * - trim
     - 30
     - 62.9 (tt)
     - 3.3 (tt)
     - one DC sweep through the 64 codes
   * - startup
     - 3
     - 102.4 (tt)
     - 46.7 (tt)
     - the run stops at the third rising edge
   * - power
     - 1
     - 101.4 (tt)
     - 108.9 (tt)
     - read once two successive averages agree within 0.01 %
   * - noise
     - 3
     - 19.8 (tt)
     - 9.3 (tt)
     - window sweeps in 2 mV steps
   * - stability
     - 3
     - 2.5 (tt)
     - 2.0 (tt)
     - loop gain to 1 GHz at 20 points a decade

Every transistor of the extracted netlist costs time at every step of every transient. Two drawings were changed for that reason alone: the comparator's tail and its bias mirror are drawn in 10 um fingers (60 and 6 of them, from 120 and 12 of 5 um), which takes the extracted comparator from 203 to 131 transistors with the same window (180.25 mV, tail margin 60.0 mV at ss, nominal, signoff sim of the hysteresis bench). The 48 reference units added for the settling were also drawn once as three wide fingers, which took the extracted mirrors from 388 to 335 transistors, but a wide finger carries less current per micrometre than the 0.5 um unit (0.78, 0.84 and 0.75 times at tt, ss and ff, at the same bias), so the nominal current at code 32 moved by -4.5 % at ss and +6.1 % at ff against tt (DC operating points, extracted mirrors). A ratio that follows the corner is no mirror, so the reference keeps its 0.5 um units. The configurations run side by side (tools/signoff_all.sh).

Nonlinearity missed at the hot code once read settled
-----------------------------------------------------

Read settled on the extracted core, the nonlinearity was 0.229 % of span at ss, 0.260 % at ff and 0.271 % at ss with code 49, against the 0.25 % limit (signoff sim of the linearity bench). The residual is a concave bow, below the line at both ends. The model splits it into three parts of similar size (make budget, ff, first comparator): the ladder of the sensor's 1 kOhm series resistance against the pin and node capacitance, -0.76 ns, which the specification fixes; the charge that each reversal moves, -0.47 ns; and the comparator's delay against the node's slope, -0.63 ns. Only the last two belong to the design. Three attempts were made on the comparator's delay.

The first was the second cut of the comparator, made for its window (see "Comparator window too wide when slow and hot"). It doubled the latch current and cut the slope-dependent part of the delay (0.1 V/us less 1.5 V/us) by 9 to 15 % on the schematic, but its narrower window also shortened the span, and the hot-code row read 0.233 % against 0.208 % before (schematic, early readings).

The second was a sizing study on the schematic, with the latch wiring of the extracted comparator added as 12 fF on each latch node. The delay is the latch's slow passage through its fold, about 0.2 ns + 5.1 ns x (slope in V/us)^(-1/3) at ff, so it shrinks only as the latch capacitance and current to the 2/3 power. Twice the tail current cut the slope-dependent part (0.4 V/us less 1.3 V/us) by 14 % and three times by 17 %, each well past the power that the window's matching allows. Halving it took minimum-length loads, k = 4, a 6 um input pair and 26 uA more at once, which left the tail 60 mV below saturation at ss and widened the window's sigma from 6.8 to 22.5 mV at tt. Within the window rows and the tail margin, the best cut was 20 to 28 % at ff.

The third was that cut, drawn and signed off: the input pair's well on icomp instead of the tail node, the pair 16 um wide, k = 8 and the latch loads 0.2 um long. On the extracted core the slope-dependent delay (0.4 V/us less 1.3 V/us) fell from 2.19 / 2.28 ns to 1.78 / 1.85 ns at ff and from 1.83 / 1.29 ns to 1.55 / 0.94 ns at ss (rise / fall, the delay deck with slopes of 0.4 and 1.3 V/us). Read settled, the nonlinearity is now 0.220 % at tt, 0.232 % at ss, 0.225 % at ff and 0.267 % at ss with code 49 (signoff sim of the linearity bench, extracted core). The ff row now holds, and the hot-code row still misses by 0.017 %. It stays in signoff/pending with that figure. Cutting the delay further needs a preamplifier before the latch, or hysteresis made outside the latch, so that the latch's fold no longer sets the delay.

The pair's well on icomp also gives the tail its headroom. At the upper trip at ss, -20 C, 1.08 V the threshold-side device carries 7/8 of the 50 uA tail, and with its well on its source it needed a source-gate voltage that left the tail 93 mV against a saturation voltage of 96 mV. With the well on icomp its threshold falls by the forward bias of the well, at most about 0.25 V at ss, -20 C (10 fA of junction current) and 0.14 V at ss, 85 C (57 pA), and the tail keeps 55.6 to 66.0 mV above saturation over 30 samples at ss (comparator sign-off, extracted comparator).

The period followed the supply again once the pair's well moved
---------------------------------------------------------------

Read settled, the reference period at code 32 moved by 2.9, 14.8 and 3.6 ns/V at tt, ss and ff with the first comparator (supply bench, extracted core, 1.08 to 1.32 V), and the ss figure came from the tail leaving saturation at 1.08 V. With the pair's well on icomp the tail keeps its headroom, and the coefficient reads -12.8, -7.5 and -9.3 ns/V (signoff sim of the supply bench, extracted core; 361.44, 360.29 and 358.37 ns at tt). The well now sits one source-gate voltage below vdd while the pair's source sits one source-gate voltage above vthr, so the well's forward bias, and with it the pair's threshold, follows vdd. That is the likely cause, and no run has isolated it. At ss the coefficient fell by half, but at tt it is four times what it was. A well held at a level that does not follow vdd would remove it; that is not done yet, and the item stays in signoff/pending.

A DC sweep from above the window lost the comparator's state
-------------------------------------------------------------

With the re-sized comparator, the model bench stopped at ss, -20 C in two places (signoff sim of the model bench). Its window deck swept the whole core down from 0.7 V and never saw the current reverse at the lower threshold, and its delay deck walked the node down towards the lower threshold in 5 mV steps and saw the comparator flip at 364.7 mV against 309.7 mV in 0.5 mV steps. In both, ngspice's operating point inside or above the window settled in the other state of the latch. The delay deck now walks in 1 mV steps, and the model bench takes the window of its node decks from the delay deck's thresholds, so the window deck is gone.


The clean-clone CI run took 49 minutes and failed three runs
------------------------------------------------------------

.ci/run on a clean clone of the tree with every change above took 2927 s (48.8 minutes) on 8 cores, against 87 minutes at the last release, so it still misses its 30 minutes. The four block configurations ended in SIGNOFF PASS within 190 s. pewcap.toml took 2909 s: its rows ran with 8 runs at a time for about 38 minutes, and the fault swapped_select reran the model bench for 11 more. The hot-code linearity run started last among the rows, about 21 minutes in, and ran alone for its last 10 minutes, so the order of the runs costs as much as their length.

Three runs gave no figure. The calibration bench stopped with "Timestep too small" at tt at 18.9 us, after cal_done, and at ff at 6.95 us ("trouble with node code5", a driver input behind 1 kOhm). The bench no longer counts osc edges with stop conditions after cal_done but runs a fixed 2.2 us past it, and the tt run still stopped at 18.9 us that way, so the stop conditions were not the cause. Each driver input now carries 10 fF of wire, which carried the 12 pF transistor oscillator past the same kind of stop before (see "The transistor oscillator stopped at 12 pF and -20 C"); with it the calibration bench finished at tt (399.11 ns after 16.57 us) and at ff (403.23 ns at code 17 after 15.77 us) (signoff sim of the calibration bench, extracted core, no mismatch). The model bench at tt stopped because its two reference averages differed by 0.0119 %, more than the 0.01 % that it demanded, although the bias had settled well before; with a 0.5 ns step the reference edges alone move that much. The settle time of 2.5 us is chosen from the settling bench with margin, so the bench now prints the change and does not fail on it. With model_reference failing at tt without the fault too, signoff could not count the fault swapped_select as caught. The whole CI was not run again.

The driver feed stopped the model's oscillator at ff
----------------------------------------------------

The next CI run failed at ff in the model bench: its transistor oscillator stopped with "Timestep too small" at 1.65 us, "trouble with node code5", as the node first reached the lower threshold, so model_reference had no figure there and the fault swapped_select could not be counted. The 10 fF added to each driver input had carried the calibration bench past the same stop, and moved it here. Each input sits behind 1 kOhm with 10 fF, a node with a 10 ps time constant next to the buffer's input gate. Tying the inputs straight to their sources carried that oscillator deck past 3 us at ff (by hand; 100 fF in place of 10 fF did too) and the calibration bench at ff (403.2 ns, code 17), but the clean-clone CI run on 5047ea5 then stopped the linearity bench at ff with "Timestep too small" at 28.95 us. The 1 kOhm and 10 fF feed was put back. With it the model bench's oscillator deck, since shortened and run at a 1 ns step, read 0.0246 % and 0.0137 % at ff, the linearity bench 0.228 % of span at ff and the calibration bench 399.08 ns at tt (signoff sim of each bench, extracted core), but the clean-clone CI run on 635b38b then stopped the linearity run at ss at 13.18 us ("cause unrecorded") and the first calibration mismatch sample at tt at 6.67 us ("trouble with node code5"). The inputs are tied to their sources again, the feed with fewer stopped runs, and the ff linearity rows stand in signoff/pending. Each of these changes only moves the time-step sequence, and none is shown to remove a cause; no feed has yet carried every run.

The delay deck showed a second weakness on the way. It finds each trip by walking the node in DC steps, and at ss, -20 C, with the driver inputs tied to their sources and also with the driver cells left out, its walk down from above the window lost the latch state at 364.6 mV: ngspice's operating point failed to converge there, gmin and source stepping failed after it, and the walk went on in the other state, so the lower threshold read 364.7 mV against 309.7 mV and no falling edge was found. The walks now all start below the window, where the state is unique, reach the lower trip by way of the upper one, and step 0.5 mV, as the coarse sweeps do. With the driver feed restored the walk still lost the state at the same point, so each DC step may now take up to 500 Newton iterations (itl2) instead of 50; the thresholds then read 489.98 / 309.68 mV at ss (signoff sim of the delay bench, extracted comparator), as at tt and ff before (499.67 / 300.18 and 504.2 / 295.75 mV).

A fixed time step reads the periods short
-----------------------------------------

To cut the oscillator benches' time, the 12 and 11 pF periods of the linearity bench at tt were read under other time-step settings (the first two points of the bench's own deck, extracted core, by hand). ngspice's relative tolerance decides how closely the time step follows the trips; the benches use 1e-4 with a 0.5 ns maximum step.

.. list-table::
   :header-rows: 1

   * - Tolerance, maximum step
     - 12 pF period, ns
     - 11 pF period, ns
     - Difference, ns
     - CPU seconds
   * - 1e-4, 0.25 ns
     - 912.559
     - 850.730
     - 61.829
     - 564
   * - 1e-4, 0.5 ns (the benches)
     - 912.357
     - 850.590
     - 61.767
     - 318
   * - 1e-4, 1 ns
     - 912.298
     - 850.535
     - 61.763
     - 242
   * - 1e-4, 2 ns
     - 911.994
     - 850.480
     - 61.514
     - 195
   * - 1e-5, 0.25 ns
     - 912.753
     - 850.930
     - 61.823
     - 701
   * - 1e-5, 1 ns
     - 912.688
     - 850.870
     - 61.818
     - 304
   * - 1e-5, 2 ns
     - 912.717
     - 850.895
     - 61.822
     - 235
   * - 1e-5, 4 ns
     - 912.729
     - 850.915
     - 61.814
     - 202

At 1e-5 every step size agrees within 0.07 ns, and the benches' setting reads the periods 0.4 ns short and their difference 0.056 ns (0.09 %) short. The whole tt run at 1e-4 read 0.211 % of span with a 1 ns step against 0.220 % with 0.5 ns, so the setting moves the nonlinearity by about 0.01 % of span, and the direction at a finer setting has not been measured on a whole run. The larger steps were not taken: at ss with code 49, 1e-5 and a 4 ns step read one period of point 8 7.5 ns long and the next one short (settle_change_pct 2.36 %), and at ff with 1e-4 and a 4 ns step the model bench's reference read 332.8 and then 328.8 ns against 338.1 ns. A latch trip gives the step control nothing to see until it has begun, so a long step can pass it. The benches keep 1e-4 with a 0.5 ns step, and the nonlinearity figures carry that reading error of about 0.01 % of span.

The selector fault reran the whole model bench
----------------------------------------------

The fault swapped_select swaps the PMOS gates of the selector's two transmission gates, so the open path conducts through its PMOS and part of the other capacitor hangs on the node. The model takes the unselected capacitor as disconnected and could not see it, so the fault was caught only by the transistor oscillator's period, after the whole model bench had run at each of the three corners. The model bench now first measures each open path of the selector at 0.3 and 0.5 V (two operating points, model/selector.sp) and prints them as open_reference_mohm and open_sensor_mohm: 5400, 39000 and 640 MOhm at tt, ss and ff on the healthy selector, and 0.0105 MOhm with the gates swapped (tt, 0.5 V). Below 10 MOhm, where an open path would carry 0.17 % of the charge current across the node's 0.1 V swing, the model does not hold, and the bench stops before its long runs, so its comparison rows get no figure. The lower of the two, open_path_mohm, is held at 10 MOhm or more by a row of the project's own, model_open_path, and the fault is aimed at that row: with the fault applied the bench read 0.01878 MOhm at ss and stopped within seconds, and model_open_path failed on that figure (signoff sim of the model bench). A first version stopped with an error instead, and signoff did not count the fault, since a row without a figure does not go from pass to fail. The fault still moves a figure of the model, its open-path resistance, and costs seconds instead of three model runs.

CI inside 30 minutes
--------------------

Each bench that CI runs often was measured again in CPU time, one run at one corner by hand (`/usr/bin/time signoff sim signoff/pewcap.toml BENCH --corner tt_1p20V_27C`), and cut where its figure allowed. No row, corner or sample was dropped.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 16 30

   * - Bench
     - Runs in CI
     - CPU seconds a run, before
     - After
     - Change
   * - model
     - 3, and 3 for the fault swapped_select before
     - 917 (tt)
     - 598 (tt)
     - the reference read as two averages of two periods from 2.5 us and the switch at 5 us, the 12 pF period as two single periods, a 1 ns maximum step in the oscillator deck and 0.2 ns in the reversal deck; four decks at a time; the fault now stops the bench after its open-path check, in about 6 s
   * - linearity
     - 4
     - 1036 (ff)
     - about 950 (tt, 1904 s for the tt run and the tt run at code 49)
     - unchanged; the time-step study above found no cheaper setting that reads the periods as well
   * - calibration
     - 8
     - 586 (tt)
     - not measured again
     - the run ends 1.5 us after cal_done instead of 2.2 us, and reads the two periods after the first whole one
   * - hysteresis
     - 330
     - 4.42 (ss)
     - 2.19 (ss)
     - the seven driver cells, which drove nothing in this bench, are no longer instantiated

A 2 ns step in the calibration bench took 595 CPU seconds at tt against 586 s at 1 ns: that run spends its time in ngspice's iterations around the logic's events, 4.2 a time point against 2.4 in the linearity bench, and a clock generated inside the co-simulation instead of by d_osc did not change that (139,000 iterations over the run, by hand). Both were left out.

With every run cut, CPU time no longer sets the wall time alone: the runs that last longest must start first and keep their cores. signoff starts the runs of the specification's rows in their order and those of the project's own rows after them, so the hot-code linearity run came last. Each configuration now runs with 32 runs at a time (tools/signoff_all.sh), so that every long run starts within the first two minutes and the short runs fill the gaps, and each calibration run lowers its own scheduling priority (tools/yield_cpu.sh, niceness 5), so that the four linearity runs, the longest, do not run on alone after the rest.

The clean-clone .ci/run on revision 5047ea5 then took 1621 s (27.0 minutes) on 8 cores: the block configurations ended after 259 s and pewcap.toml after 1606 s, of which 1539 s for its rows and 66 s for its faults. It failed in three places. The linearity run at ff stopped with "Timestep too small" at 28.95 us, so the function and nonlinearity rows had no ff figure; the driver inputs had just been tied to their sources, and that deck had not been run at ff since, and the feed that followed stopped two other runs (see "The driver feed stopped the model's oscillator at ff"). A mismatch sample of the hysteresis bench read 147.5 mV at ss (see the next note). And signoff did not count the fault swapped_select, because a row that gets no figure does not go from pass to fail; the model bench now prints the open-path resistance as open_path_mohm, stops without error where it is below 10 MOhm, and a row of the project's own, model_open_path, holds it at 10 MOhm or more, so the fault fails that row on its figure.

The hysteresis window's spread reaches the limit at ss
-------------------------------------------------------

The same CI run read the window at ss, -20 C, 1.08 V as 147.5 mV in mismatch sample 21, against the 150 mV limit, in both pewcap.toml and comparator.toml. Over the 30 samples the window reads 179.9 mV with a standard deviation of 11.9 mV at ss, 198.9 and 12.5 mV at tt, and 206.7 and 11.8 mV at ff, so the limit lies 2.5 deviations below the mean at ss. The 30 draws of the runs before read 168.25 mV at least at ss. Those were other draws: the hysteresis bench then also instantiated the seven driver cells, whose devices took their mismatch draws before the comparator's, and with the unused cells gone every sample draws anew. The new draws stay in, and the rows and the fault equal_loads, which signoff counts only where the row passes without it, are in signoff/pending. The window at ss needs either a higher mean, with less than 11 mV to spare at ss and 85 C, 1.32 V (249.0 mV over 30 samples against 260 mV), or a smaller spread, which takes a larger latch and its delay with it; neither has been tried yet.

The clean-clone CI run on 635b38b, with every change above and the 1 kOhm and 10 fF driver feed, took 1648 s (27.5 minutes) on 8 cores: the block configurations ended after 262 s and pewcap.toml after 1634 s. Both faults of pewcap.toml were counted, swapped_select on model_open_path, and comparator.toml ended in SIGNOFF OPEN with its hysteresis row and its fault in signoff/pending. pewcap.toml failed on the two stopped runs named in "The driver feed stopped the model's oscillator at ff".

The inputs were then tied to their sources again, and the ff linearity rows were listed in signoff/pending with that run's stop. The clean-clone CI run on afca7a5 took 1748 s (29.1 minutes) on 8 cores and passed: the block configurations ended after 287 s, buffer, mirrors and steering in SIGNOFF PASS and comparator in SIGNOFF OPEN, and pewcap.toml after 1730 s in SIGNOFF OPEN, with its rows in 1677 s and both faults counted in 53 s. Its failures were the stopped linearity run at ff (28.95 us, as on 5047ea5), the hysteresis sample at ss and the hot-code row, all three on the pending list. The three runs took 27.0, 27.5 and 29.1 minutes for the same work, so the machine's speed moves the wall time by a few minutes and the margin to 30 minutes is small.

