from pathlib import Path

# POINTS
TEMPS = (-40, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
NINE = tuple((f"p{i}", t, v) for i, (t, v) in enumerate((t, v) for t in TEMPS for v in SUPPLIES))
REFERENCE = "p4"  # 27 C, 1.2 V

# BUDGETS
TEMPERATURE_BUDGET = 0.09
SUPPLY_BUDGET = 0.015
DESIGN_MARGIN = 0.85  # share of each drift budget that the schematic may use, the rest is left to extraction
SWING_MIN_V = 0.1  # drain-to-drain amplitude that the core bench's core_oscillates row asks at every corner
SWING_MARGIN = 1.05  # on the schematic, because extraction took 0.5 mV off a swing of 0.100 V at fs_cold

# LOCKED CORNERS
CORNER_FILE = Path(__file__).resolve().parents[2] / "signoff" / "fref2m.limits.toml"


def locked_row(name, path=CORNER_FILE):
    import tomllib
    with open(path, "rb") as handle:
        rows = [r for r in tomllib.load(handle).get("spec", []) if r.get("name") == name]
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows named {name}")
    return rows[0]


def locked_corners(path=CORNER_FILE):
    import tomllib
    with open(path, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}
