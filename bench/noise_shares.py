#!/usr/bin/env python3
"""Share of the integrated input-referred noise power taken by each instance of the filter."""

import os
import re
import sys

import newton_op

LINE = re.compile(r"^inoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")


class MeasurementError(Exception):
    pass


def read_totals(path):
    """Total and device totals from ngspice's `print all` of the integrated noise plot.

    Each device's total comes first and its components follow with the total's name plus '_' or a
    space, so a name that extends the last total is a component and is left out.
    """
    total, devices, last = None, {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith("inoise_total"):
                continue
            match = LINE.match(line)
            if not match:
                raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                value = float(match["value"])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            name = match["name"]
            if name is None:
                total = value
            elif last is not None and (name.startswith(last + "_") or name.startswith(last + " ")):
                continue
            else:
                devices[name] = devices.get(name, 0.0) + value * value
                last = name
    if total is None or not devices:
        raise MeasurementError(f"{path}: no integrated input noise found")
    power = sum(devices.values())
    if abs(power / (total * total) - 1) > 0.01:
        raise MeasurementError(f"{path}: device totals give {power ** 0.5:.4e} V, the total is {total:.4e} V")
    return total, devices


def instance(device):
    """Block that a device belongs to: a filter instance, another IP block, or a bench element."""
    path = device.split(".")[1:] or [device]
    if path[:2] == ["xdut", "xfilter"] and len(path) > 2:
        return path[2]
    if path[0] == "xdut" and len(path) > 1:
        return path[1]
    return path[0]


def shares(devices):
    groups = {}
    for device, power in devices.items():
        group = instance(device)
        groups[group] = groups.get(group, 0.0) + power
    whole = sum(groups.values())
    return {group: 100 * power / whole for group, power in groups.items()}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) == 1:
        try:
            newton_op.check_run(folder)
        except newton_op.FallbackError as error:
            print(f"noise_shares: {error}", file=sys.stderr)
            return 1
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "noise_totals.txt")
    try:
        total, devices = read_totals(path)
    except (OSError, MeasurementError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for group, share in sorted(shares(devices).items(), key=lambda item: -item[1]):
        if share >= 0.5:
            print(f"noise_share_{group}_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
