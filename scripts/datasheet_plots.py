"""Generates the datasheet's plots in doc/datasheet/ from the runs of `make datasheet`.

The runs are `signoff sim signoff/blevreg.toml load_step wakeup psrr loop line_step short` at every corner, whose
folders lie under build/signoff/datasheet/spec/BENCH/CORNER. Each plot draws tt and the run that gave the worst
figure of each of its rows, read from the runs' values.csv.
"""
import argparse
import csv
import pathlib
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import waveform  # noqa: E402
from measure.load_step import step_start  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIGURATIONS = [ROOT / "signoff" / "blevreg.limits.toml", ROOT / "signoff" / "blevreg.toml"]
ROWS = {
    "load_step": ["undershoot"],
    "wakeup": ["wake_settle", "wake_pg", "wake_peak"],
    "psrr": ["psrr_100k"],
    "loop": ["loop_phase_margin", "loop_gain_margin"],
    "line_step": ["line_step_low", "line_step_high", "line_step_return"],
    "short": ["short_current_min", "short_current_max", "short_ripple", "short_return", "short_return_peak"],
}
SHORT_START_S, SHORT_END_S = 3e-6, 23e-6
LOADS = [("loop0", "0 mA"), ("loop1e-4", "0.1 mA"), ("loop1e-3", "1 mA"), ("loop5e-3", "5 mA"),
         ("loop1e-2", "10 mA")]


def limits():
    """Each row's min and max, and the corners, from the configuration and its locked limits."""
    found, corners = {}, []
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            configuration = tomllib.load(handle)
        for row in configuration.get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"), row.get("corners"))
        corners += [corner["name"] for corner in configuration.get("corner", [])]
    return found, corners


def run_name(where):
    """The run folder's name for a values.csv place: 'tt load_ma=10.0' to 'tt_load_ma_10.0'."""
    words = where.split()
    if not words or any("=" not in word for word in words[1:]):
        raise waveform.MeasureError(f"values.csv place {where!r} is not a corner and its settings")
    return "_".join(word.replace("=", "_") for word in words)


def worst_runs(runs, bench):
    """Run folder names of the worst figure of each of the bench's rows, with the row's name."""
    bounds, corners = limits()
    path = runs / "values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise waveform.MeasureError(f"can't read {path}: {error.strerror}") from None
    worst = []
    for row in ROWS[bench]:
        if row not in bounds:
            raise waveform.MeasureError(f"row {row} is not in the configuration")
        low, high, only = bounds[row]
        margins = []
        for entry in table:
            if entry.get("row") != row:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise waveform.MeasureError(f"{path} holds no number for {row} at {entry.get('where')}") from None
            margin = min(value - low if low is not None else float("inf"),
                         high - value if high is not None else float("inf"))
            margins.append((margin, run_name(entry["where"])))
        # a run that gave no value must not leave its corner out of the choice
        missing = [corner for corner in (only or corners) if not any(name.startswith(corner) for _, name in margins)]
        if missing:
            raise waveform.MeasureError(f"{path} holds no value of row {row} at {', '.join(missing)}")
        worst.append((min(margins)[1], row))
    return worst


