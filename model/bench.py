#!/usr/bin/env python3
"""Model bench of the read chain."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import afe_model  # noqa: E402
from loops import joined  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NOISE_FREQUENCIES = tuple(np.logspace(2, 6, 9))
SERVO_NOISE_FREQUENCIES = tuple(np.logspace(1, 5, 9))
SERVO_SENSE = 10e3
SERVO_SWING = 0.3
BRIDGE_RESISTANCE = 240.0
LOW_FREQUENCY = 10e3
BALANCE_STEPS = 4
BALANCE_TOLERANCE = 1e-3


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Netlist

def subcircuits(text):
    """Body lines of each .subckt, by lower-case name."""
    cells, name = {}, None
    for line in joined(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise BenchError(f"nested .subckt {words[1]} inside {name}")
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            if name is None:
                raise BenchError(".ends without .subckt")
            name = None
        elif name is not None:
            cells[name].append(line)
    if name is not None:
        raise BenchError(f".subckt {name} has no .ends")
    return cells


def element(line):
    """Name, nodes and model of a subcircuit call, or of a plain R or C line; None for anything else."""
    words = line.split()
    if not words or words[0][0] in "*.$":
        return None
    kind = words[0][0].lower()
    if kind in "rc":
        return words[0].lower(), [w.lower() for w in words[1:3]], kind
    if kind != "x":
        return None
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word.lower())
    if len(names) < 2:
        return None
    return words[0].lower(), names[:-1], names[-1]


def device_kind(model):
    """mos, res or cap for a kit device, or None."""
    if model == "r" or "__res_" in model:
        return "res"
    if model == "c" or "__cap_" in model:
        return "cap"
    if "fet_" in model:
        return "mos"
    return None


def cell_lines(cells, cell):
    if cell not in cells:
        raise BenchError(f"no .subckt {cell} in the netlist")
    return cells[cell]


def network(cells, cell, kind, first, second, label):
    """A subcircuit of one cell's resistors or capacitors alone, with first and second as its ports."""
    lines = cell_lines(cells, cell)
    body = [line for line in lines if line.split() and line.split()[0].lower() == ".param"]
    nodes = set()
    for line in lines:
        parsed = element(line)
        if parsed and device_kind(parsed[2]) == kind:
            body.append(line)
            nodes.update(parsed[1][:2])
    for node in (first, second):
        if node not in nodes:
            raise BenchError(f"{cell}: no {'resistor' if kind == 'res' else 'capacitor'} on node {node}")
    return f".subckt {label} {first} {second}\n" + "\n".join(body) + f"\n.ends {label}\n"


def lna_roles(cells):
    """Noise group of each device of afe_lna, from the nets that it touches."""
    outputs, sources = {"outp", "outn"}, {"s1", "s2"}
    devices = [parsed for parsed in map(element, cell_lines(cells, "afe_lna")) if parsed]
    load_sources = set()
    roles = {}
    for name, nodes, model in devices:
        if device_kind(model) == "mos" and len(nodes) == 4:
            drain, gate, source = nodes[:3]
            if gate in ("inp", "inn"):
                roles[name] = "pair"
            elif "nfet" in model and {drain, source} & outputs:
                roles[name] = "loads"
                load_sources |= {drain, source} - outputs - {"vss"}
    for name, nodes, model in devices:
        if device_kind(model) != "res" or name in roles:
            continue
        ends = set(nodes[:2])
        if ends & sources and "tail" in ends:
            roles[name] = "source_resistors"
        elif ends & outputs and "cms" in ends:
            roles[name] = "load_resistors"
        elif ends & load_sources:
            roles[name] = "loads"
    missing = {"pair", "loads", "source_resistors", "load_resistors"} - set(roles.values())
    if missing:
        raise BenchError(f"afe_lna: found no device for {', '.join(sorted(missing))}")
    return roles


# Simulation results

