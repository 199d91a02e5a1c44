# SG13G2 technology
import os
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"

# GDS layer and datatype of each drawn layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}
PIN = 2
LABEL = 25


# rules that the templates and primitives build on, in nm
RULES = {
    "finger.min": 300,      # the kit's PCells draw broken devices below this or off the 10 nm grid
    "finger.max": 10000,
    "finger.grid": 10,
    "ntap.width": 1000,     # NBL.a, since ntap1 draws nBuLay
    "NW.b1": 1800,          # NWell space, different nets
    "NBL.c": 3200,          # nBuLay space, different nets
    "NBL.d": 2200,          # nBuLay to NWell, different nets
}

# supply and signal tracks on Metal3 over Metal2
TRACK_PITCH = 500
TRACK_WIDTH = 800


def check_finger(w_um, ng):
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise ValueError(f"ng = {ng!r} must be a positive integer")
    finger = w_um / ng
    nm = round(finger * 1000)
    if abs(finger * 1000 - nm) > 1e-6 or nm % RULES["finger.grid"]:
        raise ValueError(f"finger width {finger:.6g} um is not a multiple of {RULES['finger.grid']} nm")
    if not RULES["finger.min"] <= nm <= RULES["finger.max"]:
        raise ValueError(f"finger width {finger:.4g} um is outside {RULES['finger.min']} to {RULES['finger.max']} nm")
    return finger


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(root, KIT)
    if not folder.is_dir():
        raise FileNotFoundError(f"kit {KIT} not found under {root}")
    return folder


def check_kit(name):
    """Refuses a kit other than SG13G2 and returns the kit folder."""
    if name != KIT:
        raise ValueError(f"unknown kit {name!r}: embgrid supports {KIT} only")
    return pdk_root()


def load_pcells():
    """Registers the kit's SG13_dev PCell library with klayout.db, once."""
    import klayout.db as db
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    python = pdk_root() / "libs.tech" / "klayout" / "python"
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The kit's PCell code imports pya, which klayout.db serves in a plain Python.
    sys.modules.setdefault("pya", db)

    # The kit writes each preprocessed PCell module to a fixed name in the temp folder and
    # removes it after the import, so two processes that load at once delete each other's
    # file. Load into a private folder instead.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="embgrid_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"the kit's {LIBRARY} PCell library did not register")
    return library
