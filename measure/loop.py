import argparse
import glob
import math
import sys

import numpy as np

from measure import waveform
from measure.waveform import MeasureError


def loop_phase(gain):
    """Phase in degrees, unwrapped from the low end and shifted by whole turns so that it starts near 0."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so it is not negative feedback")
    return phase


def phase_margin(f, gain):
    """Lowest margin over every unity-gain crossing of the return ratio, and the frequency where it falls."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {f[0]:g} Hz is {20 * math.log10(magnitude[0]):.1f} dB, not above 0 dB")
    phase = loop_phase(gain)

    decibels = 20 * np.log10(magnitude)
    signs = decibels >= 0
    edges = np.nonzero(signs[1:] != signs[:-1])[0]
    if edges.size == 0:
        raise MeasureError(f"the loop gain never crosses 0 dB up to {f[-1]:g} Hz")
    share = decibels[edges] / (decibels[edges] - decibels[edges + 1])
    logs = np.log(f[edges]) + share * (np.log(f[edges + 1]) - np.log(f[edges]))
    margins = 180 + phase[edges] + share * (phase[edges + 1] - phase[edges])
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(np.exp(logs[worst]))


def gain_margin(f, gain):
    """Lowest gain margin in dB over every crossing of -180 degrees (or -180 less whole turns) where the
    loop gain is below 0 dB, and its frequency; None where the phase reaches -180 degrees nowhere in the sweep.

    Where every such crossing lies above 0 dB the loop is unstable or only conditionally stable, and the
    crossing nearest 0 dB is given as a negative margin.
    """
    phase = loop_phase(gain)
    decibels = 20 * np.log10(np.abs(gain))
    turns = np.floor((phase + 180) / 360)
    edges = np.nonzero(turns[1:] != turns[:-1])[0]
    below, above = [], []
    for edge in edges:
        level = 360 * max(turns[edge], turns[edge + 1]) - 180
        share = (level - phase[edge]) / (phase[edge + 1] - phase[edge])
        level_db = float(decibels[edge] + share * (decibels[edge + 1] - decibels[edge]))
        frequency = math.exp(math.log(f[edge]) + share * (math.log(f[edge + 1]) - math.log(f[edge])))
        (below if level_db < 0 else above).append((-level_db, frequency))
    if below:
        return min(below)
    if above:
        return max(above)
    return None


def loop_files(folder, patterns):
    files = []
    for pattern in patterns:
        if glob.has_magic(pattern):
            found = sorted(glob.glob(str(folder / pattern)))
            if not found:
                raise MeasureError(f"no file in {folder} matches {pattern}")
            files += found
        else:
            files.append(str(folder / pattern))
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.loop")
    parser.add_argument("--files", nargs="+", default=["loop_*.txt"], help="names or globs in the run folder")
    args = parser.parse_args(argv)

    with waveform.checked("loop"):
        phases, gains = [], []
        for path in loop_files(waveform.run_folder(), args.files):
            f, (gain,) = waveform.read(path, 1, complex_values=True)
            waveform.require_frequency(f)
            try:
                margin, unity = phase_margin(f, gain)
                decibels = gain_margin(f, gain)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            print(f"loop: {path}: {margin:.1f} degrees at {unity:.4g} Hz", file=sys.stderr)
            phases.append((margin, unity))
            if decibels is None:
                print(f"loop: {path}: the phase does not reach -180 degrees up to {f[-1]:g} Hz",
                      file=sys.stderr)
            else:
                print(f"loop: {path}: gain margin {decibels[0]:.1f} dB at {decibels[1]:.4g} Hz", file=sys.stderr)
                gains.append(decibels)
        if not gains:
            raise MeasureError("no sweep reaches -180 degrees, so no gain margin can be read")
        margin, unity = min(phases)
        decibels, frequency = min(gains)
        waveform.report({"phase_margin_deg": margin, "unity_gain_hz": unity,
                         "gain_margin_db": decibels, "gain_margin_hz": frequency})
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
