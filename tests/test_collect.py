import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("collect", ROOT / "doc" / "runs" / "collect.py")
collect = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(collect)


def write(folder, name, text):
    (folder / name).mkdir(parents=True)
    (folder / name / "run.log").write_text(text)


def test_release_share_hand_value(tmp_path):
    write(tmp_path / "release", "tt_temp_85_vdd_1.32", "i_ms2_0 = 2e-9\ni_ms3_0 = 5e-10\ni_m10_0 = 2e-7\n")
    line, = collect.release_lines(tmp_path)
    assert "ms2 2.000 nA, 1.0000 %" in line


@pytest.mark.parametrize("first, second", [("4.1", "7.2"), ("7.2", "4.1")])
def test_clock_range_in_both_orders(tmp_path, first, second):
    for k, idd in enumerate((first, second)):
        write(tmp_path / "clock", f"tt_cload_1e-12_temp_{k}_vdd_1.2",
              f"tran9.c_code_found = 1\ntran9.r_code_found = 30\nerror_pct = {k}\nidd_ua = {idd}\nduty_pct = 48\n")
    line, = collect.clock_lines(tmp_path)
    assert "idd_ua +4.10 to +7.20" in line and "C 1 R 30" in line


@pytest.mark.parametrize("text", ["", "i_m10_0 = garbled\n"])
def test_a_missing_or_garbled_log_fails(tmp_path, text):
    write(tmp_path / "release", "tt", text)
    with pytest.raises(ValueError):
        collect.release_lines(tmp_path)


def test_core_line_gives_the_range_of_a_figure_printed_twice(tmp_path):
    write(tmp_path / "core", "tt", "f_mhz = 1.9\nm9_headroom_v = -0.0075\nm9_headroom_v = 0.02\ni_ua = 1.7\n")
    line, = collect.core_lines(tmp_path)
    assert line == "core tt: f_mhz=1.9, m9_headroom_v=-0.0075..0.02, i_ua=1.7"


@pytest.mark.parametrize("duties", [("49", "51"), ("51", "49")])
def test_mismatch_sigma_hand_value_in_both_orders(tmp_path, duties):
    for k, duty in enumerate(duties):
        write(tmp_path / "clock", f"tt_cload_1e-12_temp_-40_sample_{k + 1}", f"error_pct = 1\nidd_ua = 5\nduty_pct = {duty}\n")
    write(tmp_path / "clock", "tt_cload_1e-12_temp_-40_vdd_1.2", "error_pct = 9\nidd_ua = 9\nduty_pct = 9\n")
    line, = collect.mismatch_lines(tmp_path)
    assert line == ("tt_cload_1e-12_temp_-40: 2 samples, error_pct mean +1.000 sigma 0.000, idd_ua mean +5.000 sigma 0.000, "
                    "duty_pct mean +50.000 sigma 1.414")


@pytest.mark.parametrize("text", ["error_pct = 1\nidd_ua = 5\n", "duty_pct = fifty\n"])
def test_mismatch_sample_without_its_figure_fails(tmp_path, text):
    write(tmp_path / "clock", "tt_cload_1e-12_temp_-40_sample_1", "error_pct = 1\nidd_ua = 5\nduty_pct = 50\n")
    write(tmp_path / "clock", "tt_cload_1e-12_temp_-40_sample_2", text)
    with pytest.raises(ValueError):
        collect.mismatch_lines(tmp_path)


def test_one_mismatch_sample_or_none_fails(tmp_path):
    write(tmp_path / "clock", "tt_cload_1e-12_temp_-40_vdd_1.2", "error_pct = 1\nidd_ua = 5\nduty_pct = 50\n")
    with pytest.raises(ValueError, match="no mismatch sample"):
        collect.mismatch_lines(tmp_path)
    write(tmp_path / "clock", "tt_cload_1e-12_temp_-40_sample_1", "error_pct = 1\nidd_ua = 5\nduty_pct = 50\n")
    with pytest.raises(ValueError, match="one mismatch sample"):
        collect.mismatch_lines(tmp_path)
