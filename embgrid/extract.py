# Finger-merged netlist for the benches
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from embgrid import views
from embgrid.views import shown

ROOT = views.ROOT
MERGED = ROOT / "build" / "merged"

# Relative size difference that the comparison with the schematic accepts.
# signoff's lvs allows the same 1 %.
TOLERANCE = 0.01

EXTRACTED_MOS = {"w", "l", "ng", "m", "as", "ad", "ps", "pd"}
EXTRACTED_MIM = {"w", "l", "m"}
SCHEMATIC_MOS = {"w", "l", "ng", "m"}
SCHEMATIC_MIM = {"w", "l", "m"}
SHOWN_PROBLEMS = 12


class ExtractError(RuntimeError):
    pass


def say(message):
    print(f"extract: {message}", flush=True)


def natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)], name


@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1
    # junction area and perimeter on each diffusion net
    area: dict = field(default_factory=dict)
    perimeter: dict = field(default_factory=dict)
    fingers: list = field(default_factory=list)

    def diffusion(self, net, table):
        total = table.get(net, 0.0)
        return total / 2 if self.drain == self.source else total


@dataclass
class Mim:
    name: str
    model: str
    top: str
    bottom: str
    w: float
    l: float


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass
class Circuit:
    cell: str
    ports: list
    transistors: list = field(default_factory=list)
    mims: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


# Element parameters

def _size(params, name, where, positive=False):
    if name not in params:
        raise ValueError(f"{where}: parameter {name} is missing")
    try:
        value = views.spice_number(params[name])
    except ValueError:
        raise ValueError(f"{where}: {name}={params[name]!r} is not a number") from None
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{where}: {name}={params[name]} is out of range")
    return value


def _count(params, name, where):
    if name not in params:
        return 1
    try:
        value = views.spice_number(params[name])
    except ValueError:
        value = None
    if value is None or value < 1 or value != int(value):
        raise ValueError(f"{where}: {name}={params[name]!r} is not a whole count")
    return int(value)


def _known(params, allowed, where, device):
    for name in params:
        if name not in allowed:
            raise ValueError(f"{where}: parameter {name} of {device} is not read")
    if _count(params, "m", where) != 1:
        raise ValueError(f"{where}: {device} has m={params['m']}, and a multiplier is not read")


def _transistor(name, nets, model, params, where, allowed):
    if len(nets) != 4:
        raise ValueError(f"{where}: {model} {name} needs 4 nets, has {len(nets)}")
    _known(params, allowed, where, name)
    device = Transistor(name, model, *nets, w=_size(params, "w", where, True), l=_size(params, "l", where, True),
                        ng=_count(params, "ng", where), fingers=[name])
    if "as" in allowed:
        drain, source = nets[0], nets[2]
        for table, drain_key, source_key in ((device.area, "ad", "as"), (device.perimeter, "pd", "ps")):
            table[drain] = _size(params, drain_key, where)
            table[source] = table.get(source, 0.0) + _size(params, source_key, where)
    return device


def _mim(name, nets, model, params, where, allowed):
    if len(nets) != 2:
        raise ValueError(f"{where}: {model} {name} needs 2 nets, has {len(nets)}")
    _known(params, allowed, where, name)
    return Mim(name, model, *nets, w=_size(params, "w", where, True), l=_size(params, "l", where, True))


def _unique_names(names, what, source):
    seen = {}
    for name in names:
        key = name.lower()
        if key in seen:
            if seen[key] == name:
                raise ValueError(f"{source}: {what} {name} is used twice")
            raise ValueError(f"{source}: {what}s {seen[key]} and {name} differ only in case")
        seen[key] = name


def _check_circuit(circuit, source):
    _unique_names([item.name for item in (*circuit.transistors, *circuit.mims)], "device name", source)
    nets = {net for item in circuit.transistors for net in (item.drain, item.gate, item.source, item.bulk)}
    nets |= {net for item in circuit.mims for net in (item.top, item.bottom)}
    nets |= {net for item in circuit.capacitors for net in (item.first, item.second)}
    _unique_names(sorted(nets | set(circuit.ports)), "net", source)
    _unique_names(circuit.ports, "port", source)


# klayout-pex netlist

