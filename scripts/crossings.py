# ----------------------------------------------------------------------------
# crossings.py    shortest benches at the corner crossings
# ----------------------------------------------------------------------------
"""Runs each block's shortest bench once at the crossings of the ranges.

    python3 scripts/crossings.py [JOBS]

The locked corners hold slow with cold and fast with hot. The crossings
below take the other ends of supply, temperature and the kit's resistor and
capacitor corners. Each corner gets a configuration of its own under
build/crossings, so that parallel runs keep apart, and every run is one
`signoff sim` of one bench. The table goes to doc/crossings.rst.
"""

import concurrent.futures
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.rst"

# name, process, supply, temperature, resistor and capacitor corner
CROSSINGS = [
    ("ff_low_supply", "ff", 0.55, 85, None),
    ("ss_hot",        "ss", 0.55, 85, None),
    ("ss_high_cold",  "ss", 0.75, 0,  None),
    ("fs_cold",       "fs", 0.55, 0,  None),
    ("sf_hot",        "sf", 0.55, 85, None),
    ("ss_best_rc",    "ss", 0.55, 0,  "bcs"),
    ("ff_worst_rc",   "ff", 0.75, 85, "wcs"),
]

# block, bench, extra arguments of signoff sim
BENCHES = [
    ("cell, no mismatch",      "cell",       ["--samples", "0"]),
    ("sense latch and mux",    "trimspan",   []),
    ("read path",              "access",     []),
    ("row path and precharge", "halfselect", []),
]

FIGURE = re.compile(r"^(\w+) (\w+) vdd=([\d.]+): (.*)$")
VALUE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def limits():
    """{figure: [(row, min, max)]} of every non-stretch row, locked and the project's own."""
    found = {}
    for path in ("signoff/sirten.limits.toml", "signoff/sirten.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if not row.get("stretch"):
                found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return found


def config(name, process, vdd, temp, rc):
    lines = ['include = "signoff/sirten.toml"', f'name = "crossings-{name}"', "",
             "[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
             f"temp    = {temp}"]
    if rc:
        lines += [f'res     = "{rc}"', f'cap     = "{rc}"']
    path = FOLDER / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(corner, bench):
    name, _, vdd, _, _ = corner
    block, bench_name, extra = bench
    command = ["signoff", "sim", f"build/crossings/{name}.toml", bench_name,
               "--corner", name, "--at", f"vdd={vdd}", *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / f"{name}.{bench_name}.log").write_text(done.stdout + done.stderr)
    return corner, bench, done.returncode, done.stdout + done.stderr


def summary(bench, output, bounds):
    """Printed figures, and each row's limit that a figure meets or misses.

    A run that printed no figure, or a figure that can't be read, misses
    every row of its bench.
    """
    printed = [match[4] for line in output.splitlines() if (match := FIGURE.match(line.strip()))]
    values = {}
    for item in ", ".join(printed).split(", ") if printed else []:
        match = VALUE.match(item.strip())
        if not match:
            return f"unread figure {item.strip()!r}", ["every row missed"]
        values[match[1]] = float(match[2])
    verdicts = []
    for figure, rows in sorted(bounds.items()):
        name = figure.removeprefix(f"{bench}.")
        if name == figure:
            continue
        for row, low, high in rows:
            if name not in values:
                verdicts.append(f"{row} missed (no figure)")
                continue
            value = values[name]
            met = (low is None or value >= low) and (high is None or value <= high)
            verdicts.append(f"{row} {'met' if met else 'missed'}")
    if not printed:
        last = [line for line in output.splitlines() if line.strip()]
        return "no figure: " + (last[-1] if last else "no output"), verdicts
    return ", ".join(printed), verdicts


def source():
    """Commit and date of the tree that the runs simulated."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    return f"commit {commit}{' with local changes' if dirty else ''}, {date}"


def stopped(output):
    """signoff's own reason for a row it did not judge, if it printed one."""
    for line in output.splitlines():
        if line.startswith("row ") and (" not measured" in line or " missed" in line or "fail" in line):
            return f", {line.strip()}"
    return ""


def table(results, run):
    lines = [".. generated by scripts/crossings.py (make crossings); do not edit", "",
             "=================", "SIRTEN crossings", "=================", "",
             "Each block's shortest bench was run once with `signoff sim` at the",
             "crossings of the supply, temperature and resistor and capacitor ranges",
             f"that the sign-off corners do not hold ({run}). The runs are listed",
             "in the following table, failures too.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Block (bench)", "     - Figures", "     - Against the specification's limits"]
    bounds = limits()
    for corner, bench, code, output in results:
        figures, rows = summary(bench[1], output, bounds)
        name, process, vdd, temp, rc = corner
        lines += [f"   * - {name} ({process}, {vdd} V, {temp} C{', RC ' + rc if rc else ''})",
                  f"     - {bench[0]} (``{bench[1]}``)",
                  f"     - {figures}" + ("" if code == 0 else f" (exit {code}{stopped(output)})"),
                  f"     - {', '.join(rows) if rows else 'no row'}"]
    return "\n".join(lines) + "\n"


def main(argv):
    jobs = int(argv[1]) if len(argv) > 1 else 4
    FOLDER.mkdir(parents=True, exist_ok=True)
    run_name = source()
    for corner in CROSSINGS:
        config(*corner)
    pairs = [(corner, bench) for corner in CROSSINGS for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair), pairs))
    TABLE.write_text(table(results, run_name))
    print(f"crossings: {len(results)} runs, table in {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
