"""Known-answer tests of the crossed-corner sweep."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402
import kit  # noqa: E402


def row(value, low="", high="", crossing="tt", state=None):
    found = dict(crossing=crossing, bench="ac", figure="gain_db", value=value, min=low, max=high)
    found["state"] = state or crossings.judge(value, float(low) if low != "" else None, float(high) if high != "" else None)
    return found


# Limit comparison

def test_min_only():
    assert crossings.judge(2.1, 2.0, None) == "met"
    assert crossings.judge(1.9, 2.0, None) == "missed"
    assert crossings.judge(1e9, 2.0, None) == "met"


def test_max_only():
    assert crossings.judge(999, None, 1000) == "met"
    assert crossings.judge(1001, None, 1000) == "missed"
    assert crossings.judge(-5, None, 1000) == "met"


def test_both_limits_and_their_edges():
    assert crossings.judge(34.0, 32.5, 35.5) == "met"
    assert crossings.judge(32.5, 32.5, 35.5) == "met"
    assert crossings.judge(35.5, 32.5, 35.5) == "met"
    assert crossings.judge(35.69, 32.5, 35.5) == "missed"
    assert crossings.judge(32.4, 32.5, 35.5) == "missed"


def test_margin_is_signed_distance_to_the_nearer_limit():
    assert crossings.margin(row("34.0", "32.5", "35.5")) == pytest.approx(1.5)
    assert crossings.margin(row("35.69", "32.5", "35.5")) == pytest.approx(-0.19)
    assert crossings.margin(row("33.0", "32.5", "35.5")) == pytest.approx(0.5)
    assert crossings.margin(row("7.6", "2", "")) == pytest.approx(5.6)


def test_worst_in_both_orders():
    high = row("35.4", "32.5", "35.5", crossing="fs_low_1v98_cold")
    low = row("33.0", "32.5", "35.5", crossing="fs_low_1v62_hot")
    assert crossings.worst([high, low])["crossing"] == "fs_low_1v98_cold"
    assert crossings.worst([low, high])["crossing"] == "fs_low_1v98_cold"
    beyond = row("32.3", "32.5", "35.5", crossing="sf_low_1v62_hot")
    assert crossings.worst([high, beyond])["crossing"] == "sf_low_1v62_hot"
    assert crossings.worst([beyond, high])["crossing"] == "sf_low_1v62_hot"


def test_a_failed_row_is_the_worst():
    met = row("34.0", "32.5", "35.5", crossing="tt")
    failed = row("", "32.5", "35.5", crossing="ss_cold")
    assert failed["state"] == "failed"
    assert crossings.worst([met, failed])["crossing"] == "ss_cold"
    assert crossings.worst([failed, met])["crossing"] == "ss_cold"


# Missing and garbled figures

@pytest.mark.parametrize("value", [None, "", "abc", "nan", float("nan"), float("inf")])
def test_garbled_or_missing_value_fails(value):
    assert crossings.judge(value, 32.5, 35.5) == "failed"


def test_a_missing_figure_gives_a_failed_row():
    limits = [crossings.Limit("ac", "gain_db", 32.5, 35.5), crossings.Limit("ac", "fhp_hz", None, 1000)]
    log = "gain_db = 34.1\nfhp_hz = garbled\n"
    rows = crossings.rows_for(dict(crossing="tt", bench="ac"), kit.values(log), limits)
    states = {found["figure"]: found["state"] for found in rows}
    assert states == {"gain_db": "met", "fhp_hz": "failed"}


def test_a_crashed_run_keeps_every_row_as_failed(tmp_path, monkeypatch):
    def crash(*args, **kwargs):
        raise RuntimeError("ngspice failed: Error on line 3")

    monkeypatch.setattr(kit, "run", crash)
    job = dict(crossing="ss_low_1v62_cold", bench="ac")
    figures, reason, _ = crossings.run_job(job, tmp_path)
    assert figures == {} and "Error on line 3" in reason
    limits = [crossings.Limit("ac", "gain_db", 32.5, 35.5), crossings.Limit("ac", "fhp_hz", None, 1000)]
    rows = crossings.rows_for(job, figures, limits)
    assert [found["state"] for found in rows] == ["failed", "failed"]
    assert all(found["value"] == "" for found in rows)


# Table file

def test_csv_round_trip(tmp_path):
    rows = [row("34.0512", "32.5", "35.5", crossing="tt"), row("", "32.5", "35.5", crossing="ss_cold"),
            row("1001", "", "1000", crossing="ff_high_1v98_hot")]
    path = tmp_path / "crossings.csv"
    crossings.write_csv(path, rows)
    assert crossings.read_csv(path) == rows
    assert path.read_text().splitlines()[0] == ",".join(crossings.COLUMNS)


def test_csv_with_other_columns_is_refused(tmp_path):
    path = tmp_path / "other.csv"
    path.write_text("crossing,bench,value\ntt,ac,34\n")
    with pytest.raises(ValueError):
        crossings.read_csv(path)


# Corners and limits

def test_twenty_four_crossings_with_passives_against_the_devices():
    found = kit.crossings()
    assert len(found) == 24
    assert {spec["res"] for spec in found.values() if spec["process"] == "ss"} == {"low"}
    assert {spec["res"] for spec in found.values() if spec["process"] == "ff"} == {"high"}
    assert {spec["res"] for spec in found.values() if spec["process"] == "sf"} == {"low", "high"}
    assert found["fs_low_1v62_hot"] == dict(process="fs", vdd=1.62, temp=85.0, res="low", cap="low")


def test_locked_corners_come_from_the_limits_file():
    assert kit.CORNERS["ss_cold"] == dict(process="ss", vdd=1.62, temp=-40.0, res="high", cap="high")
    assert set(kit.CORNERS) == {"tt", "ss_cold", "ff_hot"}
    assert kit.lookup("ff_high_1v98_cold")["vdd"] == 1.98
    with pytest.raises(KeyError):
        kit.lookup("nokit_cold")


def test_header_of_a_crossing_swaps_the_passives():
    text = kit.header("sf_high_1v62_hot")
    assert "res_high__cap_high" in text and "res_typical__cap_typical" not in text
    assert ".temp 85.0" in text and ".param vdd=1.62" in text


def test_chain_limits_come_from_the_locked_file():
    limits, _ = crossings.load_limits()
    by_name = {(limit.bench, limit.figure): limit for limit in limits}
    gain = by_name[("ac", "gain_db")]
    assert (gain.low, gain.high) == (32.5, 35.5)
    bandwidth = by_name[("ac", "f3db_mhz")]
    assert bandwidth.applies(kit.lookup("ss_low_1v98_hot")) and not bandwidth.applies(kit.lookup("fs_low_1v98_hot"))
    assert by_name[("startup", "settle_us")].high == 5.0
    assert by_name[("wake", "error_mv")].high == 20
    assert (by_name[("startup", "vref_brg_v")].low, by_name[("startup", "vref_brg_v")].high) == (0.45, 0.55)


def test_a_block_limit_without_a_reason_is_refused(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[ranges]\nvdd = [1.62]\ntemp = [85]\n[passives]\nss = ["low"]\n'
                    '[[limit]]\nbench = "afe_lna_ac"\nfigure = "gain_loaded_db"\nmin = 18\n')
    with pytest.raises(RuntimeError, match="no reason"):
        crossings.load_limits(crossings_path=path)


def test_post_steps_split_on_and():
    text = "python3 a.py x && \\\npython3 b.py y --window a=1:2"
    assert crossings.post_commands(text) == ["python3 a.py x", "python3 b.py y --window a=1:2"]
    assert math.isclose(float(crossings.number_text(34.051234)), 34.0512)


def test_merge_replaces_only_the_runs_of_this_pass():
    earlier = [row("34.0", "32.5", "35.5", crossing="tt"), row("35.7", "32.5", "35.5", crossing="fs_low_1v98_cold")]
    earlier[1]["bench"] = "ac"
    wake = dict(crossing="fs_low_1v98_cold", bench="wake", figure="error_mv", value="1.2", min="", max="20", state="met")
    new = [row("34.9", "32.5", "35.5", crossing="fs_low_1v98_cold")]
    merged = crossings.merge(earlier + [wake], new)
    assert [(found["crossing"], found["bench"], found["value"]) for found in merged] == [
        ("fs_low_1v98_cold", "ac", "34.9"), ("fs_low_1v98_cold", "wake", "1.2"), ("tt", "ac", "34.0")]