def read_extraction(path, cell):
    """The devices and parasitic capacitors of a flat klayout-pex netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"klayout-pex netlist {shown(path)} not found")
    try:
        lines = views.logical_lines(path.read_text(errors="replace"), path.name)
    except ValueError as error:
        raise ExtractError(f"klayout-pex netlist {error}") from None
    if not lines:
        raise ExtractError(f"klayout-pex netlist {shown(path)} is empty")

    circuit, inside, closed = None, False, False
    try:
        for number, line in lines:
            where = f"{path.name}:{number}"
            fields = line.split()
            word = fields[0].lower()

            # track the one subcircuit
            if word == ".subckt":
                if circuit is not None:
                    raise ValueError(f"{where}: a second .subckt; the netlist must be flat with one subcircuit")
                if len(fields) < 2 or fields[1].lower() != cell.lower():
                    named = fields[1] if len(fields) > 1 else "nothing"
                    raise ValueError(f"{where}: .subckt {named}, expected {cell}")
                if any("=" in port for port in fields[2:]):
                    raise ValueError(f"{where}: parameters on the .subckt line are not read")
                circuit, inside = Circuit(fields[1], fields[2:]), True
                continue
            if word == ".ends":
                if not inside:
                    raise ValueError(f"{where}: .ends without .subckt")
                inside, closed = False, True
                continue
            if word == ".end":
                continue
            if word.startswith("."):
                raise ValueError(f"{where}: control line {fields[0]} is not read")
            if not inside:
                raise ValueError(f"{where}: element {fields[0]} outside the subcircuit")

            # read the element
            letter = word[0]
            positional, params = views.split_element(fields, where)
            if letter == "x":
                if len(positional) < 3:
                    raise ValueError(f"{where}: instance {fields[0]} has no nets or no subcircuit")
                nets, model = positional[1:-1], positional[-1]
                kind = model.lower()
                if kind in views.MOS_MODELS:
                    circuit.transistors.append(_transistor(fields[0], nets, kind, params, where, EXTRACTED_MOS))
                elif kind in views.CAP_MODELS:
                    circuit.mims.append(_mim(fields[0], nets, kind, params, where, EXTRACTED_MIM))
                else:
                    raise ValueError(f"{where}: {fields[0]} is an instance of {model}, which is no kit device "
                                     "(the netlist must be flat)")
            elif letter == "c":
                if len(positional) != 4 or params:
                    raise ValueError(f"{where}: capacitor {fields[0]} needs two nets and a value")
                farads = _size({"c": positional[3]}, "c", where)
                circuit.capacitors.append(Capacitor(fields[0], positional[1], positional[2], farads))
            else:
                raise ValueError(f"{where}: element {fields[0]} is not read (only kit devices and capacitors are)")
    except ValueError as error:
        raise ExtractError(f"klayout-pex netlist {error}") from None
    if circuit is None:
        raise ExtractError(f"klayout-pex netlist {shown(path)} has no .subckt {cell}")
    if inside or not closed:
        raise ExtractError(f"klayout-pex netlist {shown(path)}: subcircuit {cell} has no .ends")
    if not circuit.transistors and not circuit.mims:
        raise ExtractError(f"klayout-pex netlist {shown(path)} holds no kit device")
    try:
        _check_circuit(circuit, path.name)
    except ValueError as error:
        raise ExtractError(f"klayout-pex netlist {error}") from None
    return circuit


# Schematic

def flatten_schematic(path, cell, library=None):
    """The schematic's kit devices with Magic's flat names (instance path in lower case, joined with '_')."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"schematic {shown(path)} not found")
    library = Path(library) if library else path.parent
    try:
        circuits = views.gather_subcircuits(path, library)
        if cell.lower() not in circuits:
            raise ValueError(f"{path.name} defines no subcircuit {cell}")

        def ports_of(key):
            header = circuits[key][0].split()
            if any("=" in port for port in header[2:]):
                raise ValueError(f"{header[1]}: parameters on the .subckt line are not read")
            return header[2:]

        top = Circuit(circuits[cell.lower()][0].split()[1], ports_of(cell.lower()))

        # expand the instances
        def walk(key, prefix, outer, trail):
            if key in trail:
                raise ValueError(f"subcircuit {key} instantiates itself")
            for where, fields in circuits[key][1]:
                name = fields[0]
                if name[0].upper() != "X":
                    raise ValueError(f"{where}: {name} is not an X instance, and only X instances are read")
                positional, params = views.split_element(fields, where)
                if len(positional) < 3:
                    raise ValueError(f"{where}: instance {name} has no nets or no subcircuit")
                nets = [outer.get(net.lower()) or (net if net == "0" else prefix + net) for net in positional[1:-1]]
                model = positional[-1].lower()
                flat = prefix + name.lower()
                if model in views.MOS_MODELS:
                    top.transistors.append(_transistor(flat, nets, model, params, where, SCHEMATIC_MOS))
                elif model in views.CAP_MODELS:
                    top.mims.append(_mim(flat, nets, model, params, where, SCHEMATIC_MIM))
                else:
                    child = ports_of(model)
                    if len(child) != len(nets):
                        raise ValueError(f"{where}: {name} has {len(nets)} nets, and {positional[-1]} "
                                         f"has {len(child)} ports")
                    if params:
                        raise ValueError(f"{where}: parameters on an instance of {positional[-1]} are not read")
                    walk(model, flat + "_", dict(zip((port.lower() for port in child), nets)), trail | {key})

        walk(cell.lower(), "", {port.lower(): port for port in top.ports}, frozenset())
        _check_circuit(top, path.name)
    except ValueError as error:
        raise ExtractError(f"schematic {error}") from None
    if not top.transistors and not top.mims:
        raise ExtractError(f"schematic {shown(path)}: {cell} holds no kit device")
    return top


