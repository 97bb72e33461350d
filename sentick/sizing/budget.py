import math
from dataclasses import dataclass


@dataclass
class Line:
    name: str
    value: float
    low: float = None
    high: float = None
    unit: str = ""
    run: str = ""

    def __post_init__(self):
        if not isinstance(self.value, (int, float)) or isinstance(self.value, bool) or math.isnan(self.value):
            raise ValueError(f"{self.name}: no figure ({self.value!r})")
        if self.low is not None and self.high is not None and self.low > self.high:
            raise ValueError(f"{self.name}: limits {self.low} and {self.high} are the wrong way round")

    @property
    def margin(self):
        """Distance to the nearer limit, positive inside. None for a line that is only reported."""
        sides = []
        if self.low is not None:
            sides.append(self.value - self.low)
        if self.high is not None:
            sides.append(self.high - self.value)
        return min(sides) if sides else None

    @property
    def holds(self):
        return self.margin is None or self.margin >= 0

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "reported"

    def as_record(self):
        margin = None if self.margin is None else round(float(self.margin), 6)
        return {"value": round(float(self.value), 6), "low": self.low, "high": self.high, "unit": self.unit,
                "margin": margin, "holds": bool(self.holds), "run": self.run}


def worst(lines):
    """The line with the least margin, of those that have limits."""
    judged = [line for line in lines if line.margin is not None]
    if not judged:
        raise ValueError("no line with a limit")
    return min(judged, key=lambda line: line.margin)


def table(lines):
    rows = [("budget line", "figure", "limit", "margin", "run")]
    for line in lines:
        margin = "" if line.margin is None else f"{line.margin:+.4g}{' (unmet)' if not line.holds else ''}"
        rows.append((line.name, f"{line.value:.4g} {line.unit}".strip(), f"{line.limit_text()} {line.unit}".strip(),
                     margin, line.run))
    widths = [max(len(row[k]) for row in rows) for k in range(4)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row[:4], widths)) + "  " + row[4]
                     for row in rows)
