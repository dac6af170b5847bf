import argparse

import numpy as np

from measure import waveform
from measure.waveform import MeasureError

FLOOR = 10e-6                       # the model bench's pass current floor
LEAST_POINTS = 10


def sense_ratio(drain, sense, floor=FLOOR):
    """Median of sense over pass current where the pass current is above the floor."""
    keep = drain > floor
    count = int(np.count_nonzero(keep))
    if count < LEAST_POINTS:
        raise MeasureError(f"only {count} sweep points carry more than {floor * 1e6:g} uA of pass current, "
                           f"fewer than {LEAST_POINTS}")
    return float(np.median(sense[keep] / drain[keep])), count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.sense")
    parser.add_argument("--file", default="sense.txt")
    args = parser.parse_args(argv)

    with waveform.checked("sense"):
        _, (drain, sense) = waveform.read(waveform.run_folder() / args.file, 2)
        ratio, count = sense_ratio(drain, sense)
        waveform.report({"sense_ratio": ratio, "sense_points": count})
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
