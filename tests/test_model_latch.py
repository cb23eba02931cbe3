# ----------------------------------------------------------------------------
# test_model_latch.py    log reading of the latch model runs
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import latch, spice  # noqa: E402

OFFSET_LOG = """\
Override trtol to 7 for xspice 'A' devices
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
37: condition met: stop  when time > 3.14e-06
doAnalyses: pause requested
simulation interrupted
search_limit_mv = 6.4000000000e+01
calibration_cycles = 1.1000000000e+01
raw_mv_0 = -1.5625000000e+01
raw_mv_1 = 2.3875000000e+01
raw_mv_2 = 1.2500000000e-01
raw_mv_3 = -3.3750000000e+00
residual_mv_0 = 1.2500000000e-01
residual_mv_1 = -2.6250000000e+00
residual_mv_2 = 8.7500000000e-01
residual_mv_3 = -1.2500000000e-01
code_0 = 6.0000000000e+00
code_1 = 1.2000000000e+01
code_2 = 8.0000000000e+00
code_3 = 0.0000000000e+00
Total analysis time (seconds) = 140.2
Transient iterations = 48213
ngspice-45 done
"""

NOISE_LOG = """\
Using SPARSE 1.3 as Direct Linear Solver
sae_rise            =  2.265965e-09
outcm_fall          =  4.265965e-09
integration_time = 2.0000000000e-09
Using SPARSE 1.3 as Direct Linear Solver
ngspice-45 done
"""


def replaced(text, name, value):
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.splitlines()]
    return "\n".join(lines)


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} ="))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_figures_reads_named_values():
    found = latch.figures("sae_rise            =  2.265965e-09\nraw_mv_0 = -1.5625e+01\nNo. of Data Rows : 1\n")
    assert found == {"sae_rise": "2.265965e-09", "raw_mv_0": "-1.5625e+01"}
    assert latch.figure(found, "raw_mv_0") == -15.625


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "garbled", "1.2.3"])
def test_figure_refuses_a_value_that_is_no_finite_number(value):
    with pytest.raises(latch.SimulationError):
        latch.figure({"raw_mv_0": value}, "raw_mv_0")


def test_figure_refuses_a_missing_name():
    with pytest.raises(latch.SimulationError):
        latch.figure({"raw_mv_0": "1"}, "raw_mv_1")


def test_iterations():
    assert latch.iterations(OFFSET_LOG) == 48213
    with pytest.raises(latch.SimulationError):
        latch.iterations(without(OFFSET_LOG, "Transient iterations"))


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------
def test_offsets_keeps_each_latch_and_sign():
    result = latch.offsets(OFFSET_LOG)
    assert result["raw_mv"] == [-15.625, 23.875, 0.125, -3.375]
    assert result["residual_mv"] == [0.125, -2.625, 0.875, -0.125]
    assert result["codes"] == [6, 12, 8, 0]
    assert result["calibration_cycles"] == 11
    assert result["newton_iterations"] == 48213


@pytest.mark.parametrize("name", ["raw_mv_3", "residual_mv_0", "code_2", "search_limit_mv", "calibration_cycles"])
def test_offsets_refuses_a_missing_figure(name):
    with pytest.raises(latch.SimulationError):
        latch.offsets(without(OFFSET_LOG, name))


@pytest.mark.parametrize("name, value", [
    ("residual_mv_2", "nan"),
    ("raw_mv_1", "1.25e+0x"),
    ("code_1", "7.5"),
    ("code_3", "16"),
    ("code_0", "-1"),
    ("search_limit_mv", "0"),
])
def test_offsets_refuses_a_garbled_figure(name, value):
    with pytest.raises(latch.SimulationError):
        latch.offsets(replaced(OFFSET_LOG, name, value))


@pytest.mark.parametrize("value", ["6.3875000000e+01", "-6.3875000000e+01"])
def test_offsets_refuses_a_trip_point_at_the_end_of_the_search(value):
    with pytest.raises(latch.SimulationError):
        latch.offsets(replaced(OFFSET_LOG, "raw_mv_2", value))
    edge = float(value) - math.copysign(0.25, float(value))
    assert latch.offsets(replaced(OFFSET_LOG, "raw_mv_2", f"{edge:.10e}"))["raw_mv"][2] == edge


