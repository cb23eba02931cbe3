# ----------------------------------------------------------------------------
# test_readcheck.py    read check of the macro benches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readcheck  # noqa: E402
import sequence  # noqa: E402

VDD = 0.55


def square_clock(time, period=100e-9, first=50e-9):
    phase = numpy.mod(time - first, period)
    return numpy.where((time >= first) & (phase < period / 2), VDD, 0.0)


def step(time, at, rising=True):
    level = numpy.where(time >= at, VDD, 0.0)
    return level if rising else VDD - level


# ----------------------------------------------------------------------------
# Log and waveform files
# ----------------------------------------------------------------------------
def test_measures_reads_values_and_failures():
    text = "\n".join([
        "Error: measure  rf1  when(WHEN) : out of interval",
        " .meas tran rf1 when v(xdut.xcore.rwlm5)=0.275 fall=1 from=1550n to=1600n failed!",
        "rf0                 =   1.45800e-06",
        "tpd                 =   1.305359e-09 targ=  1.230536e-08 trig=  1.100000e-08",
    ])
    found = readcheck.measures(text)
    assert found == {"rf0": pytest.approx(1.458e-6), "rf1": None, "tpd": pytest.approx(1.305359e-9)}


def test_waves_reads_named_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q0) v(clk)\n 0.0 0.1 0.2\n 1e-9 0.3 0.4\n 2e-9 0.5 0.6\n")
    vectors = readcheck.waves(path)
    assert list(vectors) == ["time", "v(q0)", "v(clk)"]
    assert vectors["v(clk)"] == pytest.approx([0.2, 0.4, 0.6])


@pytest.mark.parametrize("text", [
    " time v(q0)\n 0.0 0.1\n 1e-9 garbled\n 2e-9 0.3\n",
    " time v(q0)\n 0.0 0.1 0.9\n 1e-9 0.2 0.9\n 2e-9 0.3 0.9\n",
    " time v(q0)\n 2e-9 0.1\n 1e-9 0.2\n 3e-9 0.3\n",
    " time v(q0)\n",
])
def test_waves_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(readcheck.RunError):
        readcheck.waves(path)


def test_waves_refuses_a_missing_file(tmp_path):
    with pytest.raises(readcheck.RunError):
        readcheck.waves(tmp_path / "waves.txt")


def test_iterations():
    assert readcheck.iterations("Transient iterations = 12345\nTransient timepoints = 5") == 12345
    with pytest.raises(readcheck.RunError):
        readcheck.iterations("Transient timepoints = 5")


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------
def test_rising_crossings_finds_only_rising_edges():
    time = numpy.linspace(0, 10, 101)
    ramp_up = numpy.clip(time - 2, 0, 1) * VDD
    assert readcheck.rising_crossings(time, ramp_up, VDD / 2) == pytest.approx([2.5])
    assert len(readcheck.rising_crossings(time, VDD - ramp_up, VDD / 2)) == 0


def test_cal_cycles_counts_edges_between_release_and_done():
    time = numpy.arange(0, 2e-6, 0.5e-9)
    clock = square_clock(time)
    reset = step(time, 134e-9)
    done = step(time, 1070e-9)
    # rising edges at 150, 250, ... 1050 ns lie between 134 and 1070 ns
    assert readcheck.cal_cycles(time, clock, reset, done, VDD) == 10
    late = step(time, 1570e-9)
    assert readcheck.cal_cycles(time, clock, reset, late, VDD) == 15


def test_cal_cycles_is_none_without_done_and_fails_without_reset():
    time = numpy.arange(0, 1e-6, 0.5e-9)
    clock = square_clock(time)
    never = numpy.zeros_like(time)
    assert readcheck.cal_cycles(time, clock, step(time, 134e-9), never, VDD) is None
    with pytest.raises(readcheck.RunError):
        readcheck.cal_cycles(time, clock, never, step(time, 500e-9), VDD)


def test_sample_outside_the_run_fails():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(readcheck.RunError):
        readcheck.sample(time, time, 2e-6)


# ----------------------------------------------------------------------------
# Bit errors
# ----------------------------------------------------------------------------
def two_reads():
    return [sequence.Read(20, 0, 0, 0b1010), sequence.Read(21, 0, 1, 0b0101)]


def outputs_for(time, words, falls):
    """Q waveforms that change 30 ns after each RWLM fall to the given word."""
    outputs = []
    for bit in range(4):
        level = numpy.zeros_like(time)
        for word, fall in zip(words, falls):
            level = numpy.where(time >= fall + 30e-9, VDD * ((word >> bit) & 1), level)
        outputs.append(level)
    return outputs


def test_bit_errors_counts_wrong_bits():
    time = numpy.arange(0, 3e-6, 1e-9)
    falls = {"rf0": 2.058e-6, "rf1": 2.158e-6}
    right = outputs_for(time, [0b1010, 0b0101], falls.values())
    assert readcheck.bit_errors(two_reads(), falls, time, right, VDD) == 0
    one_wrong = outputs_for(time, [0b1010, 0b0100], falls.values())
    assert readcheck.bit_errors(two_reads(), falls, time, one_wrong, VDD) == 1
    swapped = outputs_for(time, [0b0101, 0b1010], falls.values())
    assert readcheck.bit_errors(two_reads(), falls, time, swapped, VDD) == 8


def test_a_read_that_never_happened_is_wrong_in_every_bit():
    time = numpy.arange(0, 3e-6, 1e-9)
    falls = {"rf0": 2.058e-6, "rf1": None}
    outputs = outputs_for(time, [0b1010, 0b0101], [2.058e-6, 2.158e-6])
    assert readcheck.bit_errors(two_reads(), falls, time, outputs, VDD) == 4


def test_a_level_between_the_rails_is_wrong():
    time = numpy.arange(0, 3e-6, 1e-9)
    falls = {"rf0": 2.058e-6, "rf1": 2.158e-6}
    outputs = [numpy.full_like(time, VDD / 2) for bit in range(4)]
    assert readcheck.bit_errors(two_reads(), falls, time, outputs, VDD) == 8


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
def test_judge_fails_without_a_log(tmp_path):
    with pytest.raises(readcheck.RunError):
        readcheck.judge("function", tmp_path, VDD)


def test_judge_fails_when_a_read_measure_is_absent(tmp_path):
    (tmp_path / "run.log").write_text("rf0 = 2.2e-06\nTransient iterations = 100\n")
    with pytest.raises(readcheck.RunError, match="rf1"):
        readcheck.judge("function", tmp_path, VDD)


def test_judge_counts_a_whole_function_run(tmp_path):
    reads = sequence.expected_reads("function")
    falls = [sequence.rise_ns(read.cycle) * 1e-9 + 8e-9 for read in reads]
    end = sequence.rise_ns(sequence.cycles("function") - 1) * 1e-9 + 50e-9
    time = numpy.arange(0, end, 1e-9)
    outputs = outputs_for(time, [read.expected for read in reads], falls)
    columns = [time, *outputs, step(time, 1070e-9), square_clock(time), step(time, 134e-9)]
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in numpy.array(columns).T)
    (tmp_path / "waves.txt").write_text(" time v(q0) v(q1) v(q2) v(q3) v(cal_done) v(clk) v(rst_n)\n" + rows + "\n")
    log = [f"rf{number} = {fall:.6e}" for number, fall in enumerate(falls)] + ["Transient iterations = 6200"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    result = readcheck.judge("function", tmp_path, VDD)
    assert result["bit_errors"] == 0
    assert result["cal_cycles"] == 10
    assert result["newton_per_cycle"] == pytest.approx(6200 / (end / 100e-9), rel=1e-3)