def read_values(log, names):
    """Numbers printed as 'name = number' in a log, one for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise BenchError(f"{name}: printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name}: '{found[0]}' is not a number") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{name}: {found[0]}")
    return values


def read_table(path, names, rows=1):
    """Frequency and complex vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path.name}: empty")
    header = lines[0].split()
    complex_header = ["frequency"] + [name for name in names for _ in (0, 1)]
    real_header = ["frequency"] + list(names)
    if header not in (complex_header, real_header):
        raise BenchError(f"{path.name}: columns {header}, expected {complex_header}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable ({error})") from None
    if data.shape[0] < rows or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {rows} or more rows of {len(header)} numbers, found shape {data.shape}")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path.name}: frequencies are not positive and rising")
    if header == real_header:
        vectors = {name: data[:, 1 + k] for k, name in enumerate(names)}
    else:
        vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


def read_raw(path):
    """Names and real values of an ASCII raw file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    counts = {}
    for line in lines:
        for key in ("No. Variables", "No. Points"):
            if line.startswith(key + ":"):
                counts[key] = line.split(":", 1)[1].strip()
    try:
        variables, points = int(counts["No. Variables"]), int(counts["No. Points"])
        start = lines.index("Variables:")
        end = lines.index("Values:")
    except (KeyError, ValueError):
        raise BenchError(f"{path.name}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start + 1:end] if len(line.split()) >= 2]
    if len(names) != variables or end - start - 1 != variables:
        raise BenchError(f"{path.name}: {len(names)} variable names for {variables} variables")
    words = " ".join(lines[end + 1:]).split()
    if len(words) != points * (variables + 1):
        raise BenchError(f"{path.name}: {len(words)} values for {points} points of {variables} variables")
    data = np.zeros((points, variables))
    for point in range(points):
        row = words[point * (variables + 1):(point + 1) * (variables + 1)]
        try:
            if int(row[0]) != point:
                raise ValueError(f"point {row[0]} out of order")
            data[point] = [float(word.split(",")[0]) for word in row[1:]]
        except ValueError as error:
            raise BenchError(f"{path.name}: unreadable ({error})") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: holds nan or inf")
    return names, data


def device_noise(names, data):
    """Each device's output noise density, by instance path, from the vectors of a noise plot.

    A device's total is the vector whose name has no shorter vector name as its stem; its parts
    (.id, .1overf, _thermal) are left out.
    """
    present = set(names)
    devices = {}
    for k, name in enumerate(names):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        stem = re.match(r"(.*)[._][^._]+$", name)
        if stem and stem.group(1) in present:
            continue
        path = tuple(word for word in name.split(".")[1:] if word.startswith("x"))
        devices[path or (name,)] = devices.get(path or (name,), 0) + data[:, k] ** 2
    return {path: np.sqrt(power) for path, power in devices.items()}


def noise_groups(devices, lna_devices):
    """Output noise of each model source, summed in power over its devices."""
    blocks = {"xinj": "injection", "xgain": "gain_stage", "xbufp": "buffers", "xbufn": "buffers",
              "xbias": "references", "xbridge": "references"}
    groups = {}
    for path, density in devices.items():
        block = path[1] if len(path) > 1 and path[0] == "xdut" else None
        if block == "xlna":
            group = lna_devices.get(path[2] if len(path) > 2 else "", "lna_bias")
        else:
            group = blocks.get(block, "other")
        groups[group] = groups.get(group, 0) + density ** 2
    return {group: np.sqrt(power) for group, power in groups.items()}


def crossing(frequency, magnitude, level, rising):
    """Frequency where magnitude first crosses level going up, or last crosses it going down."""
    above = magnitude >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
        if len(edges) == 0:
            raise BenchError(f"gain never rises through {level:.4g}")
        k = edges[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
        if len(edges) == 0:
            raise BenchError(f"gain never falls through {level:.4g}")
        k = edges[-1]

    # Interpolate on log frequency
    weight = (level - magnitude[k]) / (magnitude[k + 1] - magnitude[k])
    return float(np.exp(np.log(frequency[k]) + weight * (np.log(frequency[k + 1]) - np.log(frequency[k]))))


def at(frequency, vector, point):
    """Complex value of a vector at one frequency, interpolated on log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise BenchError(f"{point:g} Hz is outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    log = np.log(frequency)
    return complex(np.interp(np.log(point), log, vector.real) + 1j * np.interp(np.log(point), log, vector.imag))


def corner_of(frequency, response, reference=LOW_FREQUENCY):
    """-3 dB frequency of a response, against its magnitude at reference."""
    magnitude = np.abs(response)
    band = frequency >= reference
    return crossing(frequency[band], magnitude[band], abs(at(frequency, response, reference)) / np.sqrt(2), rising=False)


# Decks

def include_free(path):
    """A file's lines without its .include lines."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not re.match(r"(?i)^\s*\.inc", line))


def open_analog():
    """afe_analog with x1p, x1n, vc and vref_srv brought out as ports, so the bench can open the servo loop."""
    text = include_free(ROOT / "spice/afe_analog.spice")
    pattern = r"(?im)^(\.subckt\s+)afe_analog(\s.*)$"
    if not re.search(pattern, text):
        raise BenchError("spice/afe_analog.spice has no .subckt afe_analog")
    text = re.sub(pattern, r"\1afe_analog_open\2 x1p x1n vc vref_srv", text)
    return re.sub(r"(?im)^\.ends\s+afe_analog\s*$", ".ends afe_analog_open", text)


def bench_text(name):
    return (ROOT / "bench" / name).read_text()


def chain_circuit():
    """The circuit of the chain's ac bench, with its includes read in, and its imbalance."""
    lines = []
    for line in bench_text("ac.spice").splitlines()[1:]:
        if re.match(r"(?i)^\s*\.control", line):
            break
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match and Path(match[1]).name == "afe_analog.spice":
            lines.append(include_free(ROOT / "spice/afe_analog.spice"))
        elif match:
            lines.append((ROOT / "bench" / match[1]).read_text())
        elif not re.match(r"(?i)^\s*\.end\s*$", line):
            lines.append(line)
    text = "\n".join(lines)
    imbalance = re.search(r"(?im)^\.param\s.*\bimbalance\s*=\s*([0-9.eE+-]+)", text)
    if not imbalance:
        raise BenchError("bench/ac.spice sets no imbalance")
    return text, float(imbalance[1])


def passives_deck(header, netlist, cells):
    measured = [("r_source_half", "afe_lna", "res", "s1", "tail"),
                ("r_load", "afe_lna", "res", "outp", "cms"),
                ("r_input", "afe_gain", "res", "inp", "gb"),
                ("r_feedback", "afe_gain", "res", "outp", "ga"),
                ("c_feedback", "afe_gain", "cap", "outp", "ga"),
                ("c_servo", "afe_servo_inj", "cap", "vc", "vss")]
    subckts, top, resistors, capacitors = [], [], [], []
    for label, cell, kind, first, second in measured:
        subckts.append(network(cells, cell, kind, first, second, f"net_{label}"))
        top.append(f"x_{label} {label} 0 net_{label}")
        if kind == "res":
            top.append(f"i_{label} 0 {label} dc 1m")
            resistors += [f"let {label} = v({label})/1m", f'echo "{label} = $&{label}"']
        else:
            top.append(f"v_{label} {label} 0 dc 0 ac 1")
            capacitors += [f"let {label} = -imag(i(v_{label}))/(2*pi*100k)", f'echo "{label} = $&{label}"']
    return f"""* model passives
.include {header}
.include {netlist}

* Give the nodes that each network leaves floating a path to ground
.option rshunt=1e15
{''.join(subckts)}
{chr(10).join(top)}
.control
op
{chr(10).join(resistors)}
ac lin 1 100k 100k
{chr(10).join(capacitors)}
.endc
.end
""", [label for label, *_ in measured]


def blocks_deck(header, netlist, imbalance):
    """afe_analog with its servo loop opened at vc, which a quiet copy of vref_srv holds at the servo's balance."""
    return f"""* model blocks, servo open
.include {header}
.include {netlist}
{open_analog()}
{bench_text('board.inc')}
{bench_text('slow_state.inc')}
.param imbalance={imbalance:g} bridge_noise=0

vsig inp bp dc 0 ac 1
xdut vdd 0 en preset fast mid settle inp inn brg outp outn bgood x1p x1n vc vref_srv afe_analog_open
cbgood bgood 0 50f

* Servo node held near vref_srv by a buffered copy behind a 1 F filter, so its noise stays out
vvc vc vhold dc 0 ac 0
ehold vhold 0 vquiet 0 1
rquiet vref_srv vquiet 1g noisy=0
cquiet vquiet 0 1

* LNA outputs shorted for AC, and driven by currents
cshort x1p xs 1
vshort xs xq dc 0
rshort xq x1n 1e12 noisy=0
iop 0 x1p dc 0 ac 0
ion 0 x1n dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames

* Hold vc where the servo would hold it, found by Newton steps on the servo gain
alter vsig acmag = 0
alter vvc acmag = 1
ac lin 1 1k 1k
let servo_gain = real(v(outp,outn))
set servo_gain = $&servo_gain
alter vvc acmag = 0
alter vsig acmag = 1
set shift = 0
repeat {BALANCE_STEPS}
  op
  let next = $shift - (v(outp) - v(outn))/$servo_gain
  set shift = $&next
  alter vvc dc = $shift
end
op
let shift = $shift
let residual = v(outp) - v(outn)
let bridge = v(brg)
let output_common = (v(outp) + v(outn))/2
echo "vc_shift = $&shift"
echo "balance_residual = $&residual"
echo "bridge_voltage = $&bridge"
echo "output_common = $&output_common"

* Drive the signal through every stage
ac dec 20 10 100meg
wrdata signal.dat v(inp,inn) v(x1p,x1n) v(xdut.x2p,xdut.x2n) v(outp,outn) v(xdut.xgain.ga,xdut.xgain.gb) v(outp) v(xdut.x2p)

* Short the LNA outputs for their current
alter rshort = 1m
ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}
wrdata short.dat i(vshort) v(inp,inn) v(xdut.xlna.s1,xdut.xlna.s2)
alter rshort = 1e12

* Drive the LNA outputs with currents
alter vsig acmag = 0
alter iop acmag = 1
alter ion acmag = 1
ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}
wrdata impedance.dat v(x1p,x1n)
alter iop acmag = 0
alter ion acmag = 0

* Drive vc for Ac and its load
alter vvc acmag = 1
ac dec 10 10 1meg
wrdata servo.dat v(outp,outn) i(vvc)
alter vvc acmag = 0
alter vsig acmag = 1

* Write the output noise of each device
noise v(outp,outn) vsig dec 2 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1
setplot previous
set filetype=ascii
write noise_output.raw
.endc
.end
"""


def servo_deck(header, netlist, output_common, supply):
    """afe_servo_ota alone, fed from afe_bias, its inputs at the output common mode through 1 kohm."""
    blocks = []
    for mode in afe_model.MODES[::-1]:
        fast = f"{supply:g}" if mode == "fast" else "0"
        mid = f"{supply:g}" if mode == "mid" else "0"
        blocks.append(f"""
* {mode.capitalize()} mode
alter vfast dc = {fast}
alter vmid dc = {mid}
op
let current = i(vvc)
echo "servo_current_{mode} = $&current"
ac lin 1 10 10
wrdata servo_gm_{mode}.dat i(vvc)
alter vinp acmag = 0
alter vinn acmag = 0
alter vvc acmag = 1
ac lin 1 10 10
wrdata servo_output_{mode}.dat i(vvc)
alter vvc acmag = 0
alter vinp acmag = 0.5
alter vinn acmag = 0.5""")
    blocks.append(f"""
* Read the slow-mode current noise across the sense resistor
alter vfast dc = 0
alter vmid dc = 0
alter rsense = {SERVO_SENSE:g}
noise v(vc,vch) vinp dec 2 {SERVO_NOISE_FREQUENCIES[0]:g} {SERVO_NOISE_FREQUENCIES[-1]:g}
setplot previous
wrdata servo_noise.dat onoise_spectrum""")
    return f"""* model servo OTA
.include {header}
.include {netlist}

* The slow mode's offset current is about 0.1 nA, which ngspice's 1 pA default would resolve to only 1 %
.option abstol=1e-15

* Supply, enable and modes through resistors
vsupply rail 0 dc {{vdd}}
rrail rail vdd 1
ven en_src 0 {{vdd}}
ren en_src en 1k
rpreset preset 0 10k
vfast fast_src 0 0
rfast fast_src fast 10k
vmid mid_src 0 0
rmid mid_src mid 10k

* Bias, with the other blocks' sinks tied to vdd
xbias vdd 0 en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg afe_bias
rl_bg vdd ib_bg 10k
rl_brg vdd ib_brg 10k
rl_lna vdd ib_lna 10k
rl_gain vdd ib_gain 10k
rl_bufp vdd ib_bufp 10k
rl_bufn vdd ib_bufn 10k
rl_inj vdd ib_inj 10k

* Inputs from the buffers
vinp inp_src 0 dc {output_common:.6g} ac 0.5
rinp inp_src inp 1k noisy=0
vinn inn_src 0 dc {output_common:.6g} ac 0.5 180
rinn inn_src inn 1k noisy=0

* vc held at a buffered, filtered copy of vref_srv through the sense resistor
rsense vc vch 1m noisy=0
vvc vch vhold dc 0 ac 0
ehold vhold 0 vquiet 0 1
rquiet vref_srv vquiet 1g noisy=0
cquiet vquiet 0 1

xdut vdd 0 en ib_srv preset fast mid inp inn vc vref_srv afe_servo_ota

.control
set wr_singlescale
set wr_vecnames
{''.join(blocks)}
.endc
.end
"""


def chain_deck(header, netlist, circuit):
    return f"""* model chain, transistors
.include {header}
.include {netlist}
{circuit}
.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 1u 10m 0
op
let offset = v(outp) - v(outn)
echo "chain_offset = $&offset"
ac dec 40 10 100meg
wrdata chain.dat v(outp,outn)
.endc
.end
"""


def run(folder, name, deck, minutes=10):
    """One ngspice run in batch mode; any error or a non-zero exit fails the bench."""
    path = folder / f"{name}.spice"
    path.write_text(deck)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {name} after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)", log):
        raise BenchError(f"ngspice failed on {name}: see {path.with_suffix('.log')}")
    say(f"{name} done in {time.monotonic() - start:.1f} s")
    return log


