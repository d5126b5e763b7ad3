"""Known-answer tests of the supply-ramp and dip figures."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
END = 3e-3


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))
    return path


def run(path, *args):
    return subprocess.run([sys.executable, str(ROOT / "tools/powerup.py"), str(path), *map(str, args)],
                          capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


def grid():
    return np.unique(np.concatenate([np.linspace(0, 100e-6, 10001), np.linspace(100e-6, END, 3000)]))


def ramp_wave(ramp=10e-6, top=1.8, residual=0.03, ready_at=30e-6, dip=None):
    """Rail ramp (or a dip to 1.0 V from dip[0] for dip[1] s), an output that is residual off its final value
    until 40 us after the rail is up and then steps to it, and ready rising at ready_at."""
    time = grid()
    rail = np.clip(time / ramp, 0, 1) * top
    if dip:
        inside = (time >= dip[0]) & (time < dip[0] + dip[1])
        rail = np.where(inside, 1.0, rail)
    up = ramp * 1.62 / top if not dip else dip[0] + dip[1]
    final = 0.012
    difference = np.where(time < up + 40e-6, final + residual, final)
    ready = np.where(time >= ready_at, rail, 0.0)
    return time, 0.5 + difference / 2, 0.5 - difference / 2, rail, ready


def test_ramp_reads_its_residual_and_rail_time(tmp_path):
    done = run(write(tmp_path / "r.dat", *ramp_wave()))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "rail_up_us") == pytest.approx(9.0, abs=0.01)
    assert figure(done.stdout, "error_mv") == pytest.approx(30.0, abs=0.3)
    assert figure(done.stdout, "ready_us") == pytest.approx(30.0, abs=0.02)
    assert figure(done.stdout, "ready_early_us") == 0


def test_error_counts_from_25_us_after_the_rail(tmp_path):
    # The residual ends 40 us after the rail is up; counting from 45 us after it reads none
    done = run(write(tmp_path / "r.dat", *ramp_wave()), "--after", "45u")
    assert figure(done.stdout, "error_mv") < 0.1


def test_slower_ramp_moves_the_rail_time(tmp_path):
    done = run(write(tmp_path / "r.dat", *ramp_wave(ramp=20e-6, ready_at=50e-6)))
    assert figure(done.stdout, "rail_up_us") == pytest.approx(18.0, abs=0.01)


def test_ready_high_on_a_low_rail_is_timed(tmp_path):
    time, outp, outn, rail, ready = ramp_wave()
    # ready high for 2 us while the rail passes 1.0 to 1.36 V, then low again until 30 us
    early = (time >= 5.5e-6) & (time < 7.5e-6)
    ready = np.where(early, rail, ready)
    done = run(write(tmp_path / "r.dat", time, outp, outn, rail, ready))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "ready_early_us") == pytest.approx(2.0, abs=0.03)


def test_ready_above_the_window_is_not_counted(tmp_path):
    time, outp, outn, rail, ready = ramp_wave()
    # ready high from 8.5 us, where the rail is 1.53 V, is a legal early rise
    done = run(write(tmp_path / "r.dat", time, outp, outn, rail, np.where(time >= 8.5e-6, rail, 0.0)))
    assert figure(done.stdout, "ready_early_us") == 0


def test_dip_counts_from_the_last_rise_of_the_rail(tmp_path):
    wave = ramp_wave(dip=(30e-6, 5e-6), ready_at=57e-6)
    done = run(write(tmp_path / "r.dat", *wave))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "rail_up_us") == pytest.approx(35.0, abs=0.02)
    assert figure(done.stdout, "error_mv") == pytest.approx(30.0, abs=0.3)


def test_ready_that_never_falls_through_a_dip_fails(tmp_path):
    time, outp, outn, rail, _ = ramp_wave(dip=(30e-6, 5e-6))
    # ready held high through the dip: no sequence ran after the rail came back
    ready = np.where(time >= 20e-6, np.maximum(rail, 0.0), 0.0)
    ready = np.where((time >= 30e-6) & (time < 35e-6), 0.9 * rail, ready)
    assert run(write(tmp_path / "r.dat", time, outp, outn, rail, ready)).returncode != 0


def test_ready_low_at_the_end_fails(tmp_path):
    time, outp, outn, rail, _ = ramp_wave()
    assert run(write(tmp_path / "r.dat", time, outp, outn, rail, np.zeros_like(time))).returncode != 0


def test_locked_output_reads_its_error(tmp_path):
    # The output holds its preset value for good, about 288 mV off the final value
    time, outp, outn, rail, ready = ramp_wave(residual=0.0)
    outp = outp + np.where(time > END - 0.2e-3, 0.0, 0.144)
    outn = outn - np.where(time > END - 0.2e-3, 0.0, 0.144)
    done = run(write(tmp_path / "r.dat", time, outp, outn, rail, ready))
    assert figure(done.stdout, "error_mv") == pytest.approx(288.0, abs=1)


def test_rail_that_never_ramps_fails(tmp_path):
    time, outp, outn, rail, ready = ramp_wave()
    assert run(write(tmp_path / "r.dat", time, outp, outn, np.full_like(time, 1.8), ready)).returncode != 0


def test_missing_and_garbled_waveforms_fail(tmp_path):
    assert run(tmp_path / "none.dat").returncode != 0
    (tmp_path / "g.dat").write_text("0 0.5 0 0.5 0 0 0 0\n1e-6 x 1e-6 0.5 1e-6 0.1 1e-6 0\n")
    assert run(tmp_path / "g.dat").returncode != 0
    time, outp, outn, rail, _ = ramp_wave()
    assert run(write(tmp_path / "three.dat", time, outp, outn, rail)).returncode != 0


def test_rail_that_ends_exactly_at_the_level_reaches_it_at_the_ramp_end(tmp_path):
    # At the low supply corner the ramp's end is 1.62 V itself
    done = run(write(tmp_path / "r.dat", *ramp_wave(top=1.62)))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "rail_up_us") == pytest.approx(10.0, abs=0.01)


def shallow_dip(drop=None, residual=0.004):
    """Rail at 1.8 V with a dip to 1.55 V from 40 to 46 us, ready high from 20 us, and an output that is
    residual off its final value during the dip."""
    time = grid()
    rail = np.where((time >= 40e-6) & (time < 46e-6), 1.55, 1.8)
    final = 0.012
    difference = np.where((time >= 40e-6) & (time < 50e-6), final + residual, final)
    ready = np.where(time >= 20e-6, rail, 0.0)
    if drop:
        ready = np.where((time >= drop[0]) & (time < drop[0] + drop[1]), 0.0, ready)
    return time, 0.5 + difference / 2, 0.5 - difference / 2, rail, ready


def test_shallow_dip_reads_its_error_and_no_drop(tmp_path):
    print("powerup: a dip that does not clear reads its error and no drop of ready")
    done = run(write(tmp_path / "d.dat", *shallow_dip()), "--hold")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "error_mv") == pytest.approx(4.0, abs=0.1)
    assert figure(done.stdout, "ready_low_us") == 0
    assert figure(done.stdout, "rail_min_v") == pytest.approx(1.55, abs=1e-4)


def test_shallow_dip_error_of_the_other_sign(tmp_path):
    done = run(write(tmp_path / "d.dat", *shallow_dip(residual=-0.009)), "--hold")
    assert figure(done.stdout, "error_mv") == pytest.approx(9.0, abs=0.1)


def test_shallow_dip_times_a_drop_of_ready(tmp_path):
    print("powerup: ready that falls in the dip is timed")
    done = run(write(tmp_path / "d.dat", *shallow_dip(drop=(41e-6, 3e-6))), "--hold")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "ready_low_us") == pytest.approx(3.0, abs=0.03)


def test_shallow_dip_error_counts_from_after_enable(tmp_path):
    # An error before 26 us (en at 1 us, 25 us after) is not counted, one at 30 us is
    time, outp, outn, rail, ready = shallow_dip(residual=0.0)
    early = (time >= 10e-6) & (time < 20e-6)
    outp = np.where(early, outp + 0.05, outp)
    assert figure(run(write(tmp_path / "a.dat", time, outp, outn, rail, ready), "--hold").stdout, "error_mv") < 0.1
    late = (time >= 30e-6) & (time < 32e-6)
    outp = np.where(late, outp + 0.01, outp)
    assert figure(run(write(tmp_path / "b.dat", time, outp, outn, rail, ready), "--hold").stdout, "error_mv") == pytest.approx(10.0, abs=0.1)


def test_shallow_dip_with_ready_never_high_fails(tmp_path):
    time, outp, outn, rail, _ = shallow_dip()
    assert run(write(tmp_path / "d.dat", time, outp, outn, rail, np.zeros_like(time)), "--hold").returncode != 0
    assert run(tmp_path / "none.dat", "--hold").returncode != 0
