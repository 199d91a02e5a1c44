# Terminal voltage stress of the kit transistors
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from embgrid.measure.raw import OPERATING_POINT, TRANSIENT, read_raw

DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES = {"cap_cmim", "rppd", "rsil", "rhigh"}
GROUND = {"0", "gnd"}
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))

# A pair counts as dynamic above this rms AC content over one period
AC_THRESHOLD_VRMS = 0.010

LIMIT_VRMS = 1.2

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)

# Dot lines that place no device
SKIPPED = {".param", ".option", ".options", ".temp", ".tran", ".op", ".ac", ".dc", ".noise", ".save",
           ".model", ".ic", ".nodeset", ".func", ".meas", ".measure", ".print", ".plot", ".probe",
           ".four", ".width", ".title", ".csparam", ".sens", ".tf", ".pz", ".disto", ".pss", ".sp",
           ".lib", ".endl"}
ELEMENTS = set("abcdefghijklmnopqrstuvwyz")


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    nets: tuple

    def vector(self, terminal):
        """The raw-file vector of a terminal, or None on ground."""
        return self.nets[TERMINALS.index(terminal)]


@dataclass(frozen=True)
class PairStress:
    device: str
    pair: str
    window_vrms: float
    window_start: float
    ac_vrms: float
    ac_start: float
    op_volts: float | None

    @property
    def vrms(self):
        """The one-period rms, or the operating point when that is larger."""
        if self.op_volts is not None and abs(self.op_volts) > self.window_vrms:
            return abs(self.op_volts)
        return self.window_vrms

    @property
    def at_op(self):
        return self.vrms > self.window_vrms

    @property
    def dynamic(self):
        return self.ac_vrms > AC_THRESHOLD_VRMS


@dataclass(frozen=True)
class Figures:
    stress_vrms: float
    worst: PairStress
    stress_dynamic_vrms: float
    dynamic_worst: PairStress | None
    pairs: tuple


def number(text):
    """A number with an optional f, p, n, u or m suffix (m is milli)."""
    found = NUMBER.fullmatch(str(text).strip())
    if not found:
        raise ValueError(f"not a number: {text!r} (suffixes f p n u m)")
    return float(found.group(1)) * SCALE.get(found.group(2).lower(), 1.0)


# Netlist

