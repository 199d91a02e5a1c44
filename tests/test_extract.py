# Tests of the finger-merged extraction
import re
import subprocess
from pathlib import Path

import pytest

from embgrid import blocks, extract, views
from embgrid.measure import unit
from embgrid.measure.raw import TRANSIENT, read_raw
from embgrid.tech import KIT, check_kit

CASES = Path(__file__).parent / "cases" / "extract"
ROOT = Path(__file__).resolve().parent.parent
CARRIER_HZ = 2.4e9


def stand_in(folder, femtofarads, cell="duo", ports="a y top vdd vss"):
    """A netlist in Magic's form that holds one capacitor of the given value."""
    first, second = ports.split()[:2]
    path = folder / f"{cell}_magic.spice"
    path.write_text(f"* {cell}, stand-in for Magic's netlist written by tests/test_extract.py\n"
                    f".subckt {cell} {ports}\nCw0 {first} {second} {femtofarads}f\n.ends {cell}\n")
    return path


def run(folder, cell, pex, schematic=None, magic=None, capsys=None):
    """Runs the command and returns its exit code, its output and the path it writes."""
    schematic = schematic or CASES / f"{cell}.spice"
    magic = magic or (CASES / "fingers_magic.spice" if cell == "fingers" else stand_in(folder, 4.1))
    out = folder / "merged" / f"{cell}.spice"
    code = extract.main([cell, "--pex", str(pex), "--schematic", str(schematic), "--magic", str(magic),
                         "--out", str(out)])
    text = capsys.readouterr().out if capsys else ""
    print(text, end="")
    return code, text, out


def body(path):
    return path.read_text().splitlines()[3:]


def variant(folder, name, source, *replacements):
    text = source.read_text()
    for old, new in replacements:
        assert old in text, f"{old!r} is not in {source.name}"
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


# finger merge

def test_two_fingers_merge():
    circuit = extract.read_extraction(CASES / "fingers_pex.spice", "fingers")
    merged = extract.merge(circuit.transistors)
    assert len(merged) == 1
    device = merged[0]
    assert (device.name, device.ng, device.fingers) == ("X$1", 2, ["X$1", "X$2"])
    assert device.w == pytest.approx(4e-6, rel=1e-12)
    assert device.area == pytest.approx({"d": 1.0e-12, "s": 1.02e-12}, rel=1e-12)
    assert device.perimeter == pytest.approx({"d": 6.66e-6, "s": 6.86e-6}, rel=1e-12)


def test_merged_device_keeps_the_area_on_each_net(tmp_path, capsys):
    code, _, out = run(tmp_path, "fingers", CASES / "fingers_pex.spice", capsys=capsys)
    assert code == 0
    assert body(out) == [".subckt fingers d g s b",
                         "xm1 d g s b sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1p ps=6.86u pd=6.66u pre_layout=0",
                         "C1 d g 0.1f",
                         ".ends fingers"]


@pytest.mark.parametrize("case", ["drain", "gate", "bulk", "length", "model"])
def test_fingers_on_other_nets_stay_apart(tmp_path, capsys, case):
    circuit = extract.read_extraction(CASES / f"fingers_{case}.spice", "fingers")
    merged = extract.merge(circuit.transistors)
    assert [device.name for device in merged] == ["X$1", "X$2"]
    assert [device.ng for device in merged] == [1, 1]
    code, text, out = run(tmp_path, "fingers", CASES / f"fingers_{case}.spice", capsys=capsys)
    assert code == 1
    assert "do not match the schematic" in text
    assert "layout device X$2 (" in text
    assert not out.exists()


def test_finger_order_does_not_count(tmp_path, capsys):
    first, _, out = run(tmp_path / "forward", "fingers", CASES / "fingers_pex.spice", capsys=capsys)
    second, _, again = run(tmp_path / "reversed", "fingers", CASES / "fingers_reversed.spice", capsys=capsys)
    assert first == second == 0
    assert body(out) == body(again)


def _swapped(line):
    """A finger written the other way round, with its areas on the same nets."""
    words = line.split()
    words[1], words[3] = words[3], words[1]
    params = dict(word.split("=") for word in words[6:])
    for one, other in (("as", "ad"), ("ps", "pd")):
        params[one], params[other] = params[other], params[one]
    return " ".join(words[:6] + [f"{key}={value}" for key, value in params.items()])


