"""Tuning-noise bench: noise on the varactor gates, their drop under the swing, and their settling from enable."""
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, noise, spicerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
VARACTOR = "xdut.xcore.xvaractor"
CODE = 31
DROP_CODES = [0, 63]
DROP_VTUNE = 0.2
POINTS = {"100k": 100e3, "1m": 1e6}
SETTLE_TOLERANCE = 4e-3
T_ENABLE = 1e-6
SETTLE_STOP = 1.02e-3
SUPPLY = (1.14, 1.26)
ENABLE_CODE = 0
ENABLE_VTUNE = [1.0, 0.2]
T_ENABLE_EDGE = 5e-9
# the oxide peaks as the swing overshoots, about 33 ns after enable at slow_cold, and holds within 2 mV of that
ENABLE_STOP = 150e-9
# power-up: supply, reference and rails ramped in 10 us with en tied high, then the macro started with
# the gate bias where the ramp leaves it once the tails carry 90% of their current
RAMP = 10e-6
TAILS_UP = 0.9
POWERUP_VTUNE = 1.0
POWERUP_STOP = 150e-9

# the gate current's path: the bias block's filter resistor, then one gate resistor a side
FILTER = ("replica", "ivar")
GATE_RESISTORS = {"p": ("ivar", "gate_p"), "n": ("ivar", "gate_n")}
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
# where the varactor devices sit: in their block on the schematic, flat in the core once it is drawn
CORE_PATHS = {"varactor": "xdut.xcore.xvaractor", "core": "xdut.xcore"}


def sources(vtune, enable):
    """Supply, reference, enable and tuning sources for decks that instance the blocks without the macro."""
    return ["Vdd vdd 0 {vdd}", *spicerun.reference_sources(), f"Ven en_drive 0 {enable}", "Ren en_drive en 1k",
            f"Vtune vtune_drive 0 {vtune}", "Rtune vtune_drive vtune 1k"]


def resistor(netlist, ends):
    """Model and size of the one kit resistor between the two named nets.

    The drawn core comes back flat, with its inner nets named after the blocks (xvaractor.gate_p) and its
    devices numbered, so the resistor is found by its two ends wherever it sits.
    """
    found = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) < 4 or nodes[-1] not in RESISTOR_MODELS:
            continue
        if {node.rsplit(".", 1)[-1] for node in nodes[:2]} == set(ends):
            found.append((nodes[-1], " ".join(field for field in fields if "=" in field)))
    if len(found) != 1:
        raise spicerun.SimulationError(f"{len(found)} resistors between {' and '.join(ends)} in {netlist}, need one")
    return found[0]


