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


# Parsing of the state bench's summary
def test_states_log_with_failures_gives_its_counts():
    result = sequencer_bench.parse_states(log("sequencer_states_fail.log"))
    assert (result["failures"], result["states"], result["checks"]) == (18, 2048, 91386)
    assert result["groups"] == [("in_sequence", 0, 20, 19), ("off_sequence", 18, 2028, 19)]
    assert len(result["fail_lines"]) == 18


def test_states_log_without_failures_gives_zero():
    result = sequencer_bench.parse_states(log("sequencer_states_pass.log"))
    assert (result["failures"], result["states"], result["checks"]) == (0, 2048, 92160)


def test_truncated_states_log_fails():
    with pytest.raises(sequencer_bench.BenchError, match="0 summary lines"):
        sequencer_bench.parse_states(log("sequencer_states_truncated.log"))


def test_garbled_states_log_fails():
    with pytest.raises(sequencer_bench.BenchError, match="unparsed line"):
        sequencer_bench.parse_states(log("sequencer_states_garbled.log"))


def test_states_summary_that_disagrees_with_its_groups_fails():
    text = log("sequencer_states_fail.log").replace("summary: 18 failures", "summary: 17 failures")
    with pytest.raises(sequencer_bench.BenchError, match="add up"):
        sequencer_bench.parse_states(text)


def test_states_log_missing_a_failure_line_fails():
    lines = log("sequencer_states_fail.log").splitlines()
    with pytest.raises(sequencer_bench.BenchError, match="lists 17 failures"):
        sequencer_bench.parse_states("\n".join(lines[1:]))


def test_state_bench_that_skips_states_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer_bench, "compile_bench", lambda *args, **kwargs: None)
    text = log("sequencer_states_pass.log")
    short = text.replace("2028 states", "2027 states").replace("2048 states", "2047 states")
    monkeypatch.setattr(sequencer_bench, "simulate", lambda *args, **kwargs: short)
    with pytest.raises(sequencer_bench.BenchError, match="not all 2048"):
        sequencer_bench.run_states_bench(sequencer_bench.RTL, tmp_path)
    monkeypatch.setattr(sequencer_bench, "simulate", lambda *args, **kwargs: text)
    assert sequencer_bench.run_states_bench(sequencer_bench.RTL, tmp_path)["states"] == 2048


def test_failures_add_the_testbench_and_the_state_bench_in_either_order():
    bench, states = {"failures": 3}, {"failures": 18}
    assert sequencer_bench.total_failures(bench, states) == 21
    assert sequencer_bench.total_failures(states, bench) == 21
    assert sequencer_bench.total_failures({"failures": 0}, states) == 18
    assert sequencer_bench.total_failures(bench, {"failures": 0}) == 3


# Structure of ready in a gate netlist
def test_ready_tree_has_no_fault():
    assert sequencer_bench.ready_cone(log("sequencer_ready.v")) == []


def test_ready_through_the_flows_delay_buffer_has_no_fault():
    text = log("sequencer_ready.v").replace(".X(ready)", ".X(_8_)").replace("endmodule", "  sky130_fd_sc_hd__clkdlybuf4s15_1 output7 (\n"
                                                        "    .A(_8_),\n    .X(ready)\n  );\nendmodule")
    assert "clkdlybuf4s15_1" in text
    assert sequencer_bench.ready_cone(text) == []
    text = text.replace("clkdlybuf4s15_1", "xnor2_1").replace(".A(_8_)", ".A(_8_), .B(en)")
    assert sequencer_bench.ready_cone(text) == ["output7 is a sky130_fd_sc_hd__xnor2_1, which is not a unate gate"]


def test_ready_reading_a_flop_twice_is_a_fault():
    text = log("sequencer_ready.v").replace(".B_N(state[2])", ".B_N(state[0])")
    assert sequencer_bench.ready_cone(text) == ["state[0] reaches ready twice"]


def test_ready_through_an_xor_is_a_fault():
    text = log("sequencer_ready.v").replace("sky130_fd_sc_hd__nand2_1 _2_", "sky130_fd_sc_hd__xor2_1 _2_")
    assert sequencer_bench.ready_cone(text) == ["_2_ is a sky130_fd_sc_hd__xor2_1, which is not a unate gate"]


def test_ready_from_an_undriven_net_is_a_fault():
    text = log("sequencer_ready.v").replace(".B(_1_),", ".B(_9_),")
    assert sequencer_bench.ready_cone(text) == ["_9_ has no driver"]


