# KLayout LVS and extraction views
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from embgrid.tech import KIT, LABEL, check_kit

ROOT = Path(__file__).resolve().parent.parent
PEX_VENV = ROOT / "build" / "pex-venv"

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAP_MODELS = {"cap_cmim"}

# Tie labels on TEXT (63/0) that make the kit deck extract a tap PCell as a
# ptap1 or ntap1 device. The schematics and Magic treat taps as wires, so the
# labels are removed from the copy of the layout that the deck reads.
TAP_LABEL_LAYER = (63, 0)
TAP_LABELS = {"sub!", "well"}

LOG_MATCH = "Congratulations! Netlists match."
LOG_MISMATCH = "ERROR : Netlists don't match"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)", re.IGNORECASE)


class ViewError(RuntimeError):
    pass


def say(message):
    print(f"views: {message}", flush=True)


def spice_number(text):
    """The value of a SPICE number such as 6.8u, 1e-15 or 70.9fF."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def logical_lines(text, source="netlist"):
    """Joined '+' continuations with comments dropped, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0]
        line = re.split(r"\s\$\s", line)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines


def split_element(fields, where):
    """Positional fields and key=value parameters of an element line."""
    positional, params = [], {}
    for token in fields:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ValueError(f"{where}: broken parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise ValueError(f"{where}: {token!r} follows the parameters")
        else:
            positional.append(token)
    return positional, params


def _check_size(params, names, where):
    for name in names:
        if name not in params:
            raise ValueError(f"{where}: parameter {name} is missing")
        try:
            value = spice_number(params[name])
        except ValueError:
            raise ValueError(f"{where}: {name}={params[name]!r} is not a number") from None
        if value <= 0:
            raise ValueError(f"{where}: {name} must be positive")
    for name in ("ng", "m"):
        if name in params:
            count = spice_number(params[name]) if NUMBER.fullmatch(params[name]) else None
            if count is None or count < 1 or count != int(count):
                raise ValueError(f"{where}: {name}={params[name]!r} is not a whole count")


def deck_line(fields, subcircuits, where):
    """One element line in the form that the kit's LVS deck reads."""
    name = fields[0]
    if name[0].upper() != "X":
        return " ".join(fields)
    positional, params = split_element(fields, where)
    if len(positional) < 3:
        raise ValueError(f"{where}: instance {name} has no nets or no subcircuit")
    nets, model = positional[1:-1], positional[-1]
    kind = model.lower()

    # turn MOS into M and MIM into C elements
    if kind in MOS_MODELS:
        if len(nets) != 4:
            raise ValueError(f"{where}: {model} {name} needs 4 nets, has {len(nets)}")
        _check_size(params, ("w", "l"), where)
        return " ".join(["M" + name[1:], *nets, model, *fields[len(positional):]])
    if kind in CAP_MODELS:
        if len(nets) != 2:
            raise ValueError(f"{where}: {model} {name} needs 2 nets, has {len(nets)}")
        _check_size(params, ("w", "l"), where)
        return " ".join(["C" + name[1:], *nets, model, *fields[len(positional):]])

    if kind in subcircuits:
        return " ".join(fields)
    raise ValueError(f"{where}: {model} is neither a kit device the deck reads nor a subcircuit of the file")


def read_subcircuits(path):
    """The subcircuits of a schematic file, as {name: (header, [(where, fields)])}."""
    path = Path(path)
    circuits, inside, body = {}, None, None
    for number, line in logical_lines(path.read_text(), path.name):
        where = f"{path.name}:{number}"
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if inside:
                raise ValueError(f"{where}: .subckt inside {inside}")
            if len(fields) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            inside, body = fields[1], []
            if inside.lower() in circuits:
                raise ValueError(f"{where}: subcircuit {inside} is defined twice")
            circuits[inside.lower()] = (line, body)
        elif word == ".ends":
            if not inside:
                raise ValueError(f"{where}: .ends without .subckt")
            inside = None
        elif word in (".end", ".global"):
            continue
        elif word.startswith("."):
            raise ValueError(f"{where}: control line {fields[0]} is not supported in a schematic")
        elif not inside:
            raise ValueError(f"{where}: element outside a subcircuit")
        elif word[0] not in "xmcrdq" or len(fields) < 3:
            raise ValueError(f"{where}: unreadable element line {line!r}")
        else:
            body.append((where, fields))
    if inside:
        raise ValueError(f"{path.name}: subcircuit {inside} has no .ends")
    return circuits


def _model(fields, where):
    positional, _ = split_element(fields, where)
    if len(positional) < 3:
        raise ValueError(f"{where}: instance {fields[0]} has no nets or no subcircuit")
    return positional[-1].lower()


def gather_subcircuits(source, library=None):
    """The subcircuits of a schematic file with every one that it uses from NAME.spice in the library folder."""
    source = Path(source)
    library = Path(library) if library else source.parent
    circuits = read_subcircuits(source)
    if not circuits:
        raise ValueError(f"{source.name}: no subcircuit")
    kit = MOS_MODELS | CAP_MODELS
    pending = list(circuits)
    while pending:
        _, body = circuits[pending.pop()]
        for where, fields in body:
            if fields[0][0].upper() != "X":
                continue
            model = _model(fields, where)
            if model in kit or model in circuits:
                continue
            other = library / f"{model}.spice"
            if not other.is_file():
                raise ValueError(f"{where}: {model} is neither a kit device nor a subcircuit "
                                 f"of the file or of {shown(library)}")
            added = read_subcircuits(other)
            if model not in added:
                raise ValueError(f"{where}: {shown(other)} does not define {model}")
            for name, circuit in added.items():
                if name not in circuits:
                    circuits[name] = circuit
                    pending.append(name)
    return circuits


def deck_schematic(source, target, library=None):
    """Writes the copy of a SPICE schematic that the kit's KLayout LVS deck reads.

    Kit transistors become M elements and cap_cmim a C element with its model
    name, which are the forms that the deck's reader maps to its device
    classes. Instances of the project's own subcircuits stay X, and a
    subcircuit that the file does not define is taken from NAME.spice in the
    library folder (the source's folder unless given).
    """
    source = Path(source)
    circuits = gather_subcircuits(source, library)

    # convert the elements
    out = [f"* generated by embgrid.views from {shown(source)}"]
    for header, body in circuits.values():
        out.append(header)
        names = set()
        for where, fields in body:
            converted = deck_line(fields, circuits, where)
            device = converted.split()[0].lower()
            if device in names:
                raise ValueError(f"{where}: device name {converted.split()[0]} is used twice")
            names.add(device)
            out.append(converted)
        out.append(".ends")

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(out) + "\n")
    return target


