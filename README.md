# Pewcap

Pewcap is the capacitive-sensor front end of an IHP SG13G2 humidity and pressure sensor chip. It turns a 2 to 12 pF sensor into the period of a relaxation oscillator. A trimmed current charges and discharges the selected capacitor between the two thresholds of a hysteretic comparator, whose window comes from positive feedback inside its load and is sized for 200 mV at 27 C (the measured windows are in the results below). At start-up a SystemVerilog calibration trims the current by successive approximation until an on-chip 5 pF cap_cmim gives a period within 2 % of 400 ns.

## Block diagram

```
  ibias ──►┌──────────────┐ isrc  ┌──────────┐ node  ┌──────────┐
 trim[5:0]►│   mirrors    ├──────►│ steering ├───┬──►│ selector ├──► sensor pin ── Rs ── Cs   (bench)
           │ cascoded N/P │◄──────┤          │   │   │ two TGs  ├──► reference_cap 5 pF     Cpin (bench)
           │ 6-bit trim   │ isnk  └────▲─────┘   │   └────▲─────┘
           └──────┬───────┘     chg, chg_b       │   sel_ref
                  │ icomp              │         │
                  ▼                ┌───┴────┐    │
  vthr ──────►┌────────────┐  out  │ buffer ├────┼──────────────► osc
  node ──────►│ comparator ├──────►│        │    │
              └────────────┘       └────────┘    │
                                                 └─ comparator input
  clk, rst_n, osc, sense ──► pewcap_logic (SystemVerilog) ──► trim[5:0], sel_ref, cal_done, cal_error, cal_range, counts, valid
```

## Results

Unless a row says otherwise, every figure below comes from the core with its four drawn blocks (comparator, buffer, steering switches, mirrors) extracted from their layouts by `signoff`, with device sizes, junction areas and wiring capacitance but no wire resistance. The selector, the reference capacitor and the wires between the blocks are still schematic, with estimated loads. The run that made each figure is named beside it: "signoff sim" is `signoff sim signoff/pewcap.toml BENCH` at the three corners, which adds the mismatch samples of the bench's rows, and "block sign-off" is `signoff run signoff/BLOCK.toml`, which simulates the one extracted block in a schematic fixture. CI reruns every row with `signoff run`. The runs at the crossings of the ranges are in doc/design_review.rst. The corners are tt at 1.2 V and 27 C, ss at 1.08 V and -20 C with the passives at wcs, and ff at 1.32 V and 85 C with the passives at bcs.

