"""The core's LVS stand-in: its well-ring trace and finger counts, run under $PYTHON_EXE (klayout module)."""
import json
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Each small case draws boxes (layer, datatype, x1, y1, x2, y2 in um) and labels (layer, text, x, y) into
# one cell, writes it and prints what ring_failures() gives.
RING_DRIVER = """
import json, sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import lvs_core
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
boxes, labels = json.loads(sys.argv[2])
for layer, datatype, x1, y1, x2, y2 in boxes:
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
for layer, text, x, y in labels:
    cell.shapes(layout.layer(layer, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
layout.write(sys.argv[3])
print(json.dumps(lvs_core.ring_failures(sys.argv[3])))
"""

FINGER_DRIVER = """
import json, sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import lvs_core
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[2])
xref = lvs.xref()
counts = {}
for circuits in xref.each_circuit_pair():
    for pair in xref.each_device_pair(circuits):
        if pair.first() is not None and pair.first().device_class().name.startswith("sg13_lv"):
            counts[pair.second().name] = lvs_core.fingers(pair.first())
print(json.dumps(counts))
"""


def python():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set; the layout steps need its klayout module")
    return executable


def run(arguments, folder):
    return subprocess.run([python(), *arguments], cwd=folder, capture_output=True, text=True)


def lvs_on_copy(folder, patch=None):
    """Draws the core from a copy of the scripts and circuits, with a test patch applied, and runs the
    stand-in there."""
    for name in ("scripts", "circuits"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=folder, check=True, capture_output=True)
    draw = run(["scripts/draw_core.py"], folder)
    if draw.returncode != 0:
        pytest.fail(f"the core could not be drawn: {(draw.stdout + draw.stderr).strip()[-400:]}")
    return run(["scripts/lvs_core.py"], folder)


@pytest.fixture(scope="module")
def drawn_core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    return folder, lvs_on_copy(folder)


def failures(result):
    return [line[5:] for line in result.stdout.splitlines() if line.startswith("FAIL ")]


def test_drawn_core_passes(drawn_core):
    _, result = drawn_core
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS (netlists match)" in result.stdout
    assert "isolated well at (-31.6, 104.0): 64 ring contacts, all on vdd" in result.stdout
    assert "isolated well at (31.6, 104.0): 64 ring contacts, all on vdd" in result.stdout
    assert "fingers of 24 MOS devices as the schematic's ng" in result.stdout


