# Netlist writer
from dataclasses import replace
from pathlib import Path

import pytest

from embgrid import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]


def test_committed_cells_match_the_writer():
    for name, writer in netlist.CELLS.items():
        print(f"comparing cells/{name}.spice")
        assert (ROOT / "cells" / f"{name}.spice").read_text() == f"{netlist.HEADER}\n{writer()}"


def test_stack_bodies_follow_the_architecture():
    lines = {line.split()[0]: line.split() for line in netlist.cascode_stack().splitlines() if line.startswith("X")}
    assert lines["XMP1"][1:5] == ["midp", "gp", "VDDPA", "VDDPA"]
    assert lines["XMP2"][1:5] == ["out", "sl", "midp", "midp"]
    assert lines["XMN2"][1:5] == ["out", "VMID", "midn", "midn"]
    assert lines["XMN1"][1:5] == ["midn", "gn", "VSSPA", "VSSPA"]
    assert lines["XCP"][1:5] == ["midp", "sh", "VPARK", "VPARK"]
    assert lines["XCN"][1:5] == ["midn", "sl", "VMID", "VMID"]


def test_sizes_are_written_in_um():
    devices = sizing.stack()
    line = next(line for line in netlist.cascode_stack().splitlines() if line.startswith("XMN1"))
    part = devices["MN1"]
    assert f"w={part.w_um:g}u" in line and f"ng={part.ng}" in line and "l=0.13u" in line


def test_pa_stack_ports_and_instances():
    text = netlist.pa_stack()
    assert text.splitlines()[0] == ".subckt pa_stack VDDPA VPARK VMID VSSPA gp sl sh gn top"
    assert "Xcap top out cap_unit" in text
    assert " m=" not in text


def test_multiplier_is_refused():
    with pytest.raises(ValueError, match="no m="):
        netlist.device("M1", ("d", "g", "s", "b"), "sg13_lv_nmos", w=1.0, l=0.13, m=2)


def test_garbled_net_name_is_refused():
    with pytest.raises(ValueError, match="bad net"):
        netlist.device("M1", ("d", "g g", "s", "b"), "sg13_lv_nmos", w=1.0, l=0.13)


def test_unknown_model_is_refused():
    with pytest.raises(ValueError, match="not a kit device"):
        netlist.device("M1", ("d", "g", "s", "b"), "nfet_made_up", w=1.0, l=0.13)


def test_zero_width_is_refused():
    with pytest.raises(ValueError, match="positive"):
        netlist.device("M1", ("d", "g", "s", "b"), "sg13_lv_nmos", w=0.0, l=0.13)


def test_missing_device_is_refused():
    devices = sizing.stack()
    del devices["CP"]
    with pytest.raises(ValueError, match="no CP"):
        netlist.cascode_stack(devices)


def test_non_lv_device_is_refused():
    devices = sizing.stack()
    devices["MN1"] = replace(devices["MN1"], model="cap_cmim")
    with pytest.raises(ValueError, match="not an sg13_lv"):
        netlist.cascode_stack(devices)


def test_duplicate_port_is_refused():
    with pytest.raises(ValueError, match="twice"):
        netlist.subckt("x", ["a", "a"], [])


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        netlist.write(tmp_path, kit="nokit")


# Primitives and the power unit

def _devices(text, cell):
    lines = netlist._subckts(text)[cell]
    return {words[0]: words for words in lines}


def test_inverter_primitive():
    print("inverter driver: NMOS body on vss, PMOS body on vdd")
    name, text = netlist.inverter(sizing.nmos(1.0), sizing.pmos(2.0))
    assert name == "inv_n1_p2"
    assert text.splitlines()[0] == ".subckt inv_n1_p2 in out vdd vss"
    devices = _devices(text, name)
    assert devices["XMN"][1:6] == ["out", "in", "vss", "vss", "sg13_lv_nmos"]
    assert devices["XMP"][1:6] == ["out", "in", "vdd", "vdd", "sg13_lv_pmos"]


