"""Tank frequency and phase-noise estimate of the VCO from its block runs.

Every phase-noise figure here is an estimate built from .noise, tank Q, amplitude and Leeson's equation.
"""
import math
import pathlib

import numpy as np

from .measure import MeasureError
from .noise import BOLTZMANN, ZERO_CELSIUS

# points of the describing-function average over one cycle
CYCLE_POINTS = 256


def kelvin(celsius):
    value = celsius + ZERO_CELSIUS
    if not value > 0:
        raise MeasureError(f"temperature {celsius!r} C is below absolute zero")
    return value


# Tank

def swing_capacitance(voltage, capacitance, bias, swing):
    """Fundamental capacitance of a C-V curve driven at bias with a sine of peak swing.

    The charge's fundamental over the cycle weighs C(bias + swing sin t) by cos^2 t, so
    C_eff = (1/pi) * integral of C(bias + swing sin t) cos^2 t dt over one cycle.
    """
    voltage = np.asarray(voltage, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if voltage.ndim != 1 or voltage.shape != capacitance.shape or voltage.size < 3:
        raise MeasureError("the C-V curve needs at least three points of voltage and capacitance")
    if (np.diff(voltage) <= 0).any() or not np.isfinite(capacitance).all():
        raise MeasureError("the C-V curve's voltage must increase and its capacitance be finite")
    if swing < 0:
        raise MeasureError(f"swing {swing} V must not be negative")
    if bias - swing < voltage[0] or bias + swing > voltage[-1]:
        raise MeasureError(f"{bias - swing:.3f} to {bias + swing:.3f} V leaves the C-V curve's "
                           f"{voltage[0]:.3f} to {voltage[-1]:.3f} V")
    phase = 2 * np.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    weight = np.cos(phase) ** 2 / (CYCLE_POINTS / 2)
    return float(np.sum(np.interp(bias + swing * np.sin(phase), voltage, capacitance) * weight))


def resonance(inductance, capacitance):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def fit_pair(tank_capacitance, frequency, coil_inductance):
    """Inductance and capacitance that the oscillating pair adds across the tank, from settled tones.

    Under the swing the pair's large-signal admittance shifts the tone from the passive tank's
    resonance. We take it as a shunt inductance L_pair and capacitance C_pair, so
    1/omega^2 = L (C_tank + C_pair) with 1/L = 1/L_coil + 1/L_pair, fitted over the given points.
    """
    capacitance = np.asarray(tank_capacitance, dtype=float)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if capacitance.size < 2 or capacitance.shape != omega.shape or np.ptp(capacitance) <= 0:
        raise MeasureError("the pair needs at least two tones at different tank capacitances")
    slope, intercept = np.polyfit(capacitance, 1 / omega ** 2, 1)
    if not (0 < slope < coil_inductance):
        raise MeasureError(f"fitted inductance {slope * 1e9:.3f} nH must lie between 0 and the coil's "
                           f"{coil_inductance * 1e9:.3f} nH")
    pair_inductance = 1 / (1 / slope - 1 / coil_inductance)
    return pair_inductance, intercept / slope


class Tank:
    """Tone against code and tuning voltage from the tank's parts at one corner.

    code_capacitance maps each code to the tank's small-signal differential capacitance at the
    reference tuning voltage, disabled core, coil taken out. The varactor enters through its C-V
    curve (tank capacitance against the varactor's gate-to-channel voltage) averaged over the swing
    across it, which the settled tone's amplitude sets.
    """

    def __init__(self, coil_inductance, code_capacitance, cv_voltage, cv_capacitance, gate_bias,
                 reference_vtune, swing_of_code):
        self.coil_inductance = coil_inductance
        self.code_capacitance = dict(code_capacitance)
        self.cv_voltage = np.asarray(cv_voltage, dtype=float)
        self.cv_capacitance = np.asarray(cv_capacitance, dtype=float)
        self.gate_bias = gate_bias
        self.reference_vtune = reference_vtune
        self.swing_of_code = swing_of_code
        self.pair_inductance = math.inf
        self.pair_capacitance = 0.0

    def varactor_step(self, code, vtune):
        """Swing-averaged C-V at vtune less the small-signal C-V at the reference tuning voltage."""
        averaged = swing_capacitance(self.cv_voltage, self.cv_capacitance, self.gate_bias - vtune,
                                     self.swing_of_code(code))
        reference = float(np.interp(self.gate_bias - self.reference_vtune, self.cv_voltage, self.cv_capacitance))
        return averaged - reference

    def capacitance(self, code, vtune):
        if code not in self.code_capacitance:
            raise MeasureError(f"no block run for code {code}")
        return self.code_capacitance[code] + self.varactor_step(code, vtune)

    def inductance(self):
        return 1 / (1 / self.coil_inductance + 1 / self.pair_inductance)

    def frequency(self, code, vtune):
        return float(resonance(self.inductance(), self.capacitance(code, vtune) + self.pair_capacitance))

    def calibrate(self, points, frequencies):
        """Fit the pair's inductance and capacitance on settled tones at (code, vtune) points."""
        tank = [self.capacitance(code, vtune) for code, vtune in points]
        self.pair_inductance, self.pair_capacitance = fit_pair(tank, frequencies, self.coil_inductance)

    def k0(self, code, vtune, step=0.01):
        """The model's own tuning slope in Hz/V, a central difference inside the tuning range."""
        low, high = max(vtune - step, 0.2), min(vtune + step, 1.0)
        return abs(self.frequency(code, high) - self.frequency(code, low)) / (high - low)

    def vtune_for(self, code, target, low=0.2, high=1.0):
        """Tuning voltage that puts code's tone at target, or None outside its tuning range."""
        f_low, f_high = self.frequency(code, low), self.frequency(code, high)
        if not min(f_low, f_high) <= target <= max(f_low, f_high):
            return None
        rising = f_high > f_low
        for _ in range(50):
            middle = (low + high) / 2
            if (self.frequency(code, middle) < target) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def points_at(self, target, codes):
        """(code, vtune) of every code whose tuning range holds the target."""
        found = []
        for code in codes:
            vtune = self.vtune_for(code, target)
            if vtune is not None:
                found.append((code, vtune))
        return found


# Phase noise

def tank_power(amplitude, loss_resistance):
    """Power in the tank's loss, A^2/(2 Rp), for a differential peak amplitude A."""
    if not (amplitude > 0 and loss_resistance > 0):
        raise MeasureError(f"amplitude {amplitude} V and loss resistance {loss_resistance} ohm must be positive")
    return amplitude ** 2 / (2 * loss_resistance)


def current_limited_amplitude(amplitude, loss_resistance, other_loss_resistance):
    """Amplitude of the same pair on a tank of another loss resistance, A' = A Rp'/Rp.

    The tails set the current into the tank, so the swing scales with the loss resistance. Where the
    swing is held by the tails' headroom instead, this reads high, and the other tank's power with it.
    """
    if not (amplitude > 0 and loss_resistance > 0 and other_loss_resistance > 0):
        raise MeasureError("amplitude and loss resistances must be positive")
    return amplitude * other_loss_resistance / loss_resistance


def noise_factor(current_density, loss_conductance, celsius):
    """Noise current into the tank over the tank loss's own share, S_i / (4 k T G_loss).

    S_i is the enabled core's .noise, referred to a current across the tank at the tone, in A^2/Hz.
    The large-signal factor is taken as one. The pair's channel noise is read at its operating
    point, and in the settled swing each side conducts for part of the cycle with a mean current
    equal to its tail's, so the mean noise it injects is taken as that of the operating point.
    """
    if not (current_density > 0 and loss_conductance > 0):
        raise MeasureError(f"noise {current_density} A^2/Hz and loss {loss_conductance} S must be positive")
    return current_density / (4 * BOLTZMANN * kelvin(celsius) * loss_conductance)


def flicker_corner(frequency, density):
    """Offset where a drain-current noise density falls to twice its white floor.

    The floor is the spectrum's least density, which must hold within 5% over at least three
    samples. Above it the density may rise again, as a long device's does near its transit frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise MeasureError("a noise spectrum needs at least three points")
    if (np.diff(frequency) <= 0).any() or not (np.isfinite(density).all() and (density > 0).all()):
        raise MeasureError("the noise spectrum must rise in frequency and hold positive densities")
    lowest = int(np.argmin(density))
    floor = density[lowest]
    if np.count_nonzero(density < 1.05 * floor) < 3:
        raise MeasureError("the spectrum shows no white floor")
    above = np.nonzero(density[:lowest] > 2 * floor)[0]
    if above.size == 0:
        raise MeasureError("the spectrum shows no flicker corner above its first point")
    i = above[-1]
    # log-log interpolation between the last sample above twice the floor and the next
    share = np.log(density[i] / (2 * floor)) / np.log(density[i] / density[i + 1])
    return float(np.exp(np.log(frequency[i]) + share * np.log(frequency[i + 1] / frequency[i])))


def thermal_term(offset, frequency, power, loaded_q, factor, corner, celsius):
    """(2FkT/P) (f0/(2 QL fm))^2 (1 + fc/fm), as a ratio per hertz."""
    if not (power > 0 and loaded_q > 0 and factor > 0 and corner >= 0 and offset > 0):
        raise MeasureError("power, loaded Q, noise factor and offset must be positive")
    return (2 * factor * BOLTZMANN * kelvin(celsius) / power) * (frequency / (2 * loaded_q * offset)) ** 2 \
        * (1 + corner / offset)


def fm_term(offset, voltage_density, k0):
    """S_v K0^2 / (2 fm^2) for a voltage noise density S_v in V^2/Hz and K0 in Hz/V."""
    if not (voltage_density >= 0 and offset > 0):
        raise MeasureError("voltage density must not be negative and the offset must be positive")
    return voltage_density * k0 ** 2 / (2 * offset ** 2)


def sensitivity(shifts, step, linearity=0.1):
    """Tone sensitivity df/dv in Hz/V from the shifts at +1, -1 and +2 steps, and why it is not linear.

    shifts maps each multiple of the step to the tone's shift in Hz. The slope is the central difference
    of the two signs. It reads linear when the two signs' shifts agree within the given share of their
    mean size and the doubled step's shift is twice the single step's within that share. The reason is
    None where both hold.
    """
    if sorted(shifts) != [-1, 1, 2]:
        raise MeasureError(f"shifts at multiples {sorted(shifts)}, need -1, 1 and 2")
    if not step > 0 or not all(math.isfinite(value) for value in shifts.values()):
        raise MeasureError(f"step {step} V and shifts {shifts} must be positive and finite")
    up, down, double = shifts[1], shifts[-1], shifts[2]
    size = (abs(up) + abs(down)) / 2
    reasons = []
    if abs(up + down) > linearity * size:
        reasons.append(f"the signs read {up / 1e3:+.2f} and {down / 1e3:+.2f} kHz")
    if abs(double - 2 * up) > linearity * 2 * abs(up):
        reasons.append(f"twice the step reads {double / 1e3:+.2f} kHz against {up / 1e3:+.2f} kHz")
    return (up - down) / (2 * step), ("; ".join(reasons) or None)


def leeson_corner(offset, thermal, flicker):
    """The 1/f^3 corner fc that Leeson's (1 + fc/fm) would need to carry the flicker term at the offset.

    thermal is the 1/f^2 term alone (no corner) at that offset.
    """
    if not (offset > 0 and thermal > 0 and flicker >= 0):
        raise MeasureError("offset and thermal term must be positive and the flicker term not negative")
    return offset * flicker / thermal


def penalty(varactor_terms, fixed_terms):
    """Tuning penalty in dB: the varactor tank's phase noise over the fixed-capacitor tank's at one offset.

    Each tank's terms are the ratios per hertz that add to its L(fm): thermal, upconverted flicker and,
    for the varactor tank, the tuning path's FM term.
    """
    return dbc(sum(varactor_terms)) - dbc(sum(fixed_terms))


def resistor_density(resistance, celsius):
    """4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * kelvin(celsius) * resistance


def dbc(ratio):
    if not ratio > 0:
        raise MeasureError(f"phase-noise ratio {ratio!r} must be positive")
    return 10 * math.log10(ratio)


def leeson(offset, frequency, power, loaded_q, factor, corner, voltage_density, k0, celsius):
    """Estimate of L(fm) in dBc/Hz from .noise, tank Q, amplitude and Leeson's equation, FM term included."""
    return dbc(thermal_term(offset, frequency, power, loaded_q, factor, corner, celsius)
               + fm_term(offset, voltage_density, k0))


def worst(values):
    """Largest estimate (the worst phase noise or penalty) and its index."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"need finite values, got {values}")
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], index


# Block-run records

def read_table(path, columns):
    """Rows of a block-run record: a header line naming the columns, then numbers."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != list(columns):
        raise MeasureError(f"{path}: header must be {' '.join(columns)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, need {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: row {number} holds NaN or infinity")
        rows.append(row)
    return {name: np.array([row[i] for row in rows]) for i, name in enumerate(columns)}


def write_table(path, columns, rows, note=None):
    lines = [f"# {note}"] if note else []
    lines.append(" ".join(columns))
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
