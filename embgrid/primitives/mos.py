# Multi-finger MOS with its straps
from dataclasses import dataclass

from embgrid import templates
from embgrid.primitives.canvas import Box

STRIP = 290        # Metal1 over each source and drain, wide enough for Via1
BAR_MARGIN = 250   # from the Activ edge to a Metal2 bar
GATE_POLY = (520, 160)  # poly bar below the Activ, from its edge
GATE_METAL = (470, 210)
GATE_LINE = 300    # Metal2 gate line height
VIA_PITCH = 410


@dataclass
class Mos:
    name: str
    activ: Box
    strips: list       # x centres, left to right, with sources at even indices
    source_bar: Box
    drain_bar: Box
    gate_line: Box


def _via_column(canvas, x, bar):
    """Via1 cuts in one column over the height of a Metal2 bar."""
    rows = max(1, (bar.y1 - bar.y0 - 100 - 190) // VIA_PITCH + 1)
    canvas.via("Metal1", "Metal2", x, bar.cy, rows=rows)


def mos(canvas, name, device, x, y, tap_width=0):
    """Draws device with its Activ lower left at (x, y). The even strips are its sources.

    The source bar runs from tap_width left of the Activ, so that a body tap of the source net placed there
    shares it. The caller extends bars and the gate line to its tracks.
    """
    shapes, activ, centres = place(canvas, name, device, x, y)
    height = activ.y1 - activ.y0

    # widen the source and drain strips
    for centre in centres:
        canvas.rect("Metal1", Box(centre - STRIP // 2, activ.y0, centre + STRIP // 2, activ.y1))

    # draw the source bar low and the drain bar high
    half = height // 2
    source_bar = Box(activ.x0 - tap_width, activ.y0 + BAR_MARGIN, activ.x1, activ.y0 + half - BAR_MARGIN // 2)
    drain_bar = Box(activ.x0, activ.y0 + half + BAR_MARGIN // 2, activ.x1, activ.y1 - BAR_MARGIN)
    canvas.rect("Metal2", source_bar)
    canvas.rect("Metal2", drain_bar)
    for index, centre in enumerate(centres):
        _via_column(canvas, centre, source_bar if index % 2 == 0 else drain_bar)

    return Mos(name, activ, centres, source_bar, drain_bar, join_gates(canvas, shapes, x, activ))


def place(canvas, name, device, x, y):
    """Places the PCell of device with its Activ lower left at (x, y); returns its shapes, Activ and strip centres."""
    params = {"w": device.w_um, "l": device.l_um, "ng": device.ng}
    template = templates.template("pmos" if device.model.endswith("pmos") else "nmos")
    shapes = template.shapes(params)
    canvas.pcell(template, params, x, y, name=name)
    ax0, ay0, ax1, ay1 = shapes.activ
    activ = Box(ax0 + x, ay0 + y, ax1 + x, ay1 + y)
    centres = [x + (strip[0] + strip[2]) // 2 for strip in shapes.strips]
    return shapes, activ, centres


def join_gates(canvas, shapes, x, activ):
    """Joins the gate fingers below the Activ and returns the Metal2 gate line."""
    gates = [(x + gate[0], x + gate[2]) for gate in shapes.gates]
    poly = Box(gates[0][0] - 100, activ.y0 - GATE_POLY[0], gates[-1][1] + 100, activ.y0 - GATE_POLY[1])
    canvas.rect("GatPoly", poly)
    for left, right in gates:
        centre = (left + right) // 2
        canvas.rect("Cont", Box(centre - 80, poly.cy - 80, centre + 80, poly.cy + 80))
    first, last = (gates[0][0] + gates[0][1]) // 2, (gates[-1][0] + gates[-1][1]) // 2
    reach = max(130, (400 - (last - first)) // 2)  # keeps a one-finger gate pad over M1.d
    metal = Box(first - reach, activ.y0 - GATE_METAL[0], last + reach, activ.y0 - GATE_METAL[1])
    canvas.rect("Metal1", metal)
    gate_line = Box(activ.x0, metal.cy - GATE_LINE // 2, activ.x1, metal.cy + GATE_LINE // 2)
    canvas.rect("Metal2", gate_line)
    for left, right in gates:
        canvas.via("Metal1", "Metal2", (left + right) // 2, metal.cy)
    return gate_line
