"""Known-answer tests of the sequencer's clock-to-preset delay."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.8


def waves(delay=2.5e-9, edge=5, falls=(True,), clock_edges=7):
    """A 1 MHz clock with 0.5 ns edges from 0.5 us, and preset that falls `delay` after rising edge `edge`."""
    time = np.arange(0, 7.5e-6, 0.1e-9)
    clock = np.zeros_like(time)
    for k in range(clock_edges):
        start = 0.5e-6 + k * 1e-6
        clock += np.clip((time - start) / 0.5e-9, 0, 1) - np.clip((time - start - 500e-9) / 0.5e-9, 0, 1)
    clock *= SUPPLY
    preset = np.where(time > 0.2e-6, SUPPLY, 0.0)
    for k, fall in enumerate(falls):
        at = 0.5e-6 + (edge - 1 + k) * 1e-6 + delay
        step = np.clip((time - at) / 0.2e-9 + 0.5, 0, 1) * SUPPLY
        preset = preset - step if fall else preset + step
    return time, clock, preset


def write(path, time, *vectors):
    columns = []
    for vector in [np.full_like(time, SUPPLY), *vectors]:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))
    return path


def run(path, *args):
    return subprocess.run([sys.executable, str(ROOT / "tools/seq_delay.py"), str(path), *map(str, args)],
                          capture_output=True, text=True)


def delay_ns(output):
    lines = [line for line in output.splitlines() if line.startswith("preset_delay_ns = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_known_delay(tmp_path):
    for delay in (2.5e-9, 5e-9):
        done = run(write(tmp_path / "seq.dat", *waves(delay)), "--edge", 5)
        assert done.returncode == 0, done.stderr
        # the clock passes half the supply 0.25 ns into its edge
        assert abs(delay_ns(done.stdout) - (delay * 1e9 - 0.25)) < 0.02


def test_fall_at_another_edge_fails(tmp_path):
    done = run(write(tmp_path / "seq.dat", *waves(edge=4)), "--edge", 5)
    assert done.returncode != 0
    assert "outside clock edge 5" in done.stderr
    done = run(write(tmp_path / "seq.dat", *waves(edge=6)), "--edge", 5)
    assert done.returncode != 0


def test_rise_is_not_a_fall(tmp_path):
    time, clock, preset = waves()
    done = run(write(tmp_path / "seq.dat", time, clock, SUPPLY - preset), "--edge", 5)
    assert done.returncode != 0


def test_swapped_columns_fail(tmp_path):
    time, clock, preset = waves()
    done = run(write(tmp_path / "seq.dat", time, preset, clock), "--edge", 5)
    assert done.returncode != 0


def test_too_few_clock_edges_fail(tmp_path):
    done = run(write(tmp_path / "seq.dat", *waves(clock_edges=4)), "--edge", 5)
    assert done.returncode != 0
    assert "rose 4 times" in done.stderr


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(tmp_path / "missing.dat", "--edge", 5).returncode != 0
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 x\n" * 20)
    assert run(garbled, "--edge", 5).returncode != 0
    time, clock, preset = waves()
    short = write(tmp_path / "short.dat", time, clock)
    assert run(short, "--edge", 5).returncode != 0
