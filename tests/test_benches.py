# Unit bench deck writer
import math

import pytest

from embgrid import benches, sizing


def test_load_is_the_network_times_the_unit_count():
    print("unit load: every impedance of the matching network times 64")
    network = sizing.design_network()
    values = benches.load_values()
    omega = 2 * math.pi * 2.4e9
    assert values["l1"] == pytest.approx(64 * network.l1, rel=1e-12, abs=0)
    assert values["c2"] == pytest.approx(network.c2 / 64, rel=1e-12, abs=0)
    assert values["r1"] == pytest.approx(64 * omega * network.l1 / 10, rel=1e-12, abs=0)
    assert values["r3"] == pytest.approx(64 * omega * 1e-9 / 10, rel=1e-12, abs=0)
    assert values["rload"] == 3200.0


def test_top_swing_grows_with_the_code():
    print("parked top-plate swing at codes 8, 32 and 63 at tt, against the phasor model")
    swings = [benches.top_swing(code, "tt") for code in (8, 32, 63)]
    assert swings[0] < swings[1] < swings[2]
    state = sizing.array_phasors(32, 2.4, sizing.unit_capacitance(), switch_ohm=sizing.unit_ron("tt"),
                                 park_ohm=sizing.STACK_RON_OHM["tt"]["park"],
                                 load=sizing.design_network().network_impedance())
    assert swings[1] == pytest.approx(abs(state.rf), rel=1e-12)


def test_en_edges_at_the_lo_rise_and_the_spread():
    print("window runs put EN half a period after an LO fall and 34 ps later")
    period = 1 / 2.4e9
    assert benches.en_delay(False) == pytest.approx(period / 2, rel=1e-12, abs=0)
    assert benches.en_delay(True) - benches.en_delay(False) == pytest.approx(34e-12, rel=1e-9, abs=0)


def test_rest_of_the_array_at_full_scale():
    print("window runs: the network unscaled, 63 units' capacitors and their resistance in parallel")
    network = sizing.design_network()
    omega = 2 * math.pi * 2.4e9
    for corner, scale in (("tt", 1.0), ("slow_hot", 1.1), ("fast_cold", 0.9)):
        values = benches.array_values(corner)
        assert values["l1"] == pytest.approx(network.l1, rel=1e-12, abs=0)
        assert values["c2"] == pytest.approx(network.c2, rel=1e-12, abs=0)
        assert values["r3"] == pytest.approx(omega * 1e-9 / 10, rel=1e-12, abs=0)
        assert values["rload"] == 50.0
        assert values["crest"] == pytest.approx(63 * scale * sizing.unit_capacitance(), rel=1e-12, abs=0)
        assert values["rrest"] == pytest.approx(sizing.unit_ron(corner) / 63, rel=1e-12, abs=0)


def test_window_deck_drives_the_top_plate_with_the_array():
    print("a window deck takes the array file, no scaled load, and EN at the LO rise")
    text = benches.deck("tt", "window_late")
    assert "array.cir" in text and "load.cir" not in text
    assert f".param ten={benches.en_delay(True):.6g}" in text
    assert ".param rload=50" in text


def test_deck_of_a_parked_run():
    print("the parked deck at slow_hot names its corner, its swing and an operating point")
    text = benches.deck("slow_hot", "parked63")
    assert text.startswith("* pa_unit bench, parked63 at slow_hot")
    assert "mos_ss" in text and "cap_wcs" in text and ".temp 85" in text
    assert f".param swing={benches.top_swing(63, 'slow_hot'):.6g}" in text
    assert "write op.raw" in text
    assert "load.cir" not in text and "cases/parked.cir" in text


def test_unknown_case_and_corner_are_refused():
    with pytest.raises(ValueError, match="no case"):
        benches.case("parked64")
    with pytest.raises(sizing.SpecError, match="no corner"):
        benches.deck("nokit_corner", "switching")


def test_deck_takes_an_extracted_unit(tmp_path):
    print("a deck with --unit includes that netlist and the schematic cells without pa_unit")
    extracted = tmp_path / "pa_unit.spice"
    extracted.write_text(".subckt pa_unit VDDPA VDRV VMID VPARK VSSPA VDDD VSSD VREF lo_l lo_h EN top\n.ends\n")
    text = benches.deck("tt", "switching", unit=extracted, folder=tmp_path)
    includes = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [str(tmp_path.resolve() / "cells.spice"), str(extracted.resolve())]
    cells = (tmp_path / "cells.spice").read_text()
    assert ".subckt pa_unit " not in cells
    assert ".subckt pa_row " in cells and ".subckt sl_reference " in cells
    assert not any("pa_stack.spice" in line for line in includes)


def test_deck_refuses_a_missing_unit(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        benches.deck("tt", "switching", unit=tmp_path / "none.spice", folder=tmp_path)


def test_flat_names_of_inner_nets():
    from embgrid.measure import unit
    assert unit.flat("v(xdut.xstack.out)") == "v(xdut.xstack_out)"
    assert unit.flat("v(xdut.sl)") == "v(xdut.sl)"
    assert unit.flat("xdut.xstack.xstack.xmp2") == "xdut.xstack_xstack_xmp2"


def test_row_load_is_parked_at_power_up():
    print("power-up decks hold the row's other final gates parked, switching decks hold them switching")
    for case, enable, gate_off, park in (("powerup_no_vddd", "VMID", "VMID", "VMID"),
                                         ("switching", "VDRV", "VSSPA", "VREF")):
        lines = [line.split() for line in benches.deck("tt", case).splitlines() if line.startswith("Xload")]
        assert {words[2] for words in lines if words[0].startswith("Xload_gp")} == {enable}
        assert {tuple(words[1:4]) for words in lines if words[0].startswith("Xload_gn")} == {("lo_l", gate_off, park)}


def test_row_carries_seven_more_units():
    print("the bench row drives the final gates of the seven other units of its row")
    lines = [line for line in benches.deck("tt", "switching").splitlines() if line.startswith("Xload")]
    assert len(lines) == 2 * (sizing.ROW_UNITS - 1)
    assert sum(line.split()[1] == "lo_h" and line.split()[-1].startswith("nandh_") for line in lines) == 7
    assert sum(line.split()[1] == "lo_l" and line.split()[-1].startswith("nors_") for line in lines) == 7
