# Tests of the unit bench check
import functools
import shutil
from pathlib import Path

import pytest

from embgrid import benches, sizing
from embgrid.measure import unit

CASES = Path(__file__).parent / "cases" / "unit_check"
CORNERS = [entry.name for entry in sizing.corners()]
RUN_COUNT = len(CORNERS) * len(benches.cases())
LOW, HIGH = sizing.park_ratio_window()
DELAY_PS = sizing.SEQUENCE_DELAY_S * 1e12
HOLD_PS = sizing.PARK_HOLD_S * 1e12
TOLERANCE = unit.POWERUP_TOLERANCE_V
GAP = unit.MP2_PARKED_GATE_DRAIN_V


@pytest.fixture(autouse=True)
def cached_window(monkeypatch):
    # Every parked run asks for the park ratio window, and each bisection takes
    # about half a second. Cache it so that a full check stays short.
    monkeypatch.setattr(sizing, "park_ratio_window", functools.cache(sizing.park_ratio_window))


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    for corner in CORNERS:
        for run in benches.cases():
            build_run(folder, corner, run.name)
    return folder


def build_run(folder, corner, case):
    """Passing figures of one run, copied from the case file of its source."""
    run_dir = folder / f"{corner}-{case}"
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{benches.case(case).source}.txt", run_dir / "figures.txt")
    return run_dir / "figures.txt"


def set_figure(folder, run, name, value):
    """Replaces the line of figure `name` in run `run` (CORNER-CASE), or drops it when value is None."""
    path = folder / run / "figures.txt"
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(f"{name} = ")]
    assert len(found) == 1, f"{path} has no single line for {name}"
    if value is None:
        del lines[found[0]]
    else:
        lines[found[0]] = f"{name} = {value}"
    path.write_text("\n".join(lines) + "\n")


def write_pending(folder, *rows):
    path = folder / "pending"
    path.write_text((CASES / "pending").read_text() + "".join(f"{row}\n" for row in rows))
    return path


def pending_check(runs, *rows, prefix=unit.BENCH_KEY):
    """Problems and misses against a pending file that holds the given bench rows."""
    return unit.check(runs, write_pending(runs.parent, *rows), runs.parent / "results.txt", write=True,
                      prefix=prefix)


# Limits

