import argparse

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

UNIFORM_TOLERANCE = 1e-3


def statistics(t, vout, start):
    """RMS, peak-to-peak and 99.9th percentile of |vout - mean| after start, in volts.

    The samples must be evenly spaced (ngspice's linearize), so that every sample weighs the same
    in the percentile.
    """
    waveform.require_time(t)
    waveform.require_window(t, start, t[-1], "ripple")
    keep = t >= start
    times, values = t[keep], vout[keep]
    if values.size < 1000:
        raise MeasureError(f"only {values.size} samples after {start * 1e6:g} us, too few for a 99.9th percentile")
    steps = np.diff(times)
    if np.max(np.abs(steps - steps[0])) > UNIFORM_TOLERANCE * steps[0]:
        raise MeasureError("the samples are not evenly spaced, so their percentile is not a time share")
    deviation = values - np.mean(values)
    return {
        "ripple_rms_mv": float(np.sqrt(np.mean(deviation ** 2))) * 1e3,
        "ripple_pp_mv": float(np.max(values) - np.min(values)) * 1e3,
        "ripple_p999_mv": float(np.percentile(np.abs(deviation), 99.9)) * 1e3,
        "vout_mean": float(np.mean(values)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.ripple")
    parser.add_argument("--file", default="ripple.txt")
    parser.add_argument("--start-us", type=float, default=20, help="start of the statistics window")
    args = parser.parse_args(argv)

    with waveform.checked("ripple"):
        t, (vout,) = waveform.read(waveform.run_folder() / args.file, 1)
        waveform.report(statistics(t, vout, args.start_us * 1e-6))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
