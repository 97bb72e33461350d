import json
import re
from pathlib import Path

import pytest

from sentick import release, spice
from sentick.benches import release_bench
from sentick.netlist.plain import ptat_netlist
from sentick.release import ReleaseError, deck_with_probes, find_roles, share_pct, subckt_devices
from sentick.sizing.budget import Line
from sentick.sizing.currents import release_line

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "fref2m.json"

# An extracted netlist renumbers the devices, may swap drain and source and may split one device in two.
EXTRACTED = """* extracted ptat, cut down
.subckt ptat vdd vss en nbias vcas lbias
X0 xs pbias vdd vdd sg13_lv_pmos w=0.15u l=10u
X1 su xs nbias vdd sg13_lv_pmos w=0.5u l=1u
X2 vcas xs su vdd sg13_lv_pmos w=0.25u l=1u
X3 su xs vcas vdd
+ sg13_lv_pmos w=0.25u l=1u
X4 vdd enb su vdd sg13_lv_pmos w=0.5u l=0.13u
X5 nbias nbias vss vss sg13_lv_nmos w=0.5u l=10u
X6 lbias lbias vss vss sg13_lv_nmos w=0.5u l=10u
.ends
"""


def currents(**values):
    found = {"m10": 100e-9, "ms2": 0.0, "ms3": 0.0, "ms4": 0.0, "mu": 0.0}
    return found | values


# SHARE
def test_the_share_is_of_the_current_of_m10():
    share, worst = share_pct(currents(ms3=0.5e-9))
    assert share == pytest.approx(0.5) and worst == "MS3"


@pytest.mark.parametrize("high, low", [("ms3", "ms4"), ("ms4", "ms3")])
def test_the_largest_start_up_current_is_picked_in_either_order(high, low):
    share, worst = share_pct(currents(**{high: 0.9e-9, low: 0.3e-9}))
    assert share == pytest.approx(0.9) and worst == high.upper()


@pytest.mark.parametrize("m10", [0.0, -1e-9, None])
def test_a_bias_that_has_not_started_fails(m10):
    found = currents(ms3=1e-9)
    if m10 is None:
        del found["m10"]
    else:
        found["m10"] = m10
    with pytest.raises(ReleaseError, match="M10 carries no current"):
        share_pct(found)


@pytest.mark.parametrize("ms3, holds", [(0.99e-9, True), (1.01e-9, False)])
def test_the_sizing_line_fails_just_past_one_percent(ms3, holds):
    found = {("ff_hot", 85.0, 1.32): {"share_pct": share_pct(currents(ms3=ms3))[0], "worst": "MS3"},
             ("tt", -40.0, 1.08): {"share_pct": 0.01, "worst": "MU"}}
    line = release_line(found)
    assert isinstance(line, Line) and line.value == pytest.approx(ms3 * 1e9)
    assert "ff_hot at 85 C and 1.32 V in MS3" in line.run
    assert line.holds == holds


@pytest.mark.parametrize("first, second", [(0.2, 0.7), (0.7, 0.2)])
def test_the_sizing_line_takes_the_worst_point_in_either_order(first, second):
    found = {("ss_cold", -40.0, 1.08): {"share_pct": first, "worst": "MS2"},
             ("ff_hot", 85.0, 1.32): {"share_pct": second, "worst": "MS3"}}
    assert release_line(found).value == max(first, second)


# ROLES
def test_roles_are_found_by_their_nets_in_an_extracted_netlist():
    found = find_roles(subckt_devices(EXTRACTED))
    assert found == {"MS2": ["X0"], "MS3": ["X1"], "MS4": ["X2", "X3"], "MU": ["X4"], "M10": ["X5"]}


def test_a_split_device_is_summed():
    devices = subckt_devices(EXTRACTED)
    text = release.probe_lines(find_roles(devices), devices, 0)
    assert "let i_ms4_0 = abs(@n.xbias.x2.nsg13_lv_pmos[ids]) + abs(@n.xbias.x3.nsg13_lv_pmos[ids])" in text


