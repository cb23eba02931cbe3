# ----------------------------------------------------------------------------
# test_netlist.py    the core as ngspice expands it
# ----------------------------------------------------------------------------
"""Expands sirten_core in ngspice, with the benches' parameter vdd in scope,
and checks the supply of every cell.

ngspice 45 reads a port name that stands after about the hundredth port of a
.subckt line and matches a parameter as that parameter. The array's last port
VDD once became the floating node {vdd}, and every cell lost its supply
(design notes, Section 5.13).
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["sirten_bitcell", "sirten_precharge", "sirten_writedrv", "sirten_readmux",
          "sirten_latch", "sirten_rowdrv", "sirten_predec", "sirten_ctrl"]
PINS = ("CLK A0 A1 A2 A3 WS0 WS1 D0 D1 D2 D3 WE RE VREF "
        + " ".join(f"TRIM{bit}" for bit in range(16))
        + " CALI DONEI Q0 Q1 Q2 Q3 CAL_DONE VDD VSS VSSA")


def expand(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init = "\n".join(f"osdi {kit / 'osdi' / name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"))
    Path(folder, ".spiceinit").write_text(init + "\n")
    deck = ["* sirten_core as ngspice expands it",
            f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
            f".lib {kit / 'models' / 'cornerRES.lib'} res_typ",
            f".lib {kit / 'models' / 'cornerCAP.lib'} cap_typ",
            ".param vdd=0.55",
            *[f".include {ROOT / 'cells' / leaf}.spice" for leaf in LEAVES],
            f".include {ROOT / 'cells' / 'sirten_core.spice'}",
            f"Xdut {PINS} sirten_core",
            "Vdd VDD 0 {vdd}",
            ".control", "listing e", "quit", ".endc", ".end"]
    Path(folder, "deck.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    """One expansion, about 10 s of ngspice, shared by the tests below."""
    return expand(tmp_path_factory.mktemp("netlist"))


def test_every_cell_pull_up_sits_on_the_supply(listing):
    pull_ups = re.findall(r"^\s*\d+ : n\.xdut\.xarray\.xr\d+c\d+\.xpu_qb?\.\S+ (\S+) (\S+) (\S+) (\S+) ", listing, re.M)
    assert len(pull_ups) == 2 * 256
    assert all(source == bulk == "vdd" for _, _, source, bulk in pull_ups)


def test_no_node_takes_a_parameter_name(listing):
    assert "{" not in "".join(line for line in listing.splitlines() if re.match(r"^\s*\d+ : [nrcvx]", line))
