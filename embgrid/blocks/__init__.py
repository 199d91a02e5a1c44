# Cells of the library and their GDS
import sys
from pathlib import Path

import numpy as np
from laygo2.object.physical import Instance, Rect

from embgrid import export
from embgrid.primitives import cap, rings, stack, unit
from embgrid.primitives.canvas import Box, Canvas

GATE_LAYER = {"gp": "Metal2", "gn": "Metal2", "sh": "Metal2"}


def _cap_pins(canvas, top, bottom):
    canvas.pin("top", "TopMetal1", Box(top.x0, top.y0, top.x0 + 2000, top.y0 + 2000))
    canvas.pin("bottom", "Metal5", Box(bottom.x0, bottom.y0, bottom.x0 + 500, bottom.y0 + 500))


def cascode_stack():
    canvas, ports = stack.draw()
    stack.label(canvas, ports, GATE_LAYER)
    return [canvas.design]


def cap_unit():
    canvas, top, bottom = cap.draw()
    _cap_pins(canvas, top, bottom)
    return [canvas.design]


def cap_array():
    """A 2 x 2 sample of the unit capacitor array."""
    canvas = Canvas("cap_array")
    strap, bottoms = cap.array(canvas, 2, 2)
    canvas.pin("top", "TopMetal2", Box(strap.x0, strap.y0, strap.x0 + 2000, strap.y0 + 2000))
    for index, bottom in enumerate(bottoms):
        canvas.pin(f"bottom{index}", "Metal5", Box(bottom.x0, bottom.y0, bottom.x0 + 500, bottom.y0 + 500))
    return [canvas.design]


def guard_ring():
    """A sample of the array's guard ring around one unit capacitor."""
    canvas = Canvas("guard_ring")
    ptap, ntap, _ = rings.guard_ring(canvas, Box(0, 0, 12000, 12000))
    _, top, bottom = cap.draw(canvas, 2000, 2000)
    _cap_pins(canvas, top, bottom)
    canvas.pin("VSSPA", "Metal1", Box(ptap.x0 + 1000, ptap.y0, ptap.x0 + 1500, ptap.y1))
    canvas.pin("VDDPA", "Metal1", Box(ntap.x0 + 1000, ntap.y0, ntap.x0 + 1500, ntap.y1))
    return [canvas.design]


def pa_stack():
    """The stack with its unit capacitor above the PMOS wells, its bottom plate dropped onto out."""
    return _pa_stack()[0]


def _pa_stack():
    stack_canvas, ports = stack.draw()
    stack.label(stack_canvas, ports, GATE_LAYER)
    out = ports.pop("out")

    canvas = Canvas("pa_stack")
    canvas.design.append(Instance(xy=np.array([0, 0]), libname="embgrid", cellname="cascode_stack", name="stack"))
    cap_x, cap_y = 3600, out.y1 - 3000
    _, top, bottom = cap.draw(canvas, cap_x, cap_y)

    # drop the bottom plate onto out
    via_y = out.y1 - 600
    canvas.rect("Metal5", Box(bottom.x1 - 100, via_y - 500, out.x1, via_y + 500))
    drop = Box(out.x0, via_y - 500, out.x1, via_y + 500)
    canvas.rect("Metal4", drop)
    canvas.via("Metal3", "Metal5", out.cx, via_y, columns=2, rows=2)

    # label the ports
    ports["top"] = top
    stack.label(canvas, ports, {**GATE_LAYER, "top": "TopMetal1"})
    corners = [np.max(item.xy, axis=0) for design in (stack_canvas.design, canvas.design)
               for _, item in design.items() if isinstance(item, Rect)]
    size = tuple(int(value) for value in np.max(corners, axis=0))
    return [stack_canvas.design, canvas.design], {**ports, "metal4": [drop]}, size


def primitives():
    """The inverter drivers, switch pairs and gates of pa_unit, each as its own cell."""
    cells = {}
    for block in unit.blocks().values():
        for design in block.designs:
            cells[design.cellname] = [design]
        cells[block.canvas.design.cellname] = block.designs + [block.canvas.design]
    return cells


def pa_unit():
    designs, ports, size = _pa_stack()
    return unit.draw(designs, ports, size)[0]


CELLS = {"cascode_stack": cascode_stack, "cap_unit": cap_unit, "cap_array": cap_array, "guard_ring": guard_ring,
         "pa_stack": pa_stack, "pa_unit": pa_unit}


def build(folder, names):
    folder = Path(folder)
    parts = primitives()
    for name in names:
        if name not in CELLS and name not in parts:
            raise SystemExit(f"unknown cell {name}; cells are {', '.join([*CELLS, *parts])}")
        print(f"drawing {name}")
        designs = CELLS[name]() if name in CELLS else parts[name]
        path = export.write(designs, folder / f"{name}.gds")
        print(f"wrote {path}")


