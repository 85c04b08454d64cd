#!/usr/bin/env python3
"""Pewcap linearity budget from the model"""

import argparse
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import records  # noqa: E402

POINTS = [2.0 + index for index in range(11)]
HELD_SLOPE = 0.7


def held(text, name):
    """The parameter file with one slope table held at its 0.7 V/us value."""
    table = sorted(tuple(map(float, line.split()[1:4])) for line in text.splitlines() if line.startswith(name + " "))
    rise = between([(slope, value) for slope, value, _ in table], HELD_SLOPE)
    fall = between([(slope, value) for slope, _, value in table], HELD_SLOPE)
    lines = []
    for line in text.splitlines():
        if line.startswith(name + " "):
            line = f"{name} {line.split()[1]} {rise:.6e} {fall:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def between(table, value):
    for (x0, y0), (x1, y1) in zip(table, table[1:]):
        if x0 <= value <= x1:
            return y0 + (y1 - y0) * (value - x0) / (x1 - x0)
    raise records.RecordError(f"the table does not span {value} V/us")


def deviations(binary, path):
    """Deviation of each point from the fitted line in ns, and the span."""
    periods = [records.model_period(binary, path, 32, capacitance) for capacitance in POINTS]
    return records.deviations(list(zip(POINTS, periods))), periods[-1] - periods[0]


def largest(values):
    return max(values, key=abs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", metavar="FILE:LABEL", help="model_parameters.txt of a model bench run")
    options = parser.parse_args()
    binary = records.compile_bench("model_tb", "model_tb",
                                   [records.ROOT / "model/pewcap_model.sv", records.ROOT / "model/model_tb.sv"])
    for argument in options.files:
        path, label = argument.rsplit(":", 1)
        text = Path(path).read_text()

        # Hold the delay table, then the reversal table as well
        with tempfile.TemporaryDirectory() as folder:
            no_delay = Path(folder) / "no_delay.txt"
            no_delay.write_text(held(text, "delay"))
            neither = Path(folder) / "neither.txt"
            neither.write_text(held(held(text, "delay"), "reversal"))
            print(f"budget {label}: simulating the model at 11 points, three ways", flush=True)
            full, span = deviations(binary, Path(path))
            without_delay, _ = deviations(binary, no_delay)
            ladder, _ = deviations(binary, neither)

        # Each term is the part of the bow that its table adds, at its largest point
        delay = [a - b for a, b in zip(full, without_delay)]
        reversal = [a - b for a, b in zip(without_delay, ladder)]
        print(f"{label}_span_ns = {span:.2f}")
        print(f"{label}_bow_ns = {largest(full):.3f}")
        print(f"{label}_bow_pct = {100 * abs(largest(full)) / span:.4f}")
        print(f"{label}_ladder_ns = {largest(ladder):.3f}")
        print(f"{label}_reversal_ns = {largest(reversal):.3f}")
        print(f"{label}_delay_ns = {largest(delay):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except records.RecordError as error:
        print(f"Error: {error}")
        sys.exit(1)
