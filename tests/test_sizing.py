"""Settling measurement and model tests."""

import math

import numpy as np
import pytest

from sisbam import sizing

PERIOD = 62.5e-9
COLUMNS = ("v(o1p)", "v(o1n)", "v(phi2)", "v(phi2a)", "v(xdut.xnetwork.platep)", "v(xdut.xnetwork.platen)")


def write_transfer(path, settle_ns, step, plate_step=-0.6, columns=COLUMNS):
    """One cycle whose output jumps at phi2 and decays to its step inside the tolerance at settle_ns."""
    time = np.arange(0, PERIOD, 0.05e-9)
    rise, fall = 31.85e-9, 61.15e-9
    phase = np.where((time > rise) & (time < 61.65e-9), 1.2, 0.0)
    advanced = np.where((time > rise) & (time < fall), 1.2, 0.0)
    after = np.clip(time - rise, 0, None)

    # Decay from a 100 mV error to exactly the tolerance at settle_ns
    rate = math.log(0.1 / sizing.TOLERANCE) / (settle_ns * 1e-9)
    error = 0.1 * np.exp(-rate * after)
    output = np.where(time > rise, step - error, 0.0)
    plates = np.where(time > rise, plate_step * (1 - np.exp(-after / 1e-9)), 0.0)
    values = {"v(o1p)": 0.6 + output / 2, "v(o1n)": 0.6 - output / 2, "v(phi2)": phase,
              "v(phi2a)": advanced, "v(xdut.xnetwork.platep)": 0.6 + plates / 2, "v(xdut.xnetwork.platen)": 0.6 - plates / 2}
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for index, moment in enumerate(time):
            handle.write(f"{moment:.6e} " + " ".join(f"{values[name][index]:.9e}" for name in columns) + "\n")
    return path


def test_transient_settling_known_answer(tmp_path):
    print("measuring a transfer built to settle at 12 ns")
    path = write_transfer(tmp_path / "settling.txt", 12.0, 0.225)
    transfer, = sizing.transient_settling(path, [(0.0, PERIOD)])
    assert transfer["settle_s"] == pytest.approx(12e-9, abs=0.1e-9)
    assert transfer["step_v"] == pytest.approx(0.225, rel=1e-3)
    assert transfer["edge"][-1] == pytest.approx(1.0, abs=1e-3)


def test_transient_settling_keeps_the_sign(tmp_path):
    path = write_transfer(tmp_path / "settling.txt", 6.0, -0.075)
    transfer, = sizing.transient_settling(path, [(0.0, PERIOD)])
    assert transfer["step_v"] == pytest.approx(-0.075, rel=1e-3)
    assert transfer["settle_s"] == pytest.approx(6e-9, abs=0.1e-9)


def test_worst_transfer_is_the_largest_in_either_order():
    small = {"step_v": -0.075, "settle_s": 10e-9}
    large = {"step_v": 0.225, "settle_s": 20e-9}
    assert sizing.worst_transfer([small, large]) is large
    assert sizing.worst_transfer([large, small]) is large


