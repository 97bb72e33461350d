import math
import re

TEMPERATURE_BUDGET = 0.09
SUPPLY_BUDGET = 0.015
REFERENCE_TEMP = 27.0

LINE = re.compile(r"^core (\w+) ((?:\w+=[-\d.e+]+ ?)+): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+]?\d[\d.]*(?:e[-+]?\d+)?)$")


def read_sim_lines(text):
    """Points of `signoff sim ... core` output: [{corner, at: {name: value}, figures: {name: value}}]."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number}: not a core bench result: {line[:60]!r}")
        at = {k: float(v) for k, v in (pair.split("=") for pair in match.group(2).split())}
        figures = {}
        for item in match.group(3).split(", "):
            figure = FIGURE.fullmatch(item.strip())
            if not figure:
                raise ValueError(f"line {number}: unreadable figure {item!r}")
            figures[figure.group(1)] = float(figure.group(2))
        points.append({"corner": match.group(1), "at": at, "figures": figures})
    if not points:
        raise ValueError("no core bench results")
    return points


def pick(points, **at):
    found = [p for p in points if all(p["at"].get(k) == v for k, v in at.items())]
    if len(found) != 1:
        raise ValueError(f"{len(found)} points at {at}, one expected")
    return found[0]["figures"]


def slope(low, high):
    """s = d ln f / d ln I between two points, each {f_mhz, i_ua}."""
    for point in (low, high):
        if not point["f_mhz"] > 0 or not point["i_ua"] > 0:
            raise ValueError(f"non-positive figure in {point}")
    if low["i_ua"] == high["i_ua"]:
        raise ValueError("both points carry the same current")
    return math.log(high["f_mhz"] / low["f_mhz"]) / math.log(high["i_ua"] / low["i_ua"])


def excursion(ratios):
    """Largest fall and largest rise of f against the reference, as fractions (negative, positive)."""
    if not ratios:
        raise ValueError("no points")
    values = [r - 1.0 for r in ratios]
    return min(min(values), 0.0), max(max(values), 0.0)


def held_code_ratios(f_held_bias, current_ratio, s):
    """f(T)/f(27 C) at a held trim code: the core at a held bias current times the tail's own drift to the power s.

    f_held_bias and current_ratio map temperature to f and to I(T)/I(27 C)."""
    if set(f_held_bias) != set(current_ratio) or REFERENCE_TEMP not in f_held_bias:
        raise ValueError("the temperatures of f and of the current differ, or 27 C is missing")
    f_ref = f_held_bias[REFERENCE_TEMP]
    return {t: f_held_bias[t] / f_ref * current_ratio[t] ** s for t in sorted(f_held_bias)}


def within(low_high, budget):
    low, high = low_high
    return -budget <= low and high <= budget
