#!/usr/bin/env python3
"""Pewcap datasheet plots"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
LIMIT_PCT = 0.25
TARGET_NS = 400.0

# Record that each plot reads, and the columns it needs
INPUTS = {
    "linearity": ("linearity.csv", ("label", "capacitance_pf", "period_ns", "deviation_pct")),
    "hysteresis": ("hysteresis.csv", ("label", "direction", "node_v", "trip_v")),
    "calibration": ("calibration_trace.csv", ("time_us", "code", "period_ns")),
    "temperature": ("temperature.csv", ("temperature_c", "reference_ns", "sensor_12p_ns", "ratio")),
    "supply": ("supply_transistor.csv", ("vdd", "period_ns")),
}
TEXT_COLUMNS = {"label", "direction", "corner"}


class PlotError(Exception):
    pass


class Record:
    """Rows of one CSV, with the source and runs named in its comment lines."""

    def __init__(self, path, columns):
        if not path.is_file():
            raise PlotError(f"no record {path}")
        comments, lines = [], []
        for line in path.read_text().splitlines():
            (comments if line.startswith("#") else lines).append(line)
        notes = {}
        for line in comments:
            key, _, value = line.lstrip("# ").partition(":")
            notes.setdefault(key.strip().lower(), []).append(value.strip())

        # A record written by hand may leave out its source line, and is then
        # taken from transistors only when its name says so
        if "source" in notes:
            self.source = notes["source"][0]
            runs = notes.get("parameters", []) + notes.get("run", [])
            self.runs = [run.split()[0] for run in runs if run]
        elif "transistor" in path.stem:
            self.source = "extracted transistors"
            self.runs = [run.split(";")[0] for run in notes.get("run", []) if run]
        else:
            raise PlotError(f"{path} has no '# source:' line")
        self.revision = notes.get("revision", [None])[0]
        self.name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path

        reader = csv.DictReader(line for line in lines if line.strip())
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path} has no column {', '.join(missing)}")
        columns = [*columns, *(TEXT_COLUMNS & set(reader.fieldnames) - set(columns))]
        self.rows = []
        for number, row in enumerate(reader, 2):
            try:
                self.rows.append({column: row[column] if column in TEXT_COLUMNS else float(row[column])
                                  for column in columns})
            except (TypeError, ValueError):
                raise PlotError(f"{path}: row {number} is not complete numbers: {row}") from None
            if any(isinstance(value, float) and not math.isfinite(value) for value in self.rows[-1].values()):
                raise PlotError(f"{path}: row {number} holds a value that is not finite")
        if len(self.rows) < 2:
            raise PlotError(f"{path} holds {len(self.rows)} rows")

    def column(self, name, rows=None):
        return [row[name] for row in (rows or self.rows)]

    def groups(self, key):
        found = {}
        for row in self.rows:
            found.setdefault(row[key], []).append(row)
        return found

    def credit(self):
        text = f"Source: {self.source}, {self.name}"
        if self.runs:
            text += f" ({', '.join(self.runs)})"
        if self.revision:
            text += f", revision {self.revision}"
        return text


def figure(rows=1):
    shape, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True, squeeze=False)
    return shape, [axis for (axis,) in axes]


def finish(shape, record, title, path):
    shape.suptitle(title, fontsize=12)
    shape.text(0.01, 0.01, record.credit(), fontsize=7, color="0.3", ha="left", va="bottom", wrap=True)
    shape.tight_layout(rect=(0, 0.04, 1, 1))
    shape.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(shape)
    print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"({path.stat().st_size // 1024} kB)", flush=True)


def plot_linearity(record, path):
    shape, (top, bottom) = figure(2)
    for label, rows in record.groups("label").items():
        capacitance = record.column("capacitance_pf", rows)
        top.plot(capacitance, record.column("period_ns", rows), label=label)
        bottom.plot(capacitance, record.column("deviation_pct", rows), marker=".", markersize=3, label=label)
    top.set_ylabel("Period (ns)")
    top.legend(fontsize=8)
    for level in (LIMIT_PCT, -LIMIT_PCT):
        bottom.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("Deviation from line (% of span)")
    bottom.set_xlabel("Sensor capacitance (pF)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    finish(shape, record, f"Sensor period against capacitance ({record.source})", path)


def plot_hysteresis(record, path):
    shape, (axis,) = figure()
    for index, (label, rows) in enumerate(record.groups("label").items()):
        for direction, style in (("rise", "-"), ("fall", "--")):
            chosen = [row for row in rows if row["direction"] == direction]
            if not chosen:
                raise PlotError(f"{record.name} has no {direction} sweep for {label}")
            axis.plot(record.column("node_v", chosen), record.column("trip_v", chosen), style, color=f"C{index}",
                      label=f"{label}, node {'rising' if direction == 'rise' else 'falling'}")
    axis.set_xlabel("Node voltage (V)")
    axis.set_ylabel("Comparator output v(trip) (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    finish(shape, record, f"Comparator hysteresis ({record.source})", path)


def plot_calibration(record, path):
    shape, (top, bottom) = figure(2)
    time = record.column("time_us")
    top.step(time, record.column("code"), where="pre")
    top.set_ylabel("Trim code")
    top.set_ylim(-2, 65)
    top.set_yticks(range(0, 65, 16))
    bottom.plot(time, record.column("period_ns"), marker=".", markersize=4, linewidth=0.8)
    bottom.axhline(TARGET_NS, color="0.5", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("Reference period (ns)")
    bottom.set_xlabel("Time from reset release (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    finish(shape, record, f"Start-up calibration ({record.source})", path)


def plot_temperature(record, path):
    rows = sorted(record.rows, key=lambda row: row["temperature_c"])
    room = [row for row in rows if row["temperature_c"] == 27.0]
    if not room:
        raise PlotError(f"{record.name} has no row at 27 C")
    shape, (axis,) = figure()
    temperature = record.column("temperature_c", rows)
    for column, label in (("sensor_12p_ns", "12 pF sensor period"), ("ratio", "Sensor-to-reference ratio")):
        drift = [100 * (row[column] / room[0][column] - 1) for row in rows]
        axis.plot(temperature, drift, marker="o", label=label)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Change from 27 C (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    finish(shape, record, f"Drift against temperature at a fixed code ({record.source})", path)


def plot_supply(record, path):
    shape, (axis,) = figure()

    # Draw one line a corner where the record names corners
    key = "corner" if "corner" in record.rows[0] else "label" if "label" in record.rows[0] else None
    groups = record.groups(key) if key else {None: record.rows}
    for label, rows in groups.items():
        rows = sorted(rows, key=lambda row: row["vdd"])
        axis.plot(record.column("vdd", rows), record.column("period_ns", rows), marker="o", label=label)
    axis.set_xlabel("Supply (V)")
    axis.set_ylabel("Period (ns)")
    axis.grid(True, linewidth=0.3)
    if key:
        axis.legend(fontsize=8)
    finish(shape, record, f"Period against supply ({record.source})", path)


PLOTTERS = {"linearity": plot_linearity, "hysteresis": plot_hysteresis, "calibration": plot_calibration,
            "temperature": plot_temperature, "supply": plot_supply}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip", action="append", default=[], choices=sorted(PLOTTERS),
                        help="leave out one plot (repeat for more)")
    parser.add_argument("--records", type=Path, default=RECORDS, help="folder of the CSV records")
    parser.add_argument("--output", type=Path, default=PLOTS, help="folder for the PNG files")
    options = parser.parse_args()

    # Read every record before drawing, so a missing one stops the run at once
    records = {}
    for name in PLOTTERS:
        if name in options.skip:
            print(f"plots: skipping {name}", flush=True)
            continue
        file_name, columns = INPUTS[name]
        records[name] = Record(options.records.resolve() / file_name, columns)

    options.output.mkdir(parents=True, exist_ok=True)
    for name, record in records.items():
        PLOTTERS[name](record, options.output.resolve() / f"{name}.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"Error: {error}", flush=True)
        sys.exit(1)
