"""Model bench: the tank's parts and noise from block runs, then the phase-noise estimate and its check."""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, model, noise, spicerun  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(64)
REFERENCE_VTUNE = 0.6
TARGETS = [2.40e9, 2.44e9, 2.48e9]
OFFSETS = {"100k": 100e3, "1mhz": 1e6}

# tones the pair is fitted on, and the points the model is checked at, never the same
CALIBRATION_CODES = [8, 24, 40, 56]
CHECK_CODES = [0, 31, 63]
CHECK_ENDS = [0.2, 1.0]

# C-V of the varactor pair against its gate-to-channel voltage, gates forced with the tuning at 0.6 V.
# The gates sit 0.9 to 1.1 V up and swing up to 0.6 V peak (fast_cold, code 8 and below), so with vtune
# from 0.2 to 1.0 V the averaged curve reaches from -0.7 to 1.5 V; the sweep covers -1.0 to 1.8 V in 40 mV
# steps.
CV_GATE = [round(-1.0 + 0.04 * step, 4) for step in range(71)]
# every tone of every corner (2.11 to 2.77 GHz) lies inside the AC band, 50 MHz a point
AC_BAND = (2.0e9, 2.9e9, 19)

VARACTOR = "xdut.xcore.xvaractor"
VARACTOR_PREFIX = "xvaractor."
SAVES = [f"v({VARACTOR}.gate_p)", f"v({VARACTOR}.channel)"]
PROBES = {"varactor": f"v({VARACTOR}.gate_p)-v({VARACTOR}.channel)"}

# reference capacitors that size the fixed-capacitor tank's cap_cmim at the corner
REFERENCE_SIDES = (10e-6, 20e-6)


def bench_sources(enable, vtune="0.6"):
    """The macro and its bench, with code sources that alter sets without a new parse."""
    codes = [line for bit in range(6) for line in (f"Vcode{bit} code{bit}_drive 0 0", f"Rcode{bit} code{bit}_drive code{bit} 1k")]
    return spicerun.macro_bench(enable, f"{vtune} ac 1", codes)


