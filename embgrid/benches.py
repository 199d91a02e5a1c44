# Unit bench decks
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from embgrid import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pa_unit"
CELL_FILES = ["cap_unit", "cascode_stack", "pa_stack", "pa_unit"]

LO_EDGE_S = 20e-12
STEP_S = 2e-12

# Rail ramp of the power-up runs. A regulator ramps in microseconds, which
# the bench cannot afford, so the ramp is the slowest that keeps a run short.
RAMP_S = 200e-9
DIGITAL_RAMP_S = 5e-9
RAMP_STEP_S = 10e-12

# Carrier periods before the first EN change of a window run, and between its two changes
SETTLE_PERIODS = 6
HOLD_PERIODS = 8

# The code register changes EN at this time after an LO fall, and each EN edge arrives
# within EN_SPREAD_S after it
EN_PHASE_S = 0.5 / sizing.CARRIER_HZ
EN_SPREAD_S = 34e-12


@dataclass(frozen=True)
class Case:
    name: str
    source: str
    stop: float
    start: float
    rails: bool = True
    load: bool = True
    array: bool = False
    row_parked: bool = False
    operating_point: bool = False
    code: int = 0
    late: bool = False
    vddd_at: float = 0.0
    step: float = STEP_S


def cases():
    period = 1.0 / sizing.CARRIER_HZ
    window_stop = (SETTLE_PERIODS + 2 * HOLD_PERIODS) * period
    result = [Case("switching", "switching", 6e-9, 3e-9)]
    result += [Case(f"parked{code}", "parked", 4e-9, 1.5e-9, load=False, operating_point=True, code=code)
               for code in (8, 32, 63)]
    result += [Case("window_early", "window", window_stop, 2e-9, load=False, array=True),
               Case("window_late", "window", window_stop, 2e-9, load=False, array=True, late=True)]
    result += [Case("powerup_vddd_late", "powerup", RAMP_S + 20e-9, 0.0, rails=False, load=False,
                    vddd_at=RAMP_S + 5e-9, step=RAMP_STEP_S, row_parked=True),
               Case("powerup_no_vddd", "powerup", RAMP_S + 10e-9, 0.0, rails=False, load=False, vddd_at=1.0,
                    step=RAMP_STEP_S, row_parked=True)]
    return result


def case(name):
    for entry in cases():
        if entry.name == name:
            return entry
    raise ValueError(f"the unit bench has no case {name!r}")


def en_delay(late):
    """Time of a window run's EN edges after an LO fall, in s: the earliest or the latest that the code register gives."""
    return EN_PHASE_S + (EN_SPREAD_S if late else 0.0)


def top_swing(code, corner_name, path=sizing.SPEC_PATH):
    """Fundamental amplitude of the joined top plates at `code`, in V."""
    return abs(sizing.loaded_state(code, corner_name, path).rf)


def load_values(path=sizing.SPEC_PATH):
    """The matching network with every impedance times the unit count."""
    network = sizing.design_network(path)
    omega = 2.0 * math.pi * network.frequency
    scale = sizing.UNITS
    return {
        "l1": network.l1 * scale,
        "r1": omega * network.l1 / network.q * scale,
        "c2": network.c2 / scale,
        "l3": network.l3 * scale,
        "r3": omega * network.l3 / network.q * scale,
        "rload": network.load * scale,
    }


def array_values(corner_name, path=sizing.SPEC_PATH):
    """The matching network at full scale and the other 63 units at the corner, for the window runs."""
    network = sizing.design_network(path)
    omega = 2.0 * math.pi * network.frequency
    entry = sizing.corner(corner_name, path)
    others = sizing.UNITS - 1
    return {
        "l1": network.l1,
        "r1": omega * network.l1 / network.q,
        "c2": network.c2,
        "l3": network.l3,
        "r3": omega * network.l3 / network.q,
        "rload": network.load,
        "rrest": sizing.unit_ron(corner_name) / others,
        "crest": others * sizing.CAP_CORNER_SCALE[entry.cap] * sizing.unit_capacitance(path),
    }


def _params(values):
    return "\n".join(f".param {key}={value:.6g}" for key, value in values.items())


