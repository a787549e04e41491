"""Merging of parallel MOS fingers in an extracted netlist"""
import pytest

from sisbam import fingers

NETLIST = """* cell, extracted by Magic
.subckt cell a b c vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=5u as=0.7p ps=7u w=1u l=0.13u pre_layout=0
X2 a h b vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X4 c g vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=3u l=0.3u ng=2 pre_layout=0
X5 c g vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1.5u l=0.3u pre_layout=0
X6 a b cap_cmim l=12.86u w=12.86u
Cw0 a vss 2.5e-15
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line.split()[5:6] in (["sg13_lv_nmos"], ["sg13_lv_pmos"])}


def params(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_turned_fingers_merge_with_drain_and_source_swapped():
    merged, count = fingers.merge(NETLIST.splitlines())
    found = devices(merged)
    assert count == 4
    assert set(found) == {"X0", "X2", "X3", "X4"}
    p = params(found["X0"])
    assert found["X0"].split()[1:5] == ["a", "g", "b", "vss"]
    assert (p["w"], p["ng"]) == ("2u", "2")
    assert fingers.number(p["ad"]) == pytest.approx(0.9e-12)
    assert fingers.number(p["as"]) == pytest.approx(0.8e-12)
    assert fingers.number(p["pd"]) == pytest.approx(9e-6)
    assert fingers.number(p["ps"]) == pytest.approx(8e-6)


def test_other_gate_or_finger_width_stays_apart():
    found = devices(fingers.merge(NETLIST.splitlines())[0])
    assert params(found["X2"])["ng"] == "1"
    assert params(found["X3"])["w"] == "2u"


def test_counts_fingers_of_multi_finger_lines():
    p = params(devices(fingers.merge(NETLIST.splitlines())[0])["X4"])
    assert (p["w"], p["ng"]) == ("4.5u", "3")
    assert fingers.number(p["ad"]) == pytest.approx(0.3e-12)


def test_other_lines_are_kept_in_place():
    merged, _ = fingers.merge(NETLIST.splitlines())
    assert "X6 a b cap_cmim l=12.86u w=12.86u" in merged
    assert "Cw0 a vss 2.5e-15" in merged
    assert merged[-1] == ".ends cell"


def test_multiplier_or_missing_area_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=3u w=1u l=0.13u m=2"])
    with pytest.raises(fingers.FingerError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos pd=2u as=0.3p ps=3u w=1u l=0.13u"])
    with pytest.raises(fingers.FingerError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos ad=0.2q pd=2u as=0.3p ps=3u w=1u l=0.13u"])


def test_netlist_without_mos_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* empty\n.subckt cell a\n.ends cell\n")
    assert fingers.main([str(path), str(tmp_path / "out.spice")]) == 1
