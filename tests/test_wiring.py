"""Wiring capacitance sums of an extracted netlist"""
import pytest

from sisbam import wiring

NETLIST = """* extracted
.subckt cell a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a vss 2.5e-15
Cw1 a b 1f
Cw2 b vss 0.5e-15
.ends
"""


def test_sums_each_net_and_its_pairs():
    total, pairs = wiring.wiring(NETLIST.splitlines())
    assert total["a"] == pytest.approx(3.5e-15)
    assert total["b"] == pytest.approx(1.5e-15)
    assert pairs[("a", "b")] == pytest.approx(1e-15)
    assert pairs[("b", "a")] == pytest.approx(1e-15)
    assert pairs[("b", "vss")] == pytest.approx(0.5e-15)


def test_prints_total_and_ground_share(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert wiring.main([str(path), "b", "a"]) == 0
    rows = capsys.readouterr().out.splitlines()[1:]
    assert rows[0].split() == ["b", "1.5", "0.5"]
    assert rows[1].split() == ["a", "3.5", "2.5"]


def test_missing_net_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert wiring.main([str(path), "sump"]) == 1


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring(["Cw0 a vss 2.5x"])
    with pytest.raises(wiring.WiringError):
        wiring.wiring(["Cw0 a 2.5f"])


def test_netlist_without_capacitors_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring(["X0 a b vss vss sg13_lv_nmos"])
