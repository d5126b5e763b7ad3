"""Known-answer tests of the rail-drift figures of bench/blocks/afe_analog_rail.spice."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench/blocks/afe_analog_rail.spice"


def stand_in(gain=0.1, swap=False, references=True):
    """The deck with afe_analog's blocks replaced by linear stand-ins.

    vref_srv is a quarter of the rail, the bridge top 0.3 of it and vc half of it through 50 kohm, and the
    output is gain times (vdd - vc). Over the 0.36 V sweep vc then moves 180 mV and vc - vref_srv 90 mV, so
    the output drifts by gain * 0.36 V with vc held and by gain * 0.27 V with vc - vref_srv held.
    """
    assert shutil.which("ngspice"), "ngspice is not installed"
    title, *body = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [title, ".param vdd=1.8"]
    for line in body:
        if re.match(r"(?i)^\s*x", line) or "afe_analog.spice" in line:
            continue
        lines.append(line)
    high, low = ("outn", "outp") if swap else ("outp", "outn")
    model = [
        "rvc1 vdd vc 100k", "rvc2 vc 0 100k",
        "ebrg brg 0 vdd 0 0.3",
        f"eout {high} 0 value={{0.5 + {gain}*(v(vdd)-v(vc))}}", f"vlow {low} 0 0.5",
        "cbgood2 bgood 0 1f", "rbgood bgood 0 1meg",
    ]
    if references:
        model.append("esrv vref_srv 0 vdd 0 0.25")
    text = "\n".join(lines)
    return text.replace("\n.control", "\n" + "\n".join(model) + "\n.control", 1)


def run(tmp_path, **options):
    deck = tmp_path / "rail.spice"
    deck.write_text(stand_in(**options))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)


def figure(output, name):
    match = re.search(rf"(?m)^{name} = (\S+)", output)
    assert match, f"{name} not printed in {output!r}"
    return float(match[1])


def test_known_shifts_and_drifts(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    print(done.stdout)
    assert figure(done.stdout, "servo_vc_shift_mv") == pytest.approx(180, abs=1)
    assert figure(done.stdout, "servo_vc_vref_shift_mv") == pytest.approx(90, abs=1)
    assert figure(done.stdout, "vref_srv_shift_mv") == pytest.approx(90, abs=1)
    assert figure(done.stdout, "brg_shift_mv") == pytest.approx(108, abs=1)
    assert figure(done.stdout, "drift_vc_held_mv") == pytest.approx(36, abs=0.5)
    assert figure(done.stdout, "drift_vc_vref_held_mv") == pytest.approx(27, abs=0.5)


def test_twice_the_gain_drifts_twice(tmp_path):
    done = run(tmp_path, gain=0.2)
    assert figure(done.stdout, "drift_vc_held_mv") == pytest.approx(72, abs=1)
    assert figure(done.stdout, "drift_vc_vref_held_mv") == pytest.approx(54, abs=1)


def test_swapped_outputs_drift_the_other_way(tmp_path):
    done = run(tmp_path, swap=True)
    assert figure(done.stdout, "drift_vc_held_mv") == pytest.approx(-36, abs=0.5)
    assert figure(done.stdout, "drift_vc_vref_held_mv") == pytest.approx(-27, abs=0.5)


def test_missing_output_fails_in_runblock(tmp_path):
    # Without the output's driver the sweeps meet a singular matrix, which tools/runblock.py refuses
    sys.path.insert(0, str(ROOT / "tools"))
    import kit

    text = stand_in().replace("\neout ", "\n* eout ")
    with pytest.raises(RuntimeError, match="singular matrix"):
        kit.run(text, tmp_path)


def test_garbled_sweep_fails_in_runblock(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import kit

    text = stand_in().replace("dc vsupply 1.62 1.98 0.36", "dc vsupply 1.62 x 0.36", 1)
    with pytest.raises(RuntimeError):
        kit.run(text, tmp_path)
