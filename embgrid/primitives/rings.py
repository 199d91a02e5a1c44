# Taps, guard rings and isolated tubs
from embgrid import tech, templates
from embgrid.primitives.canvas import Box

NTAP_WIDTH = tech.RULES["ntap.width"]
PTAP_WIDTH = 780
TUB_RING = 1200
TUB_NBL_INSET = 400   # nBuLay edge inside the NWell ring's outer edge
WELL_ENCLOSURE = 400  # NWell beyond the n+ ring's Activ


def tap(canvas, kind, x, y, width, height):
    """Places a ptap1 or ntap1 with its Activ lower left at (x, y) and returns its Metal1 box."""
    template = templates.ptap1() if kind == "ptap1" else templates.ntap1()
    params = {"w": width / 1000, "l": height / 1000}
    canvas.pcell(template, params, x, y)
    left, bottom, right, top = template.shapes(params).metal[0]
    return Box(left + x, bottom + y, right + x, top + y)


def tub(canvas, inner, ring=TUB_RING, top=0):
    """Draws an isolated p-well with nBuLay under inner and an NWell ring around it.

    The top argument widens the ring's upper side. Returns the ring's outer box.
    """
    outer = Box(inner.x0 - ring, inner.y0 - ring, inner.x1 + ring, inner.y1 + ring + top)
    canvas.rect("NWell", Box(outer.x0, outer.y0, outer.x1, inner.y0))
    canvas.rect("NWell", Box(outer.x0, inner.y1, outer.x1, outer.y1))
    canvas.rect("NWell", Box(outer.x0, inner.y0, inner.x0, inner.y1))
    canvas.rect("NWell", Box(inner.x1, inner.y0, outer.x1, inner.y1))
    canvas.rect("nBuLay", outer.grown(-TUB_NBL_INSET))
    return outer


def tap_ring(canvas, kind, outer, width):
    """A closed ring of ptap1 or ntap1 strips inside outer, with a closed Metal1 ring over them.

    Returns the Metal1 box of the lower side.
    """
    sides = [
        (outer.x0, outer.y0, outer.x1 - outer.x0, width),
        (outer.x0, outer.y1 - width, outer.x1 - outer.x0, width),
        (outer.x0, outer.y0 + width, width, outer.y1 - outer.y0 - 2 * width),
        (outer.x1 - width, outer.y0 + width, width, outer.y1 - outer.y0 - 2 * width),
    ]
    metals = [tap(canvas, kind, x, y, w, h) for x, y, w, h in sides]

    # join the strips' Metal1, which the PCells inset at their ends
    inset = metals[0].y0 - outer.y0
    ring = outer.grown(-inset)
    band = metals[0].y1 - metals[0].y0
    for box in (Box(ring.x0, ring.y0, ring.x1, ring.y0 + band), Box(ring.x0, ring.y1 - band, ring.x1, ring.y1),
                Box(ring.x0, ring.y0, ring.x0 + band, ring.y1), Box(ring.x1 - band, ring.y0, ring.x1, ring.y1)):
        canvas.rect("Metal1", box)
    return metals[0]


def guard_ring(canvas, inner, gap=1000):
    """A closed p+ ring around inner, inside a closed NWell ring with its n+ tap ring.

    Returns the Metal1 box of the p+ ring's lower side, the same of the n+ ring, and the outer box.
    """
    ptap_outer = inner.grown(PTAP_WIDTH)
    ptap_metal = tap_ring(canvas, "ptap1", ptap_outer, PTAP_WIDTH)
    well_inner = ptap_outer.grown(gap)
    ntap_outer = well_inner.grown(NTAP_WIDTH + WELL_ENCLOSURE)
    ntap_metal = tap_ring(canvas, "ntap1", ntap_outer.grown(-WELL_ENCLOSURE), NTAP_WIDTH)
    for box in (Box(ntap_outer.x0, ntap_outer.y0, ntap_outer.x1, well_inner.y0),
                Box(ntap_outer.x0, well_inner.y1, ntap_outer.x1, ntap_outer.y1),
                Box(ntap_outer.x0, well_inner.y0, well_inner.x0, well_inner.y1),
                Box(well_inner.x1, well_inner.y0, ntap_outer.x1, well_inner.y1)):
        canvas.rect("NWell", box)
    return ptap_metal, ntap_metal, ntap_outer
