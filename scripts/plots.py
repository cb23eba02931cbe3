#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet PNGs generated from signoff runs
# ----------------------------------------------------------------------------
"""Draws the datasheet plots from the folders of `signoff sim` runs.

    python3 scripts/plots.py access    RUN_FOLDER        [--out PNG] [--label TEXT]
    python3 scripts/plots.py butterfly RUN_FOLDER        [--out PNG] [--label TEXT]
    python3 scripts/plots.py trim      RUN_FOLDER        [--out PNG] [--label TEXT]
    python3 scripts/plots.py leakage   VALUES_CSV ROW    [--out PNG]

A run folder is build/signoff/sirten.sim.BENCH/spec/BENCH/POINT. The PNGs
in doc/ other than the layout pictures are made by this script and are
committed with it.
"""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

ACCESS_WAVES = "access_waves.txt"
HOLD_SWEEPS = ("hold_q_forced.txt", "hold_qb_forced.txt")
ACCESS_NODES = ("v(xdut.rwlm63)", "v(xdut.rwlm62)", "v(xdut.sain0)", "v(xdut.sref0)",
                "v(xdut.sae)", "v(q0)")
HOLD_NODES = ("v(xc.q)", "v(xc.qb)")
TRIP_CODES = (0, 7, 8, 15)
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIP = re.compile(rf"^trip_code(\d+)_mv = ({NUMBER})\s*$")

# 600 x 400 pixels
SIZE = (6.0, 4.0)
DPI = 100


class InputError(ValueError):
    """A run file that is missing a part or can't be read."""


# ============================================================================
# Readers
# ============================================================================

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def read_columns(path, names):
    """{name: [values]} of an ngspice wrdata file written with one scale and vector names."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 3:
        raise InputError(f"{path}: {len(lines) - 1} data lines")

    columns = {name: [] for name in header}
    for count, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise InputError(f"{path}, line {count}: {len(fields)} fields, {len(header)} expected")
        for name, field in zip(header, fields):
            columns[name].append(number(field, f"{path}, line {count}"))

    scale = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise InputError(f"{path}: {header[0]} does not rise on every line")
    return {"scale": scale, **{name: columns[name] for name in names}}


def read_trips(log):
    """{code: trip point in mV} from the trimspan run log, each code printed exactly once."""
    trips = {}
    for line in log.splitlines():
        if not line.startswith("trip_code"):
            continue
        found = TRIP.match(line)
        if not found:
            raise InputError(f"unparsed line {line!r}")
        code = int(found.group(1))
        if code in trips:
            raise InputError(f"trip_code{code}_mv printed twice")
        trips[code] = number(found.group(2), f"trip_code{code}_mv")
    missing = [code for code in TRIP_CODES if code not in trips]
    if missing:
        raise InputError("no trip point for code " + ", ".join(str(code) for code in missing))
    return {code: trips[code] for code in TRIP_CODES}


# A row with samples gives two values under one point (both ends of its
# 3 sigma range), so every value is kept in file order.
def read_values(path, row):
    """[(where, value)] and the unit of one row of a signoff spec/values.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUES_COLUMNS:
            raise InputError(f"{path}: columns {reader.fieldnames}, {VALUES_COLUMNS} expected")
        entries = []
        units = set()
        for line in reader:
            if None in line or None in line.values():
                raise InputError(f"{path}, line {reader.line_num}: {len(VALUES_COLUMNS)} fields expected")
            if line["row"] != row:
                continue
            entries.append((line["where"], number(line["value"], f"{path}, line {reader.line_num}")))
            units.add(line["unit"])
    if not entries:
        raise InputError(f"{path}: no row {row}")
    if len(units) != 1:
        raise InputError(f"{path}: {row} given in units {sorted(units)}")
    return entries, units.pop()


# ============================================================================
# Plots
# ============================================================================

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8})
    return pyplot, *pyplot.subplots(figsize=SIZE, dpi=DPI)


# A palette of 256 colours keeps each PNG near 20 kB, since the lines are
# antialiased and a full-colour PNG of the waveforms passes 60 kB.
def save(pyplot, picture, axes, png):
    from PIL import Image

    axes.grid(True, linewidth=0.3)
    picture.tight_layout()
    buffer = io.BytesIO()
    picture.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(picture)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(png, optimize=True)