def test_duo_order_and_orientation_do_not_count(tmp_path, capsys):
    lines = [line for _, line in views.logical_lines((CASES / "duo_pex.spice").read_text())]
    elements = lines[1:-1]
    transistor = re.compile(r"X\S+ (\S+ ){4}sg13_lv_")
    versions = {
        "reversed": elements[::-1],
        "swapped": [_swapped(line) if transistor.match(line) else line for line in elements],
        "both": [_swapped(line) if transistor.match(line) else line for line in elements[::-1]],
    }
    for name, version in versions.items():
        print(f"duo with its elements {name}")
        path = tmp_path / name / "duo_pex.spice"
        path.parent.mkdir()
        path.write_text("\n".join([lines[0], *version, lines[-1]]) + "\n")
        code, _, out = run(tmp_path / name, "duo", path, capsys=capsys)
        assert code == 0
        assert body(out) == (CASES / "duo_merged.spice").read_text().splitlines()


# names and ports

def test_duo_takes_the_schematic_names_and_port_order(tmp_path, capsys):
    code, text, out = run(tmp_path, "duo", CASES / "duo_pex.spice", capsys=capsys)
    assert code == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* generated by embgrid.extract from ")
    assert "duo_pex.spice" in lines[0] and "duo.spice" in lines[0]
    assert "1 with both ends on one net dropped" in lines[2]
    assert "2 of them in parallel with another and summed" in lines[2]
    assert lines[3:] == (CASES / "duo_merged.spice").read_text().splitlines()
    assert "11 extracted devices, 7 merged (7 in the schematic)" in text


def test_flat_schematic_names():
    circuit = extract.flatten_schematic(CASES / "duo.spice", "duo")
    assert circuit.ports == ["a", "y", "top", "vdd", "vss"]
    names = {item.name: (item.drain, item.gate, item.source, item.bulk) for item in circuit.transistors}
    assert names["xbuf_xfirst_xmn"] == ("xbuf_mid", "a", "xbuf_xfirst_tail", "vss")
    assert names["xbuf_xsecond_xmt"] == ("xbuf_xsecond_tail", "vdd", "vss", "vss")
    assert [(item.name, item.top, item.bottom) for item in circuit.mims] == [("xc1", "top", "y")]


def test_pa_unit_schematic_flattens_with_magic_names():
    circuit = extract.flatten_schematic(ROOT / "cells" / "pa_unit.spice", "pa_unit")
    nets = {net for item in circuit.transistors for net in (item.drain, item.gate, item.source, item.bulk)}
    assert "xstack_xstack_midp" in nets
    assert "xgp_m" in nets
    assert "xstack_xstack_xmp1" in {item.name for item in circuit.transistors}
    assert "xstack_xcap_xc1" in {item.name for item in circuit.mims}


# capacitance against Magic's

@pytest.mark.parametrize("femtofarads, passes", [(8.09, True), (8.11, False), (2.0, True), (4.06, True)])
def test_capacitance_against_magic(tmp_path, capsys, femtofarads, passes):
    print(f"duo holds 4.05 fF, Magic's stand-in {femtofarads} fF")
    code, text, out = run(tmp_path, "duo", CASES / "duo_pex.spice", magic=stand_in(tmp_path, femtofarads),
                          capsys=capsys)
    assert code == (0 if passes else 1)
    assert out.exists() == passes
    if not passes:
        assert "under half of the 8.11 fF" in text


def test_magic_without_capacitance_fails(tmp_path, capsys):
    code, text, out = run(tmp_path, "duo", CASES / "duo_pex.spice", magic=stand_in(tmp_path, 0), capsys=capsys)
    assert code == 1
    assert "holds no capacitance" in text
    assert not out.exists()


def test_magic_of_another_cell_fails(tmp_path, capsys):
    magic = stand_in(tmp_path, 5, cell="other")
    code, text, out = run(tmp_path, "duo", CASES / "duo_pex.spice", magic=magic, capsys=capsys)
    assert code == 1
    assert "no subcircuit duo" in text
    assert not out.exists()