# Parameters

def passives(folder, header, netlist, cells):
    deck, labels = passives_deck(header, netlist, cells)
    values = read_values(run(folder, "passives", deck), labels)
    for label, value in values.items():
        if value <= 0:
            raise BenchError(f"{label} = {value:g} is not positive")
    return values


def blocks(folder, header, netlist, cells, passive, imbalance):
    log = run(folder, "blocks", blocks_deck(header, netlist, imbalance))
    op = read_values(log, ["vc_shift", "balance_residual", "bridge_voltage", "output_common"])
    if abs(op["balance_residual"]) > BALANCE_TOLERANCE:
        raise BenchError(f"servo balance left {op['balance_residual'] * 1e3:.3g} mV at the output")
    p = {"bridge_voltage": op["bridge_voltage"], "output_common": op["output_common"], "vc_shift": op["vc_shift"]}

    # Read each stage's transfer
    names = ["v(inp,inn)", "v(x1p,x1n)", "v(xdut.x2p,xdut.x2n)", "v(outp,outn)", "v(xdut.xgain.ga,xdut.xgain.gb)",
             "v(outp)", "v(xdut.x2p)"]
    frequency, vectors = read_table(folder / "signal.dat", names, rows=50)
    lna = vectors["v(x1p,x1n)"] / vectors["v(inp,inn)"]
    stage = vectors["v(xdut.x2p,xdut.x2n)"] / vectors["v(x1p,x1n)"]
    open_loop = vectors["v(xdut.x2p,xdut.x2n)"] / vectors["v(xdut.xgain.ga,xdut.xgain.gb)"]
    buffer = vectors["v(outp)"] / vectors["v(xdut.x2p)"]
    p["lna_gain_measured"] = abs(at(frequency, lna, LOW_FREQUENCY))
    p["lna_corner_hz"] = corner_of(frequency, lna)
    p["gain_stage_measured"] = abs(at(frequency, stage, LOW_FREQUENCY))
    p["gain_closed_loop_corner_hz"] = corner_of(frequency, stage)
    p["gain_open_loop_dc"] = abs(open_loop[0])
    p["gain_open_loop_corner_hz"] = corner_of(frequency, open_loop, frequency[0])
    p["buffer_gain"] = abs(at(frequency, buffer, LOW_FREQUENCY))
    p["buffer_corner_hz"] = corner_of(frequency, buffer)
    p["forward_gain_measured"] = abs(at(frequency, vectors["v(outp,outn)"], 100e3))

    # Find the pair's gm from the short-circuit current
    _, short = read_table(folder / "short.dat", ["i(vshort)", "v(inp,inn)", "v(xdut.xlna.s1,xdut.xlna.s2)"])
    current = abs(short["i(vshort)"][0])
    gate_source = abs(short["v(inp,inn)"][0] - short["v(xdut.xlna.s1,xdut.xlna.s2)"][0]) / 2
    p["lna_gm"] = current / gate_source
    p["lna_transconductance_measured"] = 2 * current / abs(short["v(inp,inn)"][0])
    p["lna_source_resistance_half_measured"] = abs(short["v(xdut.xlna.s1,xdut.xlna.s2)"][0]) / 2 / current

    # Take R_L and the gain stage's input off the impedance at the LNA outputs
    _, impedance = read_table(folder / "impedance.dat", ["v(x1p,x1n)"])
    side = abs(impedance["v(x1p,x1n)"][0]) / 2
    next_stage = afe_model.gain_stage_input_resistance(passive["r_input"], passive["r_feedback"], p["gain_open_loop_dc"])
    conductance = 1 / side - 1 / passive["r_load"] - 1 / next_stage
    if conductance <= 0:
        raise BenchError(f"LNA output impedance {side:.4g} ohm exceeds R_L with the gain stage's input")
    p["lna_output_impedance_measured"] = side
    p["lna_output_resistance"] = 1 / conductance

    # Read Ac and the capacitance on vc
    frequency, servo = read_table(folder / "servo.dat", ["v(outp,outn)", "i(vvc)"], rows=10)
    p["servo_gain"] = at(frequency, servo["v(outp,outn)"], 1e3).real
    p["servo_capacitance"] = (-at(frequency, servo["i(vvc)"], 100e3)).imag / (2 * np.pi * 100e3)
    if p["servo_capacitance"] <= 0:
        raise BenchError(f"capacitance on vc reads {p['servo_capacitance']:.3g} F")

    # Refer each group's noise to the input through the same gain as the total
    names, data = read_raw(folder / "noise_output.raw")
    if "inoise_spectrum" not in names or "onoise_spectrum" not in names:
        raise BenchError("noise_output.raw: no input or output spectrum")
    noise_frequency = data[:, names.index("frequency")]
    if not np.allclose(noise_frequency, NOISE_FREQUENCIES, rtol=1e-5):
        raise BenchError(f"noise_output.raw: frequencies {noise_frequency}, expected {NOISE_FREQUENCIES}")
    referral = data[:, names.index("inoise_spectrum")] / data[:, names.index("onoise_spectrum")]
    devices = device_noise(names, data)
    total = np.sqrt(sum(density ** 2 for density in devices.values()))
    if not np.allclose(total, data[:, names.index("onoise_spectrum")], rtol=1e-3):
        raise BenchError("noise_output.raw: device densities do not add up to the output spectrum")
    groups = noise_groups(devices, lna_roles(cells))
    p["noise"] = {}
    for group, density in sorted(groups.items()):
        p["noise"][group] = afe_model.fit_noise(noise_frequency, density * referral)

    # Keep how far the fitted sources stray from the simulated total
    measured = data[:, names.index("inoise_spectrum")]
    fitted = afe_model.rss(*(afe_model.source_density(noise_frequency, source) for source in p["noise"].values()))
    p["noise_input_measured"] = {"frequency_hz": noise_frequency.tolist(), "density": measured.tolist()}
    p["noise_fit_error_db"] = float(np.max(np.abs(20 * np.log10(fitted / measured))))
    return p