def row_load(parked=False, parts=None):
    """The final gates of the other units of the row, as loads on lo_h and lo_l, switching or parked."""
    parts = parts or sizing.drivers()
    nand, nor = netlist.held_nand(*parts["gp"], parts["gp_hold"])[0], netlist.split_nor(*parts["gn"])[0]
    enable, gate_off, park = ("VMID", "VMID", "VMID") if parked else ("VDRV", "VSSPA", "VREF")
    lines = [f"* the final gates of the row's other units, {'parked' if parked else 'switching'}, load lo_h and lo_l"]
    for index in range(1, sizing.ROW_UNITS):
        lines.append(f"Xload_gp{index} lo_h {enable} load_gp{index} VDRV VMID {nand}")
        lines.append(f"Xload_gn{index} lo_l {gate_off} {park} load_gn{index} VMID VSSPA {nor}")
    return lines


def without_unit(target):
    """Writes the unit's schematic file without pa_unit itself, for a deck that takes the unit from an extraction."""
    text = (ROOT / "cells" / "pa_unit.spice").read_text()
    found = re.search(r"^\.subckt pa_unit .*?^\.ends\n", text, re.MULTILINE | re.DOTALL)
    if found is None:
        raise ValueError("cells/pa_unit.spice holds no pa_unit")
    target = Path(target)
    target.write_text("* cells/pa_unit.spice without pa_unit, written by python -m embgrid.benches\n"
                      + text[:found.start()] + text[found.end():])
    return target


def deck(corner_name, case_name, path=sizing.SPEC_PATH, unit=None, folder=None, cells=None, drivers=None):
    """The run deck. With a unit netlist, pa_unit comes from it and the rest of the cells from a copy in folder.

    cells, a list of cell files, stands in for the schematic's, and drivers for the sizes of
    the row's other units' final gates, for a study of other sizes.
    """
    entry = sizing.corner(corner_name, path)
    run = case(case_name)
    osdi, models = sizing._kit_paths()
    period = 1.0 / sizing.CARRIER_HZ
    values = {"vdd": entry.vdd, "vmid": entry.vmid, "vpark": entry.vpark, "vddd": entry.vddd,
              "f0": sizing.CARRIER_HZ, "per": period, "tlo": LO_EDGE_S}
    if run.load:
        values.update(load_values(path))
    if run.array:
        values.update(array_values(corner_name, path))
    if run.source == "parked":
        values["swing"] = top_swing(run.code, corner_name, path)
    if run.source == "window":
        values["ton"] = SETTLE_PERIODS * period
        values["toff"] = (SETTLE_PERIODS + HOLD_PERIODS) * period
        values["ten"] = en_delay(run.late)
    if run.source == "powerup":
        values["tramp"] = RAMP_S
        values["tddd"] = run.vddd_at
        values["tdddramp"] = DIGITAL_RAMP_S

    if cells is not None and unit is not None:
        raise ValueError("a deck takes either cell files or a unit netlist")
    parts = [f"{ROOT / 'cells' / name}.spice" for name in CELL_FILES] + [BENCH / "unit.cir"]
    if cells is not None:
        parts = [*cells, BENCH / "unit.cir"]
    if unit is not None:
        if not Path(unit).is_file():
            raise ValueError(f"unit netlist {unit} not found")
        parts = [without_unit(Path(folder).resolve() / "cells.spice"), Path(unit).resolve(), BENCH / "unit.cir"]
    if run.rails:
        parts.append(BENCH / "rails_dc.cir")
    if run.load:
        parts.append(BENCH / "load.cir")
    if run.array:
        parts.append(BENCH / "array.cir")
    parts.append(BENCH / "cases" / f"{run.source}.cir")

    control = (BENCH / "unit.control").read_text().split("\n", 1)[1].format(
        osdi=osdi, step=f"{run.step:g}", stop=f"{run.stop:g}",
        operating_point="op\nwrite op.raw" if run.operating_point else "")
    lines = [
        f"* pa_unit bench, {run.name} at {entry.name}, written by python -m embgrid.benches from benches/pa_unit",
        f".lib {models} mos_{entry.process}",
        f".lib {models.parent / 'cornerCAP.lib'} cap_{entry.cap}",
        f".temp {entry.temp:g}",
        ".options reltol=1e-4",
        _params(values),
        *(f".include {part}" for part in parts),
        *row_load(run.row_parked, drivers),
        control.rstrip(),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m embgrid.benches")
    parser.add_argument("corner")
    parser.add_argument("case")
    parser.add_argument("--unit", help="flat pa_unit netlist to simulate in place of the schematic")
    parser.add_argument("--folder", default=".", help="run folder, for the cells that the deck includes")
    arguments = parser.parse_args(argv)
    sys.stdout.write(deck(arguments.corner, arguments.case, unit=arguments.unit, folder=arguments.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
