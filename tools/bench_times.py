#!/usr/bin/env python3
"""Analysis time and time points of each transient bench in a signoff output folder."""

import argparse
import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
POINTS = re.compile(r"^Transient timepoints = (\S+)\s*$", re.M)


class TimesError(RuntimeError):
    pass


def one_value(pattern, text, what, log):
    found = pattern.findall(text)
    if len(found) != 1:
        raise TimesError(f"{log}: expected one '{what}' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise TimesError(f"{log}: unparsed {what} '{found[0]}'") from None


def runs(folder, bench):
    """(run name, analysis seconds, time points) of every run of one bench."""
    bench_folder = Path(folder) / "spec" / bench
    logs = sorted(bench_folder.glob("**/run.log"))
    if not logs:
        raise TimesError(f"{bench_folder}: no run of bench {bench}")
    found = []
    for log in logs:
        text = log.read_text(errors="replace")
        seconds = one_value(TIME, text, "Total analysis time", log)
        points = one_value(POINTS, text, "Transient timepoints", log)
        found.append((str(log.parent.relative_to(bench_folder)), seconds, int(points)))
    return found


def summary(found):
    """Runs, least and most time points, least and most analysis time, and their sum."""
    seconds = [run[1] for run in found]
    points = [run[2] for run in found]
    return len(found), min(points), max(points), min(seconds), max(seconds), sum(seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff run or signoff sim (it holds spec/)")
    parser.add_argument("benches", nargs="+", help="transient benches whose decks print rusage")
    args = parser.parse_args(argv)

    print("| Bench | Runs | Time points | Analysis time of one run | Analysis time in all |")
    print("|---|---|---|---|---|")
    try:
        for bench in args.benches:
            count, least_points, most_points, least, most, total = summary(runs(args.folder, bench))
            print(f"| {bench} | {count} | {least_points:,} to {most_points:,} | {least:,.0f} to {most:,.0f} s | {total:,.0f} s |")
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
