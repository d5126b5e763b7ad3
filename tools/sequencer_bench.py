#!/usr/bin/env python3
"""Sequencer testbench, state recovery bench and reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import seq2spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb/afe_sequencer_tb.sv"
RESET = ROOT / "tb/afe_sequencer_reset_tb.sv"
STATES = ROOT / "tb/afe_sequencer_states_tb.sv"
RTL = ROOT / "rtl/afe_sequencer.sv"
NETLIST = ROOT / "build/seq/afe_sequencer.v"
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
TIMEOUT = 600

# Every combination of the RTL's 11 flops: sync, count and the four phase flops
STATE_COUNT = 2 ** 11

BENCH_CASE = re.compile(r"case (\w+): (\d+) failures in (\d+) checks, (\d+) (?:of (\d+) expected )?wakes")
BENCH_FAIL = re.compile(r"FAIL \d+ ns \w+: \S.*")
BENCH_COVERAGE = re.compile(r"coverage \w+: \S.*")
BENCH_SUMMARY = re.compile(r"summary: (\d+) failures in (\d+) checks")
RESET_RUN = re.compile(r"run (\w+): (\d+) unknown in (\d+) samples, ready (?:after (\d+) clock edges|never rose)")
RESET_UNKNOWN = re.compile(r"UNKNOWN \d+ ns \w+: \S.*")
RESET_SUMMARY = re.compile(r"summary: (\d+) unknown in (\d+) samples, (\d+) of (\d+) runs reached ready")
STATES_GROUP = re.compile(r"start (\w+): (\d+) failures in (\d+) states, longest (\d+) edges")
STATES_FAIL = re.compile(r"FAIL state sync [01]{2} count [01]{5} phase [01]{4} [\w ]+: \S.*")
STATES_SUMMARY = re.compile(r"summary: (\d+) failures in (\d+) states, (\d+) checks")

# Cells of the netlist whose output moves one way for each input: gates, inverters and buffers, the
# flow's delay buffers among them
UNATE_CELL = re.compile(r"sky130_fd_sc_hd__(?:[ao]\d+(?:bb?\d*)?[ao]i?|n?(?:and|or)\d(?:bb?)?|inv|clkinv|clkinvlp"
                        r"|buf|clkbuf|bufbuf|bufinv|maj3|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds)_\d+")
FLOP_CELL = re.compile(r"sky130_fd_sc_hd__df\w+_\d+")


class BenchError(Exception):
    pass


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(root) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"cell model {model} not found")
    return models


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run_tool(command, timeout, what, log=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {timeout} s") from None
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from None
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise BenchError(f"{what} failed with exit code {result.returncode}:\n{tail}")
    return result


def compile_bench(sources, top, image, defines=(), parameters=(), timeout=TIMEOUT):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"source {source} not found")
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *defines]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(source) for source in sources]
    run_tool(command, timeout, f"iverilog on {top}")


def simulate(image, log, timeout=TIMEOUT):
    return run_tool([tool("vvp"), "-n", str(image)], timeout, f"vvp on {Path(image).name}", log).stdout


def sorted_lines(text, patterns, summary, source):
    """Lines matched to the given patterns; any other line, or a summary that is not there exactly once, fails."""
    found = {name: [] for name in patterns}
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = summary.fullmatch(line)
        if match:
            summaries.append(match)
            continue
        for name, pattern in patterns.items():
            match = pattern.fullmatch(line)
            if match:
                found[name].append(match)
                break
        else:
            raise BenchError(f"unparsed line in {source}: {line!r}")
    if len(summaries) != 1:
        raise BenchError(f"{source} has {len(summaries)} summary lines, expected one")
    return found, summaries[0]


def parse_bench(text, source="testbench output"):
    found, summary = sorted_lines(text, {"case": BENCH_CASE, "fail": BENCH_FAIL, "coverage": BENCH_COVERAGE},
                                  BENCH_SUMMARY, source)
    failures, checks = int(summary[1]), int(summary[2])
    cases = [(match[1], int(match[2]), int(match[3])) for match in found["case"]]
    if not cases:
        raise BenchError(f"{source} reports no case")
    if sum(case[1] for case in cases) != failures or sum(case[2] for case in cases) != checks:
        raise BenchError(f"{source}: the case lines do not add up to the summary")
    if len(found["fail"]) != failures:
        raise BenchError(f"{source} lists {len(found['fail'])} failures but counts {failures}")
    if checks == 0:
        raise BenchError(f"{source} made no check")
    return {"failures": failures, "checks": checks, "cases": cases,
            "case_lines": [match[0] for match in found["case"]],
            "fail_lines": [match[0] for match in found["fail"]],
            "coverage": [match[0] for match in found["coverage"]]}


def parse_reset(text, source="reset test output"):
    found, summary = sorted_lines(text, {"run": RESET_RUN, "unknown": RESET_UNKNOWN}, RESET_SUMMARY, source)
    unknown, samples, reached, runs = (int(value) for value in summary.groups())
    lines = found["run"]
    if len(lines) != runs or runs == 0:
        raise BenchError(f"{source} reports {len(lines)} runs but its summary counts {runs}")
    if sum(int(match[2]) for match in lines) != unknown or sum(int(match[3]) for match in lines) != samples:
        raise BenchError(f"{source}: the run lines do not add up to the summary")
    if len(found["unknown"]) != unknown:
        raise BenchError(f"{source} lists {len(found['unknown'])} unknown samples but counts {unknown}")
    if sum(match[4] is not None for match in lines) != reached:
        raise BenchError(f"{source}: the runs that reached ready do not match the summary")
    if samples == 0:
        raise BenchError(f"{source} took no sample")
    return {"unknown": unknown, "samples": samples, "reached": reached, "runs": runs,
            "lines": [match[0] for match in lines], "unknown_lines": [match[0] for match in found["unknown"]]}


def parse_states(text, source="state bench output"):
    found, summary = sorted_lines(text, {"group": STATES_GROUP, "fail": STATES_FAIL}, STATES_SUMMARY, source)
    failures, states, checks = (int(value) for value in summary.groups())
    groups = [(match[1], int(match[2]), int(match[3]), int(match[4])) for match in found["group"]]
    if not groups:
        raise BenchError(f"{source} reports no group of states")
    if len({group[0] for group in groups}) != len(groups):
        raise BenchError(f"{source} reports a group of states twice")
    if sum(group[1] for group in groups) != failures or sum(group[2] for group in groups) != states:
        raise BenchError(f"{source}: the group lines do not add up to the summary")
    if len(found["fail"]) != failures:
        raise BenchError(f"{source} lists {len(found['fail'])} failures but counts {failures}")
    if states == 0 or checks == 0:
        raise BenchError(f"{source} tried no state")
    return {"failures": failures, "states": states, "checks": checks, "groups": groups,
            "group_lines": [match[0] for match in found["group"]],
            "fail_lines": [match[0] for match in found["fail"]]}


def ready_cone(verilog, output="ready"):
    """Faults of the netlist's ready against a tree of unate cells that reads each flop and input once.

    Such a tree over a product of terms moves once when every changing term moves the same way, so
    ready cannot pulse at the step into slow mode."""
    try:
        _, ports, instances, aliases = seq2spice.parse(verilog)
    except ValueError as error:
        raise BenchError(f"the netlist does not parse: {error}") from None
    if output not in ports:
        raise BenchError(f"the netlist has no port {output}")
    drivers = {}
    for cell, name, pins in instances:
        for pin in ("X", "Y", "Q", "Q_N"):
            if pin in pins:
                drivers[pins[pin]] = (cell, name, pins)

    faults, reached, pending = [], set(), [output]
    while pending:
        net = pending.pop()
        while net in aliases:
            net = aliases[net]
        if net in reached:
            faults.append(f"{net} reaches {output} twice")
            continue
        reached.add(net)
        if net not in drivers:
            if net not in ports:
                faults.append(f"{net} has no driver")
            continue
        cell, name, pins = drivers[net]
        if FLOP_CELL.fullmatch(cell):
            continue
        if not UNATE_CELL.fullmatch(cell):
            faults.append(f"{name} is a {cell}, which is not a unate gate")
            continue
        pending.extend(value for pin, value in pins.items() if pin not in ("X", "Y"))
    return faults


def total_unknown(*results):
    return sum(result["unknown"] for result in results)


def total_failures(*results):
    return sum(result["failures"] for result in results)


def run_logic_bench(rtl, out, parameters=(), timeout=TIMEOUT):
    image = Path(out) / "sequencer_tb.vvp"
    compile_bench([BENCH, rtl], "afe_sequencer_tb", image, parameters=parameters, timeout=timeout)
    text = simulate(image, Path(out) / "sequencer_tb.log", timeout)
    return parse_bench(text, "the testbench")


def run_states_bench(rtl, out, timeout=TIMEOUT):
    image = Path(out) / "sequencer_states.vvp"
    compile_bench([STATES, rtl], "afe_sequencer_states_tb", image, timeout=timeout)
    text = simulate(image, Path(out) / "sequencer_states.log", timeout)
    result = parse_states(text, "the state bench")
    if result["states"] != STATE_COUNT:
        raise BenchError(f"the state bench tried {result['states']} states, not all {STATE_COUNT} states of the flops")
    return result


def run_reset_test(sources, out, label, defines=(), timeout=TIMEOUT):
    image = Path(out) / f"sequencer_reset_{label}.vvp"
    compile_bench([RESET, *sources], "afe_sequencer_reset_tb", image, defines=defines, timeout=timeout)
    text = simulate(image, Path(out) / f"sequencer_reset_{label}.log", timeout)
    result = parse_reset(text, f"the reset test on the {label}")
    if result["reached"] != result["runs"]:
        raise BenchError(f"the reset test on the {label} saw ready in {result['reached']} of {result['runs']} runs, "
                         "so it did not cover every wake")
    return result


def show(lines, limit=20):
    for line in lines[:limit]:
        print(f"  {line}")
    if len(lines) > limit:
        print(f"  ({len(lines) - limit} more in the log)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sequencer_bench"))
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for each iverilog or vvp call")
    args = parser.parse_args(argv)

    try:
        args.out.mkdir(parents=True, exist_ok=True)
        print(f"iverilog {tool('iverilog')}, vvp {tool('vvp')}, files in {args.out}", flush=True)

        # Refuse a netlist older than the RTL, which would judge the previous design
        if not args.netlist.is_file():
            raise BenchError(f"netlist {args.netlist} not found; make sequencer builds it")
        if args.rtl.is_file() and args.rtl.stat().st_mtime > args.netlist.stat().st_mtime:
            raise BenchError(f"netlist {args.netlist} is older than {args.rtl}; make sequencer rebuilds it")
        cells = kit_cells()

        # Structure of ready in the netlist
        print(f"ready in {args.netlist}", flush=True)
        cone = ready_cone(args.netlist.read_text())
        show(cone)
        print(f"ready: {len(cone)} faults of its tree", flush=True)

        # Self-checking testbench on the RTL
        print(f"testbench on {args.rtl}", flush=True)
        start = time.monotonic()
        bench = run_logic_bench(args.rtl, args.out, timeout=args.timeout)
        show(bench["case_lines"])
        show(bench["coverage"])
        show(bench["fail_lines"])
        print(f"testbench: {bench['failures']} failures in {bench['checks']} checks, "
              f"{time.monotonic() - start:.1f} s", flush=True)

        # Recovery from every state of the flops on the RTL
        print(f"state bench on {args.rtl}", flush=True)
        start = time.monotonic()
        states = run_states_bench(args.rtl, args.out, timeout=args.timeout)
        show(states["group_lines"])
        show(states["fail_lines"])
        print(f"state bench: {states['failures']} failures in {states['states']} states, "
              f"{time.monotonic() - start:.1f} s", flush=True)

        # Reset test on the RTL, then on the netlist in the kit's cells
        results = []
        for label, sources, defines in (("rtl", [args.rtl], ()),
                                        ("netlist", [args.netlist, *cells], CELL_DEFINES)):
            print(f"reset test on the {label}", flush=True)
            start = time.monotonic()
            result = run_reset_test(sources, args.out, label, defines, args.timeout)
            show(result["lines"])
            show(result["unknown_lines"])
            print(f"reset test on the {label}: {result['unknown']} unknown in {result['samples']} samples, "
                  f"{time.monotonic() - start:.1f} s", flush=True)
            results.append(result)
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total_failures(bench, states) + len(cone)}")
    print(f"unknown_outputs = {total_unknown(*results)}")
    print(f"state_failures = {states['failures']}")
    print(f"states = {states['states']}")
    print(f"ready_faults = {len(cone)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
