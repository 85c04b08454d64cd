#!/usr/bin/env python3
"""Linearity of the period against the sensor capacitance."""

import math
import sys


class Garbled(ValueError):
    """The record cannot be read as capacitance and period pairs."""


def read_points(text, expected):
    """Return exactly the expected number of (capacitance, period) pairs, sorted by capacitance."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise Garbled(f"line {number}: expected capacitance and period, got {line!r}")
        try:
            capacitance, period = float(words[0]), float(words[1])
        except ValueError:
            raise Garbled(f"line {number}: not two numbers: {line!r}") from None
        if not (math.isfinite(capacitance) and math.isfinite(period)) or period <= 0:
            raise Garbled(f"line {number}: capacitance and period must be finite, the period positive: {line!r}")
        points.append((capacitance, period))

    if expected < 3:
        raise Garbled(f"{expected} points expected; a line through fewer than 3 judges nothing")
    if len(points) != expected:
        raise Garbled(f"{len(points)} points where the record must hold {expected}")
    points.sort()
    if any(later[0] == earlier[0] for earlier, later in zip(points, points[1:])):
        raise Garbled("the same capacitance appears twice")
    return points


def fit_line(points):
    """Least-squares slope and intercept of period against capacitance."""
    count = len(points)
    mean_c = sum(c for c, _ in points) / count
    mean_t = sum(t for _, t in points) / count
    spread = sum((c - mean_c) ** 2 for c, _ in points)
    slope = sum((c - mean_c) * (t - mean_t) for c, t in points) / spread
    return slope, mean_t - slope * mean_c


def judge(points):
    """Return monotonic (1 or 0), the span and the largest deviation as a percentage of it."""
    periods = [t for _, t in points]
    monotonic = int(all(later > earlier for earlier, later in zip(periods, periods[1:])))
    slope, intercept = fit_line(points)
    deviation = max(abs(t - (slope * c + intercept)) for c, t in points)

    # Span is taken from the fitted line, so one stray end point cannot shrink it
    span = slope * (points[-1][0] - points[0][0])
    if span <= 0:
        return monotonic, span, math.inf
    return monotonic, span, 100.0 * deviation / span


def main(arguments):
    if len(arguments) != 3 or arguments[1] != "--points" or not arguments[2].isdigit():
        print("usage: linearity.py FILE --points COUNT (lines of capacitance and period)", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as stream:
            points = read_points(stream.read(), int(arguments[2]))
    except (OSError, Garbled) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    monotonic, span, percent = judge(points)
    print(f"points = {len(points)}")
    print(f"monotonic = {monotonic}")
    print(f"span_ns = {span * 1e9:.6g}")
    print(f"nonlinearity_pct = {percent:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
