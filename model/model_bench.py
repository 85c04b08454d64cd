#!/usr/bin/env python3
"""Pewcap model bench"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("mirrors", "steering", "comparator", "buffer", "selector", "reference_cap")
SLOPES = ("0p1", "0p2", "0p4", "0p7", "1p0", "1p5")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"no such vector|failed!|^Undefined parameter|Unable to open|Transient op started", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LANES = 4

# The rows judge the model at code 32 alone. The records of every code come
# from `make model-runs`, which asks for all 64 codes.
CODES = range(64) if os.environ.get("MODEL_CODES") == "all" else (32,)


class BenchError(Exception):
    pass


def stdcell_netlist():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"no standard-cell netlist at {path}")
    return path


def flatten(path, seen=None):
    """Inline the project's includes, leaving the leaf blocks to the netlist."""
    seen = set() if seen is None else seen
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            name = found[1].strip("\"'")
            target = (path.parent / name) if not name.startswith("/") else Path(name)
            if target.stem in LEAVES and target.parent.name == "cells":
                continue
            if name == "sg13g2_stdcell.spice":
                target = stdcell_netlist()
            if target in seen:
                continue
            seen.add(target)
            if target.suffix == ".spice" and target.is_relative_to(ROOT):
                lines += flatten(target, seen)
            else:
                lines.append(f'.include "{target}"')
            continue
        if re.match(r"(?i)^\.(lib|end)\b", line) and not re.match(r"(?i)^\.ends", line):
            continue
        lines.append(line)
    return lines


def write_deck(folder, name, body, control, header, netlist):
    """A deck of the block or circuit, with the corner's models and cells."""
    text = [f"Pewcap model bench: {name}", f'.include "{netlist}"']
    text += body[1:] if body and not body[0].startswith(".") else body
    text += control
    text += [f'.include "{header}"', ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def run_spice(deck):
    """Run one deck in batch mode on one thread and return its output."""
    print(f"model bench: simulating {deck.name}", flush=True)
    log, errors = deck.with_suffix(".log"), deck.with_suffix(".err")

    # Keep stderr apart, so that its notes never split a printed line
    with open(log, "w") as output, open(errors, "w") as error_output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                              stderr=error_output, env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    found = ERROR.search(text) or ERROR.search(errors.read_text(errors="replace"))
    if done.returncode != 0 or found:
        cause = found[0] if found else f"exit {done.returncode}"
        raise BenchError(f"ngspice stopped on {deck.name} ({cause.strip()}); see {log} and {errors}")
    return text


def figure(text, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})", text)
    if not found:
        raise BenchError(f"no figure {name} in the output")
    return float(found[-1])


# Node transients: the node rests 10 ns, moves within 20 ns to a level and
# rests there, moves within 20 ns to the ramp's start and rests again. After
# a move into the window the comparator needs about 100 ns to recover, and a
# ramp that starts 100 ns before its threshold reads the delay at 0.1 V/us
# within 0.05 ns of one that starts 80 mV before it after a 300 ns rest. The
# capacitance ramps took the same charge at 0.1 and 0.5 ns steps. The
# reversals take a 0.2 ns step: against 0.1 ns it moved the reversal charges
# by up to 0.45 fC and the model's reference period by 0.03 % at tt on the
# extracted core, far inside the model's 1 % rows.
FLIP_REST = 20e-9
MOVE_REST = 100e-9
RAMP_LEAD = 100e-9
CAPACITANCE_STEP = 0.5e-9
REVERSAL_STEP = 0.2e-9
REVERSAL_SLOPES = (0.25e6, 0.5e6, 1e6, 2e6)


def ramp_start(level_rest, start_rest):
    """When the ramp starts, as the node deck's source places it."""
    return 30e-9 + level_rest + 20e-9 + start_rest


