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