def deck_layout(gds, target, top=None):
    """Writes a copy of the layout without the tie labels and returns how many were removed.

    With a top cell, the copy holds that cell flattened, and only the top
    cell's own labels name nets, so that the ports stay those of the cell.
    """
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))

    # make library cells static
    # When the kit's PCell library is registered in this process, the reader
    # turns PCell cells back into library proxies, and an edit of a proxy is
    # lost when the layout is written.
    for proxy in [cell.cell_index() for cell in layout.each_cell() if cell.is_proxy()]:
        name = layout.cell(proxy).name
        static = layout.convert_cell_to_static(proxy)
        for parent in list(layout.cell(proxy).caller_cells()):
            for instance in list(layout.cell(parent).each_inst()):
                if instance.cell_index == proxy:
                    instance.cell_index = static
        layout.delete_cell(proxy)
        layout.rename_cell(static, name)

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise ViewError(f"{gds} has no cell {top}")

        # drop inner net labels, then flatten
        labels = [layer for layer in layout.layer_indexes() if layout.get_info(layer).datatype == LABEL]
        for index in cell.each_child_cell():
            for child in [index, *layout.cell(index).called_cells()]:
                for layer in labels:
                    for shape in list(layout.cell(child).shapes(layer).each(db.Shapes.STexts)):
                        shape.delete()
        cell.flatten(True)
        for other in [item.cell_index() for item in layout.top_cells() if item.name != top]:
            layout.delete_cell_rec(other)
    removed = 0
    index = layout.find_layer(*TAP_LABEL_LAYER)
    if index is not None:
        for cell in layout.each_cell():
            for shape in list(cell.shapes(index).each()):
                if shape.is_text() and shape.text_string.lower() in TAP_LABELS:
                    shape.delete()
                    removed += 1
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return removed