"CI run" is the clean-clone run of .ci/run on revision 5047ea5, which took 1621 s (27.0 minutes) on 8 cores with an empty HOME: the block configurations ended after 259 s and pewcap.toml after 1606 s. It ended in SIGNOFF FAIL for pewcap.toml and comparator.toml: the linearity bench stopped at ff with "Timestep too small" at 28.95 us, one of 30 mismatch samples of the hysteresis bench read 147.5 mV at ss against the 150 mV limit, and signoff did not count the fault swapped_select, whose model run had stopped without a figure. doc/notes.rst ("CI inside 30 minutes" and the two notes after it) has the causes and what was changed after that run; the hysteresis miss stays in signoff/pending. The run on 635b38b, with the driver inputs fed through 1 kOhm and 10 fF again, took 1648 s (27.5 minutes), counted both faults of pewcap.toml, and stopped the linearity run at ss and a calibration sample instead; the inputs are tied to their sources again, and the ff linearity rows stand in signoff/pending until a feed carries every run. The run on afca7a5, the tree with those items in signoff/pending, took 1748 s (29.1 minutes) and passed: buffer, mirrors and steering ended in SIGNOFF PASS, and comparator and pewcap in SIGNOFF OPEN, every failure on the pending list, both faults of pewcap.toml counted. The figures in the table below are those of the run on 5047ea5 unless a row says otherwise; the benches that make them are the same in the later runs, apart from the driver feed named there. The run on da2bba8 took 1474 s (24.6 minutes) and passed with the same verdicts. The noise estimate and the model bench's transistor oscillator had changed before it (the estimate counts every trip, and the oscillator deck has a 1e12 Ohm shunt on every node), so the noise and model rows give its figures; each other row of pewcap.toml in the table read the same in it as in the run on 5047ea5.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Period rises at every step, 2 to 12 pF (function; ff in signoff/pending) | 1 = yes | 1 | 1 | 1 | CI run (ff: signoff sim linearity after the CI run, with the driver feed of 1 kOhm and 10 fF restored) |
| Nonlinearity, 11 points, code 32, read settled (ff in signoff/pending) | at most 0.25 % of span | 0.219 % | 0.232 % | 0.228 % | CI run (ff: signoff sim linearity after the CI run, with the driver feed of 1 kOhm and 10 fF restored) |
| Nonlinearity at the hot-calibrated code 49, read settled (own row; missed, in signoff/pending) | at most 0.25 % of span | | 0.262 % | | CI run |
| Largest difference between the two periods read after each plate step (settling and time-step jitter) | | 0.023 % | 0.019 % | 0.007 % | CI run (ff: signoff sim linearity after the CI run, with the driver feed of 1 kOhm and 10 fF restored) |
| Least voltage across the charge source / discharge sink | | 542 / 280 mV | 377 / 292 mV | 708 / 271 mV | CI run (ff: signoff sim linearity after the CI run, with the driver feed of 1 kOhm and 10 fF restored) |
| Start-up, supply at 90 % to the third rising edge | at most 5 us | 0.966 us | 0.962 us | 0.922 us | CI run |
| Reference period at code 32 (spread) | reported, 260 to 540 ns | 360.2 ns | 360.2 ns | 338.0 ns | CI run |
| First whole period after reset release, against the settled period at code 32 | | 362.18 ns (0.55 % long) | 360.68 ns (0.14 %) | 344.24 ns (1.83 %) | CI run |
| Reference period after calibration | 392 to 408 ns | 399.1 ns | 399.6 ns | 403.1 ns | CI run |
| Code held after calibration | | 23 | 23 | 17 | CI run |
| Calibration time from reset release | at most 25 us | 16.57 us | 16.66 us | 15.77 us | CI run |
| Reference period after calibration, 5 mismatch samples | 392 to 408 ns | 400.1 to 402.8 ns (codes 21 to 30) | | | CI run |
| Hysteresis window, 30 mismatch samples (one sample missed at ss; in signoff/pending) | 150 to 260 mV | 165.5 to 224.5 mV | 147.5 to 205.0 mV | 175.9 to 230.9 mV | CI run |
| Window at ss and 85 C, 1.08 V / 1.32 V, 30 samples (own row) | 150 to 260 mV | | 187.0 to 249.0 / 188.0 to 248.0 mV | | CI run |
| Tail's margin above its saturation voltage at the upper trip, 30 samples | | 192.3 to 202.8 mV | 54.8 to 66.6 mV (47.4 to 61.4 mV at ss, 85 C, 1.08 V) | 336.8 to 346.9 mV | CI run |
| Supply power at code 32, logic excluded | at most 150 uW | 107.0 uW | | | CI run |
| Capacitance noise at 12 pF over 16 periods (estimate) | at most 5 fF rms (stretch) | 5.71 fF (missed) | 5.55 fF (missed) | 5.95 fF (missed) | CI run on da2bba8 |
| Phase margin of the sink replica loop / unity-gain frequency | at least 60 degrees | 70.5 / 2.78 MHz | 68.8 / 3.14 MHz | 71.4 / 2.39 MHz | CI run |
| Reference period at code 32 against supply, 1.08 to 1.32 V, read settled (in signoff/pending) | | -12.8 ns/V | -7.5 ns/V | -9.3 ns/V | signoff sim supply |
| Comparator delay to chg_b, 0.1 V/us less 1.5 V/us, rising / falling node | | 5.42 / 3.90 ns | 4.67 / 2.60 ns | 5.22 / 4.81 ns | signoff sim model (its delay deck) |
| Model period against transistors at code 32, reference (model against extracted) | at most 1 % | 0.060 % (360.41 against 360.20 ns) | 0.566 % (362.20 against 360.16 ns) | 0.021 % (338.14 against 338.07 ns) | CI run on da2bba8 |
| Model period against transistors at code 32, 12 pF sensor (model against extracted) | at most 1 % | 0.004 % (912.22 against 912.19 ns) | 0.071 % (829.16 against 828.57 ns) | 0.017 % (942.65 against 942.48 ns) | CI run on da2bba8 |
| Lower resistance of the selector's two open paths at 0.3 and 0.5 V, which the model takes as open (own row) | at least 10 MOhm | 5418 MOhm | 38730 MOhm | 641.7 MOhm | CI run (signoff sim model, the row added after it) |
| Failed checks of the logic testbench with the model, of 103 / outputs unknown after reset (no corner) | 0 / 0 | 0 / 0 | | | signoff sim logic |
| Worst setup / hold slack of the logic at 100 MHz, slow and fast corners with a 5 % derate / route violations (no corner) | at least 0 ns / 0 | 1.659 / 0.127 ns / 0 | | | signoff sim flow |
| Comparator window, extracted comparator alone, 30 samples (one sample missed at ss; in signoff/pending) | 150 to 260 mV | 165.5 to 224.5 mV | 147.5 to 205.0 mV | 175.9 to 230.9 mV | CI run, block sign-off comparator |
| Tail's margin above its saturation voltage at the upper trip, extracted comparator alone, 30 samples | | 192.3 to 202.8 mV | 54.8 to 66.6 mV | 336.8 to 346.9 mV | CI run, block sign-off comparator |
| Trim step error, 10 samples | at most 0.5 LSB | 0.226 LSB | 0.243 LSB | 0.212 LSB | CI run, block sign-off mirrors |
| Skew of chg and chg_b | at most 50 ps | 11.9 ps | 13.3 ps | 9.4 ps | CI run, block sign-off buffer |
| Drop across the on discharge switch at 7.4 uA | at most 40 mV | 2.74 mV | 3.36 mV | 2.77 mV | CI run, block sign-off steering |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. It weights the mirror current noise over 16 periods at 12 pF and counts the comparator's input noise at every trip of the window, since each trip's threshold error moves all later edges. The stretch target of 5 fF is missed at every corner, mostly through the comparator's share of 5.0 to 5.6 fF.

