import json
import math

import pytest

from conftest import ROOT, listed_miss
from sentick import spice
from sentick.benches import STARTUP_MAY_FAIL, STARTUP_NEVER_US, TRIAL_MAY_FAIL, clock_bench, startup_bench, supply_bench
from sentick.cells import C_BITS, R_BITS
from sentick.sizing import codes

DESIGN = json.loads((ROOT / "tests" / "cases" / "cmp_design.json").read_text())
F0 = DESIGN["spec"]["f0_hz"]

# IDEAL BLOCK
# A stand-in for fref2m whose f follows the trim lines through a known law, with d1 - d2 and clk at that f. It
# has the inner nets that the benches name, so that their .nodeset and .ic lines still apply.
BITS = " + ".join([f"{2 ** k} * u(v(trim{k}) - 0.5 * v(vdd))" for k in range(R_BITS)])
CBITS = " + ".join([f"{2 ** k} * u(v(ctrim{k}) - 0.5 * v(vdd))" for k in range(C_BITS)])
IDEAL = """.subckt fref2m vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 ctrim0 ctrim1 clk
.param scale={scale} slope={slope} step={step} low={low}
Bc cc vss V = {cbits}
Br rr vss V = {bits}
Bf fr vss V = {f0} * scale * (1 - step * v(cc)) * (low + slope * v(rr)) * {live}
Bd1 d1 vss V = 0.6 + 0.05 * sin(2 * pi * v(fr) * time {lag})
Bd2 d2 vss V = 0.6 - 0.05 * sin(2 * pi * v(fr) * time {lag})
Bph ph vss V = v(fr) * time - floor(v(fr) * time)
Bclk clk vss V = {clk}
Rn nbias vss 1meg
Rv vcas vss 1meg
Rl lbias vss 1meg
Xbias pbias vss hold
.ends
.subckt hold a b
R1 a b 1meg
.ends
"""
LAW = {"scale": 1.0, "slope": 0.0095, "step": 0.1, "low": 0.8}


def law(c, r, scale=1.0, slope=LAW["slope"], step=LAW["step"], low=LAW["low"]):
    return F0 * scale * (1 - step * c) * (low + slope * r)


def ideal(live="1", lag="", clk=None, **law_values):
    values = dict(LAW, **law_values)
    clk = clk or f"v(vdd) * u(sin(2 * pi * v(fr) * time {lag}))"
    return IDEAL.format(cbits=CBITS, bits=BITS, f0=F0, live=live, lag=lag, clk=clk, **values)


# CLK OVER PARTS OF A CYCLE
# Each edge is a ramp over EDGE of a cycle, at least two time steps of either bench, so that the crossing at
# vdd/2 reads exactly where the window says.
EDGE = 0.03


def window(start, end):
    return (f"min(1, max(0, (v(ph) - {start}) / {EDGE} + 0.5))"
            f" * min(1, max(0, ({end} - v(ph)) / {EDGE} + 0.5))")


def high_over(*windows):
    """clk of a stand-in whose wrapped phase is v(ph), high over the given parts of each cycle."""
    return "v(vdd) * (" + " + ".join(window(start, end) for start, end in windows) + ")"


def run(bench, block, tmp_path, names, vdd=1.2, temp=27, params="", may_fail=TRIAL_MAY_FAIL):
    title, rest = bench.split("\n", 1)
    deck = f"{title}\n.param vdd={vdd}\n.temp {temp}\n{params}{block}{rest}"
    return spice.values(spice.run(deck, tmp_path), names, may_fail)


def python_codes(**law_values):
    found = codes.search(lambda c, r, stop: law(c, r, **law_values), F0)
    return found.c, found.r


# TRIM SEARCH IN THE DECK
@pytest.mark.parametrize("scale", [1.0, 0.93, 1.12, 0.6, 1.8])
def test_deck_search_finds_the_codes_of_the_python_search(scale, tmp_path):
    found = run(clock_bench(DESIGN), ideal(scale=scale), tmp_path, ["c_code_found", "r_code_found", "trials"])
    assert (found["c_code_found"], found["r_code_found"]) == python_codes(scale=scale)


