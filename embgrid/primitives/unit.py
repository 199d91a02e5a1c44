# Power unit from its drivers, capacitors and stack
from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Instance

from embgrid import sizing
from embgrid.primitives import cap, driver
from embgrid.primitives.canvas import Box, Canvas

GAP = 3500            # between blocks on different well nets
CHANNEL_GAP = 1500    # blocks to the channel
STACK_GAP = 2000      # last block column to the stack
PITCH = 1100          # channel columns
COLUMN = 500
HOOK = 400            # Metal4 hook height
SPACE = 400           # Metal4 hook spacing
EN_ROOM = 7           # channel columns kept free for the EN lines of the other units of an array column
STUB = 1000           # stack gate stubs run this far left into the gap
RISER = 3000          # Metal3 up and down from a stack gate stub
STRAP_BAND = 6000     # band above the blocks kept free for the array's supply straps
PITCH_GRID = 500

# nets that run the whole height of the unit, so that units abut in a column
THROUGH = ["VDDD", "VSSD", "VREF", "VMID", "VDRV", "VSSPA", "lo_l", "lo_h"]

# block columns, bottom to top, and each block's ports on the unit's nets
COLUMNS = [
    ["slice_in", "slice_out", "latch_on", "latch_off"],
    ["park", "sl", "gate_off", "enable"],
    ["shift_on", "shift_off", "sh", "en_h"],
]
RIGHT = ["gn", "gp"]
WIRING = {
    "slice_in": {"in": "EN", "out": "en_b", "vdd": "VDDD", "vss": "VSSD"},
    "slice_out": {"in": "en_b", "out": "en_d", "vdd": "VDDD", "vss": "VSSD"},
    "park": {"in": "en_d", "out": "park", "vdd": "VMID", "vss": "VREF"},
    "sl": {"in": "park", "out": "sl", "vdd": "VMID", "vss": "VREF"},
    "gate_off": {"in": "en_d", "out": "gate_off", "vdd": "VMID", "vss": "VSSPA"},
    "enable": {"in": "gate_off", "out": "en_l", "vdd": "VMID", "vss": "VSSPA"},
    "shift_on": {"hi": "shift_on", "lo": "en_l", "g": "VMID"},
    "shift_off": {"hi": "shift_off", "lo": "gate_off", "g": "VMID"},
    "latch_on": {"in": "shift_off", "out": "shift_on", "vdd": "VDRV", "vss": "VMID"},
    "latch_off": {"in": "shift_on", "out": "shift_off", "vdd": "VDRV", "vss": "VMID"},
    "sh": {"in": "shift_on", "out": "sh", "vdd": "VDRV", "vss": "VMID"},
    "en_h": {"in": "sh", "out": "en_h", "vdd": "VDRV", "vss": "VMID"},
    "gp": {"a": "lo_h", "b": "en_h", "y": "gp", "vdd": "VDRV", "vss": "VMID"},
    "gn": {"a": "lo_l", "bn": "gate_off", "bp": "park", "y": "gn", "vdd": "VMID", "vss": "VSSPA"},
}

# channel columns left to right, after the room for the EN lines: nets of the left blocks first
CHANNEL = ["VDDD", "VSSD", "EN", "en_b", "en_d", "VREF", "gate_off", "en_l", "shift_on", "shift_off", "VDRV", "VMID",
           "en_h", "park", "sl", "sh", "VSSPA", "lo_l", "lo_h", "gp", "gn"]

# capacitors (top plate, bottom plate, side in um), stacked bottom to top over the left blocks
CAPACITORS = [("Csl", "sl", "VMID", sizing.SL_DECAP_UM), ("Csh", "sh", "VMID", sizing.SH_DECAP_UM)]
CAP_GAP = 2500
CAP_STRAP = 1000      # Metal5 strap from a bottom plate
TOP_STRAP = 2000      # TopMetal1 strap from a top plate, over TM1.a


@dataclass
class End:
    """A Metal3 column of a block or of the stack, where a net takes a Metal4 hook to the channel."""
    net: str
    x: int
    y0: int
    y1: int