def ramp_lines(hold, level, start, finish, slope, level_rest, start_rest):
    return [f"alterparam hold = {hold:.6f}", f"alterparam level = {level:.6f}", f"alterparam start = {start:.6f}",
            f"alterparam finish = {finish:.6f}", f"alterparam slope = {slope:g}",
            f"alterparam level_rest = {level_rest:.4e}", f"alterparam start_rest = {start_rest:.4e}", "reset"]


def node_control(upper, lower):
    """DC sweeps of every code each way, then ramps of the window for the capacitance."""
    below, above = lower - 0.05, upper + 0.05
    inner_lower, inner_upper = lower + 0.01, upper - 0.01
    control = [".control", "set num_threads=1",
               "", "* Take each code's currents 10 mV inside each threshold, charging and discharging.",
               "* Each sweep starts outside the window and steps exactly onto both points.",
               "save i(vnode)"]
    step = (inner_upper - inner_lower) / 4
    for code in CODES:
        control += [f"alter vcode{bit} dc = {'$&supply' if code >> bit & 1 else '0'}" for bit in range(6)]
        for side, start, stop, sign in (("charge", inner_lower - 2 * step, inner_upper + step / 2, 1),
                                        ("discharge", inner_upper + 2 * step, inner_lower - step / 2, -1)):
            control += [f"dc vnode {start:.6f} {stop:.6f} {sign * step:.6f}",
                        "let first = i(vnode)[2]", "let second = i(vnode)[6]",
                        f'echo "{side} {code} $&first $&second"', "destroy all"]
    control += ["",
               "* Ramp the node through the window at two slopes, each way, on each capacitor",
               "alterparam code = 32"]
    for selected in (0, 1):
        for direction in ("charge", "discharge"):
            for slope in (1e6, 2e6):
                if direction == "charge":
                    levels = (below, below, below, upper - 4e-3, slope, 10e-9, 10e-9)
                    edge, start_volt, end_volt = "rise", inner_lower, inner_upper
                else:
                    levels = (below, above, above, lower + 4e-3, slope, FLIP_REST, MOVE_REST)
                    edge, start_volt, end_volt = "fall", inner_upper, inner_lower
                begin = ramp_start(levels[5], levels[6])
                stop = begin + abs(levels[3] - levels[2]) / slope + 20e-9
                control += [f"alterparam use_reference = {selected}", *ramp_lines(*levels),
                            "save v(xdut.node) i(vnode)", f"tran {CAPACITANCE_STEP:.4e} {stop:.4e} 0 {CAPACITANCE_STEP:.4e}",
                            f"meas tran start when v(xdut.node)={start_volt:.6f} {edge}=1 td={begin:.4e}",
                            f"meas tran end when v(xdut.node)={end_volt:.6f} {edge}=1 td={begin:.4e}",
                            "meas tran charge integ i(vnode) from=$&start to=$&end",
                            f'echo "ramp {selected} {direction} {slope:g} $&charge"', "destroy all"]
    return control + [".endc"]


def reversal_ramps(upper, lower):
    """Each reversal ramp: its direction, slope, source levels and start."""
    below, above = lower - 0.05, upper + 0.05
    ramps = []
    for slope in REVERSAL_SLOPES:
        ramps.append(("rise", slope, (below, below, upper - slope * RAMP_LEAD, upper + 0.03, slope,
                                      10e-9, MOVE_REST)))
        ramps.append(("fall", slope, (below, above, lower + slope * RAMP_LEAD, lower - 0.03, slope,
                                      FLIP_REST, MOVE_REST)))
    return ramps


def reversal_control(upper, lower):
    """Ramps 30 mV through each threshold, written out for the reversal charge."""
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "alterparam code = 32", "alterparam use_reference = 0"]
    for direction, slope, levels in reversal_ramps(upper, lower):
        stop = ramp_start(levels[5], levels[6]) + RAMP_LEAD + 115e-9
        control += [*ramp_lines(*levels), "save v(xdut.node) i(vnode)",
                    f"tran {REVERSAL_STEP:.4e} {stop:.4e} 0 {REVERSAL_STEP:.4e}",
                    f"wrdata reversal_{direction}_{slope / 1e6:g}.txt v(xdut.node) i(vnode)", "destroy all"]
    return control + [".endc"]