def noise_deck(header, netlist, resistors):
    gate_p, gate_n, channel = (f"{VARACTOR}.{node}" for node in ("gate_p", "gate_n", "channel"))
    lines = [
        "* tuning noise: varactor gates against their channel, enabled macro",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/skirttrim.spice'}",
        f".param code={CODE}",
        *spicerun.macro_bench(vtune="0.6 ac 1"),
        "* mean of the two gates, linear so .noise keeps it",
        f"Ehalf half 0 {gate_p} 0 0.5",
        f"Emean gate_mean half {gate_n} 0 0.5",
        "* copies of the gate current's series resistors, each across 1 V",
    ]
    for index, (model, size) in enumerate(resistors):
        lines += [f"XRcopy{index} copy{index} 0 0 {model} {size}", f"Vcopy{index} copy{index} 0 1"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for index in range(len(resistors)):
        lines.append(f"let r{index} = -1/i(Vcopy{index})")
        lines.append(f"echo resistor{index} $&r{index}")
    lines += [
        f"noise v(gate_mean,{channel}) Vtune dec 20 10k 10meg",
        "setplot noise1",
        "wrdata gates_noise.txt onoise_spectrum",
        "noise v(xdut.ivar) Vtune dec 20 10k 10meg",
        "setplot noise3",
        "wrdata bias_noise.txt onoise_spectrum",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist):
    """Bias and core from enable with the core's tails held off, so the tank on its coil stays still.

    The core is instanced whole, because once it is drawn the varactor is no block of its own.
    """
    return "\n".join([
        "* tuning bias settling from enable",
        f".include {header}",
        f".include {netlist}",
        *sources("0.6", f"pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 100e-12:g} {{vdd}})"),
        "Xcoil tank_p tank_n vdd coil",
        "Xbias iref en vbn_unused vbf vbb vbd ivar vcm vdd 0 bias",
        "Xcore tank_p tank_n vtune ivar 0 0 0 0 0 0 0 vdd 0 core",
        "* bias lines as loaded in the macro",
        "XWvar ivar 0 cparasitic c=20f",
        "XWtune vtune 0 cparasitic c=20f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(xcore.xvaractor.gate_p) v(xcore.xvaractor.gate_n)",
        f"tran 200n {SETTLE_STOP:g} 0 1u",
        "let gate_p = v(xcore.xvaractor.gate_p)",
        "let gate_n = v(xcore.xvaractor.gate_n)",
        "wrdata settle.txt gate_p gate_n",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def enable_deck(header, netlist):
    """The macro from enable at code 0, kicked once its tails are up, at each end of the tuning range."""
    gate_p, gate_n, channel = (f"v({VARACTOR}.{node})" for node in ("gate_p", "gate_n", "channel"))
    kick = T_ENABLE_EDGE + 5e-9
    lines = [
        "* varactor oxide from enable",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/skirttrim.spice'}",
        f".options {spicerun.OPTIONS}",
        f".param code={ENABLE_CODE} tune={ENABLE_VTUNE[0]:g}",
        *spicerun.macro_bench(enable=f"pwl(0 0 {T_ENABLE_EDGE:g} 0 {T_ENABLE_EDGE + 100e-12:g} {{vdd}})"),
        "* kick: 0.3 pC into the tank",
        f"Ikick xdut.tank_n xdut.tank_p pulse(0 1m {kick:g} 0.1n 0.1n 0.1n 1)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for vtune in ENABLE_VTUNE:
        step = f"{spicerun.STEP * 1e12:g}p"
        lines += [
            f"alterparam tune={vtune:g}",
            "reset",
            f"save {gate_p} {gate_n} {channel}",
            f"tran {step} {ENABLE_STOP:g} 0 {step}",
            f"let oxide_p = {gate_p} - {channel}",
            f"let oxide_n = {gate_n} - {channel}",
            f"wrdata enable_{vtune:g}.txt oxide_p oxide_n",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def powerup_deck(header, netlist):
    """Bias and core (tails off) from a supply ramp with en tied high; two copies of the core's tails,
    drains on the supply, load the tails' bias line and show when the tank would start."""
    tail = spicerun.find_device(netlist, "source_p", "vbn", "vss")
    ramp = f"pwl(0 0 {RAMP:g} {{vdd}})"
    return "\n".join([
        "* tuning bias settling from supply power-up",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {ramp}",
        f"Iref vdd iref pwl(0 0 {RAMP:g} 50u)",
        "Rref iref 0 1meg",
        "Cref iref 0 0.5p",
        "Ren vdd en 1k",
        "Vtune vtune_drive 0 0.6",
        "Rtune vtune_drive vtune 1k",
        "Xcoil tank_p tank_n vdd coil",
        "Xbias iref en vbn vbf vbb vbd ivar vcm vdd 0 bias",
        "Xcore tank_p tank_n vtune ivar 0 0 0 0 0 0 0 vdd 0 core",
        "* the core's tails as a load on their bias line",
        "Vtails vdd tails 0",
        f"XMtail_p tails vbn 0 0 sg13_lv_nmos {tail}",
        f"XMtail_n tails vbn 0 0 sg13_lv_nmos {tail}",
        "* bias lines as loaded in the macro",
        "XWvar ivar 0 cparasitic c=20f",
        "XWbn vbn 0 cparasitic c=30f",
        "XWtune vtune 0 cparasitic c=20f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(xcore.xvaractor.gate_p) v(xcore.xvaractor.gate_n) i(Vtails)",
        f"tran 200n {SETTLE_STOP:g} 0 1u",
        "let gate_p = v(xcore.xvaractor.gate_p)",
        "let gate_n = v(xcore.xvaractor.gate_n)",
        "let tails = i(Vtails)",
        "wrdata powerup.txt gate_p gate_n tails",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def powerup_oxide_deck(header, netlist, gate_bias):
    """The macro with en tied high, started at vtune 1.0 V with the gate bias held where the power-up
    leaves it when the tails come up; the filter then charges on its own."""
    gate_p, gate_n, channel = (f"v({VARACTOR}.{node})" for node in ("gate_p", "gate_n", "channel"))
    step = f"{spicerun.STEP * 1e12:g}p"
    return "\n".join([
        "* varactor oxide from power-up",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/skirttrim.spice'}",
        f".options {spicerun.OPTIONS}",
        f".param code={ENABLE_CODE} tune={POWERUP_VTUNE:g}",
        *spicerun.macro_bench(),
        f".ic v(xdut.ivar)={gate_bias:.6g}",
        "* kick: 0.3 pC into the tank",
        "Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.1n 0.1n 0.1n 0.1n 1)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {gate_p} {gate_n} {channel}",
        f"tran {step} {POWERUP_STOP:g} 0 {step}",
        f"let oxide_p = {gate_p} - {channel}",
        f"let oxide_n = {gate_n} - {channel}",
        "wrdata powerup_oxide.txt oxide_p oxide_n",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def supply_deck(header, netlist):
    """Bias and core (tails off) at their operating point with the supply swept over the specification's range."""
    return "\n".join([
        "* tuning bias against the supply",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 50u",
        "Rref iref 0 1meg",
        "Ren vdd en 1k",
        "Vtune vtune_drive 0 0.6",
        "Rtune vtune_drive vtune 1k",
        "Xcoil tank_p tank_n vdd coil",
        "Xbias iref en vbn_unused vbf vbb vbd ivar vcm vdd 0 bias",
        "Xcore tank_p tank_n vtune ivar 0 0 0 0 0 0 0 vdd 0 core",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vdd {SUPPLY[0]:g} {SUPPLY[1]:g} 0.01",
        "let gate_bias = v(ivar)",
        "wrdata supply.txt gate_bias",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def varactor_device(netlist, side):
    """Path of the varactor device whose gate is gate_p or gate_n, in the block or in the flat drawn core."""
    found, cell = [], None
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields[:1] == [".subckt"]:
            cell = fields[1]
        elif fields and fields[0][0].lower() == "x" and "sg13_lv_nmos" in fields and cell in CORE_PATHS:
            drain, gate, source = (node.rsplit(".", 1)[-1] for node in fields[1:4])
            if gate == f"gate_{side}" and drain == source == "channel":
                found.append(f"{CORE_PATHS[cell]}.{fields[0].lower()}")
    if len(found) != 1:
        raise spicerun.SimulationError(f"{len(found)} varactor devices on gate_{side} in {netlist}, need one")
    return found[0]


def gate_current(folder, header, netlist):
    """Mean static gate current of each varactor, settled and oscillating, at the low tuning end."""
    probes = {f"gate_current_{side}": f"@n.{varactor_device(netlist, side)}.nsg13_lv_nmos[ige]" for side in "pn"}
    # Read after four gate time constants, because at ff, res wcs and -40 C the tone still moved by 26 kHz
    # between the halves of the first plateau's window.
    spicerun.run(folder, spicerun.deck(header, netlist, DROP_CODES, [DROP_VTUNE], saves=list(probes.values()),
                                       probes=probes, first=spicerun.LONG_PLATEAU), name="gate_current")
    (start, stop), = spicerun.plateau_times([DROP_VTUNE], first=spicerun.LONG_PLATEAU)
    currents = []
    for code in DROP_CODES:
        wave = measure.read_wrdata(folder / f"code{code}.txt", ["tank", *probes])
        measure.settled_frequency(wave["time"], wave["tank"], stop - spicerun.WINDOW, stop, hold_hz=spicerun.HOLD)
        currents.append({side: noise.window_mean(wave["time"], wave[f"gate_current_{side}"],
                                                 stop - spicerun.WINDOW, stop) for side in "pn"})
    return currents


def enable_oxide(path, edge=T_ENABLE_EDGE, stop=ENABLE_STOP):
    """Largest |gate - channel| of either varactor from the enable edge to the end of the run."""
    wave = measure.read_wrdata(path, ["oxide_p", "oxide_n"])
    after = wave["time"] >= edge
    if wave["time"][-1] < 0.99 * stop or after.sum() < 100:
        raise measure.MeasureError(f"{path}: the run from enable stops at {wave['time'][-1]:g} s")
    return max(measure.peak_magnitude(wave["time"][after], wave[side][after]) for side in ("oxide_p", "oxide_n"))


def resistances(log):
    found = dict(re.findall(r"^resistor(\d+) (\S+)", log.read_text(), flags=re.MULTILINE))
    try:
        values = [float(found[str(index)]) for index in range(3)]
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{log}: resistor copies not printed") from None
    if not all(0 < value < 1e9 for value in values):
        raise measure.MeasureError(f"{log}: resistor copies read {values}")
    return values


def main():
    header, netlist, folder = spicerun.signoff_environment()
    celsius = spicerun.signoff_temperature()
    resistors = [resistor(netlist, FILTER), *(resistor(netlist, GATE_RESISTORS[side]) for side in "pn")]

    spicerun.run(folder / "noise", noise_deck(header, netlist, resistors), name="noise")
    for name, file in (("r_eq", "gates_noise.txt"), ("r_bias", "bias_noise.txt")):
        spectrum = measure.read_wrdata(folder / "noise" / file, ["onoise_spectrum"], scale="frequency")
        for label, point in POINTS.items():
            density = noise.density_at(spectrum["frequency"], spectrum["onoise_spectrum"], point)
            print(f"{name}_{label}_kohm = {noise.equivalent_resistance(density, celsius) / 1e3:.3f}")
    r_filter, r_gate_p, r_gate_n = resistances(folder / "noise" / "noise.log")
    print(f"filter_kohm = {r_filter / 1e3:.1f}")
    print(f"gate_resistor_kohm = {r_gate_p / 1e3:.2f}")

    currents = gate_current(folder / "drop", header, netlist)
    drops = [(side_current["p"] + side_current["n"]) * r_filter
             + max(side_current["p"] * r_gate_p, side_current["n"] * r_gate_n) for side_current in currents]
    drop, index = measure.greatest(drops)
    total = currents[index]["p"] + currents[index]["n"]
    print(f"gate_current_na = {total * 1e9:.3f}")
    print(f"gate_drop_mv = {drop * 1e3:.3f}")
    print(f"gate_drop_code = {DROP_CODES[index]}")

    spicerun.run(folder / "settle", settle_deck(header, netlist), name="settle")
    wave = measure.read_wrdata(folder / "settle" / "settle.txt", ["gate_p", "gate_n"])
    settle = noise.settling_time(wave["time"], [wave["gate_p"], wave["gate_n"]], T_ENABLE, SETTLE_TOLERANCE)
    print(f"tune_settle_us = {settle * 1e6:.1f}")
    print(f"gate_bias_v = {wave['gate_p'][-1]:.4f}")

    spicerun.run(folder / "enable", enable_deck(header, netlist), name="enable")
    oxide = [enable_oxide(folder / "enable" / f"enable_{vtune:g}.txt") for vtune in ENABLE_VTUNE]
    worst, index = measure.greatest(oxide)
    print(f"enable_oxide_v = {worst:.3f}")
    print(f"enable_oxide_vtune = {ENABLE_VTUNE[index]:g}")

    spicerun.run(folder / "powerup", powerup_deck(header, netlist), name="powerup")
    wave = measure.read_wrdata(folder / "powerup" / "powerup.txt", ["gate_p", "gate_n", "tails"])
    settle = noise.settling_time(wave["time"], [wave["gate_p"], wave["gate_n"]], 0.0, SETTLE_TOLERANCE)
    tails_up = noise.first_reaching(wave["time"], wave["tails"], TAILS_UP)
    gate_bias = float(np.interp(tails_up, wave["time"], (wave["gate_p"] + wave["gate_n"]) / 2))
    print(f"powerup_settle_us = {settle * 1e6:.1f}")
    print(f"powerup_tails_up_us = {tails_up * 1e6:.2f}")
    print(f"powerup_gate_at_tails_v = {gate_bias:.4f}")
    print(f"powerup_gate_final_v = {(wave['gate_p'][-1] + wave['gate_n'][-1]) / 2:.4f}")

    spicerun.run(folder / "powerup_oxide", powerup_oxide_deck(header, netlist, gate_bias), name="powerup_oxide")
    print(f"powerup_oxide_v = {enable_oxide(folder / 'powerup_oxide' / 'powerup_oxide.txt', 0.0, POWERUP_STOP):.3f}")

    spicerun.run(folder / "supply", supply_deck(header, netlist), name="supply")
    sweep = measure.read_wrdata(folder / "supply" / "supply.txt", ["gate_bias"], scale="v-sweep")
    if sweep["v-sweep"].size < 3 or abs(sweep["v-sweep"][0] - SUPPLY[0]) > 1e-6 or abs(sweep["v-sweep"][-1] - SUPPLY[1]) > 1e-6:
        raise measure.MeasureError("the supply sweep does not span 1.14 to 1.26 V")
    print(f"gate_bias_supply_mv = {np.ptp(sweep['gate_bias']) * 1e3:.2f}")


if __name__ == "__main__":
    main()
