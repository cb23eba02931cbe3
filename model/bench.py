# ----------------------------------------------------------------------------
# bench.py    model bench: block runs, fit, and the read path
# ----------------------------------------------------------------------------
"""Fits the read-margin model at one corner and compares it with the
extracted read path at the same corner.

Run by signoff as a command bench, from the project's root, with the
corner's header in $SIGNOFF_HEADER, the listed cells in $SIGNOFF_NETLIST
and a run folder in $SIGNOFF_DIR. Every figure comes from a run made here,
and nothing is kept between runs.
"""

import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import fit, latch, margin, spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"

# Instances of each cell figure, every one its own mismatch draw
READ_CELLS = 200
LEAK_CELLS = 200
HOLD_CELLS = 100

# Steps of the slopes and the word ground, V
DV_BITLINE = 0.25
DV_GROUND  = 0.03
DV_DRIVER  = 0.02

# Time from the window run's start to a settled word ground, s
WINDOW_LEAD = 12e-9

# Swing of the bitline capacitance run, and a capacitance that sets how
# long it runs (three times the time this would take)
SWING             = 0.2
CAPACITANCE_GUESS = 50e-15

# Ones in the word the read path discharges
WORD_ONES = 4


# ============================================================================
# Decks
# ============================================================================

def body(name):
    """A bench deck without its title line."""
    return (BENCHES / name).read_text().split("\n")[1:]


def simulate(folder, name, title, includes, lines):
    """Runs a deck of the given title, includes and lines, and returns its log."""
    deck = {"name": f"{name}.sp", "body": "\n".join([title, *lines]), "includes": includes}
    return spice.run(deck, folder)[0]


def cell_blocks():
    """Instance lines of the cell run: read, leak and hold cells."""
    lines, nodesets, reads, leaks, holds = [], [], [], [], []
    for k in range(READ_CELLS):
        lines += [f"xr{k} high low rbl_r{k} low low high gnd_r{k} vdd 0 sirten_bitcell",
                  f"vr{k} rblsrc rbl_r{k} 0",
                  f"vg{k} gnd_r{k} gndsrc 0"]
        nodesets.append(f".nodeset v(xr{k}.q)={{vdd}} v(xr{k}.qb)=0")
        reads.append(f"i(vr{k})")
    for k in range(LEAK_CELLS):
        lines += [f"xl{k} high low rbl_l{k} low low high low vdd 0 sirten_bitcell",
                  f"vl{k} rblsrc rbl_l{k} 0"]
        nodesets.append(f".nodeset v(xl{k}.q)=0 v(xl{k}.qb)={{vdd}}")
        leaks.append(f"i(vl{k})")
    for k in range(HOLD_CELLS):
        lines += [f"xh{k} high high high low low low high vdd_h{k} 0 sirten_bitcell",
                  f"vh{k} vdd vdd_h{k} 0"]
        nodesets.append(f".nodeset v(xh{k}.q)={{vdd}} v(xh{k}.qb)=0")
        holds.append(f"i(vh{k})")
    states = [f"v(xr{k}.q)" for k in range(READ_CELLS)] + [f"v(xl{k}.q)" for k in range(LEAK_CELLS)] \
        + [f"v(xh{k}.q)" for k in range(HOLD_CELLS)]
    return lines + nodesets, reads, leaks, holds, states


def window_block(words):
    """Instance lines of the window run, a row driver and the four cells of
    its word for each word, each cell on a bitline of the measured
    capacitance, and the measures of the bitlines at the window's ends."""
    lines, measures, names = [], [], []
    for word in range(words):
        lines.append(f"xd{word} high low low low low low wse wwl{word} rwl{word} "
                     f"idle{word}_0 idle{word}_1 idle{word}_2 rwlm{word} vdd 0 sirten_rowdrv")
        for bit in range(WORD_ONES):
            cell = f"{word}_{bit}"
            lines += [f"xw{cell} high low rbl_w{cell} low low rwl{word} rwlm{word} vdd 0 sirten_bitcell",
                      f"cw{cell} rbl_w{cell} 0 {{bitline}}",
                      f".ic v(xw{cell}.q)={{vdd}} v(xw{cell}.qb)=0 v(rbl_w{cell})={{vdd}}"]
            measures += [f"meas tran begin_{cell} find v(rbl_w{cell}) at=$&start",
                         f"meas tran end_{cell} find v(rbl_w{cell}) at=$&stop"]
            names.append(cell)
    return lines, measures, names


