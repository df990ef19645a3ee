import numpy as np
import pytest

from skirttrim import tank
from skirttrim.measure import MeasureError


def parallel_rlc(resistance, inductance, capacitance, frequency):
    omega = 2 * np.pi * frequency
    admittance = 1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance
    impedance = 1 / admittance
    return {"frequency": frequency, "real": impedance.real, "imag": impedance.imag}


FREQUENCY = np.linspace(1.6e9, 3.4e9, 201)
L, C = 6e-9, 0.709e-12
F0 = 1 / (2 * np.pi * np.sqrt(L * C))


def test_resonance_of_known_tank():
    f0, conductance = tank.resonance(parallel_rlc(920.0, L, C, FREQUENCY))
    assert f0 == pytest.approx(F0, rel=1e-4)
    assert conductance == pytest.approx(1 / 920.0, rel=1e-3)


def test_loaded_q_of_known_tank():
    q = tank.loaded_q(parallel_rlc(920.0, L, C, FREQUENCY))
    assert q == pytest.approx(920.0 / (2 * np.pi * F0 * L), rel=0.01)


def test_loop_gain_counts_negative_conductance():
    passive = parallel_rlc(920.0, L, C, FREQUENCY)
    active = parallel_rlc(-920.0 / 0.5, L, C, FREQUENCY)
    assert tank.loop_gain(passive, active) == pytest.approx(1.5, rel=1e-3)


def test_loop_gain_below_one_when_pair_too_weak():
    passive = parallel_rlc(920.0, L, C, FREQUENCY)
    active = parallel_rlc(920.0 / 0.6, L, C, FREQUENCY)
    assert tank.loop_gain(passive, active) == pytest.approx(0.4, rel=1e-3)


def test_swapped_records_give_a_different_answer():
    passive = parallel_rlc(920.0, L, C, FREQUENCY)
    active = parallel_rlc(-1840.0, L, C, FREQUENCY)
    with pytest.raises(MeasureError):
        tank.loop_gain(active, passive)


def test_no_resonance_in_window_fails():
    with pytest.raises(MeasureError):
        tank.resonance(parallel_rlc(920.0, L, C, np.linspace(4e9, 5e9, 51)))


def test_missing_column_fails():
    data = parallel_rlc(920.0, L, C, FREQUENCY)
    del data["imag"]
    with pytest.raises(MeasureError):
        tank.resonance(data)
