from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def pending_rows():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def listed_miss(key):
    """Expected failure for a case listed as a miss on the pending list, and none otherwise."""
    rows = pending_rows()
    if key in rows:
        return pytest.mark.xfail(strict=True, reason=f"{key}: {rows[key]}")
    return lambda test: test


def miss_marks(key):
    """Marks for a parametrized case listed as a miss: a strict expected failure, or none."""
    rows = pending_rows()
    return [pytest.mark.xfail(strict=True, reason=f"{key}: {rows[key]}")] if key in rows else []
