# Drawing on a laygo2 design in nm
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from embgrid import grids, templates


@dataclass
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def cx(self):
        return (self.x0 + self.x1) // 20 * 10

    @property
    def cy(self):
        return (self.y0 + self.y1) // 20 * 10

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class Canvas:
    """A laygo2 design with short calls for rectangles, vias, PCells and labelled pins."""

    def __init__(self, name):
        self.design = Design(name=name, libname="embgrid")
        self.count = 0
        found = grids.grids()
        self.placement = found["placement"]
        self.tracks = found["tracks"]

    def _name(self, stem):
        self.count += 1
        return f"{stem}{self.count}"

    def rect(self, layer, box):
        if box.x1 <= box.x0 or box.y1 <= box.y0:
            raise ValueError(f"empty {layer} rectangle {box}")
        self.design.append(Rect(xy=np.array([[box.x0, box.y0], [box.x1, box.y1]]), layer=[layer, "drawing"], name=self._name("R")))

    def pcell(self, template, params, x, y, transform="R0", name=None):
        """Places a PCell variant on the placement grid with its lower left origin at (x, y)."""
        instance = template.generate(name=name or self._name("I"), params=dict(params), transform=transform)
        instance.params["kit"] = template.kit_params(params)
        self.design.place(inst=instance, grid=self.placement, mn=self.placement.mn(np.array([x, y])))
        return instance

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via_stack centred at (x, y) from metal bottom up to metal top."""
        return self.pcell(templates.via_template(bottom, top), {"columns": columns, "rows": rows}, x, y)

    def pin(self, net, layer, box):
        self.design.append(Pin(xy=np.array([[box.x0, box.y0], [box.x1, box.y1]]), layer=[layer, "pin"], netname=net,
                               name=self._name(f"pin_{net}_")))