# Finger merge

def merge(transistors, oriented=False):
    """Transistors with the same model, l, gate, bulk and drain/source pair, combined into one with ng.

    The name is the first finger name in natural order and the drain is the
    diffusion net that sorts first, so that neither depends on the input order.
    An oriented merge, for the schematic, keeps the first finger's drain.
    """
    groups = {}
    for item in transistors:
        key = (item.model, round(item.l * 1e12), tuple(sorted((item.drain, item.source), key=natural)),
               item.gate, item.bulk)
        groups.setdefault(key, []).append(item)

    merged = []
    for (model, _, (drain, source), gate, bulk), fingers in groups.items():
        first = min(fingers, key=lambda finger: natural(finger.name))
        if oriented:
            drain, source = first.drain, first.source
        device = Transistor(first.name, model, drain, gate, source, bulk,
                            w=math.fsum(finger.w for finger in fingers),
                            l=min(finger.l for finger in fingers),
                            ng=sum(finger.ng for finger in fingers),
                            fingers=sorted((name for finger in fingers for name in finger.fingers), key=natural))
        for table in ("area", "perimeter"):
            nets = {net for finger in fingers for net in getattr(finger, table)}
            setattr(device, table, {net: math.fsum(getattr(finger, table).get(net, 0.0) for finger in fingers)
                                    for net in nets})
        merged.append(device)
    return sorted(merged, key=lambda device: natural(device.name))


def merge_capacitors(capacitors):
    """Parallel capacitors summed, and those with both ends on one net dropped, as (kept, summed, dropped)."""
    groups, dropped = {}, 0
    for item in capacitors:
        if item.first == item.second:
            dropped += 1
            continue
        pair = tuple(sorted((item.first, item.second), key=natural))
        groups.setdefault(pair, []).append(item.farads)
    kept = [Capacitor(f"C{index}", first, second, math.fsum(values))
            for index, ((first, second), values) in enumerate(sorted(groups.items(), key=lambda entry: (
                natural(entry[0][0]), natural(entry[0][1]))), 1)]
    summed = sum(len(values) for values in groups.values() if len(values) > 1)
    return kept, summed, dropped


# Comparison with the schematic

