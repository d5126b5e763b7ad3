"""Known-answer tests of the bias-good delay figure of bench/bgood.spice."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench/bgood.spice"


def stand_in(bgood_wave):
    """bench/bgood.spice with afe_bias and the kit devices replaced by a source that draws bgood."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = []
    for line in DECK.read_text().splitlines():
        if re.match(r"(?i)^\s*(\.include|x)", line):
            continue
        lines.append(line)
    text = "\n".join(lines)
    source = f".param vdd=1.8\nvbgood bgood_src 0 pwl({bgood_wave})\nrbgood bgood_src bgood 100\n"
    return text.replace("\n.tran", f"\n{source}.tran", 1)


def run(tmp_path, bgood_wave):
    deck = tmp_path / "bgood.spice"
    deck.write_text(stand_in(bgood_wave))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def delay(output):
    match = re.search(r"(?m)^delay_us = (\S+)", output)
    assert match, f"delay_us not printed in {output!r}"
    return float(match[1])


def test_delay_of_a_known_rise(tmp_path):
    # en crosses half the rail at 1.001 us, bgood at 1.0 + 0.42 + 0.001 us
    done = run(tmp_path, "0 0 1.42u 0 1.422u 1.8")
    assert done.returncode == 0, done.stdout + done.stderr
    assert delay(done.stdout) == pytest.approx(0.42, abs=0.005)


def test_twice_the_delay_reads_twice(tmp_path):
    done = run(tmp_path, "0 0 1.84u 0 1.842u 1.8")
    assert delay(done.stdout) == pytest.approx(0.84, abs=0.005)


def test_bgood_that_never_rises_fails(tmp_path):
    done = run(tmp_path, "0 0 3u 0")
    assert done.returncode != 0
    assert "delay_us" not in done.stdout


def test_bgood_high_before_en_fails(tmp_path):
    done = run(tmp_path, "0 0 0.5u 0 0.502u 1.8")
    assert done.returncode != 0
    assert "delay_us" not in done.stdout
