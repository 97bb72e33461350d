import json

import pytest

from conftest import ROOT
from sentick import spice
from sentick.benches import core_bench
from sentick.netlist.plain import mvb_netlist, ptat_netlist
from sentick.sizing import decks

DESIGN = json.loads((ROOT / "designs" / "fref2m.json").read_text())
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """The margin deck and the core bench, on the same schematics at tt: two ways to the same figures."""
    folder = tmp_path_factory.mktemp("margins")
    margins = decks.corner_margins(DESIGN, folder / "margins", TT)
    deck = (f"core bench on the schematics\n{spice.corner_libs()}.param vdd=1.2\n.temp 27\n" + mvb_netlist(DESIGN)
            + ptat_netlist(DESIGN) + core_bench(DESIGN).split("\n", 1)[1])
    core = spice.values(spice.run(deck, folder / "core"), ["f_mhz", "swing_v", "m9_headroom_v"])
    return margins, core


def test_frequency_and_swing_agree_with_the_core_bench(both):
    margins, core = both
    assert margins["f_mhz"] == pytest.approx(core["f_mhz"], rel=0.01)
    assert margins["swing_v"] == pytest.approx(core["swing_v"], rel=0.01)


def test_tail_headroom_agrees_with_the_bench_replica(both):
    # the margin deck reads M9 and M9C themselves, the core bench a copy of the stack at the same gates
    margins, core = both
    assert margins["tail_v"] == pytest.approx(core["m9_headroom_v"], abs=0.01)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        decks.corner_margins(DESIGN, tmp_path, {"name": "x", "process": "nokit", "vdd": 1.2, "temp": 27})
