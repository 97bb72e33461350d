import re

from conftest import ROOT, pending_rows


def test_design_review_names_every_finding():
    text = (ROOT / "doc" / "design_review.rst").read_text()
    ids = re.findall(r"^   \* - (\w+)$", text, re.M)
    assert [f"R{n}" for n in range(1, 14)] == [i for i in ids if i.startswith("R")]
    assert [f"V{n}" for n in range(1, 9)] == [i for i in ids if i.startswith("V")]
    assert [f"S{n}" for n in range(1, 4)] == [i for i in ids if i.startswith("S")]


def test_every_listed_miss_has_a_reason():
    rows = pending_rows()
    misses = [key for key in rows if key.startswith("sentick:miss:") and key != "sentick:miss:*"]
    assert misses
    assert all(len(rows[key]) > 20 for key in misses)