def _database(circuit, transistors):
    import klayout.db as db
    netlist = db.Netlist()
    classes = {}
    for model in sorted({item.model for item in transistors}):
        mos = db.DeviceClassMOS4Transistor()
        mos.name = model
        mos.equal_parameters = (db.EqualDeviceParameters(mos.parameter_id("W"), 0.0, TOLERANCE)
                                + db.EqualDeviceParameters(mos.parameter_id("L"), 0.0, TOLERANCE))
        netlist.add(mos)
        classes[model] = mos

    # MIM with its plates in order
    for model in sorted({item.model for item in circuit.mims}):
        mim = db.DeviceClass()
        mim.name = model
        mim.strict = True
        for terminal in ("top", "bottom"):
            mim.add_terminal(db.DeviceTerminalDefinition(terminal, ""))
        for parameter in ("W", "L"):
            mim.add_parameter(db.DeviceParameterDefinition(parameter, "", 0.0, True))
        mim.equal_parameters = (db.EqualDeviceParameters(mim.parameter_id("W"), 0.0, TOLERANCE)
                                + db.EqualDeviceParameters(mim.parameter_id("L"), 0.0, TOLERANCE))
        netlist.add(mim)
        classes[model] = mim

    top = db.Circuit()
    top.name = circuit.cell
    netlist.add(top)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = top.create_net(name)
        return nets[name]

    for port in circuit.ports:
        top.connect_pin(top.create_pin(port), net(port))
    for item in transistors:
        device = top.create_device(classes[item.model], item.name)
        for terminal, name in zip("DGSB", (item.drain, item.gate, item.source, item.bulk)):
            device.connect_terminal(terminal, net(name))
        device.set_parameter("W", item.w * 1e6)
        device.set_parameter("L", item.l * 1e6)
    for item in circuit.mims:
        device = top.create_device(classes[item.model], item.name)
        device.connect_terminal("top", net(item.top))
        device.connect_terminal("bottom", net(item.bottom))
        device.set_parameter("W", item.w * 1e6)
        device.set_parameter("L", item.l * 1e6)
    return netlist, top, nets


def _describe(device, store):
    item = store[device.name]
    if isinstance(item, Mim):
        return f"{item.name} ({item.model} {item.top} {item.bottom}, w={item.w * 1e6:.6g}u l={item.l * 1e6:.6g}u)"
    fingers = f", {len(item.fingers)} fingers" if len(item.fingers) > 1 else ""
    return (f"{item.name} ({item.model} {item.drain} {item.gate} {item.source} {item.bulk}, "
            f"w={item.w * 1e6:.6g}u l={item.l * 1e6:.6g}u{fingers})")


@dataclass
class Match:
    nets: dict
    devices: dict
    notes: list


def match(layout, layout_transistors, schematic, schematic_transistors):
    """Pairs the merged layout devices and nets with the schematic's through KLayout's netlist comparison."""
    import klayout.db as db

    # check the ports
    layout_ports = {port.lower(): port for port in layout.ports}
    schematic_ports = {port.lower(): port for port in schematic.ports}
    missing = [port for key, port in schematic_ports.items() if key not in layout_ports]
    extra = [port for key, port in layout_ports.items() if key not in schematic_ports]
    problems = [f"schematic port {port} is no port of the extracted netlist" for port in missing]
    problems += [f"extracted port {port} is no port of the schematic" for port in extra]
    if problems:
        raise ExtractError("ports differ: " + "; ".join(problems))

    # compare the device netlists
    first, first_top, first_nets = _database(layout, layout_transistors)
    second, second_top, second_nets = _database(schematic, schematic_transistors)
    comparer = db.NetlistComparer()
    comparer.same_circuits(first_top, second_top)
    for key, port in layout_ports.items():
        comparer.same_nets(first_top, second_top, first_nets[port], second_nets[schematic_ports[key]], True)
    xref = db.NetlistCrossReference()
    comparer.compare(first, second, xref)

    # collect the pairs
    # KLayout pairs a device whose size is out of tolerance with a warning, so
    # only a plain match counts for a device.
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    layout_store = {item.name: item for item in (*layout_transistors, *layout.mims)}
    schematic_store = {item.name: item for item in (*schematic_transistors, *schematic.mims)}
    nets, devices, notes, problems, net_problems = {}, {}, [], [], []
    for pair in xref.each_circuit_pair():
        for item in xref.each_device_pair(pair):
            one, other = item.first(), item.second()
            if item.status() == db.NetlistCrossReference.Match and one and other:
                devices[one.name] = other.name
            elif one and other:
                problems.append(f"layout device {_describe(one, layout_store)} and schematic device "
                                f"{_describe(other, schematic_store)} differ")
            elif one:
                problems.append(f"layout device {_describe(one, layout_store)} matches no schematic device")
            elif other:
                problems.append(f"schematic device {_describe(other, schematic_store)} matches no layout device")
        for item in xref.each_net_pair(pair):
            one, other = item.first(), item.second()
            if item.status() in good and one and other:
                nets[one.name] = other.name
                if item.status() == db.NetlistCrossReference.MatchWithWarning:
                    notes.append(f"net {one.name} paired with {other.name} by choice among symmetric nets")
            elif one and other:
                net_problems.append(f"layout net {one.name} and schematic net {other.name} differ in their connections")
            elif one:
                net_problems.append(f"layout net {one.name} matches no schematic net")
            elif other:
                net_problems.append(f"schematic net {other.name} matches no layout net")
    problems += net_problems
    if not problems and (len(devices) != len(layout_store) or len(devices) != len(schematic_store)):
        problems.append(f"{len(devices)} device pairs for {len(layout_store)} layout and "
                        f"{len(schematic_store)} schematic devices")
    if problems:
        shown_problems = problems[:SHOWN_PROBLEMS]
        more = f" (and {len(problems) - SHOWN_PROBLEMS} more)" if len(problems) > SHOWN_PROBLEMS else ""
        raise ExtractError("the extracted devices do not match the schematic: " + "; ".join(shown_problems) + more)

    # compare the finger counts
    for name, wanted in devices.items():
        item, other = layout_store[name], schematic_store[wanted]
        if isinstance(item, Transistor) and item.ng != other.ng:
            notes.append(f"{wanted} has {item.ng} fingers in the layout and {other.ng} in the schematic")
    return Match(nets, devices, notes)


