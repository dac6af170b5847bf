import argparse
import math
import re
from pathlib import Path

from measure import waveform
from measure.waveform import MeasureError

SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.MULTILINE)
COUNT = re.compile(r"^(drc|antenna)_violations = (\S+)[ \t]*$", re.MULTILINE)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


def only(pattern, text, key, source):
    values = [value for name, value in pattern.findall(text) if name == key]
    if len(values) != 1:
        raise MeasureError(f"{source} has {len(values)} lines for {key}, where one was expected")
    return values[0]


def slacks(text, source):
    """Worst setup and hold slack in ns from one library's report_worst_slack lines."""
    found = []
    for key in ("max", "min"):
        value = only(SLACK, text, key, source)
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"{source}: worst slack {key} reads {value!r}") from None
        if not math.isfinite(slack):
            raise MeasureError(f"{source}: worst slack {key} is {value}, so no path was timed")
        found.append(slack)
    return tuple(found)


def violations(text, source):
    """Routing DRC markers plus nets that break the antenna rule."""
    total = 0
    for key in ("drc", "antenna"):
        value = only(COUNT, text, key, source)
        if not value.isdigit():
            raise MeasureError(f"{source}: {key}_violations reads {value!r}")
        total += int(value)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.flow")
    parser.add_argument("--slow", required=True, help="log of flow/slack.tcl at the slow library")
    parser.add_argument("--fast", required=True, help="log of flow/slack.tcl at the fast library")
    parser.add_argument("--checks", required=True, help="log of flow/checks.tcl")
    args = parser.parse_args(argv)

    with waveform.checked("flow"):
        figures = {}
        for corner in ("slow", "fast"):
            path = getattr(args, corner)
            setup, hold = slacks(read(path), path)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        figures["violations"] = violations(read(args.checks), args.checks)
        waveform.report(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
