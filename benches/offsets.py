# ----------------------------------------------------------------------------
# offsets.py    macro copy with known latch offsets
# ----------------------------------------------------------------------------
"""Writes a test copy of the macro whose four latches carry known offsets.

    python3 benches/offsets.py FOLDER

FOLDER lies two levels below the project (build/offsets) and receives
sirten.spice (the macro top), offsets_core.spice (the core
with a source in series with each latch's SREF pin) and probe.spice (one
measure per trim pin of each latch, on the net that the core wires to it).
The copy is made from the committed netlists as they stand, so a wiring
slip in them reaches the copy.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# Offsets in mV, latch 0 first; the order differs from the bit order so that
# crossed wires between any two latches change the order of the codes
OFFSETS_MV = (30.0, -30.0, 10.0, -10.0)
END_NS = 1650.0

LATCH = re.compile(r"^(Xsa(\d+))((?:\s+\S+)+?)\s+(sirten_latch)\s*$", re.I | re.M)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
def joined(text):
    """Netlist lines with + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return "\n".join(lines)


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.I | re.M)
    if not match:
        raise NetlistError(f"no .subckt {name}")
    return match[1].split()


def instance_nets(text, instance, cell):
    match = re.search(rf"^{instance}\s+(.*)\s+{cell}\s*$", text, re.I | re.M)
    if not match:
        raise NetlistError(f"no instance {instance} of {cell}")
    return match[1].split()


def latch_trims(core):
    """{latch: [net of TRIM0..TRIM3 pins]} in the core."""
    trims = {}
    for match in LATCH.finditer(core):
        nets = match[3].split()
        if len(nets) != 11:
            raise NetlistError(f"{match[1]} has {len(nets)} nets, 11 expected")
        trims[int(match[2])] = nets[3:7]
    if sorted(trims) != list(range(len(OFFSETS_MV))):
        raise NetlistError(f"latches {sorted(trims)} found, 0 to {len(OFFSETS_MV) - 1} expected")
    return trims


def probe_node(net, core_ports, core_nets):
    """Node name under the bench's xdut for a net of the core."""
    names = [port.lower() for port in core_ports]
    if net.lower() in names:
        return f"xdut.{core_nets[names.index(net.lower())].lower()}"
    return f"xdut.xcore.{net.lower()}"


# ----------------------------------------------------------------------------
# Copy
# ----------------------------------------------------------------------------
def offset_core(core):
    def insert(match):
        latch = int(match[2])
        nets = match[3].split()
        reference = nets[1]
        nets[1] = f"sref_offset{latch}"
        return (f"Voffset{latch} sref_offset{latch} {reference} dc {OFFSETS_MV[latch]:g}m\n"
                f"{match[1]} {' '.join(nets)} {match[4]}")
    copied, count = LATCH.subn(insert, core)
    if count != len(OFFSETS_MV):
        raise NetlistError(f"{count} latches found, {len(OFFSETS_MV)} expected")
    return re.sub(r"^\.include\s+sirten_array\.spice", ".include ../../cells/sirten_array.spice",
                  copied, flags=re.I | re.M)


def offset_top(top):
    top = re.sub(r"^\.include\s+sirten_core\.spice", ".include offsets_core.spice", top, flags=re.I | re.M)
    return re.sub(r"^\.include\s+sirten_cal\.spice", ".include ../../cells/sirten_cal.spice",
                  top, flags=re.I | re.M)


def probe(core, top):
    trims = latch_trims(core)
    ports = subckt_ports(core, "sirten_core")
    nets = instance_nets(top, "Xcore", "sirten_core")
    if len(nets) != len(ports):
        raise NetlistError(f"Xcore has {len(nets)} nets for {len(ports)} ports")
    nodes = {(latch, bit): probe_node(net, ports, nets) for latch, pins in sorted(trims.items())
             for bit, net in enumerate(pins)}
    lines = [f".meas tran latch{latch}_trim{bit} find v({node}) at={END_NS - 10:g}n"
             for (latch, bit), node in nodes.items()]
    lines.append(f".meas tran done_level find v(cal_done) at={END_NS - 10:g}n")
    lines.append(".save v(cal_done) " + " ".join(f"v({node})" for node in dict.fromkeys(nodes.values())))
    lines.append(f".param offsets_end={END_NS:g}n")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} FOLDER")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    core = joined((CELLS / "sirten_core.spice").read_text())
    top = joined((CELLS / "sirten.spice").read_text())
    banner = "* generated by benches/offsets.py from the committed netlists; do not edit\n"
    try:
        (folder / "offsets_core.spice").write_text(banner + offset_core(core))
        (folder / "sirten.spice").write_text(banner + offset_top(top))
        (folder / "probe.spice").write_text(banner + "\n".join(probe(core, top)) + "\n")
    except NetlistError as error:
        sys.exit(f"offsets: {error}")


if __name__ == "__main__":
    main(sys.argv)