def print_lines(names, per_line=10):
    return ["print " + " ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]


# ============================================================================
# Block runs
# ============================================================================

def cells(header, netlist, folder):
    """Read current at two bitline levels and two word grounds, read-port
    leakage and hold current, for many instances of the extracted cell."""
    instances, reads, leaks, holds, states = cell_blocks()
    steps = {"full": (0.0, 0.0), "bitline": (DV_BITLINE, 0.0), "ground": (0.0, DV_GROUND)}
    control = [".control", "set num_threads=1", "let vsup = @vsup[dc]"]
    for name, (bitline, ground) in steps.items():
        control += [f"let level = vsup - {bitline}", "alter vbl dc = $&level",
                    f"alter vgnd dc = {ground}", "op", f"echo step {name}"]
        control += print_lines(reads + leaks + holds + states)
    control += ["quit", ".endc"]
    text = simulate(folder, "cells", "SIRTEN model cells", [header, netlist],
                    body("model_cells.sp") + instances + control)
    vdd = supply(header)
    found = {}
    for name, part in spice.sections(text, "step").items():
        values = spice.values(part, reads + leaks + holds + states)
        found[name] = values
        wrong = [node for node in states if (values[node] > vdd / 2) != node.startswith(("v(xr", "v(xh"))]
        if wrong:
            raise spice.SimulationError(f"step {name}: {len(wrong)} cells hold the wrong state, first {wrong[0]}")
    if set(found) != set(steps):
        raise spice.SimulationError(f"cell run printed steps {sorted(found)}")
    full = found["full"]
    return {
        "read":        [full[name] for name in reads],
        "read_low":    [found["bitline"][name] for name in reads],
        "read_ground": [found["ground"][name] for name in reads],
        "leak":        [full[name] for name in leaks],
        "hold":        [full[name] for name in holds],
        "vdd":         vdd,
    }


def supply(header):
    """The corner's vdd from a header file."""
    found = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if not found:
        raise spice.SimulationError(f"{header} sets no vdd")
    return float(found[1])


def window(header, netlist, folder, sense_time, capacitance):
    """Read currents of many words, each cell on its own word ground and on
    a bitline of the given capacitance, averaged over the sense time from
    the fall of the first word's RWLM to within 10% of its settled level.
    Returns the currents and the median bitline level over the window."""
    lines, measures, names = window_block(READ_CELLS // WORD_ONES)
    stop = WINDOW_LEAD + sense_time
    control = [".control", "set num_threads=1",
               "save rwlm0 " + " ".join(f"rbl_w{name}" for name in names), "run",
               f"meas tran settled find v(rwlm0) at={WINDOW_LEAD:.6g}",
               "let level = settled + (@vsup[dc] - settled) / 10",
               "meas tran start when v(rwlm0)=$&level fall=1",
               f"let stop = start + {sense_time:.6g}"] + measures + ["quit", ".endc"]
    text = simulate(folder, "window", "SIRTEN model window", [header, netlist],
                    [f".param stop={stop:.6g} bitline={capacitance:.6g}"] + body("model_window.sp") + lines + control)
    found = spice.values(text, [f"{end}_{name}" for name in names for end in ("begin", "end")])
    currents = [capacitance * (found[f"begin_{name}"] - found[f"end_{name}"]) / sense_time for name in names]
    levels = [(found[f"begin_{name}"] + found[f"end_{name}"]) / 2 for name in names]
    return currents, float(np.median(levels))


def bitline(header, netlist, folder, sink):
    """Release kick and capacitance of RBL15 with its sense load, from a
    sink of the given current."""
    stop = 8e-9 + 3 * SWING * CAPACITANCE_GUESS / sink
    text = simulate(folder, "bitline", "SIRTEN model bitline", [header, netlist],
                    [f".param sink={sink:.6g} stop={stop:.6g}"] + body("model_bitline.sp"))
    found = spice.values(text, ["kick", "t_start", "t_end"])
    return found["kick"], fit.capacitance(sink, found["t_start"], found["t_end"], SWING)


def ground(header, netlist, folder):
    """Conductance of the selected word's RWLM pull-down."""
    text = simulate(folder, "ground", "SIRTEN model ground", [header, netlist],
                    [f".param dv_ground={DV_DRIVER}"] + body("model_ground.sp"))
    return fit.conductance(spice.values(text, ["ground_current"])["ground_current"], DV_DRIVER)


def read_path(header, netlist, folder):
    """Differentials at SAE of the extracted read path, in V, and the
    sense times, in s."""
    core = (ROOT / "cells" / "sirten_core.spice").read_text()
    core, count = re.subn(r"(?im)^\.include\s+sirten_array\.spice\s*$", "", core)
    if count != 1:
        raise spice.SimulationError("the core no longer includes the array as expected")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "core.spice").write_text(core)
    includes = [header, netlist, Path(folder) / "core.spice", BENCHES / "core_harness.spice",
                ROOT / "build" / "stim" / "access.spice"]
    text = simulate(folder, "read", "SIRTEN model read path", includes, body("model_read.sp"))
    return spice.values(text, ["sense_one_ns", "sense_zero_ns", "differential_one_mv",
                               "differential_zero_mv", "ground_one_mv"])


# ============================================================================
# Model at the corner
# ============================================================================

def main():
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = header_path.read_text()

    nominal = folder / "nominal.spice"
    nominal.write_text(header)
    mismatch = folder / "mismatch.spice"
    mismatch.write_text(spice.mismatch_header(header))
    quiet = folder / "noise.spice"
    quiet.write_text(spice.without_klu(header))

    # cells and word ground
    currents = cells(mismatch, netlist, folder)
    conductance = ground(nominal, netlist, folder)
    vdd = currents["vdd"]
    median, sigma = fit.lognormal(currents["read"], "read current")
    leak, leak_sigma = fit.lognormal(currents["leak"], "read-port leakage")
    hold = fit.lognormal(currents["hold"], "hold current")[0]
    cell = margin.Cell(
        read_current=median,
        read_sigma_ln=sigma,
        drain_slope=fit.drain_slope(currents["read"], currents["read_low"], DV_BITLINE),
        ground_slope=fit.ground_slope(currents["read"], currents["read_ground"], DV_GROUND),
        leak_current=leak,
        leak_sigma_ln=leak_sigma,
    )

    # read path, whose sense times set the model's windows
    path = read_path(nominal, netlist, folder)

    # word ground, window current and bitline of the median cell
    draft = margin.Bitline(vdd=vdd, vref=vdd - 0.05, kick=0.0, capacitance=1.0, sense_time=1.0,
                           word_conductance=conductance)
    word = margin.word_ground(cell, draft, WORD_ONES)
    kick, capacitance = bitline(nominal, netlist, folder,
                                median * math.exp(-word / cell.ground_slope))
    averaged, level = window(mismatch, netlist, folder, path["sense_one_ns"] * 1e-9, capacitance)
    cell = dataclasses.replace(cell, dynamic=fit.dynamic(averaged, median * (1 + cell.drain_slope * (level - vdd)),
                                                         word, cell.ground_slope))

    # latch
    residual = latch.residual_offsets(mismatch, netlist, folder)
    noise = latch.latch_noise(quiet, netlist, folder)
    offset_sigma = fit.offset([value / 1e3 for value in residual["residual_mv"]])
    sensing = margin.Latch(offset_mean=0.0, offset_sigma=offset_sigma, noise_sigma=noise["noise_mv"] / 1e3)

    # model against the read path
    def line(sense_ns):
        return margin.Bitline(vdd=vdd, vref=vdd - 0.05, kick=kick, capacitance=capacitance,
                              sense_time=sense_ns * 1e-9, word_conductance=conductance)

    one = line(path["sense_one_ns"])
    zero = line(path["sense_zero_ns"])
    reads = margin.differentials(cell, one)
    model = {
        "discharge": reads["discharge"],
        "hold":      margin.differentials(cell, zero)["hold"],
    }
    simulated = {"discharge": path["differential_one_mv"] / 1e3, "hold": path["differential_zero_mv"] / 1e3}
    error = margin.error_pct(model, simulated)
    weak = reads["weak"]
    probability = margin.fail_probability(cell, one, sensing)

    figures = {
        "read_current_ua":          median * 1e6,
        "read_sigma_ln":            sigma,
        "drain_slope_per_v":        cell.drain_slope,
        "ground_slope_mv":          cell.ground_slope * 1e3,
        "window_factor":            cell.dynamic,
        "leak_current_pa":          leak * 1e12,
        "cell_leakage_pa":          hold * 1e12,
        "rbl_capacitance_ff":       capacitance * 1e15,
        "release_kick_mv":          kick * 1e3,
        "word_conductance_us":      conductance * 1e6,
        "word_ground_mv":           word * 1e3,
        "simulated_ground_mv":      path["ground_one_mv"],
        "sense_time_ns":            path["sense_one_ns"],
        "residual_offset_rms_mv":   offset_sigma * 1e3,
        "latch_noise_mv":           noise["noise_mv"],
        "discharge_model_mv":       model["discharge"] * 1e3,
        "discharge_simulated_mv":   path["differential_one_mv"],
        "hold_model_mv":            model["hold"] * 1e3,
        "hold_simulated_mv":        path["differential_zero_mv"],
        "weak_model_mv":            weak * 1e3,
        "differential_error_pct":   error,
        "fail_probability":         probability,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