def plot_access(waves, label, png):
    pyplot, picture, axes = figure()
    time = [1e9 * value for value in waves["scale"]]
    traces = {"v(xdut.rwlm63)": ("RWLM63 (read of ones)",  "tab:blue",   "-"),
              "v(xdut.rwlm62)": ("RWLM62 (read of zeros)", "tab:orange", "-"),
              "v(xdut.sain0)":  ("SAIN0",                  "tab:green",  "-"),
              "v(xdut.sref0)":  ("SREF0",                  "tab:red",    "--"),
              "v(xdut.sae)":    ("SAE",                    "tab:purple", "-"),
              "v(q0)":          ("Q0",                     "black",      "-")}
    for node in ACCESS_NODES:
        name, colour, style = traces[node]
        axes.plot(time, waves[node], linewidth=0.9, color=colour, linestyle=style, label=name)
    axes.set_xlim(240, 450)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Read of ones then zeros, bit 0, {label}")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    save(pyplot, picture, axes, png)


def plot_butterfly(q_forced, qb_forced, label, png):
    pyplot, picture, axes = figure()
    axes.plot(q_forced["v(xc.q)"], q_forced["v(xc.qb)"], linewidth=1.0, label="q forced")
    axes.plot(qb_forced["v(xc.q)"], qb_forced["v(xc.qb)"], linewidth=1.0, label="qb forced")
    top = max(max(q_forced["v(xc.qb)"]), max(qb_forced["v(xc.q)"]))
    axes.set_xlim(0, top)
    axes.set_ylim(0, top)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(f"Hold butterfly, {label}")
    axes.legend(loc="upper right", fontsize=7)
    save(pyplot, picture, axes, png)


def plot_trim(trips, label, png):
    pyplot, picture, axes = figure()
    axes.plot(list(trips), list(trips.values()), marker="o", linewidth=1.0)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xticks(range(16))
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point, bitline - VREF (mV)")
    axes.set_title(f"Trim transfer at codes 0, 7, 8 and 15, {label}")
    save(pyplot, picture, axes, png)


def plot_leakage(entries, unit, row, png):
    pyplot, picture, axes = figure()
    points = list(dict.fromkeys(where for where, _ in entries))
    axes.plot([points.index(where) for where, _ in entries], [value for _, value in entries],
              linestyle="none", marker="o")
    axes.set_xticks(range(len(points)), points, fontsize=7)
    axes.set_xlim(-0.5, len(points) - 0.5)
    axes.set_ylabel(f"{row} ({unit})")
    axes.set_title(f"{row} at each corner")
    save(pyplot, picture, axes, png)


# ============================================================================
# Command line
# ============================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff runs.")
    parser.add_argument("plot", choices=["access", "butterfly", "trim", "leakage"])
    parser.add_argument("source", type=Path, help="run folder, or values.csv for leakage")
    parser.add_argument("row", nargs="?", help="row of values.csv, for leakage")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--label", help="point named in the title, by default the run folder's name")
    options = parser.parse_args(arguments)
    if (options.plot == "leakage") != (options.row is not None):
        parser.error("a row is given with leakage and only there")

    defaults = {"access": "read_waveform.png", "butterfly": "hold_butterfly.png",
                "trim": "trim_transfer.png", "leakage": "leakage_corners.png"}
    png = options.out or ROOT / "doc" / defaults[options.plot]
    label = options.label or options.source.resolve().name

    # Every input is read before matplotlib is loaded, so a bad run fails
    # even where matplotlib is not installed.
    try:
        if options.plot == "access":
            waves = read_columns(options.source / ACCESS_WAVES, ACCESS_NODES)
            plot_access(waves, label, png)
        elif options.plot == "butterfly":
            sweeps = [read_columns(options.source / name, HOLD_NODES) for name in HOLD_SWEEPS]
            plot_butterfly(*sweeps, label, png)
        elif options.plot == "trim":
            trips = read_trips((options.source / "run.log").read_text())
            plot_trim(trips, label, png)
        else:
            entries, unit = read_values(options.source, options.row)
            plot_leakage(entries, unit, options.row, png)
    except (InputError, OSError, UnicodeDecodeError, csv.Error) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
