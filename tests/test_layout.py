"""Layout drawers and plot"""

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import sky130  # noqa: E402


@pytest.fixture
def folder(request):
    """A fresh folder under build/layout, where the project keeps its GDS."""
    path = ROOT / "build/layout/tests" / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def area(cell, layer, other=None):
    shapes = cell.get_polygons(layer=layer[0], datatype=layer[1])
    if other:
        shapes = gdstk.boolean(shapes, cell.get_polygons(layer=other[0], datatype=other[1]), "and")
    merged = gdstk.boolean(shapes, [], "or")
    return sum(polygon.area() for polygon in merged)


def test_cuts_centred():
    assert sky130.cuts(0.0, 1.0, 0.17, 0.34) == pytest.approx([0.16, 0.5, 0.84])
    assert sky130.cuts(0.0, 0.2, 0.17, 0.34) == pytest.approx([0.1])


def test_mos_gate_area_and_ties():
    cell = gdstk.Cell("mos")
    gate_y, sd_y = {"g": 14.0}, {"s": -2.0, "d": -3.0}
    right = sky130.mos(cell, 0.0, 0.0, "p", 10.0, 1.0, ["<", "g", "g", "g"], ["s", "s", "d", "s", "d"], gate_y, sd_y)
    assert right == pytest.approx(4 * 1.36 + 0.36)
    assert area(cell, sky130.POLY, sky130.DIFF) == pytest.approx(4 * 10.0 * 1.0)
    via_rows = sorted({round(polygon.bounding_box()[0][1] + 0.075, 3) for polygon in cell.get_polygons(layer=68, datatype=44)})
    assert via_rows == pytest.approx([-3.0, -2.0, 14.0])
    assert area(cell, sky130.PSDM) > 0 and area(cell, sky130.NSDM) == 0


def test_resistor_body():
    cell = gdstk.Cell("res")
    height = sky130.resistor(cell, 0.0, 0.0, 1.41, 4.2, "a", "b", {"a": 12.0}, {"b": -2.0})
    assert height == pytest.approx(4.2 + 2 * 2.08)
    assert area(cell, sky130.POLY_RES) == pytest.approx(1.41 * 4.2)
    slots = [polygon.bounding_box() for polygon in cell.get_polygons(layer=66, datatype=44)]
    assert len(slots) == 4
    assert all((top[0] - low[0], top[1] - low[1]) == pytest.approx((0.19, 2.0)) for low, top in slots)


def test_plot_writes_png(folder):
    library = gdstk.Library()
    cell = library.new_cell("box")
    sky130.rect(cell, sky130.MET1, 0, 0, 10, 5)
    library.write_gds(str(folder / "box.gds"))
    result = subprocess.run([sys.executable, str(ROOT / "layout/plot.py"), str(folder / "box.gds"), str(folder / "box.png")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (folder / "box.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("content,cell", [(None, ""), (b"not a gds file", ""), ("valid", "missing")],
                         ids=["missing_file", "garbled_file", "missing_cell"])
def test_plot_refuses_bad_input(folder, content, cell):
    path = folder / "in.gds"
    if content == "valid":
        library = gdstk.Library()
        sky130.rect(library.new_cell("box"), sky130.MET1, 0, 0, 1, 1)
        library.write_gds(str(path))
    elif content is not None:
        path.write_bytes(content)
    command = [sys.executable, str(ROOT / "layout/plot.py"), str(path), str(folder / "out.png")] + (["--cell", cell] if cell else [])
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (folder / "out.png").exists()


def test_mos_leaves_stack_nodes_open():
    cell = gdstk.Cell("stack")
    sd_y = {"a": -2.0, "b": -3.0}
    sky130.mos(cell, 0.0, 0.0, "n", 2.0, 2.0, ["g", "g", "g"], ["a", None, None, "b"], {"g": 5.0}, sd_y)
    contacts = [polygon.bounding_box() for polygon in cell.get_polygons(layer=66, datatype=44)]
    columns = sorted({round((low[0] + high[0]) / 2, 3) for low, high in contacts if high[1] < 2.0})
    assert columns == pytest.approx([0.18, 3 * 2.36 + 0.18])
    assert area(cell, sky130.POLY, sky130.DIFF) == pytest.approx(3 * 2.0 * 2.0)


def test_mos_refuses_dummy_on_open_column():
    with pytest.raises(ValueError):
        sky130.mos(gdstk.Cell("bad"), 0.0, 0.0, "n", 2.0, 2.0, ["<", "g"], [None, "a", "b"], {"g": 5.0}, {"a": -2.0, "b": -3.0})
