import re

from .facts import SUPPLY_BUDGET, TEMPERATURE_BUDGET

TEMPERATURE_BUDGET_PCT = 100 * TEMPERATURE_BUDGET
SUPPLY_BUDGET_PCT = 100 * SUPPLY_BUDGET

LINE = re.compile(r"^held (\w+): (.*)$")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


def read_held_lines(text):
    """Figures of `signoff sim ... held` per corner: {corner: {name: (least, greatest)}}. A figure printed once
    gives the same value twice."""
    corners = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number}: not a held bench result: {line[:60]!r}")
        figures = {}
        for item in match.group(2).split(", "):
            figure = FIGURE.fullmatch(item.strip())
            if not figure:
                raise ValueError(f"line {number}: unreadable figure {item!r}")
            low = float(figure.group(2))
            high = float(figure.group(3)) if figure.group(3) else low
            figures[figure.group(1)] = (min(low, high), max(low, high))
        if match.group(1) in corners:
            raise ValueError(f"line {number}: corner {match.group(1)} appears twice")
        corners[match.group(1)] = figures
    if not corners:
        raise ValueError("no held bench results")
    return corners


def drift(corners, corner, name):
    """(least, greatest) of one drift figure at one corner, in %."""
    if corner not in corners:
        raise ValueError(f"no result for corner {corner}")
    if name not in corners[corner]:
        raise ValueError(f"corner {corner} has no figure {name}")
    return corners[corner][name]


def worst_corner(corners, name):
    """The corner whose figure lies farthest from zero, with that figure."""
    if not corners:
        raise ValueError("no corners")
    found = {corner: drift(corners, corner, name) for corner in corners}
    corner = max(found, key=lambda c: max(abs(v) for v in found[c]))
    return corner, found[corner]


def within(low_high, budget_pct):
    low, high = low_high
    return -budget_pct <= low and high <= budget_pct
