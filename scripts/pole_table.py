"""Hand poles of the loop at chosen loads, from the operating point of a loop run of the extracted core.

Copies the run's deck and cells into a folder of its own, replaces the AC sweeps by an operating point at
each load, reads the small-signal parameters of the pass device, the common-gate device and the follower,
and prints the local crossing f_L = r gm_p / (2 pi C_L), the current-buffer pole gm_c / (2 pi Cc) and the
gate pole gm_f / (2 pi C_g) beside the loop bench's own crossing and margin from the same run.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.loop import gain_margin, phase_margin  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from scripts.fast_paths import core_devices  # noqa: E402

C_LOAD = 1e-9
MIM_AREA = 2e-15            # cap_mim_m3_1 per um2, about
MIM_EDGE = 0.38e-15         # per um of perimeter, about
PASS = "@m.xpass.xpass.msky130_fd_pr__pfet_g5v0d10v5"


def mim(cells, top, bottom):
    """Drawn capacitance of the core's cap_mim_m3_1 between two nets, from its size."""
    total = 0.0
    for line in Path(cells).read_text().lower().splitlines():
        words = line.split()
        if len(words) >= 4 and "cap_mim_m3_1" in words[3] and {words[1], words[2]} == {top, bottom}:
            size = dict(re.findall(r"(\w+)=([\d.]+)", line))
            w, l = float(size["w"]), float(size["l"])
            total += MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)
    if total == 0:
        raise MeasureError(f"no cap_mim_m3_1 between {top} and {bottom} in {cells}")
    return total


def wire(cells, net):
    """Extracted wire capacitance of a core net, to every other net."""
    total = 0.0
    for line in Path(cells).read_text().lower().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("c") and net in words[1:3]:
            total += float(words[3])
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pole_table")
    parser.add_argument("run", type=Path, help="a loop run folder of the extracted core")
    parser.add_argument("out", type=Path, help="a folder for the probed copy")
    parser.add_argument("--loads", nargs="+", default=["1e-3", "1e-2"])
    args = parser.parse_args(argv)

    with waveform.checked("pole_table"):
        cells = args.run / "cells.spice"
        devices = core_devices(cells)
        cascode = [name for name, d, g, s, _ in devices if g == "xota_vcn" and {d, s} == {"ea", "xota_x"}]
        follower = [name for name, d, g, s, _ in devices if g == "ea" and {d, s} == {"gate", "vss"}]
        if not cascode or not follower:
            raise MeasureError("the common-gate device or the follower is not in the core")
        model = {name: m for name, _, _, _, m in devices}
        vector = lambda name, item: f"@m.xcore.{name}.m{model[name]}[{item}]"

        args.out.mkdir(parents=True, exist_ok=True)
        shutil.copy(cells, args.out / "cells.spice")
        (args.out / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        deck = (args.run / "run.sp").read_text()
        control = re.search(r"^foreach load .*?^end$", deck, re.MULTILINE | re.DOTALL)
        if not control:
            raise MeasureError(f"{args.run / 'run.sp'} is not a loop deck")
        wanted = [f"{PASS}[gm]", f"{PASS}[cgg]"] + [vector(n, "gm") for n in cascode + follower] \
            + [vector(n, "cgg") for n in follower]
        lines = [f"foreach load {' '.join(args.loads)}", "alter iload dc = $load", "op"]
        lines += [f"print {item}" for item in wanted]
        deck = deck.replace(control.group(0), "\n".join(lines) + "\nend")
        deck = deck.replace(".control", ".control\nsave all " + " ".join(wanted), 1)
        (args.out / "run.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, capture_output=True, text=True)
        (args.out / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}; see {args.out / 'run.log'}")
        values = [float(v) for v in re.findall(r"^@\S+ = (\S+)$", result.stdout, re.MULTILINE)]
        if len(values) != len(wanted) * len(args.loads):
            raise MeasureError(f"ngspice printed {len(values)} values, not {len(wanted) * len(args.loads)}")

        cc = mim(cells, "xota_x", "vout")
        c_ea = mim(cells, "ea", "vin") + wire(cells, "ea")
        c_gate = wire(cells, "gate")
        print(f"Cc {cc * 1e12:.2f} pF, drawn and wire on ea {c_ea * 1e12:.2f} pF, wire on gate "
              f"{c_gate * 1e15:.0f} fF, x {wire(cells, 'xota_x') * 1e15:.0f} fF, "
              f"ds {wire(cells, 'xbuffer_ds') * 1e15:.0f} fF")
        print("| Load (mA) | gm_p (mS) | C_ea (pF) | r | f_L (MHz) | CB pole (MHz) | C_g (pF) | Gate pole (MHz) "
              "| Bench crossing (MHz) | Phase margin (deg) | Gain margin (dB) |")
        print("| --- |" + " --- |" * 10)
        count = len(wanted)
        for index, load in enumerate(args.loads):
            row = values[index * count:(index + 1) * count]
            gm_p, cgg_p = abs(row[0]), abs(row[1])
            gm_c = sum(abs(v) for v in row[2:2 + len(cascode)])
            gm_f = sum(abs(v) for v in row[2 + len(cascode):2 + len(cascode) + len(follower)])
            cgg_f = sum(abs(v) for v in row[2 + len(cascode) + len(follower):])
            ea_total = c_ea + cgg_f
            r = cc / ea_total
            c_g = cgg_p + c_gate
            f, (gain,) = waveform.read(args.run / f"loop{load}", 1, complex_values=True)
            margin, unity = phase_margin(f, gain)
            decibels = gain_margin(f, gain)
            print(f"| {float(load) * 1e3:g} | {gm_p * 1e3:.3g} | {ea_total * 1e12:.2f} | {r:.2f} "
                  f"| {r * gm_p / (2 * math.pi * C_LOAD) / 1e6:.3g} | {gm_c / (2 * math.pi * cc) / 1e6:.3g} "
                  f"| {c_g * 1e12:.2f} | {gm_f / (2 * math.pi * c_g) / 1e6:.3g} | {unity / 1e6:.3g} | {margin:.1f} "
                  f"| {decibels[0]:.1f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
