import math
from pathlib import Path

import pytest

from sentick.theory import (
    DEVICES, c_eq3, dominant_device, f0_eq3, iref_eq4, jitter_cc_s, l_from_jitter_dbc,
    max_jitter_s, parse_table1, parse_table2, phase_noise_eq6, r_eq4, read_paper, snr_db,
    vc_eq3, white_density_eq5,
)

HERE = Path(__file__).parent
FIXTURE = HERE / "fixtures" / "micropower-multivibrator-frequency-references.txt"
CASES = HERE / "cases"
DF = 1e6  # Table 2 is given at df = 1 MHz


@pytest.fixture(scope="module")
def paper():
    return read_paper(FIXTURE)


@pytest.fixture(scope="module")
def table2(paper):
    return paper["table2"]


def near(expected, rel=1e-9):
    # abs=0: pytest.approx's default abs=1e-12 would accept anything for 1e-24 A^2/Hz or pF
    return pytest.approx(expected, rel=rel, abs=0)


def power_sum_db(levels_db):
    return 10 * math.log10(sum(10 ** (x / 10) for x in levels_db))


# ---------------------------------------------------------------- equation (6)

@pytest.mark.parametrize("name", DEVICES)
def test_eq6_reproduces_table2_lw_lf_per_device(table2, name):
    row = table2[name]
    res = phase_noise_eq6({name: row}, DF)["devices"][name]
    assert abs(res["lw"] - row["lw"]) <= 0.2, (name, res["lw"], row["lw"])
    assert abs(res["lf"] - row["lf"]) <= 0.2, (name, res["lf"], row["lf"])
    assert abs(res["l"] - row["l"]) <= 0.2, (name, res["l"], row["l"])


def test_eq6_total_is_power_sum_of_devices_and_matches_paper(table2):
    res = phase_noise_eq6(table2, DF)
    per = res["devices"]
    # the total is the power sum of the per-device contributions
    assert res["l"] == pytest.approx(power_sum_db(d["l"] for d in per.values()), abs=1e-9)
    assert res["l"] == pytest.approx(power_sum_db([res["lw"], res["lf"]]), abs=1e-9)
    # ... and of the tabulated per-device L values
    assert abs(res["l"] - power_sum_db(r["l"] for r in table2.values())) <= 0.2
    # the total row is lost in the text extraction; the paper states it in the text:
    # measured -105 dBc/Hz at 1 MHz, "The ISF method gives a result that is 1.7 dB better"
    text = FIXTURE.read_text(encoding="utf-8")
    assert "offset frequency is -105 dBc/Hz" in text and "1.7 dB better" in text
    assert abs(res["l"] - (-105.0 - 1.7)) <= 0.2
    # shares: tabulated ones add up to 100 %, recomputed ones agree to 0.25 points
    assert sum(r["share"] for r in table2.values()) == pytest.approx(100.0, abs=0.2)
    assert sum(d["share"] for d in per.values()) == pytest.approx(100.0, abs=1e-9)
    for name in DEVICES:
        assert abs(per[name]["share"] - table2[name]["share"]) <= 0.25, name


def test_eq6_dominant_device_is_m9(table2):
    assert dominant_device({n: r["share"] for n, r in table2.items()}) == "M9"
    per = phase_noise_eq6(table2, DF)["devices"]
    assert dominant_device({n: d["share"] for n, d in per.items()}) == "M9"


def test_eq6_dominant_device_follows_swapped_parameters(table2):
    swapped = dict(table2)
    swapped["M5"], swapped["M9"] = table2["M9"], table2["M5"]
    per = phase_noise_eq6(swapped, DF)["devices"]
    assert dominant_device({n: d["share"] for n, d in per.items()}) == "M5"


def test_dominant_device_both_orders():
    assert dominant_device({"M9": 31.7, "M5": 21.1}) == "M9"
    assert dominant_device({"M5": 21.1, "M9": 31.7}) == "M9"
    assert dominant_device({"M9": 21.1, "M5": 31.7}) == "M5"
    assert dominant_device({"M5": 31.7, "M9": 21.1}) == "M5"
    with pytest.raises(ValueError):
        dominant_device({"M5": 1.0, "M9": 1.0})
    with pytest.raises(ValueError):
        dominant_device({})


def test_eq6_rejects_bad_input(table2):
    with pytest.raises(ValueError):
        phase_noise_eq6(table2, 0.0)
    with pytest.raises(ValueError):
        phase_noise_eq6(table2, -1e6)
    with pytest.raises(ValueError):
        phase_noise_eq6({}, DF)
    bad = dict(table2["M1"], in2=0.0)
    with pytest.raises(ValueError):
        phase_noise_eq6({"M1": bad}, DF)


# ---------------------------------------------------------------- equation (2)