def test_netlist_without_ready_fails():
    with pytest.raises(sequencer_bench.BenchError, match="no port ready"):
        sequencer_bench.ready_cone(log("seq_small.v"))


def test_garbled_netlist_fails():
    with pytest.raises(sequencer_bench.BenchError, match="does not parse"):
        sequencer_bench.ready_cone(log("sequencer_ready.v").replace(".Y(_0_)", ".Y((_0_)"))


def test_built_netlist_has_a_ready_tree():
    assert sequencer_bench.NETLIST.is_file(), "build/seq/afe_sequencer.v is missing; run make sequencer"
    assert sequencer_bench.ready_cone(sequencer_bench.NETLIST.read_text()) == []


# Simulations in Icarus
def test_real_bench_on_the_rtl_has_no_failure(tmp_path):
    print("running the testbench on the RTL")
    result = sequencer_bench.run_logic_bench(sequencer_bench.RTL, tmp_path)
    assert result["failures"] == 0
    assert result["checks"] > 40000
    assert [case[0] for case in result["cases"]] == [
        "power_up_en_high", "normal_wake", "en_fall_clock_stopped", "short_drop", "toggle_each_phase", "long_sleep",
        "bgood_after_en", "bgood_drop_each_phase", "bgood_drop_at_ready", "random"]


def test_real_state_bench_on_the_rtl_has_no_failure(tmp_path):
    print("running the state bench on the RTL")
    result = sequencer_bench.run_states_bench(sequencer_bench.RTL, tmp_path)
    assert (result["failures"], result["states"]) == (0, 2048)
    assert [group[0] for group in result["groups"]] == ["in_sequence", "off_sequence"]
    assert all(group[3] == 19 for group in result["groups"])


def test_planted_fault_makes_failures(tmp_path):
    assert shutil.which("patch"), "patch not found on PATH"
    rtl = rtl_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    assert "SlowAt = 16" in rtl.read_text()
    print("running the testbench and the state bench on the RTL with the planted fault")
    assert sequencer_bench.run_logic_bench(rtl, tmp_path)["failures"] > 0
    assert sequencer_bench.run_states_bench(rtl, tmp_path)["failures"] > 0


def test_clear_by_en_alone_makes_failures(tmp_path):
    rtl = rtl_copy(tmp_path)
    text = rtl.read_text()
    rtl.write_text(text.replace("assign clear_n = en && bgood;", "assign clear_n = en;"))
    assert rtl.read_text() != text
    print("running the testbench and the reset test on an RTL copy that bgood does not clear")
    assert sequencer_bench.run_logic_bench(rtl, tmp_path)["failures"] > 0

    # Both runs with en tied high stay unknown and never reach ready
    with pytest.raises(sequencer_bench.BenchError, match="saw ready in 4 of 6 runs"):
        sequencer_bench.run_reset_test([rtl], tmp_path, "rtl")
    assert "en_high_clock_running: 8963 unknown in 8963 samples" in (tmp_path / "sequencer_reset_rtl.log").read_text()


def test_ready_from_the_slow_flop_alone_makes_state_failures(tmp_path):
    rtl = rtl_copy(tmp_path)
    text = rtl.read_text()
    rtl.write_text(text.replace("assign ready = clear_n && sync == 2'b11 && count == 5'(SlowAt)\n"
                                "      && awake_q && !fast_q && !mid_q && slow_q;", "assign ready = slow_q;"))
    assert rtl.read_text() != text
    print("running the state bench on an RTL copy whose ready follows slow_q alone")
    assert sequencer_bench.run_states_bench(rtl, tmp_path)["failures"] > 0


def test_sticky_slow_flop_makes_state_failures(tmp_path):
    rtl = rtl_copy(tmp_path)
    text = rtl.read_text()
    rtl.write_text(text.replace("slow_q <= advance &&", "slow_q <= slow_q || advance &&"))
    assert rtl.read_text() != text
    print("running the state bench on an RTL copy whose slow_q is sticky")
    assert sequencer_bench.run_states_bench(rtl, tmp_path)["failures"] > 0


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


def test_runner_prints_every_figure(tmp_path):
    assert sequencer_bench.NETLIST.is_file(), "build/seq/afe_sequencer.v is missing; run make sequencer"
    print("running the whole runner")
    result = runner(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert "state_failures = 0" in lines
    assert "states = 2048" in lines
    assert "ready_faults = 0" in lines
    assert (tmp_path / "sequencer_reset_netlist.log").is_file()
    assert (tmp_path / "sequencer_states.log").is_file()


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
