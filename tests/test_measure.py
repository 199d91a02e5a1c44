# Tests of the raw reader and the stress measure
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from embgrid.measure import raw, stress
from rawfiles import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "measure"
PERIOD = 416.667e-12


def square(low, high, period, edge, periods, delay=0.0):
    """Breakpoints of a square wave with linear edges, high for half a period between edge centres."""
    points = []
    for index in range(periods):
        start = delay + index * period
        points += [(start, low), (start + edge, high), (start + period / 2, high), (start + period / 2 + edge, low)]
    points.append((delay + periods * period, low))
    return points


def square_mean_square(low, high, period, edge):
    """Hand calculation: plateaus of T/2 - e at each level and two linear edges of e."""
    plateaus = (period / 2 - edge) * (low * low + high * high)
    edges = 2 * edge * (low * low + low * high + high * high) / 3
    return (plateaus + edges) / period


def sampled(points, time):
    """A piecewise-linear waveform given by breakpoints, on a time grid that holds them all."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def grid(breakpoints, stop, extra=400, seed=1):
    """Every breakpoint plus random extra samples, so that the steps are not uniform."""
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate([breakpoints, rng.uniform(0, stop, extra), [0.0, stop]]))


def tran(time, **nets):
    """A transient plot with time and v(net) for each net given."""
    vectors = {"time": time}
    vectors.update({f"v({net})": np.broadcast_to(np.asarray(values, dtype=float), time.shape)
                    for net, values in nets.items()})
    return ("Transient Analysis", vectors)


def op(**nets):
    return ("Operating Point", {f"v({net})": np.array([value], dtype=float) for net, value in nets.items()})


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "embgrid.measure", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# raw reader

@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_raw_reads_a_transient_and_an_operating_point(tmp_path, ascii):
    print(f"reading a transient then an operating point from one {'ASCII' if ascii else 'binary'} raw file")
    time = np.array([0.0, 1e-12, 3e-12, 7e-12])
    plots = [("Transient Analysis", {"time": time, "V(Out)": time * 1e9, "i(vdd)": -time}),
             ("Operating Point", {"v(out)": [0.25], "v(xu.xstack.midp)": [1.2]})]
    found = raw.read_raw(write_raw(tmp_path / "run.raw", plots, ascii))
    assert [plot.name for plot in found] == ["Transient Analysis", "Operating Point"]
    assert list(found[0].vectors) == ["time", "v(out)", "i(vdd)"]
    assert found[0].types == {"time": "time", "v(out)": "voltage", "i(vdd)": "current"}
    assert np.array_equal(found[0].vectors["v(out)"], time * 1e9)
    assert found[1].vectors["v(xu.xstack.midp)"].tolist() == [1.2]


def test_raw_missing_file(tmp_path):
    print("a missing raw file is refused")
    with pytest.raises(ValueError, match="does not exist"):
        raw.read_raw(tmp_path / "none.raw")


def test_raw_empty_file(tmp_path):
    print("an empty raw file is refused")
    (tmp_path / "empty.raw").write_bytes(b"\n")
    with pytest.raises(ValueError, match="no plot"):
        raw.read_raw(tmp_path / "empty.raw")


@pytest.fixture
def small_raw(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    return lambda ascii: write_raw(tmp_path / f"small_{ascii}.raw", [tran(time, out=np.sin(time * 1e10))], ascii)


@pytest.mark.parametrize("ascii, cut, words", [
    (False, 100, "truncated: the header says 11 points, the file holds 4"),
    (True, 300, "truncated: the header says 11 points"),
    (True, 3, "truncated: the last of the 11 points is cut short"),
], ids=["binary", "ascii", "ascii_inside_a_number"])
def test_raw_truncated_file(small_raw, ascii, cut, words):
    print(f"a raw file cut {cut} bytes short is refused")
    path = small_raw(ascii)
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(ValueError, match=words):
        raw.read_raw(path)


@pytest.mark.parametrize("old, new, words", [
    (b"No. Points: 11", b"No. Points: many", "not a positive whole number"),
    (b"No. Points: 11", b"No. Points: 0", "not a positive whole number"),
    (b"Plotname: ", b"Plotnam ", "cannot parse header line"),
    (b"Flags: real", b"Flags: real sparse", "cannot parse flags"),
    (b"Flags: real", b"Flags: complex", "complex data"),
    (b"\t1\tv(out)\tvoltage", b"\t2\tv(out)\tvoltage", "cannot parse variable line"),
    (b"\t1\tv(out)\tvoltage", b"\t1\ttime\tvoltage", "listed twice"),
    (b"No. Points: 11\n", b"No. Points: 11\nDimensions: 11,1\n", "multi-dimensional"),
    (b"No. Points: 11", b"No. Points: 10", "data follows the last point"),
], ids=["points_word", "points_zero", "plotname", "flags", "complex", "variable_index", "variable_twice",
        "dimensions", "more_data"])
def test_raw_garbled_header(small_raw, old, new, words):
    print(f"a header with {new!r} is refused")
    path = small_raw(False)
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(ValueError, match=words):
        raw.read_raw(path)


def test_raw_complex_values_in_ascii(small_raw):
    print("a complex value in ASCII data is refused")
    path = small_raw(True)
    path.write_bytes(path.read_bytes().replace(b"\t0.000000000000000e+00\n", b"\t0.000000000000000e+00,0.0\n", 1))
    with pytest.raises(ValueError, match="not a real number"):
        raw.read_raw(path)


def test_raw_ascii_point_numbers_out_of_order(small_raw):
    print("ASCII values whose point numbers skip are refused")
    path = small_raw(True)
    path.write_bytes(path.read_bytes().replace(b"\n 3\t", b"\n 4\t", 1))
    with pytest.raises(ValueError, match="out of order"):
        raw.read_raw(path)


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_raw_run_cut_short_before_the_next_plot(tmp_path, ascii):
    print("a transient that holds fewer points than its header, with an operating point after it, is refused")
    time = np.linspace(0, 1e-9, 11)
    path = write_raw(tmp_path / "cut.raw", [tran(time, out=np.sin(time * 1e10), d=0.3), op(out=0.1, d=0.3)], ascii)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 11", b"No. Points: 12", 1))
    with pytest.raises(ValueError, match="truncated: the header says 12 points"):
        raw.read_raw(path)


@pytest.mark.parametrize("time", [[0.0, 1e-12, 1e-12, 2e-12], [0.0, 2e-12, 1e-12, 3e-12], [0.0, 1e-12, np.nan, 3e-12]],
                         ids=["repeated", "falling", "nan"])
def test_raw_time_must_increase(tmp_path, time):
    print(f"a time axis {time} is refused")
    path = write_raw(tmp_path / "time.raw", [tran(np.array(time), out=0.5)])
    with pytest.raises(ValueError, match="time does not increase|time value that is not a number"):
        raw.read_raw(path)


# netlist

def test_netlist_flattens_with_ngspice_names():
    print("flattening hierarchy.sp: ports, ground, gnd, a global net, passives, skipped blocks")
    devices = stress.read_devices(CASES / "hierarchy.sp")
    found = {device.path: device.nets for device in devices}
    assert found == {
        "xu.xa.xmp": ("v(top)", "v(in)", "v(vdd)", "v(vdd)"),
        "xu.xa.xmn": ("v(top)", "v(in)", "v(xu.xa.mid)", None),
        "xu.xa.xmc": ("v(xu.xa.mid)", "v(vpark)", None, None),
        "xu.xb.xmp": ("v(top)", "v(in)", "v(vdd)", "v(vdd)"),
        "xu.xb.xmn": ("v(top)", "v(in)", "v(xu.xb.mid)", None),
        "xu.xb.xmc": ("v(xu.xb.mid)", "v(vpark)", None, None),
        "mx1": ("v(top)", "v(in)", None, None),
    }
    assert [device.cell for device in devices].count("sg13_lv_pmos") == 2


@pytest.mark.parametrize("case, words", [
    ("unknown_cell", "xu uses cell nosuchcell, which is neither a subcircuit"),
    ("hv_device", "xm2 uses cell sg13_hv_nmos"),
    ("no_device", "no sg13_lv_nmos or sg13_lv_pmos device"),
    ("include_missing", "included file no_such_part.cir does not exist"),
    ("include_self", "include_self.sp includes itself"),
    ("title_instance", "first line of a deck is its title"),
    ("port_count", "gives 2 nets to cell, which has 3 ports"),
    ("recursive", "instantiates itself"),
    ("three_nets", "needs 4 nets"),
    ("open_control", "no .endc"),
    ("conditional", ".if is not understood"),
    ("nested", "nested .subckt"),
])
def test_netlist_refused(case, words):
    print(f"{case}.sp is refused with '{words}'")
    with pytest.raises(ValueError, match=words):
        stress.read_devices(CASES / f"{case}.sp")


def test_netlist_missing_file(tmp_path):
    print("a missing netlist is refused")
    with pytest.raises(ValueError, match="does not exist"):
        stress.read_devices(tmp_path / "none.sp")


def test_netlist_reads_included_cells():
    print("a bench that includes cells/cascode_stack.spice lists its 6 devices")
    devices = stress.read_devices(CASES / "include_cells.sp")
    assert [device.path for device in devices] == ["xu.xmp1", "xu.xmp2", "xu.xmn2", "xu.xmn1", "xu.xcp", "xu.xcn"]
    assert devices[0].nets == ("v(xu.midp)", "v(gp)", "v(vddpa)", "v(vddpa)")


def test_netlist_reads_nested_includes():
    print("an included part with no title line, including a cell beside it, up to its own .end")
    devices = stress.read_devices(CASES / "include_part.sp")
    assert [(device.path, device.nets) for device in devices] == [
        ("xm2", ("v(d2)", "v(g)", None, None)),
        ("xi.xm3", ("v(d2)", "v(d)", "v(xi.mid)", None)),
        ("xm1", ("v(d)", "v(g)", None, None)),
    ]


def test_numbers_with_suffixes():
    print("SI suffixes f p n u m on command-line numbers")
    assert stress.number("416.667p") == pytest.approx(416.667e-12, rel=1e-12)
    assert stress.number("2n") == pytest.approx(2e-9, rel=1e-12)
    assert stress.number("1.2") == 1.2
    assert stress.number("5m") == pytest.approx(5e-3, rel=1e-12)
    assert stress.number("1e-9") == 1e-9
    for text in ("2x", "1meg", "p", "2 n"):
        with pytest.raises(ValueError, match="not a number"):
            stress.number(text)


# sliding window

def test_square_wave_against_hand_calculation():
    print("0..A square with 0.1 ps edges on d, DC on g and b, source on ground: each of the 6 pairs")
    amplitude, gate, body = 1.1, 0.3, -0.2
    period, edge = 1e-9, 1e-13
    wave = square(0.0, amplitude, period, edge, 4)
    time = grid([point[0] for point in wave], 4 * period)
    devices = stress.read_devices(CASES / "one_device.sp")
    figures = stress.measure(devices, raw.Plot(*tran(time, d=sampled(wave, time), g=gate, b=body)), period)
    found = {item.pair: item for item in figures.pairs}

    # a 0..A square is A/sqrt(2) rms over a period
    assert found["d-s"].window_vrms == pytest.approx(amplitude / math.sqrt(2), rel=1e-4)
    assert found["d-s"].window_vrms == pytest.approx(math.sqrt(square_mean_square(0, amplitude, period, edge)),
                                                     rel=1e-12)
    assert found["d-s"].ac_vrms == pytest.approx(amplitude / 2, rel=1e-4)
    hand = {"d-g": math.sqrt(((amplitude - gate) ** 2 + gate ** 2) / 2),
            "d-b": math.sqrt(((amplitude - body) ** 2 + body ** 2) / 2),
            "g-s": gate, "g-b": gate - body, "s-b": -body}
    edges = {"d-g": (-gate, amplitude - gate), "d-b": (-body, amplitude - body)}
    for pair, value in hand.items():
        print(f"  {pair}: {found[pair].window_vrms:.6f} V against {value:.6f} V")
        assert found[pair].window_vrms == pytest.approx(value, rel=1e-4)
        if pair in edges:
            exact = math.sqrt(square_mean_square(*edges[pair], period, edge))
            assert found[pair].window_vrms == pytest.approx(exact, rel=1e-12)
    assert figures.stress_vrms == found["d-b"].window_vrms
    assert (figures.worst.device, figures.worst.pair) == ("xm1", "d-b")
    assert figures.dynamic_worst.pair == "d-b"


def test_triangle_peak_between_samples():
    print("a triangle 0-1-0 V over 2 ns with a 1 ns window: the best window has no end on a sample")
    time = np.array([0.0, 1e-9, 2e-9])
    rms, start = stress.sliding_rms(time, np.array([0.0, 1.0, 0.0]), 1e-9)

    # the window centred on the peak holds 2 * integral of t^2 from 0.5 to 1
    assert rms == pytest.approx(math.sqrt(7 / 12), rel=1e-12)
    assert start == pytest.approx(0.5e-9, rel=1e-9)


def test_sliding_window_is_exact_against_a_dense_scan():
    print("random non-uniform piecewise-linear waveforms: rms and AC content against 200001 window starts")
    rng = np.random.default_rng(7)
    for trial in range(40):
        count = int(rng.integers(5, 40))
        time = np.cumsum(rng.uniform(0.01, 1.0, count)) * 1e-11
        time -= time[0]
        values = rng.normal(0.3, 1.0, count)
        period = rng.uniform(0.05, 0.9) * time[-1]
        windows = stress.Windows(time, period)
        rms, _, ac, _ = windows.measure(values)

        # scan the window starts densely with the exact integral
        steps = np.diff(time)
        curve = stress._Curve(steps, values)
        starts = np.linspace(0, time[-1] - period, 200001)
        _, square_begin, plain_begin = curve.at(stress._Place(time, steps, starts))
        _, square_end, plain_end = curve.at(stress._Place(time, steps, starts + period))
        mean_square = (square_end - square_begin) / period
        mean = (plain_end - plain_begin) / period
        scan_rms = np.sqrt(mean_square).max()
        scan_ac = np.sqrt(np.maximum(mean_square - mean * mean, 0)).max()
        assert scan_rms - 1e-12 <= rms <= scan_rms + 1e-6
        assert scan_ac - 1e-12 <= ac <= scan_ac + 1e-6


def test_sine_rms():
    print("a 0.8 V sine on 700 uneven samples a period has 0.8/sqrt(2) V rms")
    period = PERIOD
    rng = np.random.default_rng(3)
    time = np.unique(np.concatenate([[0.0, 3 * period], rng.uniform(0, 3 * period, 2100)]))
    rms, _ = stress.sliding_rms(time, 0.8 * np.sin(2 * np.pi * time / period), period)
    assert rms == pytest.approx(0.8 / math.sqrt(2), rel=1e-4)


def test_sliding_window_catches_a_pulse_across_a_slot_boundary():
    print("a 0.6 ns pulse across the 2 ns boundary of 1 ns slots is caught whole")
    period, edge, amplitude = 1e-9, 10e-12, 1.0
    wave = [(0.0, 0.0), (1.7e-9, 0.0), (1.7e-9 + edge, amplitude), (2.3e-9 - edge, amplitude), (2.3e-9, 0.0),
            (4e-9, 0.0)]
    time = grid([point[0] for point in wave], 4e-9)
    values = sampled(wave, time)
    rms, start = stress.sliding_rms(time, values, period)
    hand = amplitude * math.sqrt((0.6e-9 - 2 * edge + 2 * edge / 3) / period)
    assert rms == pytest.approx(hand, rel=1e-12)
    assert 1.3e-9 - 1e-15 <= start <= 1.7e-9 + 1e-15

    # fixed slots of one period would see at most half of it
    steps = np.diff(time)
    _, squares, _ = stress._Curve(steps, values).at(stress._Place(time, steps, np.arange(5) * 1e-9))
    fixed = np.sqrt(np.diff(squares) / period).max()
    print(f"  sliding {rms:.4f} V, fixed slots {fixed:.4f} V")
    assert fixed == pytest.approx(hand / math.sqrt(2), rel=1e-12)


def test_start_skips_the_start_up():
    print("--start leaves out a 2 V start-up transient before 2 ns")
    wave = [(0.0, 2.0), (1e-9, 2.0), (1.5e-9, 0.5), (5e-9, 0.5)]
    time = grid([point[0] for point in wave], 5e-9)
    values = sampled(wave, time)
    assert stress.sliding_rms(time, values, 1e-9)[0] == pytest.approx(2.0)
    assert stress.sliding_rms(time, values, 1e-9, start=2e-9)[0] == 0.5


# stress figures

def limit_case(rms):
    """A +-H square with 1 ps edges whose rms is exactly rms: H sqrt(1 - 4e/3T) = rms."""
    period, edge = PERIOD, 1e-12
    high = rms / math.sqrt(1 - 4 * edge / (3 * period))
    wave = square(-high, high, period, edge, 3)
    time = grid([point[0] for point in wave], 3 * period)
    return raw.Plot(*tran(time, d=sampled(wave, time), g=0.0, b=0.0))


@pytest.mark.parametrize("rms, passes", [(1.20006, False), (1.20004, False), (1.19994, True)])
def test_limit_is_compared_unrounded(rms, passes):
    print(f"a {rms} V rms square against the 1.2 V limit {'passes' if passes else 'fails'}")
    devices = stress.read_devices(CASES / "one_device.sp")
    figures = stress.measure(devices, limit_case(rms), PERIOD)
    assert figures.stress_vrms == pytest.approx(rms, abs=1e-9)
    assert stress.check(figures) is passes
    assert stress.check(figures, limit=1.2) is passes


@pytest.mark.xfail(strict=True, reason="the window integral of a +-1.2 V rms square rounds to 1.2000000000000013 V, "
                                       "and check() compares strictly, so a waveform at exactly the limit can fail")
def test_limit_on_a_square_at_exactly_the_limit():
    print("a square built to exactly 1.2 V rms against the 1.2 V limit")
    devices = stress.read_devices(CASES / "one_device.sp")
    figures = stress.measure(devices, limit_case(1.2), PERIOD)
    assert stress.check(figures)


@pytest.mark.parametrize("volts, passes", [(1.2, True), (1.20006, False), (1.19994, True), (-1.2, True)])
def test_limit_on_dc_levels(volts, passes):
    print(f"a {volts} V DC pair against the 1.2 V limit {'passes' if passes else 'fails'}")
    time = np.linspace(0, 2e-9, 101)
    devices = stress.read_devices(CASES / "one_device.sp")
    figures = stress.measure(devices, raw.Plot(*tran(time, d=volts, g=0.0, b=0.0)), 1e-9)
    assert figures.stress_vrms == abs(volts)
    assert stress.check(figures) is passes


def test_limit_on_a_stacked_dc_level():
    print("2.4 V against 1.2 V is exactly 1.2 V across the pair and passes")
    time = np.linspace(0, 2e-9, 101)
    devices = stress.read_devices(CASES / "one_device.sp")
    figures = stress.measure(devices, raw.Plot(*tran(time, d=2.4, g=1.2, b=2.4)), 1e-9)
    assert figures.stress_vrms == 2.4
    found = {item.pair: item.vrms for item in figures.pairs}
    assert found["d-g"] == 1.2 and found["g-b"] == 1.2
    assert stress.check(figures, limit=2.4)
    assert not stress.check(figures, limit=2.39999)


def test_limit_is_not_met_by_rounding():
    print("1.20004 V prints as 1.2000 but fails the 1.2 V limit")
    time = np.linspace(0, 2e-9, 101)
    devices = stress.read_devices(CASES / "one_device.sp")
    figures = stress.measure(devices, raw.Plot(*tran(time, d=1.20004, g=0.0, b=0.0)), 1e-9)
    assert stress.report_lines(figures)[0] == "stress_vrms = 1.2000"
    assert not stress.check(figures)


def test_limit_on_an_operating_point(tmp_path):
    print("an operating point of exactly 1.2 V on g-s passes the 1.2 V limit")
    time = np.linspace(0, 2e-9, 101)
    run = write_raw(tmp_path / "run.raw", [tran(time, d=0.5, g=0.3, b=0.0), op(d=0.0, g=1.2, b=0.0)])
    figures = stress.measure_files(CASES / "one_device.sp", run, 1e-9)
    assert figures.stress_vrms == 1.2 and figures.worst.at_op
    assert stress.check(figures)


def test_check_refuses_nan():
    print("a NaN figure cannot be checked")
    figures = stress.Figures(float("nan"), None, 0.0, None, ())
    with pytest.raises(ValueError, match="cannot compare"):
        stress.check(figures)


def sines(**amplitudes):
    """In-phase sines of the given rms on a shared uneven grid of three periods."""
    rng = np.random.default_rng(5)
    time = np.unique(np.concatenate([[0.0, 3 * PERIOD], rng.uniform(0, 3 * PERIOD, 3000)]))
    phase = np.sin(2 * np.pi * time / PERIOD) * math.sqrt(2)
    return time, {net: value * phase for net, value in amplitudes.items()}


@pytest.mark.parametrize("order", ["ab", "ba"])
@pytest.mark.parametrize("device, pair", [("xma", "d-s"), ("xma", "g-s"), ("xmb", "d-s"), ("xmb", "g-s")])
def test_larger_stress_is_picked_in_either_order(order, device, pair):
    print(f"two devices listed {order}: {device} {pair} carries the largest stress and is named")
    devices = stress.read_devices(CASES / f"two_devices_{order}.sp")
    levels = {"a1": 0.7, "a2": 0.6, "b1": 0.8, "b2": 0.5}
    net = {"xma": {"d-s": "a1", "g-s": "a2"}, "xmb": {"d-s": "b1", "g-s": "b2"}}[device][pair]
    levels[net] = 1.0
    time, waves = sines(**levels)
    figures = stress.measure(devices, raw.Plot(*tran(time, **waves)), PERIOD)
    assert (figures.worst.device, figures.worst.pair) == (device, pair)
    assert figures.stress_vrms == pytest.approx(1.0, rel=1e-4)
    assert (figures.dynamic_worst.device, figures.dynamic_worst.pair) == (device, pair)
    assert f"stress_vrms worst: {device} {pair} in the window" in "\n".join(stress.report_lines(figures))


@pytest.mark.parametrize("first, second, dynamic", [(0.009, 0.011, "xmb"), (0.011, 0.009, "xma"),
                                                    (0.009, 0.009, None)])
def test_ac_content_threshold(first, second, dynamic):
    print(f"1.0 V DC + {first * 1e3:g} mV rms on xma, 0.6 V DC + {second * 1e3:g} mV rms on xmb: "
          f"dynamic is {dynamic}")
    time, waves = sines(a1=first, b1=second)
    devices = stress.read_devices(CASES / "two_devices_ab.sp")
    figures = stress.measure(devices, raw.Plot(*tran(time, a1=1.0 + waves["a1"], a2=0.0, b1=0.6 + waves["b1"],
                                                      b2=0.0)), PERIOD)
    found = {(item.device, item.pair): item for item in figures.pairs}
    assert found["xma", "d-s"].ac_vrms == pytest.approx(first, rel=1e-3)
    assert found["xmb", "d-s"].ac_vrms == pytest.approx(second, rel=1e-3)
    assert found["xma", "g-s"].ac_vrms < 1e-12
    assert figures.worst.device == "xma"
    assert figures.stress_vrms == pytest.approx(math.sqrt(1 + first ** 2), rel=1e-6)
    lines = stress.report_lines(figures)
    if dynamic is None:
        assert figures.dynamic_worst is None and figures.stress_dynamic_vrms == 0.0
        assert lines[1] == "stress_dynamic_vrms = 0.0000"
        assert lines[3] == "stress_dynamic_vrms worst: none, no pair carries more than 10 mV rms AC"
    else:
        level = {"xma": 1.0, "xmb": 0.6}[dynamic]
        ac = {"xma": first, "xmb": second}[dynamic]
        assert figures.dynamic_worst.device == dynamic
        assert figures.stress_dynamic_vrms == pytest.approx(math.sqrt(level ** 2 + ac ** 2), rel=1e-6)
        assert lines[3].startswith(f"stress_dynamic_vrms worst: {dynamic} d-")


def test_operating_point_counts(tmp_path):
    print("an operating point of -1.1 V on g-s beats a 0.54 V rms transient and is named")
    time, waves = sines(d=0.5)
    run = write_raw(tmp_path / "run.raw", [tran(time, d=waves["d"], g=0.2, b=0.0)])
    point = write_raw(tmp_path / "op.raw", [op(d=-1.0, g=-1.1, b=0.0)])
    without = stress.measure_files(CASES / "one_device.sp", run, PERIOD)
    assert without.stress_vrms == pytest.approx(math.sqrt(0.25 + 0.04), rel=1e-4)

    figures = stress.measure_files(CASES / "one_device.sp", run, PERIOD, op=point)
    assert figures.stress_vrms == 1.1
    assert (figures.worst.device, figures.worst.pair, figures.worst.at_op) == ("xm1", "g-s", True)
    assert figures.stress_dynamic_vrms == without.stress_dynamic_vrms
    assert stress.report_lines(figures)[2] == "stress_vrms worst: xm1 g-s at the operating point (-1.1000 V)"

    # the same operating point after the transient in one file
    both = write_raw(tmp_path / "both.raw", [tran(time, d=waves["d"], g=0.2, b=0.0), op(d=-1.0, g=-1.1, b=0.0)])
    assert stress.measure_files(CASES / "one_device.sp", both, PERIOD).stress_vrms == 1.1


def test_binary_and_ascii_give_the_same_figures(tmp_path):
    print("one synthetic run written binary and ASCII gives the same figures")
    time, waves = sines(a1=0.9, a2=0.3, b1=0.011, b2=0.4)
    plots = [tran(time, **waves), op(a1=0.2, a2=0.1, b1=0.3, b2=1.15)]
    results = [stress.measure_files(CASES / "two_devices_ab.sp", write_raw(tmp_path / f"{kind}.raw", plots, ascii),
                                    PERIOD, start=PERIOD / 3)
               for kind, ascii in (("binary", False), ("ascii", True))]
    assert results[0].stress_vrms == pytest.approx(results[1].stress_vrms, rel=1e-12)
    assert results[0].stress_dynamic_vrms == pytest.approx(results[1].stress_dynamic_vrms, rel=1e-12)
    assert stress.report_lines(results[0]) == stress.report_lines(results[1])


@pytest.fixture(scope="module")
def ngspice_run(tmp_path_factory):
    """Runs the tiny stacked inverter through ngspice with the kit's models."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, the deck needs the kit's models")
    folder = tmp_path_factory.mktemp("ngspice")
    print(f"running ngspice -b stack_tiny.sp in {folder}")
    result = subprocess.run(["ngspice", "-b", str(CASES / "stack_tiny.sp")], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def test_ngspice_names_match_the_netlist(ngspice_run):
    print("the ngspice raw file holds a vector for every device net, and internal kit nodes beside them")
    plots = raw.read_raw(ngspice_run / "stack_tiny_bin.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    devices = stress.read_devices(CASES / "stack_tiny.sp")
    assert [device.path for device in devices] == ["xu.xstack.xmp1", "xu.xstack.xmp2", "xu.xstack.xmn2",
                                                   "xu.xstack.xmn1"]
    assert devices[0].nets == ("v(xu.xstack.pmid)", "v(inp)", "v(vdd)", "v(vdd)")
    assert devices[2].nets == ("v(xu.out)", "v(mid)", "v(xu.xstack.nmid)", "v(xu.xstack.nmid)")
    assert devices[3].nets[2:] == (None, None)
    for plot in plots:
        for device in devices:
            assert set(device.nets) - {None} <= set(plot.vectors)
    assert "v(n.xu.xstack.xmn1.nsg13_lv_nmos#gp)" in plots[0].vectors


def test_ngspice_binary_and_ascii_agree(ngspice_run):
    print("stack_tiny.sp measured from its binary and its ASCII raw file")
    results = []
    for name in ("stack_tiny_bin.raw", "stack_tiny_ascii.raw"):
        figures = stress.measure_files(CASES / "stack_tiny.sp", ngspice_run / name, PERIOD, start=0.5e-9)
        print("  " + "\n  ".join(stress.report_lines(figures)))
        results.append(figures)
    assert results[0].stress_vrms == pytest.approx(results[1].stress_vrms, rel=1e-12)
    assert results[0].stress_dynamic_vrms == pytest.approx(results[1].stress_dynamic_vrms, rel=1e-12)
    assert stress.report_lines(results[0]) == stress.report_lines(results[1])
    assert 0.5 < results[0].stress_vrms < 2.4


# refused runs

@pytest.fixture
def one_device_run(tmp_path):
    time = np.linspace(0, 2e-9, 201)
    return lambda **nets: write_raw(tmp_path / "run.raw", [tran(time, **nets)])


def test_device_net_missing_from_the_raw_file(one_device_run):
    print("a device net with no vector in the raw file is refused")
    run = one_device_run(d=0.5, g=0.1)
    with pytest.raises(ValueError, match=r"xm1: terminal b is on v\(b\), which the transient plot does not hold"):
        stress.measure_files(CASES / "one_device.sp", run, PERIOD)


def test_device_net_missing_from_the_operating_point(tmp_path, one_device_run):
    print("a device net with no vector in the operating point is refused")
    run = one_device_run(d=0.5, g=0.1, b=0.0)
    point = write_raw(tmp_path / "op.raw", [op(d=0.4, g=0.1)])
    with pytest.raises(ValueError, match="operating point plot does not hold"):
        stress.measure_files(CASES / "one_device.sp", run, PERIOD, op=point)


def test_nan_in_a_used_vector(tmp_path):
    print("NaN in a device net is refused, NaN in another vector is not read")
    time = np.linspace(0, 2e-9, 201)
    gate = np.full_like(time, 0.3)
    gate[150] = np.nan
    run = write_raw(tmp_path / "nan.raw", [tran(time, d=0.5, g=gate, b=0.0)])
    with pytest.raises(ValueError, match="NaN"):
        stress.measure_files(CASES / "one_device.sp", run, PERIOD)
    run = write_raw(tmp_path / "other.raw", [tran(time, d=0.5, g=0.3, b=0.0, unused=gate)])
    assert stress.measure_files(CASES / "one_device.sp", run, PERIOD).stress_vrms == 0.5


@pytest.mark.parametrize("period, start, words", [
    (3e-9, None, "longer than the analysed span"),
    (1e-9, 1.5e-9, "longer than the analysed span"),
    (1e-9, -1e-9, "outside the run"),
    (1e-9, 2e-9, "outside the run"),
    (0.0, None, "not a positive time"),
])
def test_period_and_start_against_the_run(one_device_run, period, start, words):
    print(f"period {period} s from {start} s on a 2 ns run is refused")
    run = one_device_run(d=0.5, g=0.1, b=0.0)
    with pytest.raises(ValueError, match=words):
        stress.measure_files(CASES / "one_device.sp", run, period, start)


def test_transient_without_time(tmp_path):
    print("a transient plot without a time vector is refused")
    run = write_raw(tmp_path / "run.raw", [("Transient Analysis", {"v(d)": [0.1, 0.2], "v(g)": [0.0, 0.0],
                                                                    "v(b)": [0.0, 0.0]})])
    with pytest.raises(ValueError, match="no time vector"):
        stress.measure_files(CASES / "one_device.sp", run, PERIOD)


def test_raw_file_without_a_transient(tmp_path):
    print("a raw file holding only an operating point is refused as the run")
    run = write_raw(tmp_path / "op.raw", [op(d=0.4, g=0.1, b=0.0)])
    with pytest.raises(ValueError, match="holds 0 transient plots"):
        stress.measure_files(CASES / "one_device.sp", run, PERIOD)


def test_raw_file_with_two_transients(tmp_path):
    print("a raw file with two transient plots is refused as ambiguous")
    plot = tran(np.linspace(0, 2e-9, 11), d=0.5, g=0.0, b=0.0)
    run = write_raw(tmp_path / "two.raw", [plot, plot])
    with pytest.raises(ValueError, match="holds 2 transient plots"):
        stress.measure_files(CASES / "one_device.sp", run, PERIOD)


def test_op_file_without_an_operating_point(one_device_run):
    print("an --op file without an operating point plot is refused")
    run = one_device_run(d=0.5, g=0.1, b=0.0)
    with pytest.raises(ValueError, match="holds no operating point"):
        stress.measure_files(CASES / "one_device.sp", run, PERIOD, op=run)


def test_empty_device_list():
    print("measuring no device is refused")
    time = np.linspace(0, 2e-9, 11)
    with pytest.raises(ValueError, match="no device"):
        stress.measure([], raw.Plot(*tran(time, d=0.5)), 1e-9)


# command line

def test_cli_prints_the_figures(tmp_path):
    print("python -m embgrid.measure stress prints both figures to 0.1 mV and the worst pairs")
    time, waves = sines(a1=0.9, b1=0.3)
    run = write_raw(tmp_path / "run.raw", [tran(time, a1=waves["a1"], a2=0.1, b1=waves["b1"], b2=0.0)])
    result = run_cli("stress", "--netlist", str(CASES / "two_devices_ab.sp"), "--raw", str(run),
                     "--period", "416.667p", "--start", "0.1n")
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    expected = math.sqrt(0.81 + 0.01)
    assert lines[0] == f"stress_vrms = {expected:.4f}"
    assert lines[1] == f"stress_dynamic_vrms = {expected:.4f}"
    assert lines[2].startswith("stress_vrms worst: xma d-g in the window from ")
    assert lines[3].startswith("stress_dynamic_vrms worst: xma d-g in the window from ")


@pytest.mark.parametrize("level, code, verdict", [(1.20006, 1, "FAIL"), (1.19994, 0, "PASS")])
def test_cli_limit(tmp_path, level, code, verdict):
    print(f"--limit 1.2 with a {level} V pair exits {code}")
    time = np.linspace(0, 2e-9, 101)
    run = write_raw(tmp_path / "run.raw", [tran(time, d=level, g=0.0, b=0.0)])
    result = run_cli("stress", "--netlist", str(CASES / "one_device.sp"), "--raw", str(run), "--period", "1n",
                     "--limit", "1.2")
    print(result.stdout + result.stderr)
    assert result.returncode == code
    assert result.stdout.splitlines()[-1] == f"stress_vrms limit 1.2000: {verdict}"


@pytest.mark.parametrize("case, words", [
    ("missing_raw", "does not exist"),
    ("long_period", "longer than the analysed span"),
    ("bad_number", "not a number"),
    ("unknown_cell", "neither a subcircuit"),
])
def test_cli_errors_exit_non_zero(tmp_path, case, words):
    print(f"the command line stops on {case}")
    run = write_raw(tmp_path / "run.raw", [tran(np.linspace(0, 2e-9, 11), d=0.5, g=0.0, b=0.0)])
    netlist, period = CASES / "one_device.sp", "1n"
    if case == "missing_raw":
        run = tmp_path / "none.raw"
    elif case == "long_period":
        period = "3n"
    elif case == "bad_number":
        period = "1ns"
    else:
        netlist = CASES / "unknown_cell.sp"
    result = run_cli("stress", "--netlist", str(netlist), "--raw", str(run), "--period", period)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stdout == ""
    assert words in result.stderr