def _logical_lines(text, source, directory=None, trail=()):
    """(where, lower-case text) with comments dropped, '+' lines joined and .include files read in."""
    lines, control = [], False
    for index, raw in enumerate(text.splitlines()):
        line = raw.split(";")[0]
        line = re.split(r"\s\$\s|\s\$$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        where = f"{source}:{index + 1}"
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{where}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        word = line.split()[0].lower()
        if word == ".end":
            break
        control = (control or word == ".control") and word != ".endc"
        if word in (".include", ".inc") and not control:
            lines += _included(line, where, directory, trail)
        else:
            lines.append((where, line.lower()))
    return lines


def _included(line, where, directory, trail):
    """The logical lines of the file that an .include line names."""
    words = line.split(None, 1)
    if len(words) < 2:
        raise ValueError(f"{where}: .include without a file")
    name = os.path.expanduser(os.path.expandvars(words[1].strip().strip("'\"")))
    if "$" in name:
        raise ValueError(f"{where}: .include {words[1]} names an unset environment variable")

    # look beside the including file first, then in the working directory, as ngspice does
    places = [Path(name)] if os.path.isabs(name) else [Path(directory or ".") / name, Path(name)]
    path = next((place for place in places if place.is_file()), None)
    if path is None:
        raise ValueError(f"{where}: included file {name} does not exist")
    path = path.resolve()
    if path in trail:
        raise ValueError(f"{where}: {path.name} includes itself")
    return _logical_lines(path.read_text(), path.name, path.parent, trail + (path,))


def _words(line):
    """Whitespace-split words, keeping quoted and braced expressions whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif not quote and char in "{(":
            depth += 1
        elif not quote and char in "})":
            depth -= 1
        if char.isspace() and not quote and depth <= 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def _positional(words):
    """The words before the first parameter."""
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def netlist_devices(text, source="netlist", directory=None):
    """Every sg13_lv transistor of a deck, flattened from its top level, in netlist order.

    The first line is the title, as in ngspice. Files named by .include are
    read, relative to directory first; .lib sections are kit models and are
    skipped.
    """
    circuits, top, global_nets = {}, [], set(GROUND)
    body, skipping = top, None
    title, _, text = text.partition("\n")
    title = re.split(r"\s\$\s|\s\$$", title.split(";")[0])[0].strip().lower()
    for where, line in _logical_lines("\n" + text, source, directory):
        words = _words(line)
        word = words[0]

        # skip control blocks and library sections
        if skipping:
            if word == skipping:
                skipping = None
            continue
        if word == ".control":
            skipping = ".endc"
            continue
        if word == ".lib" and len(words) == 2:
            skipping = ".endl"
            continue

        # track the subcircuit frame
        if word == ".subckt":
            if body is not top:
                raise ValueError(f"{where}: nested .subckt is not read")
            if len(words) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            name = words[1]
            if name in circuits:
                raise ValueError(f"{where}: subcircuit {name} is defined twice")
            body = []
            circuits[name] = (_positional(words[2:]), body, where)
            continue
        if word == ".ends":
            if body is top:
                raise ValueError(f"{where}: .ends without .subckt")
            body = top
            continue
        if word == ".global":
            global_nets.update(words[1:])
            continue
        if word in SKIPPED:
            continue
        if word.startswith("."):
            raise ValueError(f"{where}: {word} is not understood")

        # keep instances and MOS elements
        if word[0] not in ELEMENTS and word[0] != "x":
            raise ValueError(f"{where}: unreadable line {line!r}")
        if word[0] in "xm":
            body.append((where, _positional(words)))
    if skipping:
        raise ValueError(f"{source}: no {skipping} after {'.control' if skipping == '.endc' else '.lib'}")
    if body is not top:
        raise ValueError(f"{source}: a subcircuit has no .ends")

    # refuse a netlist line in the title place, which ngspice would have dropped
    words = _positional(_words(title)) if title else [""]
    if (words[0] in (SKIPPED - {".title"}) | {".subckt", ".ends", ".global", ".control", ".end", ".include", ".inc"}
            or (words[0].startswith("x") and len(words) > 2 and words[-1] in DEVICES | PASSIVES | set(circuits))
            or (words[0].startswith("m") and len(words) > 5 and words[5] in DEVICES)):
        raise ValueError(f"{source}:1: the first line of a deck is its title, but it reads as a netlist "
                         f"line: {title!r}")

    devices = []
    names = set()

    def net_name(net, prefix, ports):
        if net in GROUND:
            return None
        if net in global_nets:
            return f"v({net})"
        if net in ports:
            return ports[net]
        return f"v({prefix}{net})"

    def expand(lines, prefix, ports, trail):
        for where, words in lines:
            name = words[0]
            path = prefix + name
            if path in names:
                raise ValueError(f"{where}: instance {path} appears twice")
            names.add(path)
            if name[0] == "m":
                if len(words) < 6:
                    raise ValueError(f"{where}: MOS {name} needs 4 nets and a model")
                if words[5] in DEVICES:
                    devices.append(Device(path, words[5], tuple(net_name(net, prefix, ports) for net in words[1:5])))
                continue
            if len(words) < 2:
                raise ValueError(f"{where}: instance {name} has no cell")
            nets, cell = words[1:-1], words[-1]
            if cell in DEVICES:
                if len(nets) != 4:
                    raise ValueError(f"{where}: {cell} {name} needs 4 nets (drain gate source body), has {len(nets)}")
                devices.append(Device(path, cell, tuple(net_name(net, prefix, ports) for net in nets)))
            elif cell in PASSIVES:
                continue
            elif cell in circuits:
                pins, inner, _ = circuits[cell]
                if cell in trail:
                    raise ValueError(f"{where}: subcircuit {cell} instantiates itself")
                if len(nets) != len(pins):
                    raise ValueError(f"{where}: {name} gives {len(nets)} nets to {cell}, which has {len(pins)} ports")
                inner_ports = {pin: net_name(net, prefix, ports) for pin, net in zip(pins, nets)}
                expand(inner, f"{path}.", inner_ports, trail | {cell})
            else:
                raise ValueError(f"{where}: {name} uses cell {cell}, which is neither a subcircuit of the "
                                 f"netlist nor a kit device")

    expand(top, "", {}, frozenset())
    if not devices:
        raise ValueError(f"{source}: no sg13_lv_nmos or sg13_lv_pmos device at the top level or below it")
    return devices


def read_devices(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"netlist {path} does not exist")
    return netlist_devices(path.read_text(), path.name, path.parent)


# Sliding one-period windows

class _Curve:
    """A piecewise-linear waveform with the running integrals of v and v squared."""

    def __init__(self, steps, values):
        first, second = values[:-1], values[1:]
        self.values = values
        self.rise = second - first
        self.square = np.concatenate([[0.0], np.cumsum(steps * (first * first + first * second + second * second) / 3)])
        self.plain = np.concatenate([[0.0], np.cumsum(steps * (first + second) / 2)])

    def at(self, place):
        """Value and both integrals at a _Place.

        The partial segment up to the place is integrated like a whole one,
        dt (a^2 + ab + b^2) / 3 with b the interpolated value, which is the
        exact integral of the square of a straight line, so no window end
        is rounded to a sample.
        """
        start = self.values[place.segment]
        value = start + self.rise[place.segment] * place.fraction
        square = self.square[place.segment] + place.span * (start * start + start * value + value * value) / 3
        plain = self.plain[place.segment] + place.span * (start + value) / 2
        return value, square, plain


class _Place:
    """Times given as a segment of the time axis, the fraction along it and the time into it."""

    def __init__(self, time, steps, points, segment=None):
        if segment is None:
            points = np.clip(points, time[0], time[-1])
            segment = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
        self.segment = segment
        self.span = points - time[segment]
        self.fraction = self.span / steps[segment]


class Windows:
    """The window starts at which a one-period rms or AC content can peak.

    Between two neighbouring starts in this set neither end of the window
    crosses a sample, so both ends move along straight segments. There the
    rms peaks only where v(end) = +-v(start), and the AC content only where
    v(end) = v(start) or v(end) + v(start) = 2 mean, which is quadratic in
    the start time. Each waveform adds those roots, so the largest value
    over every start in the span is found exactly for piecewise-linear data.
    """

    def __init__(self, time, period, start=None):
        time = np.asarray(time, dtype=float)
        if len(time) < 2:
            raise ValueError("the transient has fewer than 2 points")
        if not (period > 0 and math.isfinite(period)):
            raise ValueError(f"period {period!r} is not a positive time")
        start = time[0] if start is None else float(start)
        if start < time[0] or start >= time[-1]:
            raise ValueError(f"start {start:.6g} s lies outside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")
        stop = time[-1] - period
        if stop < start:
            raise ValueError(f"period {period:.6g} s is longer than the analysed span "
                             f"({start:.6g} s to {time[-1]:.6g} s, {time[-1] - start:.6g} s)")
        self.time = time
        self.steps = np.diff(time)
        self.period = period
        self.start = start
        self.first = min(int(np.searchsorted(time, start)), len(time) - 1)

        # put a start wherever either end of the window meets a sample
        inside = time[(time >= start) & (time <= stop)]
        shifted = time[(time >= start + period) & (time <= time[-1])] - period
        self.starts = np.unique(np.clip(np.concatenate([[start, stop], inside, shifted]), start, stop))
        self.begin = _Place(time, self.steps, self.starts)
        self.end = _Place(time, self.steps, self.starts + period)

        # find the segments under the inside of each interval between starts
        self.lengths = np.diff(self.starts)
        middle = self.starts[:-1] + self.lengths / 2
        self.inner_begin = _Place(time, self.steps, middle).segment
        self.inner_end = _Place(time, self.steps, middle + period).segment

    def measure(self, values):
        """(largest rms, its start, largest AC content, its start) over all windows of one period."""
        # Work on the offset from the first analysed sample. A constant pair then
        # integrates to exactly zero and comes out at exactly its own voltage, so
        # 1.2 V DC is not pushed over a 1.2 V limit by rounding.
        values = np.asarray(values, dtype=float)
        offset = float(values[self.first])
        curve = _Curve(self.steps, values - offset)
        first, square_first, plain_first = curve.at(self.begin)
        last, square_last, plain_last = curve.at(self.end)
        mean_square = (square_last - square_first) / self.period
        mean = (plain_last - plain_first) / self.period

        # solve for the peaks between neighbouring starts
        ratio = self.lengths / self.period
        begin_rise, end_rise = np.diff(first), np.diff(last)
        begin, end, middle = first[:-1], last[:-1], mean[:-1]
        with np.errstate(divide="ignore", invalid="ignore"):
            quadratic = -ratio * (end_rise - begin_rise)
            linear = (begin_rise + end_rise) - 2 * ratio * (end - begin)
            constant = begin + end - 2 * middle
            root = np.sqrt(linear * linear - 4 * quadratic * constant)
            half = -0.5 * (linear + np.where(linear >= 0, root, -root))
            fractions = np.stack([(begin - end) / (end_rise - begin_rise),
                                  -(begin + end + 2 * offset) / (end_rise + begin_rise),
                                  half / quadratic, constant / half])
        chosen = (fractions > 0) & (fractions < 1)
        _, interval = np.nonzero(chosen)
        fraction = fractions[chosen]
        extra = self.starts[interval] + fraction * self.lengths[interval]

        # evaluate the windows at those peaks
        segment = self.inner_begin[interval]
        _, square_begin, plain_begin = curve.at(_Place(self.time, self.steps, extra, segment))
        segment = self.inner_end[interval]
        _, square_end, plain_end = curve.at(_Place(self.time, self.steps, extra + self.period, segment))
        starts = np.concatenate([self.starts, extra])
        mean_square = np.concatenate([mean_square, (square_end - square_begin) / self.period])
        mean = np.concatenate([mean, (plain_end - plain_begin) / self.period])
        rms = np.sqrt(np.maximum(offset * offset + 2 * offset * mean + mean_square, 0.0))
        ac = np.sqrt(np.maximum(mean_square - mean * mean, 0.0))
        top, top_ac = int(np.argmax(rms)), int(np.argmax(ac))
        return float(rms[top]), float(starts[top]), float(ac[top_ac]), float(starts[top_ac])


def sliding_rms(time, values, period, start=None):
    """(largest one-period rms, its window start) of a piecewise-linear waveform."""
    rms, where, _, _ = Windows(time, period, start).measure(values)
    return rms, where


# Stress figures

def _vectors(plot, devices, what):
    """The vectors of every device net in a plot, each checked once."""
    vectors = {None: np.zeros(plot.points)}
    for device in devices:
        for terminal, name in zip(TERMINALS, device.nets):
            if name in vectors:
                continue
            if name not in plot.vectors:
                raise ValueError(f"{device.path}: terminal {terminal} is on {name}, which the {what} "
                                 f"plot does not hold")
            values = plot.vectors[name]
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{device.path}: {name} (terminal {terminal}) holds NaN or infinite values "
                                 f"in the {what} plot")
            vectors[name] = values
    return vectors


def measure(devices, transient, period, start=None, operating_points=()):
    """The stress figures of devices over a transient plot and any operating points.

    The operating point of a pair counts towards stress_vrms as its own rms.
    It is left out of stress_dynamic_vrms, which is the largest one-period
    rms of the pairs whose AC content is above AC_THRESHOLD_VRMS.
    """
    devices = list(devices)
    if not devices:
        raise ValueError("no device to measure")
    if "time" not in transient.vectors:
        raise ValueError(f"the {transient.name or 'transient'} plot has no time vector")
    for plot in operating_points:
        if plot.points != 1:
            raise ValueError(f"operating point plot {plot.name!r} holds {plot.points} points, not 1")
    windows = Windows(transient.vectors["time"], period, start)
    waves = _vectors(transient, devices, "transient")
    points = [_vectors(plot, devices, "operating point") for plot in operating_points]

    # measure each pair, once for each distinct pair of nets
    found, pairs = {}, []
    for device in devices:
        for pair in PAIRS:
            first, second = (device.vector(terminal) for terminal in pair)
            key = tuple(sorted((first or "", second or "")))
            if key not in found:
                found[key] = windows.measure(waves[first] - waves[second])
            rms, where, ac, ac_where = found[key]
            op_values = [float(point[first][0] - point[second][0]) for point in points]
            op = max(op_values, key=abs) if op_values else None
            pairs.append(PairStress(device.path, "-".join(pair), rms, where, ac, ac_where, op))

    # pick the worst of each figure, the first listed on a tie
    worst = pairs[0]
    for item in pairs:
        if item.vrms > worst.vrms:
            worst = item
    dynamic = None
    for item in pairs:
        if item.dynamic and (dynamic is None or item.window_vrms > dynamic.window_vrms):
            dynamic = item
    return Figures(worst.vrms, worst, dynamic.window_vrms if dynamic else 0.0, dynamic, tuple(pairs))


def measure_files(netlist, raw, period, start=None, op=None):
    """The stress figures of a deck from its raw file and an optional operating point raw file.

    Every operating point plot of either file counts.
    """
    devices = read_devices(netlist)
    plots = read_raw(raw)
    transients = [plot for plot in plots if plot.name == TRANSIENT]
    if len(transients) != 1:
        raise ValueError(f"{Path(raw).name} holds {len(transients)} transient plots, the measure needs 1")
    operating_points = [plot for plot in plots if plot.name == OPERATING_POINT]
    if op is not None:
        extra = [plot for plot in read_raw(op) if plot.name == OPERATING_POINT]
        if not extra:
            raise ValueError(f"{Path(op).name} holds no operating point plot")
        operating_points += extra
    return measure(devices, transients[0], period, start, operating_points)


def check(figures, limit=LIMIT_VRMS):
    """True when stress_vrms is at or below the limit, compared unrounded; False when above it."""
    value = figures.stress_vrms
    if not (math.isfinite(value) and math.isfinite(limit)):
        raise ValueError(f"cannot compare stress_vrms {value!r} with limit {limit!r}")
    return value <= limit


def _where(item):
    if item.at_op:
        return f"{item.device} {item.pair} at the operating point ({item.op_volts:+.4f} V)"
    return f"{item.device} {item.pair} in the window from {item.window_start * 1e9:.4f} ns"


def report_lines(figures):
    lines = [f"stress_vrms = {figures.stress_vrms:.4f}",
             f"stress_dynamic_vrms = {figures.stress_dynamic_vrms:.4f}",
             f"stress_vrms worst: {_where(figures.worst)}"]
    if figures.dynamic_worst is None:
        lines.append(f"stress_dynamic_vrms worst: none, no pair carries more than "
                     f"{AC_THRESHOLD_VRMS * 1e3:g} mV rms AC")
    else:
        item = figures.dynamic_worst
        lines.append(f"stress_dynamic_vrms worst: {item.device} {item.pair} in the window from "
                     f"{item.window_start * 1e9:.4f} ns, {item.ac_vrms * 1e3:.1f} mV rms AC")
    return lines
