# Templates and export
import ast
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from embgrid import export, templates


def test_nmos_geometry_has_a_strip_per_side():
    shapes = templates.nmos().shapes({"w": 16.0, "l": 0.13, "ng": 4})
    print("nmos strips", shapes.strips)
    assert len(shapes.strips) == 5 and len(shapes.gates) == 4
    assert shapes.activ[3] - shapes.activ[1] == 4000


@pytest.mark.parametrize("width", [1.16, 40.04, 0.333 * 4])
def test_finger_width_just_past_a_limit_is_refused(width):
    with pytest.raises(ValueError, match="finger width"):
        templates.nmos().kit_params({"w": width, "l": 0.13, "ng": 4})


def test_finger_width_at_the_limits_is_taken():
    assert templates.nmos().kit_params({"w": 1.2, "l": 0.13, "ng": 4})["w"] == "1.200u"
    assert templates.pmos().kit_params({"w": 40.0, "l": 0.13, "ng": 4})["ng"] == "4"


def test_unknown_pcell_is_refused():
    with pytest.raises(ValueError, match="no template"):
        templates.template("nokit_device").kit_params({})


def test_export_writes_drawing_pin_and_label(tmp_path):
    design = Design(name="probe", libname="embgrid")
    design.append(Rect(xy=np.array([[0, 0], [1000, 200]]), layer=["Metal2", "drawing"], name="bar"))
    design.append(Pin(xy=np.array([[0, 0], [200, 200]]), layer=["Metal2", "pin"], netname="VSSPA", name="pin"))
    path = export.write([design], tmp_path / "probe.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "probe"
    assert db.Region(top.shapes(layout.find_layer(10, 0))).area() == 1000 * 200
    texts = [shape.text.string for shape in top.shapes(layout.find_layer(10, 25)).each()]
    assert texts == ["VSSPA"]


def test_export_refuses_an_unknown_layer(tmp_path):
    design = Design(name="probe", libname="embgrid")
    design.append(Rect(xy=np.array([[0, 0], [10, 10]]), layer=["NoLayer", "drawing"], name="bad"))
    with pytest.raises(ValueError, match="layer map"):
        export.write([design], tmp_path / "bad.gds")



def test_tech_imports_no_template():
    print("reading every import of embgrid/tech, also those inside functions")
    source = Path(__file__).resolve().parents[1] / "embgrid" / "tech" / "__init__.py"
    imported = set()
    for node in ast.walk(ast.parse(source.read_text())):
        if isinstance(node, ast.ImportFrom):
            imported |= {f"{node.module}.{alias.name}" for alias in node.names} | {node.module}
        elif isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names}
    assert not [name for name in imported if name.startswith(("embgrid.templates", "embgrid.grids"))]
