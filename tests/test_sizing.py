# Sizing module tests
import math
import re
from pathlib import Path

import pytest

from embgrid import sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
OMEGA = 2.0 * math.pi * 2.4e9


def close(value, expected, relative=1e-6):
    return math.isclose(value, expected, rel_tol=relative)


def deck_values(name):
    """Numbers given as key=value in a study deck ahead of its control block, in SI units."""
    text = (ROOT / "benches" / "study" / name).read_text()
    assert text.startswith("* ")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    found = re.findall(r"\b(\w+)=([0-9.]+)([fpn]?)(?=\s)", text.split(".control")[0])
    return {key: float(number) * scale[suffix] for key, number, suffix in found}


# Load and capacitors

def test_ropt_from_power_and_supply():
    print("Ropt for 100 mW at 2.4 V and the design value from the spec")
    amplitude = 2.0 / math.pi * 2.4
    assert close(sizing.ropt_for_power(0.1, 2.4), amplitude ** 2 / (2 * 0.1))

    # 15 dBm + 5 dB at 2.28 V asks for 10.53 ohm, rounded down
    assert close(sizing.ropt_for_power(0.1, 2.28), 10.5342, 1e-4)
    assert sizing.design_ropt() == 10.0


def test_ropt_rejects_zero_power():
    with pytest.raises(ValueError):
        sizing.ropt_for_power(0.0, 2.4)


def test_reactance_at_carrier():
    print("reactance of 2.2 pF and 4.417 pF at 2.4 GHz")
    assert close(sizing.reactance(2.2e-12), 1.0 / (OMEGA * 2.2e-12))
    assert abs(sizing.reactance(2.2e-12) - 30.14) < 0.01
    assert abs(sizing.reactance(4.417e-12) - 15.01) < 0.01


def test_array_and_unit_capacitor():
    print("array capacitance for Q = 1.5 on 10 ohm and the unit side")
    total = sizing.array_capacitance(10.0)
    assert close(total, 1.0 / (OMEGA * 1.5 * 10.0))

    side, other = sizing.unit_capacitor()
    assert side == other
    assert sizing.on_grid(side)
    assert side == pytest.approx(6.73)

    # 1.5 fF/um2 on the area, 40 aF/um on the perimeter
    unit = 1.5e-15 * 6.73 * 6.73 + 40e-18 * 4 * 6.73
    assert close(sizing.unit_capacitance(), unit)
    assert abs(64 * unit - total) / total < 0.003


def test_square_side_picks_nearest_grid_step():
    for side in (6.73, 6.74):
        assert sizing.square_side_for(sizing.cmim_capacitance(side, side)) == pytest.approx(side)


def test_square_side_takes_the_larger_side_on_a_tie():
    print("capacitance halfway between the 6.73 um and 6.74 um squares, and a thousandth of a step either side")
    low, high = sizing.cmim_capacitance(6.73, 6.73), sizing.cmim_capacitance(6.74, 6.74)
    middle = 0.5 * (low + high)
    step = high - low
    assert sizing.square_side_for(middle) == pytest.approx(6.74)
    assert sizing.square_side_for(middle - 1e-3 * step) == pytest.approx(6.73)
    assert sizing.square_side_for(middle + 1e-3 * step) == pytest.approx(6.74)


# Matching network

def test_matching_network_presents_ropt():
    print("input impedance of L1, C2, L3 into 50 ohm through the array at 2.4 GHz")
    c_array = sizing.array_capacitance(10.0)
    network = sizing.matching_network(10.0, c_array)
    r1 = OMEGA * network.l1 / 10.0
    r3 = OMEGA * network.l3 / 10.0
    branch = 50.0 + r3 + 1j * OMEGA * network.l3
    node = 1.0 / (1.0 / branch + 1j * OMEGA * network.c2)
    z_in = 1.0 / (1j * OMEGA * c_array) + r1 + 1j * OMEGA * network.l1 + node
    print(f"  L1 {network.l1 * 1e9:.3f} nH, C2 {network.c2 * 1e12:.3f} pF, Zin {z_in:.5f}")
    assert abs(z_in - 10.0) < 1e-6
    assert abs(network.input_impedance() - 10.0) < 1e-6

    # Power into 50 ohm over power into L1, by current division
    current_load = node / branch
    efficiency = abs(current_load) ** 2 * 50.0 / 10.0
    assert close(network.efficiency(), efficiency)


