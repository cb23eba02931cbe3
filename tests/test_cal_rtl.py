# ----------------------------------------------------------------------------
# test_cal_rtl.py    Icarus run of the calibration controller testbench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("calibrations", "failures", "unknown_outputs")

# Trip codes 0 to 16, a search restarted by reset, 40 runs of offset
# latches and 32 of latches at their trip points
CALIBRATIONS = 90


def read_figures(log):
    """Figures the testbench prints as 'name = integer', each exactly once."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise ValueError(f"{name}: printed {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise ValueError(f"{name}: {found[0]!r} is no count")
        figures[name] = int(found[0])
    return figures


# ============================================================================
# Testbench run
# ============================================================================

@pytest.fixture(scope="module")
def simulation():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    run = subprocess.run(["make", "-s", "logic"], cwd=ROOT, check=True, capture_output=True, text=True, timeout=120)
    return run.stdout


def test_every_calibration_ran(simulation):
    assert read_figures(simulation)["calibrations"] == CALIBRATIONS


def test_codes_and_sequence(simulation):
    errors = [line for line in simulation.splitlines() if line.startswith("FAIL")]
    assert read_figures(simulation)["failures"] == 0, "\n".join(errors[:20])


def test_no_unknown_output(simulation):
    assert read_figures(simulation)["unknown_outputs"] == 0


# ============================================================================
# Figure reader
# ============================================================================

def test_reader_known_log():
    log = "FAIL x\ncalibrations = 18\nfailures = 3\nunknown_outputs = 0\n"
    assert read_figures(log) == {"calibrations": 18, "failures": 3, "unknown_outputs": 0}


def test_reader_missing_figure():
    with pytest.raises(ValueError):
        read_figures("calibrations = 18\nfailures = 0\n")


def test_reader_garbled_figure():
    with pytest.raises(ValueError):
        read_figures("calibrations = 18\nfailures = x\nunknown_outputs = 0\n")


def test_reader_repeated_figure():
    with pytest.raises(ValueError):
        read_figures("calibrations = 18\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n")
