import argparse

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

JUDGED_SHARE = 0.3


def parse_plateaus(text):
    """'a:b,c:d' in us to [(start, stop), ...] in seconds."""
    plateaus = []
    for part in text.split(","):
        try:
            start, stop = (float(word) * 1e-6 for word in part.split(":"))
        except ValueError:
            raise MeasureError(f"a plateau must read start:stop in us, not {part!r}") from None
        if stop <= start:
            raise MeasureError(f"plateau {part!r} ends before it starts")
        plateaus.append((start, stop))
    return plateaus


def output_error(t, vout, plateaus, target):
    """Worst |vout - target| over the last 30% of every plateau, in percent of target."""
    worst = 0.0
    for start, stop in plateaus:
        waveform.require_window(t, start, stop, "plateau")
        judged = waveform.span(t, vout, stop - JUDGED_SHARE * (stop - start), stop)[1]
        worst = max(worst, float(np.max(np.abs(judged - target))))
    return 100 * worst / target


def pg_drops(t, pg, after, end, vaon):
    if np.interp(after, t, pg) < vaon / 2:
        raise MeasureError(f"pg is low at {after * 1e6:g} us, where it must already be high")
    times, directions = waveform.crossings(t, pg, vaon / 2)
    return int(np.count_nonzero((directions < 0) & (times >= after) & (times <= end)))


def return_time(t, vout, release, end, level):
    """Time from the release edge until vout is back below level for good, before end."""
    waveform.require_window(t, release, end, "release")
    times, values = waveform.span(t, vout, release, end)
    if values[-1] >= level:
        raise MeasureError(f"vout is still at {values[-1]:.4f} V, not below {level:g} V, "
                           f"{(end - release) * 1e6:g} us after the release")
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        return 0.0
    last = above[-1]
    crossing = times[last] + (level - values[last]) * (times[last + 1] - times[last]) / (values[last + 1] - values[last])
    return float(crossing) - release


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.system")
    parser.add_argument("--vaon", type=float, help="logic high level (default: $SIGNOFF_VAON)")
    parser.add_argument("--target", type=float, default=1.8)
    parser.add_argument("--plateaus", required=True, help="windows in us, as a:b,c:d")
    parser.add_argument("--after-us", type=float, help="from when pg must stay high (default: first plateau)")
    parser.add_argument("--release-us", type=float, required=True,
                        help="start of the 10 to 0.1 mA release edge, inside the last plateau")
    parser.add_argument("--return-below", type=float, default=1.854, help="level vout must return below (V)")
    parser.add_argument("--file", default="system.txt")
    args = parser.parse_args(argv)

    with waveform.checked("system"):
        vaon = waveform.corner_vaon(args.vaon)
        plateaus = parse_plateaus(args.plateaus)
        t, (vout, pg, cmp) = waveform.read(waveform.run_folder() / args.file, 3)
        waveform.require_time(t)
        after = plateaus[0][0] if args.after_us is None else args.after_us * 1e-6
        end = max(stop for _, stop in plateaus)
        waveform.require_window(t, after, end, "pg")
        waveform.report({
            "vout_err_pct": output_error(t, vout, plateaus, args.target),
            "pg_drops": pg_drops(t, pg, after, end, vaon),
            "vout_max": float(np.max(waveform.span(t, vout, after, end)[1])),
            "cmp_edges": int(waveform.crossings(t, cmp, vaon / 2)[0].size),
            "release_return_us": return_time(t, vout, args.release_us * 1e-6, end, args.return_below) * 1e6,
        })
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
