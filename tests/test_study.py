# Array study tests
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from embgrid import sizing, study, views
from embgrid.measure.stress import netlist_devices
from rawfiles import write_raw


def instances(text, cell):
    return [line for line in text.splitlines() if line.startswith("x") and line.split()[-1] == cell]


# Deck

def test_deck_instances():
    print("study deck: 64 pa_unit, 8 pa_row, 1 sl_reference, no m=")
    text = study.deck()
    assert len(instances(text, "pa_unit")) == sizing.UNITS == 64
    assert len(instances(text, "pa_row")) == 8
    assert len(instances(text, "sl_reference")) == 1
    assert " m=" not in text.lower()


def test_deck_rows_and_top():
    print("study deck: unit k on row k // 8, every top plate on rf, every EN on one node")
    for line in instances(study.deck(), "pa_unit"):
        words = line.split()
        unit = int(re.fullmatch(r"xunit(\d+)", words[0]).group(1))
        assert words[9:13] == [f"lo_l{unit // 8}", f"lo_h{unit // 8}", "EN", "rf"]


def test_deck_title_and_includes():
    print("study deck: title line, relative cell includes, 5 ps maximum step")
    text = study.deck()
    assert text.startswith("* ") and "python -m embgrid.study" in text.splitlines()[0]
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [f"cells/{name}.spice" for name in study.CELL_FILES]
    assert "tran 2p 10n 0 5p" in text.splitlines()
    assert "write" not in text.split(".control")[1]


def test_committed_deck_is_current():
    print("benches/study/array64.sp against python -m embgrid.study deck")
    assert study.DECK.is_file(), "write it with python -m embgrid.study deck"
    assert study.DECK.read_text() == study.deck()


def cell_devices(line):
    includes = "\n".join(f".include cells/{name}.spice" for name in study.CELL_FILES)
    return study.device_count(f"* one cell\n{includes}\n{line}\n")


def test_device_count():
    print("study deck: flattened sg13_lv devices are those of 64 units, 8 rows and the reference")
    text = study.deck()
    unit = cell_devices(instances(text, "pa_unit")[0])
    row = cell_devices(instances(text, "pa_row")[0])
    reference = cell_devices(instances(text, "sl_reference")[0])
    total = study.device_count(text)
    print(f"  {total} devices, {unit} a unit, {row} a row, {reference} in the reference")
    assert total == 64 * unit + 8 * row + reference


# Schedule

def test_schedule_equal_runs():
    print("schedule: two 10 s runs take 20 s on one core and 10 s on two")
    assert study.schedule([10, 10], 1) == 20
    assert study.schedule([10, 10], 2) == 10


@pytest.mark.parametrize("runs", [[5, 3, 3], [3, 3, 5]])
def test_schedule_longest_first(runs):
    print(f"schedule: {runs} on two cores take 6 s (5 | 3+3)")
    assert study.schedule(runs, 2) == 6


@pytest.mark.parametrize("runs", [[], [10, -1], [10, 0]])
def test_schedule_refuses_bad_runs(runs):
    print(f"schedule: {runs} is refused")
    with pytest.raises(ValueError):
        study.schedule(runs, 2)


def test_schedule_refuses_no_core():
    print("schedule: zero cores are refused")
    with pytest.raises(ValueError):
        study.schedule([10], 0)


def test_ci_schedule():
    print("CI: two amam runs in sequence on 8 cores, 108 ns on 4, 194 ns on 2")
    rows = {row.cores: row for row in study.ci_estimate(1.0)}
    assert sum(study.ci_runs()) == 384
    assert rows[8].busiest_ns == 2 * study.AMAM_NS
    assert rows[4].busiest_ns == 108
    assert rows[2].busiest_ns == 194
    assert rows[8].minutes == pytest.approx(72 / 60)


# Run guards

def test_run_refuses_missing_deck(tmp_path):
    print("run: a missing deck fails before ngspice starts")
    with pytest.raises(study.StudyError, match="missing"):
        study.run(tmp_path / "array64.sp")


