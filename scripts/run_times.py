"""Prints the time of each configuration, check, bench and planted fault of a sign-off run.

It reads build/signoff/NAME/report.json, the wall time that make signoff writes to build/logs/NAME.seconds,
and the file times of the run folders under spec/ and faults/. A missing or unreadable report is an error.
"""
import argparse
import json
import sys
from pathlib import Path


class TimesError(Exception):
    pass


def span(folder):
    """Seconds from the first file written in a folder tree to the last, or None for an empty tree."""
    # Links to built files (the sequencer's .vvp) carry their own, older times.
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    return max(times) - min(times) if times else None


def report_of(out):
    path = out / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise TimesError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TimesError(f"{path} is not JSON: {error}") from None
    if not isinstance(report.get("checks"), dict) or not report["checks"]:
        raise TimesError(f"{path} lists no checks")
    return report


def bench_lines(spec):
    """One line a bench: its runs, their seconds in all and the longest run with its corner."""
    lines = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {point.name: span(point) for point in bench.iterdir() if point.is_dir()}
        runs = {name: seconds for name, seconds in runs.items() if seconds is not None}
        if not runs:
            lines.append(f"  bench  {bench.name:<22} no finished run")
            continue
        longest = max(runs, key=runs.get)
        lines.append(f"  bench  {bench.name:<22} {len(runs):4d} runs {sum(runs.values()):8.0f} s in all, "
                     f"longest {runs[longest]:.0f} s ({longest})")
    return lines


def fault_lines(faults, report):
    caught = {item["name"]: item["status"] for item in report["checks"].get("faults", {}).get("items", [])}
    lines = []
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        seconds = span(fault)
        shown = "no file" if seconds is None else f"{seconds:.0f} s"
        status = "clean rerun" if fault.name.startswith("clean-") else caught.get(fault.name, "no item")
        lines.append(f"  fault  {fault.name:<22} {shown:>10}  {status}")
        spec = fault / "run" / "spec"
        if spec.is_dir():
            lines += ["    " + line.strip() for line in bench_lines(spec)]
    return lines


def times(name, root):
    out = root / "build" / "signoff" / name
    report = report_of(out)
    wall = root / "build" / "logs" / f"{name}.seconds"
    wall_text = f"{wall.read_text().strip()} s wall" if wall.is_file() else "no wall time recorded"
    lines = [f"--- times of {name}: {report.get('verdict', 'no verdict')}, {wall_text}"]
    for check, result in report["checks"].items():
        seconds = result.get("seconds")
        shown = "no time" if seconds is None else f"{seconds:.0f} s"
        lines.append(f"  check  {check:<22} {shown:>10}  {result.get('status', 'no status')}")
    if (out / "spec").is_dir():
        lines += bench_lines(out / "spec")
    if (out / "faults").is_dir():
        lines += fault_lines(out / "faults", report)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_times")
    parser.add_argument("configs", nargs="+", help="configuration files, signoff/NAME.toml")
    parser.add_argument("--root", type=Path, default=Path("."))
    args = parser.parse_args(argv)

    status = 0
    for config in args.configs:
        try:
            print("\n".join(times(Path(config).stem, args.root)))
        except TimesError as error:
            print(f"run_times: {config}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    raise SystemExit(main())