def servo(folder, header, netlist, output_common, supply):
    log = run(folder, "servo", servo_deck(header, netlist, output_common, supply))
    currents = read_values(log, [f"servo_current_{mode}" for mode in afe_model.MODES])
    p = {"servo_gm": {}, "servo_output_conductance": {}, "servo_offset": {}}
    for mode in afe_model.MODES:
        _, gm = read_table(folder / f"servo_gm_{mode}.dat", ["i(vvc)"])
        _, output = read_table(folder / f"servo_output_{mode}.dat", ["i(vvc)"])
        signed = gm["i(vvc)"][0].real
        conductance = -output["i(vvc)"][0].real
        if signed == 0 or conductance <= 0:
            raise BenchError(f"servo OTA in {mode} mode: Gm {signed:.3g} S, output conductance {conductance:.3g} S")
        p["servo_gm"][mode] = abs(signed)
        p["servo_output_conductance"][mode] = conductance
        p["servo_offset"][mode] = -currents[f"servo_current_{mode}"] / signed
    frequency, noise = read_table(folder / "servo_noise.dat", ["onoise_spectrum"], rows=len(SERVO_NOISE_FREQUENCIES))
    if not np.allclose(frequency, SERVO_NOISE_FREQUENCIES, rtol=1e-5):
        raise BenchError(f"servo_noise.dat: frequencies {frequency}, expected {SERVO_NOISE_FREQUENCIES}")
    p["servo_noise_current"] = afe_model.fit_noise(frequency, noise["onoise_spectrum"].real / SERVO_SENSE)
    return p


