# Open tub ring against the kit's LVS deck
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from embgrid import blocks, views
from embgrid.primitives.rings import TUB_RING
from embgrid.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
PLANT = Path(__file__).parent / "cases" / "open_tub_ring" / "plant.py"
SCHEMATIC = ROOT / "cells" / "pa_stack.spice"
NWELL = LAYERS["NWell"]
NBULAY = LAYERS["nBuLay"]
GAP = 2000


def run_plant(*args):
    command = [sys.executable, str(PLANT), *map(str, args)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr, end="")
    return result


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def flat_layers(path, top="pa_stack"):
    """Merged polygons and sorted texts of every layer of the flattened top cell, by (layer, datatype)."""
    layout = read(path)
    cell = layout.cell(top)
    assert cell is not None, f"{path} has no cell {top}"
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        polygons = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        layers[(info.layer, info.datatype)] = (polygons, texts)
    return layers, sorted(each.name for each in layout.each_cell())


def differences(clean, other):
    """Layers, as (layer, datatype), whose polygons or texts differ between two GDS files, and a cell list change."""
    first, first_cells = flat_layers(clean)
    second, second_cells = flat_layers(other)
    empty = (db.Region(), [])
    changed = set()
    for key in set(first) | set(second):
        polygons, texts = first.get(key, empty)
        other_polygons, other_texts = second.get(key, empty)
        if not (polygons ^ other_polygons).is_empty() or texts != other_texts:
            changed.add(key)
    if first_cells != second_cells:
        changed.add("cells")
    return changed


def closed_tubs(path):
    """Bounding boxes of the NWell holes over nBuLay in the flattened pa_stack, lowest first."""
    layers, _ = flat_layers(path)
    wells, buried = layers[NWELL][0], layers[NBULAY][0]
    holes = [db.Region(hole) for hole in wells.holes().each()]
    return sorted((hole.bbox() for hole in holes if not (hole & buried).is_empty()), key=lambda box: box.bottom)


@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("open_tub_ring")
    print(f"building pa_stack in {folder}")
    blocks.build(folder, ["pa_stack"])
    return folder / "pa_stack.gds"


@pytest.fixture(scope="module")
def planted_gds(clean_gds):
    target = clean_gds.parent / "pa_stack_open.gds"
    result = run_plant(clean_gds, target)
    assert result.returncode == 0, result.stderr
    return target


# the planted copy

def test_planted_copy_differs_only_in_nwell(clean_gds, planted_gds):
    print(f"comparing {planted_gds.name} with {clean_gds.name} layer by layer")
    assert differences(clean_gds, planted_gds) == {NWELL}

    # check that exactly one gap of the ring's width was cut
    clean, _ = flat_layers(clean_gds)
    planted, _ = flat_layers(planted_gds)
    removed = clean[NWELL][0] - planted[NWELL][0]
    assert (planted[NWELL][0] - clean[NWELL][0]).is_empty()
    assert removed.count() == 1
    box = removed.bbox()
    assert removed.area() == box.area()
    assert (box.width(), box.height()) == (TUB_RING, GAP)

    # check that the lower tub lost its ring and the upper kept its own
    tubs = closed_tubs(clean_gds)
    assert len(tubs) == 2
    assert box.right == tubs[0].left
    assert closed_tubs(planted_gds) == tubs[1:]


def test_differences_sees_a_moved_shape_and_a_label(clean_gds, tmp_path):
    layout = read(clean_gds)
    cell = layout.cell("cascode_stack")
    metal1 = layout.layer(*LAYERS["Metal1"])
    shape = next(iter(cell.shapes(metal1).each()))
    shape.transform(db.Trans(0, 10))
    layout.write(str(tmp_path / "moved.gds"))
    assert differences(clean_gds, tmp_path / "moved.gds") == {LAYERS["Metal1"]}

    layout = read(clean_gds)
    cell = layout.cell("pa_stack")
    texts = [shape for index in layout.layer_indexes() for shape in cell.shapes(index).each() if shape.is_text()]
    assert texts
    texts[0].text_string = "renamed"
    layout.write(str(tmp_path / "renamed.gds"))
    assert len(differences(clean_gds, tmp_path / "renamed.gds")) == 1