def set_code(code):
    supply = spicerun.signoff_supply()
    return [f"alter Vcode{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(6)]


def head(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT / 'circuits/skirttrim.spice'}"]


def control(body):
    return [".control", "set wr_singlescale", "set wr_vecnames", *body, "quit", ".endc", ".end"]


def tank_ac(name):
    """AC of the tank's differential impedance, written as its real and imaginary parts."""
    start, stop, points = AC_BAND
    return ["op", f"ac lin {points} {start:g} {stop:g}", "let z = v(xdut.tank_p)-v(xdut.tank_n)",
            "let zr = real(z)", "let zi = imag(z)", f"wrdata {name} zr zi", "destroy all"]


def read_admittance(path):
    wave = measure.read_wrdata(path, ["zr", "zi"], scale="frequency")
    if wave["frequency"].size != AC_BAND[2]:
        raise measure.MeasureError(f"{path}: {wave['frequency'].size} points, need {AC_BAND[2]}")
    return wave["frequency"], 1 / (wave["zr"] + 1j * wave["zi"])


# Block runs

def parts_deck(header, netlist):
    """Disabled macro: the coil alone, every code, and the varactor's C-V with its gates forced."""
    lines = head("model: tank parts", header, netlist) + bench_sources("0") + [
        "Itest xdut.tank_n xdut.tank_p dc 0 ac 1",
        "* the coil alone, centre tap on the supply",
        "Xcoilalone coil_p coil_n vdd coil",
        "Icoil coil_n coil_p dc 0 ac 1",
        "* references for the fixed-capacitor tank's cap_cmim",
        *[f"XCside{i} side{i} 0 cap_cmim w={side * 1e6:g}u l={side * 1e6:g}u\nVside{i} side{i} 0 dc 0 ac 1"
          for i, side in enumerate(REFERENCE_SIDES)],
        "* gate bias forced for the C-V, through the gate resistors as in use, off until the sweep",
        "Vgate gate_force 0 0",
        "Sgate xdut.ivar gate_force gate_on 0 gate_switch",
        "Vgate_on gate_on 0 0",
        ".model gate_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15",
    ]
    start, stop, points = AC_BAND
    body = ["op", f"ac lin {points} {start:g} {stop:g}",
            "let zc = v(coil_p)-v(coil_n)", "let zr = real(zc)", "let zi = imag(zc)", "wrdata coil.txt zr zi",
            *[f"let c{i} = imag(i(Vside{i}))/(2*pi*frequency)" for i in range(len(REFERENCE_SIDES))],
            "let cref0 = real(-c0)", "let cref1 = real(-c1)", "wrdata references.txt cref0 cref1", "destroy all"]
    for code in CODES:
        body += set_code(code) + tank_ac(f"code{code}.txt")
    body += set_code(0) + ["alter Vgate_on dc = 1"]
    for index, gate in enumerate(CV_GATE):
        body += [f"alter Vgate dc = {gate + REFERENCE_VTUNE:g}"] + tank_ac(f"cv{index}.txt")
    body += ["alter Vgate_on dc = 0", "op", f"let gate_bias = v({VARACTOR}.gate_p)", "echo gate_bias_v $&gate_bias"]
    return "\n".join(lines + control(body)) + "\n"


def coil_parts(path):
    """Inductance and self-capacitance of the coil alone, from B(omega) = omega C - 1/(omega L)."""
    frequency, admittance = read_admittance(path)
    omega = 2 * np.pi * frequency
    capacitance, inverse = np.polyfit(omega ** 2, omega * admittance.imag, 1)
    if not (inverse < 0 and capacitance >= 0):
        raise measure.MeasureError(f"{path}: the coil reads as no inductance ({inverse:g}, {capacitance:g})")
    return -1 / inverse, capacitance


def capacitance_at(path, coil_path, point=2.44e9):
    """Tank capacitance without the coil, at one frequency of the band."""
    frequency, admittance = read_admittance(path)
    _, coil = read_admittance(coil_path)
    rest = (admittance - coil).imag / (2 * np.pi * frequency)
    return float(np.interp(point, frequency, rest))


def gate_bias(log):
    for line in pathlib.Path(log).read_text().splitlines():
        if line.startswith("gate_bias_v "):
            return float(line.split()[1])
    raise measure.MeasureError(f"{log}: no gate bias printed")


# Settled tones

def tones(folder, header, netlist, codes, plateaus):
    """Frequency, tank amplitude and varactor swing at each (code, plateau), from settled windows."""
    points, where = spicerun.settle(folder, header, netlist, codes, plateaus,
                                    lambda points: [key for key, value in points.items() if spicerun.unsettled(value)],
                                    saves=SAVES, probes=PROBES)
    table = spicerun.settled_frequencies(folder, codes, plateaus, points=points)
    found = {}
    for (code, index), (record, start, stop) in where.items():
        wave = measure.read_wrdata(record, ["tank", "varactor"])
        window = (wave["time"] >= start) & (wave["time"] <= stop)
        amplitude = np.ptp(wave["tank"][window]) / 2
        swing = np.ptp(wave["varactor"][window]) / 2
        found[(code, plateaus[index])] = (table[code][index], amplitude, swing)
    return found


# Noise and loss at a point

def noise_deck(header, netlist, code, vtune, frequency, fixed=None):
    """Enabled macro: noise current into the tank at the tone, and the varactor gates' noise at the offsets."""
    lines = head("model: noise", header, netlist) + bench_sources("{vdd}", f"{vtune:g}")
    lines.append("Itest xdut.tank_n xdut.tank_p dc 0 ac 1")
    if fixed:
        lines.append(fixed)
    else:
        lines += ["* mean of the two gates, linear so .noise keeps it", f"Ehalf half 0 {VARACTOR}.gate_p 0 0.5",
                  f"Emean gate_mean half {VARACTOR}.gate_n 0 0.5"]
    body = set_code(code) + [
        "op",
        "let tank_dc = v(xdut.tank_p)",
        "let source_dc = v(xdut.xcore.xpair.source_p)",
        "let vbn_dc = v(xdut.vbn)",
        "echo operating $&tank_dc $&source_dc $&vbn_dc",
    ]
    if not fixed:
        body += [f"noise v(gate_mean,{VARACTOR}.channel) Vtune dec 10 10k 10meg", "setplot previous",
                 "wrdata gates_noise.txt onoise_spectrum", "destroy all",
                 "noise v(xdut.vbn) Vtune dec 10 10k 10meg", "setplot previous",
                 "wrdata line_noise.txt onoise_spectrum", "destroy all"]
    body += [f"noise v(xdut.tank_p,xdut.tank_n) Itest lin 3 {frequency - 1e6:.9g} {frequency + 1e6:.9g}",
             "setplot previous", "wrdata tank_noise.txt inoise_spectrum"]
    return "\n".join(lines + control(body)) + "\n"


def loss_deck(header, netlist, code, vtune, fixed=None):
    """Disabled macro at the point, for the tank's loss and loaded Q."""
    lines = head("model: tank loss", header, netlist) + bench_sources("0", f"{vtune:g}") + [
        "Itest xdut.tank_n xdut.tank_p dc 0 ac 1"]
    if fixed:
        lines.append(fixed)
    return "\n".join(lines + control(set_code(code) + tank_ac("loss.txt"))) + "\n"


def loss_at(path, frequency, tank=None):
    """Loss conductance and loaded Q, QL = f/(2G) dB/df, of the disabled tank at the tone.

    The oscillating pair's fitted shunt inductance and capacitance belong to the tank that rings, so
    their susceptance slope, 2 pi C + 1/(2 pi f^2 L), is added to the disabled tank's.
    """
    frequencies, admittance = read_admittance(path)
    conductance = float(np.interp(frequency, frequencies, admittance.real))
    slope = float(np.interp(frequency, frequencies, np.gradient(admittance.imag, frequencies)))
    if tank is not None:
        slope += 2 * np.pi * tank.pair_capacitance + 1 / (2 * np.pi * frequency ** 2 * tank.pair_inductance)
    if conductance <= 0 or slope <= 0:
        raise measure.MeasureError(f"{path}: loss {conductance:g} S and slope {slope:g} S/Hz must be positive")
    return conductance, frequency / (2 * conductance) * slope


def operating_point(log):
    for line in pathlib.Path(log).read_text().splitlines():
        if line.startswith("operating "):
            return [float(value) for value in line.split()[1:4]]
    raise measure.MeasureError(f"{log}: no operating point printed")


def flicker_deck(header, netlist, operating):
    """The gain device and a tail device alone at the core's operating point, drain-current noise."""
    tank, source, vbn = operating
    gain = spicerun.find_device(netlist, "vdd", "tank_p", "source_p")
    tail = spicerun.find_device(netlist, "source_p", "vbn", "vss")
    lines = [
        "* model: flicker corner of the active devices",
        f".include {header}",
        "Vdd vdd 0 {vdd}",
        f"Vgain_gate gain_gate 0 {tank:.6g} ac 1",
        f"Vgain_source gain_source 0 {source:.6g}",
        "Vgain_sense vdd gain_drain 0",
        f"XMgain gain_drain gain_gate gain_source gain_source sg13_lv_nmos {gain}",
        "Hgain gain_out 0 Vgain_sense 1",
        f"Vtail_gate tail_gate 0 {vbn:.6g} ac 1",
        f"Vtail_drain tail_bias 0 {source:.6g}",
        "Vtail_sense tail_bias tail_drain 0",
        f"XMtail tail_drain tail_gate 0 0 sg13_lv_nmos {tail}",
        "Htail tail_out 0 Vtail_sense 1",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "noise v(gain_out) Vgain_gate dec 10 1k 10g", "setplot previous",
        "wrdata gain_noise.txt onoise_spectrum inoise_spectrum",
        "noise v(tail_out) Vtail_gate dec 10 1k 10g", "setplot previous",
        "wrdata tail_noise.txt onoise_spectrum inoise_spectrum",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# Fixed-capacitor tank

def without_varactor(netlist, path):
    """The netlist with every element on the varactor's nets taken out: the pair, its coupling, feed and bias."""
    kept, dropped = [], 0
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0].lower() in "xcrm" and any(VARACTOR_PREFIX in field for field in fields[1:]):
            dropped += 1
            continue
        kept.append(line)
    if dropped < 7:
        raise spicerun.SimulationError(f"{dropped} elements on the varactor's nets in {netlist}, need at least 7")
    pathlib.Path(path).write_text("\n".join(kept) + "\n")
    return pathlib.Path(path)


def cmim_side(capacitance, references):
    """Side of a square cap_cmim of the given capacitance, from two square references at this corner."""
    (side0, c0), (side1, c1) = references
    # C = area * s^2 + perimeter * 4 s through both references
    area, perimeter = np.linalg.solve([[side0 ** 2, 4 * side0], [side1 ** 2, 4 * side1]], [c0, c1])
    roots = np.roots([area, 4 * perimeter, -capacitance])
    side = max(root.real for root in roots if abs(root.imag) < 1e-18)
    if not side > 0:
        raise measure.MeasureError(f"no cap_cmim side gives {capacitance * 1e15:.2f} fF")
    return side


def main():
    header, netlist, folder = spicerun.signoff_environment()
    celsius = spicerun.signoff_temperature()
    print("every phase-noise figure is an estimate built from .noise, tank Q, amplitude and Leeson's equation")
    print("the upconverted flicker takes each device's gate-referred noise at its operating point, an assumption: "
          "the gain device swings through cutoff, and the kit's flicker model is not purely a threshold shift")

    # tank parts
    parts = folder / "parts"
    spicerun.run(parts, parts_deck(header, netlist), name="parts")
    coil_inductance, coil_capacitance = coil_parts(parts / "coil.txt")
    code_capacitance = {code: capacitance_at(parts / f"code{code}.txt", parts / "coil.txt") + coil_capacitance
                        for code in CODES}
    cv = np.array([capacitance_at(parts / f"cv{index}.txt", parts / "coil.txt") for index in range(len(CV_GATE))])
    bias = gate_bias(parts / "parts.log")
    references = measure.read_wrdata(parts / "references.txt", ["cref0", "cref1"], scale="frequency")
    cmim = list(zip(REFERENCE_SIDES, (float(np.mean(references["cref0"])), float(np.mean(references["cref1"])))))
    print(f"coil_nh = {coil_inductance * 1e9:.4f}")
    print(f"coil_self_ff = {coil_capacitance * 1e15:.2f}")
    print(f"tank_code0_ff = {code_capacitance[0] * 1e15:.2f}")
    print(f"tank_code63_ff = {code_capacitance[63] * 1e15:.2f}")
    print(f"varactor_range_ff = {np.ptp(cv) * 1e15:.2f}")
    print(f"gate_bias_v = {bias:.4f}")
    model.write_table(folder / "parts.txt", ["code", "capacitance_ff"],
                      [(code, value * 1e15) for code, value in code_capacitance.items()],
                      "tank capacitance at 0.6 V, disabled macro, coil taken out, coil self-capacitance added")

    # the pair under swing, fitted on settled tones
    calibration = tones(folder / "calibration", header, netlist, CALIBRATION_CODES, [REFERENCE_VTUNE])
    swings = np.array([calibration[(code, REFERENCE_VTUNE)][2] for code in CALIBRATION_CODES])
    tank = model.Tank(coil_inductance, code_capacitance, CV_GATE, cv, bias, REFERENCE_VTUNE,
                      lambda code: float(np.interp(code, CALIBRATION_CODES, swings)))
    tank.calibrate([(code, REFERENCE_VTUNE) for code in CALIBRATION_CODES],
                   [calibration[(code, REFERENCE_VTUNE)][0] for code in CALIBRATION_CODES])
    for code in CALIBRATION_CODES:
        frequency, amplitude, swing = calibration[(code, REFERENCE_VTUNE)]
        print(f"calibration code {code}: {frequency / 1e6:.2f} MHz, tank {amplitude:.3f} V, varactor {swing:.3f} V peak")
    print(f"pair_inductance_nh = {tank.pair_inductance * 1e9:.2f}")
    print(f"pair_capacitance_ff = {tank.pair_capacitance * 1e15:.2f}")
    model.write_table(folder / "model_table.txt", ["code", "vtune_v", "f_hz"],
                      [(code, vtune, tank.frequency(code, vtune)) for code in CODES for vtune in (0.2, REFERENCE_VTUNE, 1.0)],
                      "model frequency at each code and tuning voltage")

    # points judged, each with its own settled tone
    judged = [(target, code, vtune) for target in TARGETS for code, vtune in tank.points_at(target, CODES)]
    if not judged:
        raise measure.MeasureError("no code reaches the judged frequencies")
    checks = tones(folder / "check", header, netlist, CHECK_CODES, CHECK_ENDS)
    errors, where = [], []
    for (code, vtune), (frequency, _, _) in sorted(checks.items()):
        errors.append(abs(tank.frequency(code, vtune) / frequency - 1) * 100)
        where.append((code, vtune))
        print(f"check code {code} at {vtune:g} V: transistors {frequency / 1e6:.2f} MHz, "
              f"model {tank.frequency(code, vtune) / 1e6:.2f} MHz")

    corner = device_densities = None
    points = []
    for number, (target, code, vtune) in enumerate(judged):
        point = folder / f"point{number}"
        (frequency, amplitude, _), = tones(point / "tone", header, netlist, [code], [round(vtune, 4)]).values()
        errors.append(abs(tank.frequency(code, vtune) / frequency - 1) * 100)
        where.append((code, round(vtune, 4)))

        spicerun.run(point / "loss", loss_deck(header, netlist, code, vtune), name="loss")
        conductance, loaded_q = loss_at(point / "loss" / "loss.txt", frequency, tank)
        spicerun.run(point / "noise", noise_deck(header, netlist, code, vtune, frequency), name="noise")
        into_tank = measure.read_wrdata(point / "noise" / "tank_noise.txt", ["inoise_spectrum"], scale="frequency")
        factor = model.noise_factor(float(np.mean(into_tank["inoise_spectrum"])) ** 2, conductance, celsius)
        gates = measure.read_wrdata(point / "noise" / "gates_noise.txt", ["onoise_spectrum"], scale="frequency")
        line = measure.read_wrdata(point / "noise" / "line_noise.txt", ["onoise_spectrum"], scale="frequency")
        if corner is None:
            spicerun.run(folder / "flicker", flicker_deck(header, netlist, operating_point(point / "noise" / "noise.log")),
                         name="flicker")
            corner, device_densities = device_noise(folder / "flicker")
            print(f"flicker_corner_khz = {corner / 1e3:.1f}")

        # fixed-capacitor tank: the varactor, its feed and bias replaced by a cap_cmim of equal capacitance
        bare = without_varactor(netlist, point / "fixed_netlist.spice")
        spicerun.run(point / "bare", loss_deck(header, bare, code, vtune), name="loss")
        removed = capacitance_at(point / "bare" / "loss.txt", parts / "coil.txt") + coil_capacitance
        side = cmim_side(tank.capacitance(code, vtune) - removed, cmim)
        fixed = f"XCfixed xdut.tank_p xdut.tank_n cap_cmim w={side * 1e6:.4f}u l={side * 1e6:.4f}u"
        spicerun.run(point / "fixed_loss", loss_deck(header, bare, code, vtune, fixed), name="loss")
        fixed_conductance, fixed_q = loss_at(point / "fixed_loss" / "loss.txt", frequency, tank)
        fixed_amplitude = model.current_limited_amplitude(amplitude, 1 / conductance, 1 / fixed_conductance)
        shift = passive_resonance(point / "fixed_loss" / "loss.txt") - passive_resonance(point / "loss" / "loss.txt")
        spicerun.run(point / "fixed_noise", noise_deck(header, bare, code, vtune, frequency, fixed), name="noise")
        fixed_noise = measure.read_wrdata(point / "fixed_noise" / "tank_noise.txt", ["inoise_spectrum"], scale="frequency")
        fixed_factor = model.noise_factor(float(np.mean(fixed_noise["inoise_spectrum"])) ** 2, fixed_conductance, celsius)

        points.append(Point(
            target=target, code=code, vtune=vtune, frequency=frequency, amplitude=amplitude, conductance=conductance,
            varactor=TankTerms(model.tank_power(amplitude, 1 / conductance), loaded_q, factor),
            fixed=TankTerms(model.tank_power(fixed_amplitude, 1 / fixed_conductance), fixed_q, fixed_factor),
            k0=tank.k0(code, vtune), gates=gates, line=line, folder=point, bare=bare, fixed_capacitor=fixed,
            fixed_amplitude=fixed_amplitude, side=side, shift=shift))

    # the two bounds of every point: the device's corner for the estimate, no corner for the penalty
    for item in points:
        item.bound_estimate = total(item, item.varactor, OFFSETS["1mhz"], celsius, corner=corner, fm=True)
        item.bound_penalty = model.penalty(terms(item, item.varactor, OFFSETS["100k"], celsius, fm=True),
                                           terms(item, item.fixed, OFFSETS["100k"], celsius))

    # measured upconversion at the point that decides each row by its bound
    _, estimate_index = model.worst([item.bound_estimate for item in points])
    _, penalty_index = model.worst([item.bound_penalty for item in points])
    for index in sorted({estimate_index, penalty_index}):
        item = points[index]
        item.measured = {"varactor": sensitivities(item.folder / "sources", header, netlist, item.code, item.vtune)}
        if index == penalty_index:
            item.measured["fixed"] = sensitivities(item.folder / "fixed_sources", header, item.bare, item.code,
                                                   item.vtune, item.fixed_capacitor)
        item.densities = {offset: source_densities(device_densities, item.line, offset) for offset in OFFSETS.values()}
        for tank_name, found in item.measured.items():
            for source, (value, reason) in found.items():
                print(f"sensitivity {tank_name} code {item.code} at {item.vtune:.3f} V, {source}: "
                      f"{value / 1e6:+.2f} MHz/V{', non-linear: ' + reason if reason else ''}")

    for number, item in enumerate(points):
        print(f"point {item.target / 1e6:.0f} MHz: code {item.code}, vtune {item.vtune:.3f} V, "
              f"{item.frequency / 1e6:.2f} MHz, A {item.amplitude:.3f} V, Rp {1 / item.conductance:.0f} ohm, "
              f"QL {item.varactor.loaded_q:.2f}, F {item.varactor.factor:.2f} (small-signal), K0 {item.k0 / 1e6:.1f} MHz/V, "
              f"device-corner estimate {item.bound_estimate:.2f} dBc/Hz at 1 MHz; fixed capacitor {item.side * 1e6:.2f} um, "
              f"resonance {item.shift / 1e6:+.2f} MHz, A {item.fixed_amplitude:.3f} V, QL {item.fixed.loaded_q:.2f}, "
              f"F {item.fixed.factor:.2f}; penalty with no corner {item.bound_penalty:.3f} dB")

    # the rows on the measured upconversion, or on their bound where a source reads non-linear
    bound_estimate_index = estimate_index
    measured = sorted({estimate_index, penalty_index})
    readings = []
    for index in measured:
        item = points[index]
        if all(reason is None for _, reason in item.measured["varactor"].values()):
            readings.append(total(item, item.varactor, OFFSETS["1mhz"], celsius, sources=item.measured["varactor"]))
        else:
            print(f"phase_noise takes the device-corner bound at code {item.code}: a source reads non-linear")
            readings.append(item.bound_estimate)
    estimate, worst_index = model.worst(readings)
    estimate_index = measured[worst_index]
    decider = points[penalty_index]
    penalty_linear = all(reason is None for found in decider.measured.values() for _, reason in found.values())
    penalty = model.penalty(terms(decider, decider.varactor, OFFSETS["100k"], celsius, fm=True,
                                  sources=decider.measured["varactor"]),
                            terms(decider, decider.fixed, OFFSETS["100k"], celsius, sources=decider.measured["fixed"]))
    if not penalty_linear:
        print("tuning_penalty takes the no-corner bound: a source reads non-linear")
        penalty = decider.bound_penalty
    linear = all(reason is None for index in measured for found in points[index].measured.values()
                 for _, reason in found.values())
    worst_error, error_index = model.worst(errors)
    print(f"pn_1mhz_dbc = {estimate:.2f}")
    print(f"pn_code = {points[estimate_index].code}")
    print(f"pn_vtune = {points[estimate_index].vtune:.3f}")
    print(f"pn_1mhz_device_fc_dbc = {points[bound_estimate_index].bound_estimate:.2f}")
    print(f"penalty_100k_db = {penalty:.3f}")
    print(f"penalty_code = {points[penalty_index].code}")
    print(f"penalty_vtune = {points[penalty_index].vtune:.3f}")
    print(f"penalty_100k_fc0_db = {points[penalty_index].bound_penalty:.3f}")
    print(f"flicker_linear = {int(linear)}")
    print(f"freq_error_pct = {worst_error:.3f}")
    print(f"freq_error_code = {where[error_index][0]}")

    # the measured flicker at each deciding point: Leeson's corner and each source's share at 100 kHz
    for label, item in (("pn", points[estimate_index]), ("penalty", points[penalty_index])):
        for tank_name, found in item.measured.items():
            own = item.varactor if tank_name == "varactor" else item.fixed
            offset = OFFSETS["100k"]
            shares = flicker_shares(item, found, offset)
            thermal = model.thermal_term(offset, item.frequency, own.power, own.loaded_q, own.factor, 0, celsius)
            fc = model.leeson_corner(offset, thermal, sum(shares.values()))
            print(f"{label}_{tank_name}_fc_khz = {fc / 1e3:.1f}")
            for source, value in shares.items():
                print(f"{label}_{tank_name}_share_{source}_pct = {100 * value / sum(shares.values()):.1f}")

    # the plan's noise budget at the worst point
    item = points[estimate_index]
    print(f"budget_rp_ohm = {1 / item.conductance:.0f}")
    print(f"budget_loaded_q = {item.varactor.loaded_q:.2f}")
    print(f"budget_amplitude_v = {item.amplitude:.3f}")
    print(f"budget_tank_power_mw = {item.varactor.power * 1e3:.3f}")
    print(f"budget_small_signal_f = {item.varactor.factor:.2f}")
    print(f"budget_device_corner_khz = {corner / 1e3:.0f}")
    print(f"budget_k0_mhz_per_v = {item.k0 / 1e6:.1f}")
    for label, density in density_at_offsets(item.gates).items():
        print(f"budget_r_eq_{label}_kohm = {density / model.resistor_density(1e3, celsius):.2f}")
    thermal = model.thermal_term(OFFSETS["1mhz"], item.frequency, item.varactor.power, item.varactor.loaded_q,
                                 item.varactor.factor, 0, celsius)
    print(f"budget_thermal_1mhz_dbc = {model.dbc(thermal):.2f}")
    print(f"budget_flicker_1mhz_dbc = {model.dbc(sum(flicker_shares(item, item.measured['varactor'], OFFSETS['1mhz']).values())):.2f}")
    print(f"budget_fm_1mhz_dbc = {model.dbc(model.fm_term(OFFSETS['1mhz'], density_at_offsets(item.gates)['1mhz'], item.k0)):.2f}")
    write_curve(folder / "pn_curve.csv", item, device_densities, celsius)


class TankTerms:
    """Power in the tank's loss, loaded Q and small-signal noise factor of one tank at a point."""

    def __init__(self, power, loaded_q, factor):
        self.power, self.loaded_q, self.factor = power, loaded_q, factor


class Point:
    """One judged point: its tone, both tanks' terms and, where it decides a row, the measured sensitivities."""

    def __init__(self, **values):
        self.__dict__.update(values)
        self.measured = {}
        self.densities = {}


def device_noise(folder):
    """The gain device's drain-noise corner (the larger of the two devices') and both gate-referred spectra."""
    spectra = {}
    for name in ("gain", "tail"):
        spectra[name] = measure.read_wrdata(folder / f"{name}_noise.txt", ["onoise_spectrum", "inoise_spectrum"],
                                            scale="frequency")
    corner = max(model.flicker_corner(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2)
                 for spectrum in spectra.values())
    return corner, spectra


def source_densities(device_spectra, line, offset):
    """S(fm) in V^2/Hz of each slow source: a gain or tail device's gate-referred noise at its operating
    point, and the tails' bias line's own noise in the enabled macro."""
    found = {name: noise.density_at(spectrum["frequency"], spectrum["inoise_spectrum"], offset) ** 2
             for name, spectrum in device_spectra.items()}
    found["line"] = noise.density_at(line["frequency"], line["onoise_spectrum"], offset) ** 2
    return found


def flicker_shares(item, found, offset, device_spectra=None):
    """Each source's upconverted term at the offset, counting both sides' gain and tail devices."""
    densities = item.densities.get(offset) if device_spectra is None else \
        source_densities(device_spectra, item.line, offset)
    copies = {"gain": 2, "tail": 2, "line": 1}
    return {source: copies[source] * model.fm_term(offset, densities[source], found[source][0]) for source in found}


def terms(item, own, offset, celsius, corner=0, fm=False, sources=None):
    """The ratios per hertz that add to one tank's L(fm): thermal with Leeson's corner, the upconverted
    sources where measured, and the tuning path's FM term for the varactor tank."""
    found = [model.thermal_term(offset, item.frequency, own.power, own.loaded_q, own.factor, corner, celsius)]
    if sources is not None:
        found += list(flicker_shares(item, sources, offset).values())
    if fm:
        found.append(model.fm_term(offset, density_at_offsets(item.gates)[label_of(offset)], item.k0))
    return found


def total(item, own, offset, celsius, corner=0, fm=True, sources=None):
    return model.dbc(sum(terms(item, own, offset, celsius, corner, fm, sources)))


def label_of(offset):
    for label, value in OFFSETS.items():
        if value == offset:
            return label
    raise measure.MeasureError(f"{offset:g} Hz is no judged offset")


def density_at_offsets(gates):
    """S_v in V^2/Hz of the varactor gates' common-mode noise at each judged offset."""
    return {label: noise.density_at(gates["frequency"], gates["onoise_spectrum"], offset) ** 2
            for label, offset in OFFSETS.items()}


def passive_resonance(path):
    """Where the disabled tank's susceptance turns from inductive to capacitive."""
    frequency, admittance = read_admittance(path)
    turning = np.nonzero((admittance.imag[:-1] < 0) & (admittance.imag[1:] >= 0))[0]
    if turning.size != 1:
        raise measure.MeasureError(f"{path}: {turning.size} resonances in the band, need one")
    i = turning[0]
    return float(np.interp(0, admittance.imag[i:i + 2], frequency[i:i + 2]))


def write_curve(path, item, device_spectra, celsius):
    """The deciding point's estimate against offset, its FM and upconverted terms, and the fixed-capacitor
    tank's estimate with its own measured sources where they were run."""
    gates = item.gates
    low = max(gates["frequency"][0], item.line["frequency"][0])
    high = min(gates["frequency"][-1], item.line["frequency"][-1])
    rows = []
    for offset in np.logspace(np.log10(low), np.log10(high), 31):
        density = noise.density_at(gates["frequency"], gates["onoise_spectrum"], offset) ** 2
        thermal = model.thermal_term(offset, item.frequency, item.varactor.power, item.varactor.loaded_q,
                                     item.varactor.factor, 0, celsius)
        flicker = sum(flicker_shares(item, item.measured["varactor"], offset, device_spectra).values())
        fm = model.fm_term(offset, density, item.k0)
        fixed = model.thermal_term(offset, item.frequency, item.fixed.power, item.fixed.loaded_q, item.fixed.factor,
                                   0, celsius)
        if "fixed" in item.measured:
            fixed += sum(flicker_shares(item, item.measured["fixed"], offset, device_spectra).values())
        rows.append(f"{offset:.6g},{model.dbc(thermal + flicker + fm):.3f},{model.dbc(fm):.3f},"
                    f"{model.dbc(flicker):.3f},{model.dbc(fixed):.3f}")
    pathlib.Path(path).write_text("offset_hz,total_dbc,fm_dbc,flicker_dbc,fixed_dbc\n" + "\n".join(rows) + "\n")



# Flicker upconversion

# Series gate voltages that stand for each source's slow threshold fluctuation: the tails' shared bias
# line, a tail device and a gain device of the p side. One tail alone unbalances the pair, so its shift
# bends with the voltage (3.5 kHz/mV^2 against a slope of 56 kHz/mV in the fixed tank at fast_cold, where
# 1 mV read the two signs 12% apart), and its step is 0.5 mV. The line moves both tails alike and gets
# 1 mV. Where a slope is near zero or bends strongly (typical, code 20; slow_cold, code 12) no step
# resolvable here passes the check, and the row takes its bound. The gain device moves the tone least and
# read linear at 4 mV at every corner.
SOURCE_STEPS = {"line": 1e-3, "tail": 0.5e-3, "gain": 4e-3}
# Each source steps +1, -1 and +2 times its step, and plateaus with every source at zero open the run
# and follow each group, so the start-up's slow residue is taken out by interpolation. The opening
# plateau is the long one, since 34 ns after the kick the tone still moved by 14 kHz between its
# window's halves.
SOURCE_PATTERN = (1, -1, 2)
# A line step overshoots and relaxes with about 6 ns (slow_hot), so 18 ns leaves a few percent of the
# last step in a reading, where 15 ns left about 10%. The window averages the envelope's ripple, which
# moved 8 ns windows' halves by up to 8 kHz at typical.
SOURCE_SETTLE = 18e-9
SOURCE_WINDOW = spicerun.WINDOW
SOURCE_PLATEAU = SOURCE_SETTLE + SOURCE_WINDOW
# a step's two signs agree and its double doubles the shift within this share
LINEARITY = 0.1


def source_plateaus():
    """(source, multiple of its step) of each plateau; source None is every source at zero."""
    plateaus = [(None, 0)]
    for source in SOURCE_STEPS:
        plateaus += [(source, multiple) for multiple in SOURCE_PATTERN] + [(None, 0)]
    return plateaus


def source_times():
    """(start, stop) of each plateau of the sensitivity run."""
    times, start = [], 0.0
    for index, _ in enumerate(source_plateaus()):
        stop = start + (spicerun.LONG_PLATEAU if index == 0 else SOURCE_PLATEAU)
        times.append((start, stop))
        start = stop
    return times


def source_pwl(source):
    points = ["0 0"]
    for (start, stop), (name, multiple) in zip(source_times(), source_plateaus()):
        level = SOURCE_STEPS[source] * multiple if name == source else 0.0
        if start > 0:
            points.append(f"{start + 0.5e-9:.6g} {level:.6g}")
        points.append(f"{stop:.6g} {level:.6g}")
    return "pwl(" + " ".join(points) + ")"


def with_gate_sources(netlist, path):
    """The netlist with a source in series with the p side's gain and tail gates and with the line that
    feeds both tails' gates, each a PWL of source_pwl()."""
    gain, tail_p, tail_n = ("vdd", "tank_p", "source_p"), ("source_p", "vbn", "vss"), ("source_n", "vbn", "vss")
    found = {name: [] for name in ("gain", "tail_p", "tail_n")}
    lines = pathlib.Path(netlist).read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split("$")[0].split()
        if not (fields and fields[0][0].lower() == "x" and "sg13_lv_nmos" in fields):
            continue
        nodes = tuple(node.rsplit(".", 1)[-1] for node in fields[1:4])
        for name, wanted in (("gain", gain), ("tail_p", tail_p), ("tail_n", tail_n)):
            if nodes == wanted:
                found[name].append(number)
    if any(len(numbers) != 1 for numbers in found.values()):
        raise spicerun.SimulationError(f"{netlist}: gain and tail devices found {found}, need one each")

    def regate(number, gate):
        fields = lines[number].split()
        fields[2] = gate
        lines[number] = " ".join(fields)

    line_net = lines[found["tail_p"][0]].split()[2]
    tank_net = lines[found["gain"][0]].split()[2]
    regate(found["gain"][0], "flicker_gain")
    regate(found["tail_p"][0], "flicker_tail")
    regate(found["tail_n"][0], "flicker_line")
    sources = [f"Vflicker_gain flicker_gain {tank_net} {source_pwl('gain')}",
               f"Vflicker_line flicker_line {line_net} {source_pwl('line')}",
               f"Vflicker_tail flicker_tail flicker_line {source_pwl('tail')}"]
    last = max(number for numbers in found.values() for number in numbers)
    lines[last + 1:last + 1] = sources
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return pathlib.Path(path)


def sensitivity_deck(header, netlist, code, vtune, fixed=None):
    """The enabled macro kicked at the point, each source stepped in turn through its plateaus."""
    stop = source_times()[-1][1]
    step = f"{spicerun.STEP * 1e12:g}p"
    lines = head("model: flicker sensitivities", header, netlist) + [
        f".options {spicerun.OPTIONS}",
        f".param code={code}",
        *spicerun.macro_bench(vtune=f"{vtune:g}"),
        "* kick: 0.3 pC into the tank starts it near its final swing",
        "Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.1n 0.1n 0.1n 0.1n 1)",
    ]
    if fixed:
        lines.append(fixed)
    body = ["save v(xdut.tank_p) v(xdut.tank_n)", f"tran {step} {stop + spicerun.STEP:.6g} 0 {step}",
            "let tank = v(xdut.tank_p)-v(xdut.tank_n)", "wrdata sensitivity.txt tank"]
    return "\n".join(lines + control(body)) + "\n"


def source_shifts(path):
    """Each source's tone shift in Hz at each multiple of its step, against the interpolated zero plateaus."""
    wave = measure.read_wrdata(path, ["tank"])
    readings = []
    for (_, stop), (name, multiple) in zip(source_times(), source_plateaus()):
        start = stop - SOURCE_WINDOW
        step = measure.trapezoidal_step(wave["time"], start, stop)
        whole, first, second = (measure.trapezoidal_tone(value, step)
                                for value in measure.settled_halves(wave["time"], wave["tank"], start, stop))
        if abs(second - first) > spicerun.HOLD:
            raise measure.SettleError(f"{path}: the tone moves by {(second - first) / 1e3:+.1f} kHz between the "
                                      f"halves of the window before {stop * 1e9:.1f} ns")
        readings.append((stop, name, multiple, whole))
    zero = [(stop, value) for stop, name, _, value in readings if name is None]
    zero_times, zero_values = zip(*zero)
    shifts = {source: {} for source in SOURCE_STEPS}
    for stop, name, multiple, value in readings:
        if name is not None:
            shifts[name][multiple] = value - float(np.interp(stop, zero_times, zero_values))
    return shifts


def sensitivities(folder, header, netlist, code, vtune, fixed=None):
    """df/dv in Hz/V of each source at the point, with why it reads non-linear (None where linear)."""
    folder.mkdir(parents=True, exist_ok=True)
    with_gate_sources(netlist, folder / "sources_netlist.spice")
    spicerun.run(folder, sensitivity_deck(header, folder / "sources_netlist.spice", code, vtune, fixed),
                 name="sensitivity")
    shifts = source_shifts(folder / "sensitivity.txt")
    return {source: model.sensitivity(shifts[source], SOURCE_STEPS[source], LINEARITY) for source in SOURCE_STEPS}


if __name__ == "__main__":
    main()
