"""Compares build/gds/core.gds with the core's schematic in the kit's KLayout LVS deck."""
import collections
import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
BLOCKS = ["pair", "bank", "varactor"]
PORTS = "tank_p tank_n vtune ivar code0 code1 code2 code3 code4 code5 vbn vdd vss"
WELLS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0)}
# from the contact up, each layer joined to the next; a metal's labels are on datatype 25
CONDUCTORS = [("Cont", 6), ("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30),
              ("Via3", 49), ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
              ("TopVia2", 133), ("TopMetal2", 134)]


def flat_core():
    """The core as one subcircuit: the blocks share their port names with the core and no inner names."""
    body = []
    for block in BLOCKS:
        for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
            # the deck's extraction drops a capacitor with both plates on one net (the bank's dummies)
            if line.startswith("X") and " cap_cmim" in line and line.split()[1] == line.split()[2]:
                continue
            if line.startswith("X"):
                # The deck ties an isolbox's isolation terminal (nBuLay) to no layer, so it always comes
                # out as a net of its own; the schematic gets the same so the rest can be compared.
                line = re.sub(r"^(XI(\w+) \w+) vdd (\w+ isolbox)", r"\1 isolation_\2 \3", line)
                # the deck's reader takes kit devices by their element letter, not as subcircuit calls
                letter = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C", "rppd": "R", "rhigh": "R",
                          "isolbox": "D"}[next(word for word in line.split() if "=" not in word and word in
                                               ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh", "isolbox"))]
                body.append(letter + line[1:].split("$")[0].rstrip())
    return "\n".join([f".subckt core {PORTS}", *body, ".ends core", ""])


def run(folder):
    """Runs the deck in folder; returns its outcome line and the database it wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "core.cdl"
    netlist.write_text(flat_core())
    log = folder / "lvs.log"
    shutil.rmtree(folder / "run", ignore_errors=True)
    with log.open("w") as out:
        subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), str(DECK),
                        f"--layout={ROOT / 'build' / 'gds' / 'core.gds'}", f"--netlist={netlist}",
                        f"--run_dir={folder / 'run'}", "--topcell=core"], stdout=out, stderr=subprocess.STDOUT)
    outcome = [line for line in log.read_text().splitlines() if "Outcome" in line]
    database = folder / "run" / "core.lvsdb"
    if not outcome or not database.exists():
        sys.exit(f"no outcome or no database from the deck, see {log}")
    return outcome[-1].split("|")[-2].strip(), database


def ring_failures(gds):
    """Traces each isolated well's ring, from the contacts on its N+ through the metals, to the vdd label.

    The kit's deck joins nBuLay to no layer and takes the ring's N+ as part of the isolbox, so nothing in its
    comparison ties the isolated well to a supply. Returns report lines and failures.
    """
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(-1, True)
    trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, number in CONDUCTORS:
        layers[name] = trace.make_layer(layout.layer(number, 0), name)
        trace.connect(layers[name])
        if name.startswith(("Metal", "TopMetal")):
            labels = trace.make_text_layer(layout.layer(number, 25), f"{name}_label")
            trace.connect(layers[name], labels)
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        trace.connect(layers[lower[0]], layers[upper[0]])
    trace.extract_netlist()

    drawn = {name: db.Region(top.shapes(layout.layer(*number))).merged() for name, number in WELLS.items()}
    contacts = db.Region(top.shapes(layout.layer(6, 0))).merged()
    nplus = drawn["Activ"] - drawn["pSD"]
    circuit = trace.netlist().circuit_by_name(top.name)
    if circuit is None or circuit.net_by_name("vdd") is None:
        return [], ["no vdd label in the layout"]
    buried = list(drawn["nBuLay"].each())
    if not buried:
        return [], ["no isolated well (nBuLay) in the layout"]

    lines, failures = [], []
    for polygon in buried:
        where = polygon.bbox().center().to_dtype(layout.dbu)
        title = f"isolated well at ({where.x:.1f}, {where.y:.1f})"
        ring = drawn["NWell"].interacting(db.Region(polygon))
        if ring.is_empty():
            failures.append(f"{title}: no NWell ring over its nBuLay")
            continue
        ring_contacts = list(contacts.interacting(nplus & ring).each())
        if not ring_contacts:
            failures.append(f"{title}: no contact on its ring")
            continue
        nets = collections.Counter()
        for contact in ring_contacts:
            net = trace.probe_net(layers["Cont"], contact.bbox().center())
            nets["no net" if net is None else net.expanded_name()] += 1
        if set(nets) == {"vdd"}:
            lines.append(f"{title}: {len(ring_contacts)} ring contacts, all on vdd")
        else:
            stray = ", ".join(f"{count} on {net}" for net, count in sorted(nets.items()) if net != "vdd")
            failures.append(f"{title}: of {len(ring_contacts)} ring contacts {stray}, not vdd")
    return lines, failures


def fingers(device):
    """Gates of one drawn MOS: the deck extracts each finger as a device and joins them into one."""
    if device.device_abstract is None:
        sys.exit(f"no drawn gate for the extracted {device.device_class().name} {device.expanded_name()}")
    return 1 + sum(1 for _ in device.each_combined_abstract())


def schematic_fingers(netlist):
    """Finger counts of the schematic's MOS devices by the name the deck gives them."""
    counts = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("M") and any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words):
            name = words[0][1:].upper()
            if name in counts:
                sys.exit(f"two MOS devices named {words[0]} in {netlist}")
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if not values.get("ng", "1").isdigit():
                sys.exit(f"no finger count in {netlist}: {line}")
            counts[name] = int(values.get("ng", "1"))
    return counts


def finger_failures(lvs, netlist):
    """Each paired MOS must have as many fingers drawn as its ng in the schematic; the deck compares
    total width alone."""
    schematic = schematic_fingers(netlist)
    failures, checked = [], 0
    xref = lvs.xref()
    for circuits in xref.each_circuit_pair():
        for pair in xref.each_device_pair(circuits):
            drawn, wanted = pair.first(), pair.second()
            if drawn is None or wanted is None or not drawn.device_class().name.startswith("sg13_lv"):
                continue
            if wanted.name not in schematic:
                failures.append(f"{wanted.name} is not a MOS of {netlist.name}")
                continue
            checked += 1
            count = fingers(drawn)
            if count != schematic[wanted.name]:
                failures.append(f"{wanted.name}: {count} fingers drawn, ng={schematic[wanted.name]} in the schematic")
    if checked == 0:
        failures.append("no MOS device paired with the schematic")
    return [] if failures else [f"fingers of {checked} MOS devices as the schematic's ng"], failures


def main():
    folder = ROOT / "build" / "lvs"
    outcome, database = run(folder)
    print(outcome)
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    lines, failures = ring_failures(ROOT / "build" / "gds" / "core.gds")
    more_lines, more_failures = finger_failures(lvs, folder / "core.cdl")
    for line in lines + more_lines:
        print(line)
    for failure in failures + more_failures:
        print(f"FAIL {failure}")
    if "PASS" not in outcome or "FAIL" in outcome or failures or more_failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