# missing and garbled inputs

@pytest.mark.parametrize("case, words", [
    ("empty", "is empty"),
    ("comments_only", "is empty"),
    ("garbled_nets", "needs 4 nets, has 3"),
    ("garbled_width", "w='wide' is not a number"),
    ("garbled_ends", "has no .ends"),
    ("garbled_element", "element R1 is not read"),
    ("garbled_hierarchy", "instance of half, which is no kit device"),
    ("garbled_value", "needs two nets and a value"),
    ("garbled_cell", ".subckt other, expected fingers"),
    ("garbled_multiplier", "a multiplier is not read"),
    ("garbled_parameter", "parameter nrd of X$1 is not read"),
    ("garbled_area", "parameter as is missing"),
    ("garbled_continuation", "continuation with no line before it"),
])
def test_garbled_netlist_fails(tmp_path, capsys, case, words):
    out = tmp_path / "merged" / "fingers.spice"
    out.parent.mkdir()
    out.write_text("* left from an earlier run\n")
    code, text, out = run(tmp_path, "fingers", CASES / f"{case}.spice", capsys=capsys)
    assert code == 1
    assert "FAIL" in text and words in text
    assert not out.exists()
    assert not list(out.parent.iterdir())


def test_missing_netlist_fails(tmp_path, capsys):
    code, text, out = run(tmp_path, "fingers", tmp_path / "none.spice", capsys=capsys)
    assert code == 1
    assert "none.spice not found" in text
    assert not out.exists()


def test_missing_default_netlist_fails(tmp_path, capsys):
    out = tmp_path / "out.spice"
    out.write_text("* left from an earlier run\n")
    code = extract.main(["nosuchcell", "--out", str(out)])
    assert code == 1
    assert "0 klayout-pex netlists in build/views/nosuchcell/pex" in capsys.readouterr().out
    assert not out.exists()


@pytest.mark.parametrize("case, words", [
    ("garbled_schematic", "needs 4 nets, has 3"),
    ("garbled_schematic_model", "nosuchcell is neither a kit device nor a subcircuit"),
    ("garbled_schematic_fingers", "ng='1.5' is not a whole count"),
])
def test_garbled_schematic_fails(tmp_path, capsys, case, words):
    code, text, out = run(tmp_path, "fingers", CASES / "fingers_pex.spice", schematic=CASES / f"{case}.spice",
                          capsys=capsys)
    assert code == 1
    assert words in text
    assert not out.exists()


@pytest.mark.parametrize("which, words", [("schematic", "schematic"), ("magic", "Magic netlist")])
def test_missing_input_fails(tmp_path, capsys, which, words):
    code, text, out = run(tmp_path, "fingers", CASES / "fingers_pex.spice", capsys=capsys,
                          **{which: tmp_path / "none.spice"})
    assert code == 1
    assert words in text and "none.spice" in text and "not found" in text
    assert not out.exists()


# mismatches against the schematic

@pytest.mark.parametrize("name, replacements, words", [
    ("wrong_gate", [("X$8 \\$8 vdd vss", "X$8 \\$8 a vss")],
     "schematic device xbuf_xsecond_xmt (sg13_lv_nmos xbuf_xsecond_tail vdd vss vss, w=2u l=0.13u)"),
    ("wrong_width", [("X$10 vdd \\$5 y vdd sg13_lv_pmos w=3e-06", "X$10 vdd \\$5 y vdd sg13_lv_pmos w=4e-06")],
     "X$9 (sg13_lv_pmos vdd \\$5 y vdd, w=7u l=0.13u, 2 fingers)"),
    ("width_past_tolerance", [("X$10 vdd \\$5 y vdd sg13_lv_pmos w=3e-06",
                                "X$10 vdd \\$5 y vdd sg13_lv_pmos w=3.061e-06")], "w=6.061u"),
    ("swapped_plates", [("X$11 top y cap_cmim", "X$11 y top cap_cmim")], "X$11 (cap_cmim y top"),
    ("mim_size", [("cap_cmim w=5e-06", "cap_cmim w=5.2e-06")], "X$11 (cap_cmim top y, w=5.2u l=5u)"),
    ("no_port", [(".SUBCKT duo vss top y a vdd", ".SUBCKT duo vss y a vdd"), ("X$11 top", "X$11 \\$9"),
                 ("top vss 0.3f", "\\$9 vss 0.3f")], "schematic port top is no port of the extracted netlist"),
    ("extra_port", [(".SUBCKT duo vss top", ".SUBCKT duo vss en top")], "extracted port en is no port"),
    ("floating", [("Cext_8 ", "Cext_9 \\$12 vss 0.1f\nCext_8 ")], "layout net \\$12 carries parasitic capacitance"),
    ("twice", [("X$7 ", "X$6 ")], "device name X$6 is used twice"),
])
def test_mismatch_fails(tmp_path, capsys, name, replacements, words):
    pex = variant(tmp_path, f"duo_{name}.spice", CASES / "duo_pex.spice", *replacements)
    code, text, out = run(tmp_path, "duo", pex, capsys=capsys)
    assert code == 1
    assert words in text
    assert not out.exists()


