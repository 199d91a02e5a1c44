# Unit bench figures
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from embgrid import benches, sizing
from embgrid.measure import stress
from embgrid.measure.raw import OPERATING_POINT, TRANSIENT, read_raw

RAILS = ["vddpa", "vdrv", "vmid", "vpark", "vddd"]
# Inner nets and devices as the schematic names them; a flat extracted unit joins the path with _
OUT = "v(xdut.xstack.out)"
SL = "v(xdut.sl)"
SH = "v(xdut.sh)"
MIDN = "v(xdut.xstack.xstack.midn)"
EN_H = "v(xdut.en_h)"
GP = "v(xdut.gp)"
GN = "v(xdut.gn)"

# Static nodes of each state and the rail that each sits on
STATIC_NODES = {
    "switching": [("en_h", EN_H, "vdd"), ("sh", SH, "vmid"),
                  ("shift_on", "v(xdut.shift_on)", "vdd"), ("shift_off", "v(xdut.shift_off)", "vmid"),
                  ("en_l", "v(xdut.en_l)", "vmid"), ("gate_off", "v(xdut.gate_off)", "0"),
                  ("park", "v(xdut.park)", "vref"), ("sl", SL, "vmid")],
    "parked": [("gp", GP, "vdd"), ("gp_series", "v(xdut.xgp.m)", "vdd"), ("gn", GN, "0"),
               ("midn", MIDN, "vmid"), ("sh", SH, "vdd"), ("en_h", EN_H, "vmid"),
               ("shift_on", "v(xdut.shift_on)", "vmid"), ("shift_off", "v(xdut.shift_off)", "vdd"),
               ("en_l", "v(xdut.en_l)", "0"), ("gate_off", "v(xdut.gate_off)", "vmid"),
               ("park", "v(xdut.park)", "vmid"), ("sl", SL, "vref")],
}

PARK_GATE_DEVICES = {"xdut.xstack.xstack.xmp2", "xdut.xstack.xstack.xcn"}

# Share of a state net's swing at which it counts as moved
SETTLED = 0.5

# Unit bench limits beyond the stress limit
DYNAMIC_LIMIT_V = 1.15
PARK_GATE_LIMIT_V = 1.1
MP2_PARKED_GATE_DRAIN_V = 1.05
POWERUP_TOLERANCE_V = 0.05

# Duty of out in percent, and the largest share of a period in which both final gates are past half swing
OUT_DUTY_PCT = (48.0, 52.0)
GATE_OVERLAP_PCT = 0.0
BENCH_KEY = "pa_unit:bench"

# Figures are printed and judged at this many decimals (0.1 mV, 0.1 fs of a ps figure)
DECIMALS = 4


def flat(name):
    """The name of an inner net or device of the unit in a flat extracted netlist."""
    prefix, _, rest = name.partition("xdut.")
    return prefix + "xdut." + rest.replace(".", "_")


def _vector(plot, name):
    if name not in plot.vectors and flat(name) in plot.vectors:
        name = flat(name)
    if name not in plot.vectors:
        raise ValueError(f"the {plot.name} plot has no vector {name}")
    values = plot.vectors[name]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def _span(time, start, stop, period):
    """The last whole number of periods that fit between start and stop."""
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise ValueError(f"no whole period between {start:g} s and {stop:g} s")
    return stop - count * period, stop