def between(points, value):
    """Linear interpolation in a table of (x, y), held at its ends."""
    if value <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if value <= x1:
            return y0 + (y1 - y0) * (value - x0) / (x1 - x0)
    return points[-1][1]


def reversal_charge(path, direction, slope, after, parameters):
    """Charge that a reversal moves beyond an ideal switch after the comparator's delay.

    The source takes i = I(v) - Cint dv/dt. Ideally I is the charge current up
    to the crossing plus the delay of benches/delay.sp and the discharge
    current after it (or the reverse), so what the source took beyond that is
    the charge of the reversal itself: switch edges and charge sharing.
    """
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) == 3:
            rows.append(tuple(float(field) for field in fields))
    if len(rows) < 100:
        raise BenchError(f"no waveform in {path}")
    upper, lower = parameters["upper_volt"], parameters["lower_volt"]
    threshold = upper if direction == "rise" else lower
    crossed = None
    for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:]):
        if (v0 - threshold) * (v1 - threshold) <= 0 and v1 != v0 and t0 > after:
            crossed = t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)
            break
    if crossed is None:
        raise BenchError(f"the node never crossed {threshold:.4f} V in {path}")
    table = [(point, rise if direction == "rise" else fall) for point, rise, fall in parameters["delay"]]
    switched = crossed + between(table, slope / 1e6) * 1e-9
    start, end = crossed - 30e-9, crossed + 100e-9
    if rows[-1][0] < end:
        raise BenchError(f"the ramp in {path} ends before the reversal has settled")

    def current(volt, charging):
        side = "charge_amp" if charging else "discharge_amp"
        low, high = parameters[side][32]
        value = low + (high - low) * (volt - lower) / (upper - lower)
        return value if charging else -value

    taken = ideal = 0.0
    first = last = None
    for (t0, v0, i0), (t1, v1, i1) in zip(rows, rows[1:]):
        if t0 < start or t1 > end:
            continue
        first = v0 if first is None else first
        last = v1
        middle = (t0 + t1) / 2
        charging = (middle < switched) == (direction == "rise")
        taken += (i0 + i1) / 2 * (t1 - t0)
        ideal += current((v0 + v1) / 2, charging) * (t1 - t0)
    ideal -= parameters["internal_farad"] * (last - first)
    return taken - ideal


# The model takes the unselected capacitor as disconnected. The node swings
# about 0.1 V around the level at which that capacitor rests, so an open path
# of 10 MOhm would carry 10 nA, 0.17 % of the 6 uA charge current.
OPEN_PATH_OHM = 10e6
ISOLATION_LEVELS = (0.3, 0.5)


def isolation_control():
    """Resistance of each open path at the nominal thresholds, before any transient."""
    control = [".control", "set num_threads=1"]
    for level in ISOLATION_LEVELS:
        control += [f"alterparam level = {level}", "reset", "op",
                    "let open_reference = 0.01 / i(vfar_refcap_off)",
                    "let open_sensor = 0.01 / i(vfar_sensor_off)",
                    f'echo "open {level} $&open_reference $&open_sensor"']
    return control + [".endc"]


def check_isolation(folder, header, netlist):
    """Each open path's resistance, and whether the model's assumption holds."""
    text = run_spice(write_deck(folder, "isolation", flatten(ROOT / "model/selector.sp"),
                                isolation_control(), header, netlist))
    found = re.findall(rf"(?m)^open ({NUMBER}) ({NUMBER}) ({NUMBER})", text)
    if len(found) != len(ISOLATION_LEVELS):
        raise BenchError("the isolation deck printed no open-path resistance")
    reference = min(float(row[1]) for row in found)
    sensor = min(float(row[2]) for row in found)
    print(f"open_reference_mohm = {reference / 1e6:.4g}")
    print(f"open_sensor_mohm = {sensor / 1e6:.4g}")
    print(f"open_path_mohm = {min(reference, sensor) / 1e6:.4g}", flush=True)
    return min(reference, sensor) >= OPEN_PATH_OHM


