import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from ..cells import C_BITS, R_BITS

C_CODES = range(2 ** C_BITS)
R_CODES = range(2 ** R_BITS)
R_MIDDLE = 2 ** (R_BITS - 1)
COLUMNS = ("c", "r", "f_hz")

# TRIAL LENGTH
SETTLE_PERIODS = 2  # one to settle and one to reach the first measured crossing
MEASURED_PERIODS = 3
SLOW_MARGIN = 1.15  # a trial one C step slower than the one before
FIRST_TRIAL_SHARE = 0.4  # of the target frequency
# A deck runs a trial whose measures fail again with a longer window, at most TRIAL_TRIES times in all. Twice the
# window holds a period up to 2.3 times the one before, more than the whole C range moves f (1.46 times from C 0
# to C 3 at R 32, a mismatch sample at tt after extraction), so a trial that still measures nothing is taken as
# dead at its code. The Python search below stops with an error where a trial measures nothing.
TRIAL_TRIES = 2
RETRY_STRETCH = 2.0  # the window of a trial's next run against the one that measured nothing


class Trial(NamedTuple):
    c: int
    r: int
    stop_s: float
    f_hz: float


@dataclass
class Trim:
    c: int
    r: int
    f_hz: float
    trials: list  # Trial in the order run
    bracket: tuple  # ((r, f_hz), (r + 1, f_hz)) around the target, or None
    saturation: str  # "high", "low" or None


def trial_stop(previous_period_s):
    """Transient length for a trial whose period may be up to one C step longer than the previous one."""
    return (SETTLE_PERIODS + MEASURED_PERIODS) * SLOW_MARGIN * previous_period_s


def nearest(found, target_hz):
    """The code in {code: f_hz} whose f lies nearest the target in ratio, the lower code on a tie."""
    return min(sorted(found), key=lambda code: abs(math.log(found[code] / target_hz)))


def search(measure, target_hz):
    """C code at the middle R code, then R code by successive approximation. measure(c, r, stop_s) gives
    f in Hz. The bracket is None when the target lies at or past an end of the R range."""
    if not target_hz > 0:
        raise ValueError(f"target {target_hz!r} Hz is not a frequency")
    trials, found = [], {}

    def f_at(c, r):
        if (c, r) not in found:
            period_s = 1 / trials[-1].f_hz if trials else 1 / (FIRST_TRIAL_SHARE * target_hz)
            stop_s = trial_stop(period_s)
            f_hz = measure(c, r, stop_s)
            if f_hz is None or not f_hz > 0:
                raise ValueError(f"C code {c}, R code {r}: no frequency measured ({f_hz!r})")
            trials.append(Trial(c, r, stop_s, f_hz))
            found[c, r] = f_hz
        return found[c, r]

    # C CODE
    c = nearest({code: f_at(code, R_MIDDLE) for code in C_CODES}, target_hz)

    # R CODE
    r = 0
    for bit in reversed(range(R_BITS)):
        if f_at(c, r | (1 << bit)) <= target_hz:
            r |= 1 << bit
    low = f_at(c, r)  # a trial of its own only for code 0

    # SATURATION
    if low > target_hz:
        return Trim(c, r, low, trials, None, "low")
    if r == R_CODES[-1]:
        return Trim(c, r, low, trials, None, "high" if low < target_hz else None)

    # The code above r is always the last rejected trial, so it is never measured again.
    high = found[c, r + 1]
    kept = nearest({r: low, r + 1: high}, target_hz)
    return Trim(c, kept, found[c, kept], trials, ((r, low), (r + 1, high)), None)


# CODE TABLES
def _code(cell, name, codes, where):
    try:
        code = int(cell)
    except ValueError:
        raise ValueError(f"{where}: {name} code {cell!r} is not a whole number") from None
    if code not in codes:
        raise ValueError(f"{where}: {name} code {code} lies outside {codes[0]} to {codes[-1]}")
    return code


def read_table(path):
    """A recorded sweep with the header c,r,f_hz as {(c, r): f_hz}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise ValueError(f"{path}: cannot read the code table ({err.strerror})") from err

    header, table = None, {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{number}"
        cells = [cell.strip() for cell in line.split(",")]
        if header is None:
            missing = [name for name in COLUMNS if name not in cells]
            if missing:
                raise ValueError(f"{where}: no column {', '.join(missing)}")
            header = cells
            continue
        if len(cells) != len(header):
            raise ValueError(f"{where}: {len(cells)} cells where the header has {len(header)}")
        row = dict(zip(header, cells))
        code = (_code(row["c"], "C", C_CODES, where), _code(row["r"], "R", R_CODES, where))
        try:
            f_hz = float(row["f_hz"])
        except ValueError:
            raise ValueError(f"{where}: f_hz {row['f_hz']!r} is not a number") from None
        if not 0 < f_hz < math.inf:
            raise ValueError(f"{where}: f_hz must be positive, not {f_hz:g}")
        if code in table:
            raise ValueError(f"{where}: C code {code[0]}, R code {code[1]} appears twice")
        table[code] = f_hz
    if not table:
        raise ValueError(f"{path}: no rows")
    return table


def table_measure(table, name="code table"):
    """A measure function that looks codes up in a table instead of simulating them."""
    def measure(c, r, stop_s):
        if (c, r) not in table:
            raise ValueError(f"{name} has no C code {c}, R code {r}")
        return table[c, r]
    return measure
