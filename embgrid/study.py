# Array simulation cost study
import argparse
import heapq
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embgrid import benches, netlist, sizing, tech, views
from embgrid.measure.raw import OPERATING_POINT, TRANSIENT, read_raw
from embgrid.measure.stress import netlist_devices, sliding_rms
from embgrid.measure.unit import _vector as read_vector
from embgrid.measure.unit import crossings, fundamental

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "study" / "array64.sp"
CELL_FILES = ["cap_unit", "cascode_stack", "pa_stack", "pa_unit"]
CORNER = "tt"

ROWS = sizing.UNITS // sizing.ROW_UNITS
PERIOD_S = 1.0 / sizing.CARRIER_HZ
LO_EDGE_S = 20e-12
STEP_S = 2e-12
STOP_S = 10e-9
AVERAGE_S = 2e-9
FEED_OHM = 1.0

# The CI budgets were measured with a 5 ps maximum step, so the study uses it too
MAX_STEP_S = 5e-12

# CI runs and limits
AMAM_RUNS = 9
AMAM_NS = 36.0
PA_RUNS = 6
PA_NS = 10.0
CI_CORES = (8, 4, 2)
CI_LIMIT_MIN = {8: 45, 4: 60, 2: 60}
LAYOUT_CHECKS_MIN = 10
LAYOUT_CHECKS_CORES = 8

RESULT = re.compile(r"^i_vddpa_ma\s*=\s*(\S+)", re.MULTILINE)
FAILURES = ("timestep too small", "simulation(s) aborted", "error:", "fatal")

# Unit netlists and run folders
STUDY = ROOT / "benches" / "study"
RUNS = ROOT / "build" / "study"
SCHEMATIC_UNIT = ROOT / "cells" / "pa_unit.spice"
UNIT_CELL = "pa_unit"
UNIT_PORTS = ("VDDPA", "VDRV", "VMID", "VPARK", "VSSPA", "VDDD", "VSSD", "VREF", "lo_l", "lo_h", "EN", "top")
SHARED_CELLS = ("pa_row", "sl_reference")
SHARED_FILE = "schematic_cells.spice"
UNIT_FILE = "pa_unit.spice"
COPIES = (1, 64)
NGSPICE_TIMEOUT_S = 6 * 3600
JOBS = 4

# AM-AM staircase
STAIRCASE_CODES = (8, 16, 24, 32, 40, 48, 56, 63)
STAIRCASE_CORNERS = ("tt", "slow_hot")
FEEDS = ("feed", "ideal")
LOAD_NODE = "v(out)"
VREF_NODE = "v(vref)"
STAIRCASE_RAW = "staircase.raw"
RESULTS = STUDY / "staircase_results.txt"
SETTLED_LSB = 0.05

# Carrier periods of the first code, which starts the carrier, and of every later code.
# A later code needs about 7 periods at slow_hot before its new units' en_h reaches VDRV
# and the level steps, and VREF then returns to its level with a time constant of about
# 2 ns; with 16 periods the slow_hot codes still moved 0.05 to 0.11 LSB between their
# last two periods.
FIRST_PERIODS = 16
CODE_PERIODS = 24


class StudyError(RuntimeError):
    pass


def _time(seconds):
    return f"{seconds * 1e12:g}p" if seconds < 1e-9 else f"{seconds * 1e9:g}n"


def _params(values):
    return "\n".join(f".param {key}={value:.6g}" for key, value in values.items())


def _values(entry, path, scale=1.0, feed=True, mim_scale=1.0):
    """Rails, carrier, network and VPARK feed of a study deck.

    scale multiplies every impedance, so that fewer copies see the share of
    the array's load that 64 would see.
    """
    network = sizing.design_network(path)
    omega = 2.0 * math.pi * network.frequency
    values = {
        "vdd": entry.vdd, "vmid": entry.vmid, "vpark": entry.vpark, "vddd": entry.vddd,
        "per": PERIOD_S, "tlo": LO_EDGE_S,
        "l1": network.l1 * scale, "r1": omega * network.l1 / network.q * scale, "c2": network.c2 / scale,
        "l3": network.l3 * scale, "r3": omega * network.l3 / network.q * scale, "rload": network.load * scale,
    }
    if feed:
        decap = sizing.design_vpark_decap(path)
        values.update(lfeed=sizing.VPARK_FEED_HENRY * scale, rfeed=FEED_OHM * scale,
                      cdec=mim_scale * decap.capacitance / scale)
    return values


def _kit_lines(entry, models):
    return [
        f".lib {models} mos_{entry.process}",
        f".lib {models.parent / 'cornerCAP.lib'} cap_{entry.cap}",
        f".temp {entry.temp:g}",
        ".options reltol=1e-4",
    ]


def _circuit(enables, feed=True):
    """Reference, rows, units, network, VPARK and rails; enables holds the EN net of every unit."""
    rows = math.ceil(len(enables) / sizing.ROW_UNITS)
    lines = [
        "* parked-level reference and row buffers",
        "xref VPARK VMID VSSPA VREF sl_reference",
        *(f"xrow{row} VDRV VMID VSSPA LO lo_l{row} lo_h{row} pa_row" for row in range(rows)),
        "",
        "* units, top plates joined at rf",
    ]
    for unit, enable in enumerate(enables):
        row = unit // sizing.ROW_UNITS
        lines.append(f"xunit{unit} VDDPA VDRV VMID VPARK VSSPA VDDD VSSD VREF lo_l{row} lo_h{row} {enable} rf pa_unit")
    lines += [
        "",
        "* matching network into 50 ohm",
        "l1 rf n1 'l1'",
        "r1 n1 n2 'r1'",
        "c2 n2 0 'c2'",
        "l3 n2 n3 'l3'",
        "r3 n3 out 'r3'",
        "rload out 0 'rload'",
        "",
    ]
    if feed:
        lines += [
            "* VPARK feed and decap",
            "vpark pk 0 'vpark'",
            "lvpark pk pkl 'lfeed'",
            "rvpark pkl VPARK 'rfeed'",
            "cvpark VPARK 0 'cdec'",
        ]
    else:
        lines += ["* VPARK from an ideal source", "vpark VPARK 0 'vpark'"]
    lines += [
        "",
        "* rails",
        "vsspa VSSPA 0 0",
        "vssd VSSD 0 0",
        "vddpa VDDPA 0 'vdd'",
        "vdrv VDRV 0 'vdd'",
        "vmid VMID 0 'vmid'",
        "vddd VDDD 0 'vddd'",
        "",
    ]
    return lines


def _speed_control(osdi):
    return [
        ".control",
        f"pre_osdi {osdi}",
        "option num_threads=1",
        f"* {MAX_STEP_S * 1e12:g} ps maximum step, as in the CI budgets",
        f"tran {_time(STEP_S)} {_time(STOP_S)} 0 {_time(MAX_STEP_S)}",
        f"meas tran i_vddpa avg i(vddpa) from={_time(STOP_S - AVERAGE_S)} to={_time(STOP_S)}",
        "let i_vddpa_ma = -1000*i_vddpa",
        "print i_vddpa_ma",
        ".endc",
        ".end",
    ]


SWITCHING = [
    "* every unit switching, carrier running",
    "ven EN 0 'vddd'",
    "vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')",
    "",
]


def deck(path=sizing.SPEC_PATH):
    """The study deck of the whole array, as text."""
    entry = sizing.corner(CORNER, path)
    osdi, models = sizing._kit_paths()
    lines = [
        f"* pa_unit array study deck at {entry.name}, code 64, generated by python -m embgrid.study deck",
        "*",
        f"* {sizing.UNITS} schematic pa_unit instances, {ROWS} pa_row carrier buffers and one",
        "* sl_reference switch into the matching network with every EN high. VPARK",
        "* comes from an ideal source through the 1 nH, 1 ohm feed. The deck measures",
        "* simulation speed, so the VPARK decap is an ideal capacitor of the figure",
        "* that python -m embgrid.sizing reports. The kit paths are those of $PDK_ROOT.",
        "* Run from the repository root with: ngspice -b benches/study/array64.sp",
        "",
        *_kit_lines(entry, models),
        _params(_values(entry, path)),
        *(f".include cells/{name}.spice" for name in CELL_FILES),
        "",
        *_circuit(["EN"] * sizing.UNITS),
        *SWITCHING,
        *_speed_control(osdi),
    ]
    return "\n".join(lines) + "\n"


def speed_deck(unit, copies, includes, command, path=sizing.SPEC_PATH):
    """The switching deck of `copies` units of a unit netlist, as text, for its run folder."""
    if copies not in COPIES:
        raise ValueError(f"the speed study takes {' or '.join(map(str, COPIES))} copies, not {copies}")
    entry = sizing.corner(CORNER, path)
    osdi, models = sizing._kit_paths()
    scale = sizing.UNITS / copies
    rows = math.ceil(copies / sizing.ROW_UNITS)
    lines = [
        f"* pa_unit speed deck at {entry.name}, code {copies}, {copies} of {unit.shown}, generated by {command}",
        "*",
        f"* {copies} pa_unit from {unit.shown}, {rows} pa_row and one sl_reference switch with",
        "* every EN high into the matching network, with VPARK through the 1 nH, 1 ohm",
        "* feed and an ideal decap. pa_row, sl_reference and their primitives are the",
        "* schematic's.",
    ]
    if scale != 1.0:
        lines.append(f"* Every impedance of the network and the feed is {scale:g} times the array's.")
    lines += [
        "",
        *_kit_lines(entry, models),
        _params(_values(entry, path, scale=scale)),
        *(f".include {name}" for name in includes),
        "",
        *_circuit(["EN"] * copies),
        *SWITCHING,
        *_speed_control(osdi),
    ]
    return "\n".join(lines) + "\n"


def write_deck(target=DECK, path=sizing.SPEC_PATH):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(deck(path))
    return target