def test_switch_pair_series_and_parallel():
    print("switch pair: series through m with g1 at a, parallel between a and b")
    name, text = netlist.switch_pair(sizing.nmos(4.0), series=True)
    devices = _devices(text, name)
    assert devices["XM1"][1:5] == ["a", "g1", "m", "body"] and devices["XM2"][1:5] == ["m", "g2", "b", "body"]
    name, text = netlist.switch_pair((sizing.pmos(8.0, 2), sizing.pmos(16.0, 4)), series=False)
    assert name == "pair_pp_8f2_16f4"
    devices = _devices(text, name)
    assert devices["XM1"][1:5] == ["a", "g1", "b", "body"] and devices["XM2"][1:5] == ["a", "g2", "b", "body"]
    assert "w=16u" in " ".join(devices["XM2"])


def test_gates_refuse_swapped_types():
    print("an inverter, NAND or NOR with its NMOS and PMOS swapped is refused")
    with pytest.raises(ValueError, match="expected an sg13_lv NMOS"):
        netlist.inverter(sizing.pmos(1.0), sizing.pmos(2.0))
    with pytest.raises(ValueError, match="expected an sg13_lv PMOS"):
        netlist.nand(sizing.nmos(1.0), (sizing.pmos(1.0), sizing.nmos(1.0)))


def test_switch_pair_refuses_two_types():
    with pytest.raises(ValueError, match="one type"):
        netlist.switch_pair((sizing.nmos(1.0), sizing.pmos(1.0)), series=True)


def test_nand_and_nor_are_two_switch_pairs():
    print("NAND: series NMOS pair to vss and parallel PMOS pair to vdd, NOR the other way round")
    _, texts = netlist.nand(sizing.nmos(8.0, 2), sizing.pmos(8.0, 2))
    cells = netlist._subckts("\n".join(texts))
    nand = {words[0]: words for words in cells["nand_n8f2_p8f2"]}
    assert nand["XN"][1:] == ["y", "vss", "a", "b", "vss", "pair_ns_8f2"]
    assert nand["XP"][1:] == ["y", "vdd", "a", "b", "vdd", "pair_pp_8f2"]
    _, texts = netlist.nor(sizing.nmos(4.0), sizing.pmos(16.0, 4))
    cells = netlist._subckts("\n".join(texts))
    nor = {words[0]: words for words in cells["nor_n4_p16f4"]}
    assert nor["XN"][-1] == "pair_np_4" and nor["XP"][-1] == "pair_ps_16f4"


def test_split_nor_takes_b_apart_on_its_two_pairs():
    print("split NOR: bn on the parallel NMOS pair, bp on the series PMOS pair, a next to the output")
    name, texts = netlist.split_nor((sizing.nmos(4.0), sizing.nmos(16.0, 4)), sizing.pmos(16.0, 4))
    assert name == "nors_n4_16f4_p16f4"
    assert texts[-1].splitlines()[0] == ".subckt nors_n4_16f4_p16f4 a bn bp y vdd vss"
    nor = {words[0]: words for words in netlist._subckts("\n".join(texts))[name]}
    assert nor["XN"][1:] == ["y", "vss", "a", "bn", "vss", "pair_np_4_16f4"]
    assert nor["XP"][1:] == ["y", "vdd", "a", "bp", "vdd", "pair_ps_16f4"]
    with pytest.raises(ValueError):
        netlist.split_nor(sizing.pmos(4.0), sizing.pmos(16.0, 4))


def test_held_nand_ties_its_series_node_to_vdd():
    print("held NAND: series NMOS from y through m to vss, parallel PMOS to vdd, and a PMOS on b from vdd to m")
    name, text = netlist.held_nand((sizing.nmos(8.0, 2), sizing.nmos(64.0, 16)),
                                   (sizing.pmos(8.0, 2), sizing.pmos(32.0, 8)), sizing.pmos(8.0, 2))
    assert name == "nandh_n8f2_64f16_p8f2_32f8_h8f2"
    devices = _devices(text, name)
    assert devices["XMNA"][1:6] == ["y", "a", "m", "vss", "sg13_lv_nmos"]
    assert devices["XMNB"][1:6] == ["m", "b", "vss", "vss", "sg13_lv_nmos"]
    assert devices["XMPA"][1:6] == ["y", "a", "vdd", "vdd", "sg13_lv_pmos"]
    assert devices["XMPB"][1:6] == ["y", "b", "vdd", "vdd", "sg13_lv_pmos"]
    assert devices["XMH"][1:6] == ["m", "b", "vdd", "vdd", "sg13_lv_pmos"]
    assert "w=64u" in " ".join(devices["XMNB"]) and "w=8u" in " ".join(devices["XMH"])