@dataclass
class LvsResult:
    passed: bool
    reason: str
    seconds: float = 0.0
    netlist: Path | None = None
    report: Path | None = None
    mismatches: list = field(default_factory=list)


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _run(command, log, timeout, env=None):
    """Runs a tool in its own process group and returns its exit code and run time in seconds.

    A time-out raises subprocess.TimeoutExpired once the group is stopped.
    """
    start = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True, env=env)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # The deck starts klayout through a shell, so the whole group is stopped.
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise
    return code, time.monotonic() - start


def log_verdict(log):
    """'match', 'mismatch' or None from the deck's own log."""
    text = Path(log).read_text(errors="replace")
    match, mismatch = LOG_MATCH in text, LOG_MISMATCH in text
    if match == mismatch:
        return None
    return "match" if match else "mismatch"


def report_verdict(report):
    """'match' or 'mismatch' from the deck's LVS database, with the unmatched items."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(report))
    xref = lvs.xref()
    if xref is None:
        raise ViewError(f"{report} holds no cross-reference")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    pairs, problems = 0, []
    for pair in xref.each_circuit_pair():
        pairs += 1
        layout, schematic = pair.first(), pair.second()
        circuit = (layout or schematic).name
        if pair.status() not in good:
            problems.append(f"circuit {circuit}: {pair.status()}")
        for net in xref.each_net_pair(pair):
            if net.status() not in good:
                names = [item.expanded_name() if item else "-" for item in (net.first(), net.second())]
                problems.append(f"net {names[0]} / {names[1]}: {net.status()}")
        for device in xref.each_device_pair(pair):
            if device.status() not in good:
                names = [item.expanded_name() if item else "-" for item in (device.first(), device.second())]
                problems.append(f"device {names[0]} / {names[1]}: {device.status()}")
    if pairs == 0:
        raise ViewError(f"{report} compares no circuits")
    return ("mismatch" if problems else "match"), problems


def run_lvs(gds, top, schematic, run_dir=None, timeout=600, kit=KIT, deck=None):
    """Runs the kit's KLayout LVS deck in deep mode and reads its verdict.

    A missing input, tool or report, a crash, a time-out or a log without the
    deck's verdict line gives a failed result, never a pass.
    """
    kit_folder = check_kit(kit)
    deck = Path(deck) if deck else kit_folder / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    run_dir = Path(run_dir) if run_dir else ROOT / "build" / "views" / top
    gds, schematic = Path(gds), Path(schematic)

    # check inputs and tools
    for what, path in (("GDS", gds), ("schematic", schematic), ("LVS deck", deck)):
        if not path.is_file():
            return LvsResult(False, f"{what} {path} not found")
    if shutil.which("klayout") is None:
        return LvsResult(False, "klayout is not on PATH (the deck runs klayout -b)")

    # start a fresh run folder
    lvs_dir = run_dir / "lvs"
    if lvs_dir.exists():
        shutil.rmtree(lvs_dir)
    lvs_dir.mkdir(parents=True)

    # write the deck's inputs
    try:
        copy = deck_schematic(schematic, run_dir / f"{top}.deck.spice")
    except (OSError, ValueError) as error:
        return LvsResult(False, f"schematic not converted: {error}")
    say(f"{top}: schematic for the deck in {shown(copy)}")
    layout = run_dir / f"{top}.gds"
    try:
        removed = deck_layout(gds, layout, top=top)
    except (OSError, RuntimeError) as error:
        return LvsResult(False, f"layout {gds} not read: {error}")
    if removed:
        say(f"{top}: removed {removed} tie label(s) from the deck's copy of the layout")

    # run the deck
    command = [sys.executable, str(deck), f"--layout={layout}", f"--netlist={copy}",
               f"--topcell={top}", "--run_mode=deep", f"--run_dir={lvs_dir}"]
    output = lvs_dir / "run_lvs.out"
    say(f"{top}: running {shown(deck)} (deep), output in {shown(output)}")
    try:
        code, seconds = _run(command, output, timeout)
    except subprocess.TimeoutExpired:
        return LvsResult(False, f"LVS deck timed out after {timeout} s", timeout)
    except OSError as error:
        return LvsResult(False, f"LVS deck did not start: {error}")
    netlist = lvs_dir / f"{top}_extracted.cir"
    report = lvs_dir / f"{top}.lvsdb"
    log = lvs_dir / f"{top}.log"
    result = LvsResult(False, "", seconds, netlist if netlist.is_file() else None, report)

    # read the verdict
    # run_lvs.py exits 0 on a mismatch, so its exit code only catches a crash.
    if code != 0:
        result.reason = f"LVS deck exited with {code}, see {shown(output)}"
        return result
    if not log.is_file():
        result.reason = f"LVS log {log} not written"
        return result
    if not report.is_file() or report.stat().st_size == 0:
        result.reason = f"LVS report {report} not written"
        return result
    from_log = log_verdict(log)
    if from_log is None:
        result.reason = f"no verdict line in {shown(log)}"
        return result
    try:
        from_report, result.mismatches = report_verdict(report)
    except (RuntimeError, ViewError) as error:
        result.reason = f"LVS report {report} not readable: {error}"
        return result
    if from_log != from_report:
        result.reason = f"log says {from_log}, report says {from_report}"
        return result
    if from_log == "mismatch":
        result.reason = "netlists do not match"
        return result
    if result.netlist is None:
        result.reason = f"extracted netlist {netlist} not written"
        return result
    result.passed = True
    result.reason = "netlists match"
    return result


def run_pex(gds, top, schematic, run_dir=None, timeout=1800, kit=KIT, venv=None):
    """Runs klayout-pex (2.5D engine) on a layout and returns its SPICE netlist."""
    check_kit(kit)
    run_dir = Path(run_dir) if run_dir else ROOT / "build" / "views" / top
    kpex = Path(venv or PEX_VENV) / "bin" / "kpex"
    gds, schematic = Path(gds), Path(schematic)
    if not kpex.is_file():
        raise ViewError(f"{kpex} not found; run scripts/pex-venv.sh")
    for what, path in (("GDS", gds), ("schematic", schematic)):
        if not path.is_file():
            raise ViewError(f"{what} {path} not found")

    # start a fresh run folder and write the inputs
    pex_dir = run_dir / "pex"
    if pex_dir.exists():
        shutil.rmtree(pex_dir)
    pex_dir.mkdir(parents=True)
    copy = deck_schematic(schematic, run_dir / f"{top}.deck.spice")
    layout = pex_dir / f"{top}.gds"
    # kpex 0.6.12 writes a hierarchical layout's devices per cell but its
    # coupling capacitors at the top with the inner cells' net names, which
    # leaves them on floating nodes, so it is given a flat copy.
    deck_layout(gds, layout, top=top)

    # run kpex
    # --blackbox keeps cap_cmim as a kit device. Without it kpex replaces the
    # MIM by its own plate capacitance as an ideal C. kpex also runs its own
    # LVS without combining fingers, and the mismatch that it logs against a
    # schematic with ng > 1 is expected. The kit deck gives the LVS verdict.
    command = [str(kpex), "extract", "--pdk", kit, "--gds", str(layout), "--schematic", str(copy),
               "--cell", top, "--2.5D", "--blackbox", "true", "--cache-lvs", "false",
               "--threads", "1", "--out-dir", str(pex_dir)]
    output = pex_dir / "kpex.out"
    say(f"{top}: running klayout-pex 2.5D, output in {shown(output)}")
    env = dict(os.environ, COLUMNS="200", NO_COLOR="1")
    try:
        code, seconds = _run(command, output, timeout, env=env)
    except subprocess.TimeoutExpired:
        raise ViewError(f"klayout-pex timed out after {timeout} s") from None
    if code != 0:
        raise ViewError(f"klayout-pex exited with {code}, see {shown(output)}")
    netlists = sorted(pex_dir.glob("*/*_k25d_pex_netlist.spice"))
    if len(netlists) != 1:
        raise ViewError(f"klayout-pex wrote {len(netlists)} netlists in {pex_dir}, expected 1")
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", netlists[0].read_text(), re.IGNORECASE | re.MULTILINE):
        raise ViewError(f"{netlists[0]} has no subcircuit {top}")
    say(f"{top}: klayout-pex done in {seconds:.1f} s")
    return netlists[0]


@dataclass
class Summary:
    devices: int = 0
    capacitors: int = 0
    capacitance_ff: float = 0.0
    resistors: int = 0
    models: Counter = field(default_factory=Counter)

    def add(self, other, times=1):
        self.devices += other.devices * times
        self.capacitors += other.capacitors * times
        self.capacitance_ff += other.capacitance_ff * times
        self.resistors += other.resistors * times
        for model, count in other.models.items():
            self.models[model] += count * times


def _is_number(text):
    return NUMBER.fullmatch(text) is not None


def netlist_summary(path, top=None):
    """Device count and total capacitance of a SPICE netlist, expanded from its top circuit.

    A device is an M, D or Q element, an X instance of a subcircuit that the
    file does not define (a kit device), or a C or R element with a model
    name. Every C element with a value counts towards the capacitance.
    """
    path = Path(path)
    lines = logical_lines(path.read_text(), path.name)
    subcircuits = {line.split()[1].lower() for _, line in lines
                   if line.lower().startswith(".subckt") and len(line.split()) > 1}
    bodies = {None: (Summary(), [])}
    current = None
    for number, line in lines:
        where = f"{path.name}:{number}"
        fields = line.split()
        word = fields[0].lower()

        # track the subcircuit frame
        if word == ".subckt":
            if current is not None or len(fields) < 2:
                raise ValueError(f"{where}: misplaced .subckt")
            current = fields[1].lower()
            bodies[current] = (Summary(), [])
            continue
        if word == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends without .subckt")
            current = None
            continue
        if word in (".end", ".global", ".option", ".options", ".param", ".model"):
            continue
        if word.startswith("."):
            raise ValueError(f"{where}: {fields[0]} is not supported here")

        # count the elements
        own, instances = bodies[current]
        letter = word[0]
        if len(fields) < 3 or letter not in "mxcrdql":
            raise ValueError(f"{where}: unreadable element line {line!r}")
        if letter in "mdql":
            own.devices += 1
            positional, _ = split_element(fields, where)
            own.models[positional[-1].lower()] += 1
        elif letter == "x":
            positional, _ = split_element(fields, where)
            model = positional[-1].lower()
            if model in subcircuits:
                instances.append(model)
            else:
                own.devices += 1
                own.models[model] += 1
        else:
            if len(fields) < 4:
                raise ValueError(f"{where}: {fields[0]} has no value")
            positional, params = split_element(fields, where)
            value = positional[3] if len(positional) > 3 else None
            if value is None and letter == "c" and "c" in params:
                value = params["c"]
            if value is not None and _is_number(value):
                if letter == "c":
                    own.capacitors += 1
                    own.capacitance_ff += spice_number(value) * 1e15
                else:
                    own.resistors += 1
            elif value is not None:
                own.devices += 1
                own.models[value.lower()] += 1
            else:
                raise ValueError(f"{where}: {fields[0]} has neither a value nor a model")
    if current is not None:
        raise ValueError(f"{path.name}: subcircuit {current} has no .ends")

    # pick the top circuit
    if top is not None:
        root = top.lower()
        if root not in bodies:
            raise ValueError(f"{path.name}: no subcircuit {top}")
    elif bodies[None][0].devices or bodies[None][0].capacitors or bodies[None][1]:
        root = None
    else:
        used = {name for _, children in bodies.values() for name in children}
        roots = [name for name in bodies if name is not None and name not in used]
        if len(roots) != 1:
            raise ValueError(f"{path.name}: {len(roots)} top circuits, name one")
        root = roots[0]

    # expand the hierarchy
    def total(name, trail):
        if name in trail:
            raise ValueError(f"{path.name}: subcircuit {name} instantiates itself")
        own, children = bodies[name]
        summary = Summary()
        summary.add(own)
        for child in children:
            summary.add(total(child, trail | {name}))
        return summary

    return total(root, frozenset())


def describe(summary):
    models = ", ".join(f"{count} {model}" for model, count in sorted(summary.models.items()))
    return (f"{summary.devices} devices ({models or 'none'}), {summary.capacitors} capacitors, "
            f"{summary.capacitance_ff:.3f} fF, {summary.resistors} resistors")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m embgrid.views",
                                     description="Kit LVS deck and klayout-pex views of a cell")
    parser.add_argument("cells", nargs="*", help="cells, read from build/gds/CELL.gds and cells/CELL.spice")
    parser.add_argument("--pex", action="store_true", help="also run klayout-pex")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--gds", help="layout, for a single cell")
    parser.add_argument("--schematic", help="schematic, for a single cell")
    parser.add_argument("--timeout", type=float, default=600, help="seconds for each tool")
    parser.add_argument("--summary", nargs="+", default=[], metavar="NETLIST",
                        help="only print the device count and capacitance of netlists")
    args = parser.parse_args(argv)
    if not args.cells and not args.summary:
        parser.error("name a cell or give --summary")
    if (args.gds or args.schematic) and len(args.cells) != 1:
        parser.error("--gds and --schematic need exactly one cell")

    failed = 0
    for netlist in args.summary:
        try:
            say(f"{netlist}: {describe(netlist_summary(netlist))}")
        except (OSError, ValueError) as error:
            say(f"{netlist}: FAIL {error}")
            failed += 1

    for cell in args.cells:
        gds = Path(args.gds or ROOT / "build" / "gds" / f"{cell}.gds")
        schematic = Path(args.schematic or ROOT / "cells" / f"{cell}.spice")
        try:
            result = run_lvs(gds, cell, schematic, timeout=args.timeout, kit=args.kit)
        except (OSError, ValueError) as error:
            say(f"{cell}: LVS FAIL {error}")
            failed += 1
            continue
        for item in result.mismatches[:20]:
            say(f"{cell}:   {item}")
        say(f"{cell}: LVS {'PASS' if result.passed else 'FAIL'} ({result.reason}) in {result.seconds:.1f} s")
        if not result.passed:
            failed += 1
        if result.netlist:
            try:
                say(f"{cell}: deck netlist {shown(result.netlist)}: {describe(netlist_summary(result.netlist, cell))}")
            except (OSError, ValueError) as error:
                say(f"{cell}: deck netlist not read: {error}")
                failed += 1
        if args.pex:
            try:
                netlist = run_pex(gds, cell, schematic, timeout=args.timeout * 3, kit=args.kit)
                say(f"{cell}: pex netlist {shown(netlist)}: {describe(netlist_summary(netlist, cell))}")
            except (OSError, ValueError, ViewError) as error:
                say(f"{cell}: PEX FAIL {error}")
                failed += 1

    say(f"{'FAIL' if failed else 'PASS'}: {failed} failure(s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
