import os
import re
import subprocess
from pathlib import Path

from . import kit

VALUE = re.compile(r"^\s*(?:[A-Za-z]\w*\.)?([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
FAILURES = (
    re.compile(r"^\s*Error\b", re.M | re.I),
    re.compile(r"\bfailed!", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"\btimestep too small\b", re.I),
    re.compile(r"\bno such vector\b", re.I),
)


class SpiceError(RuntimeError):
    pass


def spiceinit():
    return kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"


def corner_libs(process="tt", res="typ", cap="typ", mismatch=False):
    """The kit's corner sections; with mismatch, the MOS section whose devices draw their own offsets from the seed."""
    if process not in kit.MOS_CORNERS:
        raise ValueError(f"unknown MOS corner {process!r}")
    for name in (res, cap):
        if name not in kit.PASSIVE_CORNERS:
            raise ValueError(f"unknown passive corner {name!r}")
    return (f".lib cornerMOSlv.lib mos_{process}{'_mismatch' if mismatch else ''}\n"
            f".lib cornerRES.lib res_{res}\n"
            f".lib cornerCAP.lib cap_{cap}\n")


def run(deck, folder, timeout=600):
    """Run one ngspice deck in batch mode, single-threaded, in its own folder, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice shares device evaluation among threads unless told otherwise, so each run is held to one
    (folder / ".spiceinit").write_text("set num_threads=1\n" + spiceinit().read_text())
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as err:
        raise SpiceError(f"ngspice timed out after {timeout} s in {folder}") from err
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} in {folder}")
    return log


def _allowed(line, may_fail):
    """A failed measure that the deck's search expects, named in may_fail."""
    match = re.match(r"\s*(?:Error: measure\s+(\w+)\b|meas\s+\w+\s+(\w+)\b.*\bfailed!)", line, re.I)
    return bool(match) and (match.group(1) or match.group(2)).lower() in may_fail


def values(log, names, may_fail=()):
    """Named values printed by the deck. A missing or failed value raises, it is never read as zero. Failed measures
    named in may_fail are let pass, as signoff lets those of a bench's may_fail."""
    may_fail = {name.lower() for name in may_fail}
    for pattern in FAILURES:
        for hit in pattern.finditer(log):
            line = log[log.rfind("\n", 0, hit.start()) + 1:log.find("\n", hit.end())]
            if not _allowed(line, may_fail):
                raise SpiceError(f"ngspice reported a failure: {line.strip()}")
    found = {}
    for match in VALUE.finditer(log):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}
