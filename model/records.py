#!/usr/bin/env python3
"""Pewcap model records"""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records"
RECORDS = ROOT / "doc" / "records"
RTL = [ROOT / "rtl" / name for name in ("pewcap_cal.sv", "pewcap_measure.sv", "pewcap_logic.sv")]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LABEL = re.compile(r"^[A-Za-z0-9_.+-]+$")
WORKERS = 2

LINEARITY_CODE = 32
LINEARITY_POINTS = 101
LINEARITY_LIMIT_PCT = 0.25
SENSOR_LOW_PF, SENSOR_HIGH_PF = 2.0, 12.0
UNTRIMMED_NS = (230, 260, 300, 350, 400, 450, 500, 540, 600)
DRIFT_LOW_C, DRIFT_HIGH_C = -20.0, 85.0


class RecordError(Exception):
    pass


def progress(text):
    print(f"records: {text}", file=sys.stderr, flush=True)


def parameter_file(text, fields):
    """Split FILE:LABEL or FILE:LABEL:TEMP and check the file."""
    parts = text.rsplit(":", fields)
    if len(parts) != fields + 1 or not all(parts):
        shape = "FILE:LABEL" if fields == 1 else "FILE:LABEL:TEMP"
        raise RecordError(f"{text!r} is not {shape}")
    path = Path(parts[0]).resolve()
    if not path.is_file():
        raise RecordError(f"no parameter file {path}")
    if not LABEL.match(parts[1]):
        raise RecordError(f"label {parts[1]!r} must be letters, digits, '_', '.', '+' or '-'")
    check_parameters(path)
    return [path, parts[1], *parts[2:]]


def parameter_files(texts, fields):
    files = [parameter_file(text, fields) for text in texts]
    labels = [f"{entry[1]}@{entry[2]}" if fields == 2 else entry[1] for entry in files]
    if len(set(labels)) != len(labels):
        raise RecordError(f"labels repeat: {' '.join(labels)}")
    return files


def check_parameters(path):
    """Refuse a file that lacks any entry of write_parameters.

    load_parameters keeps its default currents for a code that the file does
    not name, so a file cut short would still run, on the wrong currents.
    """
    width = {"ron_reference": 2, "ron_sensor": 2, "charge_amp": 3, "discharge_amp": 3}
    found, points = set(), {"delay": 0, "reversal": 0}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0].startswith("#"):
            continue
        try:
            [float(field) for field in fields[1:]]
        except ValueError:
            raise RecordError(f"{path}: not a parameter line: {line!r}") from None
        if fields[0] in points:
            points[fields[0]] += 1
        found.add(tuple(fields[:width.get(fields[0], 1)]))

    needed = {(name,) for name in ("upper_volt", "lower_volt", "internal_farad", "reference_farad")}
    needed |= {(name, str(side)) for name in ("ron_reference", "ron_sensor") for side in (0, 1)}
    needed |= {(name, str(code), str(side)) for name in ("charge_amp", "discharge_amp")
               for code in range(64) for side in (0, 1)}
    missing = sorted(needed - found)
    if missing or min(points.values()) < 2:
        named = ", ".join(" ".join(key) for key in missing[:4])
        raise RecordError(f"{path} is incomplete ({len(missing)} entries missing{': ' + named if named else ''}, "
                          f"{points['delay']} delay and {points['reversal']} reversal points)")


def compile_bench(name, top, sources):
    BUILD.mkdir(parents=True, exist_ok=True)
    binary = BUILD / f"{name}.vvp"
    progress(f"compiling {binary.name}")
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog stopped on {name}: {(done.stdout + done.stderr).strip()[-600:]}")
    return binary


def simulate(binary, arguments):
    """Run one vvp process and return its output, failing on any error line.

    Both benches stop themselves after a fixed span of simulated time.
    """
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|FATAL|Fatal)\b", output):
        raise RecordError(f"vvp {binary.name} {' '.join(arguments)} stopped: {output.strip()[-600:]}")
    return output


def model_period(binary, path, code, sensor_pf=None):
    arguments = [f"+parameters={path}", f"+code={code}"]
    if sensor_pf is not None:
        arguments += ["+sensor", f"+sensor_pf={sensor_pf:.4f}"]
    output = simulate(binary, arguments)
    found = re.findall(rf"(?m)^period_ns = ({NUMBER})\s*$", output)
    if not found:
        raise RecordError(f"no period_ns from the model for {path} at code {code}")
    period = float(found[-1])
    if not period > 0:
        raise RecordError(f"the model gave a period of {period} ns for {path} at code {code}")
    return period


