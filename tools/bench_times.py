#!/usr/bin/env python3
# ==============================================================================
# bench_times.py : wall time of every bench run in a sign-off folder
# ==============================================================================
# signoff's report holds the time of each check, not of each bench, so a run's
# time is read from its folder: from the first command line that signoff
# wrote there (*.cmd) to the last file written.

import argparse
import pathlib
import sys


def run_time(folder):
    """Start, end and wall time in seconds of one run folder."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd")]
    if not starts:
        raise ValueError(f"{folder}: no command line (*.cmd), so no start time")
    start = min(starts)
    end = max(path.stat().st_mtime for path in files)
    return start, end, end - start


def bench_times(spec):
    """{(bench, run): (start, end, seconds)} for every run under spec/."""
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            times[(bench.name, run.name)] = run_time(run)
    if not times:
        raise ValueError(f"{spec}: no bench runs")
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="build/signoff/NAME/spec of a signoff run")
    args = parser.parse_args()
    try:
        times = bench_times(args.spec)
    except ValueError as error:
        sys.exit(f"bench_times: {error}")
    first = min(start for start, _, _ in times.values())
    print(f"{'bench':<14} {'run':<14} {'start (s)':>10} {'wall (s)':>9}")
    for (bench, run), (start, _, seconds) in sorted(times.items(), key=lambda item: item[1][0]):
        print(f"{bench:<14} {run:<14} {start - first:>10.0f} {seconds:>9.0f}")


if __name__ == "__main__":
    main()