# Merged netlist

def _value(value, scale, suffix):
    return f"{value / scale:.6g}{suffix}"


def merged_text(layout, schematic, merged, paired, sources):
    """The flat subcircuit with the schematic's names and port order."""
    schematic_store = {item.name: item for item in (*merge(schematic.transistors, oriented=True), *schematic.mims)}
    lines = []

    # name and orient the devices
    devices = []
    for item in merged:
        wanted = schematic_store[paired.devices[item.name]]
        drain, source = paired.nets[item.drain], paired.nets[item.source]
        if drain != wanted.drain and source == wanted.drain:
            drain, source = source, drain
            item_drain, item_source = item.source, item.drain
        else:
            item_drain, item_source = item.drain, item.source
        area = {"ad": item.diffusion(item_drain, item.area), "as": item.diffusion(item_source, item.area),
                "pd": item.diffusion(item_drain, item.perimeter), "ps": item.diffusion(item_source, item.perimeter)}
        devices.append((wanted.name, f"{wanted.name} {drain} {paired.nets[item.gate]} {source} "
                                     f"{paired.nets[item.bulk]} {item.model} w={_value(item.w, 1e-6, 'u')} "
                                     f"l={_value(item.l, 1e-6, 'u')} ng={item.ng} "
                                     f"as={_value(area['as'], 1e-12, 'p')} ad={_value(area['ad'], 1e-12, 'p')} "
                                     f"ps={_value(area['ps'], 1e-6, 'u')} pd={_value(area['pd'], 1e-6, 'u')} "
                                     "pre_layout=0"))
    for item in layout.mims:
        wanted = schematic_store[paired.devices[item.name]]
        devices.append((wanted.name, f"{wanted.name} {paired.nets[item.top]} {paired.nets[item.bottom]} "
                                     f"{item.model} w={_value(item.w, 1e-6, 'u')} l={_value(item.l, 1e-6, 'u')}"))

    # rename the parasitic capacitors' nets
    renamed = []
    for item in layout.capacitors:
        for net in (item.first, item.second):
            if net not in paired.nets:
                raise ExtractError(f"layout net {net} carries parasitic capacitance ({item.name}) but no device "
                                   "or port, so it has no schematic name")
        renamed.append(Capacitor(item.name, paired.nets[item.first], paired.nets[item.second], item.farads))
    capacitors, summed, dropped = merge_capacitors(renamed)

    fingers = len(layout.transistors) + len(layout.mims)
    lines += [
        f"* generated by embgrid.extract from {sources[0]} (klayout-pex) and {sources[1]} (schematic)",
        f"* {fingers} extracted devices, {len(devices)} after fingers with the same model, l, gate, bulk and "
        "drain/source nets were merged",
        f"* {len(layout.capacitors)} parasitic capacitors read, {summed} of them in parallel with another and summed, "
        f"{dropped} with both ends on one net dropped, {len(capacitors)} written",
        f".subckt {schematic.cell} {' '.join(schematic.ports)}",
        *(line for _, line in sorted(devices, key=lambda entry: natural(entry[0]))),
        *(f"{item.name} {item.first} {item.second} {_value(item.farads, 1e-15, 'f')}" for item in capacitors),
        f".ends {schematic.cell}",
    ]
    return "\n".join(lines) + "\n", len(devices)


