"""Writes build/extracted/core_wiring.spice, the core as drawn: the devices and nets that the kit's KLayout
deck extracts from build/gds/core.gds, the isolbox wells put back on vdd once their rings are traced to it,
and the wiring capacitance that Magic finds between those nets.

Magic can't extract the kit's isolbox as a device, so the core carries this netlist as its own extraction.
"""
import json
import collections
import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lvs_core  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "core.gds"
OUT = ROOT / "build" / "extracted" / "core_wiring.spice"

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
MAGIC_RC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_SCRIPT = """crashbackups stop
drc off
gds readonly true
gds read {gds}
load core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
quit -noprompt
"""
MAGIC_UNIT = 0.005  # um, Magic's internal unit on this kit


def metal_layers(lvs, layout):
    """The deck's own layer for each metal, found by its shapes."""
    found = {}
    drawn = {name: db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*number))).merged()
             for name, number in METALS.items()}
    for index in lvs.layer_names():
        region = lvs.layer_by_name(index).merged()
        for name, shapes in drawn.items():
            if name not in found and not shapes.is_empty() and (region ^ shapes).is_empty():
                found[name] = lvs.layer_by_name(index)
    missing = [name for name in METALS if name not in found]
    if missing:
        sys.exit(f"no layer of the deck holds {missing}")
    return found