def test_held_nand_refuses_an_nmos_hold():
    with pytest.raises(ValueError, match="expected an sg13_lv PMOS"):
        netlist.held_nand(sizing.nmos(4.0), sizing.pmos(8.0, 2), sizing.nmos(4.0))


def test_cascode_pair_bodies_on_their_sources():
    print("shifter cascodes: PMOS body on hi, NMOS body on lo, gates on g")
    name, text = netlist.cascode_pair(sizing.nmos(4.0), sizing.pmos(8.0, 2))
    devices = _devices(text, name)
    assert devices["XMP"][1:5] == ["mid", "g", "hi", "hi"]
    assert devices["XMN"][1:5] == ["mid", "g", "lo", "lo"]


def test_unit_device_count():
    print("pa_unit: 39 sg13_lv devices, 41.47 a unit with its share of the row and the reference")
    unit = netlist.device_count("pa_unit")
    share = netlist.unit_share()
    print(f"  pa_unit {unit}, pa_row {netlist.device_count('pa_row')}, "
          f"sl_reference {netlist.device_count('sl_reference')}, {share:.2f} a unit")
    assert unit == 39
    assert share == pytest.approx(39 + 18 / 8 + 14 / 64)


@pytest.mark.xfail(strict=True, reason="listed miss: the unit with its shares holds 41.47 sg13_lv devices against "
                   "the budget of 36 (signoff/pending, pa_unit:device_budget)")
def test_unit_device_budget():
    print("pa_unit within 36 sg13_lv devices with its share of the row and the reference")
    assert netlist.unit_share() <= 36


def test_device_count_against_a_hand_count():
    print("a cell of two inverters and a stack counts 2 + 2 + 6")
    text = "\n".join([
        netlist.inverter(sizing.nmos(1.0), sizing.pmos(2.0))[1],
        ".subckt top a b",
        "Xi1 a m VDD VSS inv_n1_p2",
        "Xi2 m b VDD VSS inv_n1_p2",
        "Xs VDDPA VPARK VMID VSSPA a b a b top pa_stack",
        "XC1 a b cap_cmim w=6.73u l=6.73u",
        ".ends",
    ])
    assert netlist.device_count("top", text) == 10


def test_device_count_refuses_an_unknown_cell():
    text = ".subckt top a\nXq a nokit_cell\n.ends\n"
    with pytest.raises(ValueError, match="unknown cell"):
        netlist.device_count("top", text)
    with pytest.raises(ValueError, match="no subcircuit"):
        netlist.device_count("absent", text)


def _flat_mos(text, cell, nets=None, prefix=""):
    """Every kit MOS under `cell` as (name, model, drain, gate, source), on the cell's own nets."""
    ports, bodies = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            ports[words[1]], bodies[words[1]] = words[2:], []
        elif words[:1] == [".ends"]:
            continue
        elif words and words[0].startswith("X") and bodies:
            bodies[list(bodies)[-1]].append(words)
    nets = nets or {name: name for name in ports[cell]}
    found = []
    for words in bodies[cell]:
        # an instance ends with its cell's name, then its parameters
        cells = [index for index, word in enumerate(words) if index and "=" not in word]
        model, pins = words[cells[-1]], words[1:cells[-1]]
        local = [nets.get(pin, prefix + pin) for pin in pins]
        if model.startswith("sg13_lv"):
            found.append((prefix + words[0], model, *local[:3]))
        elif model in ports:
            found += _flat_mos(text, model, dict(zip(ports[model], local)), f"{prefix}{words[0]}.")
        else:
            assert model in ("pa_stack", "cap_cmim"), f"{words[0]}: no subcircuit {model}"
    return found


def _vref_fed_nmos(text):
    """NMOS with its source on VSSPA whose gate net is pulled down only to VREF."""
    devices = _flat_mos(text, "pa_unit")
    low = {}
    for _, model, drain, _, source in devices:
        if model.endswith("nmos"):
            low.setdefault(drain, set()).add(source)
    assert low["park"] == {"VREF"} and low["gate_off"] == {"VSSPA"}
    return [name for name, model, _, gate, source in devices
            if model.endswith("nmos") and source == "VSSPA" and low.get(gate) == {"VREF"}]