LIMITS = [
    pytest.param("switching", "out_duty_pct", lambda entry: 52.0001, True, id="duty-high"),
    pytest.param("switching", "out_duty_pct", lambda entry: 51.9999, False, id="duty-under-high"),
    pytest.param("switching", "out_duty_pct", lambda entry: 47.9999, True, id="duty-low"),
    pytest.param("switching", "out_duty_pct", lambda entry: 48.0001, False, id="duty-over-low"),
    pytest.param("switching", "gate_overlap_pct", lambda entry: 0.0001, True, id="gates-overlap"),
    pytest.param("switching", "gate_overlap_pct", lambda entry: -0.0001, False, id="gates-apart"),
    pytest.param("switching", "stress_vrms", lambda entry: 1.20006, True, id="stress-above"),
    pytest.param("switching", "stress_vrms", lambda entry: 1.19994, False, id="stress-below"),
    pytest.param("switching", "stress_vrms", lambda entry: 1.2, False, id="stress-on-limit"),
    pytest.param("switching", "stress_vrms", lambda entry: 1.20004, False, id="stress-printed-on-limit"),
    pytest.param("parked32", "stress_vrms", lambda entry: 1.20005, True, id="stress-printed-above"),
    pytest.param("window_early", "stress_dynamic_vrms", lambda entry: 1.15006, True, id="dynamic-above"),
    pytest.param("window_early", "stress_dynamic_vrms", lambda entry: 1.14994, False, id="dynamic-below"),
    pytest.param("window_early", "stress_dynamic_vrms", lambda entry: 1.15004, False, id="dynamic-printed-on-limit"),
    pytest.param("parked8", "park_ratio", lambda entry: LOW - 1e-4, True, id="park-ratio-under-low"),
    pytest.param("parked8", "park_ratio", lambda entry: LOW + 1e-4, False, id="park-ratio-over-low"),
    pytest.param("parked63", "park_ratio", lambda entry: HIGH + 1e-4, True, id="park-ratio-over-high"),
    pytest.param("parked63", "park_ratio", lambda entry: HIGH - 1e-4, False, id="park-ratio-under-high"),
    pytest.param("parked32", "sl_op_v", lambda entry: entry.vpark - (GAP + 1e-4), True, id="sl-op-wide"),
    pytest.param("parked32", "sl_op_v", lambda entry: entry.vpark - (GAP - 1e-4), False, id="sl-op-narrow"),
    pytest.param("parked32", "sl_op_v", lambda entry: round(entry.vpark - GAP, 4), False, id="sl-op-on-limit"),
    pytest.param("parked8", "mp2_cn_op_v", lambda entry: 1.1001, True, id="mp2-cn-above"),
    pytest.param("parked8", "mp2_cn_op_v", lambda entry: 1.0999, False, id="mp2-cn-below"),
    pytest.param("window_late", "sequence_disable_ps", lambda entry: DELAY_PS + 0.01, True, id="disable-slow"),
    pytest.param("window_late", "sequence_disable_ps", lambda entry: DELAY_PS - 0.01, False, id="disable-fast"),
    pytest.param("window_late", "sequence_disable_ps", lambda entry: DELAY_PS, False, id="disable-on-limit"),
    pytest.param("window_early", "hold_ps", lambda entry: HOLD_PS + 0.01, True, id="hold-long"),
    pytest.param("window_early", "hold_ps", lambda entry: HOLD_PS, False, id="hold-on-limit"),
    pytest.param("window_late", "hold_ps", lambda entry: -0.01, True, id="hold-before-gating"),
    pytest.param("window_late", "hold_ps", lambda entry: 0.0, False, id="hold-at-gating"),
    pytest.param("window_early", "release_ps", lambda entry: -0.01, True, id="release-early"),
    pytest.param("window_early", "en_h_rise_ps", lambda entry: round(1e12 / 2.4e9, 4) + 0.0001, True,
                 id="en-h-rise-past-a-period"),
    pytest.param("window_late", "en_h_rise_ps", lambda entry: round(1e12 / 2.4e9, 4), False,
                 id="en-h-rise-in-a-period"),
    pytest.param("window_late", "release_ps", lambda entry: 0.0, False, id="release-at-settle"),
    pytest.param("window_early", "en_h_on_v", lambda entry: entry.vdd - TOLERANCE - 1e-4, True, id="en-h-low"),
    pytest.param("window_early", "en_h_on_v", lambda entry: entry.vdd - TOLERANCE + 1e-4, False, id="en-h-inside"),
    pytest.param("window_late", "en_h_on_v", lambda entry: round(entry.vdd - TOLERANCE, 4), False,
                 id="en-h-on-limit"),
    pytest.param("powerup_vddd_late", "sh_end_v", lambda entry: entry.vdd - TOLERANCE - 1e-4, True,
                 id="sh-end-low"),
    pytest.param("powerup_vddd_late", "sh_end_v", lambda entry: entry.vdd - TOLERANCE + 1e-4, False,
                 id="sh-end-inside"),
    pytest.param("powerup_vddd_late", "sh_end_v", lambda entry: round(entry.vdd - TOLERANCE, 4), False,
                 id="sh-end-on-limit"),
    pytest.param("powerup_no_vddd", "out_end_v", lambda entry: entry.vpark + TOLERANCE + 1e-4, True,
                 id="out-end-high"),
    pytest.param("powerup_no_vddd", "out_end_v", lambda entry: entry.vpark + TOLERANCE - 1e-4, False,
                 id="out-end-under-high"),
    pytest.param("powerup_no_vddd", "out_end_v", lambda entry: entry.vpark - TOLERANCE - 1e-4, True,
                 id="out-end-low"),
    pytest.param("powerup_no_vddd", "out_end_v", lambda entry: entry.vpark - TOLERANCE + 1e-4, False,
                 id="out-end-over-low"),
]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case, figure, value, missed", LIMITS)
def test_limit_edge(tmp_path, corner, case, figure, value, missed):
    number = value(sizing.corner(corner))
    print(f"{corner}-{case}: {figure} = {number!r} {'misses' if missed else 'meets'} its limit")
    path = build_run(tmp_path, corner, case)
    set_figure(tmp_path, f"{corner}-{case}", figure, number)
    found = unit.misses(corner, case, unit.read_figures(path))
    assert found == ({figure: f"{number:.4f}"} if missed else {})


