#!/usr/bin/env python3
"""Loop gain and phase margin of every feedback loop, by Middlebrook's double injection."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class LoopError(RuntimeError):
    pass


def subckt_span(lines, cell):
    """First and last line index of one .subckt in a list of lines."""
    start = next((k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\b", line)), None)
    if start is None:
        raise LoopError(f"no .subckt {cell} in the netlist")
    end = next((k for k in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])), None)
    if end is None:
        raise LoopError(f".subckt {cell} has no .ends")
    return start, end


def joined(text):
    """Lines with continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


FIXED_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "g": 4, "e": 4}


def element_nodes(line):
    """The nodes of an element line; a subcircuit call or MOSFET keeps those before its model name."""
    words = line.split()
    if not words:
        return []
    kind = words[0][0].lower()
    if kind in FIXED_NODES:
        return words[1:1 + FIXED_NODES[kind]]
    if kind not in "xm":
        return []
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word)
    return nodes[:-1]


def insert_probe(text, cell, net, devices, tag):
    """Move the named devices' terminals on net to a new node, and bridge the two with probe sources."""
    lines = joined(text)
    start, end = subckt_span(lines, cell)
    moved = 0
    right = f"{net}_loop{tag}"
    wanted = {name.lower() for name in devices}
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words or words[0].lower() not in wanted:
            continue
        count = len(element_nodes(lines[k]))
        if net not in words[1:count + 1]:
            raise LoopError(f"{cell}: {words[0]} is not on {net}")
        words[1:count + 1] = [right if node == net else node for node in words[1:count + 1]]
        lines[k] = " ".join(words)
        moved += 1
    if moved != len(wanted):
        raise LoopError(f"{cell}: found {moved} of the devices {sorted(wanted)}")
    probe = [f"vloop{tag} {right} {net} dc 0 ac {{loopv{tag}}} {{loopvp{tag}}}",
             f"iloop{tag} 0 {right} dc 0 ac {{loopi{tag}}} {{loopip{tag}}}"]
    lines[end:end] = probe
    return "\n".join(lines) + "\n"


def margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T|, and that frequency."""
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1
    if not above[0]:
        raise LoopError(f"loop gain {magnitude[0]:.3g} is below 1 at {frequency[0]:.3g} Hz")
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise LoopError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    k = crossings[0]
    # Interpolate on log frequency and log magnitude
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[k] + weight * (phase[k + 1] - phase[k])
    unity = np.exp(np.log(frequency[k]) + weight * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    # T is the return ratio, so the closed loop is 1 / (1 + T) and the margin is 180 deg plus its phase
    degrees = 180 + np.degrees(phase_at)
    degrees = (degrees + 180) % 360 - 180
    return float(degrees), float(unity)


def return_ratio(voltage_run, current_run):
    """Middlebrook's T from one voltage and one current injection at the same break."""
    tv = -voltage_run["vdriver"] / voltage_run["vload"]
    # Written with 1 / Ti, which is exactly 0 where the load side is a gate
    inverse_ti = current_run["iload"] / current_run["idriver"]
    return (tv - inverse_ti) / (1 + (tv + 2) * inverse_ti)


def read_ac(path):
    data = np.loadtxt(path, ndmin=2)
    # wrdata writes frequency, real and imaginary part for each vector
    if data.shape[0] < 5 or data.shape[1] != 12 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: expected 4 complex vectors, got shape {data.shape}")
    frequency = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4)]
    return frequency, dict(zip(["vdriver", "vload", "idriver", "iload"], vectors))


def deck(top, netlist, loops, active, mode, run, header):
    """One ac deck with one loop's probes driven."""
    params = []
    for tag, loop in loops.items():
        for index, _ in enumerate(loop["probes"]):
            key = f"{tag}{index}"
            on = tag == active
            sign = 180 if on and mode == "differential" and index == 1 else 0
            params.append(f".param loopv{key}={1 if on and run == 'v' else 0} loopvp{key}={sign}"
                          f" loopi{key}={1 if on and run == 'i' else 0} loopip{key}={sign}")
    loop = loops[active]
    cell_path = loop["instance"]
    probe = f"{active}0"
    net = loop["probes"][0]["net"]
    right = f"{cell_path}.{net}_loop{probe}"
    driver = f"{cell_path}.{net}"
    return f"""* loop {active} {run}
{header}
{netlist}
{chr(10).join(params)}
{top}
.control
ac dec 20 {loop.get('start', '10')} {loop.get('stop', '1g')}
let vdrv = v({driver})
let vld = v({right})
let ithru = i(v.{cell_path}.vloop{probe})
let iinj = {1 if run == 'i' else 0}
let idrv = ithru
let ild = iinj - ithru
wrdata loop_{active}_{run}.dat vdrv vld idrv ild
.endc
.end
"""


def measure(config_path, header_path, netlist_path, folder):
    config = tomllib.loads(Path(config_path).read_text())
    top = (ROOT / config["top"]).read_text().replace("$ROOT", str(ROOT))
    netlist = Path(netlist_path).read_text()
    header = Path(header_path).read_text()
    loops = {name: loop for name, loop in config["loop"].items()}
    for tag, loop in loops.items():
        for index, probe in enumerate(loop["probes"]):
            netlist = insert_probe(netlist, probe["cell"], probe["net"], probe["devices"], f"{tag}{index}")
    results = {}
    for tag, loop in loops.items():
        runs = {}
        for run in ("v", "i"):
            path = folder / f"loop_{tag}_{run}.spice"
            path.write_text(deck(top, netlist, loops, tag, loop.get("mode", "single"), run, header))
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
            log = done.stdout + done.stderr
            (folder / f"loop_{tag}_{run}.log").write_text(log)
            if done.returncode != 0 or re.search(r"(?m)^\s*Error", log):
                raise LoopError(f"ngspice failed on loop {tag}: see {path.with_suffix('.log')}")
            frequency, runs[run] = read_ac(folder / f"loop_{tag}_{run}.dat")
        results[tag] = margin(frequency, return_ratio(runs["v"], runs["i"]))
        print(f"loops: {tag} phase margin {results[tag][0]:.1f} deg at {results[tag][1]:.4g} Hz", file=sys.stderr, flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        print("loops: no header or netlist given", file=sys.stderr)
        return 2
    folder = Path(args.dir)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    try:
        results = measure(args.config, args.header, args.netlist, folder)
    except (LoopError, OSError, KeyError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    for tag, (degrees, unity) in results.items():
        print(f"{tag}_phase_margin_deg = {degrees:.2f}")
        print(f"{tag}_unity_hz = {unity:.4g}")
    for degrees, _ in results.values():
        print(f"phase_margin_deg = {degrees:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
