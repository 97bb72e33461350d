import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from sentick import spice
from sentick.benches import STARTUP_MAY_FAIL, startup_bench
from sentick.sizing.block import locked_corners

PATCH = ROOT / "tests" / "faults" / "quarter_start_charge.patch"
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


def test_patch_weakens_only_ms2(tmp_path):
    cells = patched_cells(tmp_path)
    ms2 = [line for line in cells.splitlines() if line.startswith("xMS2 ")]
    design = json.loads(RECORD.read_text())
    assert len(ms2) == 1
    assert f"l='{4 * design['ptat']['devices']['MS2']['l_um']:g}u'" in ms2[0]
    healthy = subprocess.run([sys.executable, "-c", NETLISTS, str(ROOT), str(RECORD)], capture_output=True, text=True)
    changed = set(cells.splitlines()) ^ set(healthy.stdout.splitlines())
    assert all(line.startswith("xMS2 ") for line in changed) and len(changed) == 2


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="sentick:miss:startup_fault: the weakened MS2 starts within the 50 us row")
def test_quarter_start_charge_fails_the_startup_row_at_ss_cold(tmp_path):
    corner = locked_corners()["ss_cold"]
    title, rest = startup_bench(json.loads(RECORD.read_text())).split("\n", 1)
    deck = (f"{title}\n{spice.corner_libs(corner['process'], corner['res'], corner['cap'])}"
            f".param vdd={corner['vdd']}\n.temp {corner['temp']}\n{patched_cells(tmp_path)}{rest}")
    found = spice.values(spice.run(deck, tmp_path / "run", timeout=1800), ["t_start_us"], STARTUP_MAY_FAIL)
    assert found["t_start_us"] > LIMIT_US
