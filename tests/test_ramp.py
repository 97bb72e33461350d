import json
from pathlib import Path

import pytest

from sentick import ramp, spice
from sentick.sizing.facts import locked_corners

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "fref2m.json"


def design():
    return json.loads(RECORD.read_text())


def test_the_deck_ramps_to_the_corners_supply_at_the_code():
    corner = locked_corners()["ff_hot"]
    deck = ramp.ramp_deck(design(), corner, 10.0, 63)
    assert "Vb vddb 0 PWL(0 0 0.01 1.32)" in deck
    assert ".param ccode=1 rcode=63" in deck and "Etrim5 trim5 0 vddb 0" in deck
    assert ".lib cornerMOSlv.lib mos_ff" in deck and ".temp 85" in deck
    assert "tran 100n 0.0101 0 1e-06" in deck


@pytest.mark.parametrize("ramp_ms", [0.0, -1.0])
def test_a_ramp_that_is_not_slow_is_refused(ramp_ms):
    with pytest.raises(ValueError, match="ramp of"):
        ramp.ramp_deck(design(), locked_corners()["tt"], ramp_ms, 0)


def test_every_corner_ramp_and_code_is_run(monkeypatch):
    seen = []
    monkeypatch.setattr(ramp, "ProcessPoolExecutor", FakePool)
    monkeypatch.setattr(ramp, "run_one", lambda job: seen.append(job[1:4]) or {})
    ramp.run_all(design(), locked_corners(), "unused")
    assert sorted((c["name"], r, k) for c, r, k in seen) == sorted(
        (name, r, k) for name in ("ss_cold", "ff_hot") for r in (1.0, 10.0) for k in (0, 63))


class FakePool:
    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def map(self, job, jobs):
        return [job(j) for j in jobs]


def test_a_run_whose_measure_fails_is_not_read(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, timeout: "t_settled_us = 1.0\nib_ua = 0.4\n"
                        "meas tran t_half when share=0.5 rise=1 failed!\n")
    with pytest.raises(spice.SpiceError):
        ramp.run_one((design(), locked_corners()["tt"], 1.0, 0, tmp_path))