def selector_control(upper, lower):
    control = [".control", "set num_threads=1"]
    for side, level in (("lower", lower), ("upper", upper)):
        control += [f"alterparam level = {level:.6f}", "reset", "op",
                    "let ron_reference = 0.01 / i(vfar_reference)",
                    "let ron_sensor = 0.01 / i(vfar_sensor)",
                    f'echo "ron {side} $&ron_reference $&ron_sensor"']
    return control + [".endc"]


def characterise(pool, folder, header, netlist):
    """Block simulations that set the model's parameters."""
    parameters = {}

    # Take the thresholds and the delay against slope from the comparator with
    # its load first, since the node decks sweep and ramp around those
    # thresholds. A DC sweep of the whole core down from above the window
    # lost the comparator's state at ss, -20 C with the pair's well on icomp.
    delay = pool.submit(run_spice, write_deck(folder, "delay", flatten(ROOT / "benches/delay.sp"), [],
                                              header, netlist)).result()
    upper, lower = figure(delay, "upper_mv") / 1000, figure(delay, "lower_mv") / 1000

    # Node currents and capacitance, reversals, and selector resistance
    node_job = pool.submit(run_spice, write_deck(folder, "node", flatten(ROOT / "model/node.sp"),
                                                 node_control(upper, lower), header, netlist))
    reversal_job = pool.submit(run_spice, write_deck(folder, "reversal", flatten(ROOT / "model/node.sp"),
                                                     reversal_control(upper, lower), header, netlist))
    selector_job = pool.submit(run_spice, write_deck(folder, "selector", flatten(ROOT / "model/selector.sp"),
                                                     selector_control(upper, lower), header, netlist))
    node, selector = node_job.result(), selector_job.result()
    reversal_job.result()

    parameters["upper_volt"] = figure(delay, "upper_mv") / 1000
    parameters["lower_volt"] = figure(delay, "lower_mv") / 1000
    parameters["delay"] = [(float(label.replace("p", ".")), figure(delay, f"delay_rise_b_ns_{label}"),
                            figure(delay, f"delay_fall_b_ns_{label}")) for label in SLOPES]

    ron = {side: (float(reference), float(sensor))
           for side, reference, sensor in re.findall(rf"(?m)^ron (\w+) ({NUMBER}) ({NUMBER})", selector)}
    if set(ron) != {"lower", "upper"}:
        raise BenchError("the selector deck printed no resistance")
    parameters["ron_reference"] = (ron["lower"][0], ron["upper"][0])
    parameters["ron_sensor"] = (ron["lower"][1], ron["upper"][1])

    # Charge at the lower then the upper point, discharge from the upper down
    found = {side: {int(code): (float(first), float(second)) for code, first, second in
                    re.findall(rf"(?m)^{side} (\d+) ({NUMBER}) ({NUMBER})", node)} for side in ("charge", "discharge")}
    if any(sorted(found[side]) != list(CODES) for side in found):
        raise BenchError("the node deck printed no current for some code")
    currents = [(str(code), *found["charge"][code], found["discharge"][code][1], found["discharge"][code][0])
                for code in CODES]

    # A point inside the window that lost its steering state shows as a sign
    for row in currents:
        if not (float(row[1]) > 0 and float(row[2]) > 0 and float(row[3]) < 0 and float(row[4]) < 0):
            raise BenchError(f"the node sweep lost the steering state at code {row[0]}")

    # Extend the currents from 10 mV inside the window to the thresholds
    def at_thresholds(inner_low, inner_high):
        slope = (inner_high - inner_low) / ((upper - 0.01) - (lower + 0.01))
        return (inner_low + slope * (parameters["lower_volt"] - lower - 0.01),
                inner_high + slope * (parameters["upper_volt"] - upper + 0.01))

    parameters["charge_amp"] = {int(row[0]): at_thresholds(float(row[1]), float(row[2])) for row in currents}
    parameters["discharge_amp"] = {int(row[0]): at_thresholds(-float(row[3]), -float(row[4])) for row in currents}

    # Each ramp's charge is I window / slope - C window, so two slopes give C
    ramps = {(int(selected), direction, float(slope)): float(charge)
             for selected, direction, slope, charge in
             re.findall(rf"(?m)^ramp (\d) (\w+) ({NUMBER}) ({NUMBER})", node)}
    if len(ramps) != 8:
        raise BenchError("the node deck printed fewer than eight ramps")
    window = (upper - 0.01) - (lower + 0.01)
    capacitance = {}
    for selected in (0, 1):
        for direction, sign in (("charge", 1), ("discharge", -1)):
            slow, fast = ramps[(selected, direction, 1e6)], ramps[(selected, direction, 2e6)]
            current = (slow - fast) / (window * (1 / 1e6 - 1 / 2e6))
            capacitance[(selected, direction)] = (current * window / 1e6 - slow) / window * sign
    internal = [capacitance[(0, "charge")], capacitance[(0, "discharge")]]
    total = [capacitance[(1, "charge")], capacitance[(1, "discharge")]]
    parameters["internal_farad"] = sum(internal) / 2
    parameters["reference_farad"] = sum(total) / 2 - parameters["internal_farad"]

    # Charge of each reversal beyond the comparator's delay, against slope
    charges = {(direction, slope): reversal_charge(folder / f"reversal_{direction}_{slope / 1e6:g}.txt", direction,
                                                   slope, ramp_start(levels[5], levels[6]), parameters)
               for direction, slope, levels in reversal_ramps(upper, lower)}
    parameters["reversal"] = [(slope / 1e6, charges[("rise", slope)], charges[("fall", slope)])
                              for slope in REVERSAL_SLOPES]
    return parameters


