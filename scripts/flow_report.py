# ----------------------------------------------------------------------------
# flow_report.py    slack, router violations, area and power of sirten_cal
# ----------------------------------------------------------------------------
"""Reads the routed controller one corner at a time and prints its figures.

    python3 scripts/flow_report.py [WORK]

WORK (default build/flow) is the ORFS work folder of flow/config.mk.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "sirten_cal"
PLATFORM = "ihp-sg13g2"
SDC = ROOT / "flow" / "constraint.sdc"

# Stock libraries at their own supplies, not at the macro's 0.55 to 0.75 V
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_CORNER = "slow"
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
TIMEOUT_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARK = "==== "
SECTIONS = ("checks", "setup", "hold", "area", "power")

TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

# The SDC sets the same derates. They are set again so that no figure
# depends on what the SDC holds.
set_timing_derate -early {early}
set_timing_derate -late  {late}
set sta_recovery_removal_checks_enabled 1

puts "{mark}checks"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "{mark}setup"
report_checks -path_delay max -group_path_count 1 -digits 4
puts "{mark}hold"
report_checks -path_delay min -group_path_count 1 -digits 4
puts "{mark}area"
report_design_area
puts "{mark}power"
report_power -digits 4
puts "{mark}end"
"""


class ReportError(Exception):
    pass


# ============================================================================
# Report readers
# ============================================================================

def sections(log):
    """{name: text} between the script's own markers; each must be there once."""
    found = {}
    name = None
    for line in log.splitlines():
        if line.startswith(MARK):
            name = line[len(MARK):].strip()
            if name in found:
                raise ReportError(f"section {name} printed twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    for name in SECTIONS + ("end",):
        if name not in found:
            raise ReportError(f"section {name} is missing, so the run stopped early")
    return {name: "\n".join(lines) for name, lines in found.items()}


def worst_slack(text):
    """Smallest slack, in ns, of an OpenSTA report_checks listing."""
    if re.search(r"No paths found", text):
        raise ReportError("no timed path in the report")
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
        if not match:
            raise ReportError(f"unread slack line: {line.strip()!r}")
        slack = float(match[1])
        if (slack < 0) != (match[2] == "VIOLATED"):
            raise ReportError(f"slack {slack} marked {match[2]}")
        slacks.append(slack)
    if not slacks:
        raise ReportError("no slack in the report")
    return min(slacks)


def route_violations(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (count and re.match(r"\s+(srcs:|bbox = |comment:)", line)):
            raise ReportError(f"unread DRC report line: {line.strip()!r}")
    return count


def router_log_violations(text):
    """Violation count of the router's last iteration, from its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("the router log gives no violation count")
    return int(counts[-1])


def design_area(text):
    match = re.search(rf"^Design area ({NUMBER}) um\^2 ", text, re.M)
    if not match:
        raise ReportError("no design area in the report")
    return float(match[1])


def total_power_uw(text):
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.M)
    if not match:
        raise ReportError("no Total line in the power report")
    return float(match[4]) * 1e6


def check_setup(text):
    problems = [line.strip() for line in text.splitlines() if line.strip()]
    if problems:
        raise ReportError("check_setup: " + "; ".join(problems[:5]))


def liberty_condition(path):
    """Supply (V) and temperature (C) the Liberty file is characterised at."""
    head = Path(path).read_text(errors="replace")[:20000]
    voltage = re.search(rf"nom_voltage\s*:\s*({NUMBER})", head)
    temperature = re.search(rf"nom_temperature\s*:\s*({NUMBER})", head)
    if not voltage or not temperature:
        raise ReportError(f"{path}: no nominal supply or temperature")
    return float(voltage[1]), float(temperature[1])


def worst_of(slacks):
    """Smallest of {(corner, check): slack}."""
    if not slacks:
        raise ReportError("no slack to judge")
    return min(slacks.values())


# ============================================================================
# Runs
# ============================================================================

def required(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path


def corner_log(corner, results, liberty, folder):
    script = folder / f"{corner}.tcl"
    log = folder / f"{corner}.log"
    script.write_text(TCL.format(
        odb=required(results / "6_final.odb"), spef=required(results / "6_final.spef"),
        liberty=liberty, sdc=required(SDC), early=DERATE_EARLY, late=DERATE_LATE, mark=MARK))
    try:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ReportError("openroad is not installed") from None
    except subprocess.TimeoutExpired:
        raise ReportError(f"{corner}: OpenROAD took over {TIMEOUT_S} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"{corner}: OpenROAD exited with {run.returncode}, see {log}")
    for line in (run.stdout + run.stderr).splitlines():
        if re.match(r"\s*(\[(ERROR|WARNING)|Error|Warning)", line):
            raise ReportError(f"{corner}: {line.strip()}")
    return run.stdout


def report(work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Router
    violations = route_violations(required(reports / "5_route_drc.rpt").read_text())
    logged = router_log_violations(required(logs / "5_2_route.log").read_text())
    if violations != logged:
        raise ReportError(f"the DRC report lists {violations} violations, the router log {logged}")

    # Timing, one corner at a time
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    folder = work / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    slacks = {}
    conditions = {}
    for corner, name in LIBERTY.items():
        liberty = required(Path(flow_home) / "platforms" / PLATFORM / "lib" / name)
        conditions[corner] = liberty_condition(liberty)
        parts = sections(corner_log(corner, results, liberty, folder))
        check_setup(parts["checks"])
        slacks[corner, "setup"] = worst_slack(parts["setup"])
        slacks[corner, "hold"] = worst_slack(parts["hold"])
        if corner == POWER_CORNER:
            area = design_area(parts["area"])
            power = total_power_uw(parts["power"])

    figures = [("worst_slack_ns", f"{worst_of(slacks):.4f}"), ("route_violations", f"{violations}")]
    figures += [(f"{corner}_{check}_ns", f"{slack:.4f}") for (corner, check), slack in slacks.items()]
    figures += [("cell_area_um2", f"{area:.1f}"), ("power_uw", f"{power:.2f}")]
    lines = [f"{name} = {value}" for name, value in figures]

    supply, temperature = conditions[POWER_CORNER]
    notes = [
        f"# Power at the {POWER_CORNER} corner, {supply:g} V and {temperature:g} C, at 10 MHz, with",
        "# OpenSTA's default activity: 0.1 transitions per clock period on every",
        "# input, propagated through the logic and registers.",
        "# Slack with the stock Liberty at "
        + ", ".join(f"{corner} {v:g} V {t:g} C" for corner, (v, t) in conditions.items())
        + f", derated {DERATE_EARLY} early and {DERATE_LATE} late.",
        "# No figure here holds at the macro's 0.55 to 0.75 V.",
    ]
    (work / f"{DESIGN}_figures.txt").write_text("\n".join(notes + lines) + "\n")
    return lines


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "flow"
    try:
        lines = report(work.resolve())
    except (ReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
