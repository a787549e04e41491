"""Replay search and deck."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from sisbam import loop, replay
from sisbam.measure import MeasurementError


def test_first_bits_replace_the_first_decisions():
    x = np.array([0.4, -0.2, 0.1, 0.3])
    v, y1, y2 = loop.run(x, 0.25, 0.5, 0.25, first_bits=(-1.0, 1.0))
    assert v[0] == -1.0
    assert v[1] == 1.0
    assert y1[0] == pytest.approx(0.25 * (0.4 + 1.0))
    assert y2[0] == pytest.approx(0.25)
    # cycle 2 decides on -y2[0] again
    assert v[2] == -1.0


def test_swing_share_of_the_room():
    # 0.55 FS is 165 mV on each side, half of the 330 mV room
    assert replay.swing_pct(0.55) == pytest.approx(50.0)
    assert replay.swing_pct(1.1) == pytest.approx(100.0)


def test_start_states_are_fixed_by_the_seed():
    first = replay.start_states(0.05)
    second = replay.start_states(0.05)
    assert first == second
    assert len(first) == len(replay.TIES) + replay.SEEDED_STARTS
    assert first[0] == ((0.0, 0.0), (1.0, 1.0))
    seeded = np.array([state[0] for state in first[len(replay.TIES):]])
    assert np.max(np.abs(seeded)) <= 0.05
    assert np.min(np.abs(seeded)) > 0


def test_search_keeps_the_larger_peak():
    states = replay.start_states(0.05, count=2)
    worst = replay.search(states, cycles=40, steps=8)
    peaks = []
    for step in range(8):
        x = replay.carrier(40, 2 * math.pi * step / 8)
        for y2_start, first_bits in states:
            _, y1, _ = loop.run(x, 0.25, 0.5, 0.25, y2_start=y2_start, first_bits=first_bits)
            peaks.append(np.max(np.abs(y1)))
    assert worst["peak"] == pytest.approx(max(peaks))
    assert worst["peak"] > min(peaks)
    assert np.max(np.abs(worst["y1"])) == pytest.approx(worst["peak"])


def test_carrier_samples_at_fs4():
    x = replay.carrier(8, 0.3)
    assert x[0] == pytest.approx(loop.AMPLITUDE * math.cos(0.3))
    assert x[1] == pytest.approx(-loop.AMPLITUDE * math.sin(0.3))
    assert x[2] == pytest.approx(-x[0])


def test_bit_drive_follows_the_falling_clock_edge():
    points = replay.bit_pwl(np.array([1.0, 1.0, -1.0, 1.0]))
    assert points[0] == "0 0"
    # cycle 2 of the loop is cycle 10 of the run, whose clk falls at 656.35 ns
    assert points[1] == "656.550n 0"
    assert points[2] == "656.750n {vdd}"
    assert points[3] == "719.050n {vdd}"
    assert points[4] == "719.250n 0"


def test_carrier_held_through_phi1():
    x = replay.carrier(4, 0.0)
    points = replay.carrier_pwl(x, 0.0, 1)
    times = [float(point.split()[0].rstrip("n")) for point in points]
    assert np.all(np.diff(times) > 0)
    # the first loop sample is reached 4 ns into phi2 of the cycle before
    release = replay.RESET_CYCLES
    assert points[2 * release] == f"{62.5 * (release - 1) + 45.0:.3f}n {{carrier_cm +0.250594 * carrier_fs}}"
    negative = replay.carrier_pwl(x, 0.0, -1)
    assert negative[2 * release].endswith("{carrier_cm -0.250594 * carrier_fs}")


@pytest.fixture(scope="module")
def committed():
    return Path(replay.DECK).read_text()


def test_committed_deck_is_the_search_result(committed):
    states = replay.start_states(replay.RESET_SPREAD_FS)
    worst = replay.search(states)
    assert committed == replay.deck(worst, states, replay.RESET_SPREAD_FS)
    assert replay.ideal_y1() == pytest.approx(worst["y1"], abs=1e-5)


def test_committed_deck_reads_only_parent_nets(committed):
    lines = committed.splitlines()
    assert lines[1] == "* Written by python3 -m sisbam.replay"
    assert "set num_threads=1" in lines
    body = [line for line in lines if not line.startswith("*")]
    assert not any("@" in line or line.lower().startswith("alter") for line in body)
    saved = next(line for line in body if line.startswith("save "))
    for node in re.findall(r"v\(([^)]+)\)", saved):
        assert "." not in node or node.count(".") == 1
    tran = next(line for line in body if line.startswith("tran "))
    assert 0.5 <= float(tran.split()[-1].rstrip("n")) <= 2


def test_ideal_sequence_fails_on_a_garbled_deck(tmp_path):
    path = tmp_path / "replay.sp"
    with pytest.raises(MeasurementError):
        replay.ideal_y1(path)
    path.write_text("* title\n* y1: 0.1 x0.2\n")
    with pytest.raises(MeasurementError):
        replay.ideal_y1(path)