def test_matching_network_rejects_ropt_below_l1_loss():
    print("Ropt just below and just above X_array/Q = 1.5 ohm")
    c_array = sizing.array_capacitance(10.0)
    floor = sizing.reactance(c_array) / 10.0
    assert floor == pytest.approx(1.5)
    for ropt in (1.4, floor * (1.0 - 1e-6)):
        with pytest.raises(ValueError, match="L1 loss alone"):
            sizing.matching_network(ropt, c_array)
    network = sizing.matching_network(floor * (1.0 + 1e-3), c_array)
    assert abs(network.input_impedance() - floor * (1.0 + 1e-3)) < 1e-6


# Switches and budget

def test_array_on_resistance():
    assert close(sizing.array_on_resistance(92.56), 92.56 / 64)
    assert close(sizing.array_on_resistance(92.56, 32), 92.56 / 32)
    assert close(sizing.array_on_resistance(92.56, 1), 92.56)
    assert close(sizing.unit_ron("tt"), 0.5 * (81.50 + 103.62))
    with pytest.raises(ValueError):
        sizing.array_on_resistance(92.56, 0)


@pytest.mark.parametrize("code", [65, -1, 32.5])
def test_code_outside_the_array_is_refused(code):
    print(f"code {code} of 64 must be refused everywhere")
    network = sizing.design_network()
    unit = sizing.unit_capacitance()
    calls = [
        lambda: sizing.fundamental_amplitude(2.4, code),
        lambda: sizing.array_on_resistance(92.56, code),
        lambda: sizing.array_phasors(code, 2.4, unit),
        lambda: sizing.loss_budget(code, 2.4, unit, network, switch_ohm=92.56),
        lambda: sizing.design_budget(code, "tt"),
        lambda: sizing.formula_ratio(code, "tt"),
    ]
    for call in calls:
        with pytest.raises(ValueError, match="outside"):
            call()


@pytest.mark.parametrize("code", [None, "32", float("nan"), True])
def test_garbled_code_is_refused(code):
    for call in (lambda: sizing.check_code(code), lambda: sizing.fundamental_amplitude(2.4, code)):
        with pytest.raises(ValueError, match="not a number"):
            call()


def test_codes_at_the_ends_are_taken():
    assert sizing.fundamental_amplitude(2.4, 0) == 0.0
    assert close(sizing.fundamental_amplitude(2.4, 64), 2.0 / math.pi * 2.4)
    assert sizing.design_budget(64, "tt").charge_sharing_watt == 0.0
    assert sizing.array_phasors(0, 2.4, sizing.unit_capacitance(), load=50.0).rf == 0


def test_budget_against_resistive_load():
    print("budget with a lossless network against Ropt/(Ropt + Ron)")
    c_array = sizing.array_capacitance(10.0)
    network = sizing.matching_network(10.0, c_array, q=1e6)
    ron = 92.56
    budget = sizing.loss_budget(64, 2.4, c_array / 64, network, switch_ohm=ron)
    series = 10.0 + ron / 64
    amplitude = 2.0 / math.pi * 2.4
    assert close(budget.pout_watt, amplitude ** 2 * 10.0 / (2 * series ** 2), 1e-4)
    assert close(budget.drain_efficiency, 10.0 / series, 1e-4)
    assert close(budget.conduction_watt, amplitude ** 2 * (ron / 64) / (2 * series ** 2), 1e-4)


def test_budget_edge_losses():
    print("charge sharing at code 32 and stack charge at code 64")
    c_array = sizing.array_capacitance(10.0)
    network = sizing.matching_network(10.0, c_array)
    unit = c_array / 64
    half = sizing.loss_budget(32, 2.4, unit, network, switch_ohm=92.56)
    assert close(half.charge_sharing_watt, 0.25 * c_array * 2.4 ** 2 * 2.4e9)
    full = sizing.loss_budget(64, 2.4, unit, network, switch_ohm=92.56,
                              stack_charge=170e-15, bottom_plate_cap=1e-15, gate_energy=100e-15)
    assert full.charge_sharing_watt == 0.0
    assert close(full.stack_switching_watt, 64 * 170e-15 * 2.4 * 2.4e9)
    assert close(full.bottom_plate_watt, 64 * 1e-15 * 2.4 ** 2 * 2.4e9)
    assert close(full.driver_watt, 64 * 100e-15 * 2.4e9)
    assert full.total_efficiency < full.drain_efficiency


