"""Runs the macro in ngspice at fixed codes and tuning voltages and reads back settled frequencies."""
import os
import pathlib
import re
import subprocess
import sys

from . import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# Timing of the tuning runs. GATE_TAU is the slowest relaxation of the varactor's gate bias, after a
# vtune step or after the kick's swing has shifted it, and every plateau and the frequency hold follow
# from it. With the 9 kohm gate resistors, at typical, the frequency came within 15 kHz of its final
# value 10 to 20 ns after a 0.8 V step at codes 0 and 31 and within 63 kHz after the step back at
# code 0, and the kick moved it by under 10 kHz from 20 ns on (150 ns plateaus, schematic).
GATE_TAU = 5e-9
ENVELOPE_SETTLE = 22e-9

# The hold below must stay a few times above the scatter between the halves of a steady tone's
# window, so the window grows with GATE_TAU. At fast_cold the large swing leaves a ripple of about
# 0.5% on the envelope with a period near 18 ns, which moves the frequency by up to 0.15 MHz over
# 3 ns (code 3, schematic), so the window spans at least 12 ns to average it.
WINDOW = max(12e-9, GATE_TAU / 3)

# A run first holds its first plateau for about one GATE_TAU, which settles the ends of the tuning
# range. A point whose frequency or amplitude still moves is run again from its own start for four, and
# for at least twice the envelope's own settling, so a slow start-up gets a second chance too.
SHORT_PLATEAU = max(ENVELOPE_SETTLE, GATE_TAU) + WINDOW
LONG_PLATEAU = max(2 * ENVELOPE_SETTLE, 4 * GATE_TAU) + WINDOW
NEXT_PLATEAU = 3 * GATE_TAU + WINDOW

# Frequency hold between the halves of a window: a relaxation at GATE_TAU that still leaves
# RESIDUAL moves the frequency by HOLD from one half to the other. 0.1 MHz is the resolution of the
# drift and overlap figures, and 4% of the 2.5 MHz that a 50 mV K0 pair moves at 50 MHz/V. A
# difference between two points of one code, as for K0 or a step, is held to the same amount; the
# kick shifts both points alike, so the difference settles sooner than either point.
RESIDUAL = 0.1e6
HOLD = RESIDUAL * (WINDOW / 2) / GATE_TAU

# Trapezoidal integration at a fixed step, whose phase error each frequency is corrected for. trtol
# keeps the step fixed at code 0, where the default cut a quarter of the steps short and the
# frequency jittered by tens of kHz. An operating point costs about as much as 10 ns of transient.
STEP = 14e-12
OPTIONS = "method=trap reltol=1e-3 trtol=20"
OPERATING_POINT = 10e-9


def steps_pay(first=None):
    """True when a vtune step inside a run costs less than a fresh operating point and kick."""
    return NEXT_PLATEAU < (first or SHORT_PLATEAU) + OPERATING_POINT


class SimulationError(RuntimeError):
    """ngspice stopped, reported an error or wrote no waveform."""


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def code_sources(prefix="code"):
    lines = []
    for bit in range(6):
        level = f"{{vdd*(floor(code/{2**bit})-2*floor(code/{2**(bit + 1)}))}}"
        lines.append(f"V{prefix}{bit} {prefix}{bit}_drive 0 {level}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 1k")
    return lines


def reference_sources():
    """The bench's 50 uA reference from 1 Mohm and 0.5 pF, off a rail at vdd."""
    return ["Vbench bench 0 {vdd}", "Iref bench iref 50u", "Rref iref 0 1meg", "Cref iref 0 0.5p"]


def macro_bench(enable="{vdd}", vtune="{tune}", codes=None):
    """The macro with its supply, reference, enable, code and tuning sources, each through its bench
    impedance, and its outputs loaded as the next stages load them. codes replaces code_sources()."""
    return [
        "Vdd vdd 0 {vdd}",
        *reference_sources(),
        f"Ven en_drive 0 {enable}",
        "Ren en_drive en 1k",
        *(code_sources() if codes is None else codes),
        f"Vtune vtune_drive 0 {vtune}",
        "Rtune vtune_drive vtune 1k",
        "Xdut vdd 0 en code0 code1 code2 code3 code4 code5 vtune iref outp outn divclk skirttrim",
        "Coutp outp 0 100f",
        "Coutn outn 0 100f",
        "Cdiv divclk 0 20f",
    ]


def plateau_times(plateaus, first=None):
    """(start, stop) of each plateau of one run; plateaus is a list of tuning voltages."""
    times, start = [], 0.0
    for index, _ in enumerate(plateaus):
        stop = start + ((first or SHORT_PLATEAU) if index == 0 else NEXT_PLATEAU)
        times.append((start, stop))
        start = stop
    return times


