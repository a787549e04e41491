"""Known-answer tests of the common-mode probe's post script on synthetic records."""

import math

import numpy as np
import pytest

import post_scripts
from sisbam import cmfb_probe, measure

VDD = 1.08
PERIOD = 62.5e-9
STEP = 0.25e-9
CYCLES = 24
MIDPOINT = 0.6
NAMES = ["time", "v(phi1)", "v(phi2)", "v(rst)", "v(quietp)", "v(quietn)", "v(swingp)", "v(swingn)",
         "v(xquiet.cmfb)", "v(xswing.cmfb)"]


def pulses(time, start, width):
    phase = np.mod(time - start, PERIOD)
    return np.where(phase < width, VDD, 0.0)


def write_records(folder, quiet_shifts=(), swing_shifts=(), swing=0.27, names=NAMES, switch=(1e3, 3.8e3, 2e3)):
    """A probe record whose common modes step by volts from each (cycle, volts) pair on."""
    time = np.arange(0.0, CYCLES * PERIOD + STEP / 2, STEP)
    quiet_mode = np.full_like(time, MIDPOINT)
    swing_mode = np.full_like(time, MIDPOINT)
    for cycle, volts in quiet_shifts:
        quiet_mode[time >= cycle * PERIOD] = MIDPOINT + volts
    for cycle, volts in swing_shifts:
        swing_mode[time >= cycle * PERIOD] = MIDPOINT + volts
    signal = swing * np.sin(2 * math.pi * 4e6 * time + 0.3)
    columns = {
        "time": time,
        "v(phi1)": pulses(time, 0.5e-9, 30e-9),
        "v(phi2)": pulses(time, 31.75e-9, 30e-9),
        "v(rst)": np.where(time < 8 * PERIOD, VDD, 0.0),
        "v(quietp)": quiet_mode,
        "v(quietn)": quiet_mode,
        "v(swingp)": swing_mode + signal,
        "v(swingn)": swing_mode - signal,
        "v(xquiet.cmfb)": np.full_like(time, 0.5),
        "v(xswing.cmfb)": np.full_like(time, 0.5),
    }
    with open(folder / cmfb_probe.RECORD, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    with open(folder / cmfb_probe.SWITCH_RECORD, "w") as handle:
        handle.write("v-sweep switch_ohm\n")
        for index, ohm in enumerate(switch):
            handle.write(f"{0.45 + 0.1 * index:.2f} {ohm:.6e}\n")


def run_post(folder):
    result, figures = post_scripts.run_post("sisbam.cmfb_probe", folder, VDD, vrefp=0.9, vrefn=0.3)
    print(result.stdout)
    return result.returncode, figures, result.stderr


def test_probe_reads_known_offsets(tmp_path):
    write_records(tmp_path, quiet_shifts=[(10, 0.005)], swing_shifts=[(10, -0.008)])
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["cm_quiet_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["cm_swing_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["switch_kohm"] == pytest.approx(3.8, abs=1e-3)


@pytest.mark.parametrize("quiet, swing", [(0.012, -0.003), (-0.003, 0.012)])
def test_probe_keeps_the_worse_stage(tmp_path, quiet, swing):
    write_records(tmp_path, quiet_shifts=[(10, quiet)], swing_shifts=[(10, swing)])
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["cm_error_mv"] == pytest.approx(12.0, abs=0.01)


def test_probe_reads_only_the_last_cycles(tmp_path):
    write_records(tmp_path, quiet_shifts=[(2, 0.05), (CYCLES - 12, -0.002)])
    code, figures, stderr = run_post(tmp_path)
    assert code == 0, stderr
    assert figures["cm_quiet_mv"] == pytest.approx(2.0, abs=0.01)


def test_probe_fails_when_the_stage_does_not_swing(tmp_path):
    write_records(tmp_path, swing=0.05)
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert "swings only" in stderr


def test_probe_fails_without_a_vector(tmp_path):
    write_records(tmp_path, names=[name for name in NAMES if name != "v(swingn)"])
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert "v(swingn)" in stderr


def test_probe_fails_without_the_sweep(tmp_path):
    write_records(tmp_path)
    (tmp_path / cmfb_probe.SWITCH_RECORD).unlink()
    code, figures, stderr = run_post(tmp_path)
    assert code != 0 and not figures
    assert "no record" in stderr


def test_switch_copies_must_keep_the_opamp_sizes():
    deck = cmfb_probe.DECK.read_text()
    opamp = cmfb_probe.OPAMP.read_text()
    cmfb_probe.check_copies(deck, opamp)
    changed = deck.replace("XMcopyn sweep vdd copy 0 sg13_lv_nmos w=4u", "XMcopyn sweep vdd copy 0 sg13_lv_nmos w=2u")
    assert changed != deck
    with pytest.raises(measure.MeasurementError, match="XMcopyn"):
        cmfb_probe.check_copies(changed, opamp)
    with pytest.raises(measure.MeasurementError, match="XMcopyp"):
        cmfb_probe.check_copies(deck.replace("XMcopyp", "XMspare"), opamp)
