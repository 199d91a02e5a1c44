# Placement and routing grids
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from embgrid import tech, templates


def _routing(name, pitch_x, pitch_y, vlayer, hlayer, vwidth, hwidth, via):
    """A uniform routing grid with one via template at every crossing."""
    vgrid = OneDimGrid(name=f"{name}_v", scope=[0, pitch_x], elements=[0])
    hgrid = OneDimGrid(name=f"{name}_h", scope=[0, pitch_y], elements=[0])
    viamap = CircularMappingArray(elements=np.array([[via]]), dtype=object)
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([vwidth // 2]), hextension=CircularMapping([hwidth // 2]),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
        viamap=viamap, primary_grid="horizontal",
        vextension0=CircularMapping([vwidth // 2]), hextension0=CircularMapping([hwidth // 2]),
    )


def grids():
    """The placement grid and the routing grids of the library."""
    placement = PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, 5], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, 5], elements=[0]),
    )
    tracks = _routing("tracks", tech.TRACK_PITCH, tech.TRACK_PITCH, "Metal3", "Metal2", tech.TRACK_WIDTH,
                      tech.TRACK_WIDTH, templates.via_template("Metal2", "Metal3"))
    return {"placement": placement, "tracks": tracks}
