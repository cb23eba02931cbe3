# ----------------------------------------------------------------------------
# test_plots.py    readers of the datasheet plot script
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402

TRIMSPAN_LOG = """\
span_mv = 45.25
trip_code0_mv = 52.5
trip_code7_mv = 3.75
trip_code8_mv = -4.25
trip_code15_mv = -41
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ============================================================================
# Waveform columns
# ============================================================================

def test_columns_known_answer():
    columns = plots.read_columns(CASES / "plots_waves.txt", ("v(b)", "v(a)"))
    assert columns["scale"] == [0.0, 1e-9, 2.5e-9]
    assert columns["v(a)"] == [0.55, 0.4, 0.1]
    assert columns["v(b)"] == [-1e-3, 0.2, 0.55]


def test_columns_missing_node():
    with pytest.raises(plots.InputError, match="v\\(c\\)"):
        plots.read_columns(CASES / "plots_waves.txt", ("v(a)", "v(c)"))


@pytest.mark.parametrize("body", [
    " 0 0.5\n 1e-9 0.4 0.3\n 2e-9 0.1 0.2\n",
    " 0 0.5 0.1\n 1e-9 0.4x 0.3\n 2e-9 0.1 0.2\n",
    " 0 0.5 0.1\n 1e-9 nan 0.3\n 2e-9 0.1 0.2\n",
    " 0 0.5 0.1\n 2e-9 0.4 0.3\n 1e-9 0.1 0.2\n",
    " 0 0.5 0.1\n",
    "",
])
def test_columns_garbled(tmp_path, body):
    path = write(tmp_path, "waves.txt", (" time v(a) v(b)\n" if body else "") + body)
    with pytest.raises(plots.InputError):
        plots.read_columns(path, ("v(a)", "v(b)"))


# ============================================================================
# Trip points
# ============================================================================

def test_trips_known_answer():
    assert plots.read_trips(TRIMSPAN_LOG) == {0: 52.5, 7: 3.75, 8: -4.25, 15: -41.0}


@pytest.mark.parametrize("log", [
    TRIMSPAN_LOG.replace("trip_code7_mv = 3.75\n", ""),
    TRIMSPAN_LOG + "trip_code8_mv = -4.25\n",
    TRIMSPAN_LOG.replace("3.75", "3.7.5"),
    TRIMSPAN_LOG.replace("-41", "nan"),
    "",
])
def test_trips_garbled(log):
    with pytest.raises(plots.InputError):
        plots.read_trips(log)


# ============================================================================
# Values of a row
# ============================================================================

def test_values_known_answer():
    entries, unit = plots.read_values(CASES / "plots_values.csv", "cell_leakage")
    assert entries == [("tt vdd=0.75", 310.5), ("ss vdd=0.75", 95.25), ("ff vdd=0.75", 1180.0),
                       ("sf vdd=0.75", -25.0)]
    assert unit == "pA"


def test_values_of_sampled_row_keep_both_ends():
    entries, unit = plots.read_values(CASES / "plots_values.csv", "hold_margin")
    assert [value for _, value in entries] == [222.4, 249.8]
    assert unit == "mV"


def test_values_missing_row():
    with pytest.raises(plots.InputError, match="no row"):
        plots.read_values(CASES / "plots_values.csv", "model.cell_leakage_pa")


@pytest.mark.parametrize("text", [
    "row,where,value\ncell_leakage,tt,1\n",
    "row,where,value,unit,netlist\ncell_leakage,tt,1.2e,pA,schematic\n",
    "row,where,value,unit,netlist\ncell_leakage,tt,1,pA\n",
    "row,where,value,unit,netlist\ncell_leakage,tt,1,pA,schematic,extra\n",
    "row,where,value,unit,netlist\ncell_leakage,tt,1,pA,schematic\ncell_leakage,ff,2,nA,schematic\n",
    "",
])
def test_values_garbled(tmp_path, text):
    path = write(tmp_path, "values.csv", text)
    with pytest.raises(plots.InputError):
        plots.read_values(path, "cell_leakage")


# ============================================================================
# Command line
# ============================================================================

def test_missing_run_folder_fails(tmp_path, capsys):
    for plot in ("access", "butterfly", "trim"):
        assert plots.main([plot, str(tmp_path / "none"), "--out", str(tmp_path / "x.png")]) == 1
    assert "plots:" in capsys.readouterr().err
    assert not (tmp_path / "x.png").exists()


def test_garbled_run_fails(tmp_path):
    write(tmp_path, "run.log", TRIMSPAN_LOG.replace("-41", "-4-1"))
    write(tmp_path, "access_waves.txt", " time v(q0)\n 0 0.5\n 1e-9 0.4\n")
    assert plots.main(["trim", str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert plots.main(["access", str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1


def test_missing_or_garbled_values_fail(tmp_path):
    out = str(tmp_path / "x.png")
    assert plots.main(["leakage", str(tmp_path / "values.csv"), "cell_leakage", "--out", out]) == 1
    write(tmp_path, "values.csv", "row;where;value\n")
    assert plots.main(["leakage", str(tmp_path / "values.csv"), "cell_leakage", "--out", out]) == 1


def test_leakage_needs_a_row():
    with pytest.raises(SystemExit) as stopped:
        plots.main(["leakage", str(CASES / "plots_values.csv")])
    assert stopped.value.code != 0