def test_run_refuses_stale_deck(tmp_path):
    print("run: a deck that differs from the writer fails before ngspice starts")
    stale = tmp_path / "array64.sp"
    stale.write_text(study.deck().replace("tran 2p 10n", "tran 2p 20n"))
    with pytest.raises(study.StudyError, match="differs"):
        study.run(stale)


@pytest.mark.parametrize("current, passes", [(-0.01, False), (0.0, False), (103.2, True)])
def test_switching_check(current, passes):
    print(f"run: an average VDDPA current of {current} mA {'passes' if passes else 'fails'}")
    speed = study.Speed(devices=2260, simulated_ns=10.0, wall_s=280.0, vddpa_ma=current)
    if passes:
        study.check_switching(speed)
    else:
        with pytest.raises(study.StudyError, match="not switching"):
            study.check_switching(speed)


# Unit netlists

CASES = Path(__file__).parent / "cases" / "study"
FLAT = study.Unit(CASES / "pa_unit_flat.spice")


def definitions(text, folder, cell):
    """How often a deck and the files that it includes define a subcircuit."""
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            count += definitions((Path(folder) / words[1]).read_text(), folder, cell)
        elif len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            count += 1
    return count


def test_unit_labels():
    print("unit labels: schematic, or the folder of the netlist")
    assert study.Unit(study.SCHEMATIC_UNIT).schematic
    assert study.Unit(study.SCHEMATIC_UNIT).label == "schematic"
    assert study.Unit(study.ROOT / "build" / "merged" / "pa_unit.spice").label == "merged"
    assert study.Unit(study.ROOT / "build" / "extracted" / "pa_unit.spice").label == "extracted"
    assert not FLAT.schematic


def test_shared_cells_drop_the_unit():
    print("schematic cells without pa_unit keep pa_row, sl_reference and the primitives")
    text = study.shared_cells(study.SCHEMATIC_UNIT.read_text())
    names = [name.lower() for name, _ in study.subcircuits(text, "copy")]
    assert "pa_unit" not in names
    assert {"pa_row", "sl_reference", "inv_n8f2_p16f4", "pair_ps_4"} <= set(names)
    assert text.startswith("* generated by python -m embgrid.study")


@pytest.mark.parametrize("text, message", [
    (".subckt pa_row a b\n.ends\n", "0 times"),
    (".subckt pa_unit a b\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n", "no .ends"),
    (".subckt pa_unit a b\n.ends\n.subckt pa_row a b\n.ends\n", "no sl_reference"),
])
def test_shared_cells_refuse(text, message):
    print(f"schematic cells: a file with {message} is refused")
    with pytest.raises(study.StudyError, match=message):
        study.shared_cells(text)


def test_prepare_flat_unit(tmp_path):
    print("a flat unit netlist is copied beside the schematic cells, and pa_unit is defined once")
    includes = study.prepare_unit(FLAT, tmp_path)
    assert includes == [study.SHARED_FILE, study.UNIT_FILE]
    assert (tmp_path / study.UNIT_FILE).read_text() == FLAT.path.read_text()
    text = study.staircase_deck("tt", "feed", FLAT, includes, "test")
    for cell in ("pa_unit", "pa_row", "sl_reference"):
        assert definitions(text, tmp_path, cell) == 1, cell
    assert definitions(text, tmp_path, "pa_stack") == 0


def test_prepare_schematic(tmp_path):
    print("the schematic unit is included from cells/, and pa_unit is defined once")
    folder = tmp_path / "run"
    includes = study.prepare_unit(study.Unit(study.SCHEMATIC_UNIT), folder)
    assert [Path(name).name for name in includes] == [f"{name}.spice" for name in study.CELL_FILES]
    assert not (folder / study.UNIT_FILE).exists()
    assert definitions(study.staircase_deck("tt", "feed", includes=includes, command="test"), folder, "pa_unit") == 1


