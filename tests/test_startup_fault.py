import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from sentick import spice
from sentick.benches import STARTUP_MAY_FAIL, startup_bench
from sentick.sizing.facts import locked_corners

PATCH = ROOT / "tests" / "faults" / "inverted_start_switch.patch"
RECORD = ROOT / "designs" / "fref2m.json"
LIMIT_US = 50  # the startup row
NETLISTS = """import json, sys
sys.path.insert(0, sys.argv[1])
from sentick.netlist import plain
design = json.load(open(sys.argv[2]))
print(plain.mvb_netlist(design) + plain.ptat_netlist(design) + plain.cmp_netlist(design) + plain.fref2m_netlist(design))
"""


def patched_cells(tmp_path):
    """The cell netlists of the record, written by a copy of the generator with the patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sentick", copy / "sentick", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    if applied.returncode != 0:
        raise RuntimeError(applied.stdout + applied.stderr)
    written = subprocess.run([sys.executable, "-c", NETLISTS, str(copy), str(RECORD)], capture_output=True, text=True)
    if written.returncode != 0:
        raise RuntimeError(written.stderr)
    return written.stdout


def test_patch_moves_only_the_gate_of_mu(tmp_path):
    cells = patched_cells(tmp_path)
    mu = [line for line in cells.splitlines() if line.startswith("xMU ")]
    assert len(mu) == 1 and mu[0].split()[1:5] == ["su", "en", "vdd", "vdd"]
    healthy = subprocess.run([sys.executable, "-c", NETLISTS, str(ROOT), str(RECORD)], capture_output=True, text=True)
    changed = set(cells.splitlines()) ^ set(healthy.stdout.splitlines())
    assert all(line.startswith("xMU ") for line in changed) and len(changed) == 2


def test_inverted_start_switch_fails_the_startup_row_at_ss_cold(tmp_path):
    corner = locked_corners()["ss_cold"]
    title, rest = startup_bench(json.loads(RECORD.read_text())).split("\n", 1)
    deck = (f"{title}\n{spice.corner_libs(corner['process'], corner['res'], corner['cap'])}"
            f".param vdd={corner['vdd']}\n.temp {corner['temp']}\n{patched_cells(tmp_path)}{rest}")
    found = spice.values(spice.run(deck, tmp_path / "run", timeout=1800), ["t_start_us"], STARTUP_MAY_FAIL)
    assert found["t_start_us"] > LIMIT_US
