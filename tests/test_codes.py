import math

import pytest

from conftest import ROOT
from sentick.sizing import codes

CASES = ROOT / "tests" / "cases"
SMALL = CASES / "trim_codes_small.csv"
STEP = CASES / "trim_codes_step.csv"


def table_search(path, target_hz):
    return codes.search(codes.table_measure(codes.read_table(path), path), target_hz)


def visited(result):
    return [(trial.c, trial.r) for trial in result.trials]


def even_table(f_middle):
    """Every code, with f rising 0.5 % per R step about the given f at R code 32."""
    return {(c, r): f * (1 + 0.005 * (r - codes.R_MIDDLE)) for c, f in f_middle.items() for r in codes.R_CODES}


# WIDE STEP
def test_target_inside_the_wide_step_gives_the_nearer_code():
    result = table_search(STEP, 2.005e6)
    assert (result.c, result.r, result.f_hz) == (1, 40, 2.00e6)
    assert result.bracket == ((40, 2.00e6), (41, 2.03e6))
    assert result.saturation is None


@pytest.mark.parametrize("share, code", [(1 - 1e-6, 40), (1 + 1e-6, 41)])
def test_either_side_of_the_wide_step_midpoint(share, code):
    # the midpoint in ratio of 2.00 and 2.03 MHz is their geometric mean
    result = table_search(STEP, share * math.sqrt(2.00e6 * 2.03e6))
    assert result.r == code
    assert result.bracket == ((40, 2.00e6), (41, 2.03e6))


# HAND SEARCH
def test_hand_worked_search():
    result = table_search(SMALL, 1.953e6)
    # C codes at R code 32, then R code 32 again from the first step, 48 no, 40 no, 36 no, 34 yes, 35 yes
    assert visited(result) == [(0, 32), (1, 32), (2, 32), (3, 32), (1, 48), (1, 40), (1, 36), (1, 34), (1, 35)]
    assert [trial.f_hz for trial in result.trials][4:] == [2.08e6, 2.00e6, 1.96e6, 1.94e6, 1.95e6]
    assert (result.c, result.r, result.f_hz) == (1, 35, 1.95e6)
    assert result.bracket == ((35, 1.95e6), (36, 1.96e6))


def test_no_bit_kept_measures_code_zero_last():
    result = table_search(SMALL, 1.403e6)
    assert visited(result)[4:] == [(3, 16), (3, 8), (3, 4), (3, 2), (3, 1), (3, 0)]
    assert result.bracket == ((0, 1.40e6), (1, 1.405e6))


def test_every_code_is_measured_once():
    calls = []
    table = even_table({0: 2.2e6, 1: 2.0e6, 2: 1.8e6, 3: 1.6e6})

    def measure(c, r, stop_s):
        calls.append((c, r))
        return table[c, r]

    result = codes.search(measure, 2.03e6)
    assert calls == visited(result)
    assert len(set(calls)) == len(calls)
    assert (1, codes.R_MIDDLE) in calls


# SATURATION
def test_target_above_the_highest_code_saturates_high():
    result = table_search(SMALL, 2.5e6)
    assert (result.c, result.r, result.f_hz, result.saturation) == (0, 63, 2.385e6, "high")
    assert result.bracket is None


def test_target_below_the_lowest_code_saturates_low():
    result = table_search(SMALL, 1.2e6)
    assert (result.c, result.r, result.f_hz, result.saturation) == (3, 0, 1.40e6, "low")
    assert result.bracket is None
    assert visited(result)[-1] == (3, 0)


def test_target_on_the_highest_code_is_not_saturation():
    result = table_search(SMALL, 2.385e6)
    assert (result.c, result.r, result.saturation) == (0, 63, None)


# NEAREST PICKS
@pytest.mark.parametrize("found", [{1: 1.1, 2: 0.905}, {2: 0.905, 1: 1.1}])
def test_nearest_is_in_ratio_in_both_orders(found):
    # 0.905 lies nearer in difference, 1.1 nearer in ratio
    assert codes.nearest(found, 1.0) == 1