def test_parked_path_loss_is_inside_charge_sharing():
    print("code 32 with ideal switches: the loss outside the network is n(N-n)/N^2 C V^2 f, lossless parked path or not")
    c_array = sizing.array_capacitance(10.0)
    network = sizing.matching_network(10.0, c_array)
    sharing = 32 * 32 / 64 ** 2 * c_array * 2.4 ** 2 * 2.4e9
    for park in (0.0, 93.2, 500.0):
        budget = sizing.loss_budget(32, 2.4, c_array / 64, network, switch_ohm=0.0, park_ohm=park)
        print(f"  parked path {park:5.1f} ohm: loss {1e3 * (budget.drain_watt - budget.network_watt):.3f} mW, "
              f"of which {1e3 * budget.parked_conduction_watt:.3f} mW in the parked path")
        assert close(budget.drain_watt - budget.network_watt, sharing, 1e-9)
        assert (budget.parked_conduction_watt > 1e-3) == (park > 0)


def test_formula_ratio_at_full_code():
    print("bottom plates at full code see Ropt, so the ratio is Ropt/(Ropt + Ron/64)")
    expected = 10.0 / (10.0 + sizing.unit_ron("tt") / 64)
    assert close(sizing.formula_ratio(64, "tt"), expected, 1e-6)
    with pytest.raises(ValueError):
        sizing.formula_ratio(0, "tt")


def test_report_runs():
    text = sizing.report()
    print(text)
    assert "VPARK decap     107 pF for 0.32 LSB in the open-circuit model (0.8 of the 0.40 LSB share)" in text
    assert "drawn as 13 cap_cmim of 74.03 um square" in text
    assert "VMID decap  448 pF to VSSPA for 9.99 mV rms with 1 nH (limit 10 mV), drawn as 54 cap_cmim" in text
    assert "VDRV decap  127 pF to VMID for 9.94 mV rms" in text
    assert "unit capacitor  6.73 um square" in text


def test_design_budget_meets_spec_minimums():
    print("design budget at every corner against pout and eff_drain minimums")
    for corner in sizing.corners():
        budget = sizing.design_budget(64, corner.name)
        print(f"  {corner.name}: {budget.pout_dbm:.2f} dBm, {100 * budget.drain_efficiency:.1f} %")
        assert budget.pout_dbm > sizing.spec_limit("pout", "min")
        assert 100 * budget.drain_efficiency > sizing.spec_limit("eff_drain", "min")


# Devices

def test_stack_devices():
    devices = sizing.stack()
    assert list(devices) == ["MP1", "MP2", "MN2", "MN1", "CP", "CN"]
    for name, device in devices.items():
        assert device.model == ("sg13_lv_pmos" if name in ("MP1", "MP2", "CN") else "sg13_lv_nmos")
        assert device.l_um == 0.13
        assert 0.3 <= device.finger_um <= 5.0
        assert sizing.on_grid(device.finger_um)


@pytest.mark.parametrize("width, fingers", [(0.3, 1), (10.0, 1), (40.0, 8), (0.6, 2)])
def test_finger_at_limits_passes(width, fingers):
    assert sizing.Device("sg13_lv_nmos", width, 0.13, fingers).finger_um == pytest.approx(width / fingers)


@pytest.mark.parametrize("width, fingers", [(0.29, 1), (10.01, 1), (0.305, 1), (16.0, 3), (0.58, 2)])
def test_finger_past_limits_raises(width, fingers):
    print(f"finger {width}/{fingers} must raise")
    with pytest.raises(ValueError):
        sizing.Device("sg13_lv_nmos", width, 0.13, fingers)


def test_device_rejects_short_gate_and_bad_ng():
    with pytest.raises(ValueError):
        sizing.Device("sg13_lv_nmos", 1.0, 0.12, 1)
    with pytest.raises(ValueError):
        sizing.Device("sg13_lv_nmos", 1.0, 0.13, 0)


# Specification input

def test_spec_figures():
    assert sizing.lowest_supply().vdd == 2.28
    assert sizing.lowest_supply().name == "slow_hot"
    assert sizing.corner("slow_hot").cap == "wcs"
    assert sizing.spec_limit("amam_dev", "max") == 1.0


@pytest.mark.parametrize("name", ["absent.toml", "garbled.toml", "nokit.toml", "no_pout.toml",
                                  "corner_without_vdd.toml", "pout_text.toml", "corner_list.toml"])
