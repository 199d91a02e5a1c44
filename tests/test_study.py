# Array study tests
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from embgrid import netlist, sizing, study, views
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
    assert schematic.models["cap_cmim"] == 3 and schematic.capacitance_ff == 0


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
    assert len(flat_devices) == 39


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
    print("staircase deck: codes 8 to 63 in their periods, every later EN edge at the LO rise half a period in")
    text = study.staircase_deck("slow_hot")
    values = params(text)
    period = values["per"]
    sources = [line for line in text.splitlines() if line.startswith("ven")]
    expected = [(8, 0, 16), (16, 16, 24), (24, 40, 24), (32, 64, 24), (40, 88, 24), (48, 112, 24), (56, 136, 24),
                (63, 160, 24)]
    assert [(step.code, step.first_period, step.periods) for step in study.staircase_steps()] == expected
    previous = 0
    for code, first, count in expected:
        # the LO pulse falls at every whole period after the first and rises half a period later
        if first:
            assert values[f"tcode{code}"] == pytest.approx((first + 0.5) * period, rel=1e-5)
            moment = (first + 0.45) * period
            high = [enable_at(line, moment, values) > values["vddd"] / 2 for line in sources]
            assert high == [unit < previous for unit in range(64)], (code, "before the LO rise")
        for offset in (0.6, count - 0.5):
            moment = (first + offset) * period
            high = [enable_at(line, moment, values) > values["vddd"] / 2 for line in sources]
            assert high == [unit < code for unit in range(64)], (code, offset)
        previous = code
    assert "vlo LO 0 pulse(0 'vddd' 'per/2' 'tlo' 'tlo' 'per/2-tlo' 'per')" in text
    assert f"tran 2p {study._time(184 * study.PERIOD_S + 20e-12)} 0 5p" in text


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


def staircase_raw(path, amplitudes, steps, node="v(out)", cut=0.0, vref_node="v(vref)"):
    """A transient plot whose load carries each period's amplitude, on an uneven grid, and whose
    VREF steps by 10 mV a period from 0.4 V."""
    rng = np.random.default_rng(7)
    stop = steps[-1].stop + 20e-12 - cut
    time = np.unique(np.concatenate([[0.0, stop], rng.uniform(0.0, stop, 40 * 256)]))
    envelope = np.concatenate([periods for periods in amplitudes])
    index = np.minimum((time / PERIOD).astype(int), len(envelope) - 1)
    values = 1.2 + envelope[index] * np.cos(2 * np.pi * sizing.CARRIER_HZ * time + 0.3) \
        + 0.05 * np.cos(6 * np.pi * sizing.CARRIER_HZ * time)
    vref = 0.4 + 0.01 * index
    write_raw(path, [("Transient Analysis", {"time": time, node: values, "v(rf)": values, vref_node: vref})])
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
    # VREF over the last period of each code: periods 2, 4 and 6 of the raw file
    print(f"  VREF: {', '.join(f'{level.vref:.5f}' for level in levels)} V, against 0.42, 0.44 and 0.46 V")
    assert [level.vref for level in levels] == pytest.approx([0.42, 0.44, 0.46], abs=5e-4)