def drawn(runs, bench, typical="tt"):
    """(run folder, legend) for tt and for each row's worst run, each folder once."""
    chosen = {}
    for name, row in worst_runs(runs, bench):
        chosen.setdefault(name, []).append(row)
    base = folder(runs, bench, typical)
    found = [(base, base.name + (", worst " + ", ".join(chosen.pop(base.name)) if base.name in chosen else ""))]
    for name, rows in chosen.items():
        found.append((folder(runs, bench, name), f"{name}, worst {', '.join(rows)}"))
    return found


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
    step = step_start(ROOT / "bench" / "load_step.sp")
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for base, label in drawn(runs, "load_step"):
        time, (vout,) = waveform.read(base / "load_step.txt", 1)
        keep = (time > step - 0.2e-6) & (time < step + 2e-6)
        axis.plot((time[keep] - step) * 1e6, vout[keep], label=label)
    axis.axhline(1.8 - 0.2, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time from the load edge (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"0.1 to 5 mA step, 100 ns edge, extracted core ({commit})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "load_step.png", dpi=90)


def wakeup(runs, out, commit):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.2))
    for base, label in drawn(runs, "wakeup"):
        time, (vout, pg, ss_rel) = waveform.read(base / "wakeup.txt", 3)
        line, = axes[0].plot(time * 1e6, vout, label=label)
        axes[1].plot(time * 1e6, ss_rel, color=line.get_color(), linestyle="--", label=f"ss_rel, {base.name}")
        axes[1].plot(time * 1e6, pg, color=line.get_color(), label=f"pg, {base.name}")
    axes[0].axhspan(1.8 * 0.98, 1.8 * 1.02, color="tab:green", alpha=0.15)
    axes[0].set_ylabel("vout (V)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("aon (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7)
    axes[0].set_title(f"wake-up, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png", dpi=90)


def psrr(runs, out, commit):
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for base, label in drawn(runs, "psrr"):
        frequency, (vout, _gate, vin) = waveform.read(base / "psrr.txt", 3, True)
        axis.semilogx(frequency, 20 * np.log10(np.abs(vin) / np.abs(vout)), label=label)
    axis.axhline(26, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"supply rejection at 5 mA, extracted core ({commit})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "psrr.png", dpi=90)


def loop(runs, out, commit):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5))
    runs_drawn = drawn(runs, "loop")
    for (base, run_label), style in zip(runs_drawn, ["-", "--", ":"]):
        for index, (name, load) in enumerate(LOADS):
            frequency, (gain,) = waveform.read(base / name, 1, True)
            label = load if base == runs_drawn[0][0] else None
            color = f"C{index}"
            axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, linestyle=style, label=label)
            axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=color, linestyle=style)
        axes[1].plot([], [], color="grey", linestyle=style, label=run_label)
    axes[1].legend(fontsize=7)
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_ylim(-60, 100)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=8, ncol=5)
    axes[0].set_title(f"loop gain at the pass gate, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "loop.png", dpi=90)


def line_step(runs, out, commit):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 5.4))
    for base, label in drawn(runs, "line_step"):
        time, (vout, vin, pg, _bok) = waveform.read(base / "line_step.txt", 4)
        keep = time > 20e-6
        axes[0].plot(time[keep] * 1e6, vout[keep], label=label)
        axes[1].plot(time[keep] * 1e6, vin[keep])
        axes[2].plot(time[keep] * 1e6, pg[keep])
    for level in (1.8 * 0.97, 1.8 * 1.03):
        axes[0].axhline(level, color="grey", linestyle=":", linewidth=1)
    axes[0].set_ylabel("vout (V)")
    axes[1].set_ylabel("vin (V)")
    axes[2].set_ylabel("pg (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].legend(fontsize=7)
    axes[0].set_title(f"supply steps at 1 V/us, 5 mA, sequencer in the loop, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "line_step.png", dpi=90)


def short(runs, out, commit):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.6))
    for base, label in drawn(runs, "short"):
        time, (vout, current, _lim) = waveform.read(base / "short.txt", 3)
        keep = time > SHORT_START_S - 1e-6
        # the first edge's peak can be many times the limit, so the current is drawn on a log scale
        axes[0].semilogy((time[keep] - SHORT_START_S) * 1e6, np.clip(current[keep] * 1e3, 1e-3, None))
        axes[1].plot((time[keep] - SHORT_START_S) * 1e6, vout[keep], label=label)
    axes[0].axhspan(20, 35, color="tab:green", alpha=0.15)
    axes[1].axhspan(1.8 * 0.98, 1.8 * 1.02, color="tab:green", alpha=0.15)
    axes[1].axhline(1.98, color="grey", linestyle=":", linewidth=1)
    for axis in axes:
        axis.axvline((SHORT_END_S - SHORT_START_S) * 1e6, color="grey", linewidth=0.8)
    axes[0].set_ylabel("supply current (mA)")
    axes[1].set_ylabel("vout (V)")
    axes[1].set_xlabel("time from the short (us)")
    axes[1].legend(fontsize=7, loc="center right")
    axes[0].set_title(f"vout shorted through 50 mohm for 20 us, no load, extracted core ({commit})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "short.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="the spec folder of the datasheet runs")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--commit", required=True, help="commit the runs were made on, printed in each title")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    with waveform.checked("datasheet_plots"):
        for plot in (load_step, wakeup, psrr, loop, line_step, short):
            plot(args.runs, args.out, args.commit)


if __name__ == "__main__":
    main()