def test_missing_and_garbled_transient(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.transient_settling(tmp_path / "none.txt", [(0.0, PERIOD)])
    path = write_transfer(tmp_path / "short.txt", 12.0, 0.225, columns=COLUMNS[:3] + COLUMNS[4:])
    with open(path) as handle:
        header = handle.readline()
    assert "phi2a" not in header
    with pytest.raises(sizing.SizingError, match="holds no"):
        sizing.transient_settling(path, [(0.0, PERIOD)])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time " + " ".join(COLUMNS) + "\n0 0.6 0.6 x 0 0.6 0.6\n")
    with pytest.raises(sizing.SizingError, match="unreadable"):
        sizing.transient_settling(garbled, [(0.0, PERIOD)])


def test_no_phi2_in_the_period(tmp_path):
    path = write_transfer(tmp_path / "settling.txt", 12.0, 0.225)
    with pytest.raises(sizing.SizingError, match="no phi2"):
        sizing.transient_settling(path, [(PERIOD, 2 * PERIOD)])


def test_slow_edge_delays_the_model():
    print("comparing an ideal step with a 3 ns plate edge on the same loop")
    grid = sizing.model_grid()
    zeta = 0.5 * math.sqrt(math.tan(math.radians(70)))
    omega = 2 * zeta * 2 * math.pi * 80e6
    ideal = sizing.settling_time(0.2, 1.0, zeta, omega, 1e12)
    step = sizing.settling_time(0.2, 1.0, zeta, omega, 1e12, np.ones_like(grid))
    slow = sizing.settling_time(0.2, 1.0, zeta, omega, 1e12, 1 - np.exp(-grid / 3e-9))
    assert step == pytest.approx(ideal, abs=2 * sizing.TIME_STEP)
    assert slow > ideal + 5e-9


def test_edge_off_the_grid():
    with pytest.raises(sizing.SizingError, match="time grid"):
        sizing.settling_time(0.2, 1.0, 0.8, 1e9, 1e12, np.ones(10))


def test_agreement_sign_and_zero():
    assert sizing.agreement(11e-9, 10e-9) == pytest.approx(0.1)
    assert sizing.agreement(9e-9, 10e-9) == pytest.approx(-0.1)
    with pytest.raises(sizing.SizingError):
        sizing.agreement(9e-9, 0.0)


def lumped_figures():
    return {"tail": 150e-6, "second": 570e-6, "gm1": 0.88e-3, "g1": 43e-6, "gm2": 5.4e-3, "g2": 276e-6,
            "input": 0.19e-12, "c1": 0.3e-12, "own": 0.1e-12}


def write_network(path, capacitance, factor, rows=None):
    """AC output of a network that is a pure capacitance on each output and a flat feedback factor."""
    frequency = np.logspace(4.9, 10.6, 300)
    with open(path, "w") as handle:
        handle.write("frequency load_re load_im factor_re factor_im\n")
        for value in frequency[:rows]:
            handle.write(f"{value:.6e} 0 {2 * math.pi * value * capacitance:.9e} {factor:.9e} 0\n")
    return path


def test_read_network_known_answer(tmp_path):
    print("reading a 2 pF network with a feedback factor of 0.74")
    network = sizing.read_network(write_network(tmp_path / "network.txt", 2e-12, 0.74))
    omega = 2 * math.pi * sizing.FREQUENCIES
    assert network["load"].imag / omega == pytest.approx(np.full(omega.shape, 2e-12), rel=1e-3)
    assert np.abs(network["factor"]) == pytest.approx(np.full(omega.shape, 0.74), rel=1e-6)


def test_read_network_missing_short_and_garbled(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_network(tmp_path / "none.txt")
    with pytest.raises(sizing.SizingError, match="does not span"):
        sizing.read_network(write_network(tmp_path / "short.txt", 2e-12, 0.74, rows=200))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency load_re load_im factor_re factor_im\n1e5 0 x 0.7 0\n")
    with pytest.raises(sizing.SizingError, match="unreadable"):
        sizing.read_network(garbled)


def test_network_matches_the_lumped_phase_without_switch_resistance(monkeypatch):
    print("comparing a network built from phase_network with the lumped loop")
    monkeypatch.setattr(sizing, "STORAGE_SWITCH_OHM", 0.0)
    monkeypatch.setattr(sizing, "OUTPUT_WIRE", 0.0)
    figures = lumped_figures()
    factor, series, load, _ = sizing.phase_network("phi2", figures)
    plain = load - figures["own"] - sizing.CMFB_MAIN - sizing.CMFB_REFRESH
    s = 2j * math.pi * sizing.FREQUENCIES
    network = {"load": s * (plain + series), "factor": np.full(s.shape, factor, dtype=complex)}
    lumped = sizing.loop_figures(figures, "phi2", 0.8e-12, 840.0)
    drawn = sizing.loop_figures(figures, "phi2", 0.8e-12, 840.0, network)
    assert drawn["ugf"] == pytest.approx(lumped["ugf"], rel=1e-6)
    assert drawn["pm"] == pytest.approx(lumped["pm"], abs=1e-6)
    assert drawn["load"] == pytest.approx(lumped["load"], rel=1e-6)


def test_network_deck_holds_the_frozen_phase():
    text = sizing.network_deck("slow_cold", "phi2", 0.19e-12)
    assert text.startswith("* Sisbam feedback network")
    assert ".subckt sisbam_opamp" in text and "sisbam_opamp.spice" not in text
    assert "Vphi2 phi2 0 {vdd}" in text and "Vphi1 phi1 0 0" in text
    assert "mos_ss" in text and "Cinp inp vss 1.9e-13" in text


def two_pole_gain(figures, cc, rz, outside, s):
    branch = s * cc / (1 + s * rz * cc)
    first = figures["g1"] + s * figures["c1"] + branch
    second = figures["g2"] + outside + branch
    return figures["gm1"] * (figures["gm2"] - branch) / (first * second + branch * (figures["gm2"] - branch))


def test_half_circuit_reduces_to_the_two_pole_gain():
    print("solving the half circuit without a foot or transcapacitances")
    figures = lumped_figures()
    s = 2j * math.pi * sizing.FREQUENCIES
    outside = s * 2.4e-12
    gain = sizing.half_circuit_gain(figures, 0.8e-12, 840.0, outside, s)
    assert gain == pytest.approx(two_pole_gain(figures, 0.8e-12, 840.0, outside, s), rel=1e-9)


def test_foot_and_transcapacitance_add_phase_lag():
    print("adding a 10 Ohm foot and 50 fF of pair transcapacitance")
    figures = lumped_figures()
    s = 2j * math.pi * sizing.FREQUENCIES
    outside = s * 2.4e-12
    plain = sizing.half_circuit_gain(figures, 0.8e-12, 840.0, outside, s)
    stiff = dict(figures, driver_gds=100e-6, foot=1e6)
    assert sizing.half_circuit_gain(stiff, 0.8e-12, 840.0, outside, s) == pytest.approx(plain, rel=1e-4)
    full = dict(figures, driver_gds=100e-6, foot=0.1, sink=50e-15, input_transfer=50e-15)
    gain = sizing.half_circuit_gain(full, 0.8e-12, 840.0, outside, s)
    index = int(np.argmin(np.abs(sizing.FREQUENCIES - 100e6)))
    lag = np.degrees(np.angle(plain[index]) - np.angle(gain[index]))
    assert 1.0 < lag < 10.0
    assert abs(gain[0]) == pytest.approx(abs(plain[0]), rel=0.1)
