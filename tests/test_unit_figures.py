# Tests of the unit bench figures
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from embgrid import sizing
from embgrid.measure import unit
from embgrid.measure.raw import read_raw
from rawfiles import write_raw

CASES = Path(__file__).parent / "cases" / "unit_figures"
FREQUENCY = sizing.CARRIER_HZ
PERIOD = 1.0 / FREQUENCY


def uneven_grid(stop, points, breakpoints=(), seed=3):
    """Random sample times over [0, stop] that hold every breakpoint, so the steps are not uniform."""
    rng = np.random.default_rng(seed)
    inside = [moment for moment in breakpoints if 0.0 <= moment <= stop]
    return np.unique(np.concatenate([[0.0, stop], inside, rng.uniform(0.0, stop, points)]))


def trapezoid(low, high, rise, fall, periods, period=PERIOD):
    """Breakpoints of a square wave whose edges take the given 10 to 90 % times."""
    up, down = rise / 0.8, fall / 0.8
    points = []
    for index in range(periods):
        begin = index * period
        points += [(begin, low), (begin + up, high), (begin + period / 2, high),
                   (begin + period / 2 + down, low)]
    points.append((periods * period, low))
    return points


def sample(points, time):
    moments, values = zip(*points)
    return np.interp(time, moments, values)


# fundamental

def test_fundamental_against_hand_calculation():
    print("fundamental of 0.2 V + 0.7 V at 30 deg + 0.1 V third harmonic on an uneven grid is 0.7 V at 30 deg")
    time = uneven_grid(5 * PERIOD, 8000)
    omega = 2 * math.pi * FREQUENCY
    values = (0.2 + 0.7 * np.cos(omega * time + math.radians(30))
              + 0.1 * np.cos(3 * omega * time + math.radians(50)))
    found = unit.fundamental(time, values, FREQUENCY, PERIOD, 5 * PERIOD)
    print(f"  {abs(found):.6f} V at {math.degrees(cmath.phase(found)):.4f} deg")
    assert abs(found) == pytest.approx(0.7, rel=1e-4)
    assert math.degrees(cmath.phase(found)) == pytest.approx(30.0, abs=0.02)


def test_fundamental_of_a_sine_is_cosine_referenced():
    print("a sine of 0.4 V comes out as 0.4 V at -90 deg")
    time = uneven_grid(4 * PERIOD, 6000)
    found = unit.fundamental(time, 0.4 * np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 0.0, 4 * PERIOD)
    assert found == pytest.approx(-0.4j, abs=1e-4)


def test_fundamental_span_past_the_run():
    print("a fundamental over a span that ends after the run is refused")
    time = np.linspace(0.0, 2e-9, 2001)
    values = np.cos(2 * math.pi * FREQUENCY * time)
    with pytest.raises(ValueError):
        unit.fundamental(time, values, FREQUENCY, 0.0, 5e-9)


# park resistance