@dataclass
class Result:
    path: Path
    extracted: int
    merged: int
    schematic: int
    capacitors: int
    capacitance_ff: float
    magic_capacitance_ff: float
    notes: list


def extract(cell, pex=None, schematic=None, magic=None, out=None):
    """Writes the merged netlist of a cell and returns its figures. Raises ExtractError on any failure."""
    out = Path(out or MERGED / f"{cell}.spice")
    part = out.with_name(out.name + ".part")

    # clear an earlier result
    for stale in (out, part):
        if stale.exists():
            stale.unlink()

    # read the inputs
    pex = Path(pex) if pex else default_pex(cell)
    schematic = Path(schematic or ROOT / "cells" / f"{cell}.spice")
    magic = Path(magic or ROOT / "build" / "magic" / f"{cell}.spice")
    if not magic.is_file():
        raise ExtractError(f"Magic netlist {shown(magic)} not found "
                           f"(signoff extract signoff/pa_array.toml {cell} writes it)")
    layout = read_extraction(pex, cell)
    wanted = flatten_schematic(schematic, cell)
    merged = merge(layout.transistors)
    say(f"{cell}: {len(layout.transistors)} klayout-pex transistors merged into {len(merged)}, "
        f"{len(layout.mims)} MIM, {len(layout.capacitors)} parasitic capacitors")

    # match and write
    paired = match(layout, merged, wanted, merge(wanted.transistors, oriented=True))
    for note in paired.notes:
        say(f"{cell}: note: {note}")
    text, count = merged_text(layout, wanted, merged, paired, (shown(pex), shown(schematic)))
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        part.write_text(text)

        # compare the capacitance with Magic's
        try:
            own = views.netlist_summary(part, cell)
        except ValueError as error:
            raise ExtractError(f"merged netlist not readable: {error}") from None
        try:
            reference = views.netlist_summary(magic, cell)
        except ValueError as error:
            raise ExtractError(f"Magic netlist {error}") from None
        if reference.capacitance_ff <= 0:
            raise ExtractError(f"Magic netlist {shown(magic)} holds no capacitance to compare with")
        say(f"{cell}: merged netlist {views.describe(own)}")
        say(f"{cell}: Magic netlist {views.describe(reference)}")
        ratio = own.capacitance_ff / reference.capacitance_ff
        say(f"{cell}: capacitance {own.capacitance_ff:.3f} fF, {100 * ratio:.1f} % of Magic's "
            f"{reference.capacitance_ff:.3f} fF")
        if own.capacitance_ff < reference.capacitance_ff / 2:
            raise ExtractError(f"the merged netlist holds {own.capacitance_ff:.4g} fF, under half of the "
                               f"{reference.capacitance_ff:.4g} fF in Magic's {shown(magic)}")
        os.replace(part, out)
    finally:
        if part.exists():
            part.unlink()
    return Result(out, len(layout.transistors) + len(layout.mims), count,
                  len(wanted.transistors) + len(wanted.mims), own.capacitors, own.capacitance_ff,
                  reference.capacitance_ff, paired.notes)


def default_pex(cell):
    folder = ROOT / "build" / "views" / cell / "pex"
    found = sorted(folder.glob("*/*_k25d_pex_netlist.spice"))
    if len(found) != 1:
        raise ExtractError(f"{len(found)} klayout-pex netlists in {shown(folder)}, expected 1 "
                           f"(.venv/bin/python -m embgrid.views {cell} --pex writes it)")
    return found[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m embgrid.extract",
                                     description="Finger-merged klayout-pex netlist with the schematic's names")
    parser.add_argument("cell")
    parser.add_argument("--pex", help="klayout-pex netlist (default: the one under build/views/CELL/pex)")
    parser.add_argument("--schematic", help="schematic (default: cells/CELL.spice)")
    parser.add_argument("--magic", help="Magic's netlist (default: build/magic/CELL.spice)")
    parser.add_argument("--out", help="merged netlist (default: build/merged/CELL.spice)")
    args = parser.parse_args(argv)
    try:
        result = extract(args.cell, args.pex, args.schematic, args.magic, args.out)
    except (ExtractError, OSError) as error:
        say(f"{args.cell}: FAIL {error}")
        return 1
    say(f"{args.cell}: PASS {result.extracted} extracted devices, {result.merged} merged "
        f"({result.schematic} in the schematic), written to {shown(result.path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