def magic_capacitors(folder):
    """Every capacitor that Magic extracts from the layout, as (node, node, fF)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=GDS))
    with (folder / "magic.log").open("w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), "extract.tcl"], cwd=folder,
                       stdout=log, stderr=subprocess.STDOUT, timeout=600)
    netlist = folder / "magic.spice"
    if not netlist.exists():
        sys.exit(f"Magic wrote no netlist, see {folder / 'magic.log'}")
    capacitors = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("C") and len(words) >= 4:
            capacitors.append((words[1], words[2], float(words[3].rstrip("fF"))))
    if not capacitors:
        sys.exit(f"no capacitor in {netlist}")
    return capacitors


def labelled(net):
    return bool(net.name) and not net.name.startswith("$")


def main():
    # We put each isolbox's nBuLay on vdd below, so every isolated well's ring must reach vdd. An open ring
    # is a net the deck drops, which would otherwise stop the metal search with a puzzling message.
    _, failures = lvs_core.ring_failures(GDS)
    if failures:
        sys.exit("\n".join(failures))

    layout = db.Layout()
    layout.read(str(GDS))
    _, database = lvs_core.run(ROOT / "build" / "extracted" / "lvs")
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    metals = metal_layers(lvs, layout)
    circuit = lvs.netlist().circuit_by_name("core")

    # net names: the labels give the ports, the drawing's probe points the inner nets, named as the
    # schematic's hierarchy (xpair.source_p) so that a testbench probes them as it does the schematic
    names = {}
    for net, (metal, x, y) in json.loads(GDS.with_name("core_nets.json").read_text()).items():
        found = lvs.probe_net(metals[metal], db.DPoint(x, y).to_itype(layout.dbu))
        if found is None:
            sys.exit(f"no {metal} at ({x}, {y}) for {net}")
        if labelled(found):
            sys.exit(f"{net} at ({x}, {y}) is on the labelled net {found.name}")
        names[found.cluster_id] = net

    # the deck leaves each isolbox's nBuLay on a net of its own; its ring was traced to vdd above
    for device in circuit.each_device():
        if device.device_class().name == "isolbox":
            names[device.net_for_terminal(device.device_class().terminal_id("I")).cluster_id] = "vdd"

    def name(net):
        return net.name if labelled(net) else names.get(net.cluster_id, f"n{net.cluster_id}")

    ports = lvs_core.PORTS.split()
    missing = [port for port in ports if circuit.net_by_name(port) is None]
    if missing:
        sys.exit(f"ports without a label in the layout: {missing}")

    # devices as drawn, in the kit's subcircuit form; merged unit capacitors are written out one by one
    lines = ["* core as drawn: devices and nets from build/gds/core.gds, with Magic's wiring capacitance",
             f".subckt core {' '.join(ports)}"]
    count = 0
    for device in circuit.each_device():
        kind = device.device_class().name
        terminal = {t.name: name(device.net_for_terminal(t.id())) for t in device.device_class().terminal_definitions()}
        value = {p.name: device.parameter(p.name) for p in device.device_class().parameter_definitions()}
        count += 1
        if kind.startswith("sg13_lv"):
            size = (round(value["W"], 3), round(value["L"], 3))
            lines.append(f"XM{count} {terminal['D']} {terminal['G']} {terminal['S']} {terminal['B']} {kind} "
                         f"w={size[0]:g}u l={size[1]:g}u ng={lvs_core.fingers(device)} "
                         f"as={value['AS']:g}p ad={value['AD']:g}p "
                         f"ps={value['PS']:g}u pd={value['PD']:g}u")
        elif kind == "cap_cmim":
            for unit in range(round(value["m"])):
                lines.append(f"XC{count}_{unit} {terminal['mim_top']} {terminal['mim_btm']} cap_cmim "
                             f"w={value['w']:g}u l={value['l']:g}u")
        elif kind in ("rppd", "rhigh"):
            lines.append(f"XR{count} {terminal[kind + '_1']} {terminal[kind + '_2']} {terminal[kind + '_sub']} {kind} "
                         f"w={value['w']:g}u l={value['l']:g}u")
        elif kind == "isolbox":
            # The deck joins the well's nBuLay to no layer; its ring was traced to vdd first.
            half = value["p"] / 4
            side = math.sqrt(max(half * half - value["a"], 0.0))
            lines.append(f"XI{count} {terminal['S']} vdd {terminal['Bn']} isolbox "
                         f"w={half - side:.2f}u l={half + side:.2f}u")
        else:
            sys.exit(f"no netlist form for a drawn {kind}")

    # Magic's capacitors, each of its nodes found in the deck's nets by the point that names it. A node
    # inside a resistor PCell is the resistor's body, which is on no net: its capacitors go to vss.
    def net_of(node):
        if circuit.net_by_name(node) is not None:
            return node
        match = re.fullmatch(r"(\w+?)_(n?\d+)_(n?\d+)#", node)
        if not match:
            return "vss" if re.match(r"(rppd|rhigh)[$\w]*/", node) else None
        kind, x, y = match.group(1), *(int(v.replace("n", "-")) * MAGIC_UNIT for v in match.groups()[1:])
        # the name gives the lower left corner of one of the node's tiles, so look just inside it
        point = db.DPoint(x + 0.002, y + 0.002).to_itype(layout.dbu)
        layers = [metals["Metal1"]] if kind == "m1" else [lvs.layer_by_name(n) for n in lvs.layer_names()]
        found = {name(net) for net in (lvs.probe_net(region, point) for region in layers) if net is not None}
        if len(found) > 1:
            found.discard("vss")  # the substrate lies under every point
        if len(found) > 1:
            found.discard("vdd")  # and an isolated well over its nBuLay
        return found.pop() if len(found) == 1 else None

    wiring = collections.Counter()
    nodes = {}
    for first, second, value in magic_capacitors(ROOT / "build" / "extracted" / "magic"):
        for node in (first, second):
            if node not in nodes:
                nodes[node] = net_of(node)
                if nodes[node] is None:
                    sys.exit(f"Magic's node {node} is on no net of the layout")
        pair = tuple(sorted((nodes[first], nodes[second])))
        if pair[0] != pair[1]:
            wiring[pair] += value
    for index, ((first, second), value) in enumerate(sorted(wiring.items())):
        lines.append(f"Cwire{index} {first} {second} {value:.4f}f")
    lines += [".ends core", ""]
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines))
    for net in ("tank_p", "tank_n"):
        print(f"wiring_{net}_ff = {sum(v for pair, v in wiring.items() if net in pair):.2f}")
    print(f"wiring_total_ff = {sum(wiring.values()):.1f}")


if __name__ == "__main__":
    main()
