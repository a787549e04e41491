"""Merge parallel MOS fingers of an extracted netlist"""
import argparse
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class FingerError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_mos(fields):
    """(name, drain, gate, source, bulk, model, {param: value}) of an extracted MOS line."""
    name, drain, gate, source, bulk, model, *rest = fields
    params = {}
    for item in rest:
        key, _, text = item.partition("=")
        if not text:
            raise FingerError(f"{name}: parameter {item!r} has no value")
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise FingerError(f"{name}: no {key}")
    if number(params.get("m", "1")) != 1:
        raise FingerError(f"{name}: m={params['m']} is not merged")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """The netlist with every set of parallel fingers of one device written as one instance."""
    out, groups = [], {}
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS:
            out.append(line.rstrip("\n"))
            continue
        try:
            name, drain, gate, source, bulk, model, params = parse_mos(fields)
        except FingerError as error:
            raise FingerError(f"line {number_}: {error}") from None

        # fingers merge when model, gate, bulk, diffusion nets, length and finger width agree
        ng = int(number(params.get("ng", "1")))
        finger = round(number(params["w"]) / ng, 12)
        key = (model, gate, bulk, frozenset((drain, source)), params["l"], finger)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "model": model,
                           "gate": gate, "bulk": bulk, "l": params["l"], "ng": 0,
                           **{k: 0.0 for k in SUMMED}}
            out.append(key)
        group = groups[key]

        # a finger turned the other way brings its drain to the group's source
        flip = drain != group["drain"]
        group["ng"] += ng
        group["w"] += number(params["w"])
        group["pd" if not flip else "ps"] += number(params["pd"])
        group["ps" if not flip else "pd"] += number(params["ps"])
        group["ad" if not flip else "as"] += number(params["ad"])
        group["as" if not flip else "ad"] += number(params["as"])

    merged = []
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            merged.append(f"{g['name']} {g['drain']} {g['gate']} {g['source']} {g['bulk']} {g['model']} "
                          f"w={g['w'] * 1e6:.6g}u l={g['l']} ng={g['ng']} "
                          f"ad={g['ad'] * 1e12:.6g}p as={g['as'] * 1e12:.6g}p "
                          f"pd={g['pd'] * 1e6:.6g}u ps={g['ps'] * 1e6:.6g}u pre_layout=0")
        else:
            merged.append(item)
    return merged, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist (signoff extract)")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.readlines()
        fingers = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS)
        if not fingers:
            raise FingerError(f"no MOS device in {args.extracted}")
        merged, devices = merge(lines)
    except (FingerError, OSError) as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* {args.out}: written by python3 -m sisbam.fingers from {args.extracted}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"fingers: {fingers} MOS fingers of {args.extracted} written as {devices} devices to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