def average(time, values, start, stop):
    """Time average over [start, stop] of piecewise-linear data."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise ValueError(f"average from {start:g} s to {stop:g} s is outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def fundamental(time, values, frequency, start, stop, points_per_period=512):
    """Peak phasor of the fundamental over whole periods that end at stop, cosine reference."""
    period = 1.0 / frequency
    first, last = _span(time, start, stop, period)
    if first < time[0] or last > time[-1] * (1 + 1e-12):
        raise ValueError(f"fundamental from {first:g} s to {last:g} s is outside the run")
    count = round((last - first) / period)
    grid = first + np.arange(count * points_per_period) * period / points_per_period
    samples = np.interp(grid, time, values)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - first))))


def crossings(time, values, level, rising):
    """Times at which values cross level in the given sense, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def duty(time, values, level, start, stop):
    """Share of [start, stop] during which piecewise-linear values are above level.

    Give a span of whole periods, as _span returns, so that the share is the
    duty. The net must cross the level both ways inside the span, because a
    net that stays on one side is a broken run, not a duty of 0 or 1.
    """
    if not stop > start:
        raise ValueError(f"duty from {start:g} s to {stop:g} s does not end after it starts")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("duty of samples that hold NaN or infinite values")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise ValueError(f"duty from {start:g} s to {stop:g} s is outside the run")

    # resample on the span, keeping every breakpoint inside it
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    rises = crossings(grid, samples, level, rising=True)
    falls = crossings(grid, samples, level, rising=False)
    if not rises.size or not falls.size:
        raise ValueError(f"the net does not cross {level:.4g} V both ways between {start:g} s and {stop:g} s")

    # pair every rise with the fall after it, closing at the span ends
    begins = np.concatenate([[start] if samples[0] > level else [], rises])
    ends = np.concatenate([falls, [stop] if samples[-1] > level else []])
    return float(np.sum(ends - begins) / (stop - start))


def switching_duties(time, out, gp, gn, entry, start, stop):
    """Duty of out and the on shares of MP1 and MN1 over [start, stop], in percent."""
    gp_mid = 0.5 * (entry.vmid + entry.vdd)
    gn_mid = 0.5 * entry.vmid
    gp_on = 100.0 - 100.0 * duty(time, gp, gp_mid, start, stop)
    gn_on = 100.0 * duty(time, gn, gn_mid, start, stop)
    return [("out_duty_pct", 100.0 * duty(time, out, entry.vdd / 2, start, stop)),
            ("gp_on_pct", gp_on), ("gn_on_pct", gn_on), ("gate_overlap_pct", gp_on + gn_on - 100.0)]


def edge_times(time, values, low, high, start):
    """Mean 10 to 90 % rise and fall times of the whole edges after start, in s.

    An edge counts only if the net does not turn back across its starting
    level before it reaches the far one, so that ringing on a plateau is not
    taken for an edge.
    """
    if not high > low:
        raise ValueError(f"edge levels {low:g} V and {high:g} V are not in order")
    ten_level = low + 0.1 * (high - low)
    ninety_level = low + 0.9 * (high - low)
    result = []
    for rising in (True, False):
        begin_level, end_level = (ten_level, ninety_level) if rising else (ninety_level, ten_level)
        begins = crossings(time, values, begin_level, rising)
        ends = crossings(time, values, end_level, rising)
        turns = crossings(time, values, begin_level, not rising)
        widths = []
        for moment in begins[begins >= start]:
            later = ends[ends > moment]
            if not later.size:
                continue
            back = turns[(turns > moment) & (turns < later[0])]
            if not back.size:
                widths.append(later[0] - moment)
        if not widths:
            raise ValueError(f"no {'rising' if rising else 'falling'} edge after {start:g} s")
        result.append(float(np.mean(widths)))
    return tuple(result)


def settle_time(time, values, start, final, other):
    """First time after start at which values have gone SETTLED of the way from other to final."""
    level = final - SETTLED * (final - other)
    # keep the sample before start, so that a crossing that straddles it is found
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    found = crossings(time[first:], values[first:], level, rising=final > other)
    found = found[found >= start]
    if found.size == 0:
        raise ValueError(f"the net does not reach {level:.4g} V after {start:g} s")
    return float(found[0])