def blocks():
    """The drawn primitive of each block name."""
    parts = sizing.drivers()
    made = {}
    for name in ("slice_in", "slice_out", "park", "sl", "gate_off", "enable", "sh", "en_h"):
        made[name] = driver.inverter(*parts[name])

    # draw the shifter's twin blocks once
    made["latch_on"] = made["latch_off"] = driver.inverter(*parts["latch"])
    made["shift_on"] = made["shift_off"] = driver.cascode(*parts["cascode"])
    made["gp"] = driver.held_nand(*parts["gp"], parts["gp_hold"])
    made["gn"] = driver.gate("nor", *parts["gn"], split=True)
    return made


class Router:
    """Metal4 hooks from block ports to the channel's Metal3 columns, each at a free height."""

    def __init__(self, canvas, columns):
        self.canvas = canvas
        self.columns = columns
        self.obstacles = []
        self.hooks = []

    def blocked(self, box):
        for other in self.obstacles:
            if (box.x0 < other.x1 + SPACE and other.x0 < box.x1 + SPACE
                    and box.y0 < other.y1 + SPACE and other.y0 < box.y1 + SPACE):
                return True
        return False

    def reach(self, end, y):
        x0, x1 = sorted((end.x, self.columns[end.net]))
        return Box(x0 - COLUMN // 2, y - HOOK // 2, x1 + COLUMN // 2, y + HOOK // 2)

    def hook(self, end):
        low, high = end.y0 + HOOK // 2 + 50, end.y1 - HOOK // 2 - 50
        for y in range((low + 49) // 50 * 50, high + 1, 50):
            box = self.reach(end, y)
            if not self.blocked(box):
                self.obstacles.append(box)
                self.hooks.append((end, y))
                return y
        raise ValueError(f"no free Metal4 height for net {end.net} at x {end.x} between {end.y0} and {end.y1}")

    def draw(self):
        for end, y in self.hooks:
            self.canvas.rect("Metal4", self.reach(end, y))
            self.canvas.via("Metal3", "Metal4", self.columns[end.net], y)
            self.canvas.via("Metal3", "Metal4", end.x, y)


def _capacitor(canvas, x1, y, side, columns, top_net, bottom_net):
    """A cap_cmim whose bottom plate ends at x1, with straps to its nets' channel columns.

    Returns the bottom plate's box, the drops as (net, y) and the Metal4 pads that the drops leave in the channel.
    """
    plate = round(side * 1000)
    x = x1 - cap.PLATE_MARGIN - plate
    _, top, bottom = cap.draw(canvas, x, y + cap.PLATE_MARGIN, (side, side))
    low = bottom.y0 + CAP_STRAP // 2 + 100
    high = top.y1 - TOP_STRAP // 2
    canvas.rect("Metal5", Box(bottom.x1 - 100, low - CAP_STRAP // 2, columns[bottom_net] + COLUMN, low + CAP_STRAP // 2))
    canvas.via("Metal3", "Metal5", columns[bottom_net], low)
    canvas.rect("TopMetal1", Box(top.x1 - 1000, high - TOP_STRAP // 2, columns[top_net] + COLUMN, high + TOP_STRAP // 2))
    canvas.via("Metal3", "TopMetal1", columns[top_net], high)
    pads = [Box(columns[net] - 300, level - 300, columns[net] + 300, level + 300)
            for net, level in ((bottom_net, low), (top_net, high))]
    for pad in pads:
        canvas.rect("Metal4", pad)
    return bottom, [(bottom_net, low), (top_net, high)], pads


def draw(stack_designs, stack_ports, stack_size):
    """Places the blocks, capacitors and stack of pa_unit and routes them. Returns the designs and the outline."""
    made = blocks()
    canvas = Canvas("pa_unit")
    designs, seen = [], set()
    for block in made.values():
        for design in block.designs + [block.canvas.design]:
            if design.cellname not in seen:
                seen.add(design.cellname)
                designs.append(design)
    designs += stack_designs

    # place the left block columns
    placed = {}
    x = 0
    for names in COLUMNS:
        y = 0
        for name in names:
            placed[name] = (x, y)
            y += made[name].height + GAP
        x += max(made[name].width for name in names) + GAP
    left_top = max(placed[names[-1]][1] + made[names[-1]].height for names in COLUMNS)

    # size the channel
    channel_x0 = x - GAP + CHANNEL_GAP
    channel_x1 = channel_x0 + (len(CHANNEL) + EN_ROOM) * PITCH
    centres = {net: channel_x0 + (EN_ROOM + index) * PITCH + COLUMN // 2 for index, net in enumerate(CHANNEL)}

    # place the right block column and the stack
    x = channel_x1 + CHANNEL_GAP
    y = 0
    for name in RIGHT:
        placed[name] = (x, y)
        y += made[name].height + GAP
    stack_x = x + max(made[name].width for name in RIGHT) + STACK_GAP + STUB
    stack_width, stack_height = stack_size

    # round the height up to the pitch grid, so that the through columns of stacked units meet
    height = -(-(max(left_top, y - GAP, stack_height) + STRAP_BAND) // PITCH_GRID) * PITCH_GRID

    # place the block and stack instances
    for name, (bx, by) in placed.items():
        canvas.design.append(Instance(xy=np.array([bx, by]), libname="embgrid",
                                      cellname=made[name].canvas.design.cellname, name=f"X{name}"))
    canvas.design.append(Instance(xy=np.array([stack_x, 0]), libname="embgrid", cellname="pa_stack", name="Xstack"))
    router = Router(canvas, centres)

    # keep Metal4 clear of the blocks' own straps and the stack's
    for name, (bx, by) in placed.items():
        block = made[name]
        for strap in block.metal4:
            router.obstacles.append(strap.moved(bx, by))
    for strap in stack_ports.get("metal4", []):
        router.obstacles.append(strap.moved(stack_x, 0))

    # gather the ends of every net
    ends = []
    for name, (bx, by) in placed.items():
        for port, net in WIRING[name].items():
            box = made[name].ports[port].moved(bx, by)
            ends.append(End(net, box.cx, box.y0, box.y1))

    # bring the stack's gate stubs out to Metal4
    for net in ("gn", "gp", "sh"):
        stub = stack_ports[net].moved(stack_x, 0)
        canvas.rect("Metal2", Box(stub.x0 - STUB, stub.y0, stub.x0 + 100, stub.y1))
        spot = stub.x0 - STUB + 300
        canvas.via("Metal2", "Metal3", spot, stub.cy)
        riser = Box(spot - COLUMN // 2, max(0, stub.cy - RISER), spot + COLUMN // 2, stub.cy + RISER)
        canvas.rect("Metal3", riser)
        ends.append(End(net, spot, riser.y0, riser.y1))
    for net in ("sl", "VMID", "VSSPA"):
        box = stack_ports[net].moved(stack_x, 0)
        ends.append(End(net, box.cx, box.y0, box.y1))

    # place the capacitors over the left blocks, straps on Metal5 and TopMetal1 to the channel
    drops = []
    y = 2000
    for name, top_net, bottom_net, side in CAPACITORS:
        outline, levels, pads = _capacitor(canvas, channel_x0 - CHANNEL_GAP, y, side, centres, top_net, bottom_net)
        drops += levels
        router.obstacles += pads
        y = outline.y1 + CAP_GAP

    # route the hooks, most constrained first
    for end in sorted(ends, key=lambda end: end.y1 - end.y0):
        router.hook(end)
    router.draw()

    # draw the channel columns
    spans = {}
    for net, y in [(end.net, y) for end, y in router.hooks] + drops:
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    missing = [net for net in CHANNEL if net not in spans]
    if missing:
        raise ValueError(f"nets that meet nothing in the channel: {', '.join(missing)}")
    columns = {}
    for net in CHANNEL:
        low, high = (0, height) if net in THROUGH else (spans[net][0] - HOOK, spans[net][1] + HOOK)
        columns[net] = Box(centres[net] - COLUMN // 2, low, centres[net] + COLUMN // 2, high)
        canvas.rect("Metal3", columns[net])

    # label the ports
    ports = {net: columns[net] for net in THROUGH + ["EN"]}
    for net in ("VDDPA", "VPARK"):
        ports[net] = stack_ports[net].moved(stack_x, 0)
    for net, box in ports.items():
        canvas.pin(net, "Metal3", Box(box.x0, box.y0, box.x1, box.y0 + 500))
    top = stack_ports["top"].moved(stack_x, 0)
    canvas.pin("top", "TopMetal1", Box(top.x0, top.y0, top.x0 + 2000, top.y0 + 2000))

    # mark the pitch that the array steps the unit by
    outline = Box(0, 0, -(-(stack_x + stack_width) // PITCH_GRID) * PITCH_GRID, height)
    canvas.rect("prBoundary", outline)
    return designs + [canvas.design], outline