def _flat_text(text):
    """The deck with its cell includes read in, for the device count."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append((ROOT / words[1]).read_text())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def device_count(text):
    """sg13_lv device lines of the flattened deck, fingers of one line counted once."""
    return len(netlist_devices(_flat_text(text), "array64.sp"))


@dataclass(frozen=True)
class Speed:
    devices: int
    simulated_ns: float
    wall_s: float
    vddpa_ma: float

    @property
    def seconds_per_ns(self):
        return self.wall_s / self.simulated_ns

    @property
    def ms_per_device_ns(self):
        return 1000.0 * self.seconds_per_ns / self.devices


def run(target=DECK, timeout=3 * 3600):
    """Runs the deck once from the repository root and times the ngspice process."""
    target = Path(target)
    if not target.is_file():
        raise StudyError(f"{target} is missing; write it with python -m embgrid.study deck")
    text = target.read_text()
    if text != deck():
        raise StudyError(f"{target} differs from the writer; write it again with python -m embgrid.study deck")
    devices = device_count(text)

    # time the ngspice process alone
    command = ["ngspice", "-b", str(target.relative_to(ROOT))]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise StudyError(f"ngspice is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise StudyError(f"ngspice did not finish within {timeout} s") from error
    wall = time.monotonic() - start

    # refuse a run that stopped or measured nothing
    output = result.stdout + result.stderr
    tail = "\n".join(output.strip().splitlines()[-20:])
    found = RESULT.search(result.stdout)
    failed = [word for word in FAILURES if word in output.lower()]
    if result.returncode != 0 or failed or not found:
        raise StudyError(f"ngspice exit {result.returncode}, {', '.join(failed) or 'no VDDPA average'}:\n{tail}")
    return Speed(devices, STOP_S * 1e9, wall, float(found.group(1)))


def check_switching(speed):
    """Refuses a run whose array drew no current from VDDPA over its last 2 ns.

    An array that stopped switching simulates faster than a switching one, so
    its speed would understate the CI time.
    """
    if not speed.vddpa_ma > 0:
        raise StudyError(f"the array drew {speed.vddpa_ma:.2f} mA from VDDPA at the end of the run, so it was "
                         "not switching and the speed is not that of the switching array")


def schedule(lengths, cores):
    """Wall time of independent runs on `cores` cores, one core each.

    signoff puts every simulation of a run into one pool with one core a run.
    The runs are taken longest first, and each goes to the core that frees up
    first. The fault runs are placed like any other. On 8 cores the nine amam
    runs leave two in sequence on one core, which is the critical path that the
    budgets give, and the pa runs fill the other cores meanwhile.
    """
    lengths = list(lengths)
    if not lengths:
        raise ValueError("no runs to schedule")
    if any(not length > 0 for length in lengths):
        raise ValueError(f"run lengths must be positive, not {lengths}")
    if cores < 1:
        raise ValueError(f"at least one core is needed, not {cores}")
    loads = [0.0] * cores
    for length in sorted(lengths, reverse=True):
        heapq.heappush(loads, heapq.heappop(loads) + length)
    return max(loads)


def ci_runs():
    """Simulated ns of every bench run of one CI."""
    return [AMAM_NS] * AMAM_RUNS + [PA_NS] * PA_RUNS


@dataclass(frozen=True)
class CiRow:
    cores: int
    busiest_ns: float
    minutes: float
    limit_minutes: float


def ci_estimate(seconds_per_ns, cores=CI_CORES):
    if not seconds_per_ns > 0:
        raise ValueError(f"seconds per ns must be positive, not {seconds_per_ns}")
    rows = []
    for count in cores:
        busiest = schedule(ci_runs(), count)
        rows.append(CiRow(count, busiest, busiest * seconds_per_ns / 60.0, CI_LIMIT_MIN.get(count, math.nan)))
    return rows


def ci_lines(seconds_per_ns):
    total = sum(ci_runs())
    lines = [
        f"CI simulation: {AMAM_RUNS} amam runs of {AMAM_NS:g} ns and {PA_RUNS} pa runs of {PA_NS:g} ns, "
        f"{total:g} simulated ns, {total * seconds_per_ns / 60.0:.0f} CPU-minutes",
        f"{'cores':>5}  {'busiest core ns':>15}  {'simulation min':>14}  {'CI limit min':>12}",
    ]
    for row in ci_estimate(seconds_per_ns):
        lines.append(f"{row.cores:>5}  {row.busiest_ns:>15g}  {row.minutes:>14.1f}  {row.limit_minutes:>12g}")
    lines.append(f"DRC, LVS and extraction take about {LAYOUT_CHECKS_MIN} minutes on {LAYOUT_CHECKS_CORES} cores, "
                 "which the table leaves out")
    return lines


# Unit netlists

@dataclass(frozen=True)
class Unit:
    path: Path

    @property
    def schematic(self):
        return self.path.resolve() == SCHEMATIC_UNIT.resolve()

    @property
    def label(self):
        """Run-folder name of the netlist: schematic, or the name of its folder (merged, extracted)."""
        if self.schematic:
            return "schematic"
        return re.sub(r"[^A-Za-z0-9_]+", "_", self.path.resolve().parent.name) or "unit"

    @property
    def shown(self):
        resolved = self.path.resolve()
        return str(resolved.relative_to(ROOT)) if resolved.is_relative_to(ROOT) else str(resolved)


def subcircuits(text, source):
    """Name and ports of every .subckt of a netlist, in file order."""
    found = []
    try:
        lines = views.logical_lines(text, source)
    except ValueError as error:
        raise StudyError(str(error)) from error
    for number, line in lines:
        words = line.split()
        if words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise StudyError(f"{source}:{number}: .subckt without a name")
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        found.append((words[1], tuple(ports)))
    return found


def check_unit(text, source):
    """Refuses a unit netlist without exactly one pa_unit in the schematic's port order.

    Returns the lower-case names of every subcircuit that it defines.
    """
    found = subcircuits(text, source)
    units = [ports for name, ports in found if name.lower() == UNIT_CELL]
    if len(units) != 1:
        raise StudyError(f"{source} defines {UNIT_CELL} {len(units)} times, not once")
    if tuple(port.lower() for port in units[0]) != tuple(port.lower() for port in UNIT_PORTS):
        raise StudyError(f"{source}: {UNIT_CELL} has the ports {' '.join(units[0])}, "
                         f"not the schematic's {' '.join(UNIT_PORTS)}")
    return {name.lower() for name, _ in found}


def shared_cells(text, source="cells/pa_unit.spice", unit="the unit netlist"):
    """The schematic cell file without its pa_unit, for a deck whose unit comes from another netlist."""
    kept, skipping, removed = [], False, 0
    for line in text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if skipping:
            skipping = word != ".ends"
            continue
        if word == ".subckt" and len(words) > 1 and words[1].lower() == UNIT_CELL:
            skipping, removed = True, removed + 1
            continue
        kept.append(line)
    if skipping:
        raise StudyError(f"{source}: {UNIT_CELL} has no .ends")
    if removed != 1:
        raise StudyError(f"{source} defines {UNIT_CELL} {removed} times, not once")
    names = {name.lower() for name, _ in subcircuits("\n".join(kept), source)}
    missing = [cell for cell in SHARED_CELLS if cell not in names]
    if missing:
        raise StudyError(f"{source} has no {' and no '.join(missing)}")
    title = f"* generated by python -m embgrid.study from {source} without its {UNIT_CELL}, which comes from {unit}"
    return "\n".join([title, *kept]) + "\n"


def prepare_unit(unit, folder):
    """Include lines of a deck in `folder` for the unit netlist, with the copies that it needs.

    The schematic is included from cells/. Any other netlist is copied into
    the folder beside the schematic cells without the schematic's pa_unit, so
    that pa_unit is defined once.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if unit.schematic:
        return [os.path.relpath(ROOT / "cells" / f"{name}.spice", folder) for name in CELL_FILES]
    if not unit.path.is_file():
        raise StudyError(f"unit netlist {unit.path} does not exist")
    text = unit.path.read_text()
    own = check_unit(text, unit.shown)
    shared = shared_cells(SCHEMATIC_UNIT.read_text(), str(SCHEMATIC_UNIT.relative_to(ROOT)), unit.shown)
    clash = sorted(own & {name.lower() for name, _ in subcircuits(shared, SHARED_FILE)})
    if clash:
        raise StudyError(f"{unit.shown} defines {', '.join(clash)}, which the schematic cells define too")
    (folder / SHARED_FILE).write_text(shared)
    (folder / UNIT_FILE).write_text(text)
    return [SHARED_FILE, UNIT_FILE]


def unit_summary(unit, folder):
    """Devices and capacitance of the unit netlist, expanded from pa_unit."""
    if unit.schematic:
        merged = Path(folder) / "schematic_unit.spice"
        parts = [(ROOT / "cells" / f"{name}.spice").read_text() for name in CELL_FILES]
        merged.write_text("* generated by python -m embgrid.study from the schematic cells, for the summary\n"
                          + "".join(parts))
        return views.netlist_summary(merged, top=UNIT_CELL)
    return views.netlist_summary(unit.path, top=UNIT_CELL)


def flat_unit():
    """The schematic pa_unit flattened into one subcircuit of kit devices, as text.

    It stands in for an extracted netlist, which is flat, until the layout exists.
    """
    circuits = {}
    for name in CELL_FILES:
        circuits.update(views.read_subcircuits(ROOT / "cells" / f"{name}.spice"))
    lines = []

    def expand(cell, nets, prefix):
        header, body = circuits[cell]
        mapping = dict(zip(header.split()[2:], nets))
        for where, fields in body:
            positional, _ = views.split_element(fields, where)
            model = positional[-1]
            inner = [net if net in ("0", "gnd") else mapping.get(net, prefix + net) for net in positional[1:-1]]
            if model.lower() in circuits:
                expand(model.lower(), inner, f"{prefix}{fields[0].lower()}_")
            else:
                lines.append(" ".join([f"{fields[0][0].upper()}{len(lines)}", *inner, model,
                                       *fields[len(positional):]]))

    header = circuits[UNIT_CELL][0]
    expand(UNIT_CELL, header.split()[2:], "")
    return "\n".join([
        "* pa_unit flattened from the schematic, generated by python -m embgrid.study flat",
        header, *lines, ".ends",
    ]) + "\n"


# AM-AM staircase deck

@dataclass(frozen=True)
class Step:
    code: int
    first_period: int
    periods: int

    @property
    def start(self):
        return self.first_period * PERIOD_S

    @property
    def stop(self):
        return (self.first_period + self.periods) * PERIOD_S


def staircase_steps(codes=STAIRCASE_CODES, first=FIRST_PERIODS, dwell=CODE_PERIODS):
    """The codes in carrier periods; each later code starts at an LO fall (a whole period)."""
    codes = list(codes)
    if len(codes) < 2:
        raise ValueError(f"a staircase needs at least two codes, not {codes}")
    for code in codes:
        sizing.check_code(code, least=1)
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError(f"thermometer codes must rise, {codes} do not")
    for count in (first, dwell):
        if isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise ValueError(f"a code needs at least two whole periods for the settling check, not {count!r}")
    steps, period = [], 0
    for index, code in enumerate(codes):
        count = first if index == 0 else dwell
        steps.append(Step(code, period, count))
        period += count
    return steps


def enable_line(unit, steps):
    """The EN source of one unit: high from the first code that holds it, never low again.

    A later code's EN edge comes at the LO rise half a period after the code's
    start, the phase at which the code register changes EN (Power unit page,
    Ports).
    """
    holding = next((step for step in steps if step.code > unit), None)
    if holding is None:
        return f"ven{unit} en{unit} 0 0"
    if holding is steps[0]:
        return f"ven{unit} en{unit} 0 'vddd'"
    moment = f"tcode{holding.code}"
    return f"ven{unit} en{unit} 0 pwl(0 0 '{moment}' 0 '{moment}+tlo' 'vddd')"


def staircase_name(corner_name, feed):
    return f"staircase_{corner_name}_{feed}"