def test_plant_takes_the_whole_side(clean_gds, tmp_path):
    side = closed_tubs(clean_gds)[0].height()
    assert run_plant(clean_gds, tmp_path / "whole.gds", "--gap", side / 1000).returncode == 0
    assert run_plant(clean_gds, tmp_path / "past.gds", "--gap", (side + 5) / 1000).returncode == 1
    assert not (tmp_path / "past.gds").exists()


def _without(clean_gds, path, layer=None, rename=None, bridge=False):
    layout = read(clean_gds)
    if bridge:
        tub = closed_tubs(clean_gds)[0]
        layout.cell("pa_stack").shapes(layout.layer(*NWELL)).insert(db.Box(0, tub.bottom, tub.left, tub.top))
    if layer:
        layout.delete_layer(layout.find_layer(*layer))
    if rename:
        layout.cell(rename).name = "other"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("case, words", [
    ("missing", "not found"),
    ("garbled", "not read"),
    ("no_cell", "cell cascode_stack not found"),
    ("no_nwell", "has no NWell"),
    ("no_nbulay", "has no nBuLay"),
    ("already_open", "1 NWell ring(s) closed around nBuLay"),
    ("bridged", "may bridge the gap"),
    ("zero_gap", "must be positive"),
    ("off_grid_gap", "on the 5 nm grid"),
])
def test_plant_refuses_and_writes_nothing(clean_gds, planted_gds, tmp_path, case, words):
    source = {
        "missing": lambda: tmp_path / "none.gds",
        "garbled": lambda: _garbled(tmp_path / "garbled.gds"),
        "no_cell": lambda: _without(clean_gds, tmp_path / "no_cell.gds", rename="cascode_stack"),
        "no_nwell": lambda: _without(clean_gds, tmp_path / "no_nwell.gds", layer=NWELL),
        "no_nbulay": lambda: _without(clean_gds, tmp_path / "no_nbulay.gds", layer=NBULAY),
        "already_open": lambda: planted_gds,
        "bridged": lambda: _without(clean_gds, tmp_path / "bridged.gds", bridge=True),
    }.get(case, lambda: clean_gds)()
    gap = {"zero_gap": 0, "off_grid_gap": 2.002}.get(case, 2)

    # leave a stale copy that a failure must remove
    target = tmp_path / "out.gds"
    shutil.copy(clean_gds, target)
    result = run_plant(source, target, "--gap", gap)
    assert result.returncode == 1
    assert words in result.stderr
    assert not target.exists()


def _garbled(path):
    path.write_text("not a layout\n")
    return path


# kit LVS deck

def _mn2_body(netlist):
    """Body net of the NMOS gated by VMID (MN2) in the deck's netlist, which the flat copy keeps in pa_stack."""
    inside, bodies = False, []
    for _, line in views.logical_lines(Path(netlist).read_text()):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("m") and fields[5].lower() == "sg13_lv_nmos" and fields[2] == "VMID":
            bodies.append(fields[4])
    assert len(bodies) == 1, f"{netlist}: {len(bodies)} NMOS gated by VMID"
    return bodies[0]


def test_kit_lvs_catches_open_tub_ring(clean_gds, planted_gds, tmp_path):
    print(f"running views.run_lvs({clean_gds.name}, pa_stack, {SCHEMATIC.relative_to(ROOT)})")
    clean = views.run_lvs(clean_gds, "pa_stack", SCHEMATIC, run_dir=tmp_path / "clean")
    print(f"clean: passed={clean.passed} ({clean.reason}) in {clean.seconds:.1f} s")
    assert clean.passed, clean.reason
    assert clean.reason == "netlists match" and not clean.mismatches
    assert _mn2_body(clean.netlist) != "VSSPA"

    print(f"running views.run_lvs({planted_gds.name}, pa_stack, {SCHEMATIC.relative_to(ROOT)})")
    planted = views.run_lvs(planted_gds, "pa_stack", SCHEMATIC, run_dir=tmp_path / "open")
    print(f"open ring: passed={planted.passed} ({planted.reason}) in {planted.seconds:.1f} s")
    for item in planted.mismatches:
        print(f"  {item}")

    # check that the deck itself found the short
    assert not planted.passed
    assert planted.reason == "netlists do not match"
    assert views.log_verdict(tmp_path / "open" / "lvs" / "pa_stack.log") == "mismatch"
    assert "net VSSPA / STACK.MIDN: Mismatch" in planted.mismatches
    assert planted.netlist is not None
    assert _mn2_body(planted.netlist) == "VSSPA"
