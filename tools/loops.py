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


def gate_matches(words, net, channel):
    """A four-terminal device (d g s b) whose gate is on net and whose drain or source is on one of channel."""
    nodes = element_nodes(" ".join(words))
    return len(nodes) == 4 and nodes[1] == net and (nodes[0] in channel or nodes[2] in channel)


def insert_probe(text, cell, net, devices, tag, gates_to=()):
    """Move the chosen devices' terminals on net to a new node, and bridge the two with probe sources.

    Devices are chosen by name, or, in an extracted netlist whose devices are renumbered, as every
    four-terminal device whose gate is on net and whose channel reaches one of gates_to; then only
    the gate moves, and each net of gates_to must be reached.
    """
    lines = joined(text)
    start, end = subckt_span(lines, cell)
    moved = 0
    reached = set()
    right = f"{net}_loop{tag}"
    wanted = {name.lower() for name in devices}
    for k in range(start + 1, end):
        words = lines[k].split()
        if not words:
            continue
        if gates_to:
            if not gate_matches(words, net, gates_to):
                continue
            words[2] = right
            nodes = element_nodes(" ".join(words))
            reached |= {nodes[0], nodes[2]} & set(gates_to)
        else:
            if words[0].lower() not in wanted:
                continue
            count = len(element_nodes(lines[k]))
            if net not in words[1:count + 1]:
                raise LoopError(f"{cell}: {words[0]} is not on {net}")
            words[1:count + 1] = [right if node == net else node for node in words[1:count + 1]]
        lines[k] = " ".join(words)
        moved += 1
    if gates_to and reached != set(gates_to):
        raise LoopError(f"{cell}: no gate on {net} reaches {sorted(set(gates_to) - reached)}")
    if not gates_to and moved != len(wanted):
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


def loop_params(defaults, loop, name):
    """The bench parameters of one loop: the configuration's defaults, overridden by the loop's own."""
    unknown = set(loop.get("params", {})) - set(defaults)
    if unknown:
        raise LoopError(f"loop {name}: parameters {sorted(unknown)} have no default in [params]")
    values = {**defaults, **loop.get("params", {})}
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise LoopError(f"loop {name}: parameter {key} is not a number")
    return values


def deck(top, netlist, loops, active, run, header, defaults=None):
    """One ac deck with one loop's probes driven, the others at zero."""
    loop = loops[active]
    differential = loop.get("mode", "single") == "differential"
    params = []
    for tag in sorted({tag for other in loops.values() for tag in other["tags"]}):
        index = loop["tags"].index(tag) if tag in loop["tags"] else -1
        sign = 180 if differential and index == 1 else 0
        params.append(f".param loopv{tag}={int(index >= 0 and run == 'v')} loopvp{tag}={sign}"
                      f" loopi{tag}={int(index >= 0 and run == 'i')} loopip{tag}={sign}")
    values = loop_params(defaults or {}, loop, active)
    if values:
        params.append(".param " + " ".join(f"{key}={value}" for key, value in sorted(values.items())))
    tag, net = loop["tags"][0], loop["probes"][0]["net"]
    instance = loop["instance"]

    # The driver side may be a port, which has no name inside the instance, so take it as the load side less the probe
    return f"""* loop {active} {run}
{header}
{netlist}
{chr(10).join(params)}
{top}
.control
optran 1 1 1 1u 10m 0
ac dec 20 {loop.get('start', '10')} {loop.get('stop', '1g')}
let vld = v({instance}.{net}_loop{tag})
let vdrv = vld - {int(run == 'v')}
let idrv = i(v.{instance}.vloop{tag})
let ild = {int(run == 'i')} - idrv
wrdata loop_{active}_{run}.dat vdrv vld idrv ild
.endc
.end
"""


def parent_text(path):
    """A parent cell's subcircuits without its includes, which the netlist already holds."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not re.match(r"(?i)^\.inc", line))


def top_text(path):
    """The bench around the cells, with its includes read in."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        lines.append(top_text(Path(path).parent / match[1]) if match else line)
    return "\n".join(lines)


def measure(config_path, header_path, netlist_path, folder):
    config = tomllib.loads(Path(config_path).read_text())
    top = top_text(ROOT / config["top"])
    netlist = Path(netlist_path).read_text()
    header = Path(header_path).read_text()
    loops = dict(config["loop"])
    defaults = dict(config.get("params", {}))

    # Insert each distinct probe once; loops on two instances of one cell share it
    placed = {}
    for name, loop in loops.items():
        loop["tags"] = []
        for probe in loop["probes"]:
            devices, gates_to = probe.get("devices", []), tuple(probe.get("gates_to", []))
            if bool(devices) == bool(gates_to):
                raise LoopError(f"loop {name}: a probe names either devices or gates_to")
            key = (probe["cell"].lower(), probe["net"], tuple(sorted(name.lower() for name in devices)), gates_to)
            if key not in placed:
                placed[key] = f"p{len(placed)}"
                netlist = insert_probe(netlist, probe["cell"], probe["net"], devices, placed[key], gates_to)
            loop["tags"].append(placed[key])
    netlist += "\n" + "\n".join(parent_text(ROOT / parent) for parent in config.get("parents", []))

    results = {}
    for name, loop in loops.items():
        runs = {}
        for run in ("v", "i"):
            path = folder / f"loop_{name}_{run}.spice"
            path.write_text(deck(top, netlist, loops, name, run, header, defaults))
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
            log = done.stdout + done.stderr
            (folder / f"loop_{name}_{run}.log").write_text(log)
            if done.returncode != 0 or re.search(r"(?m)^\s*Error", log):
                raise LoopError(f"ngspice failed on loop {name}: see {path.with_suffix('.log')}")
            frequency, runs[run] = read_ac(folder / f"loop_{name}_{run}.dat")
        results[name] = margin(frequency, return_ratio(runs["v"], runs["i"]))
        print(f"loops: {name} phase margin {results[name][0]:.1f} deg at {results[name][1]:.4g} Hz", file=sys.stderr, flush=True)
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
