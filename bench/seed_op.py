#!/usr/bin/env python3
"""Starting point for a bench's operating point, from a continuation run beside the bench.

At slow_cold ngspice's Newton iteration, gmin stepping and source stepping all fail on the filter,
although the circuit has a clean DC solution: Newton converges in a few steps when it starts near
it. PSP103 under OSDI has no voltage limiting, and the MIGD elements conduct picoamps, so the
stepping methods stall on a branch where the DDA outputs sit at a rail.

This script solves the deck's circuit in its own ngspice processes with a resistor across each
MIGD half, 1 MOhm first and then ten times more at each step up to 10 GOhm, each step starting
from the solution of the one before. It then writes seeded.sp: the deck's circuit as it stands,
no resistor added, with every node voltage of the last step that converged as a nodeset.
Arguments NAME=VALUE first set sources and passives of the deck, as the bench's `alter` would,
because an operating point at a new DAC code or with another loop opened needs its own start. The bench sources
seeded.sp, so each of its operating points is a Newton solution of the unchanged circuit, which
bench/newton_op.py still checks. If the first step finds no Newton point there is no seeded.sp, and
the bench's `source` fails.
"""

import os
import re
import subprocess
import sys

from newton_op import FALLBACK

DECK = "run.sp"
SEEDED = "seeded.sp"
# The midpoints of the MIGD elements, which hold the sources and wells of their halves.
MIDPOINT = re.compile(r"^dda_m\d+$", re.I)
SEED_OHMS = ("1e6", "1e7", "1e8", "1e9", "1e10")


class SeedError(Exception):
    pass


def split_deck(text):
    """Circuit lines and control lines of a deck."""
    circuit, control = [], []
    inside = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            if inside:
                raise SeedError("a .control inside a .control section")
            inside = True
            continue
        if word.startswith(".endc"):
            if not inside:
                raise SeedError(".endc without .control")
            inside = False
            continue
        (control if inside else circuit).append(line)
    if inside:
        raise SeedError("the .control section has no .endc")
    if not circuit or not any(line.strip().lower() == ".end" for line in circuit):
        raise SeedError("the deck has no .end line")
    return circuit, control


def add_seeds(cells, ohms):
    """The cells file with a resistor across each MIGD half of the ddta, from its drain to the
    midpoint that holds its source and well."""
    out = []
    inside = found = False
    seeds = 0
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "ddta":
            inside = found = True
        elif inside and words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and len(words) > 5 and words[5].lower() == "sg13_lv_pmos" and MIDPOINT.match(words[3]):
            out.append(f"Rseed_{words[0]} {words[1]} {words[3]} {ohms}")
            seeds += 1
        out.append(line)
    if not found:
        raise SeedError("the cells file has no ddta subcircuit")
    if not seeds:
        raise SeedError("the ddta subcircuit has no MIGD half on a midpoint")
    return "\n".join(out) + "\n"


def read_values(path):
    """Node voltages from ngspice's `print all`, internal device nodes left out."""
    values = {}
    try:
        handle = open(path)
    except OSError as error:
        raise SeedError(f"{path}: cannot read the seed solution ({error.strerror})") from None
    with handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            if " = " not in line:
                raise SeedError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
            name, value = (part.strip() for part in line.split(" = ", 1))
            if "#" in name or name.startswith("@"):
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise SeedError(f"{path}:{number}: not a number: {value!r}") from None
            if number_value != number_value or abs(number_value) > 100:
                raise SeedError(f"{path}:{number}: {name} = {value} is no operating point")
            values[name] = number_value
    if not values:
        raise SeedError(f"{path}: no node voltages")
    return values


def with_nodesets(circuit, values):
    """The circuit lines with its own nodesets replaced by values, placed before .end."""
    lines = [line for line in circuit if not line.strip().lower().startswith(".nodeset")]
    end = max(i for i, line in enumerate(lines) if line.strip().lower() == ".end")
    nodesets = [f".nodeset v({name})={value:.9e}" for name, value in sorted(values.items())]
    return lines[:end] + nodesets + lines[end:]


