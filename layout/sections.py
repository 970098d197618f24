"""Cut one drawing section of the ddta out of its schematic netlist, with the nets that leave it as ports.

usage: python3 layout/sections.py DDTA.spice SECTION OUT.spice
"""
import re
import sys

SECTIONS = {
    "dda": "XM1 XM2 XM3 XM4 XM5 XM6 XM7 XM8 XM9 XM10 XM11 XM20 XM21 XM22 XM23 XM28 XC7 XC8 "
           "XR1 XR2 XR3 XR4 XR5 XR6 XR7 XR8",
    "migd": "XC1 XC2 XC3 XC4 XC5 XC6 XM12 XM13 XM14 XM15 XM16 XM17 XM33 XM34 XM35 XM36 XM37 XM38 "
            + " ".join(f"XM{n}" for n in range(80, 94)) + " "
            + " ".join(f"XC{n}" for n in range(31, 49)) + " "
            + " ".join(f"XM{n}" for n in range(100, 126)),
    "ta": " ".join(f"XM{n}" for n in range(50, 77)) + " XR30 XC30 XM98",
    "reset": "XM45 XM46 XM47 XM25 XM27 XM29 XM30 XM31 XM32 XM39 XM40 XM41 XM42 XC9 XM18 XM19 XM43 "
             "XM44 XM48 XM49 XM94 XM95 XM96 XM97 XC49 XC50 XC51 XC52",
}
TERMINALS = {"M": 4, "C": 2, "R": 3}


def nets(line):
    fields = line.split()
    return fields[1:1 + TERMINALS[fields[0][1]]]


def cut(text, section):
    lines = text.splitlines()
    header = [line for line in lines if line.startswith(".subckt ddta ")]
    if len(header) != 1:
        raise ValueError("no .subckt ddta line")
    ports = header[0].split()[2:]
    devices = [line for line in lines if re.match(r"^X[MCR]\d+ ", line)]
    names = {line.split()[0] for line in devices}
    listed = set(" ".join(SECTIONS.values()).split())
    if names != listed:
        raise ValueError(f"devices in no section: {sorted(names - listed)}; "
                         f"listed but not in the schematic: {sorted(listed - names)}")
    mine = SECTIONS[section].split()
    inside = [line for line in devices if line.split()[0] in mine]
    outside = {net for line in devices if line.split()[0] not in mine for net in nets(line)}
    exits = []
    for line in inside:
        for net in nets(line):
            if (net in ports or net in outside) and net not in exits:
                exits.append(net)
    return f".subckt ddta_{section} {' '.join(exits)}\n" + "\n".join(inside) + "\n.ends\n"


def main(argv):
    if len(argv) != 4 or argv[2] not in SECTIONS:
        print(f"usage: sections.py DDTA.spice {{{','.join(SECTIONS)}}} OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = cut(handle.read(), argv[2])
    except (OSError, ValueError) as error:
        print(f"sections: {error}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as handle:
        handle.write(f"* ddta section {argv[2]}, cut from {argv[1]} by layout/sections.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
