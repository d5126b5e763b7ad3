#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/afe_sequencer.sdc"
PLOT = ROOT / "doc/plots/afe_sequencer_routed.png"
DESIGN = "afe_sequencer"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
MAX_CORES = 2

TIMING_TCL = """\
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== constraints"
check_setup -verbose

foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -scenes $corner -format end -digits 3
  puts "== hold $corner"
  report_checks -path_delay min -scenes $corner -format end -digits 3
}

puts "== antennas"
check_antennas -report_file $::env(ANTENNA_REPORT)
drt::check_drc -output_file $::env(DRC_REPORT)
puts "== done"
"""

# Routed netlist with the tap and fill cells, which the flow's own 6_final.v leaves out
EXPORT_TCL = """\
read_db $::env(FINAL_ODB)
write_verilog $::env(EXPORT_VERILOG)
"""

# Endpoint, required, actual and slack of one row of report_checks -format end
ROW = re.compile(r"^\S.*?\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$")


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def sections(text):
    """Lines of the timing session's log under each '== name' header."""
    found, name = {}, None
    for line in text.splitlines():
        header = re.fullmatch(r"== (\w+(?: \w+)?)", line.strip())
        if header:
            name = header[1]
            if name in found:
                raise FlowError(f"section '{name}' appears twice in the timing log")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "done" not in found:
        raise FlowError("the timing session stopped before its end")
    return found


def worst_slack(lines, check, label):
    slacks = []
    for line in lines:
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        row = ROW.match(line)
        if not row:
            raise FlowError(f"{label}: unparsed line '{line.strip()}'")
        required, actual, slack = (float(value) for value in row.groups()[:3])

        # Check the slack against its own columns, which catches a swapped check
        expected = required - actual if check == "setup" else actual - required
        if abs(slack - expected) > 0.0015 or (slack < 0) != (row[4] == "VIOLATED"):
            raise FlowError(f"{label}: slack {slack} does not follow from '{line.strip()}'")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"{label}: no timed path")
    return min(slacks)


def timing(found):
    """Worst slack of each check at each corner."""
    if "constraints" not in found:
        raise FlowError("check_setup did not run")
    warnings = [line.strip() for line in found["constraints"] if line.strip()]
    if warnings:
        raise FlowError("check_setup found: " + "; ".join(warnings))
    slacks = {}
    for check in CHECKS:
        for corner in CORNERS:
            label = f"{check} {corner}"
            if label not in found:
                raise FlowError(f"no {label} report in the timing log")
            slacks[check, corner] = worst_slack(found[label], check, label)
    return slacks


def antenna_violations(found):
    counts = []
    for line in found.get("antennas", []):
        match = re.search(r"Found (\S+) net violations", line)
        if match:
            if not match[1].isdigit():
                raise FlowError(f"unparsed antenna count '{line.strip()}'")
            counts.append(int(match[1]))
    if len(counts) != 1:
        raise FlowError(f"expected one antenna count in the timing log, found {len(counts)}")
    return counts[0]