def reached(time, values, start, stop, level):
    """The time after start from which values stay at or above level until stop.

    A net that is still below level at stop gives stop, so that the figure reads as the whole span.
    """
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample between {start:g} s and {stop:g} s")
    below = np.nonzero(inside & (values < level))[0]
    if not below.size:
        return float(start)
    last = below[-1]
    if last + 1 >= len(time) or time[last + 1] > stop:
        return float(stop)
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def carrier_delays(time, lo, out, entry, start):
    """Mean delay from LO to out at half swing after start, for the rising and the falling edges, in s.

    Each out edge is taken from the latest LO edge of the same sense before it.
    """
    result = []
    for rising in (True, False):
        lo_edges = crossings(time, lo, entry.vddd / 2, rising)
        out_edges = crossings(time, out, entry.vdd / 2, rising)
        delays = [moment - lo_edges[lo_edges < moment][-1] for moment in out_edges[out_edges >= start]
                  if np.any(lo_edges < moment)]
        if not delays:
            raise ValueError(f"no {'rising' if rising else 'falling'} out edge after an LO edge")
        result.append(float(np.mean(delays)))
    return tuple(result)


def carrier_edges(time, gp, gn, entry, on, off):
    """When the carrier last turns MP1 or MN1 off after the disable at off, and first turns one on after the enable at on."""
    gp_mid = 0.5 * (entry.vmid + entry.vdd)
    gn_mid = 0.5 * entry.vmid
    turn_off = np.concatenate([crossings(time, gp, gp_mid, rising=True), crossings(time, gn, gn_mid, rising=False)])
    turn_on = np.concatenate([crossings(time, gp, gp_mid, rising=False), crossings(time, gn, gn_mid, rising=True)])
    turn_on = turn_on[(turn_on > on) & (turn_on < off)]
    if not turn_on.size:
        raise ValueError("the carrier does not switch the stack between the enable and the disable")
    if not turn_off.size:
        raise ValueError("the carrier never turns MP1 or MN1 off")
    return float(turn_off.max()), float(turn_on.min())


def static_nodes(plot, entry, source, start, stop):
    """DC offset of every static node of the state from its rail and its rms ripple, both in mV."""
    time = _vector(plot, "time")
    rails = {"vdd": entry.vdd, "vmid": entry.vmid, "0": 0.0,
             "vref": average(time, _vector(plot, "v(vref)"), start, stop)}
    result = []
    for node, vector, rail in STATIC_NODES.get(source, []):
        values = _vector(plot, vector)
        mean = average(time, values, start, stop)
        ripple = math.sqrt(max(average(time, (values - mean) ** 2, start, stop), 0.0))
        result += [(f"offset_{node}_mv", 1e3 * (mean - rails[rail])), (f"ripple_{node}_mv", 1e3 * ripple)]
    return result


def park_resistance(plot, frequency, start, stop):
    """Effective series resistance of the parked path at the carrier: Re(V(out)/I(out)), in ohm."""
    time = _vector(plot, "time")
    voltage = fundamental(time, _vector(plot, OUT), frequency, start, stop)
    # i(vtop) flows into the source's plus node, so the current into the top plate is its negative
    current = -fundamental(time, _vector(plot, "i(vtop)"), frequency, start, stop)
    if abs(current) == 0:
        raise ValueError("no carrier current into the parked unit")
    return (voltage / current).real


