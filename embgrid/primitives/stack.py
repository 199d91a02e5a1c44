# Stacked cascode switch with its park clamps
import math

import numpy as np

from embgrid import sizing, tech
from embgrid.primitives.canvas import Box, Canvas
from embgrid.primitives.mos import mos
from embgrid.primitives.rings import NTAP_WIDTH, PTAP_WIDTH, TUB_NBL_INSET, TUB_RING, tap, tub

DEVICE_X = 6000       # left Activ edge of every device
TAP_GAP = 600         # tap Activ to device Activ
TUB_MARGIN = 600      # tub ring to the Activ inside it
WELL_MARGIN = 600     # NWell beyond its Activ
GATE_ROOM = 800       # below a device's Activ, for its gate poly and line
BAND_GAP = 3500       # between wells or tubs on different nets
TRACK = tech.TRACK_WIDTH
TRACKS = {"out": 13600, "mid": 15100, "supply": 16600, "sl": 600}   # left edges, with centres on the track grid


def _track(canvas, column, y0, y1):
    """A Metal3 track routed on the track grid, its ends rounded outward to the grid."""
    pitch = tech.TRACK_PITCH
    centre = TRACKS[column] + TRACK // 2
    if centre % pitch:
        raise ValueError(f"track {column} at {centre} nm is off the {pitch} nm track grid")
    low, high = math.floor(y0 / pitch), math.ceil(y1 / pitch)
    canvas.design.route(grid=canvas.tracks, mn=[np.array([centre // pitch, low]), np.array([centre // pitch, high])])
    return Box(centre - TRACK // 2, low * pitch, centre + TRACK // 2, high * pitch)


def _to_track(canvas, bar, column):
    """Runs a Metal2 bar to a track and drops a Via2 column there."""
    x = TRACKS[column]
    if column == "sl":
        canvas.rect("Metal2", Box(x, bar.y0, bar.x0, bar.y1))
    else:
        canvas.rect("Metal2", Box(bar.x1, bar.y0, x + TRACK, bar.y1))
    rows = max(1, (bar.y1 - bar.y0 - 290) // 410 + 1)
    canvas.via("Metal2", "Metal3", x + TRACK // 2, bar.cy, rows=rows)


def _to_left(canvas, line):
    """Runs a gate line to the cell's left edge, where the level above picks it up, and returns the stub."""
    stub = Box(0, line.y0, line.x0, line.y1)
    canvas.rect("Metal2", stub)
    return stub


def _tapped(canvas, kind, name, device, y, tap_width):
    """A device with its body tap to the left, joined to the source bar."""
    tap_x = DEVICE_X - TAP_GAP - tap_width
    placed = mos(canvas, name, device, DEVICE_X, y, tap_width=TAP_GAP + tap_width)
    height = placed.activ.y1 - placed.activ.y0
    metal = tap(canvas, kind, tap_x, y, tap_width, height)
    canvas.via("Metal1", "Metal2", metal.cx, placed.source_bar.cy,
               rows=max(1, (placed.source_bar.y1 - placed.source_bar.y0 - 290) // 410 + 1))
    return placed, Box(tap_x, y, DEVICE_X, y + height)


def draw(canvas=None, devices=None):
    """Draws the stack and returns the canvas and the box that carries each port."""
    canvas = canvas or Canvas("cascode_stack")
    devices = devices or sizing.stack()
    ports = {}

    # place MN1 on the substrate
    y = GATE_ROOM + 200
    mn1, _ = _tapped(canvas, "ptap1", "MN1", devices["MN1"], y, PTAP_WIDTH)

    # place MN2 in its tub on midn and CN in the tub ring's wide top on VMID
    inner_y0 = mn1.activ.y1 + BAND_GAP // 2 + TUB_RING
    mn2, tap_box = _tapped(canvas, "ptap1", "MN2", devices["MN2"], inner_y0 + GATE_ROOM, PTAP_WIDTH)
    inner = Box(tap_box.x0 - TUB_MARGIN, inner_y0, mn2.activ.x1 + TUB_MARGIN, mn2.activ.y1 + TUB_MARGIN)
    cn, _ = _tapped(canvas, "ntap1", "CN", devices["CN"], inner.y1 + GATE_ROOM + 200, NTAP_WIDTH)
    top = cn.activ.y1 + WELL_MARGIN - inner.y1 - TUB_RING
    lower_tub = tub(canvas, Box(inner.x0, inner.y0, max(inner.x1, cn.activ.x1 + WELL_MARGIN - TUB_RING), inner.y1), top=top)

    # place MP2 in its own NWell on midp
    well_y0 = lower_tub.y1 + BAND_GAP
    mp2, tap_box = _tapped(canvas, "ntap1", "MP2", devices["MP2"], well_y0 + GATE_ROOM + 200, NTAP_WIDTH)
    canvas.rect("NWell", Box(tap_box.x0 - WELL_MARGIN, well_y0, mp2.activ.x1 + WELL_MARGIN, mp2.activ.y1 + WELL_MARGIN))

    # place MP1 in the VDDPA NWell, which also rings CP's tub
    well_y0 = mp2.activ.y1 + WELL_MARGIN + BAND_GAP
    mp1, mp1_tap = _tapped(canvas, "ntap1", "MP1", devices["MP1"], well_y0 + GATE_ROOM + 200, NTAP_WIDTH)

    # place CP in its tub on VPARK, directly above
    inner_y0 = mp1.activ.y1 + WELL_MARGIN + TUB_RING
    cp, cp_tap = _tapped(canvas, "ptap1", "CP", devices["CP"], inner_y0 + GATE_ROOM, PTAP_WIDTH)
    x0 = min(mp1_tap.x0 - WELL_MARGIN, cp_tap.x0 - TUB_MARGIN - TUB_RING)
    x1 = max(mp1.activ.x1 + WELL_MARGIN, cp.activ.x1 + TUB_MARGIN + TUB_RING)
    inner = Box(x0 + TUB_RING, inner_y0, x1 - TUB_RING, cp.activ.y1 + TUB_MARGIN)
    upper_tub = tub(canvas, inner)
    canvas.rect("NWell", Box(x0, well_y0, x1, upper_tub.y0))

    # cover the well and the tub with nBuLay
    # The kit derives nBuLay under wide NWell, so one drawn nBuLay spans the well and the tub to leave no notch (NBL.b).
    canvas.rect("nBuLay", Box(x0 + TUB_NBL_INSET, well_y0 + TUB_NBL_INSET, x1 - TUB_NBL_INSET, upper_tub.y0 + TUB_NBL_INSET))

    # route the out, midn and midp tracks
    out = _track(canvas, "out", mn2.drain_bar.y0, mp2.drain_bar.y1)
    _to_track(canvas, mn2.drain_bar, "out")
    _to_track(canvas, mp2.drain_bar, "out")
    _track(canvas, "mid", mn1.drain_bar.y0, cn.drain_bar.y1)
    for bar in (mn1.drain_bar, mn2.source_bar, cn.drain_bar):
        _to_track(canvas, bar, "mid")
    _track(canvas, "mid", mp2.source_bar.y0, cp.drain_bar.y1)
    for bar in (mp2.source_bar, mp1.drain_bar, cp.drain_bar):
        _to_track(canvas, bar, "mid")

    # route the supply tracks, one stretch per rail
    ports["VSSPA"] = _track(canvas, "supply", mn1.source_bar.y0, mn1.source_bar.y1)
    _to_track(canvas, mn1.source_bar, "supply")
    ports["VMID"] = _track(canvas, "supply", mn2.gate_line.y0, cn.source_bar.y1)
    _to_track(canvas, mn2.gate_line, "supply")
    _to_track(canvas, cn.source_bar, "supply")
    ports["VDDPA"] = _track(canvas, "supply", mp1.source_bar.y0, mp1.source_bar.y1)
    _to_track(canvas, mp1.source_bar, "supply")
    ports["VPARK"] = _track(canvas, "supply", cp.source_bar.y0, cp.source_bar.y1)
    _to_track(canvas, cp.source_bar, "supply")

    # run the gate lines to the left edge and join sl on its own track
    ports["gn"] = _to_left(canvas, mn1.gate_line)
    ports["gp"] = _to_left(canvas, mp1.gate_line)
    ports["sh"] = _to_left(canvas, cp.gate_line)
    ports["sl"] = _track(canvas, "sl", cn.gate_line.y0, mp2.gate_line.y1)
    _to_track(canvas, cn.gate_line, "sl")
    _to_track(canvas, mp2.gate_line, "sl")
    ports["out"] = out
    return canvas, ports


def label(canvas, ports, layers):
    """Pins with labels, a small square on each port's metal."""
    for net, box in ports.items():
        layer = layers.get(net, "Metal3")
        size = min(box.x1 - box.x0, box.y1 - box.y0, 600)
        canvas.pin(net, layer, Box(box.x0, box.y0, box.x0 + size, box.y0 + size))