def seeded_deck(circuit, values):
    """The deck's circuit with the seed solution as nodesets, and no control section."""
    return "\n".join(with_nodesets(circuit, values)) + "\n"


def solve_seed(circuit, ohms, folder, start=None):
    """Run the seed circuit from the nodesets start; its node voltages, or None where ngspice found no
    Newton point."""
    cells = os.path.join(folder, "cells.spice")
    try:
        text = open(cells).read()
    except OSError as error:
        raise SeedError(f"{cells}: cannot read ({error.strerror})") from None
    with open(os.path.join(folder, "seed_cells.spice"), "w") as handle:
        handle.write(add_seeds(text, ohms))
    body = [re.sub(r"^(\.include\s+)cells\.spice\s*$", r"\1seed_cells.spice", line, flags=re.I)
            for line in circuit]
    if body == circuit:
        raise SeedError("the deck does not include cells.spice")
    body = with_nodesets(body, start or {})
    end = max(i for i, line in enumerate(body) if line.strip().lower() == ".end")
    control = [".control", "set num_threads=1", "op", f"print all > seed_{ohms}.txt", ".endc"]
    with open(os.path.join(folder, "seed.sp"), "w") as handle:
        handle.write("\n".join(body[:end] + control + body[end:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "seed.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, f"seed_{ohms}.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or FALLBACK in result.stdout:
        return None
    return read_values(os.path.join(folder, f"seed_{ohms}.txt"))


def set_sources(circuit, settings):
    """The circuit with each named source, resistor, capacitor or inductor set to a value, as
    `alter` would set it (a source's DC value)."""
    out = list(circuit)
    for setting in settings:
        name, sep, value = setting.partition("=")
        if not sep or not name or not value:
            raise SeedError(f"{setting!r}: expected NAME=VALUE")
        try:
            float(value)
        except ValueError:
            raise SeedError(f"{setting!r}: the value is not a number") from None
        hits = [i for i, line in enumerate(out) if line.split() and line.split()[0].lower() == name.lower()]
        if len(hits) != 1 or name[0].lower() not in "vrlc":
            raise SeedError(f"{name}: not one source, resistor, capacitor or inductor of the deck")
        words = out[hits[0]].split()
        if len(words) < 4:
            raise SeedError(f"{name}: the line has no value")
        if name[0].lower() == "v":
            out[hits[0]] = f"{words[0]} {words[1]} {words[2]} dc {value}"
        elif len(words) == 4:
            out[hits[0]] = f"{words[0]} {words[1]} {words[2]} {value}"
        else:
            raise SeedError(f"{name}: more than a plain value on its line")
    return out


def main(settings=(), folder="."):
    # A seeded.sp left by an earlier call (another DAC code) must not stand in for this one.
    try:
        os.remove(os.path.join(folder, SEEDED))
    except FileNotFoundError:
        pass
    try:
        with open(os.path.join(folder, DECK)) as handle:
            circuit, _ = split_deck(handle.read())
        circuit = set_sources(circuit, settings)
        values = None
        reached = []
        for ohms in SEED_OHMS:
            found = solve_seed(circuit, ohms, folder, values)
            if found is None:
                if values is None:
                    raise SeedError(f"the step with {ohms} Ohm on the weak ddta nodes found no "
                                    f"operating point by Newton (seed_{ohms}.log)")
                # The seeds are only a start for Newton on the unchanged circuit, which
                # bench/newton_op.py checks, so the last step that converged serves.
                print(f"seed: the step with {ohms} Ohm found no operating point by Newton "
                      f"(seed_{ohms}.log); the {reached[-1]} Ohm step gives the nodesets")
                break
            values = found
            reached.append(ohms)
        with open(os.path.join(folder, SEEDED), "w") as handle:
            handle.write(seeded_deck(circuit, values))
        print(f"seed: operating points with {', '.join(reached)} Ohm on the weak ddta nodes, "
              f"{len(values)} nodesets in {SEEDED}")
        return 0
    except SeedError as error:
        print(f"seed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
