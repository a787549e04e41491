"""Network layout placement tests."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "sisbam_res1_network.py")


@pytest.fixture(scope="module")
def network():
    spec = importlib.util.spec_from_file_location("sisbam_res1_network", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_each_capacitor_has_sixteen_units_on_the_array_centre(network):
    units = {}
    for row in range(10):
        for col in range(10):
            units.setdefault(network.array_cap(row, col), []).append((row, col))
    assert len(units[None]) == 36
    for cap in network.CAPS:
        cells = units[cap]
        assert len(cells) == 16
        assert sum(r for r, _ in cells) / 16 == pytest.approx(4.5)
        assert sum(c for _, c in cells) / 16 == pytest.approx(4.5)


def test_matched_capacitors_interleave_in_every_inner_row(network):
    for row in range(1, 9):
        line = [network.array_cap(row, col) for col in range(1, 9)]
        assert set(line) in ({"a1", "a2"}, {"b1", "b2"})
        assert all(left != right for left, right in zip(line[:3], line[1:4]))


def test_the_ring_is_dummies(network):
    for k in range(10):
        for row, col in ((0, k), (9, k), (k, 0), (k, 9)):
            assert network.array_cap(row, col) is None


def test_a_net_coming_down_lies_above_the_net_leaving_below_it(network):
    nets = {"late": {"top": [], "bottom": [1.0]},
            "early": {"top": [1.2], "bottom": [5.0]}}
    assert network.channel_order(nets) == ["early", "late"]
    nets = {"early": {"top": [], "bottom": [1.0]},
            "late": {"top": [1.2], "bottom": [5.0]}}
    assert network.channel_order(nets) == ["late", "early"]


def test_a_cycle_has_no_order(network):
    nets = {"one": {"top": [1.0], "bottom": [3.0]},
            "two": {"top": [3.2], "bottom": [1.1]}}
    assert network.channel_order(nets) is None


def test_two_nets_leaving_below_at_one_place_stop_the_script(network):
    nets = {"one": {"top": [], "bottom": [1.0]},
            "two": {"top": [], "bottom": [1.3]}}
    with pytest.raises(SystemExit):
        network.channel_order(nets)
