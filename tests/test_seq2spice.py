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


def test_wire_load_on_every_signal_net():
    text = seq2spice.convert(SMALL, KIT, "small")
    caps = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("cw_")}
    # q reaches the inverter's input and the flop's output, qn the inverter's output and the flop's D,
    # clk and en one flop pin each; the supplies carry none
    assert caps == {"q": "2f", "qn": "2f", "clk": "1f", "en": "1f"}
