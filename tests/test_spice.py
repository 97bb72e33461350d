import pytest

from sentick import spice


def test_values_reads_named_numbers():
    log = "f_mhz = 2.0062e+00\nvc_v = 2.64e-01\nother text\n"
    assert spice.values(log, ["f_mhz", "vc_v"]) == {"f_mhz": 2.0062, "vc_v": 0.264}


def test_missing_value_fails():
    with pytest.raises(spice.SpiceError, match="no value for vc_v"):
        spice.values("f_mhz = 2.0\n", ["f_mhz", "vc_v"])


def test_garbled_value_fails():
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.values("f_mhz = nan\n", ["f_mhz"])


@pytest.mark.parametrize("line", [
    " meas tran ta when vd=0 rise=1 failed!",
    "Error: RHS \"5/(tb-ta)\" invalid",
    "Error: measure  ta  when(WHEN) : no such vector as 'vd'",
])
def test_failure_lines_fail(line):
    with pytest.raises(spice.SpiceError):
        spice.values(f"f_mhz = 2.0\n{line}\n", ["f_mhz"])


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        spice.corner_libs("nokit")
    with pytest.raises(ValueError):
        spice.corner_libs("tt", res="nokit")


def test_deck_with_error_fails(tmp_path):
    deck = "broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nothere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.values(spice.run(deck, tmp_path), ["v"])


def test_deck_runs(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert spice.values(spice.run(deck, tmp_path), ["vb"])["vb"] == pytest.approx(0.75, rel=1e-6)


def test_run_holds_ngspice_to_one_thread(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n"
    spice.run(deck, tmp_path)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")
