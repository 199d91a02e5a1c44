# Inverter drivers, switch pairs and the gates built from them
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.physical import Instance

from embgrid import netlist, templates
from embgrid.primitives.canvas import Box, Canvas
from embgrid.primitives.mos import STRIP, Mos, join_gates, mos
from embgrid.primitives.mos import place as mos_place
from embgrid.primitives.rings import NTAP_WIDTH, PTAP_WIDTH, TUB_NBL_INSET, TUB_RING, tap, tub

TAP_GAP = 600         # tap Activ to device Activ
TUB_MARGIN = 600      # tub ring to the Activ inside it
WELL_MARGIN = 600     # NWell beyond its Activ
GATE_ROOM = 800       # below a device's Activ, for its gate poly and line
LINE = 400            # height of a Metal2 line above the Activ
LINE_GAP = 400        # between Metal2 lines above the Activ
NARROW = 2000         # below this Activ height the bars run above the Activ
COLUMN = 400          # Metal3 port column width
COLUMN_PITCH = 1000
COLUMN_GAP = 800      # last Activ to the first column
MIN_COLUMN = 800      # keeps a one-line column over the Metal3 area rule
SPLIT = 600           # between two nets on one column
EDGE = 300            # stretched columns to the block's edge
DEVICE_X = TUB_RING + TUB_MARGIN + PTAP_WIDTH + TAP_GAP   # leaves room for a tub around the taps
BAND_GAP = 1000       # between the two halves of a gate outside a tub


@dataclass
class Placed:
    """A device with the Metal2 lines that carry its nets, as {net: [boxes]}."""
    mos: Mos
    lines: dict
    core: Box         # taps and Activ


@dataclass
class Block:
    """A drawn primitive: its canvas, ports as Metal3 columns and its well or tub outline."""
    canvas: Canvas
    ports: dict
    core: Box
    height: int
    width: int
    designs: list = field(default_factory=list)
    metal4: list = field(default_factory=list)


def _activ_width(device):
    params = {"w": device.w_um, "l": device.l_um, "ng": device.ng}
    kind = "pmos" if device.model.endswith("pmos") else "nmos"
    x0, _, x1, _ = templates.template(kind).shapes(params).activ
    return x1 - x0