# ----------------------------------------------------------------------------
# Error lines
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "Error: no such vector outcm_fall",
    "Error on line 42 :",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-21: trouble with node \"xsa0.outp\"",
    "tran simulation(s) aborted",
    "Instance: a.xcal.acontrol   Message: d_cosim failed to load simulation binary x.so.",
    "meas tran outcm_fall when outcm=0.4125 fall=1 failed!",
    "Undefined parameter [vdd]",
])
def test_error_lines_are_found(line):
    assert spice.error_lines(f"Circuit: x\n{line}\nngspice-45 done\n") == [line]


def test_ordinary_lines_are_no_errors():
    assert spice.error_lines(OFFSET_LOG + NOISE_LOG + "Note: Starting dynamic gmin stepping\n") == []


# ----------------------------------------------------------------------------
# Noise spectrum and window
# ----------------------------------------------------------------------------
def test_spectrum_reads_the_columns(tmp_path):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" frequency         inoise_spectrum  \n 1.0e+03  6.6e-07 \n 1.0e+04  2.1e-07 \n")
    frequency, density = latch.spectrum(path)
    assert frequency == pytest.approx([1e3, 1e4])
    assert density == pytest.approx([6.6e-7, 2.1e-7])


@pytest.mark.parametrize("text", [
    "",
    " frequency inoise_spectrum\n",
    " frequency inoise_spectrum\n 1e3 6e-7\n",
    " frequency onoise_spectrum\n 1e3 6e-7\n 1e4 2e-7\n",
    " frequency inoise_spectrum\n 1e3 6e-7\n 1e4 garbled\n",
    " frequency inoise_spectrum\n 1e3 6e-7\n 1e4 nan\n",
    " frequency inoise_spectrum\n 1e4 6e-7\n 1e3 2e-7\n",
    " frequency inoise_spectrum\n 1e3 6e-7 1\n 1e4 2e-7 1\n",
])
def test_spectrum_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises(latch.SimulationError):
        latch.spectrum(path)


def test_spectrum_refuses_a_missing_file(tmp_path):
    with pytest.raises(latch.SimulationError):
        latch.spectrum(tmp_path / "noise_spectrum.txt")


def test_band_noise_of_white_noise():
    frequency = numpy.logspace(3, 11, 401)
    density = numpy.full_like(frequency, 20e-9)
    expected = 20e-9 * math.sqrt(250e6 - 1e3)
    assert latch.band_noise(frequency, density, 250e6) == pytest.approx(expected, rel=1e-6)
    assert latch.band_noise(frequency, density, 1e9) == pytest.approx(2 * 20e-9 * math.sqrt(250e6), rel=1e-3)


def test_band_noise_ends_at_the_bandwidth():
    frequency = numpy.logspace(3, 11, 401)
    density = numpy.where(frequency > 300e6, 1e-6, 20e-9)
    assert latch.band_noise(frequency, density, 250e6) == pytest.approx(20e-9 * math.sqrt(250e6), rel=1e-3)


def test_band_noise_adds_flicker_noise():
    frequency = numpy.logspace(3, 11, 2001)
    corner = 1e6
    density = 20e-9 * numpy.sqrt(1 + corner / frequency)
    # 1/f from 1 kHz adds corner * ln(bandwidth / 1 kHz) of white-noise power
    expected = 20e-9 * math.sqrt(250e6 - 1e3 + corner * math.log(250e6 / 1e3))
    assert latch.band_noise(frequency, density, 250e6) == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Whole calls on a stand-in for ngspice
