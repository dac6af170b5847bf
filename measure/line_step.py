import argparse

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

FINAL_S = 1e-6
VIN_TOLERANCE = 0.005


def edges(t, vin):
    """Start and end times of the step away from vin's first value and of the step back."""
    near = vin[0]
    far = vin[np.argmax(np.abs(vin - near))]
    if abs(far - near) < 10 * VIN_TOLERANCE:
        raise MeasureError(f"vin never leaves {near:.3f} V")
    at_near = np.abs(vin - near) <= VIN_TOLERANCE
    at_far = np.abs(vin - far) <= VIN_TOLERANCE

    def first(mask, after):
        found = np.nonzero(mask & (t > after))[0]
        if found.size == 0:
            return None
        return float(t[found[0]])

    up_start = first(~at_near, t[0])
    up_end = first(at_far, up_start)
    down_start = first(~at_far, up_end) if up_end is not None else None
    down_end = first(at_near, down_start) if down_start is not None else None
    if down_end is None:
        raise MeasureError(f"vin does not step from {near:.3f} to {far:.3f} V and back within the data")
    return [(up_start, up_end), (down_start, down_end)]


def drops(t, signal, name, after, end, vaon):
    """Falls of a logic signal that must be high at after, counted up to end."""
    if np.interp(after, t, signal) < vaon / 2:
        raise MeasureError(f"{name} is low at {after * 1e6:g} us, where it must already be high")
    times, directions = waveform.crossings(t, signal, vaon / 2)
    return int(np.count_nonzero((directions < 0) & (times >= after) & (times <= end)))


def return_time(t, vout, edge_end, plateau_end, band):
    """Time from the end of a supply edge until vout stays within band of its level at the end of
    the plateau that follows."""
    waveform.require_window(t, plateau_end - FINAL_S, plateau_end, "final value")
    if plateau_end - FINAL_S <= edge_end:
        raise MeasureError(f"the plateau after the edge at {edge_end * 1e6:g} us is shorter than its final window")
    final = waveform.average(t, vout, plateau_end - FINAL_S, plateau_end)
    keep = t <= plateau_end
    settled = waveform.settle_time(t[keep], vout[keep], final, band, edge_end)
    if settled is None or settled > plateau_end - FINAL_S:
        raise MeasureError(f"vout does not settle within {band * 1e3:g} mV of {final:.4f} V "
                           f"before {plateau_end * 1e6:g} us")
    return settled - edge_end


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.line_step")
    parser.add_argument("--vaon", type=float, help="logic high level of pg and bok (default: $SIGNOFF_VAON)")
    parser.add_argument("--band-mv", type=float, default=10.0, help="return band around the final value")
    parser.add_argument("--file", default="line_step.txt")
    args = parser.parse_args(argv)

    with waveform.checked("line_step"):
        vaon = waveform.corner_vaon(args.vaon)
        t, (vout, vin, pg, bok) = waveform.read(waveform.run_folder() / args.file, 4)
        waveform.require_time(t)
        (up_start, up_end), (down_start, down_end) = edges(t, vin)
        band = args.band_mv * 1e-3
        returns = [return_time(t, vout, up_end, down_start, band),
                   return_time(t, vout, down_end, float(t[-1]), band)]
        waveform.report({
            "return_us": max(returns) * 1e6,
            "pg_drops": drops(t, pg, "pg", up_start, float(t[-1]), vaon),
            "bok_drops": drops(t, bok, "bok", up_start, float(t[-1]), vaon),
        })
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
