# Array study tests
import re

import pytest

from embgrid import sizing, study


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
