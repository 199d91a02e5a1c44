# Tests of the KLayout views
from pathlib import Path

import pytest

from embgrid import views

CASES = Path(__file__).parent / "cases" / "views"
FAKE_DECK = CASES / "fake_run_lvs.py"


def draw_vtest(path):
    """Draws the vtest cell: a two-finger NMOS, a tie and a MIM unit, with pin labels."""
    import klayout.db as db
    from embgrid.tech import load_pcells

    load_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vtest")
    for name, params, x, y in (("nmos", {"w": "2u", "l": "0.13u", "ng": 2}, 0, 0),
                               ("cmim", {"w": "6.8u", "l": "6.8u"}, 10000, 0),
                               ("ptap1", {}, 0, -3000)):
        cell = layout.create_cell(name, "SG13_dev", params)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    # join the gates and the sources
    def box(layer, *corners):
        top.shapes(layout.layer(layer, 0)).insert(db.Box(*corners))

    box(5, 340, 1180, 980, 1480)
    box(6, 580, 1250, 740, 1410)
    box(8, 540, 1210, 780, 1450)
    box(8, 70, -400, 230, 0)
    box(8, 1090, -400, 1250, 0)
    box(8, 70, -400, 1250, -240)

    # label the pins
    for layer, text, x, y in ((8, "d", 660, 500), (8, "g", 660, 1330), (8, "s", 660, -320),
                              (8, "b", 390, -2610), (126, "ctop", 13400, 3400), (67, "cbot", 9600, 3400)):
        top.shapes(layout.layer(layer, 25)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def vtest_gds(tmp_path_factory):
    print("drawing the vtest cell from the kit's PCells")
    return draw_vtest(tmp_path_factory.mktemp("vtest") / "vtest.gds")


# schematic copy for the deck

def test_deck_schematic_prefixes_devices(tmp_path):
    target = views.deck_schematic(CASES / "vtest.spice", tmp_path / "vtest.deck.spice")
    assert target.read_text() == (CASES / "vtest.deck.spice").read_text()


@pytest.mark.parametrize("case, words", [
    ("garbled_nets", "needs 4 nets"),
    ("garbled_width", "not a number"),
    ("garbled_fingers", "not a whole count"),
    ("garbled_ends", "no .ends"),
    ("garbled_model", "nosuchcell"),
    ("garbled_parameter", "broken parameter"),
])
def test_deck_schematic_refuses_garbled_lines(tmp_path, case, words):
    with pytest.raises(ValueError, match=words):
        views.deck_schematic(CASES / f"{case}.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_deck_schematic_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        views.deck_schematic(tmp_path / "none.spice", tmp_path / "out.spice")


def test_spice_numbers():
    assert views.spice_number("6.8u") == pytest.approx(6.8e-6, rel=1e-9, abs=0)
    assert views.spice_number("1Meg") == pytest.approx(1e6)
    assert views.spice_number("70.9fF") == pytest.approx(70.9e-15, rel=1e-9, abs=0)
    assert views.spice_number("1e-14") == pytest.approx(1e-14, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        views.spice_number("wide")


# layout copies

def layout_texts(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    found = []
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            info = layout.get_info(layer)
            for shape in cell.shapes(layer).each(db.Shapes.STexts):
                found.append((cell.name, info.layer, info.datatype, shape.text_string))
    return layout, sorted(found)


def test_deck_layout_removes_tie_labels(tmp_path, vtest_gds):
    _, before = layout_texts(vtest_gds)
    assert ("ptap1", 63, 0, "sub!") in before
    assert views.deck_layout(vtest_gds, tmp_path / "copy.gds") == 1
    layout, after = layout_texts(tmp_path / "copy.gds")
    assert after == [item for item in before if item != ("ptap1", 63, 0, "sub!")]
    assert layout.cells() > 1


def test_deck_layout_flattens_and_keeps_top_labels(tmp_path, vtest_gds):
    views.deck_layout(vtest_gds, tmp_path / "flat.gds", top="vtest")
    layout, texts = layout_texts(tmp_path / "flat.gds")
    assert layout.cells() == 1
    assert sorted(text for _, _, datatype, text in texts if datatype == 25) == ["b", "cbot", "ctop", "d", "g", "s"]
    assert not [text for _, layer, datatype, text in texts if (layer, datatype) == (63, 0) and text == "sub!"]
    with pytest.raises(views.ViewError, match="no cell nosuch"):
        views.deck_layout(vtest_gds, tmp_path / "none.gds", top="nosuch")


# netlist summary

def test_summary_expands_instances():
    summary = views.netlist_summary(CASES / "summary.spice")
    assert summary.devices == 5
    assert summary.capacitors == 5
    assert summary.capacitance_ff == pytest.approx(13.5)
    assert summary.resistors == 2
    assert summary.models == {"sg13_lv_nmos": 2, "sg13_lv_pmos": 2, "cap_cmim": 1}


def test_summary_of_named_circuit():
    summary = views.netlist_summary(CASES / "summary.spice", top="leaf")
    assert (summary.devices, summary.capacitors) == (2, 2)
    assert summary.capacitance_ff == pytest.approx(1.75)


def test_summary_refuses_garbled_netlist(tmp_path):
    with pytest.raises(ValueError, match="C1 has no value"):
        views.netlist_summary(CASES / "summary_garbled.spice")
    with pytest.raises(ValueError, match="no .ends"):
        views.netlist_summary(CASES / "garbled_ends.spice")
    with pytest.raises(ValueError, match="no subcircuit nosuch"):
        views.netlist_summary(CASES / "summary.spice", top="nosuch")
    with pytest.raises(FileNotFoundError):
        views.netlist_summary(tmp_path / "none.spice")


# deck verdicts

@pytest.mark.parametrize("text, verdict", [
    ("INFO : Congratulations! Netlists match.\n", "match"),
    ("ERROR : Netlists don't match\n", "mismatch"),
    ("INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n", None),
    ("ERROR : Netlists don't match\nINFO : Congratulations! Netlists match.\n", None),
    ("LVS Total Run time 2.2 seconds\n", None),
])
def test_log_verdict(tmp_path, text, verdict):
    log = tmp_path / "cell.log"
    log.write_text(text)
    assert views.log_verdict(log) == verdict


def test_missing_gds_fails(tmp_path):
    result = views.run_lvs(tmp_path / "none.gds", "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run")
    assert not result.passed
    assert "not found" in result.reason


def test_missing_schematic_fails(tmp_path, vtest_gds):
    result = views.run_lvs(vtest_gds, "vtest", tmp_path / "none.spice", run_dir=tmp_path / "run")
    assert not result.passed
    assert "not found" in result.reason


def test_garbled_schematic_fails(tmp_path, vtest_gds):
    result = views.run_lvs(vtest_gds, "vtest", CASES / "garbled_nets.spice", run_dir=tmp_path / "run")
    assert not result.passed
    assert "not converted" in result.reason


@pytest.mark.parametrize("mode, words", [
    ("silent", "not written"),
    ("crash", "exited with 3"),
    ("none", "no verdict line"),
    ("both", "no verdict line"),
    ("mismatch", "not readable"),
    ("match", "not readable"),
])
def test_deck_outcomes_that_fail(tmp_path, vtest_gds, monkeypatch, mode, words):
    monkeypatch.setenv("FAKE_LVS", mode)
    result = views.run_lvs(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run", deck=FAKE_DECK)
    assert not result.passed
    assert words in result.reason


def test_deck_time_out_fails(tmp_path, vtest_gds, monkeypatch):
    monkeypatch.setenv("FAKE_LVS", "hang")
    print("running a stand-in deck that hangs, against a 2 s time-out")
    result = views.run_lvs(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run",
                           deck=FAKE_DECK, timeout=2)
    assert not result.passed
    assert "timed out" in result.reason


def test_stale_report_is_not_read(tmp_path, vtest_gds, monkeypatch):
    stale = tmp_path / "run" / "lvs"
    stale.mkdir(parents=True)
    (stale / "vtest.log").write_text("INFO : Congratulations! Netlists match.\n")
    monkeypatch.setenv("FAKE_LVS", "silent")
    result = views.run_lvs(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run", deck=FAKE_DECK)
    assert not result.passed


def test_missing_klayout_fails(tmp_path, vtest_gds, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    result = views.run_lvs(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run")
    assert not result.passed
    assert "klayout is not on PATH" in result.reason


def test_command_exits_non_zero_on_failure(tmp_path, capsys):
    code = views.main(["vtest", "--gds", str(tmp_path / "none.gds"), "--schematic", str(CASES / "vtest.spice")])
    assert code == 1
    assert "LVS FAIL" in capsys.readouterr().out
    assert views.main(["--summary", str(CASES / "summary_garbled.spice")]) == 1
    assert views.main(["--summary", str(CASES / "summary.spice")]) == 0


def test_wrong_kit_fails(tmp_path, vtest_gds):
    with pytest.raises(ValueError, match="nokit"):
        views.run_lvs(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run", kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        views.run_pex(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run", kit="nokit")


def test_pex_without_its_venv_fails(tmp_path, vtest_gds):
    with pytest.raises(views.ViewError, match="pex-venv.sh"):
        views.run_pex(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run", venv=tmp_path)


# the kit deck itself, about 6 s a run

def test_kit_deck_matches(tmp_path, vtest_gds):
    print("running the kit LVS deck on vtest against its schematic")
    result = views.run_lvs(vtest_gds, "vtest", CASES / "vtest.spice", run_dir=tmp_path / "run")
    assert result.passed, result.reason
    summary = views.netlist_summary(result.netlist, "vtest")
    assert summary.models == {"sg13_lv_nmos": 1, "cap_cmim": 1}


def test_kit_deck_finds_wrong_width(tmp_path, vtest_gds):
    print("running the kit LVS deck on vtest against the wrong width")
    result = views.run_lvs(vtest_gds, "vtest", CASES / "vtest_wrong.spice", run_dir=tmp_path / "run")
    assert not result.passed
    assert result.reason == "netlists do not match"
    assert result.mismatches