@pytest.mark.parametrize("name, message", [
    ("pa_unit_twice.spice", "2 times"),
    ("pa_unit_ports.spice", "not the schematic's"),
    ("pa_unit_clash.spice", "pa_row"),
    ("no_unit.spice", "0 times"),
    ("pa_unit_open.spice", "continuation"),
    ("none.spice", "does not exist"),
])
def test_prepare_refuses(tmp_path, name, message):
    print(f"unit netlist {name} is refused: {message}")
    with pytest.raises(study.StudyError, match=message):
        study.prepare_unit(study.Unit(CASES / name), tmp_path)
    assert not (tmp_path / study.UNIT_FILE).exists()


def test_unit_summary(tmp_path):
    print("unit summary: devices and wire capacitance of the flat unit, none on the schematic")
    summary = study.unit_summary(FLAT, tmp_path)
    print(f"  {views.describe(summary)}")
    assert summary.devices == 5
    assert summary.capacitors == 2
    assert summary.capacitance_ff == pytest.approx(2.65)
    schematic = study.unit_summary(study.Unit(study.SCHEMATIC_UNIT), tmp_path)
    assert schematic.models["cap_cmim"] == 5 and schematic.capacitance_ff == 0


def test_flat_unit_matches_schematic(tmp_path):
    print("flat schematic unit: one subcircuit, the schematic's ports and the same sg13_lv devices")
    target = tmp_path / "pa_unit.spice"
    target.write_text(study.flat_unit())
    found = study.subcircuits(target.read_text(), "flat")
    assert found == [("pa_unit", study.UNIT_PORTS)]
    top = "* one unit\nx1 " + " ".join(study.UNIT_PORTS) + " pa_unit\n"
    hierarchical = "".join(f".include {study.ROOT / 'cells' / name}.spice\n" for name in study.CELL_FILES)
    flat_devices = netlist_devices(f"{top}.include {target}\n", "flat")
    schematic_devices = netlist_devices(top + hierarchical, "schematic")
    assert sorted(device.cell for device in flat_devices) == sorted(device.cell for device in schematic_devices)
    assert len(flat_devices) == 30


# Speed deck

def test_speed_deck_one_copy(tmp_path):
    print("speed deck of one copy: one unit, one row, one reference, the load at 64 times its impedance")
    includes = study.prepare_unit(FLAT, tmp_path)
    text = study.speed_deck(FLAT, 1, includes, "test")
    assert len(instances(text, "pa_unit")) == 1
    assert len(instances(text, "pa_row")) == 1
    assert len(instances(text, "sl_reference")) == 1
    values = params(text)
    assert values["rload"] == pytest.approx(64 * 50)
    assert values["lfeed"] == pytest.approx(64e-9)
    assert values["cdec"] == pytest.approx(sizing.design_vpark_decap().capacitance / 64, rel=1e-5)
    assert definitions(text, tmp_path, "pa_unit") == 1
    assert "option num_threads=1" in text and "tran 2p 10n 0 5p" in text


def test_speed_deck_matches_array_deck():
    print("speed deck of 64 schematic copies: the circuit of array64.sp")
    includes = [f"cells/{name}.spice" for name in study.CELL_FILES]
    text = study.speed_deck(study.Unit(study.SCHEMATIC_UNIT), 64, includes, "test")
    body = text.split("\n.lib", 1)[1]
    assert body == study.deck().split("\n.lib", 1)[1]


@pytest.mark.parametrize("copies", [0, 8, 65])
def test_speed_deck_refuses_copies(copies):
    print(f"speed deck: {copies} copies are refused")
    with pytest.raises(ValueError):
        study.speed_deck(FLAT, copies, [], "test")


def test_array_extrapolation():
    print("one copy at 0.5 s per ns with 44 devices is 0.5 * 2004 / 44 s per ns for the array")
    timing = study.Timing(10.0, 6.0, 5.0)
    result = study.SpeedRun(FLAT, 1, 44, 2004, views.Summary(), timing, 1.0)
    assert result.array_cpu_per_ns == pytest.approx(0.5 * 2004 / 44)


# Staircase deck

def params(text):
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\.param (\w+)=(\S+)", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


