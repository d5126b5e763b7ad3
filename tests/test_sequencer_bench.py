"""Tests of the sequencer testbench runner."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import sequencer_bench  # noqa: E402

CASES = ROOT / "tests/cases"
FAULT = ROOT / "tests/faults/sequencer_ready_early.patch"


def log(name):
    return (CASES / name).read_text()


def rtl_copy(folder):
    target = folder / "rtl/afe_sequencer.sv"
    target.parent.mkdir(parents=True)
    shutil.copy(sequencer_bench.RTL, target)
    return target


# Parsing of the testbench's summary
def test_bench_log_with_failures_gives_its_counts():
    result = sequencer_bench.parse_bench(log("sequencer_bench_fail.log"))
    assert (result["failures"], result["checks"]) == (3, 120)
    assert result["cases"] == [("normal_wake", 2, 40), ("short_drop", 1, 80)]


def test_bench_log_without_failures_gives_zero():
    result = sequencer_bench.parse_bench(log("sequencer_bench_pass.log"))
    assert (result["failures"], result["checks"]) == (0, 24412)
    assert len(result["coverage"]) == 1


def test_bench_log_without_summary_fails():
    with pytest.raises(sequencer_bench.BenchError, match="0 summary lines"):
        sequencer_bench.parse_bench(log("sequencer_bench_truncated.log"))


def test_garbled_bench_summary_fails():
    with pytest.raises(sequencer_bench.BenchError, match="unparsed line"):
        sequencer_bench.parse_bench(log("sequencer_bench_garbled.log"))


def test_bench_summary_that_disagrees_with_its_lines_fails():
    text = log("sequencer_bench_fail.log").replace("summary: 3 failures", "summary: 2 failures")
    with pytest.raises(sequencer_bench.BenchError, match="add up"):
        sequencer_bench.parse_bench(text)


def test_two_bench_summaries_fail():
    text = log("sequencer_bench_pass.log")
    with pytest.raises(sequencer_bench.BenchError, match="summary"):
        sequencer_bench.parse_bench(text + text.splitlines()[-1] + "\n")


# Parsing of the reset test's summary
def test_reset_log_with_unknowns_gives_its_count():
    result = sequencer_bench.parse_reset(log("sequencer_reset_unknown.log"))
    assert (result["unknown"], result["samples"], result["reached"], result["runs"]) == (5, 18763, 2, 2)


def test_reset_log_without_unknowns_gives_zero():
    assert sequencer_bench.parse_reset(log("sequencer_reset_pass.log"))["unknown"] == 0


def test_garbled_reset_summary_fails():
    with pytest.raises(sequencer_bench.BenchError, match="unparsed line"):
        sequencer_bench.parse_reset(log("sequencer_reset_garbled.log"))


def test_missing_reset_summary_fails():
    text = "\n".join(log("sequencer_reset_pass.log").splitlines()[:-1])
    with pytest.raises(sequencer_bench.BenchError, match="summary"):
        sequencer_bench.parse_reset(text)


def test_unknown_outputs_add_the_rtl_and_the_netlist_in_either_order():
    rtl, netlist = {"unknown": 2}, {"unknown": 5}
    assert sequencer_bench.total_unknown(rtl, netlist) == 7
    assert sequencer_bench.total_unknown(netlist, rtl) == 7
    assert sequencer_bench.total_unknown({"unknown": 0}, netlist) == 5
    assert sequencer_bench.total_unknown(netlist, {"unknown": 0}) == 5


# Simulations in Icarus
def test_real_bench_on_the_rtl_has_no_failure(tmp_path):
    print("running the testbench on the RTL")
    result = sequencer_bench.run_logic_bench(sequencer_bench.RTL, tmp_path)
    assert result["failures"] == 0
    assert result["checks"] > 40000
    assert [case[0] for case in result["cases"]] == [
        "normal_wake", "en_fall_clock_stopped", "short_drop", "toggle_each_phase", "long_sleep", "random"]


def test_planted_fault_makes_failures(tmp_path):
    assert shutil.which("patch"), "patch not found on PATH"
    rtl = rtl_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    assert "SlowAt = 16" in rtl.read_text()
    print("running the testbench on the RTL with the planted fault")
    assert sequencer_bench.run_logic_bench(rtl, tmp_path)["failures"] > 0


def test_flops_on_the_falling_clock_edge_make_failures(tmp_path):
    rtl = rtl_copy(tmp_path)
    text = rtl.read_text()
    rtl.write_text(text.replace("posedge clk", "negedge clk"))
    assert rtl.read_text() != text
    assert sequencer_bench.run_logic_bench(rtl, tmp_path)["failures"] > 0


def test_flop_without_reset_gives_unknown_outputs(tmp_path):
    rtl = rtl_copy(tmp_path)
    text = rtl.read_text()
    rtl.write_text(text.replace("      awake_q <= 1'b0;\n", ""))
    assert rtl.read_text() != text
    print("running the reset test on an RTL copy whose awake_q has no reset")
    assert sequencer_bench.run_reset_test([rtl], tmp_path, "rtl")["unknown"] > 0


def test_cycle_limit_stops_the_bench(tmp_path):
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.run_logic_bench(sequencer_bench.RTL, tmp_path, parameters=[("MaxCycles", 50)])
    assert "stopped after 51 clock cycles" in (tmp_path / "sequencer_tb.log").read_text()


def test_simulation_past_its_time_out_fails(tmp_path):
    image = tmp_path / "sequencer_tb.vvp"
    sequencer_bench.compile_bench([sequencer_bench.BENCH, sequencer_bench.RTL], "afe_sequencer_tb", image)
    with pytest.raises(sequencer_bench.BenchError, match="timed out"):
        sequencer_bench.simulate(image, tmp_path / "sequencer_tb.log", timeout=0.01)


def test_rtl_that_does_not_compile_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    with pytest.raises(sequencer_bench.BenchError, match="iverilog"):
        sequencer_bench.run_logic_bench(rtl, tmp_path)


# Whole runner
def runner(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "tools/sequencer_bench.py"), *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_runner_prints_both_figures(tmp_path):
    assert sequencer_bench.NETLIST.is_file(), "build/seq/afe_sequencer.v is missing; run make sequencer"
    print("running the whole runner")
    result = runner(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert (tmp_path / "sequencer_reset_netlist.log").is_file()


def test_runner_without_iverilog_fails(tmp_path):
    result = runner("--out", tmp_path, env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert "failures =" not in result.stdout


def test_runner_with_a_netlist_older_than_the_rtl_fails(tmp_path):
    rtl = rtl_copy(tmp_path)
    netlist = tmp_path / "afe_sequencer.v"
    shutil.copy(sequencer_bench.NETLIST, netlist)
    os.utime(netlist, (rtl.stat().st_mtime - 60, rtl.stat().st_mtime - 60))
    result = runner("--rtl", rtl, "--netlist", netlist, "--out", tmp_path)
    assert result.returncode != 0
    assert "older than" in result.stderr
