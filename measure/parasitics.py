import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from measure import waveform
from measure.waveform import MeasureError

FF = 1e-15
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)F?", re.IGNORECASE)


def farads(word):
    match = VALUE.fullmatch(word)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def read_capacitors(path, cell):
    """The capacitors of one subcircuit of an extracted netlist as {(net, net): farads}, repeats of a
    pair summed."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    pairs, inside, found = defaultdict(float), False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) != 4:
            raise MeasureError(f"{path.name} line {number} is a capacitor with {len(words)} fields, not 4")
        _, first, second, value = words
        capacitance = farads(value)
        if capacitance is None:
            raise MeasureError(f"{path.name} line {number}: {value!r} is not a capacitance")
        if not 0 <= capacitance < 1e-9:
            raise MeasureError(f"{path.name} line {number}: {value} is out of range for a parasitic")
        if first != second:
            pairs[tuple(sorted((first, second)))] += capacitance
    if not found:
        raise MeasureError(f"{path.name} has no subcircuit {cell}")
    if not pairs:
        raise MeasureError(f"{path.name} holds no capacitor in {cell}")
    return pairs


def couplings(pairs, net):
    """The capacitance from net to each other net, in fF."""
    found = defaultdict(float)
    for (first, second), value in pairs.items():
        if first == net:
            found[second] += value / FF
        elif second == net:
            found[first] += value / FF
    if not found:
        raise MeasureError(f"no capacitor touches net {net}")
    return found


def figures(pairs, ea, x, rails):
    to_ea, to_x = couplings(pairs, ea), couplings(pairs, x)
    ea_other = sum(value for net, value in to_ea.items() if net != "vin")
    x_other = sum(value for net, value in to_x.items() if net != "vout")
    worst, where = 0.0, None
    for node, found in ((ea, to_ea), (x, to_x)):
        for net, value in found.items():
            if net not in rails and value > worst:
                worst, where = value, (node, net)
    return {"ea_other_ff": ea_other, "x_other_ff": x_other, "coupling_max_ff": worst}, where, to_ea, to_x


def largest(found, count=4):
    ranked = sorted(found.items(), key=lambda item: -item[1])[:count]
    return ", ".join(f"{net} {value:.1f}" for net, value in ranked)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.parasitics")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default="blevreg_core", help="subcircuit to read")
    parser.add_argument("--ea", default="ea", help="extracted name of the OTA output")
    parser.add_argument("--x", default="xota_x", help="extracted name of the common-gate source")
    parser.add_argument("--rails", nargs="+", default=["vin", "vss", "vout", "gate"],
                        help="nets left out of the largest single coupling")
    args = parser.parse_args(argv)

    with waveform.checked("parasitics"):
        if not args.netlist:
            raise MeasureError("no --netlist given and SIGNOFF_NETLIST is not set")
        pairs = read_capacitors(args.netlist, args.cell)
        values, where, to_ea, to_x = figures(pairs, args.ea, args.x, set(args.rails))
        print(f"parasitics: {args.ea} {sum(to_ea.values()):.1f} fF ({largest(to_ea)})", file=sys.stderr)
        print(f"parasitics: {args.x} {sum(to_x.values()):.1f} fF ({largest(to_x)})", file=sys.stderr)
        if where:
            print(f"parasitics: largest coupling {where[0]} to {where[1]}", file=sys.stderr)
        waveform.report(values)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
