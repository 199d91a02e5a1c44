# MIM unit capacitor
from embgrid import sizing, templates
from embgrid.primitives.canvas import Box, Canvas

PLATE_MARGIN = 600  # the kit's cmim draws Metal5 this far beyond the MIM
STRAP = 3000


def draw(canvas=None, x=0, y=0, size=None):
    """Places a cap_cmim with its MIM lower left at (x, y) and returns the canvas and its plate boxes."""
    canvas = canvas or Canvas("cap_unit")
    width, length = size or sizing.unit_capacitor()
    params = {"w": width, "l": length}
    template = templates.cmim()
    canvas.pcell(template, params, x, y)
    w, l = round(width * 1000), round(length * 1000)
    top = Box(x + 250, y + 250, x + w - 250, y + l - 250)
    bottom = Box(x - PLATE_MARGIN, y - PLATE_MARGIN, x + w + PLATE_MARGIN, y + l + PLATE_MARGIN)
    return canvas, top, bottom


def array(canvas, rows, columns, gap=1000, size=None):
    """Places units on a common pitch with their top plates joined on TopMetal2.

    Returns the strap and the bottom plates, row by row.
    """
    width, length = size or sizing.unit_capacitor()
    pitch_x = round(width * 1000) + 2 * PLATE_MARGIN + gap
    pitch_y = round(length * 1000) + 2 * PLATE_MARGIN + gap
    bottoms, tops = [], []
    for row in range(rows):
        for column in range(columns):
            _, top, bottom = draw(canvas, column * pitch_x, row * pitch_y, size)
            tops.append(top)
            bottoms.append(bottom)

    # join the top plates through TopVia2
    strap = Box(tops[0].cx - STRAP // 2, tops[0].cy - STRAP // 2, tops[-1].cx + STRAP // 2, tops[-1].cy + STRAP // 2)
    canvas.rect("TopMetal2", strap)
    for top in tops:
        canvas.rect("TopVia2", Box(top.cx - 450, top.cy - 450, top.cx + 450, top.cy + 450))
    return strap, bottoms