def run_pool(task, jobs, what):
    """Run jobs on two workers and return their results in order."""
    results = []
    pool = ThreadPoolExecutor(WORKERS)
    try:
        futures = [pool.submit(task, *job) for job in jobs]
        for count, future in enumerate(futures, 1):
            results.append(future.result())
            if count % 10 == 0 or count == len(jobs):
                progress(f"{what}: {count} of {len(jobs)} runs")
    finally:
        # Drop the queued runs once one has failed
        pool.shutdown(cancel_futures=True)
    return results


def revision():
    """The commit that the records come from, marked dirty where a tracked file
    differs from it. The records are left out of that test, since each record
    written makes the tree differ for the next."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        return "outside git"
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no",
                              "--", ".", ":(exclude)doc/records"], capture_output=True, text=True)
    if changed.returncode != 0:
        raise RecordError(f"git status failed: {changed.stderr.strip()}")
    return head.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


def command_line():
    script = Path(sys.argv[0]).resolve()
    name = script.relative_to(ROOT) if script.is_relative_to(ROOT) else script
    return " ".join([str(name), *sys.argv[1:]])


def shown(path):
    """A path as the records name it: from the project's root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def header(title, source, files, notes=()):
    lines = [f"# {title}", f"# source: {source}",
             f"# command: {command_line()}",
             f"# revision: {revision()}"]
    lines += [f"# parameters: {label} {shown(path)} (sha256 {digest(path)})" for path, label in files]
    lines += [f"# {note}" for note in notes]
    return lines


