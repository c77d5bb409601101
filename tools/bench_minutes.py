#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_minutes.py -- minutes of each bench in a finished sign-off run
# ----------------------------------------------------------------------------
"""Reads the run folders of a finished `signoff run` (build/signoff/NAME/spec
by default) and prints, for each bench, its runs, the sum of their minutes and
the longest run. A run's minutes are the span of the file times in its folder,
from the command that signoff writes at the start to the last file written.
With one ngspice process a worker and no more workers than cores, that span is
the run's CPU time; with other processes beside them it is more."""
import argparse
import pathlib
import sys


def span_minutes(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RuntimeError(f"{folder}: fewer than two files, the run did not finish")
    return (max(times) - min(times)) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/revmac/spec",
                        help="folder with one folder a bench, one a run below it")
    args = parser.parse_args()
    root = pathlib.Path(args.spec)
    benches = sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
    if not benches:
        print(f"bench_minutes: no bench folders in {root}", file=sys.stderr)
        return 1
    rows = []
    for bench in benches:
        runs = [span_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            print(f"bench_minutes: {bench} holds no runs", file=sys.stderr)
            return 1
        rows.append((bench.name, len(runs), sum(runs), max(runs)))
    rows.sort(key=lambda row: -row[2])
    print(f"{'bench':12s} {'runs':>5s} {'minutes':>8s} {'longest':>8s}")
    for name, count, total, longest in rows:
        print(f"{name:12s} {count:5d} {total:8.1f} {longest:8.1f}")
    print(f"{'all':12s} {sum(r[1] for r in rows):5d} {sum(r[2] for r in rows):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