def _via1(canvas, x, line):
    rows = max(1, (line.y1 - line.y0 - 290) // 410 + 1)
    canvas.via("Metal1", "Metal2", x, line.cy, rows=rows)


def place(canvas, name, device, y, source, drain, gate, body):
    """Draws a device at DEVICE_X with its Activ bottom at y and its body tap to the left.

    The even strips carry `source`. A body equal to the source shares the source bar, any other body
    gets a Metal2 line of its own above the Activ. Narrow devices carry both bars above the Activ.
    """
    kind = "ptap1" if device.model.endswith("nmos") else "ntap1"
    tap_width = PTAP_WIDTH if kind == "ptap1" else NTAP_WIDTH
    tap_x = DEVICE_X - TAP_GAP - tap_width
    tied = body == source
    narrow = round(device.w_um / device.ng * 1000) < NARROW
    if narrow:
        shapes, activ, centres = mos_place(canvas, name, device, DEVICE_X, y)
        placed = _narrow(canvas, name, shapes, activ, centres, tap_x if tied else None)
    else:
        placed = mos(canvas, name, device, DEVICE_X, y, tap_width=(TAP_GAP + tap_width) if tied else 0)
    activ = placed.activ
    height = max(activ.y1 - activ.y0, 1000)
    metal = tap(canvas, kind, tap_x, activ.y0, tap_width, height)
    lines = {source: [placed.source_bar], drain: [placed.drain_bar], gate: [placed.gate_line]}

    # tie the tap to its source bar or to a body line
    if tied:
        bar = placed.source_bar
    else:
        top = max(placed.drain_bar.y1, placed.source_bar.y1, activ.y1)
        bar = Box(tap_x, top + LINE_GAP, activ.x1, top + LINE_GAP + LINE)
        canvas.rect("Metal2", bar)
        lines.setdefault(body, []).append(bar)
    if bar.y1 > metal.y1:
        canvas.rect("Metal1", Box(metal.x0, metal.y1 - 100, metal.x1, bar.y1))
    _via1(canvas, metal.cx, Box(metal.x0, max(bar.y0, metal.y0), metal.x1, bar.y1))
    core = Box(tap_x, activ.y0, activ.x1, activ.y1)
    return Placed(placed, lines, core)


def _narrow(canvas, name, shapes, activ, centres, tap_x):
    """Straps of a device too narrow for bars inside its Activ: source then drain bar above it."""
    source_bar = Box(activ.x0 - (DEVICE_X - tap_x if tap_x is not None else 0), activ.y1 + LINE_GAP,
                     activ.x1, activ.y1 + LINE_GAP + LINE)
    drain_bar = Box(activ.x0, source_bar.y1 + LINE_GAP, activ.x1, source_bar.y1 + LINE_GAP + LINE)
    canvas.rect("Metal2", source_bar)
    canvas.rect("Metal2", drain_bar)
    for index, centre in enumerate(centres):
        bar = source_bar if index % 2 == 0 else drain_bar
        canvas.rect("Metal1", Box(centre - STRIP // 2, activ.y0, centre + STRIP // 2, bar.y1))
        canvas.via("Metal1", "Metal2", centre, bar.cy)

    gate_line = join_gates(canvas, shapes, activ.x0 - shapes.activ[0], activ)
    return Mos(name, activ, centres, source_bar, drain_bar, gate_line)


def _top(placed):
    """Highest Metal2 line or Activ edge of a device."""
    return max([placed.core.y1] + [line.y1 for lines in placed.lines.values() for line in lines])


def columns(canvas, devices, order, x, span=None):
    """Runs every Metal2 line to its net's Metal3 column and returns the columns.

    `order` lists the nets left to right; a tuple puts nets with apart y spans on one column. With a
    span (y0, y1), every column is stretched over it, and the two nets of a tuple meet halfway.
    """
    lines = {}
    for placed in devices:
        for net, boxes in placed.lines.items():
            lines.setdefault(net, []).extend(boxes)
    ports = {}
    for index, group in enumerate(order):
        left = x + index * COLUMN_PITCH
        for net in group if isinstance(group, tuple) else (group,):
            if net not in lines:
                raise ValueError(f"net {net} has no line to run to its column")
            for line in lines.pop(net):
                canvas.rect("Metal2", Box(line.x1 - 10, line.y0, left + COLUMN, line.y1))
                rows = max(1, (line.y1 - line.y0 - 290) // 410 + 1)
                canvas.via("Metal2", "Metal3", left + COLUMN // 2, line.cy, rows=rows)
                ports.setdefault(net, []).append(line)
            spans = ports[net]
            low, high = min(line.y0 for line in spans), max(line.y1 for line in spans)
            if high - low < MIN_COLUMN:
                low, high = (low + high) // 2 - MIN_COLUMN // 2, (low + high) // 2 + MIN_COLUMN // 2
            ports[net] = Box(left, low, left + COLUMN, high)

        # stretch the columns over the span
        if span is not None:
            group = group if isinstance(group, tuple) else (group,)
            if len(group) == 1:
                ports[group[0]] = Box(left, span[0], left + COLUMN, span[1])
            else:
                lower, upper = ports[group[0]], ports[group[1]]
                split = (lower.y1 + upper.y0) // 20 * 10
                ports[group[0]] = Box(left, span[0], left + COLUMN, split - SPLIT // 2)
                ports[group[1]] = Box(left, split + SPLIT // 2, left + COLUMN, span[1])
        for net in group if isinstance(group, tuple) else (group,):
            canvas.rect("Metal3", ports[net])
    if lines:
        raise ValueError(f"nets without a column: {', '.join(sorted(lines))}")
    return ports


def label(canvas, ports, names):
    for net, text in names.items():
        box = ports[net]
        canvas.pin(text, "Metal3", Box(box.x0, box.y0, box.x1, box.y0 + min(400, box.y1 - box.y0)))


def column_x(devices):
    return DEVICE_X + max(_activ_width(device) for device in devices) + COLUMN_GAP


def inverter(n, p, ports=("in", "out", "vdd", "vss"), name=None, x=None):
    """An inverter driver with its NMOS in an isolated tub whose NWell ring carries the PMOS on vdd."""
    name = name or netlist.inverter(n, p)[0]
    canvas = Canvas(name)
    net_in, net_out, vdd, vss = ports

    # place the NMOS in its tub and the PMOS in the ring's wide top
    low = place(canvas, "MN", n, TUB_RING + GATE_ROOM, vss, net_out, net_in, vss)
    inner_y1 = _top(low) + TUB_MARGIN
    high = place(canvas, "MP", p, inner_y1 + GATE_ROOM + 200, vdd, net_out, net_in, vdd)
    right = max(low.core.x1, high.core.x1) + TUB_MARGIN
    inner = Box(low.core.x0 - TUB_MARGIN, TUB_RING, right, inner_y1)
    top = _top(high) + WELL_MARGIN - inner.y1 - TUB_RING
    outer = tub(canvas, inner, top=top)

    # run the lines to the port columns
    found = columns(canvas, [low, high], [net_in, net_out, (vss, vdd)], x or column_x([n, p]),
                    span=(EDGE, _top(high) + WELL_MARGIN - EDGE))
    named = {net: net for net in ports if net in found and net != "mid"}
    label(canvas, found, named)
    width = max(outer.x1, max(box.x1 for box in found.values()))
    return Block(canvas, found, outer, outer.y1, width)


def cascode(n, p):
    """The cascode pair: an inverter whose output `mid` is inner, from hi to lo with its gates on g."""
    name = netlist.cascode_pair(n, p)[0]
    return inverter(n, p, ports=("g", "mid", "hi", "lo"), name=name)


def pair(part, series, x=None, y=None):
    """Two devices of one type, in series or in parallel, each with its body tap on its own line.

    A PMOS pair sits in one NWell on body. An NMOS pair sits on the substrate, and the level above
    may put a tub around it.
    """
    name = netlist.switch_pair(part, series)[0]
    first, second = (part, part) if not isinstance(part, tuple) else part
    pmos = first.model.endswith("pmos")
    canvas = Canvas(name)
    y = y if y is not None else (WELL_MARGIN + GATE_ROOM if pmos else GATE_ROOM)
    if series:
        nets = [("m", "a"), ("b", "m")]
    else:
        nets = [("b", "a"), ("b", "a")]

    # stack the two devices
    low = place(canvas, "M1", first, y, nets[0][0], nets[0][1], "g1", "body")
    high = place(canvas, "M2", second, _top(low) + LINE_GAP + GATE_ROOM, nets[1][0], nets[1][1], "g2", "body")
    core = low.core.union(high.core)
    core = Box(core.x0, core.y0, core.x1, _top(high))
    if pmos:
        well = Box(core.x0 - WELL_MARGIN, low.core.y0 - WELL_MARGIN, core.x1 + WELL_MARGIN, _top(high) + WELL_MARGIN)
        canvas.rect("NWell", well)
        height = well.y1
    else:
        well = None
        height = _top(high) + TAP_GAP

    order = ["g1", "g2", "a", "m", "b", "body"] if series else ["g1", "g2", "a", "b", "body"]
    found = columns(canvas, [low, high], order, x or column_x([first, second]),
                    span=(y - GATE_ROOM + EDGE, height - EDGE))
    label(canvas, found, {net: net for net in ("a", "b", "g1", "g2", "body")})
    width = max(box.x1 for box in found.values())
    if well:
        width = max(width, well.x1)
    return Block(canvas, found, well or core, height, width)


def held_nand(n, p, hold):
    """A NAND with MH holding its series node m at vdd, drawn flat like its subcircuit.

    The NMOS series pair sits in a tub whose ring's wide top is the PMOS well on vdd, which holds MPA,
    MPB and MH. MH's drain joins the series node on the m column.
    """
    name = netlist.held_nand(n, p, hold)[0]
    canvas = Canvas(name)
    n_a, n_b = n if isinstance(n, tuple) else (n, n)
    p_a, p_b = p if isinstance(p, tuple) else (p, p)

    # place the series pair in its tub, MNB on vss at the bottom
    low = place(canvas, "MNB", n_b, TUB_RING + GATE_ROOM, "vss", "m", "b", "vss")
    series = place(canvas, "MNA", n_a, _top(low) + LINE_GAP + GATE_ROOM, "m", "y", "a", "vss")
    inner_y1 = _top(series) + TUB_MARGIN

    # stack the PMOS devices in the ring's wide top
    devices = [low, series]
    y = inner_y1 + GATE_ROOM + 200
    for device_name, part, drain, gate_net in (("MPA", p_a, "y", "a"), ("MPB", p_b, "y", "b"), ("MH", hold, "m", "b")):
        devices.append(place(canvas, device_name, part, y, "vdd", drain, gate_net, "vdd"))
        y = _top(devices[-1]) + LINE_GAP + GATE_ROOM
    top_y = _top(devices[-1]) + WELL_MARGIN
    right = max(placed.core.x1 for placed in devices) + TUB_MARGIN
    inner = Box(low.core.x0 - TUB_MARGIN, TUB_RING, right, inner_y1)
    outer = tub(canvas, inner, top=top_y - inner.y1 - TUB_RING)

    # run the lines to the port columns
    found = columns(canvas, devices, ["a", "b", "y", "m", ("vss", "vdd")], column_x([n_a, n_b, p_a, p_b, hold]),
                    span=(EDGE, top_y - EDGE))
    label(canvas, found, {net: net for net in ("a", "b", "y", "vdd", "vss")})
    width = max(outer.x1, max(box.x1 for box in found.values()))
    return Block(canvas, found, outer, outer.y1, width)


def gate(kind, n, p, split=False):
    """NAND or NOR from two switch pairs: the NMOS pair below, the PMOS pair above on vdd.

    The NAND's NMOS pair has its body on vss, so it sits in a tub whose ring is the PMOS pair's NWell.
    A split NOR leaves input b as two ports, bn on the NMOS pair and bp on the PMOS pair.
    """
    nand = kind == "nand"
    if split and nand:
        raise ValueError("only a NOR is drawn with a split input")
    name = (netlist.nand if nand else netlist.split_nor if split else netlist.nor)(n, p)[0]
    n_parts = n if isinstance(n, tuple) else (n, n)
    p_parts = p if isinstance(p, tuple) else (p, p)
    x = column_x([*n_parts, *p_parts])
    offset = TUB_RING if nand else 0
    low = pair(n, series=nand, x=x, y=offset + GATE_ROOM)
    canvas = Canvas(name)
    canvas.design.append(Instance(xy=np.array([0, 0]), libname="embgrid", cellname=low.canvas.design.cellname, name="N"))

    # place the PMOS pair above, its well over the tub's ring
    if nand:
        inner = Box(low.core.x0 - TUB_MARGIN, TUB_RING, low.core.x1 + TUB_MARGIN, low.core.y1 + TUB_MARGIN)
        high_y = inner.y1 + TUB_RING + GATE_ROOM
    else:
        high_y = low.height + BAND_GAP + WELL_MARGIN + GATE_ROOM
    high = pair(p, series=not nand, x=x, y=high_y)
    canvas.design.append(Instance(xy=np.array([0, 0]), libname="embgrid", cellname=high.canvas.design.cellname, name="P"))
    if nand:
        well = high.core
        outer = tub(canvas, Box(inner.x0, inner.y0, max(inner.x1, well.x1 - TUB_RING), inner.y1),
                    top=well.y0 + 200 - inner.y1 - TUB_RING)

        # widen the well to the ring and cover both with one nBuLay
        # The kit derives nBuLay under wide NWell, so separate pieces would leave a notch (NBL.b).
        canvas.rect("NWell", Box(outer.x0, well.y0, outer.x1, well.y1))
        canvas.rect("nBuLay", Box(outer.x0 + TUB_NBL_INSET, outer.y0 + TUB_NBL_INSET, outer.x1 - TUB_NBL_INSET,
                                  well.y1 - TUB_NBL_INSET))

    # join the output and the inputs, and each pair's body to its rail
    ports = {}
    for own, net in (("y", "a"), ("a", "g1")) + ((("b", "g2"),) if not split else ()):
        bottom, upper = low.ports[net], high.ports[net]
        canvas.rect("Metal3", Box(bottom.x0, bottom.y1 - 100, bottom.x1, upper.y0 + 100))
        ports[own] = Box(bottom.x0, bottom.y0, bottom.x1, upper.y1)
    if split:
        ports["bn"], ports["bp"] = low.ports["g2"], high.ports["g2"]
    straps = []
    for own, block in (("vss", low), ("vdd", high)):
        rail, body = block.ports["b"], block.ports["body"]
        y = max(rail.y0, body.y0) + 200
        straps.append(Box(rail.x0, y - 200, body.x1, y + 200))
        canvas.rect("Metal4", straps[-1])
        for column in (rail, body):
            canvas.via("Metal3", "Metal4", column.cx, y)
        ports[own] = rail
    label(canvas, ports, {net: net for net in ports})
    width = max(low.width, high.width)
    return Block(canvas, ports, Box(0, 0, width, high.height), high.height, width,
                 designs=[low.canvas.design, high.canvas.design], metal4=straps)