@pytest.mark.parametrize("found", [{1: 2.0, 2: 0.5}, {2: 0.5, 1: 2.0}])
def test_nearest_tie_goes_to_the_lower_code(found):
    assert codes.nearest(found, 1.0) == 1


@pytest.mark.parametrize("f_middle, c", [({0: 1.2e6, 1: 1.03e6, 2: 0.96e6, 3: 0.8e6}, 1),
                                         ({0: 1.2e6, 1: 1.04e6, 2: 0.97e6, 3: 0.8e6}, 2)])
def test_c_code_nearest_the_target(f_middle, c):
    result = codes.search(codes.table_measure(even_table(f_middle)), 1.0e6)
    assert result.c == c
    assert visited(result)[:4] == [(code, codes.R_MIDDLE) for code in codes.C_CODES]


@pytest.mark.parametrize("target_hz, r", [(1.4015e6, 0), (1.403e6, 1), (1.953e6, 35), (1.957e6, 36)])
def test_nearer_of_the_bracket_in_both_orders(target_hz, r):
    assert table_search(SMALL, target_hz).r == r


# TRIAL LENGTH
def test_first_trial_from_four_tenths_of_the_target():
    # 0.4 x 2 MHz is a 1.25 us period, five periods with 15 % margin
    assert codes.trial_stop(1 / (0.4 * 2.0e6)) == pytest.approx(7.1875e-6)
    assert table_search(STEP, 2.0e6).trials[0].stop_s == pytest.approx(7.1875e-6)


def test_later_trials_from_the_trial_before():
    trials = table_search(SMALL, 1.953e6).trials
    # after C code 0 at 2.2 MHz, 5 x 1.15 / 2.2 MHz
    assert trials[1].stop_s == pytest.approx(2.6136e-6, rel=1e-4)
    # R code 48 follows C code 3 at 1.6 MHz, the reused R code 32 is no trial
    assert trials[4].stop_s == pytest.approx(3.59375e-6)
    for before, trial in zip(trials, trials[1:]):
        assert trial.stop_s == pytest.approx(codes.trial_stop(1 / before.f_hz))


# TABLES
def test_reads_the_small_table():
    table = codes.read_table(SMALL)
    assert len(table) == 20
    assert table[0, 63] == 2.385e6


@pytest.mark.parametrize("name, message", [("text", "is not a number"), ("no_column", "no column f_hz"),
                                           ("duplicate", "appears twice"), ("r_out_of_range", "R code 64"),
                                           ("c_out_of_range", "C code 4"), ("zero", "must be positive")])
def test_garbled_table_fails(name, message):
    path = CASES / f"trim_codes_{name}.csv"
    with pytest.raises(ValueError, match=message) as err:
        codes.read_table(path)
    assert path.name in str(err.value)


def test_missing_table_fails():
    with pytest.raises(ValueError, match="trim_codes_none.csv"):
        codes.read_table(CASES / "trim_codes_none.csv")


def test_table_lacking_a_code_fails():
    # 2.03 MHz keeps R code 40 at C code 1 and then asks for 44
    with pytest.raises(ValueError, match="trim_codes_small.csv has no C code 1, R code 44"):
        table_search(SMALL, 2.03e6)


# NON-MONOTONIC
@pytest.mark.parametrize("target_hz", [1.05e6 + 0.1e6 * k for k in range(10)])
def test_non_monotonic_table_returns_a_measured_code(target_hz):
    table = {(c, r): 1e6 * (1 + (37 * (64 * c + r)) % 101 / 100) for c in codes.C_CODES for r in codes.R_CODES}
    result = codes.search(codes.table_measure(table), target_hz)
    measured = {(trial.c, trial.r): trial.f_hz for trial in result.trials}
    assert measured[result.c, result.r] == result.f_hz
    for r, f_hz in result.bracket or ():
        assert measured[result.c, r] == f_hz
