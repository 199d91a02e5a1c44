# Cell layouts against their netlists
import re

import klayout.db as db
import pytest

from embgrid import blocks, netlist, tech
from embgrid.primitives import stack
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