def chain(folder, header, netlist, circuit):
    log = run(folder, "chain", chain_deck(header, netlist, circuit))
    offset = read_values(log, ["chain_offset"])["chain_offset"]
    frequency, data = read_table(folder / "chain.dat", ["v(outp,outn)"], rows=50)
    magnitude = 20 * np.log10(np.abs(data["v(outp,outn)"]))
    gain = float(20 * np.log10(abs(at(frequency, data["v(outp,outn)"], 100e3))))
    return {"gain_db": gain, "f3db_hz": crossing(frequency, magnitude, gain - 3, rising=False),
            "fhp_hz": crossing(frequency, magnitude, gain - 3, rising=True), "offset_v": offset}


# Figures

def figures(p, transistors):
    tone = 100e3
    model = {
        "model_lna_gain_db": 20 * np.log10(abs(afe_model.lna_gain(p, tone))),
        "model_gain_stage_db": 20 * np.log10(abs(afe_model.gain_stage_gain(p, tone))),
        "model_buffer_db": 20 * np.log10(abs(afe_model.buffer_gain(p, tone))),
        "model_gain_db": afe_model.gain_db(p, tone),
        "model_f3db_mhz": afe_model.upper_corner(p) / 1e6,
    }
    for mode in afe_model.MODES:
        model[f"model_fhp_{mode}_hz"] = afe_model.mode_corner(p, mode)
    model["model_vn_nv"] = float(afe_model.input_noise(p, tone)) * 1e9
    model["model_noise_fit_error_db"] = p["noise_fit_error_db"]
    model["model_offset_mv"] = float(afe_model.output_offset(p, p["imbalance"] * p["bridge_voltage"])) * 1e3
    model["gain_db_transistors"] = transistors["gain_db"]
    model["f3db_mhz_transistors"] = transistors["f3db_hz"] / 1e6
    model["fhp_hz_transistors"] = transistors["fhp_hz"]
    model["offset_mv_transistors"] = transistors["offset_v"] * 1e3
    model["gain_error_db"] = gain_error(model["model_gain_db"], transistors["gain_db"])
    model["snr_db"] = float(afe_model.snr_db(p))
    return model


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def main():
    started = time.monotonic()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as error:
        print(f"model: no corner given ({error})", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        cells = subcircuits(netlist.read_text())
        circuit, imbalance = chain_circuit()

        say(f"passives at {corner}")
        p = {"corner": corner, "temperature_c": temperature, "imbalance": imbalance,
             "bridge_resistance": BRIDGE_RESISTANCE, "servo_swing": SERVO_SWING}
        passive = passives(folder, header.resolve(), netlist.resolve(), cells)
        p.update({"lna_source_resistance_half": passive["r_source_half"], "lna_load_resistance": passive["r_load"],
                  "gain_input_resistance": passive["r_input"], "gain_feedback_resistance": passive["r_feedback"],
                  "gain_feedback_capacitance": passive["c_feedback"], "servo_capacitor": passive["c_servo"]})

        say("blocks with the servo open")
        p.update(blocks(folder, header.resolve(), netlist.resolve(), cells, passive, imbalance))
        say("servo OTA alone")
        p.update(servo(folder, header.resolve(), netlist.resolve(), p["output_common"], supply))
        say("whole chain")
        transistors = chain(folder, header.resolve(), netlist.resolve(), circuit)

        afe_model.required(p)
        (folder / "model_params.json").write_text(json.dumps(p, indent=2, sort_keys=True) + "\n")
        results = figures(p, transistors)
    except (BenchError, ValueError, KeyError, ZeroDivisionError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not np.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    say(f"{corner} took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