def drc_violations(text):
    """Entries of a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip() or re.match(r"\s+(srcs:|bbox =|comment:)", line):
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"unparsed DRC report line '{line.strip()}'")
        count += 1
    return count


def figures(slacks, drc, antennas):
    """Worst slacks over both corners, and all violations."""
    worst = {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}
    return {"setup_slack_ns": worst["setup"], "hold_slack_ns": worst["hold"], "violations": drc + antennas}


def make_variable(name, environment):
    command = ["make", "-s", "-f", environment["FLOW_HOME"] + "/Makefile", f"DESIGN_CONFIG={CONFIG}", f"print-{name}"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.M)
    if result.returncode or not match:
        raise FlowError(f"the flow does not give {name}: {result.stderr.strip()}")
    return match[1].strip()


def run_logged(command, log_path, environment, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "\n".join(Path(log_path).read_text().splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}\n{tail}")


def check_tools(environment):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name) or not Path(environment[name]).is_dir():
            raise FlowError(f"{name} is not set to a folder")
    if not Path(environment["FLOW_HOME"], "Makefile").is_file():
        raise FlowError("FLOW_HOME has no Makefile")


def kit_gds(environment):
    path = Path(environment["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    if not path.is_file():
        raise FlowError(f"the kit's cell layouts are not at {path}")
    return path


def export(results, folder, environment, work):
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"the flow wrote no {gds.name}")
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{DESIGN}.v"
    (work / "export.tcl").write_text(EXPORT_TCL)
    environment = dict(environment, FINAL_ODB=str(results / "6_final.odb"), EXPORT_VERILOG=str(verilog))
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", "export.tcl"], work / "export.log", environment, work)
    if not verilog.is_file() or f"module {DESIGN} " not in verilog.read_text():
        raise FlowError(f"openroad wrote no module {DESIGN} into {verilog}")
    shutil.copyfile(gds, folder / f"{DESIGN}_routed.gds")
    print(f"Wrote {verilog} and {folder / (DESIGN + '_routed.gds')}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help=f"copy the routed layout to {PLOT.relative_to(ROOT)}")
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--export", type=Path, help=f"write {DESIGN}.v and {DESIGN}_routed.gds of the routed design here")
    args = parser.parse_args(argv)
    start = time.monotonic()
    environment = dict(os.environ, TMPDIR="/tmp")
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    try:
        check_tools(environment)

        # Run the flow from a clean work folder
        work.mkdir(parents=True, exist_ok=True)
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
        for name in ("flow.log", "timing.log", "antennas.rpt", "route_drc.rpt"):
            (work / name).unlink(missing_ok=True)
        cores = min(MAX_CORES, os.cpu_count() or 1)
        print(f"Running the flow on {cores} cores in {work}", flush=True)
        # Merge the kit's own cell layouts. The platform's copy of the library differs from the kit's,
        # and Magic flags licon.8a inside its clkdlybuf4s15_1 and clkdlybuf4s18_1.
        make = ["make", "-f", environment["FLOW_HOME"] + "/Makefile", f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}", f"NUM_CORES={cores}", f"GDS_FILES={kit_gds(environment)}"]
        run_logged(make, work / "flow.log", environment, work)
        print(f"Flow done after {time.monotonic() - start:.0f} s", flush=True)

        # Time the routed design and check its routing and antennas
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        environment.update(
            SLOW_LIB_FILES=make_variable("SLOW_LIB_FILES", environment),
            FAST_LIB_FILES=make_variable("FAST_LIB_FILES", environment),
            FINAL_ODB=str(results / "6_final.odb"),
            FINAL_SPEF=str(results / "6_final.spef"),
            FLOW_SDC=str(SDC),
            ANTENNA_REPORT=str(work / "antennas.rpt"),
            DRC_REPORT=str(work / "route_drc.rpt"),
        )
        (work / "timing.tcl").write_text(TIMING_TCL)
        print("Timing the routed design at the slow and fast corners", flush=True)
        openroad = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(cores), "timing.tcl"]
        run_logged(openroad, work / "timing.log", environment, work)
        found = sections(read_report(work / "timing.log"))
        slacks = timing(found)
        antennas = antenna_violations(found)
        drc = drc_violations(read_report(work / "route_drc.rpt"))

        # Copy the flow's own picture of the routing
        if args.plot:
            picture = reports / "final_routing.webp.png"
            if not picture.is_file() or picture.read_bytes()[:4] != b"\x89PNG":
                raise FlowError(f"the flow wrote no PNG of the routing at {picture}")
            PLOT.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(picture, PLOT)
            print(f"Wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")

        # Write the routed netlist and layout for the chip's simulations and the layout checks
        if args.export:
            export(results, args.export.resolve(), environment, work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for check in CHECKS:
        print(f"Worst {check} slack: " + ", ".join(f"{slacks[check, corner]:.3f} ns at {corner}" for corner in CORNERS))
    print(f"Routing violations {drc}, antenna violations {antennas}")
    print(f"Flow and checks took {time.monotonic() - start:.0f} s")
    results = figures(slacks, drc, antennas)
    print(f"setup_slack_ns = {results['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.3f}")
    print(f"violations = {results['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
