#!/usr/bin/env python3
"""Crossed-corner sweep of the block testbenches and the whole chain."""

import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import demo  # noqa: E402
import kit  # noqa: E402
import runblock  # noqa: E402

CONFIGURATION = kit.ROOT / "signoff/afe.toml"
COLUMNS = ["crossing", "bench", "figure", "value", "min", "max", "state"]
MAX_JOBS = 3

# One short testbench for each block
BLOCK_BENCHES = ["afe_bias_refs", "afe_sensor_bias_ac", "afe_lna_ac", "afe_gain_ac", "afe_buffer_ac",
                 "afe_servo_ota", "afe_servo_inj"]
CHAIN_BENCHES = ["ac", "startup"]
WAKE_PARAMETERS = {"servo_start": 1}


class Limit:
    def __init__(self, bench, figure, low=None, high=None, processes=None):
        self.bench, self.figure, self.low, self.high = bench, figure, low, high
        self.processes = processes

    def applies(self, spec):
        return self.processes is None or spec["process"] in self.processes


def judge(value, low, high):
    """met, missed, or failed for a value that is missing or not a finite number."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        return "failed"
    if not math.isfinite(value):
        return "failed"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def margin(row):
    """Distance to the nearer limit, negative outside; None for a row without a number."""
    try:
        value = float(row["value"])
    except (TypeError, ValueError):
        return None
    if not math.isfinite(value):
        return None
    edges = []
    if row["min"] not in ("", None):
        edges.append(value - float(row["min"]))
    if row["max"] not in ("", None):
        edges.append(float(row["max"]) - value)
    return min(edges) if edges else None


def worst(rows):
    """The row nearest to or furthest beyond its limit; a failed row wins over any number."""
    failed = [row for row in rows if row["state"] == "failed" or margin(row) is None]
    if failed:
        return failed[0]
    return min(rows, key=margin) if rows else None


def read_csv(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        return list(reader)


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in COLUMNS})


def merge(earlier, rows):
    """Rows of this pass in place of the earlier rows of the same crossing and bench, in a fixed order."""
    done = {(row["crossing"], row["bench"]) for row in rows}
    kept = [row for row in earlier if (row["crossing"], row["bench"]) not in done]
    crossing_order = {name: index for index, name in enumerate(list(kit.CROSSINGS) + list(kit.CORNERS))}
    bench_order = {name: index for index, name in enumerate(BLOCK_BENCHES + CHAIN_BENCHES + ["wake"])}
    return sorted(kept + rows, key=lambda row: (crossing_order.get(row["crossing"], 99), bench_order.get(row["bench"], 99), row["figure"]))


def number_text(value):
    return "" if value is None else f"{value:.6g}"


def load_limits(limits_path=kit.LIMITS, crossings_path=kit.CROSSINGS_FILE, configuration=CONFIGURATION):
    """Chain limits from the locked file and the startup windows, block limits from the crossings file."""
    with open(limits_path, "rb") as handle:
        locked = tomllib.load(handle)
    with open(crossings_path, "rb") as handle:
        own = tomllib.load(handle)
    with open(configuration, "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    corners = kit.locked_corners(limits_path)

    # Chain rows of the locked file, one per figure, without the mismatch runs
    limits = []
    for spec in locked["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if bench not in CHAIN_BENCHES + ["wake"] or spec.get("samples"):
            continue
        if any(limit.bench == bench and limit.figure == figure for limit in limits):
            continue
        processes = None
        if "corners" in spec:
            processes = {corners[name]["process"] for name in spec["corners"]}
        limits.append(Limit(bench, figure, spec.get("min"), spec.get("max"), processes))

    # Reference windows of the startup bench
    windows = re.findall(r"--window\s+(\w+)=([-+0-9.eE]+):([-+0-9.eE]+)", benches["startup"].get("post", ""))
    if not windows:
        raise RuntimeError(f"{configuration}: the startup bench holds no reference windows")
    for name, low, high in windows:
        limits.append(Limit("startup", f"{name}_v", float(low), float(high)))

    # Block rows
    for entry in own.get("limit", []):
        if entry["bench"] not in BLOCK_BENCHES:
            raise RuntimeError(f"{crossings_path}: limit on unknown bench {entry['bench']}")
        if "reason" not in entry:
            raise RuntimeError(f"{crossings_path}: limit {entry['bench']}.{entry['figure']} has no reason")
        limits.append(Limit(entry["bench"], entry["figure"], entry.get("min"), entry.get("max")))
    return limits, benches


def post_commands(text):
    """The commands of a bench's post step, one per '&&'."""
    joined = text.replace("\\\n", " ")
    return [command.strip() for command in joined.split("&&") if command.strip()]


