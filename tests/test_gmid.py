"""gm/ID lookup tests."""

import csv

import pytest

from sisbam import gmid
from sisbam.tables import SWEEP_COLUMNS, SWITCH_COLUMNS

# Rows of W, L, VGS, ID/W, gm/ID, gm/gds, fT: the peak at 0.2 V and a point
# below it keep the rising branch in the table, so it must be dropped. The
# 1.7 um finger at L = 0.3 um carries other values, so a lookup that ignored
# the finger width would mix the two.
SWEEP = [
    (5.0, 0.3, 0.1, 1e-8, 18.0, 40.0, 1e8),
    (5.0, 0.3, 0.2, 1e-7, 24.0, 50.0, 2e8),
    (5.0, 0.3, 0.4, 1e-6, 16.0, 30.0, 1e9),
    (5.0, 0.3, 0.6, 4e-6, 8.0, 20.0, 3e9),
    (5.0, 0.3, 0.8, 9e-6, 4.0, 12.0, 5e9),
    (5.0, 1.0, 0.4, 3e-7, 20.0, 90.0, 2e8),
    (5.0, 1.0, 0.6, 2e-6, 10.0, 70.0, 6e8),
    (1.7, 0.3, 0.4, 0.6e-6, 15.0, 25.0, 0.8e9),
    (1.7, 0.3, 0.6, 2.5e-6, 7.0, 15.0, 2.5e9),
]
SWITCHES = [
    ("nmos", 0.13, 0.3, 1200.0),
    ("nmos", 0.13, 0.6, 7000.0),
    ("pmos", 0.13, 0.6, 19000.0),
]


@pytest.fixture
def tables(tmp_path):
    folder = tmp_path / "typical"
    folder.mkdir()
    with open(folder / "nmos.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        writer.writerows(SWEEP)
    with open(folder / "switches.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWITCH_COLUMNS)
        writer.writerows(SWITCHES)
    return tmp_path


def test_grid_points(tables):
    for width, length, vgs, id_per_w, gm_id, gm_gds, ft in SWEEP[2:5]:
        point = gmid.lookup("typical", "nmos", width, length, gm_id, tables)
        assert point.id_per_w == pytest.approx(id_per_w, rel=1e-9)
        assert point.gm_gds == pytest.approx(gm_gds, rel=1e-9)
        assert point.ft_hz == pytest.approx(ft, rel=1e-9)
        assert point.vgs == pytest.approx(vgs, rel=1e-9)


def test_midpoint(tables):
    point = gmid.lookup("typical", "nmos", 5.0, 0.3, 12.0, tables)
    assert point.id_per_w == pytest.approx(2.5e-6, rel=1e-9)
    assert point.gm_gds == pytest.approx(25.0, rel=1e-9)
    assert point.ft_hz == pytest.approx(2e9, rel=1e-9)
    assert point.vgs == pytest.approx(0.5, rel=1e-9)


def test_lengths_kept_apart(tables):
    point = gmid.lookup("typical", "nmos", 5.0, 1.0, 15.0, tables)
    assert point.gm_gds == pytest.approx(80.0, rel=1e-9)
    assert point.id_per_w == pytest.approx(1.15e-6, rel=1e-9)


def test_finger_widths_kept_apart(tables):
    point = gmid.lookup("typical", "nmos", 1.7, 0.3, 11.0, tables)
    assert point.id_per_w == pytest.approx(1.55e-6, rel=1e-9)
    assert point.vgs == pytest.approx(0.5, rel=1e-9)
    assert gmid.span("typical", "nmos", 1.7, 0.3, tables) == (7.0, 15.0)


def test_span_drops_rising_branch(tables):
    assert gmid.span("typical", "nmos", 5.0, 0.3, tables) == (4.0, 24.0)


def test_switch_resistance(tables):
    assert gmid.switch_resistance("typical", "nmos", 0.13, 0.3, tables) == pytest.approx(1200.0)
    assert gmid.switch_resistance("typical", "nmos", 0.13, 0.45, tables) == pytest.approx(4100.0)
    assert gmid.switch_resistance("typical", "pmos", 0.13, 0.6, tables) == pytest.approx(19000.0)


@pytest.mark.parametrize("gm_id", [3.9, 24.1, 100.0])
def test_outside_range(tables, gm_id):
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup("typical", "nmos", 5.0, 0.3, gm_id, tables)


def test_unknown_corner(tables):
    with pytest.raises(gmid.TableError, match="unknown corner"):
        gmid.lookup("nominal", "nmos", 5.0, 0.3, 10.0, tables)
    with pytest.raises(gmid.TableError, match="unknown corner"):
        gmid.switch_resistance("nominal", "nmos", 0.13, 0.3, tables)


def test_missing_table(tables):
    with pytest.raises(gmid.TableError, match="missing table"):
        gmid.lookup("slow_cold", "nmos", 5.0, 0.3, 10.0, tables)
    with pytest.raises(gmid.TableError, match="missing table"):
        gmid.lookup("typical", "pmos", 5.0, 0.3, 10.0, tables)


def test_missing_length(tables):
    with pytest.raises(gmid.TableError, match="no sweep"):
        gmid.lookup("typical", "nmos", 5.0, 0.5, 10.0, tables)
    with pytest.raises(gmid.TableError, match="no sweep"):
        gmid.lookup("typical", "nmos", 2.0, 0.3, 10.0, tables)


def test_switch_level_outside(tables):
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.switch_resistance("typical", "nmos", 0.13, 0.9, tables)
