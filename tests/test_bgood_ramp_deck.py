"""Known-answer tests of the threshold figures of bench/bgood_ramp.spice."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench/bgood_ramp.spice"

# The bench's rail: 0 to 1.3 V in 0.1 ms, to 1.7 V in 4 ms, to 1.8 V in 25 us, 20 us there, and back the same way
def up_time(volts):
    if volts <= 1.3:
        return volts / 1.3 * 100e-6
    return 100e-6 + (volts - 1.3) / 0.4 * 4e-3


def down_time(volts):
    if volts >= 1.3:
        return 4.17e-3 + (1.7 - volts) / 0.4 * 4e-3
    return 8.17e-3 + (1.3 - volts) / 1.3 * 100e-6


def stand_in(bgood_wave):
    """bench/bgood_ramp.spice with the cells and kit devices replaced by a source that draws bgood."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = [line for line in DECK.read_text().splitlines() if not re.match(r"(?i)^\s*(\.include|x)", line)]
    text = "\n".join(lines)
    source = f"vbgood bgood_src 0 pwl({bgood_wave})\nrbgood bgood_src bgood 100\n" if bgood_wave else ""
    return text.replace("\n.option", f"\n{source}.option", 1)


def run(tmp_path, bgood_wave):
    print(f"running the ramp deck with bgood = pwl({bgood_wave})", flush=True)
    deck = tmp_path / "bgood_ramp.spice"
    deck.write_text(stand_in(bgood_wave))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def pulse(rise, fall):
    """bgood high from the rail's rise through `rise` volts to its fall through `fall` volts."""
    t_rise, t_fall = up_time(rise), down_time(fall)
    return f"0 0 {t_rise:.9g} 0 {t_rise + 1e-9:.9g} 1.8 {t_fall:.9g} 1.8 {t_fall + 1e-9:.9g} 0"


def figure(output, name):
    match = re.search(rf"(?m)^{name} = (\S+)", output)
    assert match, f"{name} not printed in {output!r}"
    return float(match[1])


def test_known_thresholds(tmp_path):
    done = run(tmp_path, pulse(1.55, 1.49))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "rise_v") == pytest.approx(1.55, abs=0.003)
    assert figure(done.stdout, "fall_v") == pytest.approx(1.49, abs=0.003)


def test_edges_are_not_swapped(tmp_path):
    # A fall above the rise is not physical, but each figure must still come from its own edge
    done = run(tmp_path, pulse(1.42, 1.69))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done.stdout, "rise_v") == pytest.approx(1.42, abs=0.003)
    assert figure(done.stdout, "fall_v") == pytest.approx(1.69, abs=0.003)


def test_bgood_that_never_rises_fails(tmp_path):
    done = run(tmp_path, "0 0 9m 0")
    assert done.returncode != 0
    assert "rise_v" not in done.stdout


def test_bgood_that_never_falls_fails(tmp_path):
    t_rise = up_time(1.5)
    done = run(tmp_path, f"0 0 {t_rise:.9g} 0 {t_rise + 1e-9:.9g} 1.8 9m 1.8")
    assert done.returncode != 0
    assert "fall_v" not in done.stdout


def test_an_early_pulse_fails(tmp_path):
    t_glitch = up_time(1.0)
    early = f"0 0 {t_glitch:.9g} 0 {t_glitch + 1e-9:.9g} 1.8 {t_glitch + 50e-9:.9g} 1.8 {t_glitch + 51e-9:.9g} 0 "
    done = run(tmp_path, early + pulse(1.55, 1.49).split(" ", 2)[2])
    assert done.returncode != 0
    assert "rise_v" not in done.stdout


def test_missing_bgood_fails(tmp_path):
    done = run(tmp_path, "")
    assert done.returncode != 0
    assert "rise_v" not in done.stdout