def test_bad_spec_raises(name):
    print(f"spec {name} must fail")
    with pytest.raises(sizing.SpecError):
        sizing.design_ropt(CASES / name)


@pytest.mark.parametrize("name", ["supplies_rising.toml", "supplies_falling.toml"])
def test_lowest_supply_in_either_order(name):
    print(f"lowest supply of {name}")
    assert [corner.vdd for corner in sizing.corners(CASES / name)] in ([2.2, 2.3, 2.4], [2.4, 2.3, 2.2])
    lowest = sizing.lowest_supply(CASES / name)
    assert (lowest.name, lowest.vdd) == ("low", 2.2)


def test_unknown_corner_raises():
    with pytest.raises(sizing.SpecError):
        sizing.corner("nokit")


# VPARK decoupling

def test_review_case_without_decap():
    print("code 32 with 1 nH in the VPARK feed and no decap")
    unit = sizing.unit_capacitance()
    half = 1.0 / (OMEGA * 32 * unit)
    wire = OMEGA * 1e-9
    expected = 64 * (half - wire) / (2 * half - wire)
    levels = sizing.open_circuit_codes(sizing.feed_impedance(0.0), unit, codes=[32])
    assert close(levels[32], expected)
    assert 21.0 < levels[32] < 21.5


def test_feed_impedance_with_decap():
    wire = 1j * OMEGA * 1e-9
    cap = 1.0 / (1j * OMEGA * 70e-12)
    assert abs(sizing.feed_impedance(70e-12) - wire * cap / (wire + cap)) < 1e-12


def test_vpark_decap_is_smallest_within_limit():
    print("decap for 0.8 of the 0.4 LSB share in the open-circuit model, and 1 pF less must exceed it")
    unit = sizing.unit_capacitance()
    decap = sizing.design_vpark_decap().capacitance
    assert sizing.VPARK_MODEL_FRACTION == 0.8
    assert decap == pytest.approx(107e-12, rel=1e-9, abs=0)
    assert sizing.vpark_deviation(decap, unit) <= 0.32
    assert sizing.vpark_deviation(decap - 1e-12, unit) > 0.32
    # the share alone would take 86 pF, as the model gave before the margin
    assert sizing.vpark_decap(unit, 0.4).capacitance == pytest.approx(86e-12, rel=1e-9, abs=0)


def test_vpark_decap_is_drawn_as_devices_within_mim_g():
    print("107 pF against 8.45 pF for the largest 75 um square: thirteen devices of 74.03 um")
    bank = sizing.design_vpark_decap()
    largest = 1.5e-15 * 75.0 ** 2 + 40e-18 * 4 * 75.0
    assert bank.devices == math.ceil(107e-12 / largest) == 13
    assert bank.side_um == pytest.approx(74.03)
    assert bank.side_um ** 2 <= 5625.0
    assert bank.drawn >= bank.capacitance
    assert 13 * sizing.cmim_capacitance(74.02, 74.02) < bank.capacitance
    assert bank.area_um2 == pytest.approx(13 * 74.03 ** 2)


def test_amam_shares_add_up_to_the_limit():
    print("VPARK feed 0.4, parked path 0.3, the rest 0.3 of amam_dev")
    assert sizing.VPARK_DEV_SHARE == 0.4 and sizing.PARK_DEV_SHARE == 0.3
    assert sizing.VPARK_DEV_SHARE + sizing.PARK_DEV_SHARE < 1.0


def test_park_ratio_window_costs_its_share():
    print("parked-to-switching ratio window at slow_hot for 0.3 LSB")
    low, high = sizing.park_ratio_window()
    switch = sizing.unit_ron("slow_hot")
    assert 0.8 < low < 1.0 < high < 1.2
    for ratio in (low, high):
        assert sizing.loaded_deviation("slow_hot", None, park_ohm=ratio * switch) <= 0.3
    # just past each edge the parked path costs more than its share
    assert sizing.loaded_deviation("slow_hot", None, park_ohm=(low - 2e-3) * switch) > 0.3
    assert sizing.loaded_deviation("slow_hot", None, park_ohm=(high + 2e-3) * switch) > 0.3


def test_park_ratio_window_refuses_a_share_out_of_reach():
    with pytest.raises(ValueError, match="still costs"):
        sizing.park_ratio_window(share=5.0)


