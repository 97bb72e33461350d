import pytest

from conftest import ROOT
from sentick import gmid

CASES = ROOT / "tests" / "cases"
NMOS, PMOS = gmid.MODELS


@pytest.fixture(scope="module")
def tables():
    return {model: gmid.load(model) for model in gmid.MODELS}


# off the grid in L, VGS and VDS at once
@pytest.mark.parametrize("model, point", [
    (NMOS, (3.0, 0.47, 0.33, 27.0)),
    (PMOS, (0.3, 0.63, 0.27, 27.0)),
])
def test_lookup_matches_ngspice(tables, tmp_path, model, point):
    direct = gmid.operating_point(model, *point, tmp_path)
    assert tables[model].id_per_w(*point) == pytest.approx(direct["id_per_w"], rel=0.02)
    assert tables[model].gm_id(*point) == pytest.approx(direct["gm_id"], rel=0.02)


@pytest.mark.parametrize("model", gmid.MODELS)
def test_vgs_for_round_trips(tables, model):
    table = tables[model]
    density = table.id_per_w(0.8, 0.52, 0.4, 27.0)
    assert table.vgs_for(0.8, density, 0.4, 27.0) == pytest.approx(0.52, abs=1e-3)


@pytest.mark.parametrize("model", gmid.MODELS)
def test_vds_for_round_trips_in_the_linear_region(tables, model):
    table = tables[model]
    density = table.id_per_w(0.5, 1.0, 0.07, 27.0)
    assert table.vds_for(0.5, 1.0, density, 27.0) == pytest.approx(0.07, abs=1e-3)


def test_grid_point_gives_the_stored_row():
    table = gmid.read(CASES / "gmid_small.csv")
    assert table.id_per_w(2.0, 0.5, 0.1, 27.0) == pytest.approx(3.7139e-06, rel=1e-9)
    assert table.gm_id(2.0, 0.5, 0.1, 27.0) == pytest.approx(5.3238, rel=1e-9)
    assert table.vth(1.0, 0.4, 0.2, 27.0) == pytest.approx(0.25477, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("gmid_text_cell.csv", r"gmid_text_cell\.csv:6: gm_id '--' is not a number"),
    ("gmid_no_column.csv", r"gmid_no_column\.csv:2: no column vth_v"),
    ("gmid_missing_point.csv", r"gmid_missing_point\.csv: no row for .*l_um 2, vds_v 0\.2, vgs_v 0\.4"),
    ("gmid_truncated.csv", r"gmid_truncated\.csv:10: 7 cells"),
])
def test_garbled_table_fails(name, message):
    with pytest.raises(ValueError, match=message):
        gmid.read(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="sg13_lv_nmos.csv"):
        gmid.load(NMOS, tmp_path)
    with pytest.raises(ValueError):
        gmid.load("sg13_hv_nmos")


# (L, VGS, VDS, temperature, VSB) on an edge, then just past it
EDGES = [
    ((0.13, 0.5, 0.3, 27.0, 0.0), (0.1299, 0.5, 0.3, 27.0, 0.0)),
    ((40.0, 0.5, 0.3, 27.0, 0.0), (40.01, 0.5, 0.3, 27.0, 0.0)),
    ((1.0, 0.0, 0.3, 27.0, 0.0), (1.0, -0.001, 0.3, 27.0, 0.0)),
    ((1.0, 1.2, 0.3, 27.0, 0.0), (1.0, 1.201, 0.3, 27.0, 0.0)),
    ((1.0, 0.5, 0.02, 27.0, 0.0), (1.0, 0.5, 0.0199, 27.0, 0.0)),
    ((1.0, 0.5, 1.2, 27.0, 0.0), (1.0, 0.5, 1.201, 27.0, 0.0)),
    ((1.0, 0.5, 0.3, -40.0, 0.0), (1.0, 0.5, 0.3, -40.1, 0.0)),
    ((1.0, 0.5, 0.3, 85.0, 0.0), (1.0, 0.5, 0.3, 85.1, 0.0)),
    ((1.0, 0.5, 0.3, 27.0, 0.4), (1.0, 0.5, 0.3, 27.0, 0.401)),
]


@pytest.mark.parametrize("inside, outside", EDGES)
def test_axis_edges(tables, inside, outside):
    assert tables[NMOS].id_per_w(*inside) > 0
    with pytest.raises(ValueError, match="outside the table"):
        tables[NMOS].id_per_w(*outside)


def test_pmos_bulk_axis_ends_at_0_4_v(tables):
    # body effect lowers the current at the same VSG
    assert tables[PMOS].id_per_w(1.0, 0.5, 0.3, 27.0, 0.4) < tables[PMOS].id_per_w(1.0, 0.5, 0.3, 27.0, 0.0)
    with pytest.raises(ValueError, match="outside the table"):
        tables[PMOS].id_per_w(1.0, 0.5, 0.3, 27.0, 0.41)


@pytest.mark.parametrize("density", [1e-13, 1e-2])
def test_density_out_of_reach_fails(tables, density):
    with pytest.raises(ValueError, match="cannot carry"):
        tables[NMOS].vgs_for(1.0, density, 0.3, 27.0)
    with pytest.raises(ValueError, match="cannot carry"):
        tables[NMOS].vds_for(1.0, 0.5, density, 27.0)


def test_committed_tables_are_generated_and_small():
    paths = [gmid.TABLES / f"{model}.csv" for model in gmid.MODELS]
    for path in paths:
        assert path.read_text().splitlines()[0] == gmid.NOTE
    assert sum(path.stat().st_size for path in paths) < 1_000_000
