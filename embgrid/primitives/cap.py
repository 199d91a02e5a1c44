# MIM unit capacitor
from embgrid import sizing, templates
from embgrid.primitives.canvas import Box, Canvas

PLATE_MARGIN = 600  # the kit's cmim draws Metal5 this far beyond the MIM


def draw(canvas=None, x=0, y=0, size=None):
    """A cap_cmim with its MIM lower left at (x, y); returns the top plate and bottom plate boxes."""
    canvas = canvas or Canvas("cap_unit")
    width, length = size or sizing.unit_capacitor()
    params = {"w": width, "l": length}
    template = templates.cmim()
    canvas.pcell(template, params, x, y)
    w, l = round(width * 1000), round(length * 1000)
    top = Box(x + 250, y + 250, x + w - 250, y + l - 250)
    bottom = Box(x - PLATE_MARGIN, y - PLATE_MARGIN, x + w + PLATE_MARGIN, y + l + PLATE_MARGIN)
    return canvas, top, bottom