def enable_at(line, moment, values):
    """The value of one EN source at a moment, from its deck line."""
    words = line.split(None, 3)
    source = words[3]
    if source == "0":
        return 0.0
    if source == "'vddd'":
        return values["vddd"]
    found = re.fullmatch(r"pwl\(0 0 '(\w+)' 0 '(\w+)\+tlo' 'vddd'\)", source)
    assert found and found.group(1) == found.group(2), line
    edge = values[found.group(1)]
    return float(np.interp(moment, [0, edge, edge + values["tlo"]], [0, 0, values["vddd"]]))


def test_staircase_enable_sources():
    print("staircase deck: 64 EN sources, one for each unit, and each unit on its own EN")
    text = study.staircase_deck("tt")
    sources = [line for line in text.splitlines() if line.startswith("ven")]
    assert len(sources) == 64
    assert [line.split()[1] for line in sources] == [f"en{unit}" for unit in range(64)]
    units = instances(text, "pa_unit")
    assert [line.split()[11] for line in units] == [f"en{unit}" for unit in range(64)]
    assert len(instances(text, "pa_row")) == 8 and len(instances(text, "sl_reference")) == 1
    assert " m=" not in text.lower()


def test_staircase_code_sequence():
    print("staircase deck: codes 8 to 63 in their periods, every EN edge at an LO fall")
    text = study.staircase_deck("slow_hot")
    values = params(text)
    period = values["per"]
    sources = [line for line in text.splitlines() if line.startswith("ven")]
    expected = [(8, 0, 8), (16, 8, 6), (24, 14, 6), (32, 20, 6), (40, 26, 6), (48, 32, 6), (56, 38, 6), (63, 44, 6)]
    assert [(step.code, step.first_period, step.periods) for step in study.staircase_steps()] == expected
    for code, first, count in expected:
        # the LO pulse falls at every whole period after the first
        if first:
            assert values[f"tcode{code}"] == pytest.approx(first * period, rel=1e-5)
        for offset in (0.5, count - 0.5):
            moment = (first + offset) * period
            high = [enable_at(line, moment, values) > values["vddd"] / 2 for line in sources]
            assert high == [unit < code for unit in range(64)], (code, offset)
    assert "vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')" in text
    assert f"tran 2p {study._time(50 * period + 20e-12)} 0 5p" in text


def test_staircase_corners_and_feed():
    print("staircase decks: corner models, wcs decap at slow_hot, and an ideal VPARK without the feed")
    tt, slow = params(study.staircase_deck("tt")), params(study.staircase_deck("slow_hot"))
    decap = sizing.design_vpark_decap().capacitance
    assert tt["cdec"] == pytest.approx(decap, rel=1e-5)
    assert slow["cdec"] == pytest.approx(1.1 * decap, rel=1e-5)
    assert slow["vdd"] == 2.28 and slow["vpark"] == 1.29
    text = study.staircase_deck("slow_hot", "ideal")
    assert "mos_ss" in text and "cap_wcs" in text and ".temp 85" in text
    assert "vpark VPARK 0 'vpark'" in text and "lvpark" not in text and "cdec" not in text
    with pytest.raises(ValueError):
        study.staircase_deck("tt", "wire")


def test_committed_staircase_decks_are_current():
    print("benches/study/staircase_*.sp against python -m embgrid.study staircase-decks")
    for corner_name in study.STAIRCASE_CORNERS:
        for feed in study.FEEDS:
            target = study.STUDY / f"{study.staircase_name(corner_name, feed)}.sp"
            assert target.is_file(), "write it with python -m embgrid.study staircase-decks"
            assert target.read_text() == study.staircase_deck(corner_name, feed)
            assert "generated by python -m embgrid.study staircase-decks" in target.read_text().splitlines()[0]


@pytest.mark.parametrize("codes, first, dwell", [
    ([8], 8, 6), ([16, 8], 8, 6), ([8, 8], 8, 6), ([8, 65], 8, 6), ([0, 8], 8, 6), ([8, 16], 8, 1), ([8, 16], 1, 6),
    ([8, 16], 8, 2.5),
])
def test_staircase_steps_refuse(codes, first, dwell):
    print(f"staircase steps: codes {codes} with {first} and {dwell} periods are refused")
    with pytest.raises(ValueError):
        study.staircase_steps(codes, first, dwell)


