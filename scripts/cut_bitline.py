#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cut_bitline.py    read bitlines RBL0 to RBL3 cut from the array
# ----------------------------------------------------------------------------
"""Cut the read bitlines of one mux out of the extracted array.

The cut keeps every device on RBL0 to RBL3 and on the read-port nodes (_rd)
behind them, and every capacitor that touches any of those nets, so the
bitlines carry the extraction's whole capacitance. Every other net is tied
to its idle level, the VDD or VSS port.
"""

import argparse
import re
import sys
from pathlib import Path

BITLINES = ("RBL0", "RBL1", "RBL2", "RBL3")
SUBCIRCUIT = "sirten_rbl"
BANNER = "* " + "-" * 76

# ----------------------------------------------------------------------------
# Idle levels
# ----------------------------------------------------------------------------
# The cells of the cut store 0, so their read devices are off as in a
# holding column. The write nodes sit between off pass gates and only
# load capacitors, so any supply serves for them.
IDLE = (
    (r"VDD", "VDD"),
    (r"VSSA?", "VSS"),
    (r"RBL\d+", "VDD"),
    (r"WBLB?\d+", "VDD"),
    (r"RWLM\d+", "VDD"),
    (r"RWL\d+", "VSS"),
    (r"WWL\d+", "VSS"),
    (r"WCOL\d+", "VSS"),
    (r"xr\d+c\d+_q", "VSS"),
    (r"xr\d+c\d+_qb", "VDD"),
    (r"xr\d+c\d+_wqb?", "VSS"),
    (r"xr\d+c\d+_rd", "VSS"),
)
READ_PORT = re.compile(r"xr\d+c\d+_rd")


class CutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CutError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse(text, name="sirten_array"):
    """Ports and elements of subcircuit name. An element is (kind, name, nets, rest)."""
    ports = None
    elements = []
    ended = False
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or len(words) < 3 or words[1] != name:
                raise CutError(f"line {number}: expected one .subckt {name}")
            ports = words[2:]
        elif head == ".ends":
            if ports is None or ended:
                raise CutError(f"line {number}: .ends out of place")
            ended = True
        elif ports is None or ended:
            raise CutError(f"line {number}: text outside .subckt {name}")
        elif head.startswith("c"):
            if len(words) != 4:
                raise CutError(f"line {number}: capacitor needs two nets and a value")
            elements.append(("C", words[0], words[1:3], words[3:]))
        elif head.startswith("x"):
            first_parameter = next((i for i, word in enumerate(words) if "=" in word), len(words))
            if first_parameter != 6:
                raise CutError(f"line {number}: device needs four nets and a model")
            elements.append(("X", words[0], words[1:5], words[5:]))
        else:
            raise CutError(f"line {number}: unexpected element {words[0]}")
    if ports is None or not ended:
        raise CutError(f"no complete .subckt {name}")
    if not elements:
        raise CutError(f".subckt {name} holds no element")
    return ports, elements


# ----------------------------------------------------------------------------
# Cut
# ----------------------------------------------------------------------------
def idle_level(net):
    for pattern, level in IDLE:
        if re.fullmatch(pattern, net):
            return level
    raise CutError(f"net {net} has no idle level")


def cut(ports, elements, bitlines=BITLINES):
    """Kept elements with their nets renamed, and the idle level of each tied net."""
    missing = [net for net in bitlines if net not in ports]
    if missing:
        raise CutError(f"ports missing: {' '.join(missing)}")

    kept_nets = set(bitlines)
    while True:
        grown = set(kept_nets)
        for kind, _, nets, _ in elements:
            if kind == "X" and kept_nets.intersection(nets):
                grown.update(net for net in nets if READ_PORT.fullmatch(net))
        if grown == kept_nets:
            break
        kept_nets = grown

    kept = []
    tied = {}
    for kind, name, nets, rest in elements:
        if not kept_nets.intersection(nets):
            continue
        renamed = []
        for net in nets:
            if net in kept_nets:
                renamed.append(net)
            else:
                tied[net] = idle_level(net)
                renamed.append(tied[net])
        kept.append((kind, name, renamed, rest))
    return kept, tied


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def netlist(kept, source, bitlines=BITLINES):
    lines = [
        f"* {SUBCIRCUIT}.spice, generated by scripts/cut_bitline.py from {source}. Do not edit.",
        BANNER,
        f"* {SUBCIRCUIT}.spice    extracted read bitlines {bitlines[0]} to {bitlines[-1]}",
        BANNER,
        f".subckt {SUBCIRCUIT} {' '.join(bitlines)} VDD VSS",
    ]
    lines += [" ".join([name, *nets, *rest]) for _, name, nets, rest in kept]
    lines.append(f".ends {SUBCIRCUIT}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)

    try:
        ports, elements = parse(arguments.source.read_text())
        kept, _ = cut(ports, elements)
    except (OSError, CutError) as error:
        print(f"cut_bitline: {arguments.source}: {error}", file=sys.stderr)
        return 1

    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(netlist(kept, arguments.source.as_posix()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
