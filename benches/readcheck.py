# ----------------------------------------------------------------------------
# readcheck.py    bit errors and calibration cycles of a macro run
# ----------------------------------------------------------------------------
"""Judges a function or pattern run from its log and saved waveforms.

    python3 benches/readcheck.py NAME [FOLDER]

FOLDER (default $SIGNOFF_DIR) holds run.log and waves.txt. Prints
bit_errors, cal_cycles and newton_per_cycle.
"""

import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sequence  # noqa: E402

SAMPLE_DELAY_NS = 60.0
LOW_SHARE = 0.2
HIGH_SHARE = 0.8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def measures(text):
    """{name: seconds or None where ngspice reports the measure failed}."""
    found = {}
    for line in text.splitlines():
        if match := re.match(rf"^(\w+)\s*=\s*({NUMBER})\s+targ=", line.strip()) or \
                re.match(rf"^(\w+)\s*=\s*({NUMBER})\s*$", line.strip()):
            found[match[1].lower()] = float(match[2])
        elif match := re.match(r"^\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", line.strip(), re.I) or \
                re.match(r"^(\w+)\s*=\s*failed\s*$", line.strip()):
            found[match[1].lower()] = None
    return found


def waves(path):
    """{vector name: array} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RunError(f"{path} holds no data")
    names = lines[0].split()
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise RunError(f"{path}: rows do not match the header {names}")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise RunError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def iterations(text):
    match = re.search(r"Transient iterations\s*=\s*(\d+)", text)
    if not match:
        raise RunError("the log has no transient iteration count (rusage traniter)")
    return int(match[1])


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------
def sample(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise RunError(f"sample time {at:.4g} s lies outside the run")
    return float(numpy.interp(at, time, signal))


def rising_crossings(time, signal, level):
    above = signal > level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def cal_cycles(time, clock, reset, done, vdd):
    """Rising clock edges from reset release up to and including the one after which CAL_DONE rose."""
    released = rising_crossings(time, reset, vdd / 2)
    finished = rising_crossings(time, done, vdd / 2)
    if len(released) == 0:
        raise RunError("reset never released")
    finished = finished[finished > released[0]]
    if len(finished) == 0:
        return None
    edges = rising_crossings(time, clock, vdd / 2)
    return int(numpy.count_nonzero((edges > released[0]) & (edges < finished[0])))


def bit_errors(reads, falls, time, outputs, vdd):
    """Wrong bits over every expected read; a read with no RWLM fall is wrong in every bit."""
    errors = 0
    for number, read in enumerate(reads):
        fall = falls.get(f"rf{number}")
        if fall is None:
            errors += sequence.BITS
            continue
        at = fall + SAMPLE_DELAY_NS * 1e-9
        for bit in range(sequence.BITS):
            level = sample(time, outputs[bit], at)
            wanted = (read.expected >> bit) & 1
            seen = 1 if level > HIGH_SHARE * vdd else 0 if level < LOW_SHARE * vdd else None
            errors += seen != wanted
    return errors


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def judge(name, folder, vdd):
    log = Path(folder, "run.log")
    if not log.is_file():
        raise RunError(f"{log} is missing")
    text = log.read_text(errors="replace")
    found = measures(text)
    reads = sequence.expected_reads(name)
    missing = [f"rf{number}" for number in range(len(reads)) if f"rf{number}" not in found]
    if missing:
        raise RunError(f"the log has no result for {', '.join(missing[:3])}")
    vectors = waves(Path(folder, "waves.txt"))
    try:
        time = vectors["time"]
        outputs = [vectors[f"v(q{bit})"] for bit in range(sequence.BITS)]
        clock, reset, done = vectors["v(clk)"], vectors["v(rst_n)"], vectors["v(cal_done)"]
    except KeyError as error:
        raise RunError(f"waves.txt lacks {error}") from None
    result = {"bit_errors": bit_errors(reads, found, time, outputs, vdd)}
    cycles = cal_cycles(time, clock, reset, done, vdd)
    if cycles is not None:
        result["cal_cycles"] = cycles
    result["newton_per_cycle"] = iterations(text) / (time[-1] / (sequence.PERIOD_NS * 1e-9))
    return result


def post(tool, folder, judge_run, form="{}"):
    """Runs a post script's judge on its run folder (FOLDER, else SIGNOFF_DIR)
    at the supply that signoff sets (SIGNOFF_VDD) and prints each figure as
    'key = value'; exits with the reason when either is missing or the run
    can't be judged."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit(f"{tool}: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        result = judge_run(folder, float(vdd))
    except RunError as error:
        sys.exit(f"{tool}: {error}")
    for key, value in result.items():
        print(f"{key} = " + form.format(value))


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in sequence.SEQUENCES:
        sys.exit(f"usage: {argv[0]} {{{'|'.join(sequence.SEQUENCES)}}} [FOLDER]")
    post("readcheck", argv[2] if len(argv) == 3 else None,
         lambda folder, vdd: judge(argv[1], folder, vdd), "{:.6g}")


if __name__ == "__main__":
    main(sys.argv)
