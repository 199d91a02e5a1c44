# Taps, guard rings and isolated tubs
from embgrid import templates
from embgrid.primitives.canvas import Box

NTAP_WIDTH = 1000   # the kit's ntap1 draws nBuLay, whose minimum width is 1 um
PTAP_WIDTH = 780
TUB_RING = 1200
TUB_NBL_INSET = 400  # nBuLay edge inside the NWell ring's outer edge


def tap(canvas, kind, x, y, width, height):
    """A ptap1 or ntap1 with its Activ lower left at (x, y); returns its Metal1 box."""
    template = templates.ptap1() if kind == "ptap1" else templates.ntap1()
    params = {"w": width / 1000, "l": height / 1000}
    canvas.pcell(template, params, x, y)
    left, bottom, right, top = template.shapes(params).metal[0]
    return Box(left + x, bottom + y, right + x, top + y)


def tub(canvas, inner, ring=TUB_RING, top=0):
    """An isolated p-well: nBuLay under inner, closed by an NWell ring; top widens the ring's upper side.

    Returns the ring's outer box.
    """
    outer = Box(inner.x0 - ring, inner.y0 - ring, inner.x1 + ring, inner.y1 + ring + top)
    canvas.rect("NWell", Box(outer.x0, outer.y0, outer.x1, inner.y0))
    canvas.rect("NWell", Box(outer.x0, inner.y1, outer.x1, outer.y1))
    canvas.rect("NWell", Box(outer.x0, inner.y0, inner.x0, inner.y1))
    canvas.rect("NWell", Box(inner.x1, inner.y0, outer.x1, inner.y1))
    canvas.rect("nBuLay", outer.grown(-TUB_NBL_INSET))
    return outer


def tap_ring(canvas, kind, outer, width):
    """A closed ring of ptap1 or ntap1 strips inside outer; returns the Metal1 boxes."""
    sides = [
        (outer.x0, outer.y0, outer.x1 - outer.x0, width),
        (outer.x0, outer.y1 - width, outer.x1 - outer.x0, width),
        (outer.x0, outer.y0 + width, width, outer.y1 - outer.y0 - 2 * width),
        (outer.x1 - width, outer.y0 + width, width, outer.y1 - outer.y0 - 2 * width),
    ]
    return [tap(canvas, kind, x, y, w, h) for x, y, w, h in sides]