def test_deck_search_with_a_large_c_step_and_a_late_phase(tmp_path):
    # each trial is sized from the trial before with 15 % spare, so a C step that lengthens the period by more
    # loses the first run of the trial whose phase puts its first edge late, and the run again finds its period
    step = 0.15
    scale = 1 / ((1 - 2 * step) * (LAW["low"] + 30 * LAW["slope"]))
    expected = python_codes(scale=scale, step=step)
    assert expected == (2, 30)
    found = run(clock_bench(DESIGN), ideal(scale=scale, step=step, lag="- 4.71"), tmp_path,
                ["c_code_found", "r_code_found"])
    assert (found["c_code_found"], found["r_code_found"]) == expected


def test_a_trial_that_never_measures_runs_a_fixed_number_of_times_and_is_never_nearest(tmp_path):
    # C codes 2 and 3 are dead. Alive, C 2 would be nearest (C 2, R 30); of the live ones C 1 is, and its R code
    # is the one whose f lies nearest the target (C 1, R 17, from the law by hand)
    scale = 1 / ((1 - 2 * LAW["step"]) * (LAW["low"] + 30 * LAW["slope"]))
    assert python_codes(scale=scale) == (2, 30)
    found = run(clock_bench(DESIGN), ideal(scale=scale, live="u(1.5 - v(cc))"), tmp_path,
                ["c_code_found", "r_code_found", "trials"])
    assert (found["c_code_found"], found["r_code_found"]) == (1, 17)
    # four C trials, the two dead ones run TRIAL_TRIES times each, then five R trials (R 32 is the C trial's)
    assert found["trials"] == 2 ** C_BITS + 2 * (codes.TRIAL_TRIES - 1) + R_BITS - 1


def nearest_scale(upper_nearer):
    """The scale that puts the target between R codes 34 and 35 of C code 1, 70 % or 30 % of the way up in ratio."""
    low, high = law(1, 34), law(1, 35)
    share = 0.7 if upper_nearer else 0.3
    return F0 / (low * (high / low) ** share)


@pytest.mark.parametrize("upper_nearer", [True, False])
def test_deck_keeps_the_nearer_of_the_two_codes(upper_nearer, tmp_path):
    scale = nearest_scale(upper_nearer)
    expected = python_codes(scale=scale)
    assert expected == (1, 35 if upper_nearer else 34)
    found = run(clock_bench(DESIGN), ideal(scale=scale), tmp_path, ["c_code_found", "r_code_found"])
    assert (found["c_code_found"], found["r_code_found"]) == expected


def test_deck_saturates_at_both_ends(tmp_path):
    slow = run(clock_bench(DESIGN), ideal(scale=0.3), tmp_path / "slow", ["c_code_found", "r_code_found"])
    fast = run(clock_bench(DESIGN), ideal(scale=3.0), tmp_path / "fast", ["c_code_found", "r_code_found"])
    assert (slow["c_code_found"], slow["r_code_found"]) == (0, 2 ** R_BITS - 1)
    assert (fast["c_code_found"], fast["r_code_found"]) == (2 ** C_BITS - 1, 0)


# FIGURES AT THE POINT
def test_clock_figures_of_an_ideal_block(tmp_path):
    found = run(clock_bench(DESIGN), ideal(scale=0.93), tmp_path, ["c_code_found", "r_code_found", "error_pct", "duty_pct",
                                                                   "idd_ua"])
    expected = law(found["c_code_found"], found["r_code_found"], scale=0.93)
    assert found["error_pct"] == pytest.approx(100 * (expected / F0 - 1), abs=0.02)
    assert found["duty_pct"] == pytest.approx(50, abs=0.2)
    assert found["idd_ua"] == pytest.approx(0, abs=0.01)  # the ideal block draws no current from vdd


def test_clock_point_without_a_clock_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(clock_bench(DESIGN), ideal(live="0"), tmp_path, ["error_pct", "duty_pct"])


# SHORTEST PULSE AT THE POINT
@pytest.mark.parametrize("windows, expected", [
    (((0.1, 0.6),), 50),
    (((0.1, 0.505),), 40.5),
    (((0.1, 0.495),), 39.5),
    (((0.1, 0.3), (0.34, 0.6)), 4),  # double edge in the high phase, a short low time
    (((0.1, 0.6), (0.8, 0.84)), 4),  # double edge in the low phase, a short high time
], ids=["clean", "inside", "past", "high_phase", "low_phase"])
def test_clock_shortest_pulse(windows, expected, tmp_path):
    found = run(clock_bench(DESIGN), ideal(clk=high_over(*windows)), tmp_path, ["pulse_min_pct"])
    assert found["pulse_min_pct"] == pytest.approx(expected, abs=0.02)
    assert (found["pulse_min_pct"] >= 40) == (expected >= 40)


