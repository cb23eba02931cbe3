# ----------------------------------------------------------------------------
# test_offsets.py    known-offset macro copy and its code check
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offsetcheck  # noqa: E402
import offsets  # noqa: E402
from readcheck import RunError  # noqa: E402

VDD = 0.55
CORE = offsets.joined((ROOT / "cells" / "sirten_core.spice").read_text())
TOP = offsets.joined((ROOT / "cells" / "sirten.spice").read_text())


def log_text(latch_codes, done=VDD):
    lines = [f"latch{latch}_trim{bit} = {VDD if (code >> bit) & 1 else 0.002:g}"
             for latch, code in enumerate(latch_codes) for bit in range(4)]
    lines.append(f"done_level = {done:g}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Macro copy
# ----------------------------------------------------------------------------
def test_copy_puts_one_source_before_each_latch_reference():
    copied = offsets.offset_core(CORE)
    for latch, offset in enumerate(offsets.OFFSETS_MV):
        assert f"Voffset{latch} sref_offset{latch} SREF{latch} dc {offset:g}m" in copied
        assert f"Xsa{latch} SAIN{latch} sref_offset{latch} SAE" in copied
    assert ".include ../../cells/sirten_array.spice" in copied


def test_probes_follow_the_core_wiring():
    lines = offsets.probe(CORE, TOP)
    assert lines[0].startswith(".meas tran latch0_trim0 find v(xdut.trim0)")
    assert lines[4].startswith(".meas tran latch1_trim0 find v(xdut.trim4)")


def test_probes_follow_crossed_trim_wires():
    crossed = CORE.replace("TRIM0  TRIM1  TRIM2  TRIM3  CAL Q0", "TRIM4  TRIM5  TRIM6  TRIM7  CAL Q0")
    crossed = crossed.replace("TRIM4  TRIM5  TRIM6  TRIM7  CAL Q1", "TRIM0  TRIM1  TRIM2  TRIM3  CAL Q1")
    assert crossed != CORE
    lines = offsets.probe(crossed, TOP)
    assert "v(xdut.trim4)" in lines[0] and "v(xdut.trim0)" in lines[4]


def test_copy_refuses_a_core_without_four_latches():
    with pytest.raises(offsets.NetlistError):
        offsets.offset_core(CORE.replace("sirten_latch", "other_latch", 1))


# ----------------------------------------------------------------------------
# Code check
# ----------------------------------------------------------------------------
def test_codes_that_rise_with_the_offset_pass():
    assert offsetcheck.wrong_order([12, 3, 9, 6], (30, -30, 10, -10)) == 0


def test_swapped_latches_are_counted():
    assert offsetcheck.wrong_order([3, 12, 9, 6], (30, -30, 10, -10)) == 2


def test_reversed_codes_are_counted():
    assert offsetcheck.wrong_order([3, 12, 6, 9], (30, -30, 10, -10)) == 3
    assert offsetcheck.wrong_order([12, 3, 9, 6], (-30, 30, -10, 10)) == 3


def test_equal_codes_are_counted():
    assert offsetcheck.wrong_order([9, 3, 9, 6], (30, -30, 10, -10)) == 1


def test_judge_reads_codes_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text(log_text([12, 3, 9, 6]))
    assert offsetcheck.judge(tmp_path, VDD) == {"code0": 12, "code1": 3, "code2": 9, "code3": 6, "wrong_order": 0}


def test_unfinished_calibration_counts_every_pair(tmp_path):
    (tmp_path / "run.log").write_text(log_text([12, 3, 9, 6], done=0.001))
    assert offsetcheck.judge(tmp_path, VDD)["wrong_order"] == 3


@pytest.mark.parametrize("text", [
    log_text([12, 3, 9, 6]).replace("latch2_trim1", "latch2_trimx"),
    log_text([12, 3, 9, 6]).replace(f"latch1_trim0 = {VDD:g}", "latch1_trim0 = 0.275"),
    log_text([12, 3, 9, 6]).replace(f"latch1_trim0 = {VDD:g}", "latch1_trim0 = failed"),
    log_text([12, 3, 9, 6]).replace("done_level", "done_levels"),
])
def test_judge_refuses_missing_or_garbled_logs(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RunError):
        offsetcheck.judge(tmp_path, VDD)


def test_judge_refuses_a_missing_log(tmp_path):
    with pytest.raises(RunError):
        offsetcheck.judge(tmp_path, VDD)