def test_width_within_tolerance_passes(tmp_path, capsys):
    pex = variant(tmp_path, "duo_close.spice", CASES / "duo_pex.spice",
                  ("X$10 vdd \\$5 y vdd sg13_lv_pmos w=3e-06", "X$10 vdd \\$5 y vdd sg13_lv_pmos w=3.059e-06"))
    code, _, out = run(tmp_path, "duo", pex, capsys=capsys)
    assert code == 0
    assert "xbuf_xsecond_xmp y xbuf_mid vdd vdd sg13_lv_pmos w=6.059u" in out.read_text()


# pa_stack from its layout, with klayout-pex

@pytest.fixture(scope="module")
def pa_stack(tmp_path_factory):
    kpex = views.PEX_VENV / "bin" / "kpex"
    assert kpex.is_file(), (f"{kpex} is missing, and the pa_stack tests need klayout-pex: "
                            "run scripts/pex-venv.sh (it needs a Python 3.12)")
    folder = tmp_path_factory.mktemp("pa_stack")
    schematic = ROOT / "cells" / "pa_stack.spice"
    print("building pa_stack and extracting it with klayout-pex")
    blocks.build(folder, ["pa_stack"])
    pex = views.run_pex(folder / "pa_stack.gds", "pa_stack", schematic, run_dir=folder / "views")

    # Magic's netlist is not built here, so a stand-in holds the klayout-pex total.
    total = views.netlist_summary(pex, "pa_stack").capacitance_ff
    magic = stand_in(folder, total, cell="pa_stack", ports="VDDPA VPARK VMID VSSPA gp sl sh gn top")
    result = extract.extract("pa_stack", pex, schematic, magic, folder / "merged" / "pa_stack.spice")
    return folder, pex, result


def device_lines(path):
    found = {}
    for _, line in views.logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0][0] in "xX":
            positional, params = views.split_element(words, path)
            found[words[0]] = (positional[1:-1], positional[-1], params)
    return found


def test_pa_stack_merges_into_schematic_devices(pa_stack):
    _, pex, result = pa_stack
    schematic = extract.flatten_schematic(ROOT / "cells" / "pa_stack.spice", "pa_stack")
    print(f"pa_stack: {result.extracted} extracted devices, {result.merged} merged, "
          f"{result.capacitance_ff:.3f} fF in {result.capacitors} capacitors")
    assert result.merged == result.schematic == 7
    assert result.extracted > result.merged

    # compare every device with the schematic's
    found = device_lines(result.path)
    assert set(found) == {item.name for item in (*schematic.transistors, *schematic.mims)}
    for item in schematic.transistors:
        nets, model, params = found[item.name]
        assert nets == [item.drain, item.gate, item.source, item.bulk]
        assert model == item.model
        assert views.spice_number(params["w"]) == pytest.approx(item.w, rel=1e-6)
        assert int(params["ng"]) == item.ng
    text = result.path.read_text()
    assert f".subckt pa_stack {' '.join(schematic.ports)}" in text
    assert "$" not in text.split("\n", 1)[1]

    # keep every parasitic capacitor
    read = extract.read_extraction(pex, "pa_stack")
    kept = sum(item.farads for item in read.capacitors if item.first != item.second) * 1e15
    assert result.capacitance_ff == pytest.approx(kept, abs=1e-3)