The drawn blocks, from `make layout` (the pictures are written by `make plots`):

| Block | Size | Devices | Picture |
|---|---|---|---|
| comparator | 42.06 x 55.36 um | 38 | doc/plots/layout_comparator.png |
| buffer | 15.00 x 14.47 um | 14 | doc/plots/layout_buffer.png |
| steering | 17.24 x 11.67 um | 10 | doc/plots/layout_steering.png |
| mirrors | 179.16 x 98.56 um | 207 | doc/plots/layout_mirrors.png |

Each passes the kit's DRC and LVS in its block sign-off, and `make rules` measures the latch-up tie distance (LU.b) and the wide-metal spacing on each. The comparator's input pair (A B B A) and its latch loads (D C C D D C C D) lie in common centroid with dummies at the row ends; the mirrors interleave the trim array's unit fingers with the fixed part, with dummies at the row ends, and place the sink beside its replica in one orientation. Guard rings surround the comparator and the mirrors.

## Interface

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V analog supply and ground |
| ibias | input | 5 uA into the pin |
| vthr | input | 0.4 V threshold, high impedance |
| sensor | inout | sensor electrode |
| sel_ref | input | 1 selects the 5 pF reference, 0 the sensor |
| trim[5:0] | input | current code, I = (0.65 + 0.7 code/63) Inom |
| osc | output | full-swing output, high while the node discharges |

The logic, pewcap_logic, holds the calibration (pewcap_cal) and the measurement (pewcap_measure) behind one synchroniser of osc. After reset the code is 32 and the reference is selected. For each bit from 5 down to 0 the calibration sets the trial bit, drops the period that the change cut into and one more, and counts the clock over the next four periods. A count above 160 keeps the bit. The calibration ends on whichever of the last kept and the last dropped trial lies nearer to 160, raises cal_done and holds the code.

Once cal_done and sense are high, the measurement selects the sensor, drops the period cut by the change and one more, and counts the clock over 16 sensor periods. It then selects the reference, drops two periods likewise and counts four reference periods. Both counts are presented together with valid, and the cycle repeats while sense stays high. You form the ratio of the two counts to cancel the drift of the reference window. When sense falls, the reference is selected again.

| Port | Direction | Reset | Description |
|---|---|---|---|
| clk | input | | 100 MHz clock |
| rst_n | input | | asynchronous reset, active low |
| osc | input | | oscillator output, asynchronous, synchronised inside |
| sense | input | | measures the sensor once cal_done is high, synchronised inside |
| trim[5:0] | output | 32 | current code, held after calibration |
| sel_ref | output | 1 | 1 selects the reference, 0 the sensor |
| cal_done | output | 0 | calibration has ended, held until reset |
| cal_error | output | 0 | raised with cal_done when osc had no rising edge for 2048 cycles; the code is then 32 |
| cal_range | output | 0 | raised with cal_done when the search ended at code 0 or 63 at least 3 counts from 160 |
| sensor_count[15:0] | output | 0 | clock cycles over 16 sensor periods, saturating at 0xFFFF |
| reference_count[15:0] | output | 0 | clock cycles over four reference periods, saturating at 0xFFFF |
| valid | output | 0 | the counts hold a complete pair taken since sense rose |

