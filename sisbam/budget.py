"""CPU budget of a sign-off run, as ratios within the run."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow_cold", "fast_hot")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)

# The plan's budget: 125 CPU-minutes for the three carrier runs, at most
# 2 CPU-minutes a psrr sample at typical, and 60 minutes of wall time.
CARRIER_MINUTES = 125 / 3
PSRR_RATIO_MAX = 2 / CARRIER_MINUTES
WALL_RATIO_MAX = 60 / CARRIER_MINUTES


class BudgetError(Exception):
    pass


def analysis_seconds(log):
    """ngspice's total analysis time of one run, from its log."""
    if not log.is_file():
        raise BudgetError(f"missing run log {log}")
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        raise BudgetError(f"no analysis time in {log}")
    seconds = float(found[-1])
    if not seconds > 0:
        raise BudgetError(f"analysis time {seconds} s in {log}")
    return seconds


def run_times(folder):
    """Carrier seconds and psrr sample seconds at each corner of a run folder."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise BudgetError(f"no spec folder in {folder}")
    times = {}
    for corner in CORNERS:
        carrier = analysis_seconds(spec / "carrier" / corner / "run.log")
        samples = sorted((spec / "psrr").glob(f"{corner}_sample_*/run.log"))
        if not samples:
            raise BudgetError(f"no psrr sample at {corner} in {spec / 'psrr'}")
        times[corner] = (carrier, [analysis_seconds(log) for log in samples])
    return times


def ratios(times, wall_seconds):
    """(name, value, bound) of every budget ratio."""
    rows = []
    for corner, (carrier, samples) in times.items():
        mean = sum(samples) / len(samples)
        rows.append((f"psrr_cost_{corner}", mean / carrier, PSRR_RATIO_MAX))
    longest = max(carrier for carrier, samples in times.values())
    rows.append(("ci_time", wall_seconds / longest, WALL_RATIO_MAX))
    return rows


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the sign-off run's folder, build/signoff/sisbam")
    parser.add_argument("--wall", type=float, required=True, help="the sign-off run's wall time in seconds")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        if not args.wall > 0:
            raise BudgetError(f"wall time {args.wall} s")
        times = run_times(args.folder)
        pending = pending_keys(args.pending)
    except (BudgetError, OSError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1

    # print each run's time, then each ratio against the plan
    for corner, (carrier, samples) in times.items():
        print(f"{corner}: carrier {carrier:.0f} s, {len(samples)} psrr samples of "
              f"{sum(samples) / len(samples):.0f} s on average ({min(samples):.0f} to {max(samples):.0f} s)")
    print(f"sign-off run: {args.wall:.0f} s of wall time")
    missed = []
    for name, value, bound in ratios(times, args.wall):
        key = "ci_time" if name == "ci_time" else "psrr_cost"
        state = "met" if value <= bound else ("missed, pending" if key in pending else "MISSED")
        print(f"{name} = {value:.4f} (at most {bound:.4f}) {state}")
        if value > bound and key not in pending:
            missed.append(name)
    if missed:
        print(f"budget: {', '.join(missed)} over the plan and not in signoff/pending", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
