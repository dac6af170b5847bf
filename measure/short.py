import argparse
import sys

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

BEFORE_S = 1e-6
FINAL_S = 1e-6
MIN_RISE = 10


def supply_current(t, current, start, stop, settle):
    """Peak in the first settle seconds of the fault, then the lowest, highest and peak-to-peak
    as a percent of the mean from there to the end of the fault."""
    before = waveform.average(t, current, start - BEFORE_S, start)
    limiting = waveform.average(t, current, start + settle, stop)
    if limiting <= 0 or limiting < MIN_RISE * max(before, 0):
        raise MeasureError(f"the supply current averages {limiting * 1e3:.4g} mA in the fault against "
                           f"{before * 1e3:.4g} mA before it, so the fault did not load vout")
    values = waveform.span(t, current, start + settle, stop)[1]
    low, high = float(np.min(values)), float(np.max(values))
    return {
        "current_peak": float(np.max(waveform.span(t, current, start, start + settle)[1])) * 1e3,
        "current_min": low * 1e3,
        "current_max": high * 1e3,
        "ripple_pct": (high - low) / limiting * 100,
    }


def recovery(t, vout, release, target, band_pct):
    """Time from the release until vout stays within band_pct of target (None if it never does),
    and the highest vout from the release to the end."""
    band = band_pct / 100 * target
    settled = waveform.settle_time(t, vout, target, band, release)
    peak = float(np.max(waveform.span(t, vout, release, float(t[-1]))[1]))
    return (None if settled is None else settled - release), peak


def lim_states(t, lim, start, stop, vaon):
    """1 if lim stays above 90% of vaon from start to stop, and 1 if it is below 10% of vaon
    through the last microsecond of the record."""
    held = float(np.min(waveform.span(t, lim, start, stop)[1])) > 0.9 * vaon
    end = float(t[-1])
    released = float(np.max(waveform.span(t, lim, end - FINAL_S, end)[1])) < 0.1 * vaon
    return int(held), int(released)


def pg_return(t, pg, release, vaon):
    """Time from the release to pg's last rise, 0 if pg is high throughout, None if pg is low at the end."""
    level = vaon / 2
    if pg[-1] < level:
        return None
    times, directions = waveform.crossings(t, pg, level)
    rises = times[(directions > 0) & (times >= release)]
    if rises.size == 0:
        return 0.0
    return float(rises[-1]) - release


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.short")
    parser.add_argument("--start-us", type=float, required=True, help="start of the short or overload")
    parser.add_argument("--end-us", type=float, required=True, help="its release")
    parser.add_argument("--settle-us", type=float, default=2.0,
                        help="time from the start to the limiting window")
    parser.add_argument("--after-us", type=float, default=20.0,
                        help="shortest record after the release")
    parser.add_argument("--target", type=float, default=1.8)
    parser.add_argument("--band-pct", type=float, default=2.0)
    parser.add_argument("--vaon", type=float, help="logic high level of lim and pg (default: $SIGNOFF_VAON)")
    parser.add_argument("--pg", action="store_true", help="the file holds pg after lim")
    parser.add_argument("--file", default="short.txt")
    args = parser.parse_args(argv)

    with waveform.checked("short"):
        vaon = waveform.corner_vaon(args.vaon)
        t, vectors = waveform.read(waveform.run_folder() / args.file, 4 if args.pg else 3)
        vout, current, lim = vectors[:3]
        waveform.require_time(t)
        start, release = args.start_us * 1e-6, args.end_us * 1e-6
        settle = args.settle_us * 1e-6
        if settle <= 0 or start + settle >= release:
            raise MeasureError(f"the limiting window starts {args.settle_us:g} us after {args.start_us:g} us, "
                               f"not before the release at {args.end_us:g} us")
        waveform.require_window(t, start - BEFORE_S, release + args.after_us * 1e-6, "fault and return")

        figures = supply_current(t, current, start, release, settle)
        figures["vout_mean"] = waveform.average(t, vout, start + settle, release)
        unmeasured = []
        return_time, return_peak = recovery(t, vout, release, args.target, args.band_pct)
        if return_time is None:
            unmeasured.append(f"return_us: vout does not stay within {args.band_pct:g}% of "
                              f"{args.target:g} V by the end of the record")
        else:
            figures["return_us"] = return_time * 1e6
        figures["return_peak"] = return_peak
        figures["lim_high"], figures["lim_low"] = lim_states(t, lim, start + settle, release, vaon)

        if args.pg:
            pg = vectors[3]
            pg_time = pg_return(t, pg, release, vaon)
            figures["pg_high_end"] = int(pg_time is not None)
            if pg_time is None:
                unmeasured.append("pg_return_us: pg is low at the end of the record")
            else:
                figures["pg_return_us"] = pg_time * 1e6

        waveform.report(figures)
        if unmeasured:
            for message in unmeasured:
                print(f"short: {message}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
