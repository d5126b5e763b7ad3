"""Model records"""

import csv
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import afe_model  # noqa: E402
import records  # noqa: E402

CASE = ROOT / "tests/cases/model_params_tt.json"


def corner_runs(tmp_path, skip=(), corners=records.CORNERS):
    """One run folder per corner, each with the tt parameters under that corner's name."""
    base = json.loads(CASE.read_text())
    for corner in corners:
        if corner in skip:
            continue
        (tmp_path / "runs" / corner).mkdir(parents=True)
        (tmp_path / "runs" / corner / "model_params.json").write_text(json.dumps(dict(base, corner=corner)))
    return tmp_path / "runs"


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def run(tmp_path, runs):
    return records.main([str(runs), "--out", str(tmp_path / "out"), "--picture", str(tmp_path / "r.png"),
                         "--source", "test"])


def test_tables_follow_the_model(tmp_path):
    assert run(tmp_path, corner_runs(tmp_path)) == 0
    p = json.loads(CASE.read_text())
    gain = read_table(tmp_path / "out/model_gain_phase.csv")
    slow = [row for row in gain if row["corner"] == "ss_cold" and row["mode"] == "slow"]
    frequency = np.array([float(row["frequency_hz"]) for row in slow])
    value = np.array([float(row["gain_db"]) for row in slow])
    assert np.interp(5.0, np.log10(frequency), value) == pytest.approx(afe_model.gain_db(p), abs=0.05)
    assert value[0] < value[40] - 20

    # Rise 20 dB for each decade of tone
    snr = [float(row["snr_db"]) for row in read_table(tmp_path / "out/model_snr.csv") if row["corner"] == "tt"]
    assert snr[10] - snr[0] == pytest.approx(20, abs=0.01)
    assert snr[30] - snr[20] == pytest.approx(20, abs=0.01)

    # Leave the offset near the servo's own at zero imbalance and clip with the imbalance's sign
    offset = read_table(tmp_path / "out/model_offset.csv")
    tt = [(float(row["imbalance_mv"]), float(row["output_offset_mv"])) for row in offset if row["corner"] == "tt"]
    assert tt[0][0] < 0 and tt[0][1] < -50
    assert tt[-1][0] > 0 and tt[-1][1] > 50
    assert abs(tt[30][1]) < 10
    assert (tmp_path / "r.png").is_file()


def test_missing_corner_writes_nothing(tmp_path):
    assert run(tmp_path, corner_runs(tmp_path, skip=("ff_hot",))) == 1
    assert not (tmp_path / "out").exists()


def test_garbled_parameters_fail(tmp_path):
    runs = corner_runs(tmp_path)
    (runs / "tt" / "model_params.json").write_text('{"corner": "tt", "lna_gm": ')
    with pytest.raises(records.RecordError):
        records.load_parameters(runs)


def test_incomplete_parameters_fail(tmp_path):
    runs = corner_runs(tmp_path)
    p = json.loads((runs / "ss_cold" / "model_params.json").read_text())
    del p["servo_capacitance"]
    (runs / "ss_cold" / "model_params.json").write_text(json.dumps(p))
    with pytest.raises(records.RecordError):
        records.load_parameters(runs)


def test_parameters_of_another_corner_fail(tmp_path):
    runs = corner_runs(tmp_path)
    shutil.copy(runs / "tt" / "model_params.json", runs / "ff_hot" / "model_params.json")
    with pytest.raises(records.RecordError):
        records.load_parameters(runs)