def test_out_end_on_tolerance_edges(tmp_path):
    print("out_end_v exactly 0.05 V above or below VPARK meets its limit at every corner")
    failing = []
    for corner in CORNERS:
        entry = sizing.corner(corner)
        for number in (round(entry.vpark - TOLERANCE, 4), round(entry.vpark + TOLERANCE, 4)):
            path = build_run(tmp_path, corner, "powerup_no_vddd")
            set_figure(tmp_path, f"{corner}-powerup_no_vddd", "out_end_v", number)
            if unit.misses(corner, "powerup_no_vddd", unit.read_figures(path)):
                failing.append(f"{corner} {number}")
    assert not failing, f"counted as misses: {', '.join(failing)}"


# Pending rows

def test_passing_runs_need_no_row(runs):
    print(f"{RUN_COUNT} passing runs give no miss and no problem")
    problems, missed = pending_check(runs)
    assert (problems, missed) == ([], {})


def test_miss_without_row(runs):
    print("a miss without a pending row is a problem")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2098)
    problems, missed = pending_check(runs)
    assert missed == {"pa_unit:bench:tt:stress_vrms": ["switching=1.2098"]}
    assert len(problems) == 1
    assert "pa_unit:bench:tt:stress_vrms" in problems[0] and "no pending row" in problems[0]


def test_listed_miss_passes(runs):
    print("a miss whose row gives the case and its value passes")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2098)
    problems, _ = pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=1.2098; en_h carries coupled ripple")
    assert problems == []


def test_row_lacks_case(runs):
    print("a row that gives one of two missing cases is a problem naming the other")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2098)
    set_figure(runs, "tt-parked8", "stress_vrms", 1.2068)
    problems, _ = pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=1.2098; ripple")
    assert len(problems) == 1
    assert "parked8=1.2068" in problems[0] and "switching" not in problems[0]


def test_row_gives_other_value(runs):
    print("a row that gives the missing case with another value is a problem")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2098)
    problems, _ = pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=1.2097; ripple")
    assert len(problems) == 1 and "switching=1.2098" in problems[0]


def test_row_for_met_figure(runs):
    print("a row for a figure that meets its limit is a problem")
    problems, _ = pending_check(runs, "pa_unit:bench:slow_hot:mp2_cn_op_v parked8=1.1200; gate overdrive")
    assert len(problems) == 1
    assert "pa_unit:bench:slow_hot:mp2_cn_op_v" in problems[0] and "met now" in problems[0]


def test_row_of_other_corner(runs):
    print("a row keyed to tt does not cover the same miss at fast_cold")
    set_figure(runs, "fast_cold-switching", "stress_vrms", 1.2098)
    problems, missed = pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=1.2098")
    assert list(missed) == ["pa_unit:bench:fast_cold:stress_vrms"]
    assert len(problems) == 2
    assert any("fast_cold" in problem and "no pending row" in problem for problem in problems)
    assert any("pa_unit:bench:tt:stress_vrms" in problem and "met now" in problem for problem in problems)


@pytest.mark.parametrize("text", ["switching=1.2098, window_late=1.2144; ripple",
                                  "window_late=1.2144 switching=1.2098; ripple"])
def test_two_cases_in_either_order(runs, text):
    print(f"unequal misses in two cases are both required and pass when listed as: {text}")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2098)
    set_figure(runs, "tt-window_late", "stress_vrms", 1.2144)
    problems, missed = pending_check(runs, f"pa_unit:bench:tt:stress_vrms {text}")
    assert missed == {"pa_unit:bench:tt:stress_vrms": ["switching=1.2098", "window_late=1.2144"]}
    assert problems == []


# Results file

def test_write_results(runs, tmp_path):
    print("write=True writes one results line per run, and a second check finds it equal")
    results = tmp_path / "results.txt"
    pending = write_pending(tmp_path)
    assert unit.check(runs, pending, results, write=True)[0] == []
    lines = results.read_text().splitlines()
    assert lines[1] == "run " + " ".join(unit.RESULT_FIGURES)
    assert len(lines) == 2 + RUN_COUNT + 3
    assert lines[2 + RUN_COUNT:] == ["", "# static nodes: DC offset from the rail and rms ripple, mV",
                                     "run node offset_mv ripple_mv"]
    assert ("tt-switching 1.1500 1.1200 none none none none none none none none none 41.9977 43.4690 none none "
            "50.6000 48.2000 47.4000 -4.4000") in lines
    assert unit.check(runs, pending, results)[0] == []


