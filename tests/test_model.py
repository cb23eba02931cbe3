# ----------------------------------------------------------------------------
# test_model.py    read-margin model, its fit and its run reader
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import fit, margin, spice

CELL = margin.Cell(read_current=1e-6, read_sigma_ln=0.2, drain_slope=0.0, ground_slope=1e9,
                   leak_current=1e-12, leak_sigma_ln=0.5)
LINE = margin.Bitline(vdd=0.55, vref=0.50, kick=0.0, capacitance=30e-15, sense_time=3e-9, word_conductance=1e-3)


# ============================================================================
# Bitline at SAE
# ============================================================================

def test_linear_discharge():
    # 1 uA for 3 ns on 30 fF is 100 mV
    assert margin.discharged(CELL, LINE, 1e-6, ones=0) == pytest.approx(0.45, abs=1e-9)
    assert margin.differentials(CELL, LINE)["discharge"] == pytest.approx(-0.05, abs=1e-4)


def test_drain_slope_follows_the_ode():
    cell = margin.Cell(1e-6, 0.2, 2.0, 1e9, 1e-12, 0.5)
    line = margin.Bitline(0.55, 0.50, 0.0, 30e-15, 30e-9, 1e-3)
    volts, step = 0.55, 1e-12
    for _ in range(30000):
        volts -= 1e-6 * (1 + 2.0 * (volts - 0.55)) * step / 30e-15
    assert margin.discharged(cell, line, 1e-6, ones=0) == pytest.approx(volts, abs=1e-4)


def test_word_ground_without_degeneration():
    # four cells of 1 uA into 1 mS rise 4 mV
    assert margin.word_ground(CELL, LINE, 4) == pytest.approx(4e-3, rel=1e-6)
    assert margin.word_ground(CELL, LINE, 0) == 0


def test_word_ground_cuts_current():
    cell = margin.Cell(1e-6, 0.2, 0.0, 0.036, 1e-12, 0.5)
    line = margin.Bitline(0.55, 0.50, 0.0, 30e-15, 3e-9, 40e-6)
    ground = margin.word_ground(cell, line, 4)
    assert 4e-6 * math.exp(-ground / 0.036) == pytest.approx(40e-6 * ground, rel=1e-6)
    assert margin.discharged(cell, line, 1e-6, ones=4) > margin.discharged(cell, line, 1e-6, ones=1)


def test_hold_droop():
    # 10 pA for 3 ns on 30 fF is 1 uV
    assert margin.held(LINE, 10e-12) == pytest.approx(0.55 - 1e-6, abs=1e-12)


def test_weak_cell_is_weaker():
    found = margin.differentials(CELL, LINE)
    assert found["weak"] > found["discharge"]
    weak = 1e-6 * math.exp(-margin.WEAK_SIGMA * 0.2)
    assert found["weak"] == pytest.approx(0.55 - weak * 3e-9 / 30e-15 - 0.50, abs=1e-4)


# ============================================================================
# Failing-bit probability
# ============================================================================

def test_probability_of_a_fixed_cell():
    # no current spread: P1 = Phi((D1 + mu) / sigma) with D1 = -50 mV, sigma 20 mV
    cell = margin.Cell(1e-6, 0.0, 0.0, 1e9, 1e-15, 0.0)
    line = margin.Bitline(0.55, 0.50, 0.0, 30e-15, 3e-9, 1e9)
    sensing = margin.Latch(0.0, 0.012, 0.016)
    expected = 0.5 * math.erfc(0.05 / 0.020 / math.sqrt(2))
    assert margin.fail_probability(cell, line, sensing) == pytest.approx(expected, rel=1e-3)


def test_probability_takes_the_worse_value():
    # the held 0 has 50 mV and the read 1 has 100 mV, so the 0 sets it
    cell = margin.Cell(2e-6, 0.0, 0.0, 1e9, 1e-15, 0.0)
    line = margin.Bitline(0.55, 0.50, 0.0, 30e-15, 3e-9, 1e9)
    sensing = margin.Latch(0.0, 0.02, 0.0)
    expected = 0.5 * math.erfc(0.05 / 0.02 / math.sqrt(2))
    assert margin.fail_probability(cell, line, sensing) == pytest.approx(expected, rel=1e-3)
    # an offset toward the 1 makes the 0 worse, and the other way round
    lower = margin.Latch(-0.01, 0.02, 0.0)
    assert margin.fail_probability(cell, line, lower) > expected


def test_probability_needs_a_spread():
    with pytest.raises(ValueError):
        margin.fail_probability(CELL, LINE, margin.Latch(0.0, 0.0, 0.0))


# ============================================================================
# Agreement
# ============================================================================

def test_error_picks_the_worst_in_either_order():
    model = {"discharge": -0.110, "hold": 0.046}
    assert margin.error_pct(model, {"discharge": -0.100, "hold": 0.050}) == pytest.approx(10.0)
    assert margin.error_pct(model, {"hold": 0.050, "discharge": -0.100}) == pytest.approx(10.0)
    assert margin.error_pct({"discharge": -0.120, "hold": 0.0495}, {"hold": 0.050, "discharge": -0.100}) \
        == pytest.approx(20.0)


def test_error_catches_a_sign():
    assert margin.error_pct({"discharge": 0.1}, {"discharge": -0.1}) == pytest.approx(200.0)


def test_error_needs_every_case():
    with pytest.raises(KeyError):
        margin.error_pct({"discharge": -0.1}, {"discharge": -0.1, "hold": 0.05})
    with pytest.raises(KeyError):
        margin.error_pct({"discharge": -0.1}, {})
    with pytest.raises(ValueError):
        margin.error_pct({"hold": 0.05}, {"hold": 0.0})


# ============================================================================
# Fit
# ============================================================================