@listed_miss("sentick:miss:pulse_time_step")
def test_clock_shortest_pulse_sees_a_double_edge_of_a_third_of_a_nanosecond(tmp_path):
    # a hard pulse of 0.0006 of a cycle (0.3 ns) in the low phase, shorter than the bench's time step
    clk = f"v(vdd) * ({window(0.1, 0.6)} + u(v(ph) - 0.8) * u(0.8006 - v(ph)))"
    found = run(clock_bench(DESIGN), ideal(clk=clk), tmp_path, ["pulse_min_pct"])
    assert found["pulse_min_pct"] < 40


@pytest.mark.parametrize("clk", ["0", "v(vdd)"], ids=["low", "high"])
def test_clock_pulse_without_clk_edges_fails(clk, tmp_path):
    with pytest.raises(spice.SpiceError):
        run(clock_bench(DESIGN), ideal(clk=clk), tmp_path, ["pulse_min_pct"])


def test_supply_figure_of_an_ideal_block(tmp_path):
    # f grows as v(vdd) over 1.2 V in this stand-in, so the change over 1.08 V to 1.32 V is 20 % of f at 1.2 V
    found = run(supply_bench(DESIGN), ideal(live="v(vdd) / 1.2"), tmp_path, ["f_v108", "f_v120", "f_v132", "sens_pct"])
    assert found["f_v132"] > found["f_v120"] > found["f_v108"]
    assert found["sens_pct"] == pytest.approx(20, abs=0.05)


def test_supply_figure_takes_the_whole_range_in_both_orders(tmp_path):
    found = run(supply_bench(DESIGN), ideal(live="1.2 / v(vdd)"), tmp_path, ["f_v108", "f_v120", "sens_pct"])
    assert found["f_v108"] > found["f_v120"]
    assert found["sens_pct"] == pytest.approx(100 * (1.2 / 1.08 - 1.2 / 1.32), abs=0.05)


# START-UP SEARCH
# A stand-in whose period starts a share a above the settled one and relaxes with time constant tau, except in
# the bench's settled run. tau follows the C code, so that the lowest and the highest code differ. v(cycles) is
# its phase in cycles and v(ph) the part of the cycle.
STARTING = """.subckt fref2m vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 ctrim0 ctrim1 clk
Bc cc vss V = {cbits}
Bt tt vss V = v(cc) > 1.5 ? {tau_high} : {tau_low}
Bcycles cycles vss V = {fs} * (time - (1 - settled) * {a} * v(tt) * (1 - exp(-time / v(tt))))
Bph ph vss V = v(cycles) - floor(v(cycles))
Bclk clk vss V = {clk}
Rn nbias vss 1meg
Rv vcas vss 1meg
Rl lbias vss 1meg
Rd1 d1 vss 1meg
Rd2 d2 vss 1meg
.ends
"""
FS = 2.1e6
SHARE = 0.5
SINE = "v(vdd) * (0.5 + 0.5 * sin(2 * pi * v(cycles)))"


def phase_cycles(t, tau, share=SHARE):
    return FS * (t - share * tau * (1 - math.exp(-t / tau)))


def cycle_time(cycles, tau, share=SHARE):
    """Time at which the stand-in's phase reaches the given cycles, by bisection."""
    low, high = 0.0, 1e-3
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if phase_cycles(middle, tau, share) < cycles else (low, middle)
    return high


def hand_rises(tau, t90, rise=0.0, share=SHARE, window=60e-6):
    """Cycles of the rising clk edges, at the part rise of a cycle, from t90 to the end of the window."""
    k, found = math.ceil(phase_cycles(t90, tau, share) - rise), []
    while cycle_time(k + rise, tau, share) <= t90 + window:
        found.append(k)
        k += 1
    return found


def settled(times):
    """Index of the first of five periods within 1 % of the settled one, or None."""
    good = [abs((b - a) * FS - 1) <= 0.01 for a, b in zip(times, times[1:])]
    return next((i for i in range(len(good) - 4) if all(good[i:i + 5])), None)


def hand_start(tau, t90, rise=0.0):
    times = [cycle_time(k + rise, tau) for k in hand_rises(tau, t90, rise)]
    first = settled(times)
    return STARTUP_NEVER_US if first is None else max(0.0, (times[first] - t90) * 1e6)