def test_fingers_of_the_drawn_core(drawn_core):
    folder, _ = drawn_core
    read = run(["-c", FINGER_DRIVER, str(folder / "scripts"), str(folder / "build/lvs/run/core.lvsdb")], folder)
    assert read.returncode == 0, read.stderr
    counts = json.loads(read.stdout)
    expected = {"MP": 28, "MN": 28, "MTP": 55, "MTN": 55, "MVP": 6, "MVN": 6}
    expected.update({f"MS{bit}": max(1, 2 ** bit // 2) for bit in range(6)})
    expected.update({f"MB{kind}{bit}": 1 for kind in "NP" for bit in range(6)})
    assert counts == expected


def test_open_rings_are_reported(tmp_path):
    result = lvs_on_copy(tmp_path, "ring_open.patch")
    assert result.returncode == 1
    found = failures(result)
    assert len(found) == 2, result.stdout
    assert found[0].startswith("isolated well at (-31.6, 104.0): of 64 ring contacts 64 on $")
    assert found[0].endswith(", not vdd")
    assert found[1] == "isolated well at (31.6, 104.0): no contact on its ring"


def test_fingers_unlike_the_schematic_are_reported(tmp_path):
    result = lvs_on_copy(tmp_path, "varactor_fingers.patch")
    assert result.returncode == 1
    assert failures(result) == ["MVP: 12 fingers drawn, ng=6 in the schematic"]


def ring_case(tmp_path, boxes, labels):
    result = run(["-c", RING_DRIVER, str(ROOT / "scripts"), json.dumps([boxes, labels]),
                  str(tmp_path / "case.gds")], tmp_path)
    if result.returncode != 0:
        pytest.fail(f"{python()} could not trace the case: {result.stderr.strip()[-400:]}")
    return json.loads(result.stdout)


# an isolated well with an N+ strip on the left side of its ring, four contacts and a Metal1 strap
WELL = [(32, 0, 0, 0, 20, 20), (31, 0, -1, -1, 1, 21), (31, 0, 19, -1, 21, 21), (31, 0, -1, -1, 21, 1),
        (31, 0, -1, 19, 21, 21), (1, 0, -0.6, 2, 0.6, 18), (8, 0, -0.5, 2, 0.5, 18)]
WELL += [(6, 0, -0.08, y - 0.08, 0.08, y + 0.08) for y in (4, 8, 12, 16)]


def test_small_ring_on_vdd(tmp_path):
    lines, found = ring_case(tmp_path, WELL, [(8, "vdd", 0, 10)])
    assert found == []
    assert lines == ["isolated well at (10.0, 10.0): 4 ring contacts, all on vdd"]


def test_small_ring_strapped_apart_from_vdd(tmp_path):
    # vdd labels a Metal1 strip beside the strap, and one contact has no metal
    boxes = [box for box in WELL if box != (8, 0, -0.5, 2, 0.5, 18)]
    boxes += [(8, 0, -0.5, 2, 0.5, 14), (8, 0, 3, 2, 4, 18)]
    lines, found = ring_case(tmp_path, boxes, [(8, "vdd", 3.5, 10)])
    assert lines == []
    assert len(found) == 1
    assert found[0].startswith("isolated well at (10.0, 10.0): of 4 ring contacts ")
    assert "3 on $" in found[0] and "1 on $" in found[0] and found[0].endswith(", not vdd")


def test_small_ring_without_label_or_well(tmp_path):
    assert ring_case(tmp_path, WELL, []) == [[], ["no vdd label in the layout"]]
    assert ring_case(tmp_path, WELL[1:], [(8, "vdd", 0, 10)]) == [[], ["no isolated well (nBuLay) in the layout"]]
    # contacts on P+ do not tie the well
    lines, found = ring_case(tmp_path, WELL + [(14, 0, -0.7, 1.9, 0.7, 18.1)], [(8, "vdd", 0, 10)])
    assert found == ["isolated well at (10.0, 10.0): no contact on its ring"]


def test_finger_count_needs_a_drawn_gate(tmp_path):
    driver = """
import sys
sys.path.insert(0, sys.argv[1])
import klayout.db as db
import lvs_core
netlist = db.Netlist()
kind = db.DeviceClassMOS4Transistor()
kind.name = "sg13_lv_nmos"
netlist.add(kind)
circuit = db.Circuit()
netlist.add(circuit)
lvs_core.fingers(circuit.create_device(kind, "M1"))
"""
    result = run(["-c", driver, str(ROOT / "scripts")], tmp_path)
    assert result.returncode != 0
    assert "no drawn gate" in result.stderr


def test_schematic_finger_counts(tmp_path):
    driver = """
import json, pathlib, sys
sys.path.insert(0, sys.argv[1])
import lvs_core
print(json.dumps(lvs_core.schematic_fingers(pathlib.Path(sys.argv[2]))))
"""
    good = tmp_path / "good.cdl"
    good.write_text(".subckt core a b\nMMp a b a a sg13_lv_nmos w=308u l=0.13u ng=28\n"
                    "MMbp0 a b a a sg13_lv_pmos w=0.5u l=0.13u\nRRtop a b a rppd w=0.5u l=40u\n.ends core\n")
    result = run(["-c", driver, str(ROOT / "scripts"), str(good)], tmp_path)
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == {"MP": 28, "MBP0": 1}
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text("MMp a b a a sg13_lv_nmos w=308u l=0.13u ng=2x8\n")
    doubled = tmp_path / "doubled.cdl"
    doubled.write_text("MMp a b a a sg13_lv_nmos w=1u l=0.13u\nMMP a b a a sg13_lv_nmos w=1u l=0.13u\n")
    for netlist, message in ((garbled, "no finger count"), (doubled, "two MOS devices")):
        result = run(["-c", driver, str(ROOT / "scripts"), str(netlist)], tmp_path)
        assert result.returncode != 0
        assert message in result.stderr