def test_eq2_jitter_from_measured_phase_noise():
    # -105 dBc/Hz at 1 MHz offset of the 2.0-MHz reference -> 2.0 ns
    tau = jitter_cc_s(1e6, 2e6, -105.0)
    assert abs(tau - 2.0e-9) <= 0.05e-9
    assert l_from_jitter_dbc(1e6, 2e6, tau) == pytest.approx(-105.0, abs=1e-9)
    # 24.6-kHz mode: about -68 dBc/Hz at 10 kHz -> 1.03 us
    assert abs(jitter_cc_s(10e3, 24.6e3, -68.0) - 1.03e-6) <= 0.005e-6


def test_eq1_eq2_reject_non_positive():
    for args in [(0.0, 2e6, -105.0), (-1e6, 2e6, -105.0), (1e6, 0.0, -105.0)]:
        with pytest.raises(ValueError):
            jitter_cc_s(*args)
    with pytest.raises(ValueError):
        l_from_jitter_dbc(1e6, 2e6, 0.0)
    with pytest.raises(ValueError):
        snr_db(0.0, 1e-9)
    with pytest.raises(ValueError):
        snr_db(100.0, -1e-9)
    with pytest.raises(ValueError):
        max_jitter_s(0.0, 72.2)


# ---------------------------------------------------------------- equation (1)

def test_table1_parsed(paper):
    rows = paper["table1"]
    assert [r["reference"] for r in rows] == ["[8]", "[9]", "[9]"]
    assert [r["f0_hz"] for r in rows] == near([2.0e6, 24.6e3, 307.2e3])
    assert [r["bwin_hz"] for r in rows] == near([100.0, 1.0, 25.0])
    assert [r["snr_db"] for r in rows] == near([72.2, 96.3, 96.3])
    assert [r["dtau_max_s"] for r in rows] == near([0.3e-6, 2.43e-6, 97e-9])


# last printed digit of the dtau_max column: 0.3 us, 2.43 us, 97 ns
@pytest.mark.parametrize("index, digit_s", [(0, 0.1e-6), (1, 0.01e-6), (2, 1e-9)])
def test_eq1_reproduces_table1(paper, index, digit_s):
    row = paper["table1"][index]
    tau = max_jitter_s(row["bwin_hz"], row["snr_db"])
    # the table rounds the maximum allowed jitter down to its printed digits
    # (0.391 us -> 0.3 us, 2.437 us -> 2.43 us, 97.5 ns -> 97 ns)
    assert row["dtau_max_s"] * (1 - 1e-9) <= tau < row["dtau_max_s"] + digit_s
    assert snr_db(row["bwin_hz"], tau) == pytest.approx(row["snr_db"], abs=1e-9)


# ---------------------------------------------------------------- equation (3)

def test_eq3_hand_calculation_and_inverses():
    # 0.8 * 1 uA / (4 * 0.333 pF * 0.3 V) = 0.8e-6 / 3.996e-13 = 2.002 MHz
    f0 = f0_eq3(1e-6, 0.333e-12, 0.3)
    assert f0 == near(2.002002e6, rel=1e-6)
    assert abs(f0 - 2.0e6) <= 0.005 * 2.0e6
    assert c_eq3(f0, 1e-6, 0.3) == near(0.333e-12, rel=1e-12)
    assert vc_eq3(f0, 1e-6, 0.333e-12) == near(0.3, rel=1e-12)
    assert f0_eq3(1e-6, c_eq3(2e6, 1e-6, 0.3), 0.3) == near(2e6, rel=1e-12)


@pytest.mark.parametrize("func, args", [
    (f0_eq3, (0.0, 0.333e-12, 0.3)), (f0_eq3, (-1e-6, 0.333e-12, 0.3)),
    (f0_eq3, (1e-6, 0.0, 0.3)), (f0_eq3, (1e-6, -0.333e-12, 0.3)),
    (f0_eq3, (1e-6, 0.333e-12, 0.0)), (f0_eq3, (1e-6, 0.333e-12, -0.3)),
    (c_eq3, (0.0, 1e-6, 0.3)), (c_eq3, (2e6, -1e-6, 0.3)), (c_eq3, (2e6, 1e-6, 0.0)),
    (vc_eq3, (-2e6, 1e-6, 0.333e-12)), (vc_eq3, (2e6, 0.0, 0.333e-12)),
    (vc_eq3, (2e6, 1e-6, -0.333e-12)),
])
def test_eq3_rejects_non_positive(func, args):
    with pytest.raises(ValueError):
        func(*args)


# ---------------------------------------------------------------- equation (4)

def test_eq4_hand_calculation_and_inverse():
    # un*Cox = 200 uA/V^2, (W/L)10 = 10, R = 60 kOhm, K = 4:
    # 2 / (2e-3 * 3.6e9) = 277.78 nA; (1 - 1/2)^2 = 0.25 -> 69.444 nA
    assert iref_eq4(200e-6, 10.0, 60e3, 4.0) == near(69.444e-9, rel=1e-4)
    # K = 9: (1 - 1/3)^2 = 4/9 -> 123.457 nA
    assert iref_eq4(200e-6, 10.0, 60e3, 9.0) == near(123.457e-9, rel=1e-4)
    assert r_eq4(69.444e-9, 200e-6, 10.0, 4.0) == near(60e3, rel=1e-4)
    for r in (10e3, 60e3, 120e3):
        assert r_eq4(iref_eq4(200e-6, 10.0, r, 4.0), 200e-6, 10.0, 4.0) == near(r, rel=1e-12)


