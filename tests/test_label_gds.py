"""Tests of the port labels of the routed sequencer's GDS."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("label_gds", ROOT / "flow/label_gds.py")
label_gds = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(label_gds)

PORTS = ["vdd", "vss", "clk"]


def routed(clk_on_metal=False):
    """A top cell like the flow's: a met2 wire that stops short of its pin, and supply straps on met5."""
    library = gdstk.Library()
    top = library.new_cell("seq")
    top.add(gdstk.FlexPath([(1.0, 0.34), (1.0, 5.0)], 0.14, layer=69, datatype=20))
    top.add(gdstk.rectangle((0.93, 0.0), (1.07, 0.485), layer=69, datatype=16))
    top.add(gdstk.Label("clk", (1.0, 0.6 if clk_on_metal else 0.24), layer=69, texttype=5))
    for name, y in (("VDD", 10.0), ("VSS", 20.0)):
        top.add(gdstk.rectangle((0.0, y - 0.8), (30.0, y + 0.8), layer=72, datatype=20))
        top.add(gdstk.rectangle((0.0, y - 0.8), (30.0, y + 0.8), layer=72, datatype=16))
        top.add(gdstk.Label(name, (15.0, y), layer=72, texttype=5))
    library.new_cell("sky130_fd_sc_hd__inv_1")
    top.add(gdstk.Reference(library.cells[-1], (5.0, 5.0)))
    return library


def labels(cell):
    return sorted((label.text, label.layer, label.texttype) for label in cell.labels)


def test_known_answer():
    library = routed()
    found = label_gds.relabel(library, "seq", PORTS)
    assert found == {"clk": "met2", "vdd": "met5", "vss": "met5"}
    top = library.top_level()[0]
    assert labels(top) == [("clk", 69, 5), ("vdd", 72, 5), ("vss", 72, 5)]
    # metal now lies under the clk label, drawn over the pin shape only
    drawn = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (69, 20)]
    assert len(drawn) == 1
    assert [*drawn[0].bounding_box()[0], *drawn[0].bounding_box()[1]] == pytest.approx([0.93, 0.0, 1.07, 0.485])


def test_label_on_metal_gets_no_new_metal():
    library = routed(clk_on_metal=True)
    label_gds.relabel(library, "seq", PORTS)
    top = library.top_level()[0]
    assert not [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (69, 20)]


def test_written_file_reads_back(tmp_path):
    source, output = tmp_path / "in.gds", tmp_path / "out.gds"
    routed().write_gds(source)
    assert label_gds.main([str(source), str(output), "--cell", "seq", "--ports", " ".join(PORTS)]) == 0
    assert labels(gdstk.read_gds(output).top_level()[0]) == [("clk", 69, 5), ("vdd", 72, 5), ("vss", 72, 5)]


def test_missing_port_fails():
    with pytest.raises(label_gds.LabelError, match="no label in seq for ready"):
        label_gds.relabel(routed(), "seq", PORTS + ["ready"])


def test_label_of_no_port_fails():
    with pytest.raises(label_gds.LabelError, match="names no port"):
        label_gds.relabel(routed(), "seq", ["vdd", "vss"])


def test_label_off_metal_and_pin_fails():
    library = routed()
    top = library.top_level()[0]
    top.remove(*[polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (69, 16)])
    with pytest.raises(label_gds.LabelError, match="neither"):
        label_gds.relabel(library, "seq", PORTS)


def test_wrong_top_cell_fails():
    with pytest.raises(label_gds.LabelError, match="one top cell"):
        label_gds.relabel(routed(), "afe_sequencer", PORTS)


def test_missing_and_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS stream")
    for source in (tmp_path / "missing.gds", garbled):
        assert label_gds.main([str(source), str(tmp_path / "out.gds"), "--ports", "vdd"]) == 1
    assert not (tmp_path / "out.gds").exists()