def runs(codes, plateaus, first=None):
    """The transients that measure every code at every plateau.

    Each is (file name, code, tuning voltages, plateau indices). A code gets one run that steps vtune
    through its plateaus when a step settles faster than a new start, otherwise one run a plateau.
    """
    if steps_pay(first) or len(plateaus) == 1:
        return [(f"code{code}.txt", code, list(plateaus), list(range(len(plateaus)))) for code in codes]
    return [(f"code{code}_{index}.txt", code, [voltage], [index])
            for code in codes for index, voltage in enumerate(plateaus)]


def vtune_pwl(plateaus, first=None):
    points = []
    for (start, stop), voltage in zip(plateau_times(plateaus, first), plateaus):
        edge = start + (0.5e-9 if start > 0 else 0.0)
        points += [f"{edge:.6g} {voltage:g}", f"{stop:.6g} {voltage:g}"]
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, codes, plateaus, temperature=None, saves=(), probes=None, supply=None, first=None):
    """A deck that starts the enabled macro with a kick and holds vtune at each plateau of every code.

    saves are node vectors kept beside the tank; probes maps a column name to an expression of them.
    supply replaces the corner's vdd, and temperature its temperature.
    """
    probes = probes or {}
    transients = runs(codes, plateaus, first)
    stepped = len(transients[0][2]) > 1
    stop = plateau_times(transients[0][2], first)[-1][1]
    lines = [
        "* tuning plateaus",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/skirttrim.spice'}",
        f".options {OPTIONS}",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    if supply is not None:
        lines.append(f".param vdd={supply:g}")
    lines += [
        ".param code=0",
        f".param tune={plateaus[0]:g}",
        *macro_bench(vtune=vtune_pwl(plateaus, first) if stepped else "{tune}"),
        "* kick: 0.3 pC into the tank starts it near its final swing",
        "Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.1n 0.1n 0.1n 0.1n 1)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, code, voltages, _ in transients:
        lines += [f"alterparam code={code}"]
        if not stepped:
            lines += [f"alterparam tune={voltages[0]:g}"]
        lines += [
            "reset",
            " ".join(["save v(xdut.tank_p) v(xdut.tank_n)", *saves]),
            f"tran {STEP * 1e12:g}p {stop + STEP:.6g} 0 {STEP * 1e12:g}p",
            "let tank = v(xdut.tank_p)-v(xdut.tank_n)",
            *[f"let {name} = {expression}" for name, expression in probes.items()],
            " ".join(["wrdata", name, "tank", *probes]),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text, name="tuning"):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith("error") or "timestep too small" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice exit {result.returncode} in {folder}: {bad[:3]}")


def windows(codes, plateaus, first=None):
    """(file name, code, plateau index, window start, window stop) of every measured point."""
    points = []
    for name, code, voltages, indices in runs(codes, plateaus, first):
        for index, (_, stop) in zip(indices, plateau_times(voltages, first)):
            points.append((name, code, index, stop - WINDOW, stop))
    return points


def halves(folder, codes, plateaus, first=None):
    """{(code, plateau index): (whole, first half, second half)} of the settled window's frequency in Hz.

    A point whose amplitude has not settled holds its SettleError instead.
    """
    points, loaded, wave = {}, None, None
    for name, code, index, start, stop in windows(codes, plateaus, first):
        if name != loaded:
            wave, loaded = measure.read_wrdata(pathlib.Path(folder) / name, ["tank"]), name
        try:
            step = measure.trapezoidal_step(wave["time"], start, stop)
            read = measure.settled_halves(wave["time"], wave["tank"], start, stop)
            points[(code, index)] = tuple(measure.trapezoidal_tone(value, step) for value in read)
        except measure.SettleError as error:
            points[(code, index)] = error
    return points


def unsettled(value, hold=None):
    """Why a point of halves() cannot be taken, or None."""
    if isinstance(value, Exception):
        return str(value)
    _, first, second = value
    if abs(second - first) > (hold or HOLD):
        return f"frequency moves by {(second - first) / 1e3:+.1f} kHz between the window's halves, " \
               f"more than {(hold or HOLD) / 1e3:.1f} kHz"
    return None


def settled_frequencies(folder, codes, plateaus, first=None, points=None):
    """Frequency in Hz at each (code, plateau), each from the settled end of its plateau."""
    points = points or halves(folder, codes, plateaus, first)
    frequencies = {code: [] for code in codes}
    for code in codes:
        for index, voltage in enumerate(plateaus):
            reason = unsettled(points[(code, index)])
            if reason:
                raise measure.SettleError(f"code {code}, plateau {index} at {voltage:g} V: {reason}")
            frequencies[code].append(points[(code, index)][0])
    return frequencies


def settle(folder, header, netlist, codes, plateaus, failing, temperature=None, name="tuning", supply=None,
           saves=(), probes=None):
    """halves() of every point after a run on the short plateau and, for the points that failing(points)
    lists, a second run from their own start on the long plateau.

    Also returns where each point was read: (code, plateau index) to (record, window start, window stop).
    """
    folder = pathlib.Path(folder)
    run(folder, deck(header, netlist, codes, plateaus, temperature, saves, probes, supply), name)
    points = halves(folder, codes, plateaus)
    where = {(code, index): (folder / record, start, stop) for record, code, index, start, stop in windows(codes, plateaus)}

    again = sorted(set(failing(points)))
    if again and LONG_PLATEAU > SHORT_PLATEAU:
        for index in sorted({index for _, index in again}):
            retry = [code for code, other in again if other == index]
            print(f"{name}: codes {' '.join(map(str, retry))} at {plateaus[index]:g} V again with a "
                  f"{LONG_PLATEAU * 1e9:.0f} ns plateau", file=sys.stderr)
            long_folder = folder / f"long{index}"
            run(long_folder, deck(header, netlist, retry, [plateaus[index]], temperature, saves, probes, supply,
                                  LONG_PLATEAU), name)
            for (code, _), value in halves(long_folder, retry, [plateaus[index]], LONG_PLATEAU).items():
                points[(code, index)] = value
            for record, code, _, start, stop in windows(retry, [plateaus[index]], LONG_PLATEAU):
                where[(code, index)] = (long_folder / record, start, stop)
    return points, where


def frequencies(folder, header, netlist, codes, plateaus, temperature=None, name="tuning", supply=None,
                saves=(), probes=None):
    """Settled frequency in Hz at each (code, plateau)."""
    points, _ = settle(folder, header, netlist, codes, plateaus,
                    lambda points: [key for key, value in points.items() if unsettled(value)],
                    temperature, name, supply, saves, probes)
    return settled_frequencies(folder, codes, plateaus, points=points)


def difference(points, pair):
    """halves() of f(second point) - f(first point), or the first SettleError of either."""
    values = [points[key] for key in pair]
    for value in values:
        if isinstance(value, Exception):
            return value
    return tuple(second - first for first, second in zip(*values))


def differences(folder, header, netlist, codes, plateaus, pairs, temperature=None, name="tuning", supply=None):
    """f(b) - f(a) in Hz for each pair ((code, plateau index), (code, plateau index)) of points.

    Only the difference must hold; each point's amplitude must still settle.
    """
    # A point run again joins every pair it belongs to, so whole chains of pairs run again together
    # and no difference mixes a short plateau with a long one.
    def failing(points):
        again = {key for pair in pairs if unsettled(difference(points, pair), HOLD) for key in pair}
        grown = True
        while grown:
            linked = {key for pair in pairs if again & set(pair) for key in pair}
            grown = linked > again
            again |= linked
        return sorted(again)

    points, _ = settle(folder, header, netlist, codes, plateaus, failing, temperature, name, supply)
    values = []
    for pair in pairs:
        reason = unsettled(difference(points, pair), HOLD)
        if reason:
            (code_a, index_a), (code_b, index_b) = pair
            raise measure.SettleError(f"code {code_a} at {plateaus[index_a]:g} V against code {code_b} at "
                                      f"{plateaus[index_b]:g} V: {reason}")
        values.append(difference(points, pair)[0])
    return values


def find_device(netlist, drain, gate, source, model="sg13_lv_nmos"):
    """Instance parameters of the one device of the model with the given drain, gate and source nets.

    Nets are matched by their last name, so a device of the flat drawn core (xpair.source_p) is found as
    readily as one inside its block.
    """
    found = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0].lower() == "x" and model in fields:
            nodes = [node.rsplit(".", 1)[-1] for node in fields[1:5]]
            if nodes[:3] == [drain, gate, source]:
                found.append(" ".join(field for field in fields if "=" in field))
    if len(found) != 1:
        raise SimulationError(f"{len(found)} devices from {drain} to {source} with gate {gate}, need one")
    return found[0]


def mismatch_header(header, seed, path):
    """A copy of the corner's header with the kit's mismatch sections and its own seed, written to path."""
    text = pathlib.Path(header).read_text()
    lines, changed, seeded = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and re.search(r"corner(MOSlv|MOShv|RES|CAP)\.lib$", words[1]):
            changed.add(re.search(r"corner(\w+)\.lib$", words[1])[1])
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif words[:1] == [".option"] and any(word.startswith("seed=") for word in words):
            words = [f"seed={seed}" if word.startswith("seed=") else word for word in words]
            line, seeded = " ".join(words), True
        lines.append(line)
    missing = {"MOSlv", "RES", "CAP"} - changed
    if missing or not seeded:
        raise SimulationError(f"{header}: no {', '.join(sorted(missing)) or 'seed option'} to draw mismatch from")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return pathlib.Path(path)


def signoff_environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise SimulationError(f"{error} is not set; run this bench through signoff") from None


def signoff_temperature():
    """The corner's temperature in C that signoff hands a command bench."""
    return _signoff_number("SIGNOFF_TEMP")


def signoff_supply():
    """The corner's supply in V that signoff hands a command bench."""
    return _signoff_number("SIGNOFF_VDD")


def _signoff_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise SimulationError(f"{name} is not set to a number; run this bench through signoff") from None