@pytest.mark.parametrize("change, message", [
    ("node", "no vector v\\(out\\)"),
    ("vref", "no vector v\\(vref\\)"),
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
    elif change == "vref":
        staircase_raw(raw, amplitudes, steps, vref_node="v(vpark)")
    elif change == "short":
        staircase_raw(raw, amplitudes, steps, cut=30e-12)
    elif change != "missing":
        staircase_raw(raw, amplitudes, steps)
        data = raw.read_bytes()
        if change == "nan":
            header, _, values = data.partition(b"Binary:\n")
            table = np.frombuffer(values, dtype="<f8").copy()
            table[4 * 25 + 1] = np.nan  # v(out) in row 25 of time, v(out), v(rf) and v(vref)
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
    assert "last two LSB   VREF V" in text and "not read" in text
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


# State shifter decks

SHIFTER_CORNERS = [("tt", "mos_tt", "cap_typ", "27", 2.4, 1.2), ("slow_hot", "mos_ss", "cap_wcs", "85", 2.28, 1.14),
                   ("fast_cold", "mos_ff", "cap_bcs", "-40", 2.4, 1.2)]


def shifter_decks():
    return [(attempt, corner_name, study.shifter_deck(attempt, corner_name))
            for attempt in study.shifter_attempts() for corner_name in study.SHIFTER_CORNERS]


def test_shifter_attempts():
    print("shifter: ten attempts, five buffered-latch sizings, every name once")
    names = [attempt.name for attempt in study.shifter_attempts()]
    assert names == ["kick_pullup", "latch_vref", "latch_strong", *(f"latch_buffers_{index}" for index in range(1, 6)),
                     "split_clamps", "latch_kick"]
    assert all(attempt.about and "\n" not in attempt.about for attempt in study.shifter_attempts())


@pytest.mark.parametrize("corner_name, models, cap, temp, vdd, vmid", SHIFTER_CORNERS)
def test_shifter_deck_corner(corner_name, models, cap, temp, vdd, vmid):
    print(f"shifter deck: title line and {corner_name} models, temperature and rails")
    for attempt in study.shifter_attempts():
        text = study.shifter_deck(attempt, corner_name)
        lines = text.splitlines()
        assert lines[0] == (f"* state shifter {attempt.name} at {corner_name}, "
                            "generated by python -m embgrid.study shifter")
        assert lines[1] == "*"
        assert any(line.startswith(".lib ") and line.endswith(f"cornerMOSlv.lib {models}") for line in lines)
        assert any(line.startswith(".lib ") and line.endswith(f"cornerCAP.lib {cap}") for line in lines)
        assert f".temp {temp}" in lines
        values = params(text)
        assert values["vdd"] == vdd and values["vmid"] == vmid
        assert ".param tdis=1n ten=3n tedge=20p" in lines


def test_shifter_deck_paths():
    print("shifter decks: no absolute path outside $PDK_ROOT, cells included only for sl_reference")
    kit = os.environ["PDK_ROOT"].rstrip("/") + "/"
    for attempt, corner_name, text in shifter_decks():
        for word in text.split():
            assert not word.startswith("/") or word.startswith(kit), (attempt.name, corner_name, word)
        includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
        assert includes == (["cells/pa_unit.spice"] if attempt.name == "latch_vref" else [])
        assert ("sl_reference" in text) == (attempt.name == "latch_vref")
        assert f"write build/study/shifter/{attempt.name}_{corner_name}/shifter.raw op1.all tran1.all" in text


def test_shifter_deck_control():
    print("shifter decks: one thread, operating point, 1 ps transient to 5 ns, one write")
    for attempt, _, text in shifter_decks():
        control = text.split(".control\n")[1].split(".endc")[0].splitlines()
        assert control[0].startswith("pre_osdi ") and control[0].endswith("psp103.osdi")
        assert control[1:2] == ["option num_threads=1"]
        words = [line.split()[0] for line in control]
        assert words[2:] == ["save", "op", "tran", "write"]
        assert "tran 1p 5n 0 1p" in control
        saved = control[2].split()[1:]
        for net in ("sh", "en_h", *attempt.latch, *(net for _, source, drain in attempt.cascodes
                                                    for net in (source, drain))):
            assert f"v({net.lower()})" in saved


def test_shifter_deck_fingers():
    print("shifter decks: fingers of at most 4 um, ng = ceil(w / 4), l = 0.13 um but the pull-up's 4 um")
    for attempt, _, text in shifter_decks():
        for line in text.splitlines():
            if "sg13_lv_" not in line:
                continue
            found = re.search(r"w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
            width, length, fingers = float(found.group(1)), float(found.group(2)), int(found.group(3))
            assert fingers == math.ceil(width / 4 - 1e-9) and width / fingers <= 4.0, line
            assert length == (4.0 if line.startswith("xpullup_") else 0.13), line


def test_shifter_deck_circuits():
    print("shifter decks: the kick caps, the VREF drivers and the first buffered-latch sizing")
    kick = study.shifter_deck(study.shifter_attempt("kick_pullup"), "tt").splitlines()
    assert "xkick en_h en_l cap_cmim w=10u l=10u" in kick and "xhold en_h VDRV cap_cmim w=4u l=4u" in kick
    assert "xshift_p shift_mid VMID en_h en_h sg13_lv_pmos w=8u l=0.13u ng=2" in kick
    vref = study.shifter_deck(study.shifter_attempt("latch_vref"), "tt").splitlines()
    assert "xref VPARK VMID VSSPA VREF sl_reference" in vref and ".param vpark=1.35" in vref
    assert "xen_l_n en_l en_l_in VREF VREF sg13_lv_nmos w=8u l=0.13u ng=2" in vref
    first = study.shifter_deck(study.shifter_attempt("latch_buffers_1"), "tt").splitlines()
    for line in ["xon_p on_mid VMID shift_on shift_on sg13_lv_pmos w=32u l=0.13u ng=8",
                 "xon_n on_mid VMID en_l en_l sg13_lv_nmos w=16u l=0.13u ng=4",
                 "xlatch_on_p shift_on shift_off VDRV VDRV sg13_lv_pmos w=2u l=0.13u ng=1",
                 "xsh_p sh shift_on VDRV VDRV sg13_lv_pmos w=32u l=0.13u ng=8",
                 "xen_h_n en_h sh VMID VMID sg13_lv_nmos w=8u l=0.13u ng=2",
                 "csh sh VMID 110f", "cen_h en_h VMID 70f"]:
        assert line in first, line
    latch_kick = study.shifter_deck(study.shifter_attempt("latch_kick"), "tt").splitlines()
    assert "ckick_on en_l shift_on 50f" in latch_kick and "ckick_off gate_off shift_off 50f" in latch_kick
    assert "capacitor on a latch node" in study.shifter_attempt("latch_kick").about


def test_committed_shifter_decks_are_current():
    print("benches/study/shifter_*.sp and shifter_results.txt against python -m embgrid.study shifter")
    for attempt, corner_name, text in shifter_decks():
        target = study.shifter_path(attempt, corner_name)
        assert target.is_file(), "write it with python -m embgrid.study shifter"
        assert target.read_text() == text, target.name
    committed = {path.name for path in study.STUDY.glob("shifter_*.sp")}
    assert committed == {study.shifter_path(attempt, name).name for attempt, name, _ in shifter_decks()}
    results = study.SHIFTER_RESULTS.read_text().splitlines()
    assert results[0] == "# State shifter attempts, generated by python -m embgrid.study shifter"
    assert not any("/" + "work" in line or "/tmp" in line for line in results)


# State shifter figures

def ramp(points):
    """A piecewise-linear waveform on a 1 ps grid from 0 to 5 ns through (time, volts) corners."""
    time = np.linspace(0.0, 5e-9, 5001)
    corners = np.array(points, dtype=float)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


LEVEL = 1.2 + 0.75 * 1.2


def test_delay_on_a_ramp():
    print("delay: 1.2 to 2.4 V from 1.1 to 1.3 ns crosses 2.1 V 250 ps after a 1 ns step")
    time, values = ramp([(0, 1.2), (1.1e-9, 1.2), (1.3e-9, 2.4)])
    assert study.step_delay(time, values, LEVEL, True, 1e-9, 3e-9) == pytest.approx(250e-12, abs=1e-16)


def test_delay_falling():
    print("delay: 2.4 to 1.2 V from 3 to 3.6 ns falls through 2.1 V 150 ps after a 3 ns step")
    time, values = ramp([(0, 2.4), (3e-9, 2.4), (3.6e-9, 1.2)])
    assert study.step_delay(time, values, LEVEL, False, 3e-9, 5e-9) == pytest.approx(150e-12, abs=1e-16)
    assert study.step_delay(time, values, LEVEL, True, 3e-9, 5e-9) is None


@pytest.mark.parametrize("top, crosses", [(LEVEL + 1e-4, True), (LEVEL - 1e-4, False)])
def test_delay_at_the_level(top, crosses):
    print(f"delay: a net that stops {'0.1 mV past' if crosses else '0.1 mV short of'} 2.1 V "
          f"{'crosses' if crosses else 'never crosses'}")
    time, values = ramp([(0, 1.2), (1.2e-9, 1.2), (1.4e-9, top)])
    found = study.step_delay(time, values, LEVEL, True, 1e-9, 3e-9)
    if crosses:
        expected = 200e-12 + 200e-12 * (LEVEL - 1.2) / (top - 1.2)
        assert found == pytest.approx(expected, abs=1e-16)
        assert 399.9e-12 < found < 400e-12
    else:
        assert found is None
        figures = study.ShifterFigures("kick_pullup", "tt", {"sh_rise": found}, (), ())
        assert study.shown_delay(figures, "sh_rise") == "never"


def test_delay_kick_is_not_resolving():
    print("delay: a kick through the level that falls back counts only when the net crosses again and holds")
    kicked = [(0, 1.2), (1.02e-9, 1.2), (1.04e-9, 1.85), (1.1e-9, 1.7)]
    time, values = ramp(kicked + [(1.4e-9, 1.7), (1.6e-9, 2.4)])
    assert study.step_delay(time, values, 1.8, True, 1e-9, 3e-9) == pytest.approx(1.6e-9 - 1e-9 - 0.2e-9 * 0.6 / 0.7,
                                                                                  abs=1e-16)
    time, values = ramp(kicked)
    assert study.step_delay(time, values, 1.8, True, 1e-9, 3e-9) is None


def test_delay_window():
    print("delay: a crossing after the next step, or a net already past its level, is never")
    time, values = ramp([(0, 1.2), (3.2e-9, 1.2), (3.4e-9, 2.4)])
    assert study.step_delay(time, values, LEVEL, True, 1e-9, 3e-9) is None
    assert study.step_delay(time, values, LEVEL, True, 3e-9, 5e-9) == pytest.approx(350e-12, abs=1e-16)
    time, values = ramp([(0, 2.4), (5e-9, 2.4)])
    assert study.step_delay(time, values, LEVEL, True, 1e-9, 3e-9) is None


@pytest.mark.parametrize("first, second", [(1.1, 1.3), (1.3, 1.1)])
def test_cascode_stress_in_both_orders(first, second):
    print(f"cascode stress: plateaus of {first} and {second} V give 1.3 V largest and 1.3 V rms")
    time, drain = ramp([(0, 0.0), (5e-9, 0.0)])
    _, source = ramp([(0, first), (2.4e-9, first), (2.42e-9, second), (5e-9, second)])
    peak, rms = study.cascode_stress(time, source, drain)
    assert peak == pytest.approx(1.3) and rms == pytest.approx(1.3)


def test_cascode_stress_spike():
    print("cascode stress: a 10 ps, 1.8 V triangle on 1.2 V gives 1.8 V largest and its one-period rms")
    time, source = ramp([(0, 1.2), (2e-9, 1.2), (2.005e-9, 1.8), (2.01e-9, 1.2), (5e-9, 1.2)])
    peak, rms = study.cascode_stress(time, source, np.zeros_like(time))
    # 1.2 V plus a triangle of 0.6 V and 10 ps base over one period
    period = 1 / 2.4e9
    square = 1.2 ** 2 * period + 2 * 1.2 * 0.5 * 0.6 * 10e-12 + 0.6 ** 2 * 10e-12 / 3
    assert peak == pytest.approx(1.8)
    assert rms == pytest.approx(math.sqrt(square / period), rel=1e-9)


def shifter_raw(path, drop=None, stop=5e-9, ascii=False, operating_point=True):
    """A latch_buffers_1 run at tt with hand-placed edges."""
    time, sh = ramp([(0, 1.2), (1.1e-9, 1.2), (1.3e-9, 2.4), (3.2e-9, 2.4), (3.4e-9, 1.2)])
    _, en_h = ramp([(0, 2.4), (1.0e-9, 2.4), (1.6e-9, 1.2), (3.4e-9, 1.2), (3.8e-9, 2.4)])
    _, shift_off = ramp([(0, 1.2), (1.2e-9, 1.2), (1.6e-9, 2.4), (3.1e-9, 2.4), (3.3e-9, 1.2)])
    _, shift_on = ramp([(0, 2.4), (1.0e-9, 2.4), (1.2e-9, 1.2)])
    vectors = {"time": time, "v(sh)": sh, "v(en_h)": en_h, "v(shift_off)": shift_off, "v(shift_on)": shift_on,
               "v(on_mid)": shift_on - 1.0, "v(off_mid)": shift_off - 1.3}
    keep = time <= stop
    vectors = {name: values[keep] for name, values in vectors.items() if name != drop}
    plots = [("Transient Analysis", vectors)]
    if operating_point:
        plots.insert(0, ("Operating Point", {"v(shift_off)": [1.2], "v(shift_on)": [2.4]}))
    return write_raw(path, plots, ascii=ascii)


@pytest.mark.parametrize("ascii", [False, True])
def test_shifter_figures_from_raw(tmp_path, ascii):
    print(f"shifter figures: hand-placed edges of a {'ASCII' if ascii else 'binary'} raw file at tt")
    raw = shifter_raw(tmp_path / "shifter.raw", ascii=ascii)
    figures = study.shifter_figures(raw, study.shifter_attempt("latch_buffers_1"), sizing.corner("tt"))
    shown = {name: study.shown_delay(figures, name) for name in study.DELAYS}
    print(f"  {shown}")
    assert shown == {"sh_rise": "250.0", "en_h_fall": "150.0", "latch_disable": "400.0",
                     "en_h_rise": "700.0", "sh_fall": "250.0", "latch_enable": "never"}
    assert [(label, round(peak, 9), round(rms, 9)) for label, peak, rms in figures.cascodes] == [
        ("on", 1.0, 1.0), ("off", 1.3, 1.3)]
    assert figures.operating_point == (("shift_off", 1.2), ("shift_on", 2.4))


def test_shifter_figures_without_latch(tmp_path):
    print("shifter figures: kick_pullup has no latch figures, en_h stops short of 2.1 V after the enable")
    time, en_h = ramp([(0, 2.4), (1.0e-9, 2.4), (1.6e-9, 1.6), (3.0e-9, 1.6), (3.1e-9, 2.0)])
    _, sh = ramp([(0, 1.2), (1.1e-9, 1.2), (1.3e-9, 2.4), (3.2e-9, 2.4), (3.4e-9, 1.2)])
    write_raw(tmp_path / "shifter.raw", [("Operating Point", {"v(en_h)": [2.3997]}),
                                         ("Transient Analysis", {"time": time, "v(sh)": sh, "v(en_h)": en_h,
                                                                 "v(shift_mid)": np.zeros_like(time)})])
    figures = study.shifter_figures(tmp_path / "shifter.raw", study.shifter_attempt("kick_pullup"),
                                    sizing.corner("tt"))
    assert [study.shown_delay(figures, name) for name in study.DELAYS] == [
        "250.0", "225.0", "-", "never", "250.0", "-"]
    assert figures.cascodes == (("shift", pytest.approx(2.4), pytest.approx(2.4)),)
    assert figures.operating_point == (("en_h", pytest.approx(2.3997)),)


@pytest.mark.parametrize("change, message", [
    ("missing", "does not exist"),
    ("truncated", "truncated"),
    ("garbled", "shifter.raw"),
    ("vector", "no vector v\\(shift_on\\)"),
    ("operating point", "0 Operating Point plots"),
    ("short", "before 5 ns"),
])
def test_shifter_figures_refuse(tmp_path, change, message):
    print(f"shifter figures: a raw file {change if change != 'vector' else 'without v(shift_on)'} is refused")
    raw = tmp_path / "shifter.raw"
    if change == "vector":
        shifter_raw(raw, drop="v(shift_on)")
    elif change == "operating point":
        shifter_raw(raw, operating_point=False)
    elif change == "short":
        shifter_raw(raw, stop=4.5e-9)
    elif change != "missing":
        shifter_raw(raw)
        data = raw.read_bytes()
        raw.write_bytes(data[:-100] if change == "truncated" else data.replace(b"No. Points", b"No. Pints"))
    with pytest.raises(study.StudyError, match=message):
        study.shifter_figures(raw, study.shifter_attempt("latch_buffers_1"), sizing.corner("tt"))


def test_shifter_lines():
    print("shifter results: the command on the first line, 0.1 ps and 0.1 mV, never and - in their places")
    results = [
        study.ShifterFigures("kick_pullup", "tt", {"sh_rise": 496.04e-12, "en_h_fall": 34.26e-12, "en_h_rise": None,
                                                   "sh_fall": 82.9e-12}, (("shift", 1.73434, 1.70426),),
                             (("en_h", 2.39972),)),
        study.ShifterFigures("latch_vref", "tt", dict.fromkeys(study.DELAYS), (("on", 1.2, 1.1), ("off", 1.0, 0.9)),
                             (("shift_off", 1.2), ("shift_on", 2.4), ("VREF", 0.32994))),
    ]
    lines = study.shifter_lines(results)
    print("\n".join(lines))
    assert lines[0] == "# State shifter attempts, generated by python -m embgrid.study shifter"
    rows = [line.split() for line in lines if line.split()[:1] in (["kick_pullup"], ["latch_vref"])]
    assert ["kick_pullup", "tt", "496.0", "34.3", "-", "never", "82.9", "-"] in rows
    assert ["latch_vref", "tt", "never", "never", "never", "never", "never", "never"] in rows
    assert ["kick_pullup", "tt", "shift", "1734.3", "1704.3"] in rows
    assert ["latch_vref", "tt", "shift_off", "1200.0", "shift_on", "2400.0", "VREF", "329.9"] in rows
    assert any(line.strip().startswith("tt") and "mos_tt, cap_typ, 27 C, VDRV 2.4 V, VMID 1.2 V" in line
               for line in lines)
    assert not any(line.strip().startswith("slow_hot") for line in lines)


# AM-AM at static codes

def test_static_runs_cover_every_corner_and_feed():
    print("static runs: both feeds on the fitted codes at three corners, code 64 with the feed only")
    runs = study.static_runs()
    assert len(runs) == 3 * (9 + 8)
    assert ("slow_hot", "feed", 64) in runs and ("slow_hot", "ideal", 64) not in runs
    assert study.FIT_CODES == (8, 16, 24, 32, 40, 48, 56, 63)


def test_static_deck_enables_at_dc():
    print("static deck: units 0 to 23 have EN at vddd from t = 0, the rest at 0, and the supplies are saved")
    text = study.static_deck("slow_hot", 24, "ideal")
    sources = [line for line in text.splitlines() if line.startswith("ven")]
    assert len(sources) == 64
    assert sources[0] == "ven0 en0 0 'vddd'" and sources[23] == "ven23 en23 0 'vddd'"
    assert sources[24] == "ven24 en24 0 0" and sources[63] == "ven63 en63 0 0"
    assert "mos_ss" in text and ".temp 85" in text
    assert "vpark VPARK 0 'vpark'" in text and "lvpark" not in text
    assert "save v(out) v(vref) i(vddpa) i(vdrv) i(vmid) i(vpark) i(vddd)" in text
    assert "tran 2p 10n 0 5p" in text
    fed = study.static_deck("tt", 64, "feed")
    assert "lvpark pk pkl 'lfeed'" in fed and fed.count("'vddd'\n") >= 64


@pytest.mark.parametrize("code, feed, periods, message", [
    (0, "feed", 24, "code"), (65, "feed", 24, "code"), (8, "none", 24, "feed"), (8, "feed", 1, "two whole periods"),
])
def test_static_deck_refuses(code, feed, periods, message):
    print(f"static deck: code {code}, feed {feed}, {periods} periods is refused")
    with pytest.raises(ValueError, match=message):
        study.static_deck("tt", code, feed, periods=periods)


def static_raw(path, amplitudes, phase_deg=30.0, currents=None, node="v(out)", cut=0.0):
    """A transient plot whose load carries each period's amplitude as cos(wt + phase) and whose
    supplies draw constant currents."""
    rng = np.random.default_rng(11)
    stop = len(amplitudes) * PERIOD - cut
    time = np.unique(np.concatenate([[0.0, stop], rng.uniform(0.0, stop, 30 * 256 * len(amplitudes))]))
    index = np.minimum((time / PERIOD).astype(int), len(amplitudes) - 1)
    values = np.asarray(amplitudes)[index] * np.cos(2 * np.pi * sizing.CARRIER_HZ * time + math.radians(phase_deg))
    vectors = {"time": time, node: values, "v(vref)": 0.31 + 0 * time}
    for name, amps in (currents or {}).items():
        vectors[f"i({name})"] = amps + 0 * time
    write_raw(path, [("Transient Analysis", vectors)])
    return path


SUPPLY_VOLTS = {"vddpa": 2.4, "vdrv": 2.4, "vmid": 1.2, "vpark": 1.35, "vddd": 1.2}
SUPPLY_AMPS = {"vddpa": -0.02, "vdrv": -0.004, "vmid": 0.001, "vpark": -0.0002, "vddd": -0.0001}


def test_static_level_from_raw(tmp_path):
    print("static level: every period's fundamental, the last period's phase, VREF and -V I of every supply")
    raw = static_raw(tmp_path / "static.raw", [0.5, 0.9, 1.0, 1.0], phase_deg=30.0, currents=SUPPLY_AMPS)
    level = study.read_static(raw, 40, 4, SUPPLY_VOLTS)
    print(f"  periods {level.periods}, phase {level.phase_deg:.3f} deg, powers {level.supply_watt}")
    assert level.code == 40 and level.last == pytest.approx(1.0, rel=2e-3)
    assert level.periods[0] == pytest.approx(0.5, rel=2e-3)
    assert level.phase_deg == pytest.approx(30.0, abs=0.2)
    assert level.vref == pytest.approx(0.31)
    powers = dict(level.supply_watt)
    assert powers["vddpa"] == pytest.approx(0.048) and powers["vmid"] == pytest.approx(-0.0012)
    assert [name for name, _ in level.supply_watt] == ["vddpa", "vdrv", "vmid", "vpark", "vddd"]


def test_static_phase_follows_the_sign(tmp_path):
    print("static level: a load that lags by 50 degrees reads -50 degrees")
    raw = static_raw(tmp_path / "static.raw", [1.0, 1.0], phase_deg=-50.0, currents=SUPPLY_AMPS)
    assert study.read_static(raw, 8, 2, SUPPLY_VOLTS).phase_deg == pytest.approx(-50.0, abs=0.2)


@pytest.mark.parametrize("change, message", [
    ("node", "no vector v\\(out\\)"), ("supply", "no vector i\\(vddd\\)"), ("short", "before"),
    ("missing", "does not exist"), ("truncated", "truncated"),
])
def test_static_level_refuses(tmp_path, change, message):
    print(f"static level: a raw file with {change} is refused")
    raw = tmp_path / "static.raw"
    currents = dict(SUPPLY_AMPS)
    if change == "supply":
        del currents["vddd"]
    if change != "missing":
        static_raw(raw, [1.0, 1.0, 1.0], currents=currents, node="v(top)" if change == "node" else "v(out)",
                   cut=30e-12 if change == "short" else 0.0)
    if change == "truncated":
        raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(study.StudyError, match=message):
        study.read_static(raw, 8, 3, SUPPLY_VOLTS)


def static_level(code, volts, powers=None, phase=0.0, previous=None):
    powers = powers or {"vddpa": 0.02, "vdrv": 0.004, "vmid": 0.0, "vpark": 0.0, "vddd": 0.0}
    return study.StaticLevel(code, (volts if previous is None else previous, volts), phase, 0.31,
                             tuple(powers.items()))


def test_efficiencies_against_hand_calculation():
    print("efficiency: 1 V peak into 50 ohm is 10 mW; 20 mW on VDDPA is 50 % drain, 25 mW in all 40 % total")
    level = static_level(64, 1.0, {"vddpa": 0.02, "vdrv": 0.004, "vmid": 0.0005, "vpark": 0.0003, "vddd": 0.0002})
    pout, drain, total = study.efficiencies(level, 50.0)
    assert pout == pytest.approx(0.01) and drain == pytest.approx(0.5) and total == pytest.approx(0.4)
    assert sizing.watt_to_dbm(pout) == pytest.approx(10.0)


@pytest.mark.parametrize("vddpa, others", [(0.0, 0.01), (-0.001, 0.01), (0.01, -0.02)])
def test_efficiencies_refuse_no_power(vddpa, others):
    print(f"efficiency: {vddpa} W on VDDPA and {others} W elsewhere give no efficiency")
    level = static_level(64, 1.0, {"vddpa": vddpa, "vdrv": others, "vmid": 0.0, "vpark": 0.0, "vddd": 0.0})
    with pytest.raises(study.StudyError, match="no efficiency"):
        study.efficiencies(level, 50.0)


@pytest.mark.parametrize("phases, swing", [
    ((10.0, 30.0, 20.0), 20.0), ((30.0, 10.0, 20.0), 20.0), ((179.0, -179.0, -170.0), 11.0), ((-170.0, 179.0), 11.0),
])
def test_phase_swing_in_both_orders(phases, swing):
    print(f"phase swing: {phases} in code order move {swing} degrees")
    levels = [static_level(8 * (index + 1), 1.0, phase=phase) for index, phase in enumerate(phases)]
    assert study.phase_swing(levels) == pytest.approx(swing)
    assert study.phase_swing(list(reversed(levels))) == pytest.approx(swing)


def static_runs_of(corner_name="tt", gain=0.035, offset=None, settle=None):
    offset, settle = offset or {}, settle or {}
    timing = study.Timing(10.0, 350.0, 340.0)
    runs = []
    for feed in study.FEEDS:
        for code in study.STATIC_CODES:
            if feed == "ideal" and code not in study.FIT_CODES:
                continue
            volts = gain * (code + (offset.get(code, 0.0) if feed == "feed" else 0.0))
            level = static_level(code, volts, phase=-float(code) / 4, previous=volts - gain * settle.get(code, 0.0))
            runs.append(study.StaticRun(corner_name, feed, 2700, level, timing))
    return runs


def test_static_lines():
    print("static results: codes, fit, settling, phase, code 64 power and the split against the limits")
    runs = static_runs_of(offset={32: 0.5, 64: -1.0})
    stair = study.StaircaseRun("tt", "feed", 0, ideal_levels(codes=(8, 16, 24, 32), gain=0.035,
                                                              offset={16: 0.2, 32: 0.5}), None)
    lines = study.static_lines(study.Unit(study.SCHEMATIC_UNIT), runs, "python -m embgrid.study static", [stair])
    text = "\n".join(lines)
    print(text)
    assert lines[0] == "# AM-AM of 64 units at static codes, generated by python -m embgrid.study static"
    assert "status: every code of every run settled" in text
    assert "34.00 s per ns" in text
    assert "load phase moves 13.75 degrees over codes 8 to 63" in text
    assert "staircase against static: largest difference" in text and "at code 16" in text
    pout = sizing.watt_to_dbm((0.035 * 63) ** 2 / 100.0)
    assert f"code 64: Pout {pout:.2f} dBm, drain efficiency" in text
    model = sizing.design_budget(64, "tt")
    assert f"sizing model (design_budget): Pout {model.pout_dbm:.2f} dBm" in text
    assert f"simulated against model: Pout {pout - model.pout_dbm:+.2f} dB, VDDPA {0.02 / model.drain_watt:.3f} times" in text
    assert "feed share (fitted deviation of n times the ratio of the two levels)" in text
    assert "ideal VPARK (parked path and the rest, not split further): 0.000 LSB, within their 0.6 LSB" in text


def test_static_lines_say_when_not_settled():
    print("static results: a code whose last two periods differ by 0.06 LSB is named as not settled")
    runs = static_runs_of(settle={48: 0.06})
    text = "\n".join(study.static_lines(study.Unit(study.SCHEMATIC_UNIT), runs, "static"))
    assert "status: not settled at tt with VPARK feed, tt with VPARK ideal" in text
    staircase = study.static_staircase(runs, "tt", "feed")
    with pytest.raises(study.StudyError, match="code 48"):
        study.check_settled(staircase)


def test_static_staircase_refuses_a_missing_code():
    print("static results: a corner without code 40 is refused")
    runs = [run for run in static_runs_of() if run.level.code != 40]
    with pytest.raises(study.StudyError, match="code 40"):
        study.static_staircase(runs, "tt", "feed")


@pytest.fixture
def fake_static_runs(monkeypatch):
    """Stands in for ngspice in static runs: writes a two-period raw file and lists each deck it was given."""
    calls = []

    def fake_simulate(deck, folder, simulated_ns, **_):
        calls.append(deck)
        static_raw(Path(folder) / study.STATIC_RAW, [1.0, 1.0], currents=SUPPLY_AMPS)
        return study.Timing(simulated_ns, 1.0, 1.0), ""

    monkeypatch.setattr(study, "simulate", fake_simulate)
    return calls


def test_static_run_reads_its_figures_only_for_the_same_deck(tmp_path, fake_static_runs):
    print("static run: figures of an earlier run are read for the same deck and refused for another")
    unit = study.Unit(study.SCHEMATIC_UNIT)
    calls = fake_static_runs
    first = study.static_run(unit, "tt", "feed", 8, "static", periods=2, folder=tmp_path)
    again = study.static_run(unit, "tt", "feed", 8, "static", periods=2, folder=tmp_path)
    assert len(calls) == 1 and again == first
    study.static_run(unit, "tt", "feed", 16, "static", periods=2, folder=tmp_path)
    assert len(calls) == 2


def test_static_run_runs_again_for_another_unit_netlist(tmp_path, fake_static_runs):
    print("static run: the same deck over a changed unit netlist is run again, not read from the figures")
    calls = fake_static_runs
    unit_file = tmp_path / "merged" / "pa_unit.spice"
    unit_file.parent.mkdir()
    unit_file.write_text(study.flat_unit())
    unit = study.Unit(unit_file)
    folder = tmp_path / "run"
    study.static_run(unit, "tt", "feed", 8, "static", periods=2, folder=folder)
    study.static_run(unit, "tt", "feed", 8, "static", periods=2, folder=folder)
    assert len(calls) == 1
    unit_file.write_text(unit_file.read_text().replace("w=16u", "w=17u", 1))
    study.static_run(unit, "tt", "feed", 8, "static", periods=2, folder=folder)
    assert len(calls) == 2


# Carrier duty attempts

def test_duty_attempts_end_with_the_landed_design():
    print("duty attempts: eight, in the order tried, the last one the sizing module's own")
    attempts = study.duty_attempts()
    assert [attempt.name for attempt in attempts] == ["before", "final_gates", "tapered_row", "matched_chains",
                                                      "parked_holds", "en_h_pullup", "nor_hold", "landed"]
    assert attempts[-1].parts() == (sizing.drivers(), sizing.row_drivers())
    assert attempts[-1].cells() == netlist.pa_unit()
    before = attempts[0].cells()
    assert "nandh_n8f2_64f16_p8f2_32f8_h8f2" in before and "XCphase_a high_a lo_b cap_cmim w=10u l=10u" in before


def test_duty_attempt_refuses_an_unknown_role():
    print("duty attempt: a role that the unit or the row does not have is refused")
    with pytest.raises(ValueError, match="no driver gq"):
        study.DutyAttempt("bad", "", drivers=(("gq", None),)).parts()
    with pytest.raises(ValueError, match="no buffer carrier_mid"):
        study.DutyAttempt("bad", "", row=(("carrier_mid", None),)).parts()


def test_duty_deck_takes_the_attempts_cells(tmp_path):
    print("duty deck: the attempt's pa_unit file and the row's other gates at its sizes")
    attempt = study.duty_attempts()[0]
    deck = study.duty_deck(attempt, "slow_hot", "switching", tmp_path).read_text()
    assert f".include {tmp_path / 'pa_unit.spice'}" in deck
    assert "cells/pa_unit.spice" not in deck
    assert "Xload_gp1 lo_h VDRV load_gp1 VDRV VMID nandh_n8f2_64f16_p8f2_32f8_h8f2" in deck
    assert "mos_ss" in deck
    assert (tmp_path / "pa_unit.spice").read_text().startswith("* pa_unit cells of the duty attempt before")


def duty_values(duty=50.0, overlap=-1.0, stress=1.2, dynamic=1.1):
    return {"out_duty_pct": duty, "gp_on_pct": 49.0, "gn_on_pct": 50.0, "gate_overlap_pct": overlap,
            "stress_vrms": stress, "stress_dynamic_vrms": dynamic}


@pytest.fixture
def park_window(monkeypatch):
    """The parked-ratio window of the unit bench at its committed figures, without its bisection in every call."""
    window = sizing.park_ratio_window()
    monkeypatch.setattr(sizing, "park_ratio_window", lambda **_: window)
    return window


def parked_values(corner_name):
    return {"stress_vrms": 1.2, "stress_dynamic_vrms": 1.1, "park_ratio": 1.0, "mp2_cn_op_v": 1.0,
            "sl_op_v": sizing.corner(corner_name).vpark - 1.0}


@pytest.mark.parametrize("values, missed", [
    (duty_values(), "none"), (duty_values(duty=47.99994), "switching out_duty_pct"),
    (duty_values(duty=52.00006), "switching out_duty_pct"), (duty_values(duty=47.99996), "none"),
    (duty_values(overlap=0.00006), "switching gate_overlap_pct"),
    (duty_values(stress=1.20005), "switching stress_vrms"), (duty_values(stress=1.20004), "none"),
    (duty_values(dynamic=1.15006), "switching stress_dynamic_vrms"),
])
def test_duty_lines_judge_as_printed(values, missed, park_window):
    print(f"duty results: {values} reads as misses '{missed}'")
    results = [study.DutyFigures(attempt.name, corner_name, case_name,
                                 values if case_name == "switching" else parked_values(corner_name))
               for attempt in study.duty_attempts() for corner_name in study.DUTY_CORNERS
               for case_name in study.DUTY_CASES]
    lines = study.duty_lines(results)
    rows = [line for line in lines if line.startswith("  tt ")]
    assert len(rows) == 8
    assert all(line.endswith(f"  {missed}") for line in rows), rows[0]


def test_duty_lines_name_the_sizes(park_window):
    print("duty results: each attempt's sizes and what it changes from the landed design")
    results = [study.DutyFigures(attempt.name, corner_name, case_name,
                                 duty_values() if case_name == "switching" else parked_values(corner_name))
               for attempt in study.duty_attempts() for corner_name in study.DUTY_CORNERS
               for case_name in study.DUTY_CASES]
    text = "\n".join(study.duty_lines(results))
    print(text)
    assert "attempt before: the unit before the duty mend" in text
    assert "gp n8f2+64f16/p8f2+32f8" in text and "coupling 10 um" in text
    assert "gate_off n8f2/p16f4" in text
    assert "changed from the landed design: gp, gn, park, en_h, gate_off, low_first" in text


def test_duty_lines_refuse_a_missing_run():
    print("duty results: an attempt without its parked run is refused")
    results = [study.DutyFigures(attempt.name, corner_name, "switching", duty_values())
               for attempt in study.duty_attempts() for corner_name in study.DUTY_CORNERS]
    with pytest.raises(KeyError):
        study.duty_lines(results)


# Rail currents

def test_rail_currents_from_raw(tmp_path):
    print("rail currents: 20 mA drawn with 30 mA at the carrier and 10 mA at twice it, against the raw file")
    rng = np.random.default_rng(5)
    stop = 3 * PERIOD
    time = np.unique(np.concatenate([[0.0, stop], rng.uniform(0.0, stop, 6000)]))
    omega = 2 * np.pi * sizing.CARRIER_HZ
    drawn = 0.02 + 0.03 * np.cos(omega * time + 0.4) + 0.01 * np.sin(2 * omega * time)
    write_raw(tmp_path / "static.raw", [("Transient Analysis", {
        "time": time, "v(out)": 0 * time, "v(vref)": 0 * time, "i(vmid)": -drawn, "i(vdrv)": -0.5 * drawn})])
    vmid, vdrv = study.rail_currents(tmp_path / "static.raw", "tt", periods=3)
    assert vmid.rail == "vmid" and vmid.mean == pytest.approx(0.02, rel=1e-3)
    assert vmid.harmonics[:3] == pytest.approx([0.03, 0.01, 0.0], abs=2e-5)
    assert vdrv.harmonics[1] == pytest.approx(0.005, abs=2e-5)
    lines = study.rail_lines(study.Unit(study.SCHEMATIC_UNIT), [vmid, vdrv], "python -m embgrid.study rails")
    print("\n".join(lines))
    assert lines[-2].split()[:5] == ["tt", "vmid", "20.00", "30.00", "10.00"]


def test_rail_currents_refuse_a_missing_rail(tmp_path):
    print("rail currents: a raw file without i(vdrv) is refused")
    time = np.linspace(0.0, 3 * PERIOD, 300)
    write_raw(tmp_path / "static.raw", [("Transient Analysis", {
        "time": time, "v(out)": 0 * time, "v(vref)": 0 * time, "i(vmid)": 0 * time})])
    with pytest.raises(study.StudyError, match="no vector i\\(vdrv\\)"):
        study.rail_currents(tmp_path / "static.raw", "tt", periods=3)