@pytest.mark.parametrize("share", [0.0, -0.3, float("nan"), float("inf"), "0.3", True])
def test_park_ratio_window_refuses_a_garbled_share(share):
    with pytest.raises(ValueError, match="positive number"):
        sizing.park_ratio_window(share=share)


def test_mim_bank_adds_a_device_just_past_a_whole_count():
    largest = sizing.cmim_capacitance(75.0, 75.0)
    exact = sizing.mim_bank(8 * largest)
    assert (exact.devices, exact.side_um) == (8, pytest.approx(75.0))
    past = sizing.mim_bank(8 * largest * (1.0 + 1e-6))
    assert past.devices == 9
    for garbled in (0.0, -70e-12, float("nan"), float("inf")):
        with pytest.raises(ValueError, match="positive and finite"):
            sizing.mim_bank(garbled)


def test_mim_device_just_past_mim_g_is_refused():
    print("cap_cmim of 75 um x 75 um passes, 75.01 um x 75 um (5625.75 um2) fails")
    assert sizing.check_mim(75.0, 75.0) == pytest.approx(5625.0)
    for width, length in ((75.01, 75.0), (75.0, 75.01)):
        with pytest.raises(ValueError, match="MIM.g"):
            sizing.check_mim(width, length)
    with pytest.raises(ValueError, match="MIM.g"):
        sizing.MimBank(70e-12, 9, 75.01)
    with pytest.raises(ValueError, match="below"):
        sizing.check_mim(1.13, 10.0)
    with pytest.raises(ValueError, match="not a size"):
        sizing.check_mim(float("nan"), 10.0)


def test_fitted_deviation_picks_worst_in_both_orders():
    ideal = {code: float(code) for code in range(8, 64)}
    first = {**ideal, 10: 10.3, 50: 49.4}
    second = {**ideal, 10: 9.4, 50: 50.3}
    assert sizing.fitted_deviation(first) == pytest.approx(0.6, abs=0.03)
    assert sizing.fitted_deviation(second) == pytest.approx(0.6, abs=0.03)
    assert sizing.code_error_lsb(first) == pytest.approx(0.6)
    assert sizing.code_error_lsb(second) == pytest.approx(0.6)
    assert sizing.fitted_deviation(ideal) == pytest.approx(0.0, abs=1e-12)


def test_vpark_decap_out_of_reach_raises():
    with pytest.raises(ValueError):
        sizing.vpark_decap(sizing.unit_capacitance(), 1e-4)


def test_fitted_deviation_needs_codes():
    with pytest.raises(ValueError):
        sizing.fitted_deviation({32: 32.0})


def test_study_deck_matches_module():
    print("benches/study/vpark_feed.sp parameters against the module")
    value = deck_values("vpark_feed.sp")
    assert value["cu"] == pytest.approx(sizing.unit_capacitance(), abs=0.01e-15)
    # SI values in farad and henry need abs=0, because approx otherwise allows 1e-12 absolute
    assert value["cdec"] == pytest.approx(sizing.design_vpark_decap().capacitance, rel=1e-9, abs=0)
    assert value["lfeed"] == pytest.approx(sizing.VPARK_FEED_HENRY, rel=1e-9, abs=0)


def test_backoff_deck_matches_module():
    print("benches/study/backoff_loss.sp parameters against the module")
    value = deck_values("backoff_loss.sp")
    network = sizing.design_network()
    assert value["cu"] == pytest.approx(sizing.unit_capacitance(), abs=0.01e-15)
    assert value["cwcs"] == sizing.CAP_CORNER_SCALE["wcs"]
    assert value["l1"] == pytest.approx(network.l1, rel=1e-4, abs=0)
    assert value["c2"] == pytest.approx(network.c2, rel=1e-4, abs=0)
    assert value["l3"] == pytest.approx(network.l3, rel=1e-9, abs=0)
    assert value["qind"] == sizing.INDUCTOR_Q
    assert value["cbp"] == pytest.approx(sizing.bottom_plate_capacitance(*sizing.unit_capacitor()), abs=1e-19)
    for corner, key in (("tt", "tt"), ("slow_hot", "sh")):
        entry = sizing.corner(corner)
        assert (value[f"vdd_{key}"], value[f"vpark_{key}"]) == (entry.vdd, entry.vpark)
        assert value[f"rsw_{key}"] == pytest.approx(sizing.unit_ron(corner))
        assert value[f"rpark_{key}"] == sizing.STACK_RON_OHM[corner]["park"]
        assert value[f"qstack_{key}"] == pytest.approx(sizing.UNIT_CHARGE_C[corner]["vddpa"], rel=1e-9, abs=0)


