# Deliberate test bug: opens the NWell ring of the MN2 tub in a pa_stack GDS
# The copy that this script writes is a planted layout fault for the LVS tests and must never be used as a design.
import argparse
import sys
from pathlib import Path

import klayout.db as db

from embgrid.tech import LAYERS

CELL = "cascode_stack"
TUBS = 2        # MN2's tub and, above it, CP's tub
GRID = 5        # kit manufacturing grid, nm


class PlantError(RuntimeError):
    pass


def say(message):
    print(f"plant: {message}", flush=True)


def find_tubs(cell, nwell, nbulay):
    """Holes of the cell's NWell (with its subcells) that lie over nBuLay, lowest first, each with its ring."""
    wells = db.Region(cell.begin_shapes_rec(nwell)).merged()
    buried = db.Region(cell.begin_shapes_rec(nbulay))
    found = []
    for ring in wells.each():
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            if not (db.Region(hole) & buried).is_empty():
                found.append((hole, ring))
    return sorted(found, key=lambda item: (item[0].bbox().bottom, item[0].bbox().left)), wells


def open_ring(layout, cell_name=CELL, gap_nm=2000):
    """Cuts a gap of gap_nm through the left side of the lowest tub's NWell ring and returns the cut box."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise PlantError(f"cell {cell_name} not found")
    indices = {}
    for name in ("NWell", "nBuLay"):
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None or db.Region(cell.begin_shapes_rec(index)).is_empty():
            raise PlantError(f"{cell_name} has no {name} ({number}/{datatype})")
        indices[name] = index
    nwell, nbulay = indices["NWell"], indices["nBuLay"]

    # find the MN2 tub and its ring
    tops = {top.name: len(find_tubs(top, nwell, nbulay)[0]) for top in layout.top_cells()}
    tubs, wells = find_tubs(cell, nwell, nbulay)
    if len(tubs) != TUBS:
        raise PlantError(f"{cell_name} has {len(tubs)} NWell ring(s) closed around nBuLay, expected {TUBS}")
    hole, ring = tubs[0]
    inner, outer = hole.bbox(), ring.bbox()
    say(f"MN2 tub: ring {outer}, inside {inner} (nm)")

    # place the cut across the left side
    if gap_nm <= 0 or gap_nm % GRID:
        raise PlantError(f"gap {gap_nm} nm must be positive and on the {GRID} nm grid")
    if gap_nm > inner.height():
        raise PlantError(f"gap {gap_nm} nm is longer than the ring's left side ({inner.height()} nm)")
    if inner.left <= outer.left:
        raise PlantError(f"ring {outer} has no left side beside {inner}")
    y0 = (inner.center().y - gap_nm // 2) // GRID * GRID
    cut = db.Box(outer.left, y0, inner.left, y0 + gap_nm)
    if not (db.Region(cut) - wells).is_empty():
        raise PlantError(f"cut {cut} is not all NWell, so the ring side is not straight there")

    # cut the cell's own NWell shapes
    shapes = cell.shapes(nwell)
    hit = [shape for shape in shapes.each() if shape.bbox().overlaps(cut)]
    if not hit:
        raise PlantError(f"no NWell shape of {cell_name} lies under the cut {cut}")
    for shape in hit:
        rest = db.Region(shape.polygon) - db.Region(cut)
        shapes.erase(shape)
        shapes.insert(rest)

    # check that the tub is open now
    left, wells = find_tubs(cell, nwell, nbulay)
    if len(left) != TUBS - 1 or any(other.bbox() == inner for other, _ in left):
        raise PlantError(f"the cut {cut} did not open the ring around {inner}; NWell of a subcell may bridge it")
    if not (wells & db.Region(cut)).is_empty():
        raise PlantError(f"NWell is left inside the cut {cut}")

    # check the same from every top cell, whose own NWell could close the gap again
    for top in layout.top_cells():
        count = len(find_tubs(top, nwell, nbulay)[0])
        if count != tops[top.name] - 1:
            raise PlantError(f"top cell {top.name} has {count} closed tub ring(s) after the cut, "
                             f"{tops[top.name]} before; NWell above {cell_name} may bridge the gap")
    return cut


def plant(source, target, gap_um=2.0, cell_name=CELL):
    source, target = Path(source), Path(target)
    if source.resolve() == target.resolve():
        raise PlantError("the planted copy must not overwrite its source")

    # drop an old copy so that a failure leaves nothing behind
    target.unlink(missing_ok=True)
    if not source.is_file():
        raise PlantError(f"{source} not found")

    # read the layout
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise PlantError(f"{source} not read: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise PlantError(f"{source} has a database unit of {layout.dbu} um, expected 0.001 um")
    gap_nm = round(gap_um * 1000)
    if abs(gap_nm - gap_um * 1000) > 1e-6:
        raise PlantError(f"gap {gap_um} um is not a whole number of nm")

    # open the ring and write the copy
    cut = open_ring(layout, cell_name, gap_nm)
    target.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(target), options)
    say(f"removed NWell {cut} (nm) from {cell_name}, wrote {target}")
    return cut


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes a pa_stack GDS copy with the MN2 tub's NWell ring cut open "
                                                 "(a deliberate test bug)")
    parser.add_argument("source", help="pa_stack GDS")
    parser.add_argument("target", help="planted copy")
    parser.add_argument("--gap", type=float, default=2.0, help="gap length in um (default 2)")
    parser.add_argument("--cell", default=CELL, help=f"cell that draws the tub (default {CELL})")
    args = parser.parse_args(argv)
    try:
        plant(args.source, args.target, args.gap, args.cell)
    except PlantError as error:
        print(f"plant: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
