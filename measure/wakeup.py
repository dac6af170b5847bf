import argparse

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

FINAL_S = 1e-6
STEP_DELAY_S = (1e-6, 2e-6)


def settle(t, vout, release, band_pct):
    """Time from release until vout stays within band_pct of its final value."""
    waveform.require_window(t, t[-1] - FINAL_S, t[-1], "final value")
    final = waveform.average(t, vout, t[-1] - FINAL_S, t[-1])
    band = band_pct / 100 * abs(final)
    if abs(np.interp(release, t, vout) - final) <= band:
        raise MeasureError(f"vout is already at its final {final:.4f} V at release, so there is no wake-up to time")
    settled = waveform.settle_time(t, vout, final, band, release)
    if settled is None:
        raise MeasureError(f"vout does not stay within {band_pct:g}% of {final:.4f} V")
    return settled - release


def power_good(t, pg, release, vaon, end):
    """Time from release to the last rise of pg before end, where pg must be high."""
    if np.interp(end, t, pg) < vaon / 2:
        raise MeasureError(f"pg is low at {end * 1e6:g} us ({np.interp(end, t, pg):.3f} V against {vaon / 2:.3f} V)")
    times, directions = waveform.crossings(t, pg, vaon / 2)
    rises = times[(directions > 0) & (times >= release) & (times <= end)]
    if rises.size == 0:
        raise MeasureError("pg never rises after the release")
    return float(rises[-1]) - release


def soft_start(t, ss_rel, release, vaon):
    """First rise of ss_rel after release."""
    times, directions = waveform.crossings(t, ss_rel, vaon / 2)
    rises = times[(directions > 0) & (times >= release)]
    if rises.size == 0:
        raise MeasureError("ss_rel never rises after the release")
    return float(rises[0])


def step_start(t, control, after):
    """Start of the first rising edge of the step control after a given time, from its 10% and 90% points."""
    later = t >= after
    full = float(np.max(control[later])) if np.any(later) else 0.0
    if full <= 0 or np.interp(after, t, control) > 0.1 * full:
        raise MeasureError(f"the load step does not start after {after * 1e6:g} us")
    times, directions = waveform.crossings(t, control, 0.1 * full)
    low = times[(directions > 0) & (times >= after)][0]
    times, directions = waveform.crossings(t, control, 0.9 * full)
    high = times[(directions > 0) & (times >= low)]
    if high.size == 0:
        raise MeasureError("the load step does not finish its edge in the data")
    return float(low - (high[0] - low) / 8)


def step_dip(t, vout, start):
    """Drop of vout below its level at the start of the step, in volts."""
    waveform.require_window(t, start, t[-1], "load step")
    level = float(np.interp(start, t, vout))
    depth = level - float(np.min(waveform.span(t, vout, start, t[-1])[1]))
    if depth <= 0:
        raise MeasureError(f"vout never falls below its level of {level:.4f} V after the load step")
    return depth


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.wakeup")
    parser.add_argument("--release-us", type=float, required=True, help="power-down release time")
    parser.add_argument("--vaon", type=float, help="logic high level of pg (default: $SIGNOFF_VAON)")
    parser.add_argument("--band-pct", type=float, default=2.0)
    parser.add_argument("--file", default="wakeup.txt")
    parser.add_argument("--step-file", default="wakeup_step.txt",
                        help="written instead of --file by a run with a load step after pg, which ends the wake-up")
    args = parser.parse_args(argv)

    with waveform.checked("wakeup"):
        vaon = waveform.corner_vaon(args.vaon)
        folder = waveform.run_folder()
        plain, stepped = folder / args.file, folder / args.step_file
        if plain.exists() and stepped.exists():
            raise MeasureError(f"both {plain.name} and {stepped.name} are there, so the run's kind is unclear")
        has_step = stepped.exists()
        t, vectors = waveform.read(stepped if has_step else plain, 4 if has_step else 3)
        vout, pg, ss_rel = vectors[:3]
        waveform.require_time(t)
        release = args.release_us * 1e-6
        waveform.require_window(t, release, t[-1], "wake-up")

        if has_step:
            start = step_start(t, vectors[3], release)
            delay = start - release - power_good(t, pg, release, vaon, start)
            if not STEP_DELAY_S[0] <= delay <= STEP_DELAY_S[1]:
                raise MeasureError(f"the load step starts {delay * 1e6:.3f} us after pg rises, "
                                   f"outside {STEP_DELAY_S[0] * 1e6:g} to {STEP_DELAY_S[1] * 1e6:g} us")
            figures = {"pg_step_delay_us": delay * 1e6, "pg_step_dip_mv": step_dip(t, vout, start) * 1e3}
        else:
            end = t[-1]
            ss_rise = soft_start(t, ss_rel, release, vaon)
            figures = {
                "settle_us": settle(t, vout, release, args.band_pct) * 1e6,
                "pg_us": power_good(t, pg, release, vaon, end) * 1e6,
                "vout_peak": float(np.max(waveform.span(t, vout, release, end)[1])),
                "vout_pre_ss": float(np.max(waveform.span(t, vout, release, ss_rise)[1])),
            }
        waveform.report(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
