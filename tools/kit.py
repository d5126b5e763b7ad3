"""SKY130 corner headers and ngspice runs for the project's own scripts."""

import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LIMITS = ROOT / "signoff/afe.limits.toml"
CROSSINGS_FILE = ROOT / "signoff/crossings/corners.toml"


def locked_corners(path=LIMITS):
    """Corners of the locked limits file, by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for entry in table.get("corner", []):
        corners[entry["name"]] = dict(process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                                      res=entry.get("res", "nom"), cap=entry.get("cap", "nom"))
    if not corners:
        raise RuntimeError(f"no corners in {path}")
    return corners


def crossing_name(process, passives, vdd, temp):
    side = "cold" if temp < 27 else "hot"
    return f"{process}_{passives}_{vdd:.2f}".replace(".", "v") + f"_{side}"


def crossings(path=CROSSINGS_FILE):
    """Crossed corners of process, passives, supply and temperature, by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    ranges = table["ranges"]
    found = {}
    for process, sides in table["passives"].items():
        for passives in sides:
            for vdd in ranges["vdd"]:
                for temp in ranges["temp"]:
                    name = crossing_name(process, passives, float(vdd), float(temp))
                    found[name] = dict(process=process, vdd=float(vdd), temp=float(temp), res=passives, cap=passives)
    return found


CORNERS = locked_corners()
CROSSINGS = crossings()


def lookup(name):
    """A locked corner or a crossing by name."""
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise KeyError(f"no corner or crossing named {name}")


SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
set numdgt=10
"""


def pdk_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.exists():
        raise RuntimeError(f"no SKY130 model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise RuntimeError(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, mismatch=False):
    """Model cards, temperature and vdd for one corner name or dict."""
    spec = lookup(corner) if isinstance(corner, str) else corner
    section = spec["process"] + ("_mm" if mismatch else "")
    text = "\n".join(_section(pdk_lib(), section))

    # Swap the passive corner, which the kit pairs with typical devices only
    if spec.get("res", "nom") != "nom":
        text = text.replace("res_nom", f"res_{spec['res']}").replace("cap_nom", f"cap_{spec['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{spec['res']}__cap_{spec['cap']}")
    # Standard cells need a charge tolerance below their fF node charge
    return f"{text}\n.option chgtol=1e-16\n.temp {spec['temp']}\n.param vdd={spec['vdd']}\n"


def run(deck, folder=None, timeout=1800):
    """Run one deck in batch mode and return its printed output; raise on any error."""
    folder = Path(folder or tempfile.mkdtemp(prefix="afe-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line) or "singular matrix" in line.lower()
           or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or done.returncode}")
    return log


def values(log):
    """Every 'name = number' line that a deck printed."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", log):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            pass
    return found
