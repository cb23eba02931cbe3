# ----------------------------------------------------------------------------
# test_crossings.py    figure reading of the crossing runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

BOUNDS = {"cell.hnm_mv": [("hold_margin", 70, None)],
          "halfselect.rbl_excursion_mv": [("half_select", None, 10)]}


def test_locked_rows_are_read():
    bounds = crossings.limits()
    assert bounds["cell.hnm_mv"] == [("hold_margin", 70, None)]
    assert ("half_select", None, 10) in bounds["halfselect.rbl_excursion_mv"]
    assert "pattern_0v50" not in [row for rows in bounds.values() for row, _, _ in rows]


def test_minimum_met_and_missed():
    output = "cell ss_hot vdd=0.55: hnm_mv=70.5\n"
    assert crossings.summary("cell", output, BOUNDS) == ("hnm_mv=70.5", ["hold_margin met"])
    output = "cell ss_hot vdd=0.55: hnm_mv=35.2\n"
    assert crossings.summary("cell", output, BOUNDS)[1] == ["hold_margin missed"]


def test_maximum_met_and_missed():
    met = "halfselect fs_cold vdd=0.55: rbl_excursion_mv=4.8\n"
    missed = "halfselect fs_cold vdd=0.55: rbl_excursion_mv=20.1\n"
    assert crossings.summary("halfselect", met, BOUNDS)[1] == ["half_select met"]
    assert crossings.summary("halfselect", missed, BOUNDS)[1] == ["half_select missed"]


def test_run_without_figure_misses_its_rows():
    figures, rows = crossings.summary("cell", "ngspice: timestep too small\n", BOUNDS)
    assert figures == "no figure: ngspice: timestep too small"
    assert rows == ["hold_margin missed (no figure)"]


def test_garbled_figure_misses_every_row():
    output = "cell ss_hot vdd=0.55: hnm_mv=nan-ish\n"
    assert crossings.summary("cell", output, BOUNDS)[1] == ["every row missed"]


def test_reason_of_unjudged_row_is_kept():
    output = ("halfselect x vdd=0.55: rbl_excursion_mv=0.17937\n"
              "row half_select, not measured: rbl_excursion_mv is 0.17937 against at most 10 mV\n")
    assert crossings.stopped(output).startswith(", row half_select, not measured")
    assert crossings.stopped("row half_select, met on the schematic: 2.4 mV\n") == ""
    assert crossings.stopped("") == ""