# Study decks

def test_ron_deck_uses_stack(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (models / "osdi").mkdir(parents=True)
    (models / "models").mkdir()
    (models / "osdi" / "psp103.osdi").write_text("")
    (models / "models" / "cornerMOSlv.lib").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = sizing.ron_deck("slow_hot")
    assert deck.splitlines()[0].startswith("* unit stack on-resistance, slow_hot, from python -m embgrid.sizing")
    assert "mos_ss" in deck and ".temp 85" in deck
    assert "xcp kmid sh vpk vpk sg13_lv_nmos w=36u l=0.13u ng=8" in deck


def test_deck_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SpecError):
        sizing.ron_deck("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SpecError):
        sizing.switching_deck("tt")


# VMID and VDRV decoupling

def test_rail_ripple_against_hand_calculation():
    print("rail ripple: 100 mA at the carrier into 1 nH parallel with 400 pF is 100 mA / (wC - 1/wL) peak, over sqrt 2")
    omega = 2 * math.pi * 2.4e9
    impedance = 1.0 / (omega * 400e-12 - 1.0 / (omega * 1e-9))
    assert sizing.rail_ripple((0.1,), 400e-12) == pytest.approx(0.1 * impedance / math.sqrt(2), rel=1e-9)
    # a third harmonic of the same current sees a third of the impedance, near enough
    both = sizing.rail_ripple((0.1, 0.0, 0.1), 400e-12)
    assert both == pytest.approx(math.hypot(1.0, 1.0 / 3.0) * sizing.rail_ripple((0.1,), 400e-12), rel=0.01)
    with pytest.raises(ValueError):
        sizing.rail_ripple((0.1,), 0.0)


def test_rail_decap_is_smallest_within_the_limit():
    print("rail decaps: VMID and VDRV hold 10 mV rms behind 1 nH, and 1 pF less does not")
    decaps = sizing.design_rail_decaps()
    for rail, bank in decaps.items():
        harmonics = sizing.RAIL_HARMONICS_A[rail]
        print(f"  {rail}: {bank.capacitance * 1e12:.0f} pF in {bank.devices} devices of {bank.side_um} um")
        assert sizing.rail_ripple(harmonics, bank.capacitance) <= 10e-3
        assert sizing.rail_ripple(harmonics, bank.capacitance - 1e-12) > 10e-3
        assert bank.side_um ** 2 <= 5625.0
    assert decaps["VMID"].capacitance == pytest.approx(448e-12, rel=1e-9, abs=0)
    assert decaps["VDRV"].capacitance == pytest.approx(127e-12, rel=1e-9, abs=0)
    assert decaps["VMID"].devices == 54 and decaps["VDRV"].devices == 16


def test_rail_decap_follows_the_current():
    print("rail decaps: twice the current needs about twice the decap, half needs about half")
    harmonics = sizing.RAIL_HARMONICS_A["VMID"]
    one = sizing.rail_decap(harmonics).capacitance
    two = sizing.rail_decap(tuple(2 * value for value in harmonics)).capacitance
    half = sizing.rail_decap(tuple(0.5 * value for value in harmonics)).capacitance
    assert 1.9 < two / one < 2.1
    assert 0.45 < half / one < 0.55


def test_rail_harmonics_are_the_committed_study():
    print("rail harmonics: the sizing module's figures are the largest of the three corners in the study file")
    path = Path(__file__).parents[1] / "benches" / "study" / "rail_currents_merged.txt"
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 10 and words[1] in ("vmid", "vdrv"):
            rows.setdefault(words[1].upper(), []).append([float(word) for word in words[3:]])
    assert set(rows) == {"VMID", "VDRV"} and all(len(found) == 3 for found in rows.values())
    for rail, found in rows.items():
        largest = [max(column) * 1e-3 for column in zip(*found)]
        assert list(sizing.RAIL_HARMONICS_A[rail]) == pytest.approx(largest, rel=1e-6, abs=1e-9)


def test_rail_decap_out_of_reach_raises():
    print("rail decaps: 1 uV rms is out of reach of any decap up to 100 nF")
    with pytest.raises(ValueError, match="no decap up to 100 nF holds"):
        sizing.rail_decap(sizing.RAIL_HARMONICS_A["VMID"], limit=1e-6)
