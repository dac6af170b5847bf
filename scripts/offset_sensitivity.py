"""Output offset by device, from a copy of one schematic regulation run (run.sp, cells.spice)."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROBED_CELLS = ("blevreg_ota", "blevreg_buffer", "blevreg_bias", "blevreg_pass")
RAIL_NETS = {"vin", "vss", "en_h", "en_hb", "ss_h", "ss_hb", "vaon"}
MATCH_MV_UM = {"sky130_fd_pr__pfet_g5v0d10v5": 12.0, "sky130_fd_pr__nfet_g5v0d10v5": 8.2}
CURRENT_NODES = {"ota": ("ea", "x")}

# RESISTOR MISMATCH, the kit's res_high_po at typical sheet values
BODY_SHEET = 325.0
HEAD_SHEET = 345.8312
BODY_MATCH = 0.0206
HEAD_MATCH = 0.063
RES_WIDTH = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def fail(message):
    print(f"offset_sensitivity: {message}", file=sys.stderr)
    sys.exit(1)


def params(fields):
    return {key.lower(): value for key, value in (f.split("=", 1) for f in fields if "=" in f)}


def number(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1:] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def subckt_ranges(lines):
    ranges = {}
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"]:
            start, name = index, words[1]
        elif words[:1] == [".ends"] and start is not None:
            ranges[name] = (start, index)
            start = None
    return ranges


def add_probes(lines, match=None):
    """Give every signal-gated thick-oxide MOSFET of the probed cells a 0 V source in its gate."""
    ranges = subckt_ranges(lines)
    missing = [c for c in PROBED_CELLS if c not in ranges]
    if missing:
        fail(f"cells not found: {', '.join(missing)}")
    devices = []
    out = list(lines)
    inserts = []
    for cell in PROBED_CELLS:
        first, last = ranges[cell]
        path = {"blevreg_ota": "xdut.xcore.xota", "blevreg_buffer": "xdut.xcore.xbuffer",
                "blevreg_bias": "xdut.xcore.xbias", "blevreg_pass": "xdut.xpass"}[cell]
        for index in range(first + 1, last):
            words = lines[index].split()
            if len(words) < 6 or not words[0].lower().startswith("x"):
                continue
            model = words[5]
            if model not in MATCH_MV_UM:
                continue
            gate = words[2]
            if gate in RAIL_NETS:
                continue
            values = params(words[6:])
            width, length = number(values["w"]), number(values["l"])
            name = f"{cell.split('_', 1)[1]}.{words[0]}"
            if match and not re.search(match, name):
                continue
            source = f"vp_{words[0]}"
            words[2] = f"{gate}_p_{words[0]}"
            out[index] = " ".join(words)
            inserts.append((index, f"{source} {words[2]} {gate} dc 0"))
            sigma = MATCH_MV_UM[model] / math.sqrt(width * length)
            devices.append((name, f"v.{path}.{source}", sigma, width, length))
        if cell == "blevreg_ota":
            for node in CURRENT_NODES["ota"]:
                inserts.append((last, f"ip_{node} vss {node} dc 0"))
    for index, text in sorted(inserts, reverse=True):
        out.insert(index, text)
    return out, devices


def divider_shares(lines):
    """Relative sigma of vout from each resistor of the string at trim code 100."""
    first, last = subckt_ranges(lines).get("blevreg_divider", (None, None))
    if first is None:
        fail("blevreg_divider not found")
    resistors = []
    for line in lines[first + 1:last]:
        words = line.split()
        if len(words) < 5 or "res_high_po_" not in words[4]:
            continue
        width = RES_WIDTH[words[4].rsplit("_", 1)[1]]
        length = number(params(words[5:])["l"])
        weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
        body = BODY_SHEET * (length + 0.247) / weff
        head = HEAD_SHEET / (weff + 0.1558)
        sigma = math.hypot(body * BODY_MATCH / math.sqrt(weff * (length + 0.247)),
                           head * HEAD_MATCH / math.sqrt(weff + 0.1558))
        resistors.append((words[0], words[1], words[2], body + head, sigma))
    # code 100: trim2 high shorts the bottom segment
    resistors = [r for r in resistors if r[0] != "xr2"]
    total = sum(r[3] for r in resistors)
    below = 0.0
    seen_fb = False
    for name, top, bottom, value, sigma in resistors:
        if top == "fb":
            seen_fb = True
        if seen_fb:
            below += value
    shares = []
    seen_fb = False
    for name, top, bottom, value, sigma in resistors:
        if top == "fb":
            seen_fb = True
        gain = 1 / total - (1 / below if seen_fb else 0)
        shares.append((f"divider.{name}", gain * sigma, value))
    return shares, total, below


def control(devices, loads, step):
    out = [".control", "optran 0 0 0 1u 50u 0"]
    for load in loads:
        out.append(f"alter iload dc={load}m")
        for name, source, sigma, width, length in devices:
            out.append(f"dc {source} -{step}m {step}m {step}m")
            out.append(f"let g = (v(vout)[2] - v(vout)[0]) / {2 * step * 1e-3}")
            out.append(f"echo probe {name} {load} $&g")
            out.append("destroy all")
        for node in CURRENT_NODES["ota"]:
            out.append(f"dc i.xdut.xcore.xota.ip_{node} -10n 10n 10n")
            out.append("let g = (v(vout)[2] - v(vout)[0]) / 20e-9 * 1e-6")
            out.append(f"echo current {node} {load} $&g")
            out.append("destroy all")
    out.append(".endc")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("work_dir", type=Path)
    parser.add_argument("--step-mv", type=float, default=2.0)
    parser.add_argument("--loads", default="0,10")
    parser.add_argument("--match", help="probe only the devices whose cell.instance matches")
    args = parser.parse_args()

    run_sp = args.run_dir / "run.sp"
    cells = args.run_dir / "cells.spice"
    for path in (run_sp, cells):
        if not path.is_file():
            fail(f"{path} missing")
    args.work_dir.mkdir(parents=True, exist_ok=True)
    lines, devices = add_probes(cells.read_text().splitlines(), args.match)
    if not devices:
        fail("no device to probe")
    (args.work_dir / "cells.spice").write_text("\n".join(lines) + "\n")
    (args.work_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    loads = [float(x) for x in args.loads.split(",")]
    deck = run_sp.read_text()
    if not re.search(r"^\.control.*?^\.endc", deck, flags=re.S | re.M):
        fail("no control block in run.sp")
    deck = re.sub(r"^\.control.*?^\.endc", lambda _: control(devices, [f"{x:g}" for x in loads],
                                                                args.step_mv), deck, flags=re.S | re.M)
    (args.work_dir / "sens.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sens.sp"], cwd=args.work_dir, capture_output=True, text=True)
    (args.work_dir / "sens.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {args.work_dir / 'sens.log'}")

    gains = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] in (["probe"], ["current"]) and len(words) == 4:
            gains[(words[0], words[1], float(words[2]))] = float(words[3])
    expected = len(devices) * len(loads) + len(CURRENT_NODES["ota"]) * len(loads)
    if len(gains) != expected:
        fail(f"{len(gains)} of {expected} probe results parsed, see {args.work_dir / 'sens.log'}")

    shares, total, below = divider_shares(cells.read_text().splitlines())
    print("# device  W  L  sigma_mV  " + "  ".join(f"gain@{x:g}mA  share_mV@{x:g}mA" for x in loads))
    sums = [0.0] * len(loads)
    for name, source, sigma, width, length in devices:
        row = []
        for index, load in enumerate(loads):
            gain = gains[("probe", name, load)]
            row.append(f"{gain:.3f}  {gain * sigma:.3f}")
            sums[index] += (gain * sigma) ** 2
        print(f"{name}  {width:g}  {length:g}  {sigma:.3f}  " + "  ".join(row))
    for name, share, value in shares:
        print(f"{name}  R={value:.0f}  share_mV={1800 * share:.3f}")
        for index in range(len(loads)):
            sums[index] += (1800 * share) ** 2
    for node in CURRENT_NODES["ota"]:
        print(f"current {node}  " + "  ".join(f"{gains[('current', node, x)]:.4f} mV/nA@{x:g}mA"
                                             for x in loads))
    print("root_sum_mV  " + "  ".join(f"{math.sqrt(s):.2f}@{x:g}mA" for s, x in zip(sums, loads)))


if __name__ == "__main__":
    main()
