import argparse
import re
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

BASELINE_S = 1e-6
DIP_WINDOW_S = 5e-6
RECOVERY_BAND = 0.01


SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = SPICE_NUMBER.fullmatch(word)
    if not match:
        raise MeasureError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def step_start(deck, source="iload"):
    """Time at which the source's pwl first leaves its starting value, read from the deck, so that the
    step time is written once."""
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {deck}: {error.strerror}") from None
    found = [line for line in lines if line.split()[:1] == [source]]
    if len(found) != 1:
        raise MeasureError(f"{deck.name} has {len(found)} lines for the source {source}, not one")
    match = re.search(r"pwl\s*\(([^)]*)\)", found[0], re.IGNORECASE)
    if not match:
        raise MeasureError(f"{deck.name}: the source {source} has no pwl")
    numbers = [spice_number(word) for word in match.group(1).split()]
    if len(numbers) < 4 or len(numbers) % 2:
        raise MeasureError(f"{deck.name}: the pwl of {source} has {len(numbers)} numbers, not time and value pairs")
    times, values = numbers[0::2], numbers[1::2]
    for k in range(len(values) - 1):
        if values[k + 1] != values[k]:
            return times[k]
    raise MeasureError(f"{deck.name}: the pwl of {source} never changes")


def undershoot(t, vout, step):
    """Baseline before the step and the depth of the dip after it, in volts."""
    waveform.require_window(t, step - BASELINE_S, step, "baseline")
    waveform.require_window(t, step, step + DIP_WINDOW_S, "dip")
    baseline = waveform.average(t, vout, step - BASELINE_S, step)
    depth = baseline - np.min(waveform.span(t, vout, step, step + DIP_WINDOW_S)[1])
    if depth <= 0:
        raise MeasureError(f"vout never falls below its baseline of {baseline:.4f} V after the step at {step * 1e6:g} us")
    return baseline, depth


def recovery(t, vout, step, baseline):
    settled = waveform.settle_time(t, vout, baseline, RECOVERY_BAND * abs(baseline), step)
    if settled is None:
        raise MeasureError("vout is not back within 1% of its baseline at the end of the file")
    return settled - step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.load_step")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--step-us", type=float, help="start of the load step")
    start.add_argument("--deck", help="the deck whose iload pwl gives the start of the load step")
    parser.add_argument("--file", default="load_step.txt")
    args = parser.parse_args(argv)

    with waveform.checked("load_step"):
        t, (vout,) = waveform.read(waveform.run_folder() / args.file, 1)
        waveform.require_time(t)
        step = step_start(args.deck) if args.deck else args.step_us * 1e-6
        baseline, depth = undershoot(t, vout, step)
        waveform.report({"undershoot_mv": depth * 1e3, "recovery_us": recovery(t, vout, step, baseline) * 1e6})
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
