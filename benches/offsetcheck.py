# ----------------------------------------------------------------------------
# offsetcheck.py    trim codes of the known-offset macro copy
# ----------------------------------------------------------------------------
"""Judges a run of the offsets bench from its log.

    python3 benches/offsetcheck.py [FOLDER]

FOLDER (default $SIGNOFF_DIR) holds run.log. Prints each latch's final code
and wrong_order, the number of neighbouring latches, taken in the order of
their planted offsets, whose codes do not rise with the offset.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import offsets  # noqa: E402
from readcheck import HIGH_SHARE, LOW_SHARE, RunError, measures, post  # noqa: E402

TRIM_BITS = 4


def level_bit(name, level, vdd):
    if level is None:
        raise RunError(f"{name} failed")
    if level > HIGH_SHARE * vdd:
        return 1
    if level < LOW_SHARE * vdd:
        return 0
    raise RunError(f"{name} = {level:g} V lies between the logic levels")


def codes(found, vdd):
    """[final code of latch 0, 1, ...] from the trim pin levels."""
    result = []
    for latch in range(len(offsets.OFFSETS_MV)):
        code = 0
        for bit in range(TRIM_BITS):
            name = f"latch{latch}_trim{bit}"
            if name not in found:
                raise RunError(f"the log has no result for {name}")
            code |= level_bit(name, found[name], vdd) << bit
        result.append(code)
    return result


def wrong_order(latch_codes, offsets_mv):
    """Neighbours in offset order whose codes do not rise strictly."""
    order = sorted(range(len(offsets_mv)), key=lambda latch: offsets_mv[latch])
    return sum(latch_codes[high] <= latch_codes[low] for low, high in zip(order, order[1:]))


def judge(folder, vdd):
    log = Path(folder, "run.log")
    if not log.is_file():
        raise RunError(f"{log} is missing")
    found = measures(log.read_text(errors="replace"))
    latch_codes = codes(found, vdd)
    if "done_level" not in found:
        raise RunError("the log has no result for done_level")
    done = level_bit("done_level", found["done_level"], vdd)
    result = {f"code{latch}": code for latch, code in enumerate(latch_codes)}
    result["wrong_order"] = wrong_order(latch_codes, offsets.OFFSETS_MV) if done else len(latch_codes) - 1
    return result


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit(f"usage: {argv[0]} [FOLDER]")
    post("offsetcheck", argv[1] if len(argv) == 2 else None, judge)


if __name__ == "__main__":
    main(sys.argv)