# Staircase figures

PERIOD = 1.0 / sizing.CARRIER_HZ


def staircase_raw(path, amplitudes, steps, node="v(out)", cut=0.0):
    """A transient plot whose load carries each period's amplitude, on an uneven grid."""
    rng = np.random.default_rng(7)
    stop = steps[-1].stop + 20e-12 - cut
    time = np.unique(np.concatenate([[0.0, stop], rng.uniform(0.0, stop, 40 * 256)]))
    envelope = np.concatenate([periods for periods in amplitudes])
    index = np.minimum((time / PERIOD).astype(int), len(envelope) - 1)
    values = 1.2 + envelope[index] * np.cos(2 * np.pi * sizing.CARRIER_HZ * time + 0.3) \
        + 0.05 * np.cos(6 * np.pi * sizing.CARRIER_HZ * time)
    write_raw(path, [("Transient Analysis", {"time": time, node: values, "v(rf)": values})])
    return path


def small_steps():
    return study.staircase_steps([8, 16, 32], first=3, dwell=2)


def test_levels_from_raw(tmp_path):
    print("levels: the fundamental of every period of every code, with an offset and a third harmonic")
    steps = small_steps()
    amplitudes = [[0.1, 0.2, 0.3], [0.55, 0.6], [1.18, 1.2]]
    raw = staircase_raw(tmp_path / "staircase.raw", amplitudes, steps)
    levels = study.read_levels(raw, steps)
    assert [level.code for level in levels] == [8, 16, 32]
    for level, expected in zip(levels, amplitudes):
        print(f"  code {level.code}: {', '.join(f'{value:.5f}' for value in level.periods)} V")
        assert level.periods == pytest.approx(expected, rel=2e-3)
    staircase = study.Staircase(tuple(levels))
    assert staircase.values == pytest.approx({8: 0.3, 16: 0.6, 32: 1.2}, rel=2e-3)


@pytest.mark.parametrize("change, message", [
    ("node", "no vector v\\(out\\)"),
    ("nan", "NaN"),
    ("short", "before code 32 ends"),
    ("truncated", "truncated"),
    ("missing", "does not exist"),
])
def test_levels_refuse(tmp_path, change, message):
    print(f"levels: a raw file with {change} is refused")
    steps = small_steps()
    amplitudes = [[0.3] * 3, [0.6] * 2, [1.2] * 2]
    raw = tmp_path / "staircase.raw"
    if change == "node":
        staircase_raw(raw, amplitudes, steps, node="v(top)")
    elif change == "short":
        staircase_raw(raw, amplitudes, steps, cut=30e-12)
    elif change != "missing":
        staircase_raw(raw, amplitudes, steps)
        data = raw.read_bytes()
        if change == "nan":
            header, _, values = data.partition(b"Binary:\n")
            table = np.frombuffer(values, dtype="<f8").copy()
            table[100] = np.nan
            data = header + b"Binary:\n" + table.tobytes()
        else:
            data = data[:-100]
        raw.write_bytes(data)
    with pytest.raises(study.StudyError, match=message):
        study.read_levels(raw, steps)


def ideal_levels(codes=(8, 16, 24, 32), gain=0.04, settle=None, offset=None):
    """Levels at exactly `gain` a code in the last period, with the previous one `settle` LSB away."""
    settle, offset = settle or {}, offset or {}
    levels = []
    for code in codes:
        last = gain * (code + offset.get(code, 0.0))
        levels.append(study.Level(code, (last - gain * settle.get(code, 0.0), last)))
    return study.Staircase(tuple(levels))


def test_fit_against_hand_calculation():
    print("fit: codes 8 and 16 at 8 and 17 give a gain of 1.05 and 0.4/1.05 LSB of deviation")
    staircase = study.Staircase((study.Level(8, (8.0, 8.0)), study.Level(16, (17.0, 17.0))))
    assert staircase.gain == pytest.approx(1.05)
    assert staircase.deviation == pytest.approx(0.4 / 1.05)
    assert staircase.error(staircase.levels[1]) == pytest.approx((17 - 16.8) / 1.05)