def write_parameters(path, parameters):
    lines = [f"upper_volt {parameters['upper_volt']:.6e}", f"lower_volt {parameters['lower_volt']:.6e}",
             f"internal_farad {parameters['internal_farad']:.6e}",
             f"reference_farad {parameters['reference_farad']:.6e}"]
    for side in (0, 1):
        lines.append(f"ron_reference {side} {parameters['ron_reference'][side]:.6e}")
        lines.append(f"ron_sensor {side} {parameters['ron_sensor'][side]:.6e}")
    for code in CODES:
        for side in (0, 1):
            lines.append(f"charge_amp {code} {side} {parameters['charge_amp'][code][side]:.6e}")
            lines.append(f"discharge_amp {code} {side} {parameters['discharge_amp'][code][side]:.6e}")
    lines += [f"delay {slope:g} {rise:.6e} {fall:.6e}" for slope, rise, fall in parameters["delay"]]
    lines += [f"reversal {slope:g} {rise:.6e} {fall:.6e}" for slope, rise, fall in parameters["reversal"]]
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def model_period(folder, parameters_file, sensor, extra=()):
    """The model's period at code 32, on the reference or a sensor."""
    binary = folder / "model.vvp"
    if not binary.exists():
        print("model bench: compiling the model", flush=True)
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/pewcap_model.sv"),
                        str(ROOT / "model/model_tb.sv")], check=True)
    arguments = ["vvp", "-n", str(binary), f"+parameters={parameters_file}", *extra]
    if sensor is not None:
        arguments += ["+sensor", f"+sensor_pf={sensor}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0 or "Error" in done.stdout:
        raise BenchError(f"the model stopped: {done.stdout.strip()[-300:]}")
    return figure(done.stdout, "period_ns")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args()
    if not (options.folder and options.header and options.netlist):
        raise BenchError("give the run folder, the corner's header and the netlist (or run under signoff)")
    folder = Path(options.folder).resolve()
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")

    # The model's first assumption, an open path for the unselected capacitor,
    # takes two operating points, so it is checked before the long runs. Where
    # it fails, the comparison with the transistors means nothing and is not
    # run: the bench prints no model figure, so its rows fail as unmeasured,
    # and the open path's own row fails on its figure.
    if not check_isolation(folder, header, netlist):
        print(f"model bench: an open selector path measures below {OPEN_PATH_OHM / 1e6:g} MOhm, "
              "so the model does not hold and is not compared with the transistors", flush=True)
        return

    # Transistor periods and block parameters, LANES decks at a time: the
    # transistor oscillator beside the delay deck, then beside the node,
    # reversal and selector decks, so that a run takes about as long as its
    # oscillator deck. The parameters are written first, so that the records
    # can use them even where the transistor oscillator fails.
    with ThreadPoolExecutor(LANES) as pool:
        oscillator_job = pool.submit(run_spice, write_deck(folder, "oscillator", flatten(ROOT / "model/oscillator.sp"),
                                                           [], header, netlist))
        parameters = characterise(pool, folder, header, netlist)
        parameters_file = folder / "model_parameters.txt"
        write_parameters(parameters_file, parameters)
        print(f"model bench: parameters in {parameters_file}", flush=True)
        oscillator = oscillator_job.result()
    periods, settled = {}, {}
    for name in ("reference", "sensor"):
        found = re.findall(rf"(?m)^{name} ({NUMBER}) ({NUMBER})", oscillator)
        if len(found) != 1:
            raise BenchError(f"the oscillator deck printed no {name} period")
        first, last = float(found[0][0]), float(found[0][1])
        periods[name], settled[name] = last, abs(last / first - 1) * 100

    reference = model_period(folder, parameters_file, None)
    sensor = model_period(folder, parameters_file, 12)

    # Figures of the blocks, the model and the transistors
    print(f"upper_threshold_mv = {parameters['upper_volt'] * 1000:.2f}")
    print(f"lower_threshold_mv = {parameters['lower_volt'] * 1000:.2f}")
    for slope, rise, fall in parameters["delay"]:
        label = f"{slope:.1f}".replace(".", "p")
        print(f"delay_rise_b_ns_{label} = {rise:.4f}")
        print(f"delay_fall_b_ns_{label} = {fall:.4f}")
    for slope, rise, fall in parameters["reversal"]:
        label = f"{slope:g}".replace(".", "p")
        print(f"reversal_rise_fc_{label} = {rise * 1e15:.3f}")
        print(f"reversal_fall_fc_{label} = {fall * 1e15:.3f}")
    print(f"internal_ff = {parameters['internal_farad'] * 1e15:.1f}")
    print(f"reference_pf = {parameters['reference_farad'] * 1e12:.4f}")
    print(f"charge_code32_ua = {sum(parameters['charge_amp'][32]) / 2 * 1e6:.4f}")
    print(f"discharge_code32_ua = {sum(parameters['discharge_amp'][32]) / 2 * 1e6:.4f}")
    print(f"ron_reference_ohm = {max(parameters['ron_reference']):.1f}")
    print(f"ron_sensor_ohm = {max(parameters['ron_sensor']):.1f}")
    print(f"model_reference_ns = {reference:.3f}")
    print(f"transistor_reference_ns = {periods['reference']:.3f}")
    print(f"settle_reference_pct = {settled['reference']:.4f}")
    print(f"model_12p_ns = {sensor:.3f}")
    print(f"transistor_12p_ns = {periods['sensor']:.3f}")
    print(f"settle_12p_pct = {settled['sensor']:.4f}")
    print(f"error_reference_pct = {abs(reference / periods['reference'] - 1) * 100:.4f}")
    print(f"error_12p_pct = {abs(sensor / periods['sensor'] - 1) * 100:.4f}")



if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"Error: {error}")
        sys.exit(1)