def run_job(job, out):
    """Run one bench at one crossing; return its figures and the reason it failed, if it did."""
    crossing, bench = job["crossing"], job["bench"]
    folder = out / crossing / bench
    started = time.time()
    figures, reason = {}, ""
    try:
        if bench in BLOCK_BENCHES:
            deck = runblock.build(kit.ROOT / "bench/blocks" / f"{bench}.spice", crossing)
            figures = kit.values(kit.run(deck, folder, timeout=1800))
        else:
            deck = demo.compose(bench, crossing, job.get("parameters", {}))
            figures = kit.values(kit.run(deck, folder, timeout=job.get("timeout", 1800)))
            for command in post_commands(job.get("post", "")):
                command = command.replace("$SIGNOFF_DIR", str(folder))
                done = subprocess.run(shlex.split(command), cwd=kit.ROOT, capture_output=True, text=True,
                                      timeout=600, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
                figures.update(kit.values(done.stdout))
                if done.returncode != 0:
                    reason = f"post step failed: {done.stderr.strip()[:200]}"
    except Exception as error:  # a crash of any kind is a failed row, never a dropped one
        reason = str(error)[:300]
    return figures, reason, time.time() - started


def rows_for(job, figures, limits):
    rows = []
    spec = kit.lookup(job["crossing"])
    for limit in limits:
        if limit.bench != job["bench"] or not limit.applies(spec):
            continue
        value = figures.get(limit.figure.lower())
        state = judge(value, limit.low, limit.high)
        rows.append(dict(crossing=job["crossing"], bench=job["bench"], figure=limit.figure,
                         value=number_text(value) if state != "failed" else "",
                         min=number_text(limit.low), max=number_text(limit.high), state=state))
    return rows


def plan(crossings, only, skip_wake, benches):
    jobs = []
    names = BLOCK_BENCHES + CHAIN_BENCHES + ([] if skip_wake else ["wake"])
    if only:
        unknown = set(only) - set(BLOCK_BENCHES + CHAIN_BENCHES + ["wake"])
        if unknown:
            raise SystemExit(f"crossings: unknown bench {', '.join(sorted(unknown))}")
        names = [name for name in names if name in only]
    for crossing in crossings:
        for bench in names:
            job = dict(crossing=crossing, bench=bench)
            if bench == "wake":
                job.update(parameters=WAKE_PARAMETERS, timeout=5400, post=benches["wake"]["post"])
            elif bench == "startup":
                job.update(post=benches["startup"]["post"])
            jobs.append(job)

    # Start the longest runs first
    order = {"wake": 0, "ac": 1, "startup": 2}
    return sorted(jobs, key=lambda job: order.get(job["bench"], 3))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", action="append", default=[], help="run this bench alone (repeatable)")
    parser.add_argument("--crossing", action="append", default=[], help="run this crossing or locked corner alone (repeatable)")
    parser.add_argument("--skip-wake", action="store_true", help="leave out the wake runs")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--out", default=str(kit.ROOT / "build/crossings"))
    parser.add_argument("--csv", default=str(kit.ROOT / "doc/crossings.csv"))
    args = parser.parse_args(argv)

    known = list(kit.CROSSINGS) + list(kit.CORNERS)
    for name in args.crossing:
        if name not in known:
            raise SystemExit(f"crossings: no crossing or corner named {name}")
    crossings = args.crossing or list(kit.CROSSINGS)
    limits, benches = load_limits()
    jobs = plan(crossings, args.only, args.skip_wake, benches)
    workers = max(1, min(args.jobs, os.cpu_count() or 1))
    out = Path(args.out)
    print(f"crossings: {len(jobs)} runs at {len(crossings)} crossings on {workers} workers, folders under {out}", flush=True)

    # Run the jobs, rewriting the table after each so that a stopped pass keeps what it finished
    path = Path(args.csv)
    kept = read_csv(path) if path.exists() else []
    rows = []
    started = time.time()
    with ThreadPoolExecutor(workers) as pool:
        futures = [(job, pool.submit(run_job, job, out)) for job in jobs]
        for count, (job, future) in enumerate(futures, 1):
            figures, reason, seconds = future.result()
            new = rows_for(job, figures, limits)
            rows += new
            write_csv(path, merge(kept, rows))
            missed = [row["figure"] for row in new if row["state"] != "met"]
            note = f"; not met: {', '.join(missed)}" if missed else ""
            note += f"; {reason}" if reason else ""
            print(f"crossings: [{count}/{len(jobs)}] {job['crossing']} {job['bench']} {seconds:.0f} s{note}", flush=True)
    print(f"crossings: {len(rows)} rows written to {path}", flush=True)

    # Summarise the worst crossing of each figure
    benches_order = {name: index for index, name in enumerate(BLOCK_BENCHES + CHAIN_BENCHES + ["wake"])}
    figures = sorted({(row["bench"], row["figure"]) for row in rows}, key=lambda key: (benches_order.get(key[0], 99), key[1]))
    for bench, figure in figures:
        row = worst([row for row in rows if (row["bench"], row["figure"]) == (bench, figure)])
        print(f"crossings: worst {bench}.{figure} = {row['value'] or 'none'} at {row['crossing']} "
              f"(limit {row['min'] or '-'} to {row['max'] or '-'}, {row['state']})")
    bad = [row for row in rows if row["state"] != "met"]
    print(f"crossings: {len(rows) - len(bad)} met, {sum(row['state'] == 'missed' for row in rows)} missed, "
          f"{sum(row['state'] == 'failed' for row in rows)} failed, {time.time() - started:.0f} s")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
