"""Wiring capacitance of an extracted netlist"""
import argparse
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
NUMBER = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpna]?)$")


class WiringError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wiring(lines):
    """Total wiring capacitance on each net, and the share of it to each other net (F)."""
    total, pairs = {}, {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) != 4:
            raise WiringError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        _, a, b, text = fields
        c = value(text)
        for net, other in ((a, b), (b, a)):
            total[net] = total.get(net, 0.0) + c
            pairs[(net, other)] = pairs.get((net, other), 0.0) + c
    if not total:
        raise WiringError("no wiring capacitor in the netlist")
    return total, pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--ground", default="vss,vdd", help="nets counted as ground, comma-separated")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            total, pairs = wiring(handle)
        grounds = args.ground.split(",")

        # print each net's total and its share to the grounds
        print(f"{'net':<12} {'total fF':>9} {'to ' + '/'.join(grounds) + ' fF':>14}")
        for net in args.nets:
            if net not in total:
                raise WiringError(f"{net} has no wiring capacitor in {args.netlist}")
            grounded = sum(pairs.get((net, g), 0.0) for g in grounds)
            print(f"{net:<12} {total[net] * 1e15:9.1f} {grounded * 1e15:14.1f}")
    except (WiringError, OSError) as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
