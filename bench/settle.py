#!/usr/bin/env python3
"""Settling time after reset release: from the end of the supply ramp until every node stays within 2 mV of its final value."""

import os
import sys

import numpy as np

import newton_op

T_RELEASE = 5e-6
T_END = 60e-6
BAND = 2e-3
RUNS = ("settle_code32.txt", "settle_code0.txt")


class MeasurementError(Exception):
    pass


def read_nodes(path):
    """wrdata file with a single time column and one voltage column for each node, names in the header."""
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0].split()
    if len(header) < 2:
        raise MeasurementError(f"{path}: header must name the time column and at least one node")
    names = header[1:]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, dict(zip(names, data[:, 1:].T))


def settle_time(time, voltage, release=T_RELEASE, end=T_END, band=BAND):
    """Time after release from which the node stays within band of its value at the end of the run."""
    if time[-1] < end * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.3f} us, before {end * 1e6:.0f} us")
    if time[0] > release:
        raise MeasurementError("the waveform starts after the release")
    error = voltage - voltage[-1]
    outside = np.nonzero(np.abs(error) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(error[last]), abs(error[last + 1])
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    return max(crossing - release, 0.0)


def worst(time, nodes, release=T_RELEASE, end=T_END, band=BAND):
    """Slowest node and its settling time."""
    times = {name: settle_time(time, voltage, release, end, band) for name, voltage in nodes.items()}
    name = max(times, key=times.get)
    return name, times[name]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) == 1:
        try:
            newton_op.check_run(folder)
        except newton_op.FallbackError as error:
            print(f"settle: {error}", file=sys.stderr)
            return 1
    paths = argv[1:] or [os.path.join(folder, name) for name in RUNS]
    slowest = None
    try:
        for path in paths:
            time, nodes = read_nodes(path)
            name, settle = worst(time, nodes)
            if slowest is None or settle > slowest[1]:
                slowest = (f"{os.path.basename(path)}:{name}", settle)
    except (OSError, MeasurementError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"settle: slowest node {slowest[0]}", file=sys.stderr)
    print(f"settle_us = {slowest[1] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
