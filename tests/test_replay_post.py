"""Known-answer tests of the replay post script on synthetic records."""

import numpy as np
import pytest

import post_scripts
from carrier_records import settle
from sisbam import replay

VDD = 1.2
COMMON_MODE = 0.6
FULL_SCALE = 0.6
PERIOD = 62.5e-9
STEP = 0.25e-9
RAMP = 0.2e-9
SHOWN = 2.5e-9            # phi1 shows -y[k-2]
TRANSFER = PERIOD / 2 + 2.2e-9
ROOM = 0.45               # to 0.15 V from the rail at 1.2 V
NAMES = ["time", "v(clk)", "v(rstin)", "v(o1p)", "v(o1n)"]


def logic(time, rises, falls):
    changes = np.column_stack([rises, falls]).ravel()
    levels = np.concatenate(([0.0], np.tile([VDD, 0.0], len(rises))))
    points = np.column_stack([changes - RAMP / 2, changes + RAMP / 2]).ravel()
    values = np.column_stack([levels[:-1], levels[1:]]).ravel()
    return np.interp(time, points, values)


def write_record(path, y1, gain=1.0, sign=1.0, rename=None, cycles=None, garbled=False):
    """A replay record whose first resonator shows gain x sign x y1 after the release."""
    reset = replay.RESET_CYCLES
    total = reset + (len(y1) if cycles is None else cycles)
    time = np.arange(0.0, total * PERIOD + 0.5e-9, STEP)
    clock = np.arange(total + 1) * PERIOD + 0.1e-9

    # -y[k-2] in phi1 and y[k] after the transfer, from the release on
    levels = gain * sign * np.asarray(y1[:total - reset])
    shown = -np.concatenate(([0.0, 0.0], levels[:-2]))
    loop_clock = clock[reset:total]
    changes = np.column_stack([loop_clock + SHOWN, loop_clock + TRANSFER]).ravel()
    out = settle(time, changes, np.column_stack([shown, levels]).ravel())

    columns = {
        "time": time,
        "v(clk)": logic(time, clock, clock + PERIOD / 2),
        "v(rstin)": logic(time, [0.0], [reset * PERIOD - 15.6e-9]),
        "v(o1p)": COMMON_MODE + FULL_SCALE * out / 2,
        "v(o1n)": COMMON_MODE - FULL_SCALE * out / 2,
    }
    with open(path, "w") as handle:
        handle.write(" ".join((rename or {}).get(name, name) for name in NAMES) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in NAMES]), fmt="%.9e")
        if garbled:
            handle.write("1.0e-6 0.6 0.6 not-a-number 0.6\n")


def run_post(folder):
    result, figures = post_scripts.run_post("sisbam.replay_post", folder, VDD, vrefp=0.9, vrefn=0.3)
    print(result.stdout, result.stderr)
    return result.returncode, figures, result.stderr


@pytest.fixture(scope="module")
def ideal():
    return replay.ideal_y1()


def test_replay_figures_read_the_ideal_sequence(tmp_path, ideal):
    write_record(tmp_path / "replay.txt", ideal)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr

    # settled peak of 0.3 V x |y1| on each side against a 450 mV room
    expected = 100 * np.max(np.abs(ideal)) * FULL_SCALE / 2 / ROOM
    assert figures["res1_swing_pct"] == pytest.approx(expected, rel=1e-3)
    assert expected <= figures["res1_peak_pct"] < expected + 0.5
    assert figures["res1_drift_pct"] < 0.05


def test_replay_at_twice_the_swing_reads_twice(tmp_path, ideal):
    write_record(tmp_path / "replay.txt", ideal)
    _, plain, _ = run_post(tmp_path)
    write_record(tmp_path / "replay.txt", ideal, gain=2.0)
    code, doubled, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert doubled["res1_swing_pct"] == pytest.approx(2 * plain["res1_swing_pct"], rel=1e-3)

    # the drift equals the ideal sequence itself
    expected = 100 * np.max(np.abs(ideal)) * FULL_SCALE / 2 / ROOM
    assert doubled["res1_drift_pct"] == pytest.approx(expected, rel=1e-3)


def test_replay_with_swapped_outputs_reads_a_drift(tmp_path, ideal):
    write_record(tmp_path / "replay.txt", ideal, sign=-1.0)
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr

    # same swing, but twice the sequence away from the ideal loop
    expected = 100 * np.max(np.abs(ideal)) * FULL_SCALE / 2 / ROOM
    assert figures["res1_swing_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["res1_drift_pct"] == pytest.approx(2 * expected, rel=1e-3)


def test_replay_fails_on_a_missing_vector(tmp_path, ideal):
    write_record(tmp_path / "replay.txt", ideal, rename={"v(o1n)": "v(o1x)"})
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert "no vector v(o1n)" in stderr
    assert "res1_swing_pct" not in figures


def test_replay_fails_on_a_missing_record(tmp_path):
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert "no record" in stderr
    assert not figures


def test_replay_fails_on_a_garbled_line(tmp_path, ideal):
    write_record(tmp_path / "replay.txt", ideal, garbled=True)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert "not numbers" in stderr
    assert not figures


def test_replay_fails_on_a_short_run(tmp_path, ideal):
    write_record(tmp_path / "replay.txt", ideal, cycles=40)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0
    assert "phi2 ends after the release" in stderr
    assert "res1_drift_pct" not in figures
