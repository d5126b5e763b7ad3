"""Tests of the flow script's report parsing."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

LOG = (CASES / "flow_timing.log").read_text()
KNOWN = {
    ("setup", "slow"): 5.473,
    ("setup", "fast"): 7.184,
    ("hold", "slow"): 0.647,
    ("hold", "fast"): 0.156,
}


def split(text):
    """The log's preamble and its sections as (header, body) pairs."""
    parts = text.split("\n== ")
    return parts[0], [tuple(("== " + part).split("\n", 1)) for part in parts[1:]]


def join(preamble, parts):
    return preamble + "".join(f"\n{header}\n{body}" for header, body in parts)


def slacks(text):
    return flow_run.timing(flow_run.sections(text))


def test_known_log_gives_each_corner():
    assert slacks(LOG) == pytest.approx(KNOWN, abs=1e-9)


def test_corner_order_does_not_move_the_worst():
    preamble, parts = split(LOG)
    fast_first = [part for part in parts if "fast" in part[0]] + [part for part in parts if "fast" not in part[0]]
    reordered = join(preamble, fast_first)
    assert reordered != LOG
    assert slacks(reordered) == pytest.approx(KNOWN, abs=1e-9)


def test_figures_take_the_worst_corner():
    found = flow_run.figures(KNOWN, 3, 2)
    assert found == pytest.approx({"setup_slack_ns": 5.473, "hold_slack_ns": 0.156, "violations": 5}, abs=1e-9)
    swapped = {(check, {"slow": "fast", "fast": "slow"}[corner]): value for (check, corner), value in KNOWN.items()}
    assert flow_run.figures(swapped, 0, 0) == pytest.approx(
        {"setup_slack_ns": 5.473, "hold_slack_ns": 0.156, "violations": 0}, abs=1e-9)


def test_worst_row_in_either_order():
    rows = [
        "settle (output)                        20.000   14.527    5.473 (MET)",
        "ready (output)                        989.800    2.667  987.133 (MET)",
    ]
    assert flow_run.worst_slack(rows, "setup", "setup slow") == 5.473
    assert flow_run.worst_slack(rows[::-1], "setup", "setup slow") == 5.473


def test_violated_row_is_the_worst():
    rows = [
        "settle (output)                        20.000   22.250   -2.250 (VIOLATED)",
        "ready (output)                        989.800    2.667  987.133 (MET)",
    ]
    assert flow_run.worst_slack(rows, "setup", "setup slow") == -2.25
    assert flow_run.worst_slack(rows[::-1], "setup", "setup slow") == -2.25


def test_setup_rows_read_as_hold_fail():
    rows = ["settle (output)                        20.000   14.527    5.473 (MET)"]
    with pytest.raises(flow_run.FlowError, match="does not follow"):
        flow_run.worst_slack(rows, "hold", "hold slow")


def test_state_against_the_sign_fails():
    with pytest.raises(flow_run.FlowError, match="does not follow"):
        slacks(LOG.replace("5.473 (MET)", "5.473 (VIOLATED)"))


def test_garbled_number_fails():
    with pytest.raises(flow_run.FlowError, match="unparsed line"):
        slacks(LOG.replace("0.156 (MET)", "0.1x6 (MET)"))


def test_missing_corner_fails():
    preamble, parts = split(LOG)
    without = join(preamble, [part for part in parts if part[0] != "== hold fast"])
    with pytest.raises(flow_run.FlowError, match="no hold fast report"):
        slacks(without)


def test_corner_without_paths_fails():
    preamble, parts = split(LOG)
    emptied = [(header, "No paths found.\n" if header == "== setup fast" else body) for header, body in parts]
    with pytest.raises(flow_run.FlowError, match="setup fast: no timed path"):
        slacks(join(preamble, emptied))


def test_unconstrained_endpoint_fails():
    text = LOG.replace("== constraints\n", "== constraints\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow_run.FlowError, match="unconstrained endpoint"):
        slacks(text)


def test_session_cut_short_fails():
    with pytest.raises(flow_run.FlowError, match="stopped before its end"):
        flow_run.sections(LOG.replace("== done", ""))


def test_antenna_count_is_the_net_count():
    assert flow_run.antenna_violations(flow_run.sections(LOG)) == 2


def test_missing_or_garbled_antenna_count_fails():
    with pytest.raises(flow_run.FlowError, match="found 0"):
        flow_run.antenna_violations(flow_run.sections(LOG.replace("Found 2 net", "Found two nets")))
    with pytest.raises(flow_run.FlowError, match="unparsed antenna count"):
        flow_run.antenna_violations(flow_run.sections(LOG.replace("Found 2 net", "Found 2x net")))


def test_drc_report_entries():
    assert flow_run.drc_violations((CASES / "flow_route_drc.rpt").read_text()) == 3
    assert flow_run.drc_violations("") == 0


def test_garbled_drc_report_fails():
    text = (CASES / "flow_route_drc.rpt").read_text().replace("violation type: Metal Spacing", "violation Metal Spacing", 1)
    with pytest.raises(flow_run.FlowError, match="unparsed DRC report line"):
        flow_run.drc_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="missing report"):
        flow_run.read_report(tmp_path / "5_route_drc.rpt")


def test_missing_flow_fails_before_running(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow_run.main([]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


# Kit cell layouts and the exported netlist
def test_kit_gds_is_the_kits_own(tmp_path):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/gds"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.gds").write_bytes(b"")
    assert flow_run.kit_gds({"PDK_ROOT": str(tmp_path)}) == library / "sky130_fd_sc_hd.gds"


def test_missing_kit_gds_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="kit's cell layouts"):
        flow_run.kit_gds({"PDK_ROOT": str(tmp_path)})


def test_export_without_a_routed_gds_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="no 6_final.gds"):
        flow_run.export(tmp_path / "results", tmp_path / "seq", {}, tmp_path)
    assert not (tmp_path / "seq").exists()