def write_record(name, lines, columns, rows):
    """Write the CSV whole, so that a stopped run leaves no partial record."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    target = RECORDS / name
    partial = target.with_name(f".{name}.partial")
    text = lines + [",".join(columns)] + [",".join(str(value) for value in row) for row in rows]
    partial.write_text("\n".join(text) + "\n")
    os.replace(partial, target)
    progress(f"wrote {target}")


def fit_line(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return slope, mean_y - slope * mean_x


def deviations(points):
    slope, intercept = fit_line(points)
    return [y - (slope * x + intercept) for x, y in points]


def linearity(arguments):
    files = parameter_files(arguments.files, 1)
    binary = compile_bench("model_tb", "model_tb", [ROOT / "model/pewcap_model.sv", ROOT / "model/model_tb.sv"])
    capacitances = [SENSOR_LOW_PF + (SENSOR_HIGH_PF - SENSOR_LOW_PF) * index / (LINEARITY_POINTS - 1)
                    for index in range(LINEARITY_POINTS)]
    rows, summary = [], []

    for path, label in files:
        progress(f"linearity {label}: {LINEARITY_POINTS} points from {path}")
        periods = run_pool(lambda capacitance: model_period(binary, path, LINEARITY_CODE, capacitance),
                           [(capacitance,) for capacitance in capacitances], f"linearity {label}")
        points = list(zip(capacitances, periods))
        monotonic = all(later > earlier for earlier, later in zip(periods, periods[1:]))
        span = periods[-1] - periods[0]
        offsets = deviations(points)
        rows += [(label, f"{capacitance:.2f}", f"{period:.4f}", f"{offset:.4f}", f"{100 * offset / span:.5f}")
                 for (capacitance, period), offset in zip(points, offsets)]

        # Fit the eleven whole-picofarad points on their own
        whole = [(capacitance, period) for capacitance, period in points
                 if abs(capacitance - round(capacitance)) < 1e-6]
        summary += [f"monotonic_{label} = {int(monotonic)}", f"span_{label}_ns = {span:.3f}",
                    f"nonlinearity_101_{label}_pct = {100 * max(map(abs, offsets)) / span:.4f}",
                    f"nonlinearity_11_{label}_pct = {100 * max(map(abs, deviations(whole))) / span:.4f}"]

    notes = [f"Sensor period at code {LINEARITY_CODE}, {LINEARITY_POINTS} points from "
             f"{SENSOR_LOW_PF:g} to {SENSOR_HIGH_PF:g} pF, each the mean of 8 periods after 3 us.",
             "Deviation from the least-squares line of each label, in ns and in percent of the span "
             "(period at 12 pF minus period at 2 pF).",
             f"Limit for comparison: {LINEARITY_LIMIT_PCT} % of span, judged on 11 points of the extracted core."]
    write_record("linearity.csv", header("Pewcap linearity record", "model", files, notes),
                 ("label", "capacitance_pf", "period_ns", "deviation_ns", "deviation_pct"), rows)
    return summary


def calibration_binary():
    return compile_bench("calibration_tb", "calibration_tb",
                         [ROOT / "model/calibration_tb.sv", ROOT / "model/pewcap_model.sv", *RTL])


def calibrate(binary, path, untrimmed=None, trace=False):
    """Run the logic on the model from reset and return its result and trace."""
    arguments = [f"+parameters={path}"]
    if untrimmed is not None:
        arguments.append(f"+untrimmed_ns={untrimmed}")
    if trace:
        arguments.append("+trace")
    output = simulate(binary, arguments)
    found = re.search(r"(?m)^result (.*)$", output)
    if not found:
        raise RecordError(f"no result from the calibration bench for {path}")
    result = {key: float(value) for key, value in re.findall(rf"(\w+)=({NUMBER})", found[1])}
    expected = {"scale", "untrimmed_ns", "code", "reference_ns", "cal_time_us", "cal_range", "cal_error"}
    if set(result) != expected:
        raise RecordError(f"the calibration bench gave {sorted(result)} for {path}")
    steps = [tuple(map(float, row)) for row in re.findall(rf"(?m)^trace ({NUMBER}) (\d+) ({NUMBER})$", output)]
    if trace and not steps:
        raise RecordError(f"no trace from the calibration bench for {path}")
    return result, steps


def calibration(arguments):
    files = parameter_files(arguments.files, 1)
    labels = [label for _, label in files]
    trace_label = arguments.trace or labels[0]
    if trace_label not in labels:
        raise RecordError(f"no parameter file labelled {trace_label} for the trace")
    binary = calibration_binary()
    jobs = [(path, label, untrimmed) for path, label in files for untrimmed in UNTRIMMED_NS]
    progress(f"calibration: {len(jobs)} runs from reset, and one trace at {trace_label}")

    def run(path, label, untrimmed):
        return calibrate(binary, path, untrimmed)[0]

    results = run_pool(run, jobs, "calibration")
    trace_path = next(path for path, label in files if label == trace_label)
    traced, steps = calibrate(binary, trace_path, trace=True)

    rows, summary = [], []
    for (path, label, untrimmed), result in zip(jobs, results):
        rows.append((label, untrimmed, f"{result['untrimmed_ns']:.3f}", f"{result['scale']:.5f}", int(result["code"]),
                     f"{result['reference_ns']:.3f}", f"{result['cal_time_us']:.3f}", int(result["cal_range"]),
                     int(result["cal_error"])))
        summary.append(f"calibration_{label}_{untrimmed}ns: code = {int(result['code'])}, "
                       f"reference_ns = {result['reference_ns']:.3f}, cal_time_us = {result['cal_time_us']:.3f}, "
                       f"cal_range = {int(result['cal_range'])}, cal_error = {int(result['cal_error'])}")

    notes = ["pewcap_logic drives the model from reset release, with the reference selected and sense low.",
             "current_scale is set so that code 32 gives the requested untrimmed period (untrimmed_ns is the "
             "period then measured at code 32).",
             "The model already oscillates at code 32 when reset is released, so cal_time_us leaves out the bias start-up.",
             "reference_ns is the mean of 8 periods at the final code after cal_done."]
    write_record("calibration.csv", header("Pewcap calibration record", "model", files, notes),
                 ("label", "requested_ns", "untrimmed_ns", "current_scale", "code", "reference_ns", "cal_time_us",
                  "cal_range", "cal_error"), rows)

    notes = [f"One calibration at {trace_label} with current_scale 1 (code 32 at {traced['untrimmed_ns']:.3f} ns).",
             "One row for every period of osc from reset release to 8 periods after cal_done.",
             "time_us is the end of the period after reset release, code the trim in force at that end "
             "(a code changes about 40 ns after the edge that ends a trial)."]
    write_record("calibration_trace.csv",
                 header("Pewcap calibration trace", "model", [(trace_path, trace_label)], notes),
                 ("time_us", "code", "period_ns"),
                 [(f"{time:.5f}", int(code), f"{period:.4f}") for time, code, period in steps])
    summary.append(f"trace_{trace_label}: {len(steps)} periods, code {int(traced['code'])} at "
                   f"{traced['reference_ns']:.3f} ns after {traced['cal_time_us']:.3f} us")
    return summary


def temperature(arguments):
    files = parameter_files(arguments.files, 2)
    entries = []
    for path, label, text in files:
        try:
            entries.append((float(text), path, label))
        except ValueError:
            raise RecordError(f"temperature {text!r} of {path} is not a number") from None
    entries.sort()
    temperatures = [entry[0] for entry in entries]
    if len(set(temperatures)) != len(temperatures) or len(entries) < 2:
        raise RecordError("give at least two parameter files, each at its own temperature")
    if len({digest(path) for _, path, _ in entries}) != len(entries):
        raise RecordError("two temperatures name files of the same content")
    room = [entry for entry in entries if entry[0] == 27.0]
    if not room:
        raise RecordError("no parameter file at 27 C, where the code is chosen")

    # Find the code that calibration chooses at 27 C
    calibration_bench = calibration_binary()
    progress(f"temperature: calibrating at 27 C on {room[0][1]}")
    chosen = calibrate(calibration_bench, room[0][1])[0]
    code = int(chosen["code"])
    progress(f"temperature: code {code} ({chosen['reference_ns']:.3f} ns at 27 C)")

    binary = compile_bench("model_tb", "model_tb", [ROOT / "model/pewcap_model.sv", ROOT / "model/model_tb.sv"])
    jobs = [(path, sensor) for _, path, _ in entries for sensor in (None, SENSOR_HIGH_PF)]
    periods = run_pool(lambda path, sensor: model_period(binary, path, code, sensor), jobs, "temperature")
    rows = []
    for index, (celsius, path, label) in enumerate(entries):
        reference, sensor = periods[2 * index], periods[2 * index + 1]
        rows.append((celsius, reference, sensor, 4 * sensor / reference))

    # Take the drift from the coldest to the hottest file, against 27 C
    low, high = rows[0], rows[-1]
    middle = next(row for row in rows if row[0] == 27.0)
    kelvin = high[0] - low[0]
    span = f"{low[0]:g}_{high[0]:g}".replace("-", "m")
    summary = [f"code_27c = {code}"]
    for name, column in (("sensor_12p", 2), ("ratio", 3)):
        drift = (high[column] - low[column]) / middle[column]
        summary += [f"drift_{name}_{span}_pct = {100 * drift:.4f}",
                    f"drift_{name}_{span}_ppm_per_k = {1e6 * drift / kelvin:.2f}"]
    if low[0] > DRIFT_LOW_C or high[0] < DRIFT_HIGH_C:
        progress(f"temperature: the files cover {low[0]:g} to {high[0]:g} C, "
                 f"not the whole {DRIFT_LOW_C:g} to {DRIFT_HIGH_C:g} C")

    notes = [f"Code {code}, chosen by pewcap_logic's calibration on the model at 27 C and held at every temperature.",
             "reference_ns and sensor_12p_ns are each the mean of 8 periods after 3 us.",
             "ratio = 4 * sensor_12p_ns / reference_ns, which is sensor_count / reference_count "
             "(16 sensor periods over 4 reference periods) without the 10 ns quantization of the counts.",
             "Drift is the change from the coldest to the hottest file, divided by the value at 27 C."]
    write_record("temperature.csv", header("Pewcap temperature record", "model",
                                           [(path, f"{label}@{celsius:g}C") for celsius, path, label in entries],
                                           notes),
                 ("temperature_c", "reference_ns", "sensor_12p_ns", "ratio"),
                 [(f"{celsius:g}", f"{reference:.4f}", f"{sensor:.4f}", f"{ratio:.6f}")
                  for celsius, reference, sensor, ratio in rows])
    return summary


def read_sweep(path):
    """Node voltage and v(trip) from an ngspice wrdata file with its names line."""
    if not path.is_file():
        raise RecordError(f"no sweep {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")
    names = lines[0].split()
    if "v(trip)" not in names:
        raise RecordError(f"{path} has no v(trip) column (names line: {lines[0].strip()!r})")
    column = names.index("v(trip)")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path} line {number}: {len(fields)} fields for {len(names)} names")
        rows.append((float(fields[0]), float(fields[column])))
    if len(rows) < 10:
        raise RecordError(f"{path} holds {len(rows)} points")
    return rows


def thin(rows, node_step=5e-3, trip_share=0.01):
    """Keep a point every 5 mV of node, and wherever v(trip) moves by 1 % of its swing."""
    swing = max(trip for _, trip in rows) - min(trip for _, trip in rows)
    kept = [rows[0]]
    for node, trip in rows[1:-1]:
        if abs(node - kept[-1][0]) >= node_step or abs(trip - kept[-1][1]) >= trip_share * swing:
            kept.append((node, trip))
    return kept + [rows[-1]]


def trip_at(rows, rising):
    """Node voltage where v(trip) passes half of its swing."""
    half = (max(trip for _, trip in rows) + min(trip for _, trip in rows)) / 2
    for (v0, t0), (v1, t1) in zip(rows, rows[1:]):
        if (t0 < half <= t1) if rising else (t0 > half >= t1):
            return v0 + (v1 - v0) * (half - t0) / (t1 - t0)
    raise RecordError("v(trip) never crosses half its swing")


def hysteresis(arguments):
    rows, summary, folders = [], [], []
    for text in arguments.folders:
        folder_text, _, label = text.rpartition(":")
        folder = Path(folder_text).resolve()
        if not folder_text or not LABEL.match(label):
            raise RecordError(f"{text!r} is not FOLDER:LABEL")
        if not folder.is_dir():
            raise RecordError(f"no run folder {folder}")
        rise, fall = read_sweep(folder / "hysteresis_rise.txt"), read_sweep(folder / "hysteresis_fall.txt")
        upper, lower = trip_at(rise, True), trip_at(fall, False)
        rows += [(label, "rise", f"{node:.5f}", f"{trip:.5f}") for node, trip in thin(rise)]
        rows += [(label, "fall", f"{node:.5f}", f"{trip:.5f}") for node, trip in thin(fall)]
        summary += [f"upper_{label}_mv = {upper * 1000:.2f}", f"lower_{label}_mv = {lower * 1000:.2f}",
                    f"window_{label}_mv = {(upper - lower) * 1000:.2f}"]

        # Name the comparator netlist that the run simulated
        cells = folder / "cells.spice"
        extracted = cells.is_file() and re.search(r"(?m)^\* comparator, extracted", cells.read_text())
        folders.append((folder, label, "extracted" if extracted else "schematic"))

    sources = {kind for _, _, kind in folders}
    source = "extracted transistors" if sources == {"extracted"} else \
        "schematic transistors" if sources == {"schematic"} else "extracted and schematic transistors"
    lines = ["# Pewcap comparator hysteresis record", f"# source: {source}",
             f"# command: {command_line()}", f"# revision: {revision()}"]
    lines += [f"# run: {label} {shown(folder)} (comparator {kind}, benches/delay.sp DC sweeps)"
              for folder, label, kind in folders]
    lines += ["# node_v is the sweep source, which reaches the node through 100 Ohm without DC current.",
              "# Trip points are taken where v(trip) passes half of its swing, on the full sweeps.",
              "# Points are kept every 5 mV of node voltage and wherever v(trip) moves by 1 % of its swing."]
    write_record("hysteresis.csv", lines, ("label", "direction", "node_v", "trip_v"), rows)
    return summary


def main():
    global RECORDS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=RECORDS, help="folder for the CSV (doc/records)")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("linearity", help="period against sensor capacitance at code 32")
    command.add_argument("files", nargs="+", metavar="FILE:LABEL")
    command = commands.add_parser("temperature", help="reference and 12 pF periods against temperature")
    command.add_argument("files", nargs="+", metavar="FILE:LABEL:TEMP")
    command = commands.add_parser("calibration", help="calibration from reset across untrimmed periods")
    command.add_argument("files", nargs="+", metavar="FILE:LABEL")
    command.add_argument("--trace", metavar="LABEL", help="file for calibration_trace.csv (the first by default)")
    command = commands.add_parser("hysteresis", help="comparator loop from the delay deck's sweeps")
    command.add_argument("folders", nargs="+", metavar="FOLDER:LABEL")
    arguments = parser.parse_args()
    RECORDS = arguments.output.resolve()

    for tool in ("iverilog", "vvp"):
        if arguments.command != "hysteresis" and not any(
                (Path(folder) / tool).is_file() for folder in os.environ.get("PATH", "").split(os.pathsep)):
            raise RecordError(f"{tool} is not installed")
    run = {"linearity": linearity, "temperature": temperature, "calibration": calibration,
           "hysteresis": hysteresis}[arguments.command]
    for line in run(arguments):
        print(line, flush=True)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)
