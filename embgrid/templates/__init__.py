# Device templates over the SG13_dev PCells
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from embgrid import tech


def _um(value):
    return f"{value:.3f}u".replace(".000u", "u")


@dataclass(frozen=True)
class Geometry:
    """The box of a PCell variant as drawn and the shapes that routing needs, in nm."""
    bbox: tuple
    activ: tuple
    strips: tuple   # Metal1 source and drain strips, left to right, as (x0, y0, x1, y1)
    gates: tuple    # GatPoly fingers, left to right
    metal: tuple    # every Metal1 box


@lru_cache(maxsize=None)
def geometry(cellname, **params):
    """Draws one PCell variant in a scratch layout and reads its shapes."""
    import klayout.db as db

    tech.load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cellname, tech.LIBRARY, dict(params))
    if cell is None:
        raise ValueError(f"the kit has no PCell {cellname!r}")

    def boxes(name):
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            return ()
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return tuple(sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each())))

    bbox = cell.bbox()
    activ = boxes("Activ")
    metal = boxes("Metal1")
    gates = boxes("GatPoly")
    strips = metal if cellname in ("nmos", "pmos") else ()
    return Geometry((bbox.left, bbox.bottom, bbox.right, bbox.top), activ[0] if activ else (), strips, gates, metal)


def _pcell_params(cellname, params):
    """Kit parameters of a PCell, with sizes in um turned into the kit's strings."""
    if cellname in ("nmos", "pmos"):
        tech.check_finger(params["w"], params["ng"])
        return {"w": _um(params["w"]), "l": _um(params["l"]), "ng": str(int(params["ng"]))}
    if cellname in ("ptap1", "ntap1", "cmim"):
        return {"w": _um(params["w"]), "l": _um(params["l"])}
    if cellname == "via_stack":
        return dict(params)
    raise ValueError(f"no template for PCell {cellname!r}")


class PCellTemplate(ParameterizedInstanceTemplate):
    """A laygo2 template whose instances are SG13_dev PCell variants."""

    def __init__(self, cellname):
        self.pcell = cellname
        super().__init__(libname=tech.LIBRARY, cellname=cellname, bbox_func=self._bbox, pins_func=self._pins)

    def kit_params(self, params):
        return _pcell_params(self.pcell, params or {})

    def shapes(self, params):
        return geometry(self.pcell, **self.kit_params(params))

    def _bbox(self, params):
        x0, y0, x1, y1 = self.shapes(params).bbox
        return np.array([[x0, y0], [x1, y1]])

    def _pins(self, params):
        shapes = self.shapes(params)
        pins = {}
        for index, (x0, y0, x1, y1) in enumerate(shapes.strips):
            pins[f"SD{index}"] = Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=["Metal1", "pin"], netname=f"SD{index}")
        for index, (x0, y0, x1, y1) in enumerate(shapes.gates):
            pins[f"G{index}"] = Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=["GatPoly", "pin"], netname=f"G{index}")
        return pins


@lru_cache(maxsize=None)
def template(cellname):
    return PCellTemplate(cellname)


def nmos():
    return template("nmos")


def pmos():
    return template("pmos")


def ptap1():
    return template("ptap1")


def ntap1():
    return template("ntap1")


def cmim():
    return template("cmim")


class ViaTemplate(PCellTemplate):
    """A via_stack from one metal to another, with its cut array given as columns and rows in params."""

    def __init__(self, bottom, top):
        self.layers = {"b_layer": bottom, "t_layer": top}
        super().__init__("via_stack")
        self.name = f"via_{bottom}_{top}"

    def kit_params(self, params):
        params = params or {}
        return {**self.layers, "vn_columns": int(params.get("columns", 1)), "vn_rows": int(params.get("rows", 1))}


@lru_cache(maxsize=None)
def via_template(bottom, top):
    return ViaTemplate(bottom, top)
