"""Generates the datasheet's plots in doc/datasheet/ from the runs of `make datasheet`.

The runs are `signoff sim signoff/blevreg.toml load_step wakeup psrr loop line_step --corner tt,ss_hot,ff_cold`,
whose folders lie under build/signoff/datasheet/spec/BENCH/CORNER.
"""
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import waveform  # noqa: E402
from measure.load_step import step_start  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
LOADS = [("loop0", "0 mA"), ("loop1e-4", "0.1 mA"), ("loop1e-3", "1 mA"), ("loop5e-3", "5 mA"),
         ("loop1e-2", "10 mA")]


def folder(runs, bench, corner):
    """The run folder of a bench at a corner, whatever the extra words after the corner's name."""
    base = runs / bench
    exact = base / corner
    if exact.is_dir():
        return exact
    found = sorted(path for path in base.glob(corner + "*") if path.is_dir())
    if not found:
        raise waveform.MeasureError(f"no run of {bench} at {corner} under {base}")
    return found[0]


def load_step(runs, out, commit):
    step = step_start(pathlib.Path(__file__).resolve().parents[1] / "bench" / "load_step.sp")
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        time, (vout,) = waveform.read(folder(runs, "load_step", corner) / "load_step.txt", 1)
        keep = (time > step - 0.2e-6) & (time < step + 2e-6)
        axis.plot((time[keep] - step) * 1e6, vout[keep], label=corner)
    axis.axhline(1.8 - 0.2, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time from the load edge (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"0.1 to 5 mA step, 100 ns edge, extracted core ({commit})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "load_step.png", dpi=90)


def wakeup(runs, out, commit):
    base = folder(runs, "wakeup", "tt")
    time, (vout, pg, ss_rel) = waveform.read(base / "wakeup.txt", 3)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.2))
    axes[0].plot(time * 1e6, vout)
    axes[0].axhspan(1.8 * 0.98, 1.8 * 1.02, color="tab:green", alpha=0.15)
    axes[0].set_ylabel("vout (V)")
    axes[1].plot(time * 1e6, ss_rel, label="ss_rel")
    axes[1].plot(time * 1e6, pg, label="pg")
    axes[1].set_ylabel("aon (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=8)
    axes[0].set_title(f"wake-up at tt, {base.name}, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=90)


def psrr(runs, out, commit):
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        base = folder(runs, "psrr", corner)
        frequency, (vout, _gate, vin) = waveform.read(base / "psrr.txt", 3, True)
        axis.semilogx(frequency, 20 * np.log10(np.abs(vin) / np.abs(vout)), label=base.name)
    axis.axhline(26, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"supply rejection at 5 mA, extracted core ({commit})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "psrr.png", dpi=90)


def loop(runs, out, commit):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5))
    base = folder(runs, "loop", "tt")
    for name, label in LOADS:
        frequency, (gain,) = waveform.read(base / name, 1, True)
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_ylim(-60, 100)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8, ncol=5)
    axes[0].set_title(f"loop gain at the pass gate, tt, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "loop.png", dpi=90)


def line_step(runs, out, commit):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.2))
    for corner in CORNERS:
        base = folder(runs, "line_step", corner)
        time, (vout, vin) = waveform.read(base / "line_step.txt", 2)
        axes[0].plot(time * 1e6, vout, label=base.name)
        axes[1].plot(time * 1e6, vin, label=base.name)
    for level in (1.8 * 0.97, 1.8 * 1.03):
        axes[0].axhline(level, color="grey", linestyle=":", linewidth=1)
    axes[0].set_ylabel("vout (V)")
    axes[1].set_ylabel("vin (V)")
    axes[1].set_xlabel("time (us)")
    axes[0].legend(fontsize=8)
    axes[0].set_title(f"supply steps at 1 V/us, 5 mA, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "line_step.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="the spec folder of the datasheet runs")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--commit", required=True, help="commit the runs were made on, printed in each title")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    with waveform.checked("datasheet_plots"):
        for plot in (load_step, wakeup, psrr, loop, line_step):
            plot(args.runs, args.out, args.commit)


if __name__ == "__main__":
    main()
