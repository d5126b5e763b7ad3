"""Tests of the deck composition of make demo and make crossings."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import demo  # noqa: E402


def test_extracted_sequencer_is_found(tmp_path):
    path = tmp_path / "afe_sequencer.spice"
    path.write_text("* afe_sequencer, extracted by Magic\n.subckt afe_sequencer vdd vss clk en bgood preset fast mid settle ready\n"
                    "X0 vdd clk n1 vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    assert demo.extracted_sequencer(path) == path


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(RuntimeError, match="make extracted"):
        demo.extracted_sequencer(tmp_path / "afe_sequencer.spice")


def test_extraction_of_another_cell_fails(tmp_path):
    path = tmp_path / "afe_sequencer.spice"
    path.write_text(".subckt afe_sequencer_old vdd vss clk\n.ends\n")
    with pytest.raises(RuntimeError, match="no subcircuit afe_sequencer"):
        demo.extracted_sequencer(path)


def test_chip_decks_take_the_extracted_sequencer_and_no_kit_cells():
    assert demo.EXTRACTED.is_file(), "build/extracted/afe_sequencer.spice is missing; run make extracted"
    deck = demo.compose("wake", "tt", {"servo_start": 1})
    assert "sky130_fd_sc_hd.spice" not in deck
    core = (ROOT / "spice/afe_core.spice").read_text()
    assert ".include ../build/extracted/afe_sequencer.spice" in core
    assert "build/seq/" not in core
    assert deck.rstrip().endswith(".param servo_start=1\n.end")


def test_block_decks_need_no_extraction(monkeypatch, tmp_path):
    monkeypatch.setattr(demo, "EXTRACTED", tmp_path / "missing.spice")
    monkeypatch.setattr(demo.extracted_sequencer, "__defaults__", (tmp_path / "missing.spice",))
    assert "afe_analog" in demo.compose("ac", "tt", {})
    with pytest.raises(RuntimeError, match="make extracted"):
        demo.compose("wake", "tt", {})