# ----------------------------------------------------------------------------
def stand_in(tmp_path, monkeypatch, log, status=0, spectrum=None, pause=0):
    """Puts a script named ngspice on the PATH that prints log and writes spectrum in its folder."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "log.txt").write_text(log)
    lines = ["#!/bin/sh", f"sleep {pause} > /dev/null 2>&1", f"cat '{tools / 'log.txt'}'"]
    if spectrum is not None:
        (tools / "spectrum.txt").write_text(spectrum)
        lines.append(f"cp '{tools / 'spectrum.txt'}' {latch.SPECTRUM}")
    lines.append(f"exit {status}")
    script = tools / "ngspice"
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    library = tools / "sirten_cal_cosim.so"
    library.write_text("")
    monkeypatch.setattr(latch, "CONTROLLER_LIBRARY", library)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.55\n")
    netlist.write_text("* cells\n")
    return header, netlist, tmp_path / "run"


def white_spectrum(density=20e-9):
    rows = [f" {frequency:.10e} {density:.10e}" for frequency in numpy.logspace(3, 11, 401)]
    return "\n".join([" frequency inoise_spectrum", *rows]) + "\n"


def test_residual_offsets_reads_its_run(tmp_path, monkeypatch):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, OFFSET_LOG)
    result = latch.residual_offsets(header, netlist, folder)
    assert result["residual_mv"] == [0.125, -2.625, 0.875, -0.125]
    deck = (folder / "model_latch.sp").read_text().splitlines()
    assert deck[0] == latch.OFFSET_BODY.read_text().splitlines()[0]
    includes = [header, netlist, folder / "sirten_cal.spice"]
    assert deck[1:4] == [f'.include "{path.resolve()}"' for path in includes]
    assert "$ROOT" not in (folder / "sirten_cal.spice").read_text()


@pytest.mark.parametrize("log, status", [
    (OFFSET_LOG.replace("ngspice-45 done", "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted"), 0),
    (OFFSET_LOG, 1),
    (without(OFFSET_LOG, "residual_mv_1"), 0),
])
def test_residual_offsets_fails_with_ngspice(tmp_path, monkeypatch, log, status):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, log, status)
    with pytest.raises(latch.SimulationError):
        latch.residual_offsets(header, netlist, folder)


def test_latch_noise_reads_its_run(tmp_path, monkeypatch):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, NOISE_LOG, spectrum=white_spectrum())
    result = latch.latch_noise(header, netlist, folder)
    assert result["integration_ns"] == pytest.approx(2.0)
    assert result["bandwidth_mhz"] == pytest.approx(250.0)
    assert result["density_nv"] == pytest.approx(20.0)
    assert result["noise_mv"] == pytest.approx(1e3 * 20e-9 * math.sqrt(250e6), rel=1e-3)
    includes = [header, netlist]
    assert (folder / "model_noise.sp").read_text().splitlines()[1:3] == [f'.include "{path.resolve()}"' for path in includes]


@pytest.mark.parametrize("log, spectrum", [
    (NOISE_LOG.replace("Using SPARSE 1.3", "Using KLU"), white_spectrum()),
    (without(NOISE_LOG, "integration_time"), white_spectrum()),
    (replaced(NOISE_LOG, "integration_time", "-2e-09"), white_spectrum()),
    (NOISE_LOG + "Error: no such vector outcm_fall\n", white_spectrum()),
    (NOISE_LOG, None),
    (NOISE_LOG, " frequency inoise_spectrum\n 1e3 6e-7\n 1e4 2e-7\n"),
])
def test_latch_noise_fails_with_ngspice(tmp_path, monkeypatch, log, spectrum):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, log, spectrum=spectrum)
    with pytest.raises(latch.SimulationError):
        latch.latch_noise(header, netlist, folder)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, NOISE_LOG, spectrum=white_spectrum())
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(latch.SimulationError):
        latch.latch_noise(header, netlist, folder)


def test_a_missing_controller_fails(tmp_path, monkeypatch):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, OFFSET_LOG)
    monkeypatch.setattr(latch, "CONTROLLER_LIBRARY", tmp_path / "nowhere.so")
    with pytest.raises(latch.SimulationError, match="make cosim"):
        latch.residual_offsets(header, netlist, folder)


def test_a_slow_ngspice_fails(tmp_path, monkeypatch):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, NOISE_LOG, spectrum=white_spectrum(), pause=5)
    monkeypatch.setattr(spice, "TIMEOUT_S", 1)
    with pytest.raises(latch.SimulationError, match="ran past"):
        latch.latch_noise(header, netlist, folder)


def test_a_missing_header_fails(tmp_path, monkeypatch):
    header, netlist, folder = stand_in(tmp_path, monkeypatch, NOISE_LOG, spectrum=white_spectrum())
    header.unlink()
    with pytest.raises(latch.SimulationError):
        latch.latch_noise(header, netlist, folder)