def hand_pulse(tau, t90, high, share=SHARE):
    """Shortest high or low time from the first settled period to the last rise, for clk high over the part high of
    every cycle, as a share of the settled period."""
    cycles = hand_rises(tau, t90, high[0], share)
    first = settled([cycle_time(k + high[0], tau, share) for k in cycles])
    if first is None:
        return 0.0
    edges = [cycle_time(k + part, tau, share) for k in cycles[first:-1] for part in high]
    edges.append(cycle_time(cycles[-1] + high[0], tau, share))
    return 100 * FS * min(b - a for a, b in zip(edges, edges[1:]))


def starting(tau_low, tau_high, clk=SINE, share=SHARE):
    return STARTING.format(cbits=CBITS, fs=FS, a=share, tau_low=tau_low, tau_high=tau_high, clk=clk)


def startup_run(block, tmp_path, ramp):
    bench = startup_bench(DESIGN)
    assert ".param ramp=1e-6 " in bench
    return run(bench.replace(".param ramp=1e-6 ", f".param ramp={ramp} "), block, tmp_path,
               ["t_code", "t_start_us", "pulse_min_pct"], may_fail=STARTUP_MAY_FAIL)


@pytest.mark.parametrize("taus", [(10e-6, 4e-6), (4e-6, 10e-6)])
def test_startup_prints_the_worse_code_in_both_orders(taus, tmp_path):
    found = startup_run(starting(*taus), tmp_path, 1e-6)
    expected = max(hand_start(tau, 0.9e-6) for tau in taus)
    assert 30 < expected < 45
    assert found["t_start_us"] == pytest.approx(expected, abs=0.05)


def test_startup_that_settles_before_t90_reads_near_zero(tmp_path):
    found = startup_run(starting(4e-6, 4e-6), tmp_path, 1e-4)
    assert 0 <= found["t_start_us"] < 1e6 / FS
    assert found["t_start_us"] == pytest.approx(hand_start(4e-6, 90e-6), abs=0.05)


def test_startup_that_never_settles_in_the_window_fails_the_row(tmp_path):
    found = startup_run(starting(40e-6, 4e-6), tmp_path, 1e-6)
    assert hand_start(40e-6, 0.9e-6) == STARTUP_NEVER_US
    assert found["t_start_us"] == STARTUP_NEVER_US
    assert found["pulse_min_pct"] == 0


# SHORTEST PULSE ONCE SETTLED
@pytest.mark.parametrize("taus", [(10e-6, 4e-6), (4e-6, 10e-6)])
def test_startup_pulse_of_a_settled_clock_in_both_orders(taus, tmp_path):
    # The stand-in starts fast here, so its pulses are shortest at the first settled period and shorter still before it
    high = (0.1, 0.55)
    found = startup_run(starting(*taus, high_over(high), share=-0.5), tmp_path, 1e-6)
    pulses = [hand_pulse(tau, 0.9e-6, high, share=-0.5) for tau in taus]
    expected = min(pulses)
    assert pulses[0] != pulses[1]
    assert 44.5 < expected < 45
    assert found["pulse_min_pct"] == pytest.approx(expected, abs=0.02)


def test_startup_pulse_finds_a_double_edge_after_settling(tmp_path):
    # A short high time from cycle 100 (near 50 us), long after both codes settle near 15 us. The period is then
    # within 1e-5 of the settled one, so the figure is the 0.04 cycle of the extra pulse.
    late = f"v(vdd) * ({window(0.1, 0.55)} + u(v(cycles) - 100) * {window(0.75, 0.79)})"
    found = startup_run(starting(4e-6, 4e-6, late), tmp_path, 1e-6)
    assert found["t_start_us"] == pytest.approx(hand_start(4e-6, 0.9e-6, rise=0.1), abs=0.05)
    assert found["pulse_min_pct"] == pytest.approx(4, abs=0.02)


# CONFIGURATION
def test_signoff_lets_exactly_the_search_measures_fail():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "fref2m.toml").read_text())
    may_fail = {bench["name"]: tuple(bench.get("may_fail", ())) for bench in config["bench"]}
    assert may_fail["clock"] == TRIAL_MAY_FAIL
    assert may_fail["supply"] == TRIAL_MAY_FAIL
    assert may_fail["startup"] == STARTUP_MAY_FAIL