def staircase_deck(corner_name, feed="feed", unit=None, includes=None, command=None, steps=None,
                   path=sizing.SPEC_PATH):
    """The AM-AM staircase deck of 64 copies of the unit netlist, as text.

    includes default to the schematic cells seen from benches/study.
    """
    if feed not in FEEDS:
        raise ValueError(f"feed {feed!r} is not one of {', '.join(FEEDS)}")
    unit = unit or Unit(SCHEMATIC_UNIT)
    if includes is None:
        includes = [os.path.relpath(ROOT / "cells" / f"{name}.spice", STUDY) for name in CELL_FILES]
    command = command or "python -m embgrid.study staircase-decks"
    steps = steps or staircase_steps()
    entry = sizing.corner(corner_name, path)
    osdi, models = sizing._kit_paths()

    # The drawn decap is MIM, so it follows the capacitor corner as the units do
    mim_scale = sizing.CAP_CORNER_SCALE[entry.cap]
    values = _values(entry, path, feed=feed == "feed", mim_scale=mim_scale)
    values.update({f"tcode{step.code}": step.start + benches.EN_PHASE_S for step in steps[1:]})
    stop = steps[-1].stop + LO_EDGE_S
    codes = " ".join(str(step.code) for step in steps)
    supply = ("VPARK comes through the 1 nH, 1 ohm feed with an ideal decap of the figure that\n"
              "* python -m embgrid.sizing reports, scaled to the capacitor corner."
              if feed == "feed" else "VPARK comes from an ideal source.")
    lines = [
        f"* pa_unit array AM-AM staircase at {entry.name}, VPARK {'feed' if feed == 'feed' else 'ideal'}, "
        f"{unit.label} unit, generated by {command}",
        "*",
        f"* {sizing.UNITS} pa_unit from {unit.shown}, {ROWS} pa_row and one sl_reference into the",
        f"* matching network. {supply} Every unit has its own EN, and",
        f"* units 0 to n-1 switch at code n. The codes {codes} follow each other,",
        f"* the first for {steps[0].periods} carrier periods from the start and each later one for "
        f"{steps[1].periods}",
        "* from an LO fall, with its EN edges at the LO rise half a period later. The kit",
        "* paths are those of $PDK_ROOT. Run it in",
        f"* its run folder, where it writes {STAIRCASE_RAW}.",
        "",
        *_kit_lines(entry, models),
        _params(values),
        *(f".include {name}" for name in includes),
        "",
        *_circuit([f"en{index}" for index in range(sizing.UNITS)], feed=feed == "feed"),
        "* thermometer EN, each edge at an LO rise",
        *(enable_line(index, steps) for index in range(sizing.UNITS)),
        "vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "option num_threads=1",
        f"save {LOAD_NODE} v(rf) v(VPARK) {VREF_NODE} i(vddpa)",
        f"tran {_time(STEP_S)} {_time(stop)} 0 {_time(MAX_STEP_S)}",
        f"write {STAIRCASE_RAW}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_staircase_decks(path=sizing.SPEC_PATH):
    written = []
    for corner_name in STAIRCASE_CORNERS:
        for feed in FEEDS:
            target = STUDY / f"{staircase_name(corner_name, feed)}.sp"
            target.write_text(staircase_deck(corner_name, feed, path=path))
            written.append(target)
    return written


# AM-AM staircase figures

@dataclass(frozen=True)
class Level:
    code: int
    periods: tuple
    vref: float = None  # mean of VREF over the last period, in V

    @property
    def last(self):
        return self.periods[-1]

    @property
    def previous(self):
        return self.periods[-2]


def _transient(raw, node, vref):
    """The one transient plot of a study run, with its time, load and VREF vectors."""
    try:
        plots = [plot for plot in read_raw(raw) if plot.name == TRANSIENT]
    except ValueError as error:
        raise StudyError(str(error)) from error
    if len(plots) != 1:
        raise StudyError(f"{raw} holds {len(plots)} transient plots, not one")
    plot = plots[0]
    return (plot, *(_finite(plot, name, raw) for name in ("time", node, vref)))


def read_levels(raw, steps, node=LOAD_NODE, vref=VREF_NODE):
    """Fundamental amplitude at the load in every carrier period of every code, in V, with the mean
    of VREF over the last period of each code."""
    plot, time_s, values, vref_values = _transient(raw, node, vref)
    if time_s[-1] < steps[-1].stop * (1 - 1e-9):
        raise StudyError(f"{raw} ends at {time_s[-1] * 1e9:.4g} ns, before code {steps[-1].code} "
                         f"ends at {steps[-1].stop * 1e9:.4g} ns")
    levels = []
    for step in steps:
        amplitudes = []
        for index in range(step.periods):
            begin = (step.first_period + index) * PERIOD_S
            amplitudes.append(abs(fundamental(time_s, values, sizing.CARRIER_HZ, begin, begin + PERIOD_S)))
        levels.append(Level(step.code, tuple(amplitudes),
                            period_mean(time_s, vref_values, step.stop - PERIOD_S, step.stop)))
    return levels


def period_mean(time_s, values, start, stop, points=512):
    """Time average of a sampled waveform from start to stop, on a uniform grid."""
    grid = np.linspace(start, stop, points, endpoint=False) + 0.5 * (stop - start) / points
    return float(np.mean(np.interp(grid, time_s, values)))


@dataclass(frozen=True)
class Staircase:
    levels: tuple

    def __post_init__(self):
        if len(self.levels) < 2:
            raise StudyError("a staircase needs at least two codes")
        for level in self.levels:
            if len(level.periods) < 2:
                raise StudyError(f"code {level.code} has {len(level.periods)} period, the settling check needs two")
            if not all(math.isfinite(value) for value in level.periods):
                raise StudyError(f"code {level.code} has a level that is not a number")
        if not self.gain > 0:
            raise StudyError("the fitted gain is not positive")

    @property
    def values(self):
        return {level.code: level.last for level in self.levels}

    @property
    def gain(self):
        """Least-squares volts per code through the origin."""
        return sum(code * value for code, value in self.values.items()) / sum(code ** 2 for code in self.values)

    @property
    def deviation(self):
        return sizing.fitted_deviation(self.values)

    def error(self, level):
        return (level.last - self.gain * level.code) / self.gain

    def settle(self, level):
        """Difference of the last two periods of a code, in fitted LSB."""
        return abs(level.last - level.previous) / self.gain

    def worst_settle(self):
        """The code whose last two periods differ most, and that difference; the first on a tie."""
        worst = max(self.levels, key=self.settle)
        return worst.code, self.settle(worst)


def check_settled(staircase, limit=SETTLED_LSB):
    late = [(level.code, staircase.settle(level)) for level in staircase.levels if staircase.settle(level) >= limit]
    if late:
        listed = ", ".join(f"code {code} by {value:.3f} LSB" for code, value in late)
        raise StudyError(f"the last two periods differ by {limit} LSB or more at {listed}, so the network had "
                         "not settled; give each code more periods")


def feed_share(with_feed, ideal):
    """Fitted deviation of n times the ratio of the levels with the feed and with an ideal VPARK."""
    if [level.code for level in with_feed.levels] != [level.code for level in ideal.levels]:
        raise StudyError("the two staircases hold different codes")
    ratios = {}
    for fed, plain in zip(with_feed.levels, ideal.levels):
        if not plain.last > 0:
            raise StudyError(f"code {plain.code} has no level with an ideal VPARK")
        ratios[fed.code] = fed.code * fed.last / plain.last
    return sizing.fitted_deviation(ratios)


def verdict(value, limit):
    if not (math.isfinite(value) and math.isfinite(limit)):
        raise ValueError(f"cannot compare {value} with {limit}")
    return "within" if value <= limit else "over"


# ngspice runs

@dataclass(frozen=True)
class Timing:
    simulated_ns: float
    wall_s: float
    cpu_s: float

    @property
    def wall_per_ns(self):
        return self.wall_s / self.simulated_ns

    @property
    def cpu_per_ns(self):
        return self.cpu_s / self.simulated_ns


def simulate(deck_path, folder, simulated_ns, log_name="ngspice.log", timeout=NGSPICE_TIMEOUT_S, cwd=None):
    """Runs ngspice -b on a deck in `folder`, or in cwd, and times it; the log in `folder` holds its output."""
    folder = Path(folder)
    log_path = folder / log_name
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=cwd or folder, stdout=log,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise StudyError(f"ngspice is not installed: {error}") from error
        start = time.monotonic()

        # reap the process here, so that its own CPU time is known
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise StudyError(f"ngspice did not finish {deck_path} within {timeout} s")
            time.sleep(0.2)
        wall = time.monotonic() - start
        process.returncode = os.waitstatus_to_exitcode(status)

    output = log_path.read_text(errors="replace")
    failed = [word for word in FAILURES if word in output.lower()]
    if process.returncode != 0 or failed:
        tail = "\n".join(output.strip().splitlines()[-20:])
        raise StudyError(f"ngspice exit {process.returncode} on {deck_path}"
                         f"{', ' + ', '.join(failed) if failed else ''}:\n{tail}")
    return Timing(simulated_ns, wall, usage.ru_utime + usage.ru_stime), output


def in_parallel(tasks, jobs=JOBS):
    """Runs callables on at most `jobs` threads; returns (result, error) of each, in order."""
    if not 1 <= jobs <= JOBS:
        raise ValueError(f"at most {JOBS} simulations may run at once, not {jobs}")
    outcomes = [None] * len(tasks)
    slots = threading.Semaphore(jobs)

    def work(index, task):
        with slots:
            try:
                outcomes[index] = (task(), None)
            except (StudyError, sizing.SpecError, ValueError, OSError) as error:
                outcomes[index] = (None, error)

    threads = [threading.Thread(target=work, args=(index, task)) for index, task in enumerate(tasks)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return outcomes


def fresh_folder(folder, names):
    """Makes a run folder and removes what an earlier run left under `names`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).unlink(missing_ok=True)
    return folder


# Speed study

@dataclass(frozen=True)
class SpeedRun:
    unit: Unit
    copies: int
    devices: int
    array_devices: int
    summary: views.Summary
    timing: Timing
    vddpa_ma: float

    @property
    def array_cpu_per_ns(self):
        """CPU seconds per ns of 64 copies, extrapolated linearly in sg13_lv devices from this run."""
        return self.timing.cpu_per_ns * self.array_devices / self.devices


def speed_run(unit, copies, command, folder=None, timeout=NGSPICE_TIMEOUT_S):
    folder = fresh_folder(folder or RUNS / f"speed_{unit.label}_{copies}",
                          ["deck.sp", "ngspice.log", SHARED_FILE, UNIT_FILE])
    includes = prepare_unit(unit, folder)
    text = speed_deck(unit, copies, includes, command)
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    devices = len(netlist_devices(text, "deck.sp", folder))
    array_devices = len(netlist_devices(speed_deck(unit, sizing.UNITS, includes, command), "deck.sp", folder))
    summary = unit_summary(unit, folder)
    say(f"speed: {copies} of {unit.shown}, {devices} sg13_lv devices, ngspice -b deck.sp in {folder}")
    timing, output = simulate(deck_path.name, folder, STOP_S * 1e9, timeout=timeout)
    found = RESULT.search(output)
    if not found:
        raise StudyError(f"{folder / 'ngspice.log'} has no VDDPA average")
    result = SpeedRun(unit, copies, devices, array_devices, summary, timing, float(found.group(1)))
    check_switching(Speed(devices, STOP_S * 1e9, timing.wall_s, result.vddpa_ma))
    return result


def speed_lines(result):
    timing = result.timing
    summary = result.summary
    lines = [
        f"unit netlist: {result.unit.shown} ({result.unit.label}), {views.describe(summary)}",
        f"copies: {result.copies}, sg13_lv devices in the deck: {result.devices}",
        f"simulated ns: {timing.simulated_ns:g}",
        f"wall s: {timing.wall_s:.1f}, CPU s: {timing.cpu_s:.1f}",
        f"s per ns: {timing.wall_per_ns:.3f} wall, {timing.cpu_per_ns:.3f} CPU",
        f"ms per device per ns: {1000.0 * timing.cpu_per_ns / result.devices:.2f} CPU",
        f"average VDDPA current: {result.vddpa_ma:.3f} mA",
    ]
    if result.copies == sizing.UNITS:
        lines.append("CI time from the CPU seconds per ns of this run:")
        lines += ci_lines(timing.cpu_per_ns)
    else:
        lines.append(f"CI time from {result.array_cpu_per_ns:.2f} s per ns, this run extrapolated linearly to "
                     f"the {result.array_devices} sg13_lv devices of {sizing.UNITS} copies:")
        lines += ci_lines(result.array_cpu_per_ns)
    return lines


# AM-AM staircase runs

@dataclass(frozen=True)
class StaircaseRun:
    corner: str
    feed: str
    devices: int
    staircase: Staircase
    timing: Timing


def staircase_run(unit, corner_name, feed, command, steps=None, folder=None, timeout=NGSPICE_TIMEOUT_S):
    steps = steps or staircase_steps()
    folder = fresh_folder(folder or RUNS / f"{staircase_name(corner_name, feed)}_{unit.label}",
                          ["deck.sp", "ngspice.log", STAIRCASE_RAW, "levels.txt", SHARED_FILE, UNIT_FILE])

    # the schematic runs its committed deck, any other unit a deck in its run folder
    if unit.schematic and steps == staircase_steps():
        deck_path = STUDY / f"{staircase_name(corner_name, feed)}.sp"
        if not deck_path.is_file():
            raise StudyError(f"{deck_path} is missing; write it with python -m embgrid.study staircase-decks")
        text = deck_path.read_text()
        if text != staircase_deck(corner_name, feed):
            raise StudyError(f"{deck_path} differs from the writer; write it again with "
                             "python -m embgrid.study staircase-decks")
        directory = deck_path.parent
    else:
        text = staircase_deck(corner_name, feed, unit, prepare_unit(unit, folder), command, steps)
        deck_path = folder / "deck.sp"
        deck_path.write_text(text)
        directory = folder
    devices = len(netlist_devices(text, deck_path.name, directory))

    say(f"staircase: {corner_name}, VPARK {feed}, {unit.shown}, ngspice -b {deck_path} in {folder}")
    timing, _ = simulate(deck_path, folder, (steps[-1].stop + LO_EDGE_S) * 1e9, timeout=timeout)
    staircase = Staircase(tuple(read_levels(folder / STAIRCASE_RAW, steps)))
    (folder / "levels.txt").write_text("\n".join(period_lines(staircase)) + "\n")
    say(f"staircase: {corner_name}, VPARK {feed} done, {timing.wall_s:.0f} s, "
        f"fitted deviation {staircase.deviation:.3f} LSB")
    return StaircaseRun(corner_name, feed, devices, staircase, timing)


def period_lines(staircase):
    """Every period's level of every code in fitted LSB, to show the settling."""
    lines = [f"code: level of each carrier period at {LOAD_NODE} in fitted LSB "
             f"({1000.0 * staircase.gain:.3f} mV a code)"]
    for level in staircase.levels:
        lines.append(f"{level.code:>4}: " + " ".join(f"{value / staircase.gain:.3f}" for value in level.periods))
    return lines


def staircase_lines(unit, runs, command, path=sizing.SPEC_PATH):
    """The results text of one unit netlist at every corner that was run."""
    limit = sizing.spec_limit("amam_dev", "max", path)
    feed_limit = sizing.VPARK_DEV_SHARE * limit
    rest_limit = limit - feed_limit
    steps = staircase_steps()
    decap = sizing.design_vpark_decap(path).capacitance
    unit_cap = sizing.unit_capacitance(path)
    design = sizing.vpark_deviation(decap, unit_cap)
    by_key = {(run.corner, run.feed): run for run in runs}
    lines = [
        f"# AM-AM staircase of 64 units, generated by {command}",
        f"unit netlist: {unit.shown} ({unit.label})",
        f"codes: {' '.join(str(step.code) for step in steps)}, the first for {steps[0].periods} carrier periods "
        f"from the start, each later one for {steps[1].periods} from an LO fall, EN at the LO rise half a period later",
        f"level: fundamental at the load ({LOAD_NODE}) over the last period of each code, and the mean of VREF "
        "over that period",
        "settled: the last two periods of every code differ by less than "
        f"{SETTLED_LSB} LSB",
        f"runs: ngspice, one thread each, {MAX_STEP_S * 1e12:g} ps maximum step, at most {JOBS} at once, "
        "s per ns in CPU seconds",
    ]
    late = [f"{run.corner} with VPARK {run.feed}" for run in runs if run.staircase.worst_settle()[1] >= SETTLED_LSB]
    if late:
        lines.append(f"status: not settled at {', '.join(late)}, so the deviations and the split below do not "
                     "measure the AM-AM curve")
    else:
        lines.append("status: every code of every run settled")
    for corner_name in dict.fromkeys(run.corner for run in runs):
        entry = sizing.corner(corner_name, path)
        lines += ["", f"corner {entry.name}: {entry.process} devices, {entry.cap} MIM, {entry.vdd:g} V, "
                      f"{entry.temp:g} C"]
        for feed in FEEDS:
            run = by_key.get((corner_name, feed))
            if run is None:
                continue
            staircase, timing = run.staircase, run.timing
            worst_code, worst = staircase.worst_settle()
            title = ("VPARK through 1 nH, 1 ohm and the decap" if feed == "feed" else "VPARK from an ideal source")
            lines += [
                f"  {title}",
                f"    run: {run.devices} sg13_lv devices, {timing.simulated_ns:.3f} simulated ns, "
                f"{timing.wall_s:.0f} s wall, {timing.cpu_s:.0f} s CPU, {timing.cpu_per_ns:.2f} s per ns",
                f"    {'code':>4}  {'load V':>8}  {'LSB':>7}  {'error LSB':>9}  {'last two LSB':>12}  {'VREF V':>7}",
            ]
            for level in staircase.levels:
                vref = "not read" if level.vref is None else f"{level.vref:.4f}"
                lines.append(f"    {level.code:>4}  {level.last:>8.5f}  {level.last / staircase.gain:>7.3f}  "
                             f"{staircase.error(level):>9.3f}  {staircase.settle(level):>12.4f}  {vref:>7}")
            lines += [
                f"    gain {1000.0 * staircase.gain:.3f} mV a code, fitted deviation {staircase.deviation:.3f} LSB",
                f"    settling: largest last-two-period difference {worst:.4f} LSB at code {worst_code}, "
                f"{'within' if worst < SETTLED_LSB else 'not within'} {SETTLED_LSB} LSB",
            ]
        fed, ideal = by_key.get((corner_name, "feed")), by_key.get((corner_name, "ideal"))
        mim = sizing.CAP_CORNER_SCALE[entry.cap]
        feed_impedance = sizing.feed_impedance(mim * decap, resistance=FEED_OHM)
        staircase_prediction = sizing.fitted_deviation(sizing.open_circuit_codes(
            feed_impedance, mim * unit_cap, codes=[step.code for step in steps]))
        lines += ["  split"]
        if fed:
            total = fed.staircase.deviation
            lines.append(f"    with the feed: {total:.3f} LSB, {verdict(total, limit)} the {limit:g} LSB limit")
        if ideal:
            rest = ideal.staircase.deviation
            lines.append(f"    ideal VPARK (parked path and the rest): {rest:.3f} LSB, "
                         f"{verdict(rest, rest_limit)} their {rest_limit:g} LSB")
        if fed and ideal:
            share = feed_share(fed.staircase, ideal.staircase)
            lines.append(f"    feed share (fitted deviation of n times the ratio of the two levels): {share:.3f} LSB, "
                         f"{verdict(share, feed_limit)} its {feed_limit:g} LSB; the two deviations differ by "
                         f"{fed.staircase.deviation - ideal.staircase.deviation:.3f} LSB")
        lines += [
            f"    sizing prediction for the feed: {design:.3f} LSB (vpark_deviation with "
            f"{decap * 1e12:.0f} pF, codes 8 to 63, open RF, lossless feed, typical MIM), "
            f"{staircase_prediction:.3f} LSB on the staircase codes with {FEED_OHM:g} ohm and the corner's MIM",
            f"    sizing loaded prediction, codes 8 to 63: {sizing.loaded_deviation(corner_name, decap, path=path):.3f} "
            f"LSB with the feed, {sizing.loaded_deviation(corner_name, None, path=path):.3f} LSB with an ideal VPARK",
        ]
    return lines


# AM-AM at static codes

STATIC_CODES = (8, 16, 24, 32, 40, 48, 56, 63, 64)
STATIC_CORNERS = ("tt", "slow_hot", "fast_cold")
STATIC_PERIODS = 24
STATIC_RAW = "static.raw"
# The gain line is fitted over these codes; code 64 gives the full-code power only
FIT_CODES = tuple(code for code in STATIC_CODES if code < sizing.UNITS)
# Supply sources of a study deck, with the deck parameter of each one's voltage
SUPPLIES = (("vddpa", "vdd"), ("vdrv", "vdd"), ("vmid", "vmid"), ("vpark", "vpark"), ("vddd", "vddd"))


def static_name(corner_name, feed, code):
    return f"static_{corner_name}_{feed}_{code}"


def static_runs(corners=STATIC_CORNERS, codes=STATIC_CODES):
    """(corner, feed, code) of every static run: both feeds on the fitted codes, the feed alone at full code."""
    runs = []
    for corner_name in corners:
        for feed in FEEDS:
            runs += [(corner_name, feed, code) for code in codes if feed == "feed" or code in FIT_CODES]
    return runs


def static_deck(corner_name, code, feed="feed", unit=None, includes=None, command=None,
                periods=STATIC_PERIODS, path=sizing.SPEC_PATH):
    """64 copies of the unit netlist with units 0 to code-1 enabled at DC from t = 0, as text."""
    if feed not in FEEDS:
        raise ValueError(f"feed {feed!r} is not one of {', '.join(FEEDS)}")
    sizing.check_code(code, least=1)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 2:
        raise ValueError(f"a static run needs at least two whole periods for the settling check, not {periods!r}")
    unit = unit or Unit(SCHEMATIC_UNIT)
    if includes is None:
        includes = [os.path.relpath(ROOT / "cells" / f"{name}.spice", STUDY) for name in CELL_FILES]
    command = command or "python -m embgrid.study static"
    entry = sizing.corner(corner_name, path)
    osdi, models = sizing._kit_paths()
    values = _values(entry, path, feed=feed == "feed", mim_scale=sizing.CAP_CORNER_SCALE[entry.cap])
    stop = periods * PERIOD_S
    supply = ("VPARK comes through the 1 nH, 1 ohm feed with an ideal decap of the figure that\n"
              "* python -m embgrid.sizing reports, scaled to the capacitor corner."
              if feed == "feed" else "VPARK comes from an ideal source.")
    currents = " ".join(f"i({name})" for name, _ in SUPPLIES)
    lines = [
        f"* pa_unit array at static code {code}, {entry.name}, VPARK {feed}, {unit.label} unit, "
        f"generated by {command}",
        "*",
        f"* {sizing.UNITS} pa_unit from {unit.shown}, {ROWS} pa_row and one sl_reference into the",
        f"* matching network. {supply} Units 0 to {code - 1} have EN high",
        f"* at DC from t = 0 and the others EN low, for {periods} carrier periods. Run it in its",
        f"* run folder, where it writes {STATIC_RAW}.",
        "",
        *_kit_lines(entry, models),
        _params(values),
        *(f".include {name}" for name in includes),
        "",
        *_circuit([f"en{index}" for index in range(sizing.UNITS)], feed=feed == "feed"),
        "* EN at DC",
        *(f"ven{index} en{index} 0 {chr(39) + 'vddd' + chr(39) if index < code else '0'}"
          for index in range(sizing.UNITS)),
        "vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "option num_threads=1",
        f"save {LOAD_NODE} {VREF_NODE} {currents}",
        f"tran {_time(STEP_S)} {_time(stop)} 0 {_time(MAX_STEP_S)}",
        f"write {STATIC_RAW}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class StaticLevel:
    """One static run: the load's fundamental in every period, the last period's phase, VREF and supply powers."""
    code: int
    periods: tuple
    phase_deg: float
    vref: float
    supply_watt: tuple  # (name, W drawn from the source) over the last period, in SUPPLIES order

    @property
    def last(self):
        return self.periods[-1]

    def level(self):
        return Level(self.code, self.periods, self.vref)


def read_static(raw, code, periods, supplies, node=LOAD_NODE, vref=VREF_NODE):
    """The StaticLevel of a run; supplies maps each source name to its voltage in V."""
    plot, time_s, values, vref_values = _transient(raw, node, vref)
    stop = periods * PERIOD_S
    if time_s[-1] < stop * (1 - 1e-9):
        raise StudyError(f"{raw} ends at {time_s[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    phasors = [fundamental(time_s, values, sizing.CARRIER_HZ, index * PERIOD_S, (index + 1) * PERIOD_S)
               for index in range(periods)]
    start = stop - PERIOD_S
    powers = []
    for name, volts in supplies.items():
        current = _finite(plot, f"i({name})", raw)
        # a source's current runs into its plus node, so the power it gives is -V I
        powers.append((name, -volts * period_mean(time_s, current, start, stop)))
    return StaticLevel(code, tuple(abs(value) for value in phasors), math.degrees(np.angle(phasors[-1])),
                       period_mean(time_s, vref_values, start, stop), tuple(powers))


@dataclass(frozen=True)
class StaticRun:
    corner: str
    feed: str
    devices: int
    level: StaticLevel
    timing: Timing


STATIC_FIGURES = "figures.json"


def _static_inputs(folder, text, includes):
    """The deck text and the text of every file that it includes, which together decide a run."""
    return [text] + [(Path(folder) / name).read_text() for name in includes]


def _static_figures(run, inputs):
    level, timing = run.level, run.timing
    return {"inputs": inputs, "devices": run.devices, "code": level.code, "periods": list(level.periods),
            "phase_deg": level.phase_deg, "vref": level.vref, "supply_watt": [list(item) for item in level.supply_watt],
            "timing": [timing.simulated_ns, timing.wall_s, timing.cpu_s]}


def _cached_static(folder, inputs, corner_name, feed):
    """The run that an earlier call left in folder for the same deck and included files, or None."""
    try:
        found = json.loads((folder / STATIC_FIGURES).read_text())
        if found["inputs"] != inputs:
            return None
        level = StaticLevel(found["code"], tuple(found["periods"]), found["phase_deg"], found["vref"],
                            tuple((name, watt) for name, watt in found["supply_watt"]))
        return StaticRun(corner_name, feed, found["devices"], level, Timing(*found["timing"]))
    except (OSError, ValueError, KeyError, TypeError):
        return None


def static_run(unit, corner_name, feed, code, command, periods=STATIC_PERIODS, folder=None,
               timeout=NGSPICE_TIMEOUT_S, path=sizing.SPEC_PATH):
    """One static run; a folder that holds the figures of the same deck is read instead of run again."""
    folder = Path(folder or RUNS / f"{static_name(corner_name, feed, code)}_{unit.label}")
    folder.mkdir(parents=True, exist_ok=True)
    includes = prepare_unit(unit, folder)
    text = static_deck(corner_name, code, feed, unit, includes, command, periods, path)
    inputs = _static_inputs(folder, text, includes)
    cached = _cached_static(folder, inputs, corner_name, feed)
    if cached is not None:
        say(f"static: {corner_name}, VPARK {feed}, code {code} from the figures in {folder}")
        return cached
    fresh_folder(folder, ["deck.sp", "ngspice.log", STATIC_RAW, STATIC_FIGURES])
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    devices = len(netlist_devices(text, deck_path.name, folder))
    say(f"static: {corner_name}, VPARK {feed}, code {code}, ngspice -b deck.sp in {folder}")
    timing, _ = simulate(deck_path.name, folder, periods * PERIOD_S * 1e9, timeout=timeout)
    entry = sizing.corner(corner_name, path)
    volts = {"vdd": entry.vdd, "vmid": entry.vmid, "vpark": entry.vpark, "vddd": entry.vddd}
    level = read_static(folder / STATIC_RAW, code, periods, {name: volts[key] for name, key in SUPPLIES})
    run = StaticRun(corner_name, feed, devices, level, timing)
    (folder / STATIC_FIGURES).write_text(json.dumps(_static_figures(run, inputs)))
    return run


def static_staircase(runs, corner_name, feed):
    """The fitted codes of one corner and feed as a Staircase."""
    found = {run.level.code: run for run in runs if run.corner == corner_name and run.feed == feed}
    missing = [code for code in FIT_CODES if code not in found]
    if missing:
        raise StudyError(f"no static run at {corner_name}, VPARK {feed}, code {', '.join(map(str, missing))}")
    return Staircase(tuple(found[code].level.level() for code in FIT_CODES))


def efficiencies(level, load_ohm):
    """Output power in W, drain efficiency over VDDPA and total efficiency over every supply."""
    pout = level.last ** 2 / (2.0 * load_ohm)
    powers = dict(level.supply_watt)
    total = sum(powers.values())
    if not (powers["vddpa"] > 0 and total > 0):
        raise StudyError(f"code {level.code}: supplies give {powers['vddpa']:.4g} W on VDDPA and {total:.4g} W "
                         "in all, so no efficiency")
    return pout, pout / powers["vddpa"], pout / total


def phase_swing(levels):
    """Largest minus least load phase over the levels, in degrees, with the phases unwrapped in code order."""
    ordered = sorted(levels, key=lambda level: level.code)
    phases = np.degrees(np.unwrap(np.radians([level.phase_deg for level in ordered])))
    return float(phases.max() - phases.min())


def static_lines(unit, runs, command, staircase_runs=(), path=sizing.SPEC_PATH):
    """The results text of the static runs of one unit netlist, with the staircase levels where given."""
    limit = sizing.spec_limit("amam_dev", "max", path)
    feed_limit = sizing.VPARK_DEV_SHARE * limit
    rest_limit = limit - feed_limit
    network = sizing.design_network(path)
    decap = sizing.design_vpark_decap(path)
    corners = list(dict.fromkeys(run.corner for run in runs))
    lines = [
        f"# AM-AM of 64 units at static codes, generated by {command}",
        f"unit netlist: {unit.shown} ({unit.label})",
        f"codes: {' '.join(map(str, STATIC_CODES))}, each its own run with EN at DC from t = 0 for "
        f"{STATIC_PERIODS} carrier periods; code 64 with the feed only",
        f"level: fundamental at the load ({LOAD_NODE}) over the last period; phase of that fundamental against "
        "the period start (LO falls at the start of every period)",
        f"gain line: least squares through the origin over codes {' '.join(map(str, FIT_CODES))}",
        f"settled: the last two periods of every code differ by less than {SETTLED_LSB} LSB",
        f"VPARK feed: {sizing.VPARK_FEED_HENRY * 1e9:g} nH and {FEED_OHM:g} ohm with {decap.capacitance * 1e12:.0f} pF "
        f"({decap.devices} cap_cmim of {decap.side_um:.2f} um square, scaled to the capacitor corner)",
        f"power: each supply's mean power over the last period; drain efficiency is Pout over VDDPA, total "
        f"efficiency Pout over the sum of {', '.join(name.upper() for name, _ in SUPPLIES)}",
        f"runs: ngspice, one thread each, {MAX_STEP_S * 1e12:g} ps maximum step, at most {JOBS} at once, "
        "s per ns in CPU seconds",
    ]
    late = []
    for corner_name in corners:
        for feed in FEEDS:
            staircase = static_staircase(runs, corner_name, feed)
            if staircase.worst_settle()[1] >= SETTLED_LSB:
                late.append(f"{corner_name} with VPARK {feed}")
    lines.append(f"status: not settled at {', '.join(late)}" if late else "status: every code of every run settled")
    by_staircase = {(run.corner, run.feed): run.staircase for run in staircase_runs}
    for corner_name in corners:
        entry = sizing.corner(corner_name, path)
        lines += ["", f"corner {entry.name}: {entry.process} devices, {entry.cap} MIM, {entry.vdd:g} V, "
                      f"{entry.temp:g} C"]
        staircases = {}
        for feed in FEEDS:
            staircase = static_staircase(runs, corner_name, feed)
            staircases[feed] = staircase
            chosen = [run for run in runs if run.corner == corner_name and run.feed == feed]
            cpu = sum(run.timing.cpu_s for run in chosen) / sum(run.timing.simulated_ns for run in chosen)
            stair = by_staircase.get((corner_name, feed))
            title = "VPARK through 1 nH, 1 ohm and the decap" if feed == "feed" else "VPARK from an ideal source"
            lines += [
                f"  {title}",
                f"    runs: {len(chosen)}, {chosen[0].devices} sg13_lv devices each, {cpu:.2f} s per ns",
                f"    {'code':>4}  {'load V':>8}  {'LSB':>7}  {'error LSB':>9}  {'last two LSB':>12}  "
                f"{'phase deg':>9}  {'VREF V':>7}  {'staircase LSB':>13}",
            ]
            for run in sorted(chosen, key=lambda run: run.level.code):
                level = run.level
                if level.code in FIT_CODES:
                    error = f"{staircase.error(level.level()):>9.3f}"
                    settle = f"{staircase.settle(level.level()):>12.4f}"
                else:
                    error, settle = f"{'-':>9}", f"{abs(level.last - level.periods[-2]) / staircase.gain:>12.4f}"
                shown = "-"
                if stair is not None:
                    matched = [item for item in stair.levels if item.code == level.code]
                    if matched:
                        shown = f"{matched[0].last / staircase.gain:.3f}"
                lines.append(f"    {level.code:>4}  {level.last:>8.5f}  {level.last / staircase.gain:>7.3f}  {error}  "
                             f"{settle}  {level.phase_deg:>9.2f}  {level.vref:>7.4f}  {shown:>13}")
            fitted = [run.level for run in chosen if run.level.code in FIT_CODES]
            lines += [
                f"    gain {1000.0 * staircase.gain:.3f} mV a code, fitted deviation {staircase.deviation:.3f} LSB",
                f"    settling: largest last-two-period difference {staircase.worst_settle()[1]:.4f} LSB at code "
                f"{staircase.worst_settle()[0]}",
                f"    load phase moves {phase_swing(fitted):.2f} degrees over codes {FIT_CODES[0]} to {FIT_CODES[-1]}",
            ]
            if stair is not None:
                shared = [item.code for item in stair.levels if item.code in FIT_CODES]
                worst = max(shared, key=lambda code: abs(
                    stair.values[code] - staircase.values[code]) / staircase.gain)
                gap = abs(stair.values[worst] - staircase.values[worst]) / staircase.gain
                lines.append(f"    staircase against static: largest difference {gap:.3f} LSB at code {worst} "
                             f"(both in this static gain)")
            full = [run for run in chosen if run.level.code == sizing.UNITS]
            for run in full:
                pout, drain, total = efficiencies(run.level, network.load)
                powers = ", ".join(f"{name.upper()} {1e3 * watt:.2f}" for name, watt in run.level.supply_watt)
                model = sizing.design_budget(sizing.UNITS, corner_name, path)
                drawn = dict(run.level.supply_watt)["vddpa"]
                lines += [
                    f"    code {sizing.UNITS}: Pout {sizing.watt_to_dbm(pout):.2f} dBm, drain efficiency "
                    f"{100 * drain:.1f} %, total efficiency {100 * total:.1f} %",
                    f"      supply mW: {powers}",
                    f"      sizing model (design_budget): Pout {model.pout_dbm:.2f} dBm, VDDPA {1e3 * model.drain_watt:.1f} mW, "
                    f"drain efficiency {100 * model.drain_efficiency:.1f} %; simulated against model: Pout "
                    f"{sizing.watt_to_dbm(pout) - model.pout_dbm:+.2f} dB, VDDPA {drawn / model.drain_watt:.3f} times",
                ]
        share = feed_share(staircases["feed"], staircases["ideal"])
        total, rest = staircases["feed"].deviation, staircases["ideal"].deviation
        lines += [
            "  split",
            f"    with the feed: {total:.3f} LSB, {verdict(total, limit)} the {limit:g} LSB limit",
            f"    feed share (fitted deviation of n times the ratio of the two levels): {share:.3f} LSB, "
            f"{verdict(share, feed_limit)} its {feed_limit:g} LSB",
            f"    ideal VPARK (parked path and the rest, not split further): {rest:.3f} LSB, "
            f"{verdict(rest, rest_limit)} their {rest_limit:g} LSB",
        ]
    return lines


# Rail currents at full code

RAIL_HARMONICS = 7
RAIL_POINTS = 2048


@dataclass(frozen=True)
class RailCurrent:
    corner: str
    rail: str
    mean: float          # A drawn from the source over the last period
    harmonics: tuple     # peak amplitude of harmonics 1 to RAIL_HARMONICS, in A


def rail_currents(raw, corner_name, periods=STATIC_PERIODS, rails=("vmid", "vdrv"), harmonics=RAIL_HARMONICS):
    """Mean and harmonic amplitudes of each rail source's current over the last period of a static run."""
    plot, time_s, _, _ = _transient(raw, LOAD_NODE, VREF_NODE)
    stop = periods * PERIOD_S
    if time_s[-1] < stop * (1 - 1e-9):
        raise StudyError(f"{raw} ends at {time_s[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    grid = stop - PERIOD_S + (np.arange(RAIL_POINTS) + 0.5) * PERIOD_S / RAIL_POINTS
    found = []
    for rail in rails:
        current = -np.interp(grid, time_s, _finite(plot, f"i({rail})", raw))
        spectrum = np.fft.rfft(current) / RAIL_POINTS
        # a half-sample shift of the grid turns each bin's phase, not its size
        found.append(RailCurrent(corner_name, rail, float(np.mean(current)),
                                 tuple(float(2.0 * abs(value)) for value in spectrum[1:harmonics + 1])))
    return found


def rail_lines(unit, currents, command):
    lines = [
        f"# VMID and VDRV currents of 64 units at code 64, generated by {command}",
        f"unit netlist: {unit.shown} ({unit.label})",
        f"runs: the code-64 runs of python -m embgrid.study static with the VPARK feed, "
        f"{STATIC_PERIODS} carrier periods, ideal rail sources",
        f"figures: the current drawn from each source over the last period, its mean and the peak amplitude "
        f"of harmonics 1 to {RAIL_HARMONICS} in mA, from {RAIL_POINTS} samples",
        "",
        f"{'corner':9s} {'rail':5s} {'mean':>8s}  " + " ".join(f"{'h' + str(k):>7s}" for k in range(1, RAIL_HARMONICS + 1)),
    ]
    for item in currents:
        lines.append(f"{item.corner:9s} {item.rail:5s} {1e3 * item.mean:8.2f}  "
                     + " ".join(f"{1e3 * value:7.2f}" for value in item.harmonics))
    return lines


# Carrier duty attempts

DUTY_RUNS = RUNS / "duty"
DUTY_RESULTS = STUDY / "duty_results.txt"
DUTY_COMMAND = "python -m embgrid.study duty"
DUTY_CORNERS = ("tt", "slow_hot", "fast_cold")
DUTY_CASES = ("switching", "parked32")


@dataclass(frozen=True)
class DutyAttempt:
    """Driver and row sizes tried for the duty of out, as changes to the sizing module's."""
    name: str
    about: str
    drivers: tuple = ()   # (role, entry) pairs in the form of sizing.drivers()
    row: tuple = ()       # (role, entry) pairs in the form of sizing.row_drivers()
    coupling_um: float = None

    def parts(self):
        drivers, row = sizing.drivers(), sizing.row_drivers()
        for role, entry in self.drivers:
            if role not in drivers:
                raise ValueError(f"{self.name}: the unit has no driver {role}")
            drivers[role] = entry
        for role, entry in self.row:
            if role not in row:
                raise ValueError(f"{self.name}: the row has no buffer {role}")
            row[role] = entry
        return drivers, row

    def cells(self):
        drivers, row = self.parts()
        return netlist.pa_unit(drivers, row, self.coupling_um)


def duty_attempts():
    """The sizes tried, in the order they were tried; the last is the landed design."""
    n, p = sizing.nmos, sizing.pmos
    before_row = (("low_first", (n(8.0, 2), p(16.0, 4))), ("low_second", (n(2.0), p(4.0))),
                  ("carrier_low", (n(12.0, 4), p(24.0, 8))), ("high_first", (n(2.0), p(4.0))),
                  ("high_second", (n(8.0, 2), p(16.0, 4))), ("carrier_high", (n(12.0, 4), p(24.0, 8))))
    old_holds = (("park", (n(4.0), p(8.0, 2))), ("en_h", (n(8.0, 2), p(64.0, 16))),
                 ("gate_off", (n(8.0, 2), p(16.0, 4))))
    old_nor = ((n(12.0, 3), n(16.0, 4)), p(32.0, 8))
    matched_row = (("low_second", (n(16.0, 4), p(28.0, 7))), ("high_second", (n(16.0, 4), p(28.0, 7))))
    return [
        DutyAttempt("before", "the unit before the duty mend: 8 um NAND pull-up, 4 um NOR pull-down, 36 um "
                    "final carrier stages",
                    (("gp", ((n(8.0, 2), n(64.0, 16)), (p(8.0, 2), p(32.0, 8)))),
                     ("gn", ((n(4.0), n(16.0, 4)), p(16.0, 4))), *old_holds), before_row, 10.0),
        DutyAttempt("final_gates", "NAND pull-up 24 um and NOR pull-down 8 um, so that MP1 and MN1 turn off "
                    "faster, on the old row",
                    (("gp", ((n(8.0, 2), n(64.0, 16)), (p(24.0, 6), p(32.0, 8)))),
                     ("gn", ((n(8.0, 2), n(16.0, 4)), p(16.0, 4))), *old_holds), before_row, 10.0),
        DutyAttempt("tapered_row", "row final stages 144 um with 48 um and 12 um stages before them, NOR "
                    "series pull-ups 32 um, so that the lo_l, lo_h, gp and gn edges are faster",
                    (("gp", ((n(16.0, 4), n(64.0, 16)), (p(32.0, 8), p(32.0, 8)))),
                     ("gn", ((n(8.0, 2), n(16.0, 4)), p(32.0, 8))), *old_holds),
                    (("low_first", (n(8.0, 2), p(16.0, 4))), ("low_second", (n(16.0, 4), p(32.0, 8))),
                     ("high_first", (n(4.0), p(8.0, 2))), ("high_second", (n(16.0, 4), p(32.0, 8)))), 10.0),
        DutyAttempt("matched_chains", "equal first stages of 6 and 8 um on both carriers, 14 um coupling, "
                    "NAND pull-up 24 um: the two carriers in step at every corner",
                    (("gp", ((n(8.0, 2), n(64.0, 16)), (p(24.0, 6), p(32.0, 8)))), ("gn", old_nor), *old_holds),
                    matched_row),
        DutyAttempt("parked_holds", "matched chains with 26 um second stages, NAND 6 and 16 um on lo_h with a "
                    "64 um hold PMOS, 16 um park pull-up and en_h pull-down, so that the parked gp, park and en_h "
                    "stay inside 1.2 V",
                    (("gn", old_nor), ("en_h", (n(16.0, 4), p(64.0, 16))), ("gate_off", (n(8.0, 2), p(16.0, 4))))),
        DutyAttempt("en_h_pullup", "as parked_holds with a 128 um en_h pull-up, so that the hold PMOS's coupling "
                    "leaves the NAND's series device under 10 mV of AC",
                    (("gn", old_nor), ("en_h", (n(16.0, 4), p(128.0, 32))), ("gate_off", (n(8.0, 2), p(16.0, 4))))),
        DutyAttempt("nor_hold", "as en_h_pullup with a 24 um en_h pull-down and a 32 um NOR pull-down on "
                    "gate_off, which held en_h and gn of a parked unit on the merged extraction",
                    (("gate_off", (n(8.0, 2), p(16.0, 4))),)),
        DutyAttempt("landed", "as nor_hold with a 16 um gate_off pull-down against the coupling of the NOR's "
                    "32 um gate_off NMOS"),
    ]


def duty_deck(attempt, corner_name, case_name, folder, path=sizing.SPEC_PATH):
    """Writes the attempt's cells and the bench deck of one case into folder; returns the deck's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "pa_unit.spice"
    cells.write_text(f"* pa_unit cells of the duty attempt {attempt.name}, generated by {DUTY_COMMAND}\n"
                     + attempt.cells())
    drivers, _ = attempt.parts()
    shared = [ROOT / "cells" / f"{name}.spice" for name in CELL_FILES if name != "pa_unit"]
    text = benches.deck(corner_name, case_name, path, cells=[*shared, cells], drivers=drivers)
    deck_path = folder / "deck.sp"
    deck_path.write_text(text)
    return deck_path


@dataclass(frozen=True)
class DutyFigures:
    attempt: str
    corner: str
    case: str
    values: dict


def duty_run(attempt, corner_name, case_name, timeout=NGSPICE_TIMEOUT_S):
    from embgrid.measure import unit as unit_measure

    folder = fresh_folder(DUTY_RUNS / attempt.name / f"{corner_name}-{case_name}",
                          ["deck.sp", "ngspice.log", "tran.raw", "op.raw", "pa_unit.spice"])
    deck_path = duty_deck(attempt, corner_name, case_name, folder)
    run = benches.case(case_name)
    simulate(deck_path.name, folder, run.stop * 1e9, timeout=timeout)
    found, _ = unit_measure.figures(folder, corner_name, case_name)
    return DutyFigures(attempt.name, corner_name, case_name, dict(found))


def duty_lines(results):
    from embgrid.measure import unit as unit_measure

    low, high = unit_measure.OUT_DUTY_PCT
    stress_limit = unit_measure.stress.LIMIT_VRMS
    by_key = {(item.attempt, item.corner, item.case): item.values for item in results}
    lines = [
        f"# carrier duty attempts on the schematic unit bench, generated by {DUTY_COMMAND}",
        f"runs: benches/pa_unit cases {' and '.join(DUTY_CASES)} at {', '.join(DUTY_CORNERS)}, each attempt's cells "
        f"written from the sizing module with its changes, ngspice one thread each",
        f"limits: out duty {low:g} to {high:g} %, gate overlap at or under {unit_measure.GATE_OVERLAP_PCT:g} %, "
        f"stress at or under {stress_limit:.4f} V, dynamic stress at or under {unit_measure.DYNAMIC_LIMIT_V:g} V, "
        "and the rest of the unit bench's limits of each case, as python -m embgrid.measure.unit judges them",
        "columns: out duty, MP1 on and MN1 on in % of a period, overlap in %, stress and dynamic stress in V "
        "of the switching case, stress and dynamic stress of parked32",
    ]
    for attempt in duty_attempts():
        lines += ["", f"attempt {attempt.name}: {attempt.about}"]
        changed = [role for role, _ in attempt.drivers] + [role for role, _ in attempt.row]
        drivers, row = attempt.parts()
        sizes = ", ".join(f"{role} {_entry_text(drivers[role] if role in drivers else row[role])}"
                          for role in ("gp", "gn", "park", "en_h", "gate_off", "low_first", "low_second", "carrier_low",
                                       "high_first", "high_second", "carrier_high"))
        lines.append(f"  sizes: {sizes}; coupling {attempt.coupling_um or sizing.CARRIER_COUPLING_UM:g} um"
                     + (f"; changed from the landed design: {', '.join(changed)}" if changed else ""))
        lines.append(f"  {'corner':9s} {'out %':>6} {'MP1 %':>6} {'MN1 %':>6} {'ovl %':>6} {'stress':>7} "
                     f"{'dynamic':>7} {'parked':>7} {'dynamic':>7}  misses")
        for corner_name in DUTY_CORNERS:
            switching = by_key[(attempt.name, corner_name, "switching")]
            parked = by_key[(attempt.name, corner_name, "parked32")]
            # judged by the unit bench's own misses, at its printed decimals
            misses = [f"{case_name} {name}" for case_name in DUTY_CASES
                      for name in unit_measure.misses(corner_name, case_name,
                                                      by_key[(attempt.name, corner_name, case_name)])]
            lines.append(f"  {corner_name:9s} {switching['out_duty_pct']:6.1f} {switching['gp_on_pct']:6.1f} "
                         f"{switching['gn_on_pct']:6.1f} {switching['gate_overlap_pct']:6.1f} "
                         f"{switching['stress_vrms']:7.4f} {switching['stress_dynamic_vrms']:7.4f} "
                         f"{parked['stress_vrms']:7.4f} {parked['stress_dynamic_vrms']:7.4f}  "
                         f"{', '.join(misses) or 'none'}")
    return lines


def _entry_text(entry):
    """An inverter, NAND or NOR entry as NMOS/PMOS widths, with a pair's two widths joined by +."""
    def one(part):
        first, second = part if isinstance(part, tuple) else (part, part)
        text = netlist._tag(first)
        return text if first == second else f"{text}+{netlist._tag(second)}"
    return f"n{one(entry[0])}/p{one(entry[1])}"


# State shifter study

SHIFTER_RUNS = RUNS / "shifter"
SHIFTER_RESULTS = STUDY / "shifter_results.txt"
SHIFTER_COMMAND = "python -m embgrid.study shifter"
SHIFTER_CORNERS = ("tt", "slow_hot", "fast_cold")
SHIFTER_RAW = "shifter.raw"
SHIFTER_CELLS = "cells/pa_unit.spice"
DISABLE_S = 1e-9
ENABLE_S = 3e-9
SHIFTER_STOP_S = 5e-9
SHIFTER_STEP_S = 1e-12
STEP_EDGE_S = 20e-12
SH_LOAD_F = 110e-15
EN_H_LOAD_F = 70e-15
LATCH_KICK_F = 50e-15
FINGER_UM = 4.0

# Crossing levels as fractions of the VMID to VDRV swing
OUTPUT_SWING = 0.75
LATCH_SWING = 0.5

NEVER = "never"
ABSENT = "-"

# The shifter before the latch, with the sizes that sizing.py gave it
KICK_UM = 10.0
HOLD_UM = 4.0
PULLUP_UM = (0.3, 4.0)

# Latch, cascode and sh inverter (PMOS, NMOS) in um of the buffered-latch sizings
BUFFER_SIZINGS = (
    ((2.0, 1.0), (32.0, 16.0), (32.0, 2.0)),
    ((0.5, 0.3), (8.0, 8.0), (4.0, 0.3)),
    ((1.0, 0.3), (16.0, 8.0), (4.0, 0.3)),
    ((2.0, 0.5), (16.0, 8.0), (4.0, 0.3)),
    ((0.5, 0.15), (4.0, 4.0), (2.0, 0.15)),
)
EN_H_UM = (16.0, 8.0)


def _mos(name, kind, drain, gate, source, body, w_um, l_um=sizing.GATE_LENGTH_UM):
    fingers = math.ceil(w_um / FINGER_UM - 1e-9)
    return f"x{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={w_um:g}u l={l_um:g}u ng={fingers}"


def _inverter(name, gate, out, high, low, p_um, n_um):
    return [_mos(f"{name}_p", "pmos", out, gate, high, high, p_um),
            _mos(f"{name}_n", "nmos", out, gate, low, low, n_um)]


def _cascode(name, node, pulled, p_um, n_um):
    """PMOS from node to name_mid and NMOS from there to pulled, both gates on VMID."""
    middle = f"{name}_mid"
    return [_mos(f"{name}_p", "pmos", middle, "VMID", node, node, p_um),
            _mos(f"{name}_n", "nmos", middle, "VMID", pulled, pulled, n_um)]


def _latch(on, off, p_um, n_um):
    return [*_inverter("latch_on", off, on, "VDRV", "VMID", p_um, n_um),
            *_inverter("latch_off", on, off, "VDRV", "VMID", p_um, n_um)]


def _capacitor(name, plus, minus, farad):
    return f"c{name} {plus} {minus} {farad * 1e15:g}f"


@dataclass(frozen=True)
class Attempt:
    """One state shifter: its deck lines and the nets that its figures read.

    latch holds the node that must rise after the disable and the one that
    must rise after the enable, cascodes the label, source and drain of every
    cascode PMOS, and held the nodes whose operating point an attempt without
    a latch reports.
    """
    name: str
    about: str
    circuit: tuple
    latch: tuple = ()
    cascodes: tuple = ()
    held: tuple = ()
    low_rail: str = "VSSPA"
    reference: bool = False

    @property
    def op_nodes(self):
        return (*(self.latch or self.held), *(("VREF",) if self.reference else ()))


LATCH_CASCODES = (("on", "shift_on", "on_mid"), ("off", "shift_off", "off_mid"))


def _latch_buffers(name, about, latch_um, cascode_um, sh_um, kick_f=None):
    circuit = [
        *_cascode("on", "shift_on", "en_l", *cascode_um),
        *_cascode("off", "shift_off", "gate_off", *cascode_um),
        *_latch("shift_on", "shift_off", *latch_um),
        *_inverter("sh", "shift_on", "sh", "VDRV", "VMID", *sh_um),
        *_inverter("en_h", "sh", "en_h", "VDRV", "VMID", *EN_H_UM),
    ]
    if kick_f:
        circuit += [_capacitor("kick_on", "en_l", "shift_on", kick_f),
                    _capacitor("kick_off", "gate_off", "shift_off", kick_f)]
    return Attempt(name, about, tuple(circuit), ("shift_off", "shift_on"), LATCH_CASCODES)


def _sizes(pair):
    return f"p {pair[0]:g} n {pair[1]:g}"


def shifter_attempts():
    """Every state shifter of the study, in the order of the results."""
    attempts = [
        Attempt(
            "kick_pullup",
            "the design before the latch, in which a cascode p 8 n 4 pulls en_h to en_l against two "
            f"{PULLUP_UM[0]:g} um x {PULLUP_UM[1]:g} um PMOS in series from VDRV, with a {KICK_UM:g} um cap_cmim "
            f"kick from en_l and a {HOLD_UM:g} um hold to VDRV, and sh is an inverter of en_h (p 16 n 16)",
            (*_cascode("shift", "en_h", "en_l", 8.0, 4.0),
             _mos("pullup_a", "pmos", "pullup_mid", "VMID", "VDRV", "VDRV", *PULLUP_UM),
             _mos("pullup_b", "pmos", "en_h", "VMID", "pullup_mid", "VDRV", *PULLUP_UM),
             f"xkick en_h en_l cap_cmim w={KICK_UM:g}u l={KICK_UM:g}u",
             f"xhold en_h VDRV cap_cmim w={HOLD_UM:g}u l={HOLD_UM:g}u",
             *_inverter("sh", "en_h", "sh", "VDRV", "VMID", 16.0, 16.0)),
            cascodes=(("shift", "en_h", "shift_mid"),), held=("en_h",)),
        Attempt(
            "latch_vref",
            "a latch of p 1 n 1 inverters on shift_on and shift_off, written by cascodes p 8 n 4 from en_l and "
            "gate_off driven between VREF and VMID, with VREF from sl_reference on VPARK, sh an inverter of "
            "shift_on and en_h an inverter of shift_off (both p 16 n 2)",
            (*_cascode("on", "shift_on", "en_l", 8.0, 4.0),
             *_cascode("off", "shift_off", "gate_off", 8.0, 4.0),
             *_latch("shift_on", "shift_off", 1.0, 1.0),
             *_inverter("sh", "shift_on", "sh", "VDRV", "VMID", 16.0, 2.0),
             *_inverter("en_h", "shift_off", "en_h", "VDRV", "VMID", 16.0, 2.0)),
            ("shift_off", "shift_on"), LATCH_CASCODES, low_rail="VREF", reference=True),
        Attempt(
            "latch_strong",
            "en_h (p 16 n 2) and sh (p 16 n 4) are the latch nodes themselves, written by cascodes p 32 n 16 "
            "from en_l and gate_off",
            (*_cascode("on", "en_h", "en_l", 32.0, 16.0),
             *_cascode("off", "sh", "gate_off", 32.0, 16.0),
             *_inverter("latch_on", "sh", "en_h", "VDRV", "VMID", 16.0, 2.0),
             *_inverter("latch_off", "en_h", "sh", "VDRV", "VMID", 16.0, 4.0)),
            ("sh", "en_h"), (("on", "en_h", "on_mid"), ("off", "sh", "off_mid"))),
    ]
    for index, (latch_um, cascode_um, sh_um) in enumerate(BUFFER_SIZINGS, 1):
        about = (f"a latch of {_sizes(latch_um)} inverters, written by cascodes {_sizes(cascode_um)} from en_l "
                 f"and gate_off, sh an inverter of shift_on ({_sizes(sh_um)}) and en_h an inverter of sh "
                 f"({_sizes(EN_H_UM)})")
        if min(*latch_um, *cascode_um, *sh_um) < tech.RULES["finger.min"] / 1000:
            about += (f", with devices narrower than the {tech.RULES['finger.min'] / 1000:g} um finger that the "
                      "project allows, because the kit's PCells draw them broken")
        attempts.append(_latch_buffers(f"latch_buffers_{index}", about, latch_um, cascode_um, sh_um))
    attempts += [
        Attempt(
            "split_clamps",
            "cross-coupled latch PMOS (p 2) with the NMOS clamp (n 0.5) of each latch node gated by its own "
            "buffer, shift_on's by sh and shift_off's by en_h, written by cascodes p 16 n 8 from en_l and "
            "gate_off, sh an inverter of shift_on and en_h an inverter of shift_off (both p 16 n 4)",
            (*_cascode("on", "shift_on", "en_l", 16.0, 8.0),
             *_cascode("off", "shift_off", "gate_off", 16.0, 8.0),
             _mos("latch_on_p", "pmos", "shift_on", "shift_off", "VDRV", "VDRV", 2.0),
             _mos("latch_on_n", "nmos", "shift_on", "sh", "VMID", "VMID", 0.5),
             _mos("latch_off_p", "pmos", "shift_off", "shift_on", "VDRV", "VDRV", 2.0),
             _mos("latch_off_n", "nmos", "shift_off", "en_h", "VMID", "VMID", 0.5),
             *_inverter("sh", "shift_on", "sh", "VDRV", "VMID", 16.0, 4.0),
             *_inverter("en_h", "shift_off", "en_h", "VDRV", "VMID", 16.0, 4.0)),
            ("shift_off", "shift_on"), LATCH_CASCODES),
        _latch_buffers(
            "latch_kick",
            f"latch_buffers_1 with {LATCH_KICK_F * 1e15:g} fF from en_l to shift_on and from gate_off to "
            "shift_off, a reference point only, because the project allows no capacitor on a latch node",
            *BUFFER_SIZINGS[0], kick_f=LATCH_KICK_F),
    ]
    return tuple(attempts)


def shifter_attempt(name):
    for attempt in shifter_attempts():
        if attempt.name == name:
            return attempt
    raise ValueError(f"no shifter attempt {name!r}")


def shifter_name(attempt, corner_name):
    return f"{attempt.name}_{corner_name}"


def shifter_path(attempt, corner_name):
    return STUDY / f"shifter_{shifter_name(attempt, corner_name)}.sp"


def shifter_folder(attempt, corner_name):
    return SHIFTER_RUNS / shifter_name(attempt, corner_name)


def _vector_name(net):
    return f"v({net.lower()})"


def _saved(attempt):
    nets = ["sh", "en_h", "en_l", "gate_off", *attempt.latch,
            *(net for _, source, drain in attempt.cascodes for net in (source, drain)),
            *(("VREF",) if attempt.reference else ())]
    return [_vector_name(net) for net in dict.fromkeys(nets)]


def _wrapped(text, width=86):
    """Comment lines of a paragraph that keep every number beside its unit."""
    joined = re.sub(r"(\d) (?=[a-zA-Z])", "\\1\u00a0", text)
    return [line.replace("\u00a0", " ") for line in textwrap.wrap(joined, width, break_on_hyphens=False)]


def shifter_deck(attempt, corner_name, path=sizing.SPEC_PATH):
    """The standalone testbench of one state shifter at one corner, as text."""
    entry = sizing.corner(corner_name, path)
    osdi, models = sizing._kit_paths()
    folder = shifter_folder(attempt, corner_name).relative_to(ROOT).as_posix()
    values = {"vdd": entry.vdd, "vmid": entry.vmid}
    if attempt.reference:
        values["vpark"] = entry.vpark
    rail = attempt.low_rail
    about = (f"{attempt.name}: {attempt.about}. en_l and gate_off come from inverters between {rail} and VMID, "
             f"driven by ideal {STEP_EDGE_S * 1e12:g} ps steps. The disable at {DISABLE_S * 1e9:g} ns pulls en_l "
             f"low and lets gate_off rise, and the enable at {ENABLE_S * 1e9:g} ns undoes it. sh carries "
             f"{SH_LOAD_F * 1e15:g} fF to VMID (CP's gate and its decap) and en_h {EN_H_LOAD_F * 1e15:g} fF (the "
             "NAND inputs). The kit paths are those of $PDK_ROOT. Run the deck from the repository root. It "
             f"writes {folder}/{SHIFTER_RAW}, so that folder must exist.")
    lines = [
        f"* state shifter {attempt.name} at {entry.name}, generated by {SHIFTER_COMMAND}",
        "*",
        *(f"* {line}" for line in _wrapped(about)),
        "",
        *_kit_lines(entry, models),
        _params(values),
        f".param tdis={_time(DISABLE_S)} ten={_time(ENABLE_S)} tedge={_time(STEP_EDGE_S)}",
    ]
    if attempt.reference:
        lines.append(f".include {SHIFTER_CELLS}")
    lines += [
        "",
        "* rails",
        "vsspa VSSPA 0 0",
        "vdrv VDRV 0 'vdd'",
        "vmid VMID 0 'vmid'",
    ]
    if attempt.reference:
        lines += ["vpark VPARK 0 'vpark'", "", "* parked-level reference and its decap",
                  "xref VPARK VMID VSSPA VREF sl_reference"]
    lines += [
        "",
        "* low-side steps and drivers",
        "ven_l en_l_in 0 pwl(0 0 'tdis' 0 'tdis+tedge' 'vmid' 'ten' 'vmid' 'ten+tedge' 0)",
        "vgate_off gate_off_in 0 pwl(0 'vmid' 'tdis' 'vmid' 'tdis+tedge' 0 'ten' 0 'ten+tedge' 'vmid')",
        *_inverter("en_l", "en_l_in", "en_l", "VMID", rail, 8.0, 8.0),
        *_inverter("gate_off", "gate_off_in", "gate_off", "VMID", rail, 16.0, 8.0),
        "",
        "* shifter",
        *attempt.circuit,
        "",
        "* CP's gate and decap, NAND inputs",
        _capacitor("sh", "sh", "VMID", SH_LOAD_F),
        _capacitor("en_h", "en_h", "VMID", EN_H_LOAD_F),
        "",
        ".control",
        f"pre_osdi {osdi}",
        "option num_threads=1",
        f"save {' '.join(_saved(attempt))}",
        "op",
        f"tran {_time(SHIFTER_STEP_S)} {_time(SHIFTER_STOP_S)} 0 {_time(SHIFTER_STEP_S)}",
        f"write {folder}/{SHIFTER_RAW} op1.all tran1.all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_shifter_decks(path=sizing.SPEC_PATH):
    written = []
    for attempt in shifter_attempts():
        for corner_name in SHIFTER_CORNERS:
            target = shifter_path(attempt, corner_name)
            target.write_text(shifter_deck(attempt, corner_name, path))
            written.append(target)
    return written


# State shifter figures

def held_crossing(time_s, values, level, rising, start, stop):
    """The last crossing of level in the given sense from start to stop, in s, or None.

    A net that is back on its starting side at stop gives None. A kick that
    carries a latch node through the level and lets it fall back is then not
    taken for the latch resolving.
    """
    end = float(np.interp(stop, time_s, values))
    if not (end > level if rising else end < level):
        return None
    found = crossings(time_s, values, level, rising)
    found = found[(found >= start) & (found <= stop)]
    return float(found[-1]) if found.size else None


def step_delay(time_s, values, level, rising, step, stop):
    """Time from a step to the crossing that the net holds until stop, in s, or None."""
    moment = held_crossing(time_s, values, level, rising, step, stop)
    return None if moment is None else moment - step


def cascode_stress(time_s, source, drain, period=PERIOD_S):
    """Largest drain-to-source magnitude of a PMOS over the run and its largest one-period rms, in V."""
    vds = np.asarray(drain, dtype=float) - np.asarray(source, dtype=float)
    try:
        rms, _ = sliding_rms(time_s, vds, period)
    except ValueError as error:
        raise StudyError(str(error)) from error
    return float(np.max(np.abs(vds))), rms


def _one_plot(plots, name, raw):
    found = [plot for plot in plots if plot.name == name]
    if len(found) != 1:
        raise StudyError(f"{raw} holds {len(found)} {name} plots, not one")
    return found[0]


def _finite(plot, name, raw):
    try:
        return read_vector(plot, name)
    except ValueError as error:
        raise StudyError(f"{raw}: {error}") from error


@dataclass(frozen=True)
class ShifterFigures:
    attempt: str
    corner: str
    delays: dict
    cascodes: tuple
    operating_point: tuple


DELAYS = ("sh_rise", "en_h_fall", "latch_disable", "en_h_rise", "sh_fall", "latch_enable")


def shifter_figures(raw, attempt, entry):
    """Delays, cascode PMOS stress and operating point of one shifter run from its raw file."""
    try:
        plots = read_raw(raw)
    except ValueError as error:
        raise StudyError(str(error)) from error
    transient = _one_plot(plots, TRANSIENT, raw)
    point = _one_plot(plots, OPERATING_POINT, raw)
    time_s = _finite(transient, "time", raw)
    if time_s[-1] < SHIFTER_STOP_S * (1 - 1e-9):
        raise StudyError(f"{raw} ends at {time_s[-1] * 1e9:.4g} ns, before {SHIFTER_STOP_S * 1e9:g} ns")

    def wave(net):
        return _finite(transient, _vector_name(net), raw)

    # crossings after each step, up to the next one
    output = entry.vmid + OUTPUT_SWING * (entry.vdd - entry.vmid)
    middle = entry.vmid + LATCH_SWING * (entry.vdd - entry.vmid)
    disable, enable = (DISABLE_S, ENABLE_S), (ENABLE_S, SHIFTER_STOP_S)
    delays = {
        "sh_rise": step_delay(time_s, wave("sh"), output, True, *disable),
        "en_h_fall": step_delay(time_s, wave("en_h"), output, False, *disable),
        "en_h_rise": step_delay(time_s, wave("en_h"), output, True, *enable),
        "sh_fall": step_delay(time_s, wave("sh"), output, False, *enable),
    }
    if attempt.latch:
        delays["latch_disable"] = step_delay(time_s, wave(attempt.latch[0]), middle, True, *disable)
        delays["latch_enable"] = step_delay(time_s, wave(attempt.latch[1]), middle, True, *enable)

    cascodes = tuple((label, *cascode_stress(time_s, wave(source), wave(drain)))
                     for label, source, drain in attempt.cascodes)
    operating_point = tuple((net, float(_finite(point, _vector_name(net), raw)[0])) for net in attempt.op_nodes)
    return ShifterFigures(attempt.name, entry.name, delays, cascodes, operating_point)


def shown_delay(figures, name):
    if name not in figures.delays:
        return ABSENT
    value = figures.delays[name]
    return NEVER if value is None else f"{value * 1e12:.1f}"


def shown_mv(volts):
    return f"{volts * 1e3:.1f}"


def shifter_lines(results, path=sizing.SPEC_PATH):
    """The results text of every shifter run, attempts in study order."""
    attempts = [attempt for attempt in shifter_attempts() if any(item.attempt == attempt.name for item in results)]
    corners = [name for name in SHIFTER_CORNERS if any(item.corner == name for item in results)]
    order = {(attempt.name, name): index for index, (attempt, name) in
             enumerate((attempt, name) for attempt in attempts for name in corners)}
    results = sorted(results, key=lambda item: order[(item.attempt, item.corner)])
    width = max(len(attempt.name) for attempt in attempts)
    lines = [
        f"# State shifter attempts, generated by {SHIFTER_COMMAND}",
        f"testbench: en_l and gate_off from inverters between VSSPA (VREF in latch_vref) and VMID, driven by "
        f"ideal {STEP_EDGE_S * 1e12:g} ps steps, the disable at {DISABLE_S * 1e9:g} ns and the enable at "
        f"{ENABLE_S * 1e9:g} ns, run to {SHIFTER_STOP_S * 1e9:g} ns",
        f"loads: sh {SH_LOAD_F * 1e15:g} fF and en_h {EN_H_LOAD_F * 1e15:g} fF to VMID",
        f"runs: ngspice, one thread each, {SHIFTER_STEP_S * 1e12:g} ps maximum step",
        "sizes: widths in um, l = 0.13 um unless given",
        f"outputs: delay from the step to sh and en_h crossing VMID + {OUTPUT_SWING:g} (VDRV - VMID)",
        f"latch: delay from the step to the latch node that must rise crossing VMID + {LATCH_SWING:g} (VDRV - VMID), "
        "shift_off (sh in latch_strong) after the disable and shift_on (en_h) after the enable",
        "delays: to the last crossing before the next step or the end of the run, which the net holds until then",
        f"{NEVER}: the net is not past its level at the next step or the end of the run, {ABSENT}: the attempt "
        "has no latch",
        f"cascode PMOS: largest |Vds| over the run and largest rms over one carrier period "
        f"({PERIOD_S * 1e12:.1f} ps)",
        "",
        "corners",
    ]
    for name in corners:
        entry = sizing.corner(name, path)
        lines.append(f"  {name:<10} mos_{entry.process}, cap_{entry.cap}, {entry.temp:g} C, VDRV {entry.vdd:g} V, "
                     f"VMID {entry.vmid:g} V, VPARK {entry.vpark:g} V")
    lines += ["", "attempts"]
    lines += [f"  {attempt.name:<{width}}  {attempt.about}" for attempt in attempts]

    # delays
    lines += [
        "",
        "delays in ps",
        f"  {'':<{width}}  {'':<9}  {'disable':<27}  {'enable':<27}",
        f"  {'attempt':<{width}}  {'corner':<9}  {'sh rise':>8} {'en_h fall':>9} {'latch':>8}  "
        f"{'en_h rise':>9} {'sh fall':>8} {'latch':>8}",
    ]
    for item in results:
        shown = [shown_delay(item, name) for name in DELAYS]
        lines.append(f"  {item.attempt:<{width}}  {item.corner:<9}  {shown[0]:>8} {shown[1]:>9} {shown[2]:>8}  "
                     f"{shown[3]:>9} {shown[4]:>8} {shown[5]:>8}")

    # cascode stress
    lines += ["", "cascode PMOS drain-to-source voltage in mV",
              f"  {'attempt':<{width}}  {'corner':<9}  {'cascode':<7}  {'largest':>8}  {'rms':>8}"]
    for item in results:
        for label, peak, rms in item.cascodes:
            lines.append(f"  {item.attempt:<{width}}  {item.corner:<9}  {label:<7}  {shown_mv(peak):>8}  "
                         f"{shown_mv(rms):>8}")

    # operating point
    lines += ["", "operating point in mV", f"  {'attempt':<{width}}  {'corner':<9}  nodes"]
    for item in results:
        nodes = "  ".join(f"{net} {shown_mv(volts)}" for net, volts in item.operating_point)
        lines.append(f"  {item.attempt:<{width}}  {item.corner:<9}  {nodes}")
    return [line.rstrip() for line in lines]


def shifter_run(attempt, corner_name, timeout=NGSPICE_TIMEOUT_S):
    """Runs one committed shifter deck from the repository root, its raw file and log in its run folder."""
    deck_path = shifter_path(attempt, corner_name)
    if not deck_path.is_file() or deck_path.read_text() != shifter_deck(attempt, corner_name):
        raise StudyError(f"{deck_path.relative_to(ROOT)} is missing or differs from the writer; "
                         f"write it again with {SHIFTER_COMMAND}")
    folder = fresh_folder(shifter_folder(attempt, corner_name), [SHIFTER_RAW, "ngspice.log"])
    shown = deck_path.relative_to(ROOT)
    say(f"shifter: {attempt.name} at {corner_name}, ngspice -b {shown} from {ROOT}, output in {folder}")
    timing, _ = simulate(shown, folder, SHIFTER_STOP_S * 1e9, timeout=timeout, cwd=ROOT)
    figures = shifter_figures(folder / SHIFTER_RAW, attempt, sizing.corner(corner_name))
    say(f"shifter: {attempt.name} at {corner_name} done, {timing.wall_s:.1f} s")
    return figures


def say(message):
    print(f"study: {message}", file=sys.stderr, flush=True)


def _speed_command(arguments):
    unit = Unit(Path(arguments.unit))
    command = f"python -m embgrid.study speed --unit {unit.shown} --copies {' '.join(map(str, arguments.copies))}"
    outcomes = in_parallel([lambda copies=copies: speed_run(unit, copies, command) for copies in arguments.copies],
                           arguments.jobs)
    failed = 0
    for copies, (result, error) in zip(arguments.copies, outcomes):
        if error:
            say(f"speed of {copies} of {unit.shown} failed: {error}")
            failed += 1
            continue
        print(f"# {command}, {copies} {'copy' if copies == 1 else 'copies'}")
        for line in speed_lines(result):
            print(line)
    return 1 if failed else 0


def _staircase_command(arguments):
    unit = Unit(Path(arguments.unit))
    command = (f"python -m embgrid.study staircase --unit {unit.shown} "
               f"--corner {' '.join(arguments.corner)}")
    tasks = [lambda corner_name=corner_name, feed=feed: staircase_run(unit, corner_name, feed, command)
             for corner_name in arguments.corner for feed in FEEDS]
    outcomes = in_parallel(tasks, arguments.jobs)
    errors = [error for _, error in outcomes if error]
    for error in errors:
        say(f"staircase run failed: {error}")
    if errors:
        return 1

    # write the figures, then judge the settling
    runs = [result for result, _ in outcomes]
    lines = staircase_lines(unit, runs, command)
    target = Path(arguments.results) if arguments.results else (
        RESULTS if unit.schematic else STUDY / f"staircase_results_{unit.label}.txt")
    target.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    say(f"wrote {target}")
    failed = 0
    for run in runs:
        try:
            check_settled(run.staircase)
        except StudyError as error:
            say(f"{run.corner}, VPARK {run.feed}: {error}")
            failed += 1
    return 1 if failed else 0


def _static_command(arguments):
    unit = Unit(Path(arguments.unit))
    command = f"python -m embgrid.study static --unit {unit.shown} --corner {' '.join(arguments.corner)}"
    runs = static_runs(arguments.corner)
    deck_command = f"python -m embgrid.study static --unit {unit.shown}"
    tasks = [lambda corner_name=corner_name, feed=feed, code=code: static_run(unit, corner_name, feed, code,
                                                                              deck_command)
             for corner_name, feed, code in runs]
    outcomes = in_parallel(tasks, arguments.jobs)
    if _report_errors(runs, outcomes, lambda run: f"static run {run[0]}, VPARK {run[1]}, code {run[2]}"):
        return 1

    # the staircase of the same unit, where its runs are in build/study
    stairs = []
    for corner_name in arguments.corner:
        for feed in FEEDS:
            raw = RUNS / f"{staircase_name(corner_name, feed)}_{unit.label}" / STAIRCASE_RAW
            if raw.is_file():
                stairs.append(StaircaseRun(corner_name, feed, 0, Staircase(tuple(read_levels(raw, staircase_steps()))),
                                           None))
                say(f"static: staircase levels from {raw}")

    results = [result for result, _ in outcomes]
    target = Path(arguments.results) if arguments.results else STUDY / f"static_results_{unit.label}.txt"
    _publish(static_lines(unit, results, command, stairs), target.resolve())
    failed = 0
    for corner_name in arguments.corner:
        for feed in FEEDS:
            try:
                check_settled(static_staircase(results, corner_name, feed))
            except StudyError as error:
                say(f"{corner_name}, VPARK {feed}: {error}")
                failed += 1
    return 1 if failed else 0


def _publish(lines, target):
    """Writes a results file and prints its lines."""
    target.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    say(f"wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")


def _report_errors(runs, outcomes, describe):
    """Says each failed run; returns whether any failed."""
    errors = [(run, error) for run, (_, error) in zip(runs, outcomes) if error]
    for run, error in errors:
        say(f"{describe(run)} failed: {error}")
    return bool(errors)


def _duty_command(arguments):
    runs = [(attempt, corner_name, case_name) for attempt in duty_attempts()
            for corner_name in DUTY_CORNERS for case_name in DUTY_CASES]
    tasks = [lambda attempt=attempt, corner_name=corner_name, case_name=case_name:
             duty_run(attempt, corner_name, case_name) for attempt, corner_name, case_name in runs]
    outcomes = in_parallel(tasks, arguments.jobs)
    if _report_errors(runs, outcomes, lambda run: f"duty: {run[0].name} {run[2]} at {run[1]}"):
        return 1
    _publish(duty_lines([result for result, _ in outcomes]), DUTY_RESULTS)
    return 0


def _rails_command(arguments):
    unit = Unit(Path(arguments.unit))
    command = f"python -m embgrid.study rails --unit {unit.shown}"
    currents = []
    for corner_name in STATIC_CORNERS:
        raw = RUNS / f"{static_name(corner_name, 'feed', sizing.UNITS)}_{unit.label}" / STATIC_RAW
        if not raw.is_file():
            raise StudyError(f"{raw} is missing; run python -m embgrid.study static --unit {unit.shown} first")
        currents += rail_currents(raw, corner_name)
    target = Path(arguments.results) if arguments.results else STUDY / f"rail_currents_{unit.label}.txt"
    _publish(rail_lines(unit, currents, command), target.resolve())
    return 0


def _shifter_command(arguments):
    runs = [(attempt, corner_name) for attempt in shifter_attempts() for corner_name in SHIFTER_CORNERS]
    for target in write_shifter_decks():
        say(f"wrote {target.relative_to(ROOT)}")
    tasks = [lambda attempt=attempt, corner_name=corner_name: shifter_run(attempt, corner_name)
             for attempt, corner_name in runs]
    outcomes = in_parallel(tasks, arguments.jobs)
    if _report_errors(runs, outcomes, lambda run: f"shifter: {run[0].name} at {run[1]}"):
        return 1
    _publish(shifter_lines([result for result, _ in outcomes]), SHIFTER_RESULTS)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m embgrid.study", description="Array simulation cost study")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help=f"write {DECK.relative_to(ROOT)}")
    commands.add_parser("run", help="run the deck once on one thread and estimate CI time")
    speed = commands.add_parser("speed", help="time 1 or 64 copies of a unit netlist switching at tt")
    speed.add_argument("--unit", default=str(SCHEMATIC_UNIT.relative_to(ROOT)), help="flat netlist of pa_unit")
    speed.add_argument("--copies", type=int, nargs="+", choices=COPIES, default=[sizing.UNITS])
    speed.add_argument("--jobs", type=int, default=2, help=f"simulations at once, at most {JOBS}")
    commands.add_parser("staircase-decks", help="write the AM-AM staircase decks of the schematic unit")
    staircase = commands.add_parser("staircase", help="run the AM-AM staircase with and without the VPARK feed")
    staircase.add_argument("--unit", default=str(SCHEMATIC_UNIT.relative_to(ROOT)), help="flat netlist of pa_unit")
    staircase.add_argument("--corner", nargs="+", default=list(STAIRCASE_CORNERS))
    staircase.add_argument("--jobs", type=int, default=JOBS, help=f"simulations at once, at most {JOBS}")
    staircase.add_argument("--results", help="figures file (default benches/study/staircase_results*.txt)")
    static = commands.add_parser("static", help="run 64 units at static codes with and without the VPARK feed")
    static.add_argument("--unit", default=str(SCHEMATIC_UNIT.relative_to(ROOT)), help="flat netlist of pa_unit")
    static.add_argument("--corner", nargs="+", default=list(STATIC_CORNERS))
    static.add_argument("--jobs", type=int, default=JOBS, help=f"simulations at once, at most {JOBS}")
    static.add_argument("--results", help="figures file (default benches/study/static_results_<unit>.txt)")
    rails = commands.add_parser("rails", help="VMID and VDRV current harmonics of the code-64 static runs")
    rails.add_argument("--unit", default=str(SCHEMATIC_UNIT.relative_to(ROOT)), help="flat netlist of pa_unit")
    rails.add_argument("--results", help="figures file (default benches/study/rail_currents_<unit>.txt)")
    duty = commands.add_parser("duty", help="run the carrier duty attempts on the unit bench at every corner")
    duty.add_argument("--jobs", type=int, default=JOBS, help=f"simulations at once, at most {JOBS}")
    shifter = commands.add_parser("shifter", help="write and run the state shifter testbenches at every corner")
    shifter.add_argument("--jobs", type=int, default=JOBS, help=f"simulations at once, at most {JOBS}")
    flat = commands.add_parser("flat", help="write the schematic pa_unit as one flat subcircuit")
    flat.add_argument("target", nargs="?", default=str((RUNS / "flat" / UNIT_FILE).relative_to(ROOT)))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "deck":
            target = write_deck()
            say(f"wrote {target.relative_to(ROOT)}, {device_count(target.read_text())} sg13_lv devices")
            return 0
        if arguments.command == "staircase-decks":
            for target in write_staircase_decks():
                say(f"wrote {target.relative_to(ROOT)}, "
                    f"{len(netlist_devices(target.read_text(), target.name, target.parent))} sg13_lv devices")
            return 0
        if arguments.command == "flat":
            target = Path(arguments.target)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(flat_unit())
            say(f"wrote {target}, {views.describe(views.netlist_summary(target, top=UNIT_CELL))}")
            return 0
        if arguments.command == "speed":
            return _speed_command(arguments)
        if arguments.command == "staircase":
            return _staircase_command(arguments)
        if arguments.command == "static":
            return _static_command(arguments)
        if arguments.command == "rails":
            return _rails_command(arguments)
        if arguments.command == "duty":
            return _duty_command(arguments)
        if arguments.command == "shifter":
            return _shifter_command(arguments)

        say(f"running ngspice -b {DECK.relative_to(ROOT)} from {ROOT}, one thread")
        speed = run()
    except (StudyError, sizing.SpecError, ValueError, OSError) as error:
        say(f"failed: {error}")
        return 1
    print(f"devices: {speed.devices}")
    print(f"simulated ns: {speed.simulated_ns:g}")
    print(f"wall s: {speed.wall_s:.1f}")
    print(f"s per ns: {speed.seconds_per_ns:.2f}")
    print(f"ms per device per ns: {speed.ms_per_device_ns:.2f}")
    print(f"average VDDPA current: {speed.vddpa_ma:.2f} mA")
    for line in ci_lines(speed.seconds_per_ns):
        print(line)

    # judge the run after its figures are out
    try:
        check_switching(speed)
    except StudyError as error:
        say(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