def figures(run_dir, corner_name, case_name, path=sizing.SPEC_PATH):
    """Every figure of one run, as (name, value) pairs in print order."""
    run_dir = Path(run_dir)
    entry = sizing.corner(corner_name, path)
    run = benches.case(case_name)
    period = 1.0 / sizing.CARRIER_HZ
    plots = read_raw(run_dir / "tran.raw")
    transient = next((plot for plot in plots if plot.name == TRANSIENT), None)
    if transient is None:
        raise ValueError(f"{run_dir / 'tran.raw'} has no transient plot")
    time = _vector(transient, "time")
    if time[-1] < run.stop * (1 - 1e-9):
        raise ValueError(f"{run_dir / 'tran.raw'} ends at {time[-1]:g} s, before the case's {run.stop:g} s")
    start, stop = _span(time, run.start, time[-1], period)
    result = []

    # stress over every device of the deck
    op = run_dir / "op.raw" if run.operating_point else None
    measured = stress.measure_files(run_dir / "deck.sp", run_dir / "tran.raw", period, run.start, op)
    result += [("stress_vrms", measured.stress_vrms), ("stress_dynamic_vrms", measured.stress_dynamic_vrms)]

    # rail currents, drawn from each rail
    for rail in RAILS:
        result.append((f"i_{rail}_ma", -1e3 * average(time, _vector(transient, f"i({rail})"), start, stop)))

    result += static_nodes(transient, entry, run.source, start, stop)

    if run.source == "switching":
        out = _vector(transient, OUT)
        rise, fall = edge_times(time, out, 0.0, entry.vdd, start)
        lo = _vector(transient, "v(lo)")
        delay_rise, delay_fall = carrier_delays(time, lo, out, entry, start)
        result += [("out_fundamental_v", abs(fundamental(time, out, sizing.CARRIER_HZ, start, stop))),
                   ("out_rise_ps", rise * 1e12), ("out_fall_ps", fall * 1e12),
                   ("out_delay_rise_ps", delay_rise * 1e12), ("out_delay_fall_ps", delay_fall * 1e12),
                   ("sl_mean_v", average(time, _vector(transient, SL), start, stop))]
        result += switching_duties(time, out, _vector(transient, GP), _vector(transient, GN), entry, start, stop)

    if run.source == "parked":
        park = park_resistance(transient, sizing.CARRIER_HZ, start, stop)
        out = _vector(transient, OUT)[time >= start]
        midn = _vector(transient, MIDN)[time >= start]
        sl_op = None
        if op is not None:
            points = [plot for plot in read_raw(op) if plot.name == OPERATING_POINT]
            sl_op = float(_vector(points[0], SL)[0])
        mp2_cn = [abs(item.op_volts) for item in measured.pairs
                  if item.op_volts is not None
                  and item.device in PARK_GATE_DEVICES | {flat(device) for device in PARK_GATE_DEVICES}]
        if not mp2_cn:
            raise ValueError("the operating point holds no pair of MP2 or CN")
        result += [("sl_dc_v", average(time, _vector(transient, SL), start, stop)),
                   ("sl_op_v", sl_op),
                   ("mp2_cn_op_v", max(mp2_cn)),
                   ("park_ohm", park),
                   ("park_ratio", park / sizing.unit_ron(corner_name)),
                   ("out_min_v", float(out.min())), ("out_max_v", float(out.max())),
                   ("midn_min_v", float(midn.min())),
                   ("midn_ripple_mv", 1e3 * float(np.std(midn)))]

    if run.source == "window":
        ten = benches.en_delay(run.late)
        on = benches.SETTLE_PERIODS * period + ten + benches.LO_EDGE_S / 2
        off = (benches.SETTLE_PERIODS + benches.HOLD_PERIODS) * period + ten + benches.LO_EDGE_S / 2
        sl, sh = _vector(transient, SL), _vector(transient, SH)
        vref = average(time, _vector(transient, "v(vref)"), start, on)
        enable = max(settle_time(time, sl, on, entry.vmid, vref),
                     settle_time(time[time < off], sh[time < off], on, entry.vmid, entry.vdd))
        disable = max(settle_time(time, sl, off, vref, entry.vmid),
                      settle_time(time, sh, off, entry.vdd, entry.vmid))
        en_h = _vector(transient, EN_H)
        result += [("sequence_enable_ps", (enable - on) * 1e12), ("sequence_disable_ps", (disable - off) * 1e12),
                   ("en_h_on_v", average(time, en_h, off - period, off)),
                   ("en_h_rise_ps", (reached(time, en_h, on, off, entry.vdd - POWERUP_TOLERANCE_V) - on) * 1e12)]
        gated, released = carrier_edges(time, _vector(transient, GP), _vector(transient, GN), entry, on, off)
        result += [("hold_ps", (disable - gated) * 1e12), ("release_ps", (released - enable) * 1e12)]

    if run.source == "powerup":
        end = time[-1]
        result += [(f"{name}_end_v", float(np.interp(end, time, _vector(transient, vector))))
                   for name, vector in (("out", OUT), ("sl", SL), ("sh", SH))]
    return result, measured


