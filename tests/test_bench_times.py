"""Tests of the bench time summary."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import bench_times  # noqa: E402

LOG = """Note: no compatibility mode selected!
ready_us = 19.509
Total analysis time (seconds) = {seconds}

Transient timepoints = {points}

Transient iterations = 31000
"""


def write_run(folder, bench, name, seconds, points):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(LOG.format(seconds=seconds, points=points))


def run_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools/bench_times.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_summary_of_known_runs(tmp_path):
    print("bench_times: two wake runs and one read run")
    write_run(tmp_path, "wake", "tt_servo_start_0", 412.5, 17010)
    write_run(tmp_path, "wake", "tt_servo_start_1", 298.0, 13314)
    write_run(tmp_path, "read", "tt", 341.0, 20000)
    count, least_points, most_points, least, most, total = bench_times.summary(bench_times.runs(tmp_path, "wake"))
    assert (count, least_points, most_points) == (2, 13314, 17010)
    assert (least, most, total) == (298.0, 412.5, 710.5)
    result = run_script(tmp_path, "wake", "read")
    assert result.returncode == 0, result.stderr
    assert "| wake | 2 | 13,314 to 17,010 | 298 to 412 s | 710 s |" in result.stdout
    assert "| read | 1 | 20,000 to 20,000 | 341 to 341 s | 341 s |" in result.stdout


def test_worst_in_either_order(tmp_path):
    print("bench_times: least and most do not depend on the order of the runs")
    write_run(tmp_path, "wake", "a", 500.0, 9000)
    write_run(tmp_path, "wake", "b", 100.0, 30000)
    first = bench_times.summary(bench_times.runs(tmp_path, "wake"))
    other = tmp_path / "other"
    write_run(other, "wake", "a", 100.0, 30000)
    write_run(other, "wake", "b", 500.0, 9000)
    assert bench_times.summary(bench_times.runs(other, "wake")) == first == (2, 9000, 30000, 100.0, 500.0, 600.0)


def test_missing_bench_fails(tmp_path):
    print("bench_times: a bench with no run fails")
    write_run(tmp_path, "wake", "tt", 300.0, 10000)
    result = run_script(tmp_path, "wake", "ramp")
    assert result.returncode == 1
    assert "no run of bench ramp" in result.stderr


def test_log_without_rusage_fails(tmp_path):
    print("bench_times: a run log with no time points fails")
    run = tmp_path / "spec" / "wake" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Total analysis time (seconds) = 12.0\n")
    assert run_script(tmp_path, "wake").returncode == 1


def test_garbled_value_fails(tmp_path):
    print("bench_times: an unparsed time fails")
    write_run(tmp_path, "wake", "tt", "twelve", 10000)
    result = run_script(tmp_path, "wake")
    assert result.returncode == 1
    assert "unparsed" in result.stderr
