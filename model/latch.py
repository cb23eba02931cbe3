# ----------------------------------------------------------------------------
# latch.py    sense-latch offset and noise for the model
# ----------------------------------------------------------------------------
"""Sense-latch inputs of the read-margin model.

Each function writes one deck into its folder, runs ngspice there and
returns the figures of that run. A deck is the body in benches/ under the
caller's header (models, seed, options, temperature, vdd) and netlist (the
project's cells and the kit cells they use). ngspice finds its start-up file
through the caller's environment (SPICE_USERINIT_DIR).
"""

import math
import re
from pathlib import Path

import numpy

from model.spice import SimulationError, figure, figures, run

ROOT = Path(__file__).resolve().parents[1]
OFFSET_BODY = ROOT / "benches" / "model_latch.sp"
NOISE_BODY = ROOT / "benches" / "model_noise.sp"
CONTROLLER = ROOT / "cells" / "sirten_cal.spice"
CONTROLLER_LIBRARY = ROOT / "build" / "cosim" / "sirten_cal_cosim.so"
SPECTRUM = "noise_spectrum.txt"

LATCHES = 4
CODES = 16
SEARCH_STEPS = 9


# ----------------------------------------------------------------------------
# Controller view
# ----------------------------------------------------------------------------
def controller_view(folder):
    """The d_cosim view of the controller, with the project's root in place of $ROOT.

    Only signoff fills in $ROOT. ngspice reads it as text, lower-cases it,
    and the controller's library then fails to load.
    """
    if not CONTROLLER_LIBRARY.is_file():
        raise SimulationError(f"{CONTROLLER_LIBRARY} is missing (make cosim)")
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder, CONTROLLER.name)
    path.write_text(CONTROLLER.read_text().replace("$ROOT", str(ROOT)))
    return path


# ----------------------------------------------------------------------------
# Reading the log
# ----------------------------------------------------------------------------
def iterations(text):
    match = re.search(r"Transient iterations\s*=\s*(\d+)", text)
    if not match:
        raise SimulationError("the log has no transient iteration count (rusage traniter)")
    return int(match[1])


def offsets(text):
    """Raw and residual trip points (mV, signed), final codes and iterations of a model_latch run."""
    found = figures(text)
    limit = figure(found, "search_limit_mv")
    if limit <= 0:
        raise SimulationError(f"search_limit_mv = {limit:g} is not a search range")
    step = 2 * limit / 2 ** SEARCH_STEPS

    def trip(name):
        value = figure(found, name)
        # The last interval at either end also holds every trip point beyond the range.
        if abs(value) > limit - step:
            raise SimulationError(f"{name} = {value:g} mV lies at the end of the +-{limit:g} mV search")
        return value

    def code(name):
        value = figure(found, name)
        if value != round(value) or not 0 <= value < CODES:
            raise SimulationError(f"{name} = {value:g} is no trim code")
        return int(value)

    return {
        "residual_mv": [trip(f"residual_mv_{latch}") for latch in range(LATCHES)],
        "raw_mv": [trip(f"raw_mv_{latch}") for latch in range(LATCHES)],
        "codes": [code(f"code_{latch}") for latch in range(LATCHES)],
        "calibration_cycles": int(figure(found, "calibration_cycles")),
        "newton_iterations": iterations(text),
    }


def spectrum(path):
    """Frequency (Hz) and input-referred noise density (V/sqrt(Hz)) from wrdata with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum"]:
        raise SimulationError(f"{path} does not start with the columns frequency and inoise_spectrum")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != 2:
        raise SimulationError(f"{path} holds no two-column table")
    frequency, density = table.T
    if not numpy.all(numpy.isfinite(table)) or numpy.any(density < 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise SimulationError(f"{path} holds a value that is no noise spectrum")
    return frequency, density


# ----------------------------------------------------------------------------
# Noise over the integration window
# ----------------------------------------------------------------------------
def band_noise(frequency, density, bandwidth):
    """rms (V) of a one-sided density (V/sqrt(Hz)) from the first frequency up to bandwidth."""
    inside = frequency < bandwidth
    band = numpy.append(frequency[inside], bandwidth)
    power = numpy.append(density[inside], numpy.interp(bandwidth, frequency, density)) ** 2
    return math.sqrt(numpy.trapezoid(power, band))


# ----------------------------------------------------------------------------
# Model inputs
# ----------------------------------------------------------------------------
def residual_offsets(header, netlist, folder):
    """Trip points of four latches, each its own mismatch draw, behind one controller.

    One transient (benches/model_latch.sp) bisects each latch's raw trip
    point with the controller in reset (code 1000), lets the controller run
    its own search, and bisects each trip point again at the final code.
    Returns residual_mv and raw_mv (signed, mV, a positive value when the
    trip point lies above SREF), codes, calibration_cycles,
    newton_iterations and cpu_s.
    """
    deck = {"name": "model_latch.sp", "body": OFFSET_BODY.read_text(),
            "includes": [header, netlist, controller_view(folder)]}
    text, cpu = run(deck, folder)
    return offsets(text) | {"cpu_s": cpu}


def latch_noise(header, netlist, folder):
    """Input-referred rms noise of the latch (mV), an estimate from .noise.

    ngspice has no periodic noise analysis and its devices are silent in
    transient, so the figure is an estimate, not a simulation of the clocked
    latch's noise. benches/model_noise.sp biases one latch as at the start
    of its integration phase (SAE high, inputs at VREF, OUTP and OUTN held
    at VDD) and runs .noise from SAIN to OUTP - OUTN. A transient of a
    second latch gives the integration time T_int, from SAE at VDD/2 until
    the output common mode has fallen by VDD/4. The input-referred density
    is integrated from the start of the sweep up to the equivalent noise
    bandwidth of the window, 1/(2 T_int).

    Returns noise_mv, integration_ns, bandwidth_mhz, f_low_hz, density_nv
    (at the bandwidth) and cpu_s.
    """
    deck = {"name": "model_noise.sp", "body": NOISE_BODY.read_text(), "includes": [header, netlist]}
    spectrum_path = Path(folder, SPECTRUM)
    spectrum_path.unlink(missing_ok=True)
    text, cpu = run(deck, folder)
    if "Using KLU" in text:
        raise SimulationError("the noise deck ran on KLU, which breaks .noise")
    window = figure(figures(text), "integration_time")
    if window <= 0:
        raise SimulationError(f"integration_time = {window:g} s is not a window")
    frequency, density = spectrum(spectrum_path)
    bandwidth = 1 / (2 * window)
    if not frequency[0] < bandwidth < frequency[-1]:
        raise SimulationError(f"the noise sweep does not hold the bandwidth {bandwidth:.3g} Hz")
    return {
        "noise_mv": 1e3 * band_noise(frequency, density, bandwidth),
        "integration_ns": 1e9 * window,
        "bandwidth_mhz": 1e-6 * bandwidth,
        "f_low_hz": float(frequency[0]),
        "density_nv": 1e9 * float(numpy.interp(bandwidth, frequency, density)),
        "cpu_s": cpu,
    }
