# ----------------------------------------------------------------------------
# spice.py    ngspice runs of the model bench
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A run that takes longer than this has hung
RUN_SECONDS = 1800

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"no such command|unable to open|^undefined parameter|too (few|many) parameters",
                   re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()#.\[\]]*)\s*=\s*(\S+)", re.M)


class SimulationError(RuntimeError):
    pass


# ============================================================================
# Header
# ============================================================================

def mismatch_header(text):
    """The corner's header with the MOS sections swapped for their mismatch
    sections, so every instance draws its own mismatch."""
    swapped, count = re.subn(r"(?im)^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_(?:tt|ss|ff|sf|fs))\s*$",
                             r"\1_mismatch", text)
    if count != 2:
        raise SimulationError(f"the header names {count} MOS sections, 2 expected")
    return swapped


def without_klu(text):
    """The header with KLU taken out of its options, for .noise."""
    return re.sub(r"(?im)^(\.option\b.*?)\s+klu\b", r"\1", text)


# ============================================================================
# Runs
# ============================================================================

def run(folder, name, title, parts, environment=None):
    """Write a deck of the given parts into folder/name.sp, run it in batch,
    and return its log. Any error line, a non-zero exit or a time-out fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n" + "\n".join(parts) + "\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as stop:
        raise SimulationError(f"{deck} ran past {RUN_SECONDS} s") from stop
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = ERROR.findall(text)
    if done.returncode != 0 or errors:
        first = next((line for line in text.splitlines() if ERROR.search(line)), f"exit {done.returncode}")
        raise SimulationError(f"{deck}: {first.strip()}")
    return text


def figures(text, names):
    """The last value printed as 'name = number' for each name, as floats."""
    found = {}
    for name, value in FIGURE.findall(text):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name.lower() not in found:
            raise SimulationError(f"{name} was not printed")
        try:
            number = float(found[name.lower()])
        except ValueError as bad:
            raise SimulationError(f"{name} = {found[name.lower()]!r} is no number") from bad
        if not math.isfinite(number):
            raise SimulationError(f"{name} is not finite")
        values[name] = number
    return values


def sections(text, marker):
    """The log cut at each line 'marker N', as {N: text after it}."""
    parts = re.split(rf"(?m)^{re.escape(marker)}\s+(\S+)\s*$", text)
    return dict(zip(parts[1::2], parts[2::2]))
