"""Known-answer tests of the transient measurements."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

ENABLE = 1e-6
END = 3e-3


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))
    return path


def wake_wave(residual, tau=0.4e-3):
    """Output that is at final + residual 25 us after enable and decays with tau, or steps to final at 1.5 ms."""
    time = np.concatenate([np.linspace(0, 30e-6, 3001), np.linspace(30.1e-6, END, 3000)])
    final = 0.012
    start = ENABLE + 25e-6
    if tau is None:
        difference = np.where(time < start, 0.6, final + np.where(time < 1.5e-3, residual, 0.0))
    else:
        difference = np.where(time < start, 0.6, final + residual * np.exp(-np.clip(time - start, 0, None) / tau))
    common = 0.5
    return time, common + difference / 2, common - difference / 2


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools/measure.py"), *map(str, args)], capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed in {output!r}")


# Wake error

def test_wake_reads_a_50_mv_residual(tmp_path):
    time, outp, outn = wake_wave(0.050, tau=None)
    done = run("wake", write(tmp_path / "w.dat", time, outp, outn), "--enable", "1u")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "error_mv") == pytest.approx(50.0, abs=0.5)


def test_wake_reads_a_decaying_residual_at_its_start(tmp_path):
    time, outp, outn = wake_wave(0.050, tau=0.4e-3)
    done = run("wake", write(tmp_path / "w.dat", time, outp, outn), "--enable", "1u")
    # The tail still holds 50 mV exp(-2.87 / 0.4), 0.04 mV, which the final value absorbs
    assert figure(done.stdout, "error_mv") == pytest.approx(50.0, abs=0.5)


def test_wake_reads_a_negative_residual_and_swapped_outputs(tmp_path):
    time, outp, outn = wake_wave(-0.050)
    done = run("wake", write(tmp_path / "w.dat", time, outn, outp), "--enable", "1u")
    assert figure(done.stdout, "error_mv") == pytest.approx(50.0, abs=0.5)
    assert figure(done.stdout, "final_mv") < 0


def test_wake_settled_reads_under_1_mv(tmp_path):
    time, outp, outn = wake_wave(0.0)
    done = run("wake", write(tmp_path / "w.dat", time, outp, outn), "--enable", "1u")
    assert figure(done.stdout, "error_mv") < 1.0


def test_wake_ignores_the_first_25_us_but_not_a_late_step(tmp_path):
    time, outp, outn = wake_wave(0.0)
    late = (time > 2.0e-3) & (time < 2.2e-3)
    outp = outp + np.where(late, 0.015, 0)
    done = run("wake", write(tmp_path / "w.dat", time, outp, outn), "--enable", "1u")
    assert figure(done.stdout, "error_mv") == pytest.approx(15.0, abs=0.3)


def test_wake_fails_without_a_waveform(tmp_path):
    assert run("wake", tmp_path / "none.dat", "--enable", "1u").returncode != 0


def test_wake_fails_on_a_garbled_waveform(tmp_path):
    (tmp_path / "g.dat").write_text("0 0.5 0 0.5\n1e-6 oops 1e-6 0.5\n")
    assert run("wake", tmp_path / "g.dat", "--enable", "1u").returncode != 0


def test_wake_fails_on_a_short_run(tmp_path):
    time, outp, outn = wake_wave(0.0)
    keep = time < 50e-6
    done = run("wake", write(tmp_path / "w.dat", time[keep], outp[keep], outn[keep]), "--enable", "1u")
    assert done.returncode != 0


def test_wake_fails_on_nan(tmp_path):
    time, outp, outn = wake_wave(0.0)
    outp[100] = np.nan
    assert run("wake", write(tmp_path / "w.dat", time, outp, outn), "--enable", "1u").returncode != 0


def test_wake_fails_on_a_one_point_final_window(tmp_path):
    time, outp, outn = wake_wave(0.0)
    keep = (time < 2.8e-3) | (time == time[-1])
    done = run("wake", write(tmp_path / "w.dat", time[keep], outp[keep], outn[keep]), "--enable", "1u")
    assert done.returncode != 0
    assert "error_mv" not in done.stdout
    assert "fewer than two points" in done.stderr


def test_wake_fails_on_a_figure_that_is_not_finite(tmp_path):
    time, outp, outn = wake_wave(0.0)
    done = run("wake", write(tmp_path / "w.dat", time, outp * 0 + 1.5e308, outn * 0 - 1.5e308), "--enable", "1u")
    assert done.returncode != 0
    assert "error_mv" not in done.stdout
    assert "not a finite number" in done.stderr


# Tone gain

def tone_wave(gain, drift=0.0, phase=0.7):
    time = np.linspace(0, 100e-6, 20001)
    source = 1e-3 * np.sin(2 * np.pi * 100e3 * time)
    output = gain * 1e-3 * np.sin(2 * np.pi * 100e3 * time + phase) + drift * time / 100e-6
    return time, 0.5 + output / 2, 0.5 - output / 2, 0.25 + source / 2, 0.25 - source / 2


def test_read_gain_of_50_is_34_db(tmp_path):
    done = run("read", write(tmp_path / "r.dat", *tone_wave(50.0, drift=0.02)))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "gain_db") == pytest.approx(20 * math.log10(50), abs=0.02)


def test_read_gain_halved_reads_6_db_less(tmp_path):
    done = run("read", write(tmp_path / "r.dat", *tone_wave(25.0)))
    assert figure(done.stdout, "gain_db") == pytest.approx(20 * math.log10(25), abs=0.02)


def test_read_inverted_output_reads_the_same_magnitude(tmp_path):
    time, outp, outn, inp, inn = tone_wave(50.0)
    done = run("read", write(tmp_path / "r.dat", time, outn, outp, inp, inn))
    assert figure(done.stdout, "gain_db") == pytest.approx(20 * math.log10(50), abs=0.02)


def test_read_fails_without_input_tone(tmp_path):
    time, outp, outn, inp, inn = tone_wave(50.0)
    done = run("read", write(tmp_path / "r.dat", time, outp, outn, inp * 0, inn * 0))
    assert done.returncode != 0


def test_read_fails_without_output_tone(tmp_path):
    time, outp, outn, inp, inn = tone_wave(50.0)
    done = run("read", write(tmp_path / "r.dat", time, outp * 0 + 0.5, outn * 0 + 0.5, inp, inn))
    assert done.returncode != 0
    assert "gain_db" not in done.stdout and "no tone at the outputs" in done.stderr


def test_read_fails_on_a_window_beyond_the_run(tmp_path):
    done = run("read", write(tmp_path / "r.dat", *tone_wave(50.0)), "--stop", "200u")
    assert done.returncode != 0


def test_read_fails_on_missing_columns(tmp_path):
    time, outp, outn, inp, inn = tone_wave(50.0)
    assert run("read", write(tmp_path / "r.dat", time, outp, outn)).returncode != 0


# Settling

REFERENCES = ["ib_brg", "ib_lna", "ib_gain", "ib_bufp", "ib_bufn", "ib_srv", "ib_inj"]


def rise(tau, final=10e-6, overshoot=0.0):
    """Zero until enable, then a first-order rise to final with tau, or an overshoot that decays with tau."""
    time = np.linspace(0, 20e-6, 20001)
    after = np.clip(time - ENABLE, 0, None)
    if overshoot:
        value = final * (1 + overshoot * np.exp(-after / tau))
    else:
        value = final * (1 - np.exp(-after / tau))
    return time, np.where(time < ENABLE, 0.0, value)


def settle(path, names, *extra):
    return run("settle", path, names, "--enable", "1u", "--band", "0.05", "--final", "1u", "--floor", "1u", *extra)


def test_settle_of_a_first_order_step(tmp_path):
    done = settle(write(tmp_path / "s.dat", *rise(1e-6)), "ib_lna")
    assert done.returncode == 0, done.stderr
    # 5 % is left after tau ln 20
    assert figure(done.stdout, "settle_us") == pytest.approx(1e-6 * math.log(20) * 1e6, abs=0.02)
    assert figure(done.stdout, "settle_ib_lna_us") == figure(done.stdout, "settle_us")
    assert figure(done.stdout, "final_ib_lna") == pytest.approx(10e-6, rel=1e-3)


def test_settle_of_a_step_twice_as_slow_reads_twice_as_long(tmp_path):
    done = settle(write(tmp_path / "s.dat", *rise(2e-6)), "ib_lna")
    assert figure(done.stdout, "settle_us") == pytest.approx(2e-6 * math.log(20) * 1e6, abs=0.02)


def test_settle_of_a_negative_current_reads_the_same(tmp_path):
    time, value = rise(1e-6)
    done = settle(write(tmp_path / "s.dat", time, -value), "ib_lna")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "settle_us") == pytest.approx(1e-6 * math.log(20) * 1e6, abs=0.02)
    assert figure(done.stdout, "final_ib_lna") < 0


def test_settle_counts_an_overshoot(tmp_path):
    done = settle(write(tmp_path / "s.dat", *rise(2e-6, overshoot=0.2)), "ib_lna")
    # 20 % falls to 5 % after 2 us ln 4
    assert figure(done.stdout, "settle_us") == pytest.approx(2e-6 * math.log(4) * 1e6, abs=0.02)


def test_settle_fails_when_never_settled(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    value = 10e-6 * np.sin(2 * np.pi * 1e6 * time) + 10e-6
    assert settle(write(tmp_path / "s.dat", time, value), "ib_lna").returncode != 0


def test_settle_fails_on_a_flat_start_that_never_leaves_its_band(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    done = settle(write(tmp_path / "s.dat", time, np.full_like(time, 10e-6)), "ib_lna")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
    assert "within its band at enable" in done.stderr


@pytest.mark.parametrize("level", [0.0, 20e-12])
def test_settle_fails_on_a_dead_start(tmp_path, level):
    time = np.linspace(0, 20e-6, 2001)
    done = settle(write(tmp_path / "s.dat", time, np.full_like(time, level)), "ib_lna")
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
    assert "never started" in done.stderr


def test_settle_fails_on_a_leakage_that_creeps_below_the_floor(tmp_path):
    time, value = rise(1e-6, final=50e-12)
    done = settle(write(tmp_path / "s.dat", time, value), "ib_lna")
    assert done.returncode != 0
    assert "never started" in done.stderr


def test_settle_picks_the_slowest_reference_in_either_order(tmp_path):
    time, fast = rise(0.5e-6)
    _, slow = rise(1.5e-6, final=2e-6)
    for names, vectors in (("ib_lna,ib_srv", (fast, slow)), ("ib_srv,ib_lna", (slow, fast))):
        done = settle(write(tmp_path / "s.dat", time, *vectors), names)
        assert done.returncode == 0, done.stderr
        assert figure(done.stdout, "settle_ib_lna_us") == pytest.approx(0.5 * math.log(20), abs=0.02)
        assert figure(done.stdout, "settle_ib_srv_us") == pytest.approx(1.5 * math.log(20), abs=0.02)
        assert figure(done.stdout, "settle_us") == pytest.approx(1.5 * math.log(20), abs=0.02)
        assert "slowest: ib_srv" in done.stdout


def test_settle_of_every_reference_fails_when_one_is_dead(tmp_path):
    time, _ = rise(1e-6)
    vectors = [rise(0.2e-6 * (k + 1))[1] for k in range(len(REFERENCES))]
    done = settle(write(tmp_path / "s.dat", time, *vectors), ",".join(REFERENCES))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "settle_us") == pytest.approx(1.4 * math.log(20), abs=0.02)
    assert "slowest: ib_inj" in done.stdout
    vectors[REFERENCES.index("ib_gain")] = np.zeros_like(time)
    done = settle(write(tmp_path / "s.dat", time, *vectors), ",".join(REFERENCES))
    assert done.returncode != 0
    assert "settle_us" not in done.stdout
    assert "ib_gain" in done.stderr and "settle_ib_gain_us" not in done.stdout


def test_settle_fails_without_a_waveform(tmp_path):
    assert settle(tmp_path / "none.dat", "ib_lna").returncode != 0


def test_settle_fails_on_a_garbled_waveform(tmp_path):
    (tmp_path / "g.dat").write_text("0 0 0 0\n1e-6 1e-6 oops 2e-6\n")
    assert settle(tmp_path / "g.dat", "ib_lna,ib_srv").returncode != 0


def test_settle_fails_on_fewer_vectors_than_names(tmp_path):
    assert settle(write(tmp_path / "s.dat", *rise(1e-6)), "ib_lna,ib_srv").returncode != 0


@pytest.mark.parametrize("names", ["ib_lna,", "ib_lna,ib_lna", "ib lna"])
def test_settle_fails_on_garbled_names(tmp_path, names):
    time, value = rise(1e-6)
    assert settle(write(tmp_path / "s.dat", time, value, value), names).returncode != 0


def test_settle_fails_without_a_floor_or_with_a_garbled_one(tmp_path):
    path = write(tmp_path / "s.dat", *rise(1e-6))
    assert run("settle", path, "ib_lna", "--enable", "1u").returncode != 0
    done = run("settle", path, "ib_lna", "--enable", "1u", "--floor", "one")
    assert done.returncode != 0 and "not a number" in done.stderr


def test_settle_fails_on_a_one_point_final_window(tmp_path):
    time, value = rise(1e-6)
    keep = (time < 15e-6) | (time == time[-1])
    assert settle(write(tmp_path / "s.dat", time[keep], value[keep]), "ib_lna").returncode != 0


def test_seconds_reads_spice_suffixes():
    assert measure.seconds("25u") == pytest.approx(25e-6)
    assert measure.seconds("3m") == pytest.approx(3e-3)
    assert measure.seconds("1meg") == pytest.approx(1e6)
    assert measure.seconds("2e-9") == pytest.approx(2e-9)


# Reference windows

def reference_wave(brg, srv):
    time = np.linspace(0, 20e-6, 201)
    rise = np.clip(time / 1e-6, 0, 1)
    return time, brg * rise, srv * rise


WINDOWS = ["--window", "vref_brg=0.45:0.55", "--window", "vref_srv=0.34:0.46"]


def test_windows_inside_pass_and_print(tmp_path):
    done = run("windows", write(tmp_path / "r.dat", *reference_wave(0.49, 0.40)), "vref_brg,vref_srv", *WINDOWS)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "vref_brg_v") == pytest.approx(0.49)
    assert figure(done.stdout, "vref_srv_v") == pytest.approx(0.40)


@pytest.mark.parametrize("brg, srv", [(0.39, 0.40), (0.60, 0.40), (0.49, 0.31), (0.49, 0.47)])
def test_windows_outside_either_end_fail(tmp_path, brg, srv):
    done = run("windows", write(tmp_path / "r.dat", *reference_wave(brg, srv)), "vref_brg,vref_srv", *WINDOWS)
    assert done.returncode != 0


def test_windows_swapped_names_fail(tmp_path):
    done = run("windows", write(tmp_path / "r.dat", *reference_wave(0.40, 0.49)), "vref_brg,vref_srv", *WINDOWS)
    assert done.returncode != 0


def test_windows_missing_vector_fails(tmp_path):
    done = run("windows", write(tmp_path / "r.dat", *reference_wave(0.49, 0.40)), "vref_brg,vref_srv,vcm1", *WINDOWS)
    assert done.returncode != 0


def test_windows_garbled_limit_fails(tmp_path):
    done = run("windows", write(tmp_path / "r.dat", *reference_wave(0.49, 0.40)), "vref_brg,vref_srv", "--window", "vref_brg=0.45-0.55")
    assert done.returncode != 0


def test_wake_plot_refuses_a_missing_or_garbled_waveform(tmp_path):
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1 0 0.2\nnot a number\n")
    for wave in (tmp_path / "none.dat", garbled):
        done = subprocess.run([sys.executable, str(ROOT / "tools/plot_wake.py"), str(wave), str(tmp_path / "out.png"),
                               "--title", "test"], capture_output=True, text=True)
        assert done.returncode != 0
        assert not (tmp_path / "out.png").exists()


def test_wake_plot_reads_the_residual(tmp_path):
    time = np.linspace(0, 3e-3, 6001)
    wave = write(tmp_path / "wake.dat", time, np.where(time < 1e-3, 0.55, 0.5), np.full_like(time, 0.5))
    done = subprocess.run([sys.executable, str(ROOT / "tools/plot_wake.py"), str(wave), str(tmp_path / "out.png"),
                           "--title", "test"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "error 50.000 mV" in done.stdout
    assert (tmp_path / "out.png").stat().st_size > 1000
