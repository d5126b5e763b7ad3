"""Tests of the gate-level Verilog to SPICE conversion."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import seq2spice  # noqa: E402

KIT = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
SMALL = (ROOT / "tests/cases/seq_small.v").read_text()


def test_small_netlist_in_the_kit_port_order():
    text = seq2spice.convert(SMALL, KIT, "small")
    lines = text.splitlines()
    assert lines[1] == ".subckt small vdd vss clk en q qn"
    # clkinv_1 ports are A VGND VNB VPB VPWR Y; dfrtp_1 ports are CLK D RESET_B VGND VNB VPB VPWR Q
    assert "xn1 q vss vss vdd vdd qn sky130_fd_sc_hd__clkinv_1" in lines
    assert "xn2 clk qn en vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in lines
    assert lines[-1] == ".ends small"


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="not a cell"):
        seq2spice.convert(SMALL.replace("clkinv_1", "clkinv_9"), KIT, "small")


def test_unconnected_pin_fails():
    with pytest.raises(ValueError, match="not connected"):
        seq2spice.convert(SMALL.replace(".RESET_B(en),", ""), KIT, "small")


def test_garbled_statement_fails():
    with pytest.raises(ValueError):
        seq2spice.convert(SMALL.replace("sky130_fd_sc_hd__clkinv_1 _1_ (", "sky130_fd_sc_hd__clkinv_1 _1_ ((("), KIT, "small")


def test_port_tied_to_a_constant_fails():
    with pytest.raises(ValueError, match="buffer or tie"):
        seq2spice.convert(SMALL.replace("assign qn = _0_;", "assign qn = 1'b0;"), KIT, "small")


def test_no_plain_capacitor():
    text = seq2spice.convert(SMALL, KIT, "small")
    assert not [line for line in text.splitlines() if line[:1].lower() == "c"]


ROUTED = (ROOT / "tests/cases/seq_routed.v").read_text()


def test_routed_netlist_with_tap_fill_and_tie_cells():
    lines = seq2spice.convert(ROUTED, KIT, "routed").splitlines()
    assert lines[1] == ".subckt routed vdd vss q clk en"
    # fill_2 ports are VGND VNB VPB VPWR, tapvpwrvgnd_1 ports VGND VPWR, conb_1 ports VGND VNB VPB VPWR HI LO
    assert "xFILLER_0_0 vss vss vdd vdd sky130_fd_sc_hd__fill_2" in lines
    assert "xTAP_TAPCELL_ROW_0_0 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1" in lines
    assert "xstate_0___DFF_PN0__1 vss vss vdd vdd net1 open_state_0___DFF_PN0__1_LO sky130_fd_sc_hd__conb_1" in lines
    assert "xstate_0___DFF_PN0 clk net1 en vss vss vdd vdd state_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert len([line for line in lines if line.startswith("x")]) == 5


def test_port_order_of_the_level_above():
    lines = seq2spice.convert(ROUTED, KIT, "routed", ["clk", "en", "q"]).splitlines()
    assert lines[1] == ".subckt routed vdd vss clk en q"
    lines = seq2spice.convert(ROUTED, KIT, "routed", ["en", "q", "clk"]).splitlines()
    assert lines[1] == ".subckt routed vdd vss en q clk"


def test_port_order_with_a_wrong_port_fails():
    with pytest.raises(ValueError, match="not those"):
        seq2spice.convert(ROUTED, KIT, "routed", ["clk", "en", "ready"])
    with pytest.raises(ValueError, match="not those"):
        seq2spice.convert(ROUTED, KIT, "routed", ["clk", "en"])


def test_open_input_of_a_routed_cell_fails():
    with pytest.raises(ValueError, match="pin A of sky130_fd_sc_hd__buf_4 is not connected"):
        seq2spice.convert(ROUTED.replace(".A(\\state[0] ),", ""), KIT, "routed")


def test_unknown_pin_fails():
    with pytest.raises(ValueError, match="has no pin B"):
        seq2spice.convert(ROUTED.replace(".A(\\state[0] ),", ".A(\\state[0] ), .B(en),"), KIT, "routed")


def test_empty_connection_fails():
    with pytest.raises(ValueError, match="empty connection"):
        seq2spice.convert(ROUTED.replace(".RESET_B(en)", ".RESET_B()"), KIT, "routed")


def test_command_line_fails_on_missing_input(tmp_path):
    code = seq2spice.main([str(tmp_path / "missing.v"), str(tmp_path / "out.spice"), "--kit", str(KIT)])
    assert code == 1
    assert not (tmp_path / "out.spice").exists()


def test_instances_that_escape_to_one_name_fail():
    text = ROUTED.replace("sky130_fd_sc_hd__fill_2 FILLER_0_0 ();",
                          "sky130_fd_sc_hd__fill_2 FILLER_0_0 ();\n sky130_fd_sc_hd__fill_2 \\FILLER_0_0$  ();")
    with pytest.raises(ValueError, match="both named FILLER_0_0"):
        seq2spice.convert(text, KIT, "routed")