@pytest.mark.parametrize("difference, passes", [(0.0499, True), (0.0501, False)])
def test_settled_limit(difference, passes):
    print(f"settling: last two periods {difference} LSB apart {'pass' if passes else 'fail'}")
    staircase = ideal_levels(settle={24: difference})
    assert staircase.settle(staircase.levels[2]) == pytest.approx(difference)
    if passes:
        study.check_settled(staircase)
    else:
        with pytest.raises(study.StudyError, match="code 24"):
            study.check_settled(staircase)


@pytest.mark.parametrize("settle, worst", [({8: 0.03, 32: 0.01}, 8), ({8: 0.01, 32: 0.03}, 32)])
def test_worst_settle_in_both_orders(settle, worst):
    print(f"settling: the larger difference of {settle} is picked, at code {worst}")
    code, value = ideal_levels(settle=settle).worst_settle()
    assert code == worst and value == pytest.approx(0.03)


@pytest.mark.parametrize("settle", [{8: -0.06}, {32: 0.06}])
def test_settle_is_unsigned(settle):
    print(f"settling: {settle} fails whichever way the level moves")
    with pytest.raises(study.StudyError, match="not settled"):
        study.check_settled(ideal_levels(settle=settle))


@pytest.mark.parametrize("levels, message", [
    ((study.Level(8, (0.3, 0.3)),), "two codes"),
    ((study.Level(8, (0.3,)), study.Level(16, (0.6, 0.6))), "period"),
    ((study.Level(8, (0.3, math.nan)), study.Level(16, (0.6, 0.6))), "not a number"),
    ((study.Level(8, (0.0, 0.0)), study.Level(16, (0.0, 0.0))), "gain"),
])
def test_staircase_refuses(levels, message):
    print(f"staircase: {message} is refused")
    with pytest.raises(study.StudyError, match=message):
        study.Staircase(levels)


@pytest.mark.parametrize("value, limit, expected", [
    (1.0001, 1.0, "over"), (0.9999, 1.0, "within"), (0.4001, 0.4, "over"), (0.5999, 0.6, "within")])
def test_verdict_at_the_limit(value, limit, expected):
    print(f"verdict: {value} against {limit} is {expected}")
    assert study.verdict(value, limit) == expected


def test_verdict_refuses_nan():
    print("verdict: NaN is refused")
    with pytest.raises(ValueError):
        study.verdict(math.nan, 1.0)


def test_feed_share_against_hand_calculation():
    print("feed share: a feed that lifts code 16 by 1/16 of its level reads as 0.4/1.05 LSB")
    ideal = study.Staircase((study.Level(8, (0.3, 0.3)), study.Level(16, (0.6, 0.6))))
    fed = study.Staircase((study.Level(8, (0.15, 0.15)), study.Level(16, (0.31875, 0.31875))))
    assert study.feed_share(fed, ideal) == pytest.approx(0.4 / 1.05)
    assert study.feed_share(ideal, ideal) == pytest.approx(0.0, abs=1e-12)


def test_feed_share_refuses_other_codes():
    print("feed share: staircases of different codes are refused")
    with pytest.raises(study.StudyError, match="different codes"):
        study.feed_share(ideal_levels(), ideal_levels(codes=(8, 16, 24, 40)))


def test_results_lines():
    print("results: the command, the unit, both decks of a corner and the split against the limits")
    fed = ideal_levels(offset={16: 1.2})
    ideal = ideal_levels()
    timing = study.Timing(25.0, 700.0, 690.0)
    runs = [study.StaircaseRun("tt", "feed", 2004, fed, timing), study.StaircaseRun("tt", "ideal", 2004, ideal, timing)]
    lines = study.staircase_lines(study.Unit(study.SCHEMATIC_UNIT), runs, "python -m embgrid.study staircase")
    text = "\n".join(lines)
    print(text)
    assert lines[0].startswith("# ") and "generated by python -m embgrid.study staircase" in lines[0]
    assert "unit netlist: cells/pa_unit.spice (schematic)" in text
    assert "status: every code of every run settled" in text
    assert "27.60 s per ns" in text
    assert f"with the feed: {fed.deviation:.3f} LSB, over the 1 LSB limit" in text
    assert fed.deviation > 1.0
    assert "ideal VPARK (parked path and the rest): 0.000 LSB, within their 0.6 LSB" in text
    assert f"feed share (fitted deviation of n times the ratio of the two levels): {fed.deviation:.3f} LSB, over" in text


