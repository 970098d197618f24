#!/usr/bin/env python3
"""Centre frequency and Q of the bandpass from its ring-down after the tone stops."""

import math
import os
import sys

import numpy as np

import newton_op

TONE_HZ = 250e3
T_STOP = 340e-6
DC_PERIODS = 10
RING_PERIODS = 3
HYSTERESIS = 0.05


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(times) < 2:
        raise MeasurementError(f"{path}: no waveform")
    time = np.array(times)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, np.array(values)


def mean_over(time, value, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"waveform does not cover {start:.3e} to {stop:.3e} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return np.trapezoid(v, t) / (stop - start)


def rising_crossings(time, value, hysteresis):
    """Zero crossings of each rise from below -hysteresis to above +hysteresis.

    Each is the last upward zero crossing before the rise reaches +hysteresis, so a short kick near
    zero (a comparator clock edge) neither adds a crossing nor moves one by more than its own width.
    """
    crossings = []
    armed = False
    candidate = None
    for i in range(len(value) - 1):
        if value[i] < -hysteresis:
            armed, candidate = True, None
        if armed and value[i] < 0 <= value[i + 1]:
            fraction = -value[i] / (value[i + 1] - value[i])
            candidate = time[i] + fraction * (time[i + 1] - time[i])
        if armed and candidate is not None and value[i + 1] > hysteresis:
            crossings.append(candidate)
            armed, candidate = False, None
    return np.array(crossings)


def peak(time, value):
    """Largest sample, refined by a parabola through its neighbours."""
    i = int(np.argmax(value))
    if i == 0 or i == len(value) - 1:
        return value[i]
    y0, y1, y2 = value[i - 1], value[i], value[i + 1]
    curvature = y0 - 2 * y1 + y2
    if curvature >= 0:
        return y1
    offset = 0.5 * (y0 - y2) / curvature
    return y1 - 0.25 * (y0 - y2) * offset


def ringdown(time, value, t_stop=T_STOP, tone_hz=TONE_HZ):
    """Return (f0, q, dc): pole frequency corrected to f0, Q and the DC the ring decays to.

    The crossings and peaks are taken against bp's own DC, its mean over whole tone periods just
    before the stop, because a ring that decays towards an offset crosses a fixed level at drifting
    times.
    """
    period = 1 / tone_hz
    dc = mean_over(time, value, t_stop - DC_PERIODS * period, t_stop)

    after = time >= t_stop + 0.25 * period
    ring_time, ring = time[after], value[after] - dc
    first = ring_time < t_stop + 1.25 * period
    if not np.any(first):
        raise MeasurementError("waveform ends before the ring-down")
    crossings = rising_crossings(ring_time, ring, HYSTERESIS * np.max(np.abs(ring[first])))
    if len(crossings) < RING_PERIODS + 1:
        raise MeasurementError(f"ring-down has {len(crossings)} rising crossings, needs {RING_PERIODS + 1}")
    crossings = crossings[:RING_PERIODS + 1]
    if crossings[-1] - crossings[0] > 2 * RING_PERIODS * period:
        raise MeasurementError("ring-down crossings are too far apart to be a resonance near the tone")
    damped_period = (crossings[-1] - crossings[0]) / RING_PERIODS

    peaks = []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (ring_time >= start) & (ring_time <= stop)
        peaks.append(peak(ring_time[inside], ring[inside]))
    if min(peaks) <= 0:
        raise MeasurementError("ring-down has no positive peak in a period")
    sigma = math.log(peaks[0] / peaks[-1]) / ((len(peaks) - 1) * damped_period)
    if sigma <= 0:
        raise MeasurementError("ring-down does not decay")

    omega_d = 2 * math.pi / damped_period
    omega_0 = math.hypot(omega_d, sigma)
    return omega_0 / (2 * math.pi), omega_0 / (2 * sigma), dc


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) == 1:
        try:
            newton_op.check_run(folder)
        except newton_op.FallbackError as error:
            print(f"ringdown: {error}", file=sys.stderr)
            return 1
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "ringdown.txt")
    try:
        time, value = read_wrdata(path)
        f0, q, dc = ringdown(time, value)
    except (OSError, MeasurementError) as error:
        print(f"ringdown: {error}", file=sys.stderr)
        return 1
    print(f"f0_khz = {f0 / 1e3:.4f}")
    print(f"q_ring = {q:.4f}")
    print(f"bp_dc_mv = {dc * 1e3:.4f}")
    print(f"f0_err_pct = {abs(f0 - TONE_HZ) / TONE_HZ * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
