# Cell layouts against their netlists
import re

import klayout.db as db
import pytest

from embgrid import blocks, netlist, tech
from embgrid.primitives import stack, unit
from embgrid.primitives.canvas import Canvas

LABEL_LAYERS = {number for name, (number, _) in tech.LAYERS.items() if name.startswith(("Metal", "TopMetal"))}


def _labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == tech.LABEL and info.layer in LABEL_LAYERS:
            found |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    return top.name, found


@pytest.mark.parametrize("name", list(blocks.CELLS))
def test_layout_labels_every_schematic_port(name, tmp_path):
    print(f"building {name}")
    blocks.build(tmp_path, [name])
    top, labels = _labels(tmp_path / f"{name}.gds")
    ports = re.search(rf"^\.subckt {name} (.*)$", netlist.CELLS[name](), re.M).group(1).split()
    assert top == name
    assert labels == set(ports)


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="unknown cell"):
        blocks.build(tmp_path, ["nokit_cell"])


def test_band_gap_clears_the_well_rules():
    assert stack.BAND_GAP >= max(tech.RULES["NBL.c"], tech.RULES["NBL.d"], tech.RULES["NW.b1"])


def test_track_lies_on_the_track_grid():
    canvas = Canvas("probe")
    box = stack._track(canvas, "out", 1230, 4470)
    assert (box.y0, box.y1) == (1000, 4500)
    assert box.x1 - box.x0 == tech.TRACK_WIDTH
    rect = next(iter(canvas.design.rects.values()))
    assert rect.layer[0] == "Metal3"


def test_track_off_the_grid_is_refused(monkeypatch):
    monkeypatch.setitem(stack.TRACKS, "out", 13650)
    with pytest.raises(ValueError, match="off the"):
        stack._track(Canvas("probe"), "out", 0, 1000)


@pytest.mark.parametrize("name", list(blocks.primitives()))
def test_primitive_labels_every_schematic_port(name, tmp_path):
    print(f"building {name}")
    blocks.build(tmp_path, [name])
    top, labels = _labels(tmp_path / f"{name}.gds")
    ports = re.search(rf"^\.subckt {name} (.*)$", netlist.pa_unit(), re.M).group(1).split()
    assert top == name
    assert labels == set(ports)


def test_signoff_lists_every_primitive_with_the_unit_schematic():
    import tomllib
    from pathlib import Path

    config = tomllib.loads((Path(__file__).parents[1] / "signoff" / "pa_array.toml").read_text())
    listed = {cell["name"]: cell.get("schematic") for cell in config["cell"]}
    print(f"primitives: {', '.join(blocks.primitives())}")
    for name in blocks.primitives():
        assert listed.get(name) == "cells/pa_unit.spice", name
    # a primitive that the unit no longer draws has no layout in a clean build
    stale = sorted(name for name, schematic in listed.items()
                   if schematic == "cells/pa_unit.spice" and name not in blocks.primitives())
    assert not stale, f"signoff/pa_array.toml lists cells that the unit does not draw: {stale}"
    assert "pa_unit" in config["library"]["cells"]


@pytest.fixture(scope="module")
def unit_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pa_unit")
    print(f"building pa_unit in {folder}")
    blocks.build(folder, ["pa_unit"])
    return folder / "pa_unit.gds"


def test_unit_outline_is_the_array_pitch(unit_gds):
    layout = db.Layout()
    layout.read(str(unit_gds))
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["prBoundary"]))).bbox()
    print(f"pa_unit outline {boundary}, cell {top.bbox()}")
    assert boundary.left == 0 and boundary.bottom == 0
    assert boundary.width() % 500 == 0 and boundary.height() % 500 == 0
    assert boundary.contains(top.bbox().p1) and boundary.contains(top.bbox().p2)


def test_through_columns_span_the_pitch(unit_gds):
    layout = db.Layout()
    layout.read(str(unit_gds))
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["prBoundary"]))).bbox()
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal3"]))).merged()
    labels = top.shapes(layout.layer(tech.LAYERS["Metal3"][0], tech.LABEL))
    texts = {shape.text.string: shape.text for shape in labels.each() if shape.is_text()}

    # find each through net's column under its label
    for net in unit.THROUGH:
        spot = db.Point(texts[net].x, texts[net].y)
        column = next(polygon for polygon in metal3.each() if polygon.inside(spot)).bbox()
        print(f"{net}: Metal3 column {column}")
        assert (column.bottom, column.top) == (boundary.bottom, boundary.top), net