def test_lognormal_known_answer():
    rng = np.random.default_rng(7)
    values = 2e-6 * np.exp(0.3 * rng.standard_normal(4000))
    median, sigma = fit.lognormal(values)
    assert median == pytest.approx(2e-6, rel=0.03)
    assert sigma == pytest.approx(0.3, rel=0.05)


def test_lognormal_rejects_bad_sets():
    with pytest.raises(ValueError):
        fit.lognormal([1e-6] * 5)
    with pytest.raises(ValueError):
        fit.lognormal([1e-6] * 30 + [-1e-9])
    with pytest.raises(ValueError):
        fit.lognormal([1e-6] * 30 + [float("nan")])


def test_slopes():
    # 20% less current 0.25 V lower is 0.8 per V
    assert fit.drain_slope([1e-6] * 30, [0.8e-6] * 30, 0.25) == pytest.approx(0.8)
    # half the current 25 mV up is 25 mV / ln 2
    assert fit.ground_slope([1e-6] * 30, [0.5e-6] * 30, 0.025) == pytest.approx(0.025 / math.log(2))
    with pytest.raises(ValueError):
        fit.ground_slope([1e-6] * 30, [1.2e-6] * 30, 0.025)


def test_capacitance_and_conductance():
    # 1 uA over 6 ns for 200 mV is 30 fF
    assert fit.capacitance(1e-6, 2e-9, 8e-9, 0.2) == pytest.approx(30e-15)
    with pytest.raises(ValueError):
        fit.capacitance(1e-6, 8e-9, 2e-9, 0.2)
    assert fit.conductance(1e-6, 0.02) == pytest.approx(50e-6)
    with pytest.raises(ValueError):
        fit.conductance(-1e-6, 0.02)


def test_offset_rms():
    assert fit.offset([0.003, -0.004]) == pytest.approx(math.sqrt(12.5e-6))
    with pytest.raises(ValueError):
        fit.offset([0.003])
    with pytest.raises(ValueError):
        fit.offset([0.003, float("inf")])


# ============================================================================
# Run reader
# ============================================================================

HEADER = """* run at ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-4 klu
.param vdd=0.55
"""


def test_mismatch_header():
    text = spice.mismatch_header(HEADER)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "res_wcs\n" in text
    with pytest.raises(spice.SimulationError):
        spice.mismatch_header(HEADER.replace("mos_ss\n", "mos_nokit\n", 1))


def test_header_without_klu():
    assert "klu" not in spice.without_klu(HEADER)
    assert "reltol=1e-4" in spice.without_klu(HEADER)


def test_figures():
    log = "t_start = 3.03e-09\nt_end = 1.0254e-08\ni(vr0) = -2.5e-07\n"
    found = spice.values(log, ["t_start", "t_end", "i(vr0)"])
    assert found == {"t_start": 3.03e-9, "t_end": 1.0254e-8, "i(vr0)": -2.5e-7}
    # a measure's line carries its window after the value
    assert spice.values("window_0 = 3.7e-07 from= 5.8e-09 to= 2.6e-08\n", ["window_0"]) == {"window_0": 3.7e-7}
    with pytest.raises(spice.SimulationError):
        spice.values(log, ["t_middle"])
    with pytest.raises(spice.SimulationError):
        spice.values("t_start = failed\n", ["t_start"])
    with pytest.raises(spice.SimulationError):
        spice.values("t_start = nan\n", ["t_start"])


def test_sections():
    log = "head\nstep full\na = 1\nstep bitline\na = 2\n"
    parts = spice.sections(log, "step")
    assert spice.values(parts["full"], ["a"])["a"] == 1
    assert spice.values(parts["bitline"], ["a"])["a"] == 2


def test_kick_lifts_both_values():
    line = margin.Bitline(0.55, 0.50, 0.012, 30e-15, 3e-9, 1e-3)
    assert margin.held(line, 0.0) == pytest.approx(0.562)
    assert margin.discharged(CELL, line, 1e-6, ones=0) == pytest.approx(0.462, abs=1e-9)


def test_dynamic_factor():
    # a window average of 0.3 uA against 1 uA cut to 0.5 uA by the ground
    ground = 0.036 * math.log(2)
    assert fit.dynamic([0.3e-6] * 30, 1e-6, ground, 0.036) == pytest.approx(0.6)
    cell = margin.Cell(1e-6, 0.2, 0.0, 1e9, 1e-12, 0.5, dynamic=0.5)
    assert margin.discharged(cell, LINE, 1e-6, ones=0) == pytest.approx(0.50, abs=1e-9)


# ============================================================================
# Bench decks
# ============================================================================

def test_window_block_names_every_cell_once():
    from model import bench
    lines, measures, names = bench.window_block(3)
    assert len(names) == len(set(names)) == 3 * bench.WORD_ONES
    assert sum(line.endswith("sirten_rowdrv") for line in lines) == 3
    assert len(measures) == 2 * len(names)
    assert all(f"begin_{name} " in measures[2 * k] and f"end_{name} " in measures[2 * k + 1]
               for k, name in enumerate(names))


def test_cell_blocks_name_every_instance_once():
    from model import bench
    lines, reads, leaks, holds, states = bench.cell_blocks()
    assert len(reads) == bench.READ_CELLS and len(leaks) == bench.LEAK_CELLS
    assert len(holds) == bench.HOLD_CELLS
    assert len(set(reads + leaks + holds + states)) == len(reads + leaks + holds + states)
    assert sum(line.startswith(".nodeset") for line in lines) == len(states)


def test_supply_read_from_header(tmp_path):
    from model import bench
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    assert bench.supply(header) == 0.55
    header.write_text(HEADER.replace(".param vdd=0.55\n", ""))
    with pytest.raises(spice.SimulationError):
        bench.supply(header)
