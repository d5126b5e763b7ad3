"""Known-answer tests of the loop-gain measurement."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def analytic_margin(gm=1e-3, r1=100e3, c1=1e-12, r2=10e3, c2=2e-12):
    frequency = np.logspace(3, 10, 400001)
    s = 2j * np.pi * frequency
    branch = r2 + 1 / (s * c2)
    impedance = 1 / (1 / r1 + s * c1 + 1 / branch)
    loop = gm * impedance * (1 / (s * c2)) / branch
    k = np.argmax(np.abs(loop) < 1)
    return 180 + np.degrees(np.angle(loop[k]))


def run(tmp_path, netlist, config="loop_known.toml"):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    return subprocess.run([sys.executable, str(ROOT / "tools/loops.py"), str(CASES / config), "--header", str(header),
                           "--netlist", str(netlist), "--dir", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        if number:
            values.setdefault(name, []).append(float(number))
    return values


def test_known_loop_at_a_gate_and_at_a_wire(tmp_path):
    done = run(tmp_path, CASES / "loop_known.spice")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    expected = analytic_margin()
    assert values["gate_phase_margin_deg"][0] == pytest.approx(expected, abs=0.3)
    assert values["wire_phase_margin_deg"][0] == pytest.approx(expected, abs=0.3)
    assert len(values["phase_margin_deg"]) == 2


def test_doubled_transconductance_moves_the_margin(tmp_path):
    netlist = tmp_path / "doubled.spice"
    netlist.write_text((CASES / "loop_known.spice").read_text().replace("fb vss 1m", "fb vss 2m"))
    done = run(tmp_path, netlist)
    values = figures(done.stdout)
    expected = analytic_margin(gm=2e-3)
    assert abs(expected - analytic_margin()) > 5
    assert values["gate_phase_margin_deg"][0] == pytest.approx(expected, abs=0.3)


def test_positive_feedback_reads_a_negative_margin(tmp_path):
    netlist = tmp_path / "positive.spice"
    netlist.write_text((CASES / "loop_known.spice").read_text().replace("fb vss 1m", "fb vss -1m"))
    done = run(tmp_path, netlist)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gate_phase_margin_deg"][0] < 0


def test_missing_device_fails(tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text((CASES / "loop_known.spice").read_text().replace("gamp", "gother"))
    done = run(tmp_path, netlist)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, tmp_path / "none.spice")
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout


def test_differential_break_sees_no_common_mode_path(tmp_path):
    done = run(tmp_path, CASES / "loop_pair.spice", "loop_pair.toml")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    # Antiphase injection cancels at the common-mode sense, so the margin is that of one half
    assert values["differential_phase_margin_deg"][0] == pytest.approx(analytic_margin(), abs=0.3)
    # A one-sided break also drives the common-mode path, so it must read a different loop
    assert abs(values["single_phase_margin_deg"][0] - analytic_margin()) > 2


def test_gate_probe_found_by_its_channel(tmp_path):
    done = run(tmp_path, CASES / "loop_gates.spice", "loop_gates.toml")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gate_phase_margin_deg"][0] == pytest.approx(analytic_margin(), abs=0.3)


def test_gate_probe_that_reaches_no_channel_fails(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text((CASES / "loop_gates.spice").read_text().replace("X7 out fb", "X7 out other"))
    done = run(tmp_path, netlist, "loop_gates.toml")
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout


def test_loop_parameters_override_the_defaults(tmp_path):
    done = run(tmp_path, CASES / "loop_params.spice", "loop_params.toml")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["base_phase_margin_deg"][0] == pytest.approx(analytic_margin(), abs=0.3)
    assert values["doubled_phase_margin_deg"][0] == pytest.approx(analytic_margin(gm=2e-3), abs=0.3)


def test_loop_parameter_without_a_default_fails(tmp_path):
    config = tmp_path / "undeclared.toml"
    config.write_text((CASES / "loop_params.toml").read_text().replace("[params]\ngain_scale = 1\n", ""))
    done = run(tmp_path, CASES / "loop_params.spice", config)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
