"""Small-signal figures of the tank from AC runs of its differential impedance."""
import numpy as np

from .measure import MeasureError


def _impedance(data):
    try:
        frequency = data["frequency"]
        impedance = data["real"] + 1j * data["imag"]
    except KeyError as error:
        raise MeasureError(f"AC record lacks {error}") from None
    if frequency.size < 3:
        raise MeasureError("AC record has fewer than three points")
    return frequency, impedance


def resonance(data):
    """Frequency and conductance where the tank's admittance turns from inductive to capacitive."""
    frequency, impedance = _impedance(data)
    admittance = 1 / impedance
    susceptance = admittance.imag
    turning = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if turning.size != 1:
        raise MeasureError(f"{turning.size} resonances in {frequency[0]:g} to {frequency[-1]:g} Hz, need one")
    i = turning[0]

    # linear interpolation to the zero of the susceptance
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    f0 = frequency[i] + share * (frequency[i + 1] - frequency[i])
    conductance = admittance.real[i] + share * (admittance.real[i + 1] - admittance.real[i])
    return f0, conductance


def loop_gain(passive, active):
    """Negative conductance of the enabled pair over the tank's own loss, each at its own resonance."""
    _, loss = resonance(passive)
    _, net = resonance(active)
    if loss <= 0:
        raise MeasureError(f"passive tank conductance {loss:g} S is not a loss")
    return (loss - net) / loss


def loaded_q(data):
    """Loaded Q from the susceptance slope at resonance: Q = f0/(2G) dB/df."""
    frequency, impedance = _impedance(data)
    f0, conductance = resonance(data)
    if conductance <= 0:
        raise MeasureError(f"conductance {conductance:g} S at resonance is not a loss")
    slope = np.gradient((1 / impedance).imag, frequency)
    return f0 / (2 * conductance) * np.interp(f0, frequency, slope)
