"""Behavioural loop: difference equations, noise shaping and capacitor ratios."""

import numpy as np
import pytest

from sisbam import loop, measure


def test_first_cycles_follow_the_phase_table():
    x = np.array([0.4, -0.2, 0.1, 0.3])
    v, y1, y2 = loop.run(x, 0.25, 0.5, 0.25)
    # cycle 0: both resonators show 0, the comparator reads 0 as +1
    assert v[0] == 1.0
    assert y1[0] == pytest.approx(0.25 * (0.4 - 1.0))
    assert y2[0] == pytest.approx(-0.25)
    # cycle 2 shows -y[0] in phi1
    assert v[2] == (1.0 if -y2[0] >= 0 else -1.0)
    assert y1[2] == pytest.approx(-y1[0] + 0.25 * (0.1 - v[2]))
    assert y2[2] == pytest.approx(-y2[0] + 0.5 * -y1[0] - 0.25 * v[2])


def test_chosen_loop_shapes_noise_out_of_the_band():
    x = loop.tone(loop.SAMPLES)
    v, y1, _ = loop.run(x, 0.25, 0.5, 0.25)
    assert measure.sndr_db(v, loop.TONE_BIN, loop.CENTER_BIN, loop.HALF_BAND_BINS) >= 85
    assert np.max(np.abs(y1)) < 0.75


def test_shared_dac_capacitor_in_the_second_resonator_swings_the_first_further():
    # c2 = a2, as one shared capacitor would give, instead of 2 a1 a2
    x = loop.tone(loop.SAMPLES)
    _, right, _ = loop.run(x, 0.25, 0.5, 0.25)
    _, shared, _ = loop.run(x, 0.25, 0.5, 0.5)
    assert np.max(np.abs(shared)) > 1.15 * np.max(np.abs(right))


def test_capacitors_keep_the_gains():
    caps = loop.capacitors(0.25, 0.5, 0.25)
    assert caps["sampling1_pf"] / caps["storage1_pf"] == pytest.approx(0.25)
    assert caps["sampling2_pf"] / caps["storage2_pf"] == pytest.approx(0.5)
    assert caps["dac2_pf"] / caps["storage2_pf"] == pytest.approx(0.25)