@pytest.fixture(scope="module")
def park_run(tmp_path_factory):
    """Runs rc_park.sp through ngspice with the given series resistor, returns the transient plot."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    deck = (CASES / "rc_park.sp").read_text()
    assert ".param rpark=100\n" in deck

    def run(ohm):
        folder = tmp_path_factory.mktemp(f"park{ohm:g}")
        (folder / "rc_park.sp").write_text(deck.replace(".param rpark=100\n", f".param rpark={ohm:g}\n"))
        result = subprocess.run(["ngspice", "-b", "rc_park.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        return next(plot for plot in read_raw(folder / "tran.raw") if plot.name == "Transient Analysis")

    return run


@pytest.mark.parametrize("ohm", [100.0, 50.0])
def test_park_resistance_of_an_rc_path(park_run, ohm):
    print(f"ngspice: 70 fF into {ohm:g} ohm to a 1.35 V rail measures {ohm:g} ohm within 1 %")
    plot = park_run(ohm)
    found = unit.park_resistance(plot, FREQUENCY, 1.5e-9, plot.vectors["time"][-1])
    print(f"  park_resistance = {found:.4f} ohm")
    assert found == pytest.approx(ohm, rel=0.01)


# edge times

def test_edge_times_of_a_trapezoid():
    print("a trapezoid with 30 ps rise and 50 ps fall after slower edges before the start gives (30 ps, 50 ps)")
    stop = 10 * PERIOD
    points = trapezoid(0.1, 1.3, 30e-12, 50e-12, 10)
    slow = [(moment, value) for moment, value in trapezoid(0.1, 1.3, 80e-12, 90e-12, 3) if moment < 3 * PERIOD]
    points = slow + [(moment, value) for moment, value in points if moment >= 3 * PERIOD]
    time = uneven_grid(stop, 3000, [moment for moment, _ in points])
    rise, fall = unit.edge_times(time, sample(points, time), 0.1, 1.3, 3 * PERIOD)
    print(f"  rise {rise * 1e12:.3f} ps, fall {fall * 1e12:.3f} ps")
    assert rise == pytest.approx(30e-12, rel=1e-6)
    assert fall == pytest.approx(50e-12, rel=1e-6)


@pytest.mark.parametrize("sense, points", [
    ("rising", [(0.0, 0.0), (0.2e-9, 0.0), (0.25e-9, 1.2), (0.5e-9, 1.2), (0.55e-9, 0.0), (4e-9, 0.0)]),
    ("falling", [(0.0, 0.0), (2e-9, 0.0), (2.05e-9, 1.2), (4e-9, 1.2)]),
])
def test_edge_times_without_an_edge_after_start(sense, points):
    print(f"a waveform with no {sense} edge after 1 ns is refused")
    time = uneven_grid(4e-9, 500, [moment for moment, _ in points])
    with pytest.raises(ValueError, match=f"no {sense} edge after"):
        unit.edge_times(time, sample(points, time), 0.0, 1.2, 1e-9)


def test_edge_times_ignore_a_dip_on_the_plateau():
    print("a dip to 80 % of the swing on the high plateau does not count as a falling edge")
    points = [(0.0, 0.0), (1e-9, 0.0), (1.0375e-9, 1.0), (2e-9, 1.0), (2.1e-9, 0.8), (2.2e-9, 1.0),
              (3e-9, 1.0), (3.0625e-9, 0.0), (4e-9, 0.0)]
    time = uneven_grid(4e-9, 500, [moment for moment, _ in points])
    rise, fall = unit.edge_times(time, sample(points, time), 0.0, 1.0, 0.5e-9)
    print(f"  rise {rise * 1e12:.3f} ps, fall {fall * 1e12:.3f} ps")
    assert rise == pytest.approx(30e-12, rel=1e-6)
    assert fall == pytest.approx(50e-12, rel=1e-6)


# duty

def pulse(low, high, up, top, down, periods, period):
    """Breakpoints of a pulse train whose edges take up and down from end to end, high for top between them."""
    points = []
    for index in range(periods):
        begin = index * period
        points += [(begin, low), (begin + up, high), (begin + up + top, high), (begin + up + top + down, low)]
    points.append((periods * period, low))
    return points


def test_duty_of_a_trapezoid():
    print("1 ns period, 100 ps edges, 400 ps on top: 500 ps above half swing (0.5), 550 ps above a quarter (0.55)")
    points = pulse(0.0, 1.2, 100e-12, 400e-12, 100e-12, 6, 1e-9)
    time = uneven_grid(6e-9, 3000, [moment for moment, _ in points])
    values = sample(points, time)
    assert unit.duty(time, values, 0.6, 1.3e-9, 4.3e-9) == pytest.approx(0.5, abs=1e-9)
    assert unit.duty(time, values, 0.3, 1.3e-9, 4.3e-9) == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("share, inside", [(0.479, False), (0.481, True), (0.519, True), (0.521, False)])
def test_duty_around_a_window(share, inside):
    print(f"a pulse train of {100 * share:g} % duty reads {share:g}, {'inside' if inside else 'outside'} 0.48 to 0.52")
    up, down = 30e-12, 50e-12
    points = pulse(0.0, 2.4, up, share * PERIOD - (up + down) / 2, down, 10, PERIOD)
    time = uneven_grid(10 * PERIOD, 3000, [moment for moment, _ in points])
    start, stop = unit._span(time, 2e-9, time[-1], PERIOD)
    found = unit.duty(time, sample(points, time), 1.2, start, stop)
    print(f"  duty {found:.7f}")
    assert found == pytest.approx(share, abs=1e-6)
    assert (0.48 <= found <= 0.52) == inside


@pytest.mark.parametrize("rise, fall, above", [(30e-12, 90e-12, 59.0), (90e-12, 30e-12, 41.0)],
                         ids=["fast-rise", "slow-rise"])
def test_switching_duties_with_unequal_edges(rise, fall, above):
    print(f"{rise * 1e12:g} ps rise, {fall * 1e12:g} ps fall, falling from half a period: {above:g} % above mid swing; "
          f"out_duty and gn_on read {above:g} %, gp_on the rest")
    entry = sizing.corner("tt")
    shapes = [trapezoid(0.0, entry.vdd, rise, fall, 12), trapezoid(entry.vmid, entry.vdd, rise, fall, 12),
              trapezoid(0.0, entry.vmid, rise, fall, 12)]
    time = uneven_grid(12 * PERIOD, 4000, [moment for points in shapes for moment, _ in points])
    out, gp, gn = (sample(points, time) for points in shapes)
    start, stop = unit._span(time, 2e-9, time[-1], PERIOD)
    found = dict(unit.switching_duties(time, out, gp, gn, entry, start, stop))
    print("  " + ", ".join(f"{name} {value:.6f}" for name, value in found.items()))
    assert found["out_duty_pct"] == pytest.approx(above, abs=1e-6)
    assert found["gp_on_pct"] == pytest.approx(100.0 - above, abs=1e-6)
    assert found["gn_on_pct"] == pytest.approx(above, abs=1e-6)
    # gp on for 100 - above and gn on for above: the two shares add to exactly one period
    assert found["gate_overlap_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shape, start, stop, message", [
    ([(0.0, 1.2), (4e-9, 1.2)], 1e-9, 3e-9, "does not cross"),
    ([(0.0, 0.0), (4e-9, 0.0)], 1e-9, 3e-9, "does not cross"),
    ([(0.0, 0.0), (2e-9, 0.0), (2.1e-9, 1.2), (4e-9, 1.2)], 1e-9, 3e-9, "does not cross"),
    ([(0.0, 0.0), (1.5e-9, float("nan")), (4e-9, 0.0)], 1e-9, 3e-9, "NaN"),
    (None, -0.5e-9, 1.5e-9, "outside the run"),
    (None, 3e-9, 5e-9, "outside the run"),
    (None, 2e-9, 2e-9, "does not end after"),
    (None, 3e-9, 1e-9, "does not end after"),
], ids=["stuck-high", "stuck-low", "one-step", "nan", "before", "after", "empty", "reversed"])
def test_duty_refuses_a_garbled_input(shape, start, stop, message):
    print(f"duty from {start * 1e9:g} ns to {stop * 1e9:g} ns of a 4 ns run is refused: {message}")
    shape = shape or pulse(0.0, 1.2, 20e-12, 200e-12, 20e-12, 10, 0.4e-9)
    time = uneven_grid(4e-9, 500, [moment for moment, _ in shape])
    values = sample(shape, time)
    with pytest.raises(ValueError, match=message):
        unit.duty(time, values, 0.6, start, stop)


# settle time

@pytest.mark.parametrize("other, final, begin, ramp", [(1.2, 0.6, 1.0e-9, 200e-12), (0.3, 1.5, 2.0e-9, 400e-12)],
                         ids=["falling", "rising"])
def test_settle_time(other, final, begin, ramp):
    print(f"a net ramped from {other:g} V to {final:g} V over {ramp * 1e12:g} ps from {begin * 1e9:g} ns "
          f"settles at mid-ramp")
    # cross the level once before the start, which must not count
    points = [(0.0, other), (0.2e-9, other), (0.25e-9, final), (0.3e-9, final), (0.35e-9, other),
              (begin, other), (begin + ramp, final), (4e-9, final)]
    time = uneven_grid(4e-9, 700, [moment for moment, _ in points])
    found = unit.settle_time(time, sample(points, time), 0.5e-9, final, other)
    assert found == pytest.approx(begin + unit.SETTLED * ramp, abs=1e-16)


def test_settle_time_never_reached():
    print("a net that stops short of the mid level is refused")
    time = uneven_grid(4e-9, 500, [1e-9, 1.2e-9])
    values = sample([(0.0, 1.2), (1e-9, 1.2), (1.2e-9, 0.95), (4e-9, 0.95)], time)
    with pytest.raises(ValueError, match="does not reach 0.9 V"):
        unit.settle_time(time, values, 0.5e-9, 0.6, 1.2)


# carrier edges of a window run

def gate_drive(high, low, edges, stop):
    """Breakpoints of a gate that starts at low and toggles at each of edges, in 10 ps ramps."""
    points, level = [(0.0, low)], low
    for moment in edges:
        other = high if level == low else low
        points += [(moment - 5e-12, level), (moment + 5e-12, other)]
        level = other
    return points + [(stop, level)]


@pytest.mark.parametrize("last", ["gp", "gn"])
def test_carrier_edges_of_a_gated_run(last):
    print(f"MP1 and MN1 switch from 1 ns and stop after 3 ns, {last} last; "
          f"the carrier turns on first at 1 ns and off last at the later of the two stops")
    entry = sizing.corner("tt")
    stop = 5e-9
    # gp idles high (MP1 off) and dips to VMID, gn idles low (MN1 off) and rises to VMID
    gp_off, gn_off = (3.3e-9, 3.1e-9) if last == "gp" else (3.1e-9, 3.3e-9)
    gp_edges = [1.0e-9, 1.2e-9, 2.0e-9, gp_off]
    gn_edges = [1.25e-9, 1.45e-9, 2.2e-9, gn_off]
    time = uneven_grid(stop, 4000, [moment + delta for moment in gp_edges + gn_edges for delta in (-5e-12, 5e-12)])
    gp = sample(gate_drive(entry.vmid, entry.vdd, gp_edges, stop), time)
    gn = sample(gate_drive(entry.vmid, 0.0, gn_edges, stop), time)
    gated, released = unit.carrier_edges(time, gp, gn, entry, 0.5e-9, 2.9e-9)
    assert gated == pytest.approx(3.3e-9, abs=1e-15)
    assert released == pytest.approx(1.0e-9, abs=1e-15)


def test_carrier_edges_refuse_a_stack_that_never_switches():
    print("a window run whose gates never move between the enable and the disable is refused")
    entry = sizing.corner("tt")
    time = uneven_grid(5e-9, 500)
    with pytest.raises(ValueError, match="does not switch"):
        unit.carrier_edges(time, np.full_like(time, entry.vdd), np.zeros_like(time), entry, 0.5e-9, 2.9e-9)


def test_carrier_edges_refuse_gates_that_never_turn_off():
    print("gates that turn the stack on once and never off again are refused")
    entry = sizing.corner("tt")
    time = uneven_grid(5e-9, 500, [1e-9 - 5e-12, 1e-9 + 5e-12])
    gp = sample(gate_drive(entry.vmid, entry.vdd, [1e-9], 5e-9), time)
    with pytest.raises(ValueError, match="never turns"):
        unit.carrier_edges(time, gp, np.zeros_like(time), entry, 0.5e-9, 2.9e-9)


def test_carrier_delays_refuse_an_out_without_edges():
    print("carrier delays: an out that never crosses half swing after start is refused")
    entry = sizing.corner("tt")
    time = uneven_grid(5e-9, 2000)
    lo = sample(trapezoid(0.0, entry.vddd, 20e-12, 20e-12, 12), time)
    with pytest.raises(ValueError, match="no rising out edge"):
        unit.carrier_delays(time, lo, np.full_like(time, 0.1), entry, 1e-9)


# en_h after the enable

@pytest.mark.parametrize("dip", [False, True], ids=["clean", "dips-back"])
def test_reached_takes_the_last_crossing(dip):
    print("en_h ramps from 1.2 V to 2.4 V over 1 to 1.5 ns; with a dip below 2.35 V at 2 ns it counts from the dip")
    points = [(0.0, 1.2), (1e-9, 1.2), (1.5e-9, 2.4), (1.9e-9, 2.4)]
    points += [(2.0e-9, 2.3), (2.1e-9, 2.4)] if dip else [(2.05e-9, 2.4)]
    points.append((4e-9, 2.4))
    time = uneven_grid(4e-9, 2000, [moment for moment, _ in points])
    found = unit.reached(time, sample(points, time), 0.5e-9, 3.5e-9, 2.35)
    expected = 2.0e-9 + 0.05 / 0.1 * 0.1e-9 if dip else 1e-9 + 1.15 / 1.2 * 0.5e-9
    assert found == pytest.approx(expected, abs=1e-16)


def test_reached_gives_the_span_for_a_net_that_never_gets_there():
    print("a net that stops at 2.34 V reads as the whole span, 3 ns")
    time = uneven_grid(4e-9, 500)
    assert unit.reached(time, np.full_like(time, 2.34), 0.5e-9, 3.5e-9, 2.35) == 3.5e-9


def test_reached_refuses_an_empty_span():
    time = np.array([0.0, 1e-9])
    with pytest.raises(ValueError, match="no sample"):
        unit.reached(time, np.zeros(2), 0.2e-9, 0.8e-9, 1.0)


# average

def test_average_against_hand_calculation():
    print("a 0 to 1 V trapezoid averages 2.75 V ns / 3 ns = 0.91667 V from 0.5 ns to 3.5 ns")
    points = [(0.0, 0.0), (1e-9, 1.0), (3e-9, 1.0), (4e-9, 0.0)]
    time = uneven_grid(4e-9, 300, [moment for moment, _ in points])
    assert 0.5e-9 not in time and 3.5e-9 not in time
    found = unit.average(time, sample(points, time), 0.5e-9, 3.5e-9)
    assert found == pytest.approx(2.75 / 3, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.1e-9, 1e-9), (1e-9, 4.1e-9), (2e-9, 2e-9)],
                         ids=["before", "after", "empty"])
def test_average_outside_the_run(start, stop):
    print(f"an average from {start * 1e9:g} ns to {stop * 1e9:g} ns on a 4 ns run is refused")
    time = uneven_grid(4e-9, 100)
    with pytest.raises(ValueError, match="outside the run"):
        unit.average(time, np.ones_like(time), start, stop)


# figures of a whole run

LO_LEAD_S = 100e-12

RAIL_MA = {"vddpa": 5.0, "vdrv": 1.5, "vmid": -0.25, "vpark": 0.0, "vddd": 0.125}


def switching_run(run_dir, stop=6e-9, drop=()):
    """Writes a synthetic switching run: deck.sp and tran.raw with a 30/50 ps trapezoid on the output."""
    run_dir.mkdir(exist_ok=True)
    shutil.copy(CASES / "unit_stub.sp", run_dir / "deck.sp")
    entry = sizing.corner("tt")
    vdd = entry.vdd
    periods = math.ceil(stop / PERIOD)
    points = trapezoid(0.0, vdd, 30e-12, 50e-12, periods)
    # drive gp and gn against out with their own unequal edges
    gp_points = trapezoid(vdd, entry.vmid, 20e-12, 60e-12, periods)
    gn_points = trapezoid(entry.vmid, 0.0, 30e-12, 50e-12, periods)
    time = uneven_grid(stop, 8000, [moment for moment, _ in points + gp_points + gn_points])
    # LO leads out by LO_LEAD_S with 20 ps edges
    lo = sample(trapezoid(0.0, sizing.corner("tt").vddd, 20e-12, 20e-12, math.ceil(stop / PERIOD) + 1), time + LO_LEAD_S)
    vectors = {"time": time, "v(d)": 0.5 + 0.3 * np.sin(2 * math.pi * FREQUENCY * time), "v(lo)": lo,
               "v(g)": np.full_like(time, 0.4), unit.OUT: sample(points, time), unit.SL: np.full_like(time, 0.61),
               unit.GP: sample(gp_points, time), unit.GN: sample(gn_points, time)}
    vectors.update({f"i({rail})": np.full_like(time, -1e-3 * value) for rail, value in RAIL_MA.items()})
    vectors.update(static_vectors(time, "switching", vdd, taken=vectors))
    for name in drop:
        del vectors[name]
    write_raw(run_dir / "tran.raw", [("Transient Analysis", vectors)])
    return run_dir


# Every static node sits 0.3 mV inside or outside its rail with 2 mV peak of ripple, except sh
NODE_OFFSET_MV = 0.3
NODE_RIPPLE_MV = 2.0
VREF_V = 0.33


def static_vectors(time, source, vdd, taken=()):
    """Static nodes of a state on their rails, leaving out the vectors in taken."""
    rails = {"vdd": vdd, "vmid": vdd / 2, "0": 0.0, "vref": VREF_V}
    vectors = {"v(vref)": np.full_like(time, VREF_V)}
    for node, vector, rail in unit.STATIC_NODES[source]:
        if vector in taken:
            continue
        sign = -1.0 if node == "sh" else 1.0
        ripple = 1e-3 * NODE_RIPPLE_MV * np.sin(2 * math.pi * FREQUENCY * time)
        vectors[vector] = rails[rail] + sign * 1e-3 * NODE_OFFSET_MV + ripple
    return vectors


def test_figures_of_a_switching_run(tmp_path):
    print("figures of a synthetic switching run give the rail currents, 30/50 ps edges, 0.61 V on SL "
          "and duties of 53 % on out, 56 % for MP1 and 47 % for MN1")
    found, measured = unit.figures(switching_run(tmp_path / "run"), "tt", "switching")
    found = dict(found)
    for rail, value in RAIL_MA.items():
        assert found[f"i_{rail}_ma"] == pytest.approx(value, abs=1e-12)
    assert found["out_rise_ps"] == pytest.approx(30.0, rel=1e-6)
    assert found["out_fall_ps"] == pytest.approx(50.0, rel=1e-6)
    assert found["sl_mean_v"] == pytest.approx(0.61, rel=1e-12)
    assert measured.stress_vrms > 0.5
    # half swing is reached half-way along each edge: 30 / 0.8 / 2 against 20 / 0.8 / 2 on the rise
    assert found["out_delay_rise_ps"] == pytest.approx(100.0 + 18.75 - 12.5, abs=1e-6)
    assert found["out_delay_fall_ps"] == pytest.approx(100.0 + 31.25 - 12.5, abs=1e-6)
    # every net leaves its mid level half-way along its first edge and returns half-way along the second
    assert all(0.0 <= found[name] <= 100.0 for name in ("out_duty_pct", "gp_on_pct", "gn_on_pct"))
    assert found["out_duty_pct"] == pytest.approx(100 * (0.5 + (62.5 - 37.5) / 2 / (PERIOD * 1e12)), abs=1e-6)
    assert found["gp_on_pct"] == pytest.approx(100 * (0.5 + (75.0 - 25.0) / 2 / (PERIOD * 1e12)), abs=1e-6)
    assert found["gn_on_pct"] == pytest.approx(100 * (0.5 - (62.5 - 37.5) / 2 / (PERIOD * 1e12)), abs=1e-6)
    # gp on for 56 % and gn on for 47 % of the period overlap by 3 %
    assert found["gate_overlap_pct"] == pytest.approx(3.0, abs=1e-5)


def test_static_nodes_against_hand_calculation(tmp_path):
    print(f"static nodes 0.3 mV off their rails (sh below, the others above) with a 2 mV sine: "
          f"offsets +-0.3 mV, ripple 2 / sqrt(2) = 1.4142 mV")
    found, _ = unit.figures(switching_run(tmp_path / "run"), "tt", "switching")
    found = dict(found)
    for node, _, _ in unit.STATIC_NODES["switching"]:
        if node == "sl":
            continue
        expected = -NODE_OFFSET_MV if node == "sh" else NODE_OFFSET_MV
        assert found[f"offset_{node}_mv"] == pytest.approx(expected, abs=2e-4), node
        assert found[f"ripple_{node}_mv"] == pytest.approx(NODE_RIPPLE_MV / math.sqrt(2), rel=2e-3), node


def test_static_node_missing_from_the_run(tmp_path):
    print("a switching run whose raw file lacks v(xdut.shift_on) is refused")
    with pytest.raises(ValueError, match=r"no vector v\(xdut\.shift_on\)"):
        unit.figures(switching_run(tmp_path / "run", drop=["v(xdut.shift_on)"]), "tt", "switching")


def test_figures_missing_run_folder(tmp_path):
    print("figures of a run folder that does not exist are refused")
    with pytest.raises(ValueError, match="does not exist"):
        unit.figures(tmp_path / "none", "tt", "switching")


def test_figures_missing_tran_raw(tmp_path):
    print("figures of a run folder without tran.raw are refused")
    run_dir = switching_run(tmp_path / "run")
    (run_dir / "tran.raw").unlink()
    with pytest.raises(ValueError, match=r"tran\.raw does not exist"):
        unit.figures(run_dir, "tt", "switching")


def test_figures_garbled_tran_raw(tmp_path):
    print("figures of a tran.raw cut short in its data are refused")
    run_dir = switching_run(tmp_path / "run")
    data = (run_dir / "tran.raw").read_bytes()
    (run_dir / "tran.raw").write_bytes(data[:-1000])
    with pytest.raises(ValueError, match="truncated"):
        unit.figures(run_dir, "tt", "switching")


def test_figures_without_a_transient(tmp_path):
    print("figures of a tran.raw holding only an operating point are refused")
    run_dir = switching_run(tmp_path / "run")
    write_raw(run_dir / "tran.raw", [("Operating Point", {"v(d)": [0.5], "v(g)": [0.4]})])
    with pytest.raises(ValueError, match="has no transient plot"):
        unit.figures(run_dir, "tt", "switching")


def test_figures_without_sl(tmp_path):
    print("figures of a switching run whose raw file lacks v(xdut.sl) are refused")
    run_dir = switching_run(tmp_path / "run", drop=[unit.SL])
    with pytest.raises(ValueError, match=r"no vector v\(xdut\.sl\)"):
        unit.figures(run_dir, "tt", "switching")


@pytest.mark.parametrize("vector", [unit.GP, unit.GN])
def test_figures_without_a_gate(tmp_path, vector):
    print(f"figures of a switching run whose raw file lacks {vector} are refused")
    run_dir = switching_run(tmp_path / "run", drop=[vector])
    with pytest.raises(ValueError, match=f"no vector {re.escape(vector)}"):
        unit.figures(run_dir, "tt", "switching")


def test_figures_of_a_stuck_gate(tmp_path):
    print("a switching run whose gn stays at 0 V is refused, not read as MN1 never on")
    run_dir = switching_run(tmp_path / "run")
    plot = read_raw(run_dir / "tran.raw")[0]
    vectors = dict(plot.vectors, **{unit.GN: np.zeros_like(plot.vectors["time"])})
    write_raw(run_dir / "tran.raw", [("Transient Analysis", vectors)])
    with pytest.raises(ValueError, match="does not cross 0.6 V"):
        unit.figures(run_dir, "tt", "switching")


def test_figures_of_a_run_cut_short(tmp_path):
    print("a switching run that ends at 4 ns of its 6 ns is refused")
    run_dir = switching_run(tmp_path / "run", stop=4e-9)
    with pytest.raises(ValueError):
        unit.figures(run_dir, "tt", "switching")