# ngspice runs

def fake_ngspice(folder, body):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return script.parent


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt: x1'; exit 0", "error:"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'; exit 1", "timestep too small"),
    ("exit 3", "exit 3"),
])
def test_simulate_refuses_failed_runs(tmp_path, monkeypatch, body, message):
    print(f"simulate: a run that prints or exits with {message} fails")
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path, body)}:{os.environ['PATH']}")
    with pytest.raises(study.StudyError, match=message):
        study.simulate("deck.sp", tmp_path, 10.0)


def test_simulate_refuses_missing_ngspice(tmp_path, monkeypatch):
    print("simulate: no ngspice on the path fails")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(study.StudyError, match="not installed"):
        study.simulate("deck.sp", tmp_path, 10.0)


def test_simulate_times_a_run(tmp_path):
    print("simulate: a small ngspice run is timed and its output kept")
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\noption num_threads=1\nop\n"
                    "print v(b)\n.endc\n.end\n")
    timing, output = study.simulate(deck.name, tmp_path, 2.0)
    print(f"  {timing}")
    assert "v(b) = 5.000000e-01" in output
    assert timing.wall_s > 0 and timing.cpu_s >= 0
    assert timing.cpu_per_ns == pytest.approx(timing.cpu_s / 2.0)
    assert (tmp_path / "ngspice.log").read_text() == output


@pytest.mark.parametrize("jobs", [0, 5])
def test_parallel_refuses_jobs(jobs):
    print(f"parallel runs: {jobs} at once are refused")
    with pytest.raises(ValueError):
        study.in_parallel([], jobs)


def test_parallel_keeps_order_and_errors():
    print("parallel runs: results in task order, a failed task keeps its error")

    def fail():
        raise study.StudyError("broken")

    outcomes = study.in_parallel([lambda: 1, fail, lambda: 3], 2)
    assert [result for result, _ in outcomes] == [1, None, 3]
    assert str(outcomes[1][1]) == "broken"


@pytest.mark.parametrize("difference, settled", [(0.0499, True), (0.05, False)])
def test_results_status(difference, settled):
    print(f"results: a run whose last two periods differ by {difference} LSB is {'' if settled else 'not '}settled")
    timing = study.Timing(25.0, 700.0, 690.0)
    runs = [study.StaircaseRun("slow_hot", "ideal", 2004, ideal_levels(settle={16: difference}), timing),
            study.StaircaseRun("slow_hot", "feed", 2004, ideal_levels(), timing)]
    text = "\n".join(study.staircase_lines(study.Unit(study.SCHEMATIC_UNIT), runs, "test"))
    if settled:
        assert "status: every code of every run settled" in text
    else:
        assert "status: not settled at slow_hot with VPARK ideal, so the deviations" in text
    assert text.index("VPARK through 1 nH") < text.index("VPARK from an ideal source")


@pytest.mark.parametrize("copies, cpu_per_ns", [(64, 28.0), (1, 0.5 * 2004 / 44)])
def test_speed_lines_schedule(copies, cpu_per_ns):
    print(f"speed lines: {copies} copies schedule CI from {cpu_per_ns:.2f} CPU seconds per ns")
    devices = 2004 if copies == 64 else 44
    timing = study.Timing(10.0, 10.0 * (28.0 if copies == 64 else 0.5) + 3.0, 10.0 * (28.0 if copies == 64 else 0.5))
    result = study.SpeedRun(FLAT, copies, devices, 2004, views.Summary(), timing, 100.0)
    lines = study.speed_lines(result)
    print("\n".join(lines))
    row = next(line for line in lines if line.split()[:1] == ["2"])
    assert float(row.split()[2]) == pytest.approx(194 * cpu_per_ns / 60, abs=0.05)
