import argparse

import numpy as np

from measure import line_step, waveform
from measure.waveform import MeasureError


def fall_start(t, vin):
    """First time vin leaves its starting value."""
    away = np.nonzero(np.abs(vin - vin[0]) > line_step.VIN_TOLERANCE)[0]
    if away.size == 0:
        raise MeasureError(f"vin never leaves {vin[0]:.3f} V")
    return float(t[away[0]])


def restart(t, vout, pg, bok, start, vaon):
    """Time from bok's last rise to pg's last rise, and the highest vout from bok's first fall on."""
    level = vaon / 2
    bok_times, bok_directions = waveform.crossings(t, bok, level)
    falls = bok_times[(bok_directions < 0) & (bok_times >= start)]
    rises = bok_times[(bok_directions > 0) & (bok_times >= start)]
    if falls.size == 0:
        raise MeasureError("bok never falls in the brown-out")
    if rises.size == 0 or rises[-1] < falls[-1] or bok[-1] < level:
        raise MeasureError("bok does not return high after the brown-out")
    if pg[-1] < level:
        raise MeasureError(f"pg is low at the end ({pg[-1]:.3f} V against {level:.3f} V)")
    pg_times, pg_directions = waveform.crossings(t, pg, level)
    pg_rises = pg_times[(pg_directions > 0) & (pg_times >= rises[-1])]
    if pg_rises.size == 0:
        raise MeasureError("pg does not rise again after bok returns")
    peak = float(np.max(waveform.span(t, vout, float(falls[0]), float(t[-1]))[1]))
    return float(pg_rises[-1] - rises[-1]), peak


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.brownout")
    parser.add_argument("--vaon", type=float, help="logic high level of pg and bok (default: $SIGNOFF_VAON)")
    parser.add_argument("--file", default="brownout.txt")
    args = parser.parse_args(argv)

    with waveform.checked("brownout"):
        vaon = waveform.corner_vaon(args.vaon)
        t, (vout, vin, pg, bok) = waveform.read(waveform.run_folder() / args.file, 4)
        waveform.require_time(t)
        start = fall_start(t, vin)
        end = float(t[-1])
        figures = {
            "bok_drops": line_step.drops(t, bok, "bok", start, end, vaon),
            "pg_drops": line_step.drops(t, pg, "pg", start, end, vaon),
        }
        return_us, peak = restart(t, vout, pg, bok, start, vaon)
        figures["pg_return_us"] = return_us * 1e6
        figures["vout_peak"] = peak
        figures["vout_floor"] = float(np.min(waveform.span(t, vout, start, end)[1]))
        waveform.report(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
