# ngspice raw files
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TRANSIENT = "Transient Analysis"
OPERATING_POINT = "Operating Point"

# Header lines that carry nothing the measures need
IGNORED = {"title", "date", "command", "option"}
KNOWN = IGNORED | {"plotname", "flags", "no. variables", "no. points", "dimensions", "variables", "binary", "values"}

# An ASCII data block ends where a line starts with a letter, the next header
NEXT_HEADER = re.compile(rb"\n(?=[A-Za-z])")


@dataclass
class Plot:
    name: str
    vectors: dict = field(default_factory=dict)
    types: dict = field(default_factory=dict)

    @property
    def points(self):
        return len(next(iter(self.vectors.values()))) if self.vectors else 0


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order.

    Vector names are lower case, as ngspice writes them (time, v(out),
    v(xu.mid), i(vdd)). Only real data is read.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"raw file {path} does not exist")
    data = path.read_bytes()
    reader = _Reader(data, path.name)
    plots = []
    while reader.skip_blank():
        plots.append(reader.plot(len(plots) + 1))
    if not plots:
        raise ValueError(f"{path.name}: no plot in the file")
    return plots


class _Reader:
    def __init__(self, data, source):
        self.data = data
        self.source = source
        self.position = 0
        self.line_number = 0

    def fail(self, message):
        raise ValueError(f"{self.source}:{self.line_number}: {message}")

    def skip_blank(self):
        """Steps over blank lines and tells whether anything is left."""
        while self.position < len(self.data):
            end = self.data.find(b"\n", self.position)
            end = len(self.data) if end < 0 else end
            if self.data[self.position:end].strip():
                return True
            self.position = end + 1
            self.line_number += 1
        return False

    def line(self):
        if self.position >= len(self.data):
            self.line_number += 1
            self.fail("the file ends inside a header")
        end = self.data.find(b"\n", self.position)
        end = len(self.data) if end < 0 else end
        raw = self.data[self.position:end]
        self.position = end + 1
        self.line_number += 1
        try:
            return raw.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            self.fail("header line is not text")

    def plot(self, number):
        name = flags = None
        count = points = None
        names, types = [], {}
        while True:
            text = self.line()
            key, colon, rest = text.partition(":")
            key = key.strip().lower()
            rest = rest.strip()
            if not colon or key not in KNOWN:
                self.fail(f"cannot parse header line {text!r}")

            # read the header fields
            if key in IGNORED:
                continue
            if key == "plotname":
                name = rest
            elif key == "flags":
                flags = rest.lower().split()
                if "complex" in flags:
                    self.fail(f"plot {name!r} holds complex data, only real data is read")
                unknown = set(flags) - {"real", "padded", "unpadded"}
                if "real" not in flags or unknown:
                    self.fail(f"cannot parse flags {rest!r}")
            elif key == "no. variables":
                count = self.count(rest, key)
            elif key == "no. points":
                points = self.count(rest, key)
            elif key == "dimensions":
                self.fail(f"plot {name!r} has dimensions {rest}, multi-dimensional plots are not read")
            elif key == "variables":
                for missing, value in (("Plotname", name), ("Flags", flags), ("No. Variables", count),
                                       ("No. Points", points)):
                    if value is None:
                        self.fail(f"Variables: without a {missing}: line before it")
                for index in range(count):
                    text = rest if index == 0 and rest else self.line()
                    vector, kind = self.variable(text, index)
                    if vector in types:
                        self.fail(f"vector {vector} is listed twice")
                    names.append(vector)
                    types[vector] = kind
            else:
                if not names:
                    self.fail(f"{text.strip()} comes before Variables:")
                table = self.binary(count, points) if key == "binary" else self.ascii(count, points)
                break

        plot = Plot(name, {vector: table[:, index].copy() for index, vector in enumerate(names)}, types)
        if "time" in plot.vectors:
            self.check_time(plot, number)
        return plot

    def count(self, text, key):
        if not re.fullmatch(r"\d+", text) or int(text) < 1:
            self.fail(f"{key} is {text!r}, not a positive whole number")
        return int(text)

    def variable(self, text, index):
        words = text.split()
        if len(words) < 3 or words[0] != str(index):
            self.fail(f"cannot parse variable line {text!r} (expected index {index}, name and type)")
        for option in words[3:]:
            if "=" not in option:
                self.fail(f"cannot parse variable line {text!r}")
            if option.lower().startswith("dims="):
                self.fail(f"vector {words[1]} has its own dimensions, which are not read")
        return words[1].lower(), words[2].lower()

    def binary(self, count, points):
        size = count * points * 8
        available = len(self.data) - self.position
        if available < size:
            whole = available // (count * 8)
            self.fail(f"truncated: the header says {points} points, the file holds {whole}")

        # refuse a run cut short with another plot written after it
        found = [at for at in (self.data.find(word, self.position, self.position + size)
                               for word in (b"Title: ", b"Plotname: ")) if at >= 0]
        if found:
            whole = (min(found) - self.position) // (count * 8)
            self.fail(f"truncated: the header says {points} points, the next plot starts after {whole}")
        table = np.frombuffer(self.data, dtype="<f8", count=count * points, offset=self.position)
        self.position += size
        self.after_data()
        return table.reshape(points, count)

    def ascii(self, count, points):
        found = NEXT_HEADER.search(self.data, self.position)
        end = found.start() + 1 if found else len(self.data)
        words = self.data[self.position:end].split()
        width = count + 1
        if len(words) < width * points:
            self.fail(f"truncated: the header says {points} points, the file holds {len(words) // width}")

        # a cut inside the last number would still parse, so the block must end its line
        if not self.data[self.position:end].endswith(b"\n"):
            self.fail(f"truncated: the last of the {points} points is cut short")
        if len(words) > width * points:
            self.fail(f"the values hold more than the {points} points of the header")
        try:
            table = np.array(words, dtype=float).reshape(points, width)
        except ValueError:
            bad = next(word for word in words if not _is_float(word))
            self.fail(f"value {bad.decode(errors='replace')!r} is not a real number")
        if not np.array_equal(table[:, 0], np.arange(points)):
            self.fail("the point numbers of the values are out of order")
        self.line_number += self.data.count(b"\n", self.position, end)
        self.position = end
        return table[:, 1:]

    def after_data(self):
        """Refuses anything after the data but another plot."""
        if not self.skip_blank():
            return
        end = self.data.find(b":", self.position, self.position + 40)
        key = self.data[self.position:end].strip().lower() if end > 0 else b""
        if key.decode("ascii", errors="replace") not in KNOWN - {"variables", "binary", "values"}:
            self.fail("data follows the last point that the header announces")

    def check_time(self, plot, number):
        time = plot.vectors["time"]
        steps = np.diff(time)
        if not np.all(np.isfinite(time)):
            raise ValueError(f"{self.source}: plot {number} ({plot.name}) has a time value that is not a number")
        if np.any(steps <= 0):
            point = int(np.argmax(steps <= 0)) + 1
            raise ValueError(f"{self.source}: plot {number} ({plot.name}): time does not increase at point "
                             f"{point} ({time[point - 1]:.6g} s then {time[point]:.6g} s)")


def _is_float(word):
    try:
        float(word)
        return True
    except ValueError:
        return False
