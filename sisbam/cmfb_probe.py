"""Op-amp common-mode probe figures"""

import re
import sys
from pathlib import Path

import numpy as np

from sisbam import measure, wave

RECORD = "cmfb_probe.txt"
SWITCH_RECORD = "cmfb_switch.txt"
DECK = Path("benches/cmfb_probe.sp")
OPAMP = Path("spice/sisbam_opamp.spice")
READ_CYCLES = 8
SETTLED_BEFORE_EDGE = 0.3e-9
# the swinging stage must reach at least this differential level at some phase end
MIN_SWING_V = 0.3

# deck copy and the op-amp device whose size it must keep
COPIES = {"XMcopyn": "XMcmpn", "XMcopyp": "XMcmpp"}


def device_size(text, name, source):
    match = re.search(rf"^{name}\s.*?\bw=(\S+)\s+l=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise measure.MeasurementError(f"{name} not found in {source}")
    return match.group(1).lower(), match.group(2).lower()


def check_copies(deck_text, opamp_text):
    """Fail when a switch copy in the deck no longer has the op-amp's size."""
    for copy, original in COPIES.items():
        copied = device_size(deck_text, copy, DECK)
        drawn = device_size(opamp_text, original, OPAMP)
        if copied != drawn:
            raise measure.MeasurementError(
                f"{copy} is w={copied[0]} l={copied[1]} but {original} is w={drawn[0]} l={drawn[1]}")


def phase_ends(record, vdd, cycles):
    """Instants just before phi1 and phi2 fall, over the last cycles of the run."""
    ends = np.sort(np.concatenate((
        record.crossings("v(phi1)", vdd / 2, rising=False),
        record.crossings("v(phi2)", vdd / 2, rising=False)))) - SETTLED_BEFORE_EDGE
    if ends.size < 2 * cycles:
        raise measure.MeasurementError(f"only {ends.size} phase ends, needs {2 * cycles}")
    return ends[-2 * cycles:]


def common_mode_error(record, positive, negative, ends, target):
    """Largest distance of the output common mode from target at the phase ends, in V."""
    mode = 0.5 * (record.at(positive, ends) + record.at(negative, ends))
    return float(np.max(np.abs(mode - target)))


def switch_resistance(path):
    """Largest resistance of the swept switch copy, in Ohm."""
    if not path.is_file():
        raise measure.MeasurementError(f"no record at {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} is not a sweep of one resistance")
    return float(np.max(data[:, 1]))


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    target = 0.5 * (wave.corner_value("vrefp") + wave.corner_value("vrefn"))
    check_copies(DECK.read_text(), OPAMP.read_text())
    print(f"reading {folder / RECORD}")
    record = wave.Record(folder / RECORD)

    # common mode at the phase ends
    ends = phase_ends(record, vdd, READ_CYCLES)
    swing = np.max(np.abs(record.at("v(swingp)", ends) - record.at("v(swingn)", ends)))
    if swing < MIN_SWING_V:
        raise measure.MeasurementError(f"the driven stage swings only {swing:.3f} V differential")
    quiet = common_mode_error(record, "v(quietp)", "v(quietn)", ends, target)
    driven = common_mode_error(record, "v(swingp)", "v(swingn)", ends, target)
    print(f"{ends.size} phase ends from {ends[0] * 1e6:.3f} us, "
          f"driven stage at {swing:.3f} V differential")

    # switch copy
    resistance = switch_resistance(folder / SWITCH_RECORD)

    print(f"cm_quiet_mv = {quiet * 1e3:.3f}")
    print(f"cm_swing_mv = {driven * 1e3:.3f}")
    print(f"cm_error_mv = {max(quiet, driven) * 1e3:.3f}")
    print(f"switch_kohm = {resistance / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"cmfb_probe: {error}", file=sys.stderr)
        sys.exit(1)
