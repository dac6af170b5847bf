"""Rest current, peak, threshold and turn-on depth of each fast path in a load-step run of the extracted core.

Copies the run's deck and cells into a folder of its own, saves the drain currents of the devices of each
path (found in the extracted core by the nets on their terminals), reruns ngspice and prints a table.
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import waveform  # noqa: E402
from measure.load_step import step_start  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

NODES = {"vout": "v(vout)", "gate": "v(xdut.gate)", "ea": "v(xdut.xcore.ea)", "x": "v(xdut.xcore.xota_x)",
         "ds": "v(xdut.xcore.xbuffer_ds)"}
MOMENTS_NS = [25, 50, 100]
BOLTZMANN_OVER_Q = 8.617333e-5
SLOPE = 1.3                 # subthreshold slope factor n of the thick-oxide devices, about
WINDOW_S = 1e-6
DIP_S = 200e-9              # the edge and the first dip after it, where each path's peak counts

# path: gate net, and the nets its current flows from and to
PATHS = {
    "current buffer (common gate, ea to x)": ("xota_vcn", "ea", "xota_x"),
    "dip detector input (common gate)": ("xbuffer_vb", "xbuffer_dd", "xbuffer_ds"),
    "dip detector output onto the gate": ("xbuffer_vb", "gate", "xbuffer_dc"),
    "follower (gate to vss)": ("ea", "gate", "vss"),
}


def core_devices(cells):
    """(name, drain, gate, source, model) of each MOSFET of the flat core subcircuit."""
    text = Path(cells).read_text().lower()
    match = re.search(r"^\.subckt blevreg_core\b.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{cells} holds no blevreg_core subcircuit")
    devices = []
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and "fet_g5v0d10v5" in words[5]:
            devices.append((words[0], words[1], words[2], words[3], words[5]))
    if not devices:
        raise MeasureError(f"{cells}: the core has no thick-oxide MOSFET, so it is not a flat extraction")
    return devices


def path_members(devices, gate, source, sink):
    """The drain-current vector of each device of one path.

    The models report the current of a device whose drain and source were swapped by the extraction with
    the sign of the device's own mode, so each path is read as the magnitude of its devices' currents.
    """
    members = []
    for name, drain, device_gate, device_source, model in devices:
        if device_gate == gate and {drain, device_source} == {source, sink}:
            members.append(f"@m.xdut.xcore.{name}.m{model}[id]")
    if not members:
        raise MeasureError(f"no device of the core has its gate on {gate} between {source} and {sink}")
    return members


def probe_deck(run, out, members):
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / "cells.spice", out / "cells.spice")
    (out / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = (run / "run.sp").read_text()
    vectors = " ".join(list(NODES.values())[1:] + [vector for _, vector in members])
    if "wrdata load_step.txt v(vout)" not in deck or "\ntran " not in deck:
        raise MeasureError(f"{run / 'run.sp'} is not a load_step deck")
    deck = deck.replace("\ntran ", f"\nsave v(vout) {vectors}\ntran ", 1)
    deck = deck.replace("wrdata load_step.txt v(vout)", f"wrdata fast_paths.txt v(vout) {vectors}")
    (out / "run.sp").write_text(deck)
    temperature = re.search(r"^\.temp\s+(\S+)", deck, re.MULTILINE)
    if not temperature:
        raise MeasureError("the deck sets no temperature")
    return float(temperature.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fast_paths")
    parser.add_argument("run", type=Path, help="a load_step run folder of the extracted core")
    parser.add_argument("out", type=Path, help="a folder for the probed copy")
    args = parser.parse_args(argv)

    with waveform.checked("fast_paths"):
        devices = core_devices(args.run / "cells.spice")
        members = [(path, vector) for path, nets in PATHS.items() for vector in path_members(devices, *nets)]
        temperature = probe_deck(args.run, args.out, members)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, capture_output=True, text=True)
        (args.out / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}; see {args.out / 'run.log'}")

        t, columns = waveform.read(args.out / "fast_paths.txt", len(NODES) + len(members))
        waveform.require_time(t)
        vout = columns[0]
        nodes, columns = dict(zip(NODES, columns)), columns[len(NODES) - 1:]
        step = step_start(ROOT / "bench" / "load_step.sp")
        base = waveform.average(t, vout, step - WINDOW_S, step)
        thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)

        print("| Path | Rest (uA) | Peak in 200 ns (uA) | n UT ln(peak/rest) (mV) | vout drop at half its peak (mV) |")
        print("| --- | --- | --- | --- | --- |")
        for path in PATHS:
            flow = sum(np.abs(columns[1 + k]) for k, (name, _) in enumerate(members) if name == path)
            rest = waveform.average(t, flow, step - WINDOW_S, step)
            times, values = waveform.span(t, flow, step, step + DIP_S)
            peak = float(np.max(values))
            if rest <= 0 or peak <= rest:
                raise MeasureError(f"{path}: rest {rest:.3g} A and peak {peak:.3g} A, so it is not a class-B path here")
            half = np.nonzero(values >= peak / 2)[0][0]
            drop = base - float(np.interp(times[half], t, vout))
            threshold = SLOPE * thermal * math.log(peak / rest)
            print(f"| {path} | {rest * 1e6:.3g} | {peak * 1e6:.3g} | {threshold * 1e3:.0f} | {drop * 1e3:.0f} |")

        # node movement from the start of the edge, and where each node settles 2 us later
        print()
        print("| Node | " + " | ".join(f"{moment} ns (mV)" for moment in MOMENTS_NS) + " | settled (mV) |")
        print("| --- |" + " --- |" * (len(MOMENTS_NS) + 1))
        for name, wave in nodes.items():
            start = waveform.average(t, wave, step - WINDOW_S, step)
            moved = [float(np.interp(step + moment * 1e-9, t, wave)) - start for moment in MOMENTS_NS]
            settled = waveform.average(t, wave, step + 2e-6, step + 3e-6) - start
            print(f"| {name} | " + " | ".join(f"{value * 1e3:.0f}" for value in moved) + f" | {settled * 1e3:.0f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
