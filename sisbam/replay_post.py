"""Replay run figures"""

import sys

import numpy as np

from sisbam import carrier, measure, replay, wave

OUTPUTS = ("v(o1p)", "v(o1n)")


def release(record, vdd):
    falls = record.crossings("v(rstin)", vdd / 2, rising=False)
    if falls.size != 1:
        raise measure.MeasurementError(f"{record.path}: rstin falls {falls.size} times, expected once")
    return float(falls[0])


def phase_two_ends(record, start, count, vdd):
    """Ends of the first count phi2 after the release, each at a rising clk edge."""
    edges = record.crossings("v(clk)", vdd / 2, rising=True)

    # skip the edge that starts the first cycle
    edges = edges[edges > start][1:]
    if edges.size < count:
        raise measure.MeasurementError(
            f"{record.path}: {edges.size} phi2 ends after the release, the replay has {count}")
    return edges[:count] - carrier.SETTLED_BEFORE_EDGE


def drift_pct(record, start, ideal, vdd, vrefp, vrefn):
    """Largest distance of the settled output from the ideal loop's, in % of the room."""
    ends = phase_two_ends(record, start, ideal.size, vdd)
    differential = record.at(OUTPUTS[0], ends) - record.at(OUTPUTS[1], ends)
    error = differential / (vrefp - vrefn) - ideal
    room = wave.room(vdd, (vrefp + vrefn) / 2)
    return 100 * float(np.max(np.abs(error))) * (vrefp - vrefn) / 2 / room


def figures(record, ideal, vdd, vrefp, vrefn):
    start = release(record, vdd)
    swing, peak = carrier.resonator_figures(record, start, record.time[-1], vdd, (vrefp + vrefn) / 2, OUTPUTS)
    return swing, peak, drift_pct(record, start, ideal, vdd, vrefp, vrefn)


def main():
    folder = wave.run_folder()
    vdd = wave.corner_value("vdd")
    vrefp = wave.corner_value("vrefp")
    vrefn = wave.corner_value("vrefn")
    ideal = replay.ideal_y1()
    if ideal.size != replay.REPLAY_CYCLES:
        raise measure.MeasurementError(
            f"{replay.DECK} carries {ideal.size} ideal samples, expected {replay.REPLAY_CYCLES}")

    # read the run
    print(f"reading {folder / 'replay.txt'}")
    record = wave.Record(folder / "replay.txt")
    swing, peak, drift = figures(record, ideal, vdd, vrefp, vrefn)
    print(f"res1_swing_pct = {swing:.3f}")
    print(f"res1_peak_pct = {peak:.3f}")
    print(f"res1_drift_pct = {drift:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasurementError as error:
        print(f"replay: {error}", file=sys.stderr)
        sys.exit(1)