def test_changed_figure_after_write(runs, tmp_path):
    print("a figure changed after the results were written makes the results differ")
    results = tmp_path / "results.txt"
    pending = write_pending(tmp_path)
    unit.check(runs, pending, results, write=True)
    set_figure(runs, "slow_hot-switching", "out_rise_ps", 45.0)
    problems, _ = unit.check(runs, pending, results)
    assert len(problems) == 1 and "differs" in problems[0]


def test_missing_results_file(runs, tmp_path):
    print("a missing results file is a problem")
    problems, _ = unit.check(runs, write_pending(tmp_path), tmp_path / "results.txt")
    assert len(problems) == 1 and "differs" in problems[0]


# Missing and garbled input

def test_missing_figures_file(runs):
    print("a run without figures.txt is refused")
    (runs / "slow_hot-window_late" / "figures.txt").unlink()
    with pytest.raises(ValueError, match="does not exist"):
        pending_check(runs)


def test_garbled_value(runs):
    print("stress_vrms = abc is refused")
    set_figure(runs, "tt-parked32", "stress_vrms", "abc")
    with pytest.raises(ValueError, match="cannot read"):
        pending_check(runs)


def test_no_stress_figure(runs):
    print("figures.txt without stress_vrms is refused")
    set_figure(runs, "fast_cold-powerup_no_vddd", "stress_vrms", None)
    with pytest.raises(ValueError, match="no stress_vrms"):
        pending_check(runs)


@pytest.mark.parametrize("value", [None, "none"], ids=["dropped", "none"])
def test_parked_without_park_ratio(runs, value):
    print(f"a parked run whose park_ratio is {'dropped' if value is None else 'none'} is refused")
    set_figure(runs, "fast_cold-parked63", "park_ratio", value)
    with pytest.raises(ValueError, match="no figure park_ratio"):
        pending_check(runs)


def test_missing_pending_file(runs, tmp_path):
    print("a missing pending file is refused")
    with pytest.raises(OSError):
        unit.check(runs, tmp_path / "pending", tmp_path / "results.txt", write=True)


def test_negative_infinite_figure(runs):
    print("stress_vrms = -inf is refused")
    set_figure(runs, "tt-switching", "stress_vrms", "-inf")
    with pytest.raises(ValueError):
        pending_check(runs)


def test_nan_figure(runs):
    print("stress_vrms = nan is refused even when a row gives switching=nan")
    set_figure(runs, "tt-switching", "stress_vrms", "nan")
    with pytest.raises(ValueError):
        pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=nan")


def test_row_still_giving_a_met_case(runs):
    print("a row that still gives a case which meets its limit is a problem")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2098)
    problems, _ = pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=1.2098 parked8=1.2068; ripple")
    assert len(problems) == 1 and "still gives parked8=1.2068" in problems[0]


def test_row_listed_twice(runs):
    print("a key listed twice in the pending file is refused")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2098)
    with pytest.raises(ValueError, match="twice"):
        pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=1.2098",
                      "pa_unit:bench:tt:stress_vrms switching=1.2098")


def test_figure_given_twice(runs):
    print("a figures file that gives stress_vrms twice is refused")
    path = runs / "tt-switching" / "figures.txt"
    path.write_text(path.read_text() + "stress_vrms = 1.1000\n")
    with pytest.raises(ValueError, match="twice"):
        pending_check(runs)


def test_other_prefix_needs_its_own_rows(runs):
    print("the runs of the extracted unit are held to rows of their own prefix")
    set_figure(runs, "tt-switching", "stress_vrms", 1.2073)
    problems, missed = pending_check(runs, "pa_unit:bench:tt:stress_vrms switching=1.2073; schematic row",
                                     prefix="pa_unit:merged")
    assert missed == {"pa_unit:merged:tt:stress_vrms": ["switching=1.2073"]}
    assert len(problems) == 1 and "no pending row" in problems[0]

    problems, _ = pending_check(runs, "pa_unit:merged:tt:stress_vrms switching=1.2073; extraction row",
                                prefix="pa_unit:merged")
    assert problems == []
    assert "--key pa_unit:merged" in (runs.parent / "results.txt").read_text().splitlines()[0]
