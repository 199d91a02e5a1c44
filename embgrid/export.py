# laygo2 designs to klayout.db
from pathlib import Path

import numpy as np
import klayout.db as db
from laygo2.object.physical import Instance, Pin, Rect, Text

from embgrid import tech

TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
              "MX": db.Trans.M0, "MY": db.Trans.M90}


def _layer(layout, name, purpose):
    if name not in tech.LAYERS:
        raise ValueError(f"layer {name!r} is not in the SG13G2 layer map")
    number, datatype = tech.LAYERS[name]
    datatype = {"drawing": datatype, "pin": tech.PIN, "label": tech.LABEL}[purpose]
    return layout.layer(number, datatype)


def _box(xy, hextension=0, vextension=0):
    xy = np.sort(np.asarray(xy), axis=0)
    return db.Box(int(xy[0, 0] - hextension), int(xy[0, 1] - vextension), int(xy[1, 0] + hextension), int(xy[1, 1] + vextension))


def _instance(layout, cells, item):
    """A PCell variant of the kit, or a cell exported before."""
    if item.libname == tech.LIBRARY:
        kit = (item.params or {}).get("kit")
        if kit is None:
            raise ValueError(f"instance {item.name} carries no kit parameters")
        master = layout.create_cell(item.cellname, tech.LIBRARY, kit)
    else:
        master = cells.get(item.cellname)
    if master is None:
        raise ValueError(f"instance {item.name} refers to {item.libname}/{item.cellname}, which is not built")
    x, y = (int(value) for value in item.xy)
    return db.CellInstArray(master.cell_index(), db.Trans(TRANSFORMS[item.transform], x, y))


def to_cell(design, layout, cells=None):
    """Draws a laygo2 design as a new cell of layout.

    Instances of other designs are found in cells, which maps the names of designs drawn before and gains
    the new cell.
    """
    cells = {} if cells is None else cells
    cell = layout.create_cell(design.cellname)
    for name, item in design.items():
        if isinstance(item, Pin):
            layer_name = item.layer[0]
            box = _box(item.xy)
            cell.shapes(_layer(layout, layer_name, "pin")).insert(box)
            cell.shapes(_layer(layout, layer_name, "drawing")).insert(box)
            cell.shapes(_layer(layout, layer_name, "label")).insert(db.Text(item.netname, box.center().x, box.center().y))
        elif isinstance(item, Rect):
            cell.shapes(_layer(layout, item.layer[0], "drawing")).insert(_box(item.xy, item.hextension, item.vextension))
        elif isinstance(item, Text):
            x, y = (int(value) for value in np.asarray(item.xy).reshape(-1, 2)[0])
            cell.shapes(_layer(layout, item.layer[0], "label")).insert(db.Text(item.text, x, y))
        elif isinstance(item, Instance):
            cell.insert(_instance(layout, cells, item))
        else:
            raise TypeError(f"cannot export {name}: {type(item).__name__}")
    cells[design.cellname] = cell
    return cell


def write(designs, path):
    """Writes designs into one GDS file, leaves first and the top cell last."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for design in designs:
        to_cell(design, layout, cells)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path