def test_a_missing_role_fails():
    with pytest.raises(ReleaseError, match="no instance of MU"):
        find_roles(subckt_devices(EXTRACTED.replace("X4 vdd enb su", "X4 vdd en su")))


def test_a_netlist_without_ptat_fails():
    with pytest.raises(ReleaseError, match="no subcircuit ptat"):
        subckt_devices(EXTRACTED.replace(".subckt ptat", ".subckt mvb"))


def test_a_garbled_instance_fails():
    with pytest.raises(ReleaseError, match="MOS instance with 3 nets"):
        subckt_devices(EXTRACTED.replace("X0 xs pbias vdd vdd", "X0 xs pbias vdd"))


def test_a_bench_without_probe_lines_fails():
    bench = release_bench(json.loads(RECORD.read_text())).replace(release.PROBES, "* none")
    with pytest.raises(ReleaseError, match="no line"):
        deck_with_probes(bench, EXTRACTED)


def test_the_bench_probes_both_ends_of_the_r_code():
    design = json.loads(RECORD.read_text())
    deck, found, count = deck_with_probes(release_bench(design), ptat_netlist(design))
    assert count == 2 and set(found) == {"MS2", "MS3", "MS4", "MU", "M10"}
    assert "alterparam rcode=0" in deck and "alterparam rcode=63" in deck


def test_the_command_fails_without_its_files(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert release.main(["benches/release.sp"]) == 1
    assert "is not set" in capsys.readouterr().err


# SECOND SIMULATION
# The operating point against the end of a transient from a supply ramp, at ff_hot, 85 C and 1.32 V, where the
# leak of the earlier start-up showed. Each start-up current and M10 must agree within 20 %.
TRANSIENT = """release transient
{header}{netlist}
{codes}
Vdd vdd 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1u {vdd})
Xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 nbias vcas lbias ptat
{loads}
.options method=gear
.control
save {saves}
tran 20n 80u
{lets}
.endc
.end
"""


def test_the_operating_point_matches_the_end_of_a_start_up_transient(tmp_path):
    design = json.loads(RECORD.read_text())
    header = spice.corner_libs("ff", "bcs", "bcs") + ".param vdd=1.32\n.temp 85\n"
    netlist = ptat_netlist(design)
    bench = release_bench(design)
    op = release.measure(bench, netlist, tmp_path / "op", header)["points"][0]["currents"]

    devices = subckt_devices(netlist)
    found = find_roles(devices)
    models = {name: model for name, model, _ in devices}
    saves, lets = [], []
    for role, names in found.items():
        probes = [release.probe(n, models[n]) for n in names]
        saves += probes
        lets.append(f"let w_{role.lower()} = " + " + ".join(f"abs({p})" for p in probes))
        lets.append(f"let e_{role.lower()} = w_{role.lower()}[length(w_{role.lower()}) - 1]")
        lets.append(f"print e_{role.lower()}")
    codes = re.search(r"^(.*?)\nVdd vdd 0", bench.split("\n", 2)[2], re.S).group(1)
    loads = bench.split("lbias ptat\n", 1)[1].split("\n.nodeset", 1)[0]
    deck = TRANSIENT.format(header=header, netlist=netlist, codes=codes, vdd=1.32, loads=loads, saves=" ".join(saves),
                            lets="\n".join(lets))
    ends = spice.values(spice.run(deck, tmp_path / "tran"), [f"e_{role.lower()}" for role in found])
    assert ends["e_m10"] == pytest.approx(op["m10"], rel=0.2)
    assert max(ends[f"e_{r.lower()}"] for r in release.ROLES) / ends["e_m10"] == pytest.approx(
        max(op[r.lower()] for r in release.ROLES) / op["m10"], rel=0.2)