@pytest.mark.parametrize("func, args", [
    (iref_eq4, (200e-6, 10.0, 60e3, 1.0)), (iref_eq4, (200e-6, 10.0, 60e3, 0.5)),
    (iref_eq4, (200e-6, 10.0, 0.0, 4.0)), (iref_eq4, (200e-6, 10.0, -60e3, 4.0)),
    (iref_eq4, (0.0, 10.0, 60e3, 4.0)), (iref_eq4, (200e-6, -10.0, 60e3, 4.0)),
    (r_eq4, (0.0, 200e-6, 10.0, 4.0)), (r_eq4, (-69e-9, 200e-6, 10.0, 4.0)),
    (r_eq4, (69e-9, 200e-6, 10.0, 1.0)),
])
def test_eq4_rejects_bad_input(func, args):
    with pytest.raises(ValueError):
        func(*args)


# ---------------------------------------------------------------- equation (5)

def test_eq5_hand_calculation():
    # 4 * 1.380649e-23 * 300 K = 1.6567788e-20; * 2/3 = 1.1045192e-20;
    # * (u Cox * W/L = 200e-6 * 10 = 2e-3) = 2.2090384e-23; * VOD 0.1 V = 2.2090384e-24 A^2/Hz
    assert white_density_eq5(300.0, 200e-6, 10.0, 0.1) == near(2.2090384e-24, rel=1e-7)
    for args in [(0.0, 200e-6, 10.0, 0.1), (300.0, 200e-6, 10.0, 0.0),
                 (300.0, -200e-6, 10.0, 0.1), (300.0, 200e-6, 10.0, -0.1)]:
        with pytest.raises(ValueError):
            white_density_eq5(*args)


# ---------------------------------------------------------------- parser

def test_table2_parsed_values(table2):
    assert list(table2) == list(DEVICES)
    m1, m3, m9 = table2["M1"], table2["M3"], table2["M9"]
    assert (m1["gamma_rms"], m1["gamma_dc"], m1["in2"], m1["f1f"]) == near(
        (2.48e13, 1.82e10, 3.04e-25, 3e6))
    assert (m1["lw"], m1["lf"], m1["l"], m1["share"]) == near((-116.2, -182.2, -116.2, 11.0))
    assert m3["gamma_dc"] == near(-1.73e12)
    assert (m9["gamma_rms"], m9["gamma_dc"], m9["in2"], m9["f1f"], m9["share"]) == near(
        (1.15e14, 8.43e13, 4.08e-26, 11e3, 31.7))


def test_small_table2_section_parses_like_fixture(table2):
    # control: the excerpt the broken cases are made from is itself parseable
    text = (CASES / "paper_table2_section.txt").read_text(encoding="utf-8")
    assert parse_table2(text) == table2


def test_box_before_mantissa_is_a_minus_sign(table2):
    text = (CASES / "paper_table2_section.txt").read_text(encoding="utf-8")
    text = text.replace("-1.73 \ufffd 1012", "\ufffd1.73 \ufffd 1012")
    assert "\ufffd1.73" in text
    assert parse_table2(text)["M3"]["gamma_dc"] == near(-1.73e12)


@pytest.mark.parametrize("case, message", [
    ("paper_table2_missing_row.txt", r"missing rows \['M5'\]"),
    ("paper_table2_garbled_number.txt", r"cannot parse row 'M5 1\.4O"),
    ("paper_table2_truncated.txt", r"missing rows \['M5', 'M6', 'M7', 'M8', 'M9'\]"),
    ("paper_no_table2.txt", r"Table 2 not found"),
])
def test_broken_table2_fails(case, message):
    text = (CASES / case).read_text(encoding="utf-8")
    with pytest.raises(ValueError, match=message):
        parse_table2(text)


def test_table1_missing_row_fails():
    text = (CASES / "paper_table1_missing_row.txt").read_text(encoding="utf-8")
    with pytest.raises(ValueError, match="expected 3 rows, found 2"):
        parse_table1(text)


def test_table1_garbled_number_fails():
    text = FIXTURE.read_text(encoding="utf-8").replace("[9] 24.6 kHz 1 96.3", "[9] 24.6 kHz 1 96,3")
    with pytest.raises(ValueError, match="Table 1: cannot parse row"):
        parse_table1(text)


def test_paper_without_tables_fails():
    text = (CASES / "paper_no_table2.txt").read_text(encoding="utf-8")
    with pytest.raises(ValueError, match="Table 1 not found"):
        parse_table1(text)


def test_missing_fixture_path_fails(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError)):
        read_paper(tmp_path / "no-such-paper.txt")
