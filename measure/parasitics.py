import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from measure import waveform
from measure.waveform import MeasureError

FF = 1e-15
# cap_mim_m3_1 at the typical corner, per um2 and per um of edge
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.03e-15
# logic and signal nets, driven or referred elsewhere
SIGNALS = ["en_h", "en_hb", "ss_h", "ss_hb", "bok_h", "fb", "ref_ss", "vref", "vout", "trim0", "trim1", "trim2"]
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


def read_devices(path, cell):
    """MIM capacitors as {(net, net): farads} at the typical corner's density, and the gate area of
    each net as {net: {"p": um2, "n": um2}}, from one subcircuit of an extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    mims, gates, inside = defaultdict(float), defaultdict(lambda: {"p": 0.0, "n": 0.0}), False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop() if nodes else ""
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
            count = float(sizes.get("m", 1)) * float(sizes.get("mf", 1))
        except (KeyError, ValueError):
            if model.endswith(("cap_mim_m3_1", "fet_g5v0d10v5")):
                raise MeasureError(f"{path.name} line {number}: {model} without a readable w and l") from None
            continue
        if model.endswith("cap_mim_m3_1"):
            if len(nodes) != 2:
                raise MeasureError(f"{path.name} line {number}: a MIM capacitor with {len(nodes)} nets")
            farad = count * (MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length))
            if nodes[0] != nodes[1]:
                mims[tuple(sorted(nodes))] += farad
        elif model.endswith(("pfet_g5v0d10v5", "nfet_g5v0d10v5")):
            if len(nodes) != 4:
                raise MeasureError(f"{path.name} line {number}: a MOSFET with {len(nodes)} nets")
            if nodes[0] == nodes[1] == nodes[2]:
                continue
            gates[nodes[1]]["p" if "pfet" in model else "n"] += count * width * length
    return mims, gates


def rail_holds(pairs, mims, gates, vin="vin", vss="vss", skip=()):
    """For every gate net, its kind (p or n, by the larger gate area), its capacitance to vin and to
    vss in fF (wiring and MIM), and whether its own rail holds more than the other."""
    table = {}
    for net, area in gates.items():
        if net in (vin, vss) or net in skip:
            continue
        kind = "p" if area["p"] >= area["n"] else "n"
        to_vin = (pairs.get(tuple(sorted((net, vin))), 0.0) + mims.get(tuple(sorted((net, vin))), 0.0)) / FF
        to_vss = (pairs.get(tuple(sorted((net, vss))), 0.0) + mims.get(tuple(sorted((net, vss))), 0.0)) / FF
        own, other = (to_vin, to_vss) if kind == "p" else (to_vss, to_vin)
        table[net] = (kind, to_vin, to_vss, own > other)
    if not table:
        raise MeasureError("no gate net found")
    return table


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
    parser.add_argument("--signals", nargs="*", default=SIGNALS,
                        help="gate nets left out of the rail hold count")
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
        mims, gates = read_devices(args.netlist, args.cell)
        holds = rail_holds(pairs, mims, gates, skip=set(args.signals))
        print("parasitics: gate net, kind, fF to vin, fF to vss", file=sys.stderr)
        for net, (kind, to_vin, to_vss, held) in sorted(holds.items()):
            print(f"parasitics: {net} {kind} {to_vin:.1f} {to_vss:.1f}{'' if held else ' not held'}", file=sys.stderr)
        values["rail_hold_misses"] = sum(1 for *_, held in holds.values() if not held)
        waveform.report(values)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