valid rises on the clock edge that loads the first pair after sense rises. Every later pair replaces both counts on one edge, and valid stays high through it. valid falls within three cycles after sense falls, and the counts keep their last values. A window also ends when its count saturates, so a stopped osc ends each window with 0xFFFF after 65535 cycles (655 us) instead of holding the logic.

## Using it

| Command | What it does |
|---|---|
| `make run` | whole circuit at typical on the schematic: calibration, printing untrimmed_ns, cal_time_us, period_ns and the held code (about 3 minutes) |
| `make layout` | draws the comparator, buffer, steering switches and mirrors with layout/pewcap_layout.py into build/layout |
| `make rules` | measures the latch-up tie distance and the wide-metal spacing on each drawn block |
| `make plots` | writes the layout pictures in doc/plots |
| `make extracted` | extracts each drawn block with `signoff extract` into build/extracted |
| `make logic` | the self-checking logic testbench around the real-number model and the reset test, in Icarus Verilog, printing checks, failures and unknown_outputs (under a minute) |
| `make flow` | hardens pewcap_logic with the PDK's stock OpenROAD flow at the slow and fast corners and prints setup_slack_ns, hold_slack_ns and route_violations (about 3 minutes) |
| `signoff sim signoff/pewcap.toml model` | the model bench: block simulations for the model's parameters at code 32, the model and the transistor oscillator at the reference and at 12 pF, at each corner (about 10 CPU minutes a corner; it first checks that each open path of the selector measures at least 10 MOhm) |
| `make model-runs` | the model bench with all 64 codes at the three corners and at tt at -20 and 85 C, outside CI |
| `make records` | the model's long records in doc/records from those runs: linearity over 101 points at each corner, the drift from -20 to 85 C and calibration across the capture range |
| `make budget` | splits the model's 11-point bow at ss and ff into the series-resistance ladder, the reversal charge and the comparator delay, from the model bench's runs |
| `make datasheet-plots` | the datasheet's curves in doc/plots, from doc/records |
| `make test` | builds the logic for d_cosim with Verilator, lints it, runs the unit tests, draws the layout, measures its rules and runs `signoff run` on each configuration in signoff/ |
| `make crossings` | the shortest benches at the crossings of the ranges on the extracted core, outside CI |
| `tools/run_bench.sh [--extracted] linearity ss 1.08 -20 wcs wcs` | one bench at one corner, on the schematic or with the extracted blocks |
| `signoff run signoff/comparator.toml` | DRC, LVS, extraction and the block's own row for one drawn block (buffer, steering and mirrors alike) |

The test command is `make test`, and CI (.ci/run) calls it. Its last step, `make signoff`, runs every configuration at once through tools/signoff_all.sh, each with up to 32 runs at a time (JOBS), and prints each log whole; each calibration run lowers its own scheduling priority (tools/yield_cpu.sh), so that the linearity runs, the longest, end with the rest.

You need ngspice 45 with its XSPICE code models and vlnggen, Verilator, Icarus Verilog 13, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), KLayout, Python 3 with the klayout module (PYTHON_EXE names such a Python), the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk) and `signoff`. `make datasheet-plots` installs matplotlib from PyPI into a virtual environment under build/. Sign-off is judged by `signoff`, a tool that this project needs and does not contain. Only a last line of SIGNOFF PASS is signed off. The four drawn blocks each have their own configuration, and the whole oscillator with the model, the logic and the flow has signoff/pewcap.toml. signoff/pending lists what is not met, with its reason, and CI prints it. Its rows without a colon are results of runs outside CI.

## Status

The oscillator, its mirrors with the trim array, the comparator, the buffer, the steering switches, the selector and the reference capacitor are transistor-level schematics in cells/. The comparator, the buffer, the steering switches and the mirrors are drawn by one klayout.db script (layout/pewcap_layout.py) that places the kit's PCells, and every oscillator row is simulated with them extracted. The selector, the reference capacitor and the wires between the blocks are not drawn; they stay schematic with estimated loads. The logic (rtl/pewcap_logic.sv with the calibration and the measurement) runs with the transistors through d_cosim, with the real-number model in its testbench, and through OpenROAD (flow/). The model (model/pewcap_model.sv) takes its parameters from block simulations at each corner in its bench (model/model_bench.py). doc/datasheet.rst is the datasheet. What is not met is listed in signoff/pending with its reason.

Design failures met so far, with their cause and fix, are kept in doc/notes.rst. The review of the plan and of the first circuit, what covers each finding, and the crossing runs are in doc/design_review.rst.