def test_unit_vsspa_nmos_take_no_vref_net():
    print("pa_unit: no NMOS on VSSPA has its gate on a net whose low level is VREF")
    text = netlist.pa_unit()
    assert _vref_fed_nmos(text) == []

    # the NOR's pull-down on park, as the unit had it before, is caught
    planted = text.replace("Xgn lo_l gate_off park gn VMID VSSPA", "Xgn lo_l park park gn VMID VSSPA")
    assert planted != text
    print(f"  planted: {', '.join(_vref_fed_nmos(planted))}")
    assert _vref_fed_nmos(planted) == ["Xgn.XN.XM2"]


def test_unit_state_nets_and_rails():
    print("pa_unit: sl and park on VREF, the shifter's pull-downs on VSSPA, sh from the latch, en_h from sh")
    unit = _devices(netlist.pa_unit(), "pa_unit")
    assert unit["Xpark"][1:5] == ["en_d", "park", "VMID", "VREF"]
    assert unit["Xsl"][1:5] == ["park", "sl", "VMID", "VREF"]
    assert unit["Xgate_off"][1:5] == ["en_d", "gate_off", "VMID", "VSSPA"]
    assert unit["Xenable"][1:5] == ["gate_off", "en_l", "VMID", "VSSPA"]
    assert unit["Xshift_on"][1:4] == ["shift_on", "en_l", "VMID"]
    assert unit["Xshift_off"][1:4] == ["shift_off", "gate_off", "VMID"]
    assert unit["Xlatch_on"][1:5] == ["shift_off", "shift_on", "VDRV", "VMID"]
    assert unit["Xlatch_off"][1:5] == ["shift_on", "shift_off", "VDRV", "VMID"]
    assert unit["Xsh"][1:5] == ["shift_on", "sh", "VDRV", "VMID"]
    assert unit["Xen_h"][1:5] == ["sh", "en_h", "VDRV", "VMID"]
    assert unit["Xgp"][1:6] == ["lo_h", "en_h", "gp", "VDRV", "VMID"]
    assert unit["Xgn"][1:7] == ["lo_l", "gate_off", "park", "gn", "VMID", "VSSPA"]
    assert unit["Xslice_out"][3:5] == ["VDDD", "VSSD"]
    assert unit["Xstack"][-1] == "pa_stack"
    assert " m=" not in netlist.pa_unit()


def test_only_decoupling_capacitors_in_the_unit():
    print("pa_unit: the only capacitors are the decoupling of sl and sh to VMID")
    unit = _devices(netlist.pa_unit(), "pa_unit")
    capacitors = {name: words[1:3] for name, words in unit.items() if words[-3] == "cap_cmim" or "cap_cmim" in words}
    assert capacitors == {"XCsl": ["sl", "VMID"], "XCsh": ["sh", "VMID"]}


def test_reference_is_a_flipped_follower_on_a_diode_level():
    print("sl_reference: diode PMOS pair from VPARK with its sink sets ref_set, an NMOS diode pair lifts it to "
          "ref_bias, an equal follower pair from ref_bias into VREF drives the shunt pair from VREF to VSSPA")
    reference = _devices(netlist.pa_unit(), "sl_reference")
    assert reference["Xdiode"][1:6] == ["VPARK", "ref_set", "ref_set", "ref_set", "VPARK"]
    assert reference["Xsink"][1:6] == ["ref_set", "VSSPA", "VMID", "VMID", "VSSPA"]
    assert reference["Xfeed_bias"][1:6] == ["VMID", "ref_bias", "ref_set", "ref_set", "VMID"]
    assert reference["Xfeed_shunt"][1:6] == ["VMID", "ref_shunt", "ref_set", "ref_set", "VMID"]
    assert reference["Xlift"][1:6] == ["ref_bias", "ref_set", "ref_bias", "ref_bias", "VSSPA"]
    assert reference["Xfollower"][1:6] == ["ref_shunt", "VREF", "ref_bias", "ref_bias", "VSSPA"]
    assert reference["Xshunt"][1:6] == ["VREF", "VSSPA", "ref_shunt", "ref_shunt", "VSSPA"]
    # the follower copies the lift and both are fed alike, so that VREF sits at ref_set
    assert reference["Xlift"][-1] == reference["Xfollower"][-1]
    assert reference["Xfeed_bias"][-1] == reference["Xfeed_shunt"][-1]
    assert sum(1 for key in reference if key.startswith("XCdecap")) == sizing.REFERENCE_DECAP[0]


