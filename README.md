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
  clk, rst_n, osc, sense ──► pewcap_cal (SystemVerilog) ──► trim[5:0], sel_ref, cal_done
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, no extracted layout). The run that made it is named beside it: "bench" is `tools/run_bench.sh BENCH PROCESS VDD TEMP [CAP [RES [PARAMETER=VALUE]]]` at that corner, and "signoff sim" is `signoff sim signoff/pewcap.toml BENCH`, which adds the mismatch samples. CI reruns every row with `signoff run`. The crossings of the ranges, and the one result there that misses a limit, are in doc/design_review.rst. The corners are tt at 1.2 V and 27 C, ss at 1.08 V and -20 C with the passives at wcs, and ff at 1.32 V and 85 C with the passives at bcs.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Period rises at every step, 2 to 12 pF (function) | 1 = yes | 1 | 1 | 1 | bench linearity |
| Nonlinearity, 11 points, code 32 | at most 0.25 % of span | 0.168 % | 0.183 % | 0.173 % | bench linearity |
| Nonlinearity at the hot-calibrated code 49 (own row) | at most 0.25 % of span | | 0.208 % | | bench linearity, code=49 |
| Least voltage across the charge source / discharge sink | | 494 / 247 mV | 333 / 261 mV | 695 / 247 mV | bench linearity |
| Start-up, supply at 90 % to the third rising edge | at most 5 us | 1.09 us | 1.11 us | 0.94 us | bench startup |
| Reference period at code 32 (spread) | reported, 260 to 540 ns | 387.3 ns | 381.2 ns | 340.2 ns | bench calibration |
| Reference period after calibration | 392 to 408 ns | 399.7 ns | 398.5 ns | 400.2 ns | bench calibration |
| Code held after calibration | | 29 | 28 | 18 | bench calibration |
| Calibration time from reset release | at most 25 us | 14.53 us | 14.57 us | 13.69 us | bench calibration |
| Sensor period at 12 pF after calibration | | 1015.7 ns | 926.8 ns | 1108.2 ns | bench calibration |
| Reference period after calibration, 5 mismatch samples | 392 to 408 ns | 399.4 to 402.1 ns | | | signoff sim calibration |
| Hysteresis window, 30 mismatch samples | 150 to 260 mV | 201 to 234.5 mV | 180 to 212.5 mV | 194 to 217.5 mV | signoff sim hysteresis |
| Tail source-drain voltage at the upper trip, 30 samples | | 282 to 295 mV | 101 to 113 mV | 486 to 499 mV | signoff sim hysteresis |
| Supply power at code 32, logic excluded | at most 150 uW | 69.4 uW | | | bench power |
| Capacitance noise at 12 pF over 16 periods (estimate) | at most 5 fF rms (stretch) | 3.07 fF | | | bench noise |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. It weights the mirror current noise over 16 periods at 12 pF and adds the comparator's input noise.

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

The calibration logic, pewcap_cal, takes clk (100 MHz), rst_n (asynchronous, active low), osc and sense, and drives trim[5:0], sel_ref and cal_done. After reset the code is 32 and the reference is selected. For each bit from 5 down to 0 the logic sets the trial bit, drops the period that the change cut into and one more, and counts the clock over the next four periods. A count above 160 keeps the bit. The logic ends on whichever of the last kept and the last dropped trial lies nearer to 160, raises cal_done and holds the code. Once sense is high the sensor is selected.

## Using it

| Command | What it does |
|---|---|
| `make run` | whole circuit at typical: calibration, then a 12 pF sensor, printing untrimmed_ns, cal_time_us, period_ns and sensor_period_ns (about 8 minutes) |
| `make test` | builds the logic for d_cosim with Verilator, lints it, runs the unit tests of the linearity fit and runs `signoff run` on each configuration in signoff/ |
| `make crossings` | the shortest benches at the crossings of the ranges, outside CI |
| `tools/run_bench.sh linearity ss 1.08 -20 wcs wcs` | one bench at one corner |

The test command is `make test`, and CI (.ci/run) calls it.

You need ngspice 45 with its XSPICE code models and vlnggen, Verilator, Python 3, the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk) and `signoff`. Sign-off is judged by `signoff`, a tool that this project needs and does not contain. Only a last line of SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the items in signoff/pending are not met or not built yet, and CI prints that list.

## Status

The oscillator, its mirrors with the trim array, the comparator, the buffer, the steering switches, the selector and the reference capacitor are transistor-level schematics in cells/. The calibration logic is in rtl/ and runs with the transistors through d_cosim. Not built yet: the real-number model and its bench, the measurement logic, the logic's self-checking bench and reset test, the OpenROAD flow, the layout with its own rule script, the datasheet, and the model, layout and logic faults. Each is listed in signoff/pending with its reason, as is every row that is not met.

Design failures met so far, with their cause and fix, are kept in doc/notes.rst. The review of the plan, and what covers each of its findings, is in doc/design_review.rst.
