# ----------------------------------------------------------------------------
# spice.py    ngspice runs of the model bench
# ----------------------------------------------------------------------------

import math
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A run that takes longer than this has hung
TIMEOUT_S = 20 * 60

ERROR_LINE = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|interrupted due to error"
    r"|cannot open|unable to open|failed to load|no such (?:vector|command)|undefined parameter"
    r"|too (?:few|many) parameters|is not a valid|unknown subckt|\bmeas\w*\b.*\bfailed",
    re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()#.\[\]]*)\s*=\s*(\S+)")


class SimulationError(Exception):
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

def deck_text(body, includes):
    """The body's title line, then an .include of each file, then the rest of the body."""
    title, _, rest = body.partition("\n")
    return "\n".join([title, *(f'.include "{Path(path).resolve()}"' for path in includes), rest])


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck, folder):
    """Runs ngspice -b on deck in folder; returns its log and its CPU seconds."""
    for path in deck["includes"]:
        if not Path(path).is_file():
            raise SimulationError(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck["name"]
    path.write_text(deck_text(deck["body"], deck["includes"]))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              errors="replace", timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past its limit of {TIMEOUT_S} s on {path}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    text = done.stdout + done.stderr
    path.with_suffix(".log").write_text(text)
    if errors := error_lines(text):
        raise SimulationError(f"ngspice on {path}: {errors[0]}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice on {path} exited with {done.returncode}")
    return text, cpu


# ============================================================================
# Reading the log
# ============================================================================

def figures(text):
    """{name: text of the value} of every 'name = value' line; a later line wins."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            found[match[1].lower()] = match[2]
    return found


def figure(found, name):
    name = name.lower()
    if name not in found:
        raise SimulationError(f"the log has no figure {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise SimulationError(f"{name} = {found[name]} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {found[name]} is not finite")
    return value


def values(text, names):
    """The last value printed under each name, as floats."""
    found = figures(text)
    return {name: figure(found, name) for name in names}


def sections(text, marker):
    """The log cut at each line 'marker N', as {N: text after it}."""
    parts = re.split(rf"(?m)^{re.escape(marker)}\s+(\S+)\s*$", text)
    return dict(zip(parts[1::2], parts[2::2]))