def _printed(value):
    return "none" if value is None else f"{value:.{DECIMALS}f}"


def run_lines(found, measured):
    lines = [f"{name} = {_printed(value)}" for name, value in found]
    return lines + stress.report_lines(measured)[2:]


def read_figures(path):
    """Figures of one run as written by this module, name to float."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    result = {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ", 1)
        name = name.strip()
        if name in result:
            raise ValueError(f"{path} gives {name} twice")
        try:
            result[name] = None if value.strip() == "none" else float(value)
        except ValueError as error:
            raise ValueError(f"{path}: cannot read {line!r}") from error
        if result[name] is not None and not math.isfinite(result[name]):
            raise ValueError(f"{path}: {name} is not a finite number")
    if "stress_vrms" not in result:
        raise ValueError(f"{path} holds no stress_vrms")
    return result


def misses(corner_name, case_name, values, path=sizing.SPEC_PATH):
    """The figures of one run that miss their limit, name to printed value."""
    entry = sizing.corner(corner_name, path)
    run = benches.case(case_name)
    period = 1.0 / sizing.CARRIER_HZ
    checks = [("stress_vrms", lambda value: value <= stress.LIMIT_VRMS),
              ("stress_dynamic_vrms", lambda value: value <= DYNAMIC_LIMIT_V)]
    if run.source == "switching":
        checks += [("out_duty_pct", lambda value: OUT_DUTY_PCT[0] <= value <= OUT_DUTY_PCT[1]),
                   ("gate_overlap_pct", lambda value: value <= GATE_OVERLAP_PCT)]
    if run.source == "parked":
        low, high = sizing.park_ratio_window(path=path)
        checks += [("park_ratio", lambda value: low <= value <= high),
                   ("sl_op_v", lambda value: round(entry.vpark - value, DECIMALS) <= MP2_PARKED_GATE_DRAIN_V),
                   ("mp2_cn_op_v", lambda value: value <= PARK_GATE_LIMIT_V)]
    if run.source == "window":
        checks += [("sequence_disable_ps", lambda value: value <= sizing.SEQUENCE_DELAY_S * 1e12),
                   ("hold_ps", lambda value: 0.0 <= value <= sizing.PARK_HOLD_S * 1e12),
                   ("release_ps", lambda value: value >= 0.0),
                   ("en_h_on_v", lambda value: value >= round(entry.vdd - POWERUP_TOLERANCE_V, DECIMALS)),
                   ("en_h_rise_ps", lambda value: value <= round(period * 1e12, DECIMALS))]
    if run.source == "powerup":
        checks += [("sh_end_v", lambda value: value >= round(entry.vdd - POWERUP_TOLERANCE_V, DECIMALS)),
                   ("out_end_v", lambda value: round(abs(value - entry.vpark), DECIMALS) <= POWERUP_TOLERANCE_V)]
    found = {}
    for name, passes in checks:
        if values.get(name) is None:
            raise ValueError(f"{corner_name}-{case_name} has no figure {name}")
        if not passes(round(values[name], DECIMALS)):
            found[name] = _printed(values[name])
    return found


def read_pending(path, key=BENCH_KEY):
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(key + ":"):
            if words[0] in rows:
                raise ValueError(f"{path} lists {words[0]} twice")
            rows[words[0]] = words[1] if len(words) > 1 else ""
    return rows


RESULT_FIGURES = ["stress_vrms", "stress_dynamic_vrms", "park_ratio", "sl_op_v", "midn_min_v",
                  "sequence_disable_ps", "sequence_enable_ps", "hold_ps", "release_ps", "en_h_on_v", "en_h_rise_ps",
                  "out_rise_ps", "out_fall_ps", "out_delay_rise_ps", "out_delay_fall_ps",
                  "out_duty_pct", "gp_on_pct", "gn_on_pct", "gate_overlap_pct"]


def results_text(table, command="python -m embgrid.measure.unit check build/pa_unit --write"):
    lines = [f"# pa_unit bench figures, generated by {command}",
             "run " + " ".join(RESULT_FIGURES)]
    for run, values in table.items():
        lines.append(run + " " + " ".join(_printed(values.get(name)) for name in RESULT_FIGURES))
    lines += ["", "# static nodes: DC offset from the rail and rms ripple, mV", "run node offset_mv ripple_mv"]
    for run, values in table.items():
        for name in [key[len("offset_"):-len("_mv")] for key in values if key.startswith("offset_")]:
            lines.append(f"{run} {name} {_printed(values[f'offset_{name}_mv'])} "
                         f"{_printed(values.get(f'ripple_{name}_mv'))}")
    return "\n".join(lines) + "\n"


def check(runs_dir, pending_path, results_path, write=False, path=sizing.SPEC_PATH, prefix=BENCH_KEY):
    """Problems of the bench against its limits, the pending rows and the committed results."""
    runs_dir = Path(runs_dir)
    table, missed = {}, {}
    for entry in sizing.corners(path):
        for run in benches.cases():
            name = f"{entry.name}-{run.name}"
            table[name] = read_figures(runs_dir / name / "figures.txt")
            for figure, value in misses(entry.name, run.name, table[name], path).items():
                missed.setdefault(f"{prefix}:{entry.name}:{figure}", []).append(f"{run.name}={value}")

    problems = []
    rows = read_pending(pending_path, prefix)
    for key, items in missed.items():
        if key not in rows:
            problems.append(f"{key} misses ({' '.join(items)}) and has no pending row")
            continue
        given = re.split(r"[\s;,]+", rows[key])
        absent = [item for item in items if item not in given]
        if absent:
            problems.append(f"{key}: the pending row does not give {' '.join(absent)}")
        cases = {item.split("=")[0] for item in items}
        stale = [word for word in given if "=" in word and word.split("=")[0] not in cases]
        if stale:
            problems.append(f"{key}: the pending row still gives {' '.join(stale)}, which is met now")
    for key in rows:
        if key not in missed:
            problems.append(f"{key} is met now: remove its pending row")

    command = "python -m embgrid.measure.unit check " + " ".join(
        [f"build/{runs_dir.name}"] + ([] if prefix == BENCH_KEY else [f"--key {prefix}", f"--results {results_path}"])
        + ["--write"])
    text = results_text(table, command)
    if write:
        Path(results_path).write_text(text)
    elif not Path(results_path).is_file() or Path(results_path).read_text() != text:
        problems.append(f"{results_path} differs from this run: write it with --write and commit it")
    return problems, missed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "check":
        parser = argparse.ArgumentParser(prog="python -m embgrid.measure.unit check")
        parser.add_argument("runs_dir")
        parser.add_argument("--pending", default="signoff/pending")
        parser.add_argument("--results", default="benches/pa_unit/results.txt")
        parser.add_argument("--write", action="store_true")
        parser.add_argument("--key", default=BENCH_KEY, help="pending-row prefix of this set of runs")
        arguments = parser.parse_args(argv[1:])
        try:
            problems, missed = check(arguments.runs_dir, arguments.pending, arguments.results, arguments.write,
                                     prefix=arguments.key)
        except (OSError, ValueError, sizing.SpecError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for key, items in missed.items():
            print(f"missed {key} {' '.join(items)}")
        for problem in problems:
            print(f"FAIL {problem}")
        print(f"pa_unit bench: {len(missed)} figures missed, all listed" if not problems
              else f"pa_unit bench: {len(problems)} problems")
        return 1 if problems else 0

    parser = argparse.ArgumentParser(prog="python -m embgrid.measure.unit")
    parser.add_argument("run_dir")
    parser.add_argument("corner")
    parser.add_argument("case")
    arguments = parser.parse_args(argv)
    try:
        found, measured = figures(arguments.run_dir, arguments.corner, arguments.case)
    except (OSError, ValueError, sizing.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(run_lines(found, measured)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
