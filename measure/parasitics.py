import argparse
import math
import os
import re
import subprocess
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
MOSFET = re.compile(r"sky130_fd_pr__([pn])fet_\w+")
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"
# BSIM4 operating-point values read for each MOSFET
CAPACITANCES = ["vds", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs"]
PRINTED = re.compile(r"(\S+)\s+=\s+(\S+)")


def farads(word):
    match = VALUE.fullmatch(word)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def cell_lines(path, cell):
    """The lines of one subcircuit of a netlist as [(line number, words)], and whether it was found."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    lines, inside, found = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append((number, words))
    return lines, found


def read_capacitors(path, cell):
    """The capacitors of one subcircuit of an extracted netlist as {(net, net): farads}, repeats of a
    pair summed."""
    path = Path(path)
    lines, found = cell_lines(path, cell)
    pairs = defaultdict(float)
    for number, words in lines:
        if words[0][0].lower() != "c":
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
    """MIM capacitors as {(net, net): farads} at the typical corner's density, the gate area of each
    net as {net: {"p": um2, "n": um2}}, and the MOSFETs as [(name, model, (drain, gate, source,
    bulk))], from one subcircuit of an extracted netlist."""
    path = Path(path)
    lines, _ = cell_lines(path, cell)
    mims, gates, mosfets = defaultdict(float), defaultdict(lambda: {"p": 0.0, "n": 0.0}), []
    for number, words in lines:
        if words[0][0].lower() != "x":
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop() if nodes else ""
        kind = MOSFET.fullmatch(model)
        if model.startswith(RESISTOR):
            continue
        if not kind and model != MIM:
            raise MeasureError(f"{path.name} line {number}: unknown device {model!r}")
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
            count = float(sizes.get("m", 1)) * float(sizes.get("mf", 1))
        except (KeyError, ValueError):
            raise MeasureError(f"{path.name} line {number}: {model} without a readable w and l") from None
        if not kind:
            if len(nodes) != 2:
                raise MeasureError(f"{path.name} line {number}: a MIM capacitor with {len(nodes)} nets")
            farad = count * (MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length))
            if nodes[0] != nodes[1]:
                mims[tuple(sorted(nodes))] += farad
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{path.name} line {number}: a MOSFET with {len(nodes)} nets")
        if count != 1:
            raise MeasureError(f"{path.name} line {number}: a MOSFET with m or mf, which its operating point "
                               "would count once")
        mosfets.append((words[0], model, tuple(nodes)))
        if nodes[0] == nodes[1] == nodes[2]:
            continue
        gates[nodes[1]][kind.group(1)] += width * length
    if not mosfets:
        raise MeasureError(f"{path.name} holds no MOSFET in {cell}")
    return mims, gates, mosfets


# DEVICE CAPACITANCE

def vector(instance, name, model, value):
    return f"@m.{instance}.{name}.m{model}[{value}]".lower()


def deck(header, netlist, root, instance, mosfets, load):
    """An ngspice deck that sets the regulator up as the regulation bench does, at one load, and
    prints its state and every MOSFET's capacitances at the operating point."""
    state = ["v(vin)", "v(vout)", "v(vaon)", "v(bok)", "v(xdut.en_h)", "v(xdut.en_hb)", "v(xdut.ss_h)",
             "v(xdut.ss_hb)"]
    lines = [
        "blevreg rail holds, device capacitance at the regulating point",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuit/blevreg.spice",
        f".include {root}/bench/common_static.inc",
        "ren en vaon 1k",
        "rss ss_rel vaon 1k",
        f"iload vout 0 {load}",
        ".nodeset v(xdut.en_h)={vdd} v(xdut.en_hb)=0 v(xdut.ss_h)={vdd} v(xdut.ss_hb)=0",
        ".nodeset v(bok)={vaon} v(cmp)={vaon} v(vout)=1.8",
        ".control",
        "optran 0 0 0 1u 50u 0",
        "op",
        "print " + " ".join(state),
    ]
    for name, model, _ in mosfets:
        lines += [f"print {vector(instance, name, model, value)}" for value in CAPACITANCES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(netlist, instance, mosfets, load, ngspice):
    folder = waveform.run_folder()
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise MeasureError("SIGNOFF_HEADER is not set")
    root = Path.cwd()
    (folder / "rail_holds.sp").write_text(deck(header, Path(netlist).resolve(), root, instance, mosfets, load))
    # the kit's models are found only in ngspice's HSPICE compatibility mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    try:
        result = subprocess.run([ngspice, "-b", "rail_holds.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
    except FileNotFoundError:
        raise MeasureError(f"can't run {ngspice}") from None
    except subprocess.TimeoutExpired:
        raise MeasureError("the operating point took more than 10 minutes") from None
    log = folder / "rail_holds.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with status {result.returncode} (see {log})")
    return result.stdout


def read_operating_point(text, supply):
    """The printed vectors as {name: value}, after checking that the regulator is enabled and
    regulating at the given supply, as the regulation bench checks it."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if not match or not match.group(1).startswith(("v(", "@")):
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} printed as {word!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
        if name in values:
            raise MeasureError(f"{name} printed twice")
        values[name] = value

    try:
        vin, vout, vaon, bok = (values[f"v({net})"] for net in ("vin", "vout", "vaon", "bok"))
        shifters = [values[f"v(xdut.{net})"] for net in ("en_h", "en_hb", "ss_h", "ss_hb")]
    except KeyError as error:
        raise MeasureError(f"the operating point printed no {error.args[0]}") from None
    if abs(vin - supply) > 1e-3:
        raise MeasureError(f"vin is {vin:.4g} V, not {supply:g} V")
    if not (shifters[0] > 0.9 * vin and shifters[1] < 0.1 * vin and shifters[2] > 0.9 * vin
            and shifters[3] < 0.1 * vin):
        raise MeasureError("the shifters are not in the enabled state at the operating point")
    if not bok > 0.5 * vaon:
        raise MeasureError(f"bok is {bok:.4g} V, so the bias is not good at the operating point")
    if not 1.62 < vout < 1.98:
        raise MeasureError(f"vout is {vout:.4g} V, so the regulator is not regulating")
    return values


def device_pairs(values, mosfets, instance):
    """Each MOSFET's gate capacitance to its source, drain and bulk (intrinsic plus overlap) and its
    drain and source junctions to its bulk, as {(net, net): farads}, repeats of a pair summed."""
    pairs = defaultdict(float)
    for name, model, (drain, gate, source, bulk) in mosfets:
        found = {}
        for value in CAPACITANCES:
            key = vector(instance, name, model, value)
            if key not in values:
                raise MeasureError(f"the operating point has no {value} for {name}")
            found[value] = values[key]
        # ngspice gives the gate row as dQg/dV, so cgg is positive and the rest sum to -cgg
        if abs(found["cgg"] + found["cgs"] + found["cgd"] + found["cgb"]) > 1e-3 * abs(found["cgg"]) + 1e-19:
            raise MeasureError(f"the gate capacitances of {name} do not sum to zero")
        # BSIM4 reports the intrinsic gate row against the conducting source and drain, which are
        # the instance's drain and source when vds is negative, while overlaps and junctions stay put
        channel = (-found["cgs"], -found["cgd"]) if found["vds"] >= 0 else (-found["cgd"], -found["cgs"])
        counted = [(gate, source, "cgso", channel[0]), (gate, drain, "cgdo", channel[1]),
                   (gate, bulk, "cgbo", -found["cgb"]), (drain, bulk, "capbd", 0.0), (source, bulk, "capbs", 0.0)]
        for first, second, fixed, part in counted:
            if first == second:
                continue
            # a dummy's shorted junction may read negative, so only counted ones are checked
            if found[fixed] < 0:
                raise MeasureError(f"{name} has a negative {fixed}")
            pairs[tuple(sorted((first, second)))] += found[fixed] + part
    return pairs


# RAIL HOLDS

def between(table, net, rail):
    return table.get(tuple(sorted((net, rail))), 0.0) / FF


def rail_holds(pairs, mims, gates, devices, vin="vin", vss="vss", skip=()):
    """For every gate net, its kind (p or n, by the larger gate area), its wiring and MIM
    capacitance to vin and vss, its device capacitance to vin and vss, in fF, and whether its own
    rail holds more than the other."""
    table = {}
    for net, area in gates.items():
        if net in (vin, vss) or net in skip:
            continue
        if area["p"] == area["n"]:
            raise MeasureError(f"gate net {net} has as much PMOS as NMOS gate area, so its rail is unknown")
        kind = "p" if area["p"] > area["n"] else "n"
        wiring = (between(pairs, net, vin) + between(mims, net, vin), between(pairs, net, vss) + between(mims, net, vss))
        device = (between(devices, net, vin), between(devices, net, vss))
        to_vin, to_vss = wiring[0] + device[0], wiring[1] + device[1]
        own, other = (to_vin, to_vss) if kind == "p" else (to_vss, to_vin)
        table[net] = (kind, wiring, device, own > other)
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
    parser.add_argument("--instance", default="xdut.xcore", help="path of the core in the simulated regulator")
    parser.add_argument("--load", default="5m", help="load current of the operating point")
    parser.add_argument("--supply", type=float, default=3.3, help="vin of the operating point, checked")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--operating-point", help="an ngspice log to read in place of a simulation")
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
        mims, gates, mosfets = read_devices(args.netlist, args.cell)
        if args.operating_point:
            try:
                printed = Path(args.operating_point).read_text()
            except OSError as error:
                raise MeasureError(f"can't read {args.operating_point}: {error.strerror}") from None
        else:
            printed = simulate(args.netlist, args.instance, mosfets, args.load, args.ngspice)
        devices = device_pairs(read_operating_point(printed, args.supply), mosfets, args.instance)
        holds = rail_holds(pairs, mims, gates, devices, skip=set(args.signals))

        print("parasitics: gate net, kind, fF to vin and vss of wiring and MIM, of devices, in all",
              file=sys.stderr)
        for net, (kind, wiring, device, held) in sorted(holds.items()):
            to_vin, to_vss = wiring[0] + device[0], wiring[1] + device[1]
            rail, short = ("vin", to_vss - to_vin) if kind == "p" else ("vss", to_vin - to_vss)
            verdict = "held" if held else f"not held, needs {short:.1f} more to {rail}"
            print(f"parasitics: {net} {kind} {wiring[0]:.1f} {wiring[1]:.1f} {device[0]:.1f} {device[1]:.1f} "
                  f"{to_vin:.1f} {to_vss:.1f} {verdict}", file=sys.stderr)
        values["rail_hold_misses"] = sum(1 for *_, held in holds.values() if not held)
        waveform.report(values)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
