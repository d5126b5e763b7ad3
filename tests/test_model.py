"""Known-answer tests of the chain model and its bench's readers."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
import afe_model  # noqa: E402
import bench  # noqa: E402


def unity_chain(**changes):
    """Parameters of a chain with a flat gain of 1, no noise, and its servo corner far below the band."""
    p = {
        "temperature_c": 27.0, "bridge_resistance": 0.0,
        "lna_gm": 1e9, "lna_source_resistance_half": 1e3, "lna_load_resistance": 1e3,
        "lna_output_resistance": 1e15, "lna_corner_hz": 1e15,
        "gain_input_resistance": 1e15, "gain_feedback_resistance": 1e15, "gain_feedback_capacitance": 0.0,
        "gain_open_loop_dc": 1e15, "gain_open_loop_corner_hz": 1e15,
        "buffer_gain": 1.0, "buffer_corner_hz": 1e15,
        "servo_gain": -1.0, "servo_capacitance": 1e-11,
        "servo_gm": {"fast": 1e-15, "mid": 1e-15, "slow": 1e-15},
        "servo_output_conductance": {"fast": 1e-18, "mid": 1e-18, "slow": 1e-18},
        "servo_offset": {"fast": 0.0, "mid": 0.0, "slow": 0.0},
        "servo_swing": 0.3, "servo_noise_current": {"white": 0.0, "corner_hz": 0.0},
        "noise": {"pair": {"white": 0.0, "corner_hz": 0.0}},
    }
    p.update(changes)
    return afe_model.required(p)


# Single poles and passive networks

def test_single_pole_is_3_db_down_and_lags_45_degrees_at_its_corner():
    response = afe_model.single_pole(2e6, 2e6)
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(response)) == pytest.approx(-45.0, abs=1e-9)
    assert abs(afe_model.single_pole(1e6, 2e6)) == pytest.approx(1 / math.sqrt(1.25), rel=1e-9)


def test_high_pass_is_3_db_down_and_leads_45_degrees_at_its_corner():
    response = afe_model.high_pass(500.0, 500.0)
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(response)) == pytest.approx(45.0, abs=1e-9)
    assert abs(afe_model.high_pass(50e3, 500.0)) == pytest.approx(1.0, abs=1e-4)


def test_divider_takes_the_bottom_share():
    assert afe_model.divider(3e3, 1e3) == pytest.approx(0.25)
    assert afe_model.divider(1e3, 3e3) == pytest.approx(0.75)


def test_parallel_resistors():
    assert afe_model.parallel(2e3, 2e3) == pytest.approx(1e3)
    assert afe_model.parallel(1e3, 2e3, 2e3) == pytest.approx(500.0)


def test_rss_of_uncorrelated_sources():
    assert afe_model.rss(3e-9, 4e-9) == pytest.approx(5e-9)
    assert np.allclose(afe_model.rss(np.array([3.0, 5.0]), np.array([4.0, 12.0])), [5.0, 13.0])


def test_bridge_thermal_noise():
    # 4kTR of 240 ohm at 300.15 K
    assert afe_model.thermal_noise(240.0, 27.0) == pytest.approx(1.99456e-9, rel=1e-4)
    assert afe_model.thermal_noise(960.0, 27.0) == pytest.approx(2 * 1.99456e-9, rel=1e-4)


# Signal chain

def test_lna_gain_is_load_over_degeneration_and_one_over_gm():
    p = unity_chain(lna_gm=1 / 175.0, lna_source_resistance_half=25.0, lna_load_resistance=2e3,
                    gain_input_resistance=1e15, gain_feedback_resistance=1e15)
    assert afe_model.lna_transconductance(1 / 175.0, 25.0) == pytest.approx(5e-3)
    assert abs(afe_model.lna_gain(p, 1e3)) == pytest.approx(10.0, rel=1e-6)

    # Output resistance and the gain stage's input load the same node
    p.update(lna_output_resistance=8e3, gain_input_resistance=8e3, gain_feedback_resistance=8e3, gain_open_loop_dc=1e12)
    assert abs(afe_model.lna_gain(p, 1e3)) == pytest.approx(5e-3 / (1 / 2e3 + 1 / 8e3 + 1 / 8e3), rel=1e-6)


def test_gain_stage_loses_one_percent_to_a_loop_gain_of_99():
    # beta = 20k / 120k, so A_ol = 594 gives T = 99 and 5 T / (1 + T) = 4.95
    p = unity_chain(gain_input_resistance=20e3, gain_feedback_resistance=100e3, gain_open_loop_dc=594.0)
    assert abs(afe_model.gain_stage_gain(p, 1.0)) == pytest.approx(4.95, rel=1e-6)
    assert np.real(afe_model.gain_stage_gain(p, 1.0)) > 0


def test_gain_stage_feedback_capacitor_sets_a_pole():
    # R_F C_F = 100k x 1.59155p puts the pole at 1 MHz
    p = unity_chain(gain_input_resistance=20e3, gain_feedback_resistance=100e3,
                    gain_feedback_capacitance=1 / (2 * math.pi * 100e3 * 1e6))
    assert abs(afe_model.gain_stage_gain(p, 1e6)) == pytest.approx(5 / math.sqrt(2), rel=1e-6)


def test_upper_corner_of_one_and_two_equal_poles():
    # The corner is read against the gain at 100 kHz, which a 10 MHz pole lowers by a ratio r = 0.01
    ratio = 100e3 / 10e6
    one = unity_chain(lna_corner_hz=10e6)
    assert afe_model.upper_corner(one) == pytest.approx(10e6 * math.sqrt(1 + 2 * ratio ** 2), rel=1e-6)
    two = unity_chain(lna_corner_hz=10e6, buffer_corner_hz=10e6)
    expected = 10e6 * math.sqrt(math.sqrt(2) * (1 + ratio ** 2) - 1)
    assert afe_model.upper_corner(two) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(6.436e6, rel=1e-3)


def test_highpass_corner_formula_ignores_the_sign_of_ac():
    # 1.5 x 20 nS / (2 pi 10 pF) = 477.46 Hz
    assert afe_model.highpass_corner(-1.5, 20e-9, 10e-12) == pytest.approx(477.4648, rel=1e-6)
    assert afe_model.highpass_corner(1.5, 20e-9, 10e-12) == pytest.approx(477.4648, rel=1e-6)
    assert afe_model.highpass_corner(-1.5, 20e-9, 5e-12) == pytest.approx(2 * 477.4648, rel=1e-6)


def test_transfer_is_3_db_down_at_each_mode_corner():
    p = unity_chain(servo_gain=-1.5, servo_gm={"fast": 10e-6, "mid": 2e-6, "slow": 20e-9})
    for mode in afe_model.MODES:
        corner = afe_model.mode_corner(p, mode)
        assert abs(afe_model.transfer(p, corner, mode)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert afe_model.mode_corner(p, "slow") == pytest.approx(477.4648, rel=1e-6)
    with pytest.raises(afe_model.ModelError):
        afe_model.mode_corner(p, "preset")


def test_missing_parameter_is_refused():
    p = unity_chain()
    del p["lna_gm"]
    with pytest.raises(afe_model.ModelError, match="lna_gm"):
        afe_model.required(p)


# Noise

def test_snr_of_a_known_flat_noise():
    # 10 nV/rtHz over 1 kHz to 1 MHz is 9.995 uV rms against 0.7071 mV rms
    p = unity_chain(noise={"flat": {"white": 10e-9, "corner_hz": 0.0}})
    expected = 20 * math.log10(1e-3 / math.sqrt(2) / (10e-9 * math.sqrt(999e3)))
    assert afe_model.snr_db(p) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(36.99, abs=0.01)

    # Twice the noise costs 6 dB, twice the tone gains 6 dB
    p["noise"]["flat"]["white"] = 20e-9
    assert afe_model.snr_db(p) == pytest.approx(expected - 6.02, abs=0.01)
    assert afe_model.snr_db(p, amplitude=2e-3) == pytest.approx(expected, abs=0.01)


def test_snr_counts_the_bridge_resistance():
    # 240 ohm alone at 27 C over 1 kHz to 1 MHz
    p = unity_chain(bridge_resistance=240.0)
    expected = 20 * math.log10(1e-3 / math.sqrt(2) / (afe_model.thermal_noise(240.0, 27.0) * math.sqrt(999e3)))
    assert afe_model.snr_db(p) == pytest.approx(expected, abs=0.01)


def test_input_noise_adds_sources_in_power():
    p = unity_chain(noise={"first": {"white": 3e-9, "corner_hz": 0.0}, "second": {"white": 4e-9, "corner_hz": 1e3}})
    assert afe_model.input_noise(p, 100e3) == pytest.approx(math.sqrt(9 + 16 * 1.01) * 1e-9, rel=1e-9)
    assert afe_model.input_noise(p, 1e3) == pytest.approx(math.sqrt(9 + 32) * 1e-9, rel=1e-9)


def test_servo_noise_is_integrated_on_cs_and_divided_by_the_forward_gain():
    # 1.6 x 10 fA / (2 pi 1 kHz x 10 pF) / 50 = 5.093 nV/rtHz
    p = unity_chain(servo_gain=-1.6, servo_noise_current={"white": 1e-14, "corner_hz": 0.0}, buffer_gain=50.0)
    assert afe_model.servo_noise(p, 1e3) == pytest.approx(5.093e-9, rel=1e-3)
    assert afe_model.servo_noise(p, 2e3) == pytest.approx(5.093e-9 / 2, rel=1e-3)


def test_noise_fit_recovers_white_and_corner():
    frequency = np.logspace(2, 6, 9)
    source = afe_model.fit_noise(frequency, afe_model.flicker_and_white(frequency, 4e-9, 10e3))
    assert source["white"] == pytest.approx(4e-9, rel=1e-6)
    assert source["corner_hz"] == pytest.approx(10e3, rel=1e-6)
    flat = afe_model.fit_noise(frequency, np.full(9, 2e-9))
    assert flat["white"] == pytest.approx(2e-9, rel=1e-6)
    assert flat["corner_hz"] < 1e-3


def test_noise_fit_refuses_a_garbled_spectrum():
    frequency = np.logspace(2, 6, 9)
    with pytest.raises(afe_model.ModelError):
        afe_model.fit_noise(frequency, np.full(9, np.nan))
    with pytest.raises(afe_model.ModelError):
        afe_model.fit_noise(frequency, np.full(8, 1e-9))


# Offset

def test_offset_tends_to_the_servo_offset_with_a_large_loop_gain():
    p = unity_chain(buffer_gain=50.0, servo_gm={"fast": 1e-6, "mid": 1e-6, "slow": 20e-9},
                    servo_output_conductance={"fast": 1e-9, "mid": 1e-9, "slow": 1e-15},
                    servo_offset={"fast": 0.0, "mid": 0.0, "slow": 2e-3})
    assert afe_model.output_offset(p, 5e-3) == pytest.approx(2e-3, rel=1e-4)


def test_offset_with_a_loop_gain_of_9():
    # (50 x 5 mV + 9 x 2 mV) / 10 = 26.8 mV
    p = unity_chain(buffer_gain=50.0, servo_gain=-1.5, servo_gm={"fast": 1e-6, "mid": 1e-6, "slow": 6e-9},
                    servo_output_conductance={"fast": 1e-9, "mid": 1e-9, "slow": 1e-9},
                    servo_offset={"fast": 0.0, "mid": 0.0, "slow": 2e-3})
    assert afe_model.servo_loop_gain(p) == pytest.approx(9.0)
    assert afe_model.output_offset(p, 5e-3) == pytest.approx(26.8e-3, rel=1e-6)
    assert afe_model.output_offset(p, -5e-3) == pytest.approx(-23.2e-3, rel=1e-6)


def test_offset_clips_at_the_end_of_the_servo_range():
    # vc can move 0.3 V, which cancels 1.5 x 0.3 / 50 = 9 mV at the input
    p = unity_chain(buffer_gain=50.0, servo_gain=-1.5, servo_gm={"fast": 1e-6, "mid": 1e-6, "slow": 20e-9},
                    servo_output_conductance={"fast": 1e-9, "mid": 1e-9, "slow": 1e-15})
    assert afe_model.imbalance_range(p) == pytest.approx(9e-3, rel=1e-6)
    offsets = afe_model.output_offset(p, np.array([5e-3, 12e-3, -12e-3]))
    assert offsets[0] == pytest.approx(0.0, abs=1e-5)
    assert offsets[1] == pytest.approx(50 * 12e-3 - 0.45, rel=1e-6)
    assert offsets[2] == pytest.approx(-(50 * 12e-3 - 0.45), rel=1e-6)


# Bench readers

def test_table_reads_an_rc_low_pass():
    frequency, vectors = bench.read_table(CASES / "model_table.dat", ["v(out)", "i(v1)", "v(in,out)"], rows=3)
    # 1 kohm and 1 nF: 1 / (1 + j 0.6283) at 100 kHz
    assert frequency[-1] == pytest.approx(100e3)
    assert vectors["v(out)"][-1] == pytest.approx(1 / (1 + 2j * math.pi * 100e3 * 1e3 * 1e-9), rel=1e-6)
    assert bench.at(frequency, vectors["v(out)"], 1e3) == pytest.approx(vectors["v(out)"][0])


def test_table_refuses_missing_garbled_and_renamed_results(tmp_path):
    names = ["v(out)", "i(v1)", "v(in,out)"]
    with pytest.raises(bench.BenchError, match="not written"):
        bench.read_table(tmp_path / "none.dat", names)
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_table_garbled.dat", names)
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_table(CASES / "model_table.dat", ["v(out)", "i(v1)", "v(in)"])
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / "model_table.dat", names, rows=50)
    nan = tmp_path / "nan.dat"
    nan.write_text((CASES / "model_table.dat").read_text().replace("7.16956800e-01", "nan"))
    with pytest.raises(bench.BenchError):
        bench.read_table(nan, names)


@pytest.fixture(scope="module")
def noise_raw(tmp_path_factory):
    """The noise plot of tests/cases/model_noise.spice, written by ngspice."""
    folder = tmp_path_factory.mktemp("noise")
    shutil.copy(CASES / "model_noise.spice", folder / "run.sp")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    return folder / "noise.raw"


def test_raw_noise_adds_up_by_device(noise_raw):
    names, data = bench.read_raw(noise_raw)
    devices = bench.device_noise(names, data)

    # Three 1 kohm resistors from the output to AC ground: each one's current noise into 333 ohm
    unit = math.sqrt(4 * 1.380649e-23 * 300.15 / 1e3) * 1e3 / 3
    assert devices[("xdut", "xgain")][0] == pytest.approx(unit, rel=1e-3)
    assert devices[("xdut", "xlna", "x2")][0] == pytest.approx(unit, rel=1e-3)
    assert devices[("xdut", "xlna", "x1")][0] == 0
    assert devices[("onoise_r9",)][0] == pytest.approx(unit, rel=1e-3)
    total = np.sqrt(sum(density ** 2 for density in devices.values()))
    assert total == pytest.approx(data[:, names.index("onoise_spectrum")], rel=1e-9)


def test_raw_refuses_missing_and_truncated_results(tmp_path, noise_raw):
    with pytest.raises(bench.BenchError, match="not written"):
        bench.read_raw(tmp_path / "none.raw")
    lines = noise_raw.read_text().splitlines()
    truncated = tmp_path / "truncated.raw"
    truncated.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_raw(truncated)
    garbled = tmp_path / "garbled.raw"
    text = noise_raw.read_text()
    first = text.split("Values:")[1].split()[2]
    garbled.write_text(text.replace(first, first[:3] + "o" + first[4:], 1))
    with pytest.raises(bench.BenchError):
        bench.read_raw(garbled)


def test_values_from_a_log():
    log = "Note: done\nvc_shift = 0.164739\nbalance_residual = 3.49007E-07\n"
    assert bench.read_values(log, ["vc_shift", "balance_residual"]) == {"vc_shift": 0.164739,
                                                                         "balance_residual": 3.49007e-07}
    with pytest.raises(bench.BenchError, match="printed 0 times"):
        bench.read_values(log, ["bridge_voltage"])
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_values("vc_shift = 0.1x\n", ["vc_shift"])
    with pytest.raises(bench.BenchError, match="printed 2 times"):
        bench.read_values(log + "vc_shift = 0.2\n", ["vc_shift"])


def test_crossings_take_the_first_rise_and_the_last_fall():
    # Rises near 1 kHz and 1 MHz, falls near 100 kHz and 10 MHz, on a grid of 0.1 decade
    frequency = np.logspace(0, 8, 81)
    magnitude = np.where(frequency < 10 ** 2.95, 0.0, 1.0)
    magnitude -= np.where((frequency > 10 ** 5.05) & (frequency < 10 ** 6.05), 0.9, 0.0)
    magnitude -= np.where(frequency > 10 ** 7.05, 1.0, 0.0)
    assert bench.crossing(frequency, magnitude, 0.5, rising=True) == pytest.approx(10 ** 2.95, rel=1e-6)
    assert bench.crossing(frequency, magnitude, 0.5, rising=False) == pytest.approx(10 ** 7.05, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.crossing(frequency, magnitude, 2.0, rising=True)


def test_gain_error_is_the_same_in_both_orders():
    assert bench.gain_error(34.0, 34.3) == pytest.approx(0.3)
    assert bench.gain_error(34.3, 34.0) == pytest.approx(0.3)


# Netlist

def test_lna_devices_fall_into_their_noise_groups():
    roles = bench.lna_roles(bench.subcircuits((CASES / "model_lna.spice").read_text()))
    assert {name for name, role in roles.items() if role == "pair"} == {"x3", "x4"}
    assert {name for name, role in roles.items() if role == "loads"} == {"x2", "x7", "x8", "x9", "x10", "x11"}
    assert {name for name, role in roles.items() if role == "source_resistors"} == {"x5", "x6"}
    assert {name for name, role in roles.items() if role == "load_resistors"} == {"x12", "x13"}


def test_noise_groups_sum_power_and_keep_the_rest_apart():
    devices = {("xdut", "xlna", "x3"): 3.0, ("xdut", "xlna", "x4"): 4.0, ("xdut", "xlna", "x14"): 1.0,
               ("xdut", "xgain", "xm1"): 2.0, ("xdut", "xbufp", "xm1"): 1.0, ("xdut", "xbufn", "xm1"): 1.0,
               ("onoise_ren",): 6.0}
    groups = bench.noise_groups(devices, {"x3": "pair", "x4": "pair"})
    assert groups["pair"] == pytest.approx(5.0)
    assert groups["lna_bias"] == pytest.approx(1.0)
    assert groups["gain_stage"] == pytest.approx(2.0)
    assert groups["buffers"] == pytest.approx(math.sqrt(2))
    assert groups["other"] == pytest.approx(6.0)


def test_lna_without_load_resistors_is_refused():
    text = (CASES / "model_lna.spice").read_text().replace(" cms vss sky130_fd_pr__res", " cmx vss sky130_fd_pr__res")
    with pytest.raises(bench.BenchError, match="load_resistors"):
        bench.lna_roles(bench.subcircuits(text))


def test_passive_networks_read_back_by_simulation(tmp_path):
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = CASES / "model_passives.spice"
    values = bench.passives(tmp_path, header, netlist, bench.subcircuits(netlist.read_text()))
    assert values["r_source_half"] == pytest.approx(50.0, rel=1e-6)
    assert values["r_load"] == pytest.approx(2.7e3, rel=1e-6)
    assert values["r_input"] == pytest.approx(18e3, rel=1e-6)
    assert values["r_feedback"] == pytest.approx(100e3, rel=1e-6)
    assert values["c_feedback"] == pytest.approx(100e-15, rel=1e-6)
    assert values["c_servo"] == pytest.approx(10e-12, rel=1e-6)


def test_missing_network_node_is_refused():
    cells = bench.subcircuits((CASES / "model_passives.spice").read_text().replace(" cms", " cmx"))
    with pytest.raises(bench.BenchError, match="cms"):
        bench.passives_deck("header.spice", "netlist.spice", cells)


def run_bench(tmp_path, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, str(ROOT / "model/bench.py")], capture_output=True, text=True,
                          cwd=ROOT, env=env)


def test_bench_without_a_corner_fails(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode != 0
    assert "gain_error_db" not in done.stdout


def test_bench_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    done = run_bench(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                     SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8",
                     SIGNOFF_CORNER="tt")
    assert done.returncode == 1
    assert "cells.spice" in done.stderr
    assert done.stdout == ""


def test_bench_with_a_netlist_short_of_cells_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    done = run_bench(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                     SIGNOFF_NETLIST=str(CASES / "model_lna.spice"), SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8",
                     SIGNOFF_CORNER="tt")
    assert done.returncode == 1
    assert "afe_gain" in done.stderr
    assert done.stdout == ""