def switching(folder, name, netlist):
    """Supply current in mA and top-plate fundamental in mV of pa_stack switching into 50 ohm."""
    kit = check_kit(KIT) / "libs.tech" / "ngspice"
    ports = re.search(r"^\.subckt\s+pa_stack\s+(.*)$", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)
    deck = (CASES / "switching.sp").read_text().format(
        models=kit / "models", osdi=kit / "osdi" / "psp103.osdi", netlist=Path(netlist).resolve(),
        instance=f"xdut {ports.group(1)} pa_stack", raw=f"{name}.raw")
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    assert code == 0, f"ngspice exited with {code}, see {folder / name}.log"
    plot = next(plot for plot in read_raw(folder / f"{name}.raw") if plot.name == TRANSIENT)
    time = plot.vectors["time"]
    stop = time[-1]
    start = stop - 8 / CARRIER_HZ
    supply = -unit.average(time, plot.vectors["i(vddpa)"], start, stop) * 1e3
    fundamental = abs(unit.fundamental(time, plot.vectors["v(top)"], CARRIER_HZ, start, stop)) * 1e3
    print(f"{name}: supply {supply:.4f} mA, top fundamental {fundamental:.3f} mV")
    return supply, fundamental


def resplit(text):
    """Every merged transistor split again into ng equal fingers."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or "ng=" not in line:
            lines.append(line)
            continue
        params = dict(word.split("=") for word in words[6:])
        count = int(params["ng"])
        for index in range(count):
            each = {key: (f"{views.spice_number(value) / count:.6g}" if key in ("w", "as", "ad", "ps", "pd")
                          else value) for key, value in params.items()}
            each["ng"] = "1"
            lines.append(" ".join([f"{words[0]}_{index}", *words[1:6], *(f"{k}={v}" for k, v in each.items())]))
    return "\n".join(lines) + "\n"


def post_layout(text):
    """Every klayout-pex transistor with pre_layout=0, as the merged netlist and Magic's carry it."""
    lines, inside = [], False
    for line in text.splitlines():
        if inside and not line.startswith("+"):
            lines.append("+ pre_layout=0")
            inside = False
        lines.append(line)
        if line[:1] in "xX" and "sg13_lv_" in line:
            inside = True
    if inside:
        lines.append("+ pre_layout=0")
    return "\n".join(lines) + "\n"


def test_pa_stack_switching_agrees(pa_stack):
    folder, pex, result = pa_stack
    print("pa_stack switching at 2.4 GHz into 50 ohm, tt")
    split = resplit(result.path.read_text())
    (folder / "resplit.spice").write_text(split)
    (folder / "doubled.spice").write_text(re.sub(r"^(xstack_xmn1_\d+ .* w=)(\S+)",
                                                 lambda found: found.group(1) + f"{2 * float(found.group(2)):.6g}",
                                                 split, flags=re.MULTILINE))
    (folder / "swapped.spice").write_text(re.sub(r"^(xstack_xmp1_\d+ \S+) gp ", r"\1 gn ",
                                                 re.sub(r"^(xstack_xmn1_\d+ \S+) gn ", r"\1 gp ", split,
                                                        flags=re.MULTILINE), flags=re.MULTILINE))
    (folder / "fingers.spice").write_text(post_layout(Path(pex).read_text()))
    fingers = switching(folder, "fingers", folder / "fingers.spice")
    merged = switching(folder, "merged", result.path)
    again = switching(folder, "resplit", folder / "resplit.spice")
    doubled = switching(folder, "doubled", folder / "doubled.spice")
    swapped = switching(folder, "swapped", folder / "swapped.spice")

    # The merged netlist split again gives the per-finger figures.
    assert again == pytest.approx(fingers, rel=2e-3)

    # A doubled width or exchanged drives shows.
    for wrong in (doubled, swapped):
        assert max(abs(wrong[index] / fingers[index] - 1) for index in range(2)) > 0.03

    # The kit's model gives an ng-finger device less fringe capacitance than ng single fingers.
    assert 0.85 < merged[0] / fingers[0] < 1.0
    assert merged[1] == pytest.approx(fingers[1], rel=0.02)
