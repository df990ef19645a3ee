import math
import pathlib

import numpy as np
import pytest

from skirttrim import model
from skirttrim.measure import MeasureError
from skirttrim.noise import BOLTZMANN

CASES = pathlib.Path(__file__).parent / "cases"


# FM term

def fm_estimate(k0):
    return model.dbc(model.fm_term(10e3, model.resistor_density(15, 27), k0))


def test_fm_term_worked_value():
    assert fm_estimate(120e6) == pytest.approx(-107.5, abs=0.05)


def test_fm_term_catches_twice_k0():
    assert fm_estimate(240e6) == pytest.approx(-101.5, abs=0.05)
    assert abs(fm_estimate(240e6) - (-107.5)) > 5


def test_leeson_adds_fm_to_thermal():
    thermal = model.thermal_term(1e6, 2.44e9, 0.5e-3, 10, 3, 300e3, 27)
    fm = model.fm_term(1e6, model.resistor_density(10e3, 27), 48e6)
    assert model.leeson(1e6, 2.44e9, 0.5e-3, 10, 3, 300e3, model.resistor_density(10e3, 27), 48e6, 27) \
        == pytest.approx(10 * math.log10(thermal + fm))


# lossy tank

def test_thermal_term_is_lossy_tank_at_unit_factor():
    rp, capacitance, amplitude, f0, offset = 920.0, 0.71e-12, 0.8, 2.44e9, 1e6
    loaded_q = 2 * math.pi * f0 * capacitance * rp
    power = model.tank_power(amplitude, rp)
    term = model.thermal_term(offset, f0, power, loaded_q, 1.0, 0.0, 27)
    limit = BOLTZMANN * model.kelvin(27) / (rp * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)
    assert term == pytest.approx(limit, rel=1e-9)


def test_flicker_corner_raises_close_in():
    assert model.thermal_term(100e3, 2.44e9, 1e-3, 10, 2, 300e3, 27) == pytest.approx(
        4 * model.thermal_term(100e3, 2.44e9, 1e-3, 10, 2, 0, 27))


def test_noise_factor_of_the_loss_alone_is_one():
    conductance = 1 / 920
    density = 4 * BOLTZMANN * model.kelvin(85) * conductance
    assert model.noise_factor(density, conductance, 85) == pytest.approx(1.0)
    assert model.noise_factor(2 * density, conductance, 85) == pytest.approx(2.0)


@pytest.mark.parametrize("arguments", [(0.0, 920), (0.8, 0), (-0.8, 920)])
def test_tank_power_needs_positive_parts(arguments):
    with pytest.raises(MeasureError):
        model.tank_power(*arguments)


# worst of several

@pytest.mark.parametrize("values, expected", [([-114.2, -112.9, -113.5], (-112.9, 1)),
                                              ([-113.5, -114.2, -112.9], (-112.9, 2)),
                                              ([0.31, 0.47], (0.47, 1)), ([0.47, 0.31], (0.47, 0))])
def test_worst_is_the_largest_in_either_order(values, expected):
    assert model.worst(values) == expected


def test_worst_needs_finite_values():
    for values in ([], [1.0, float("nan")]):
        with pytest.raises(MeasureError):
            model.worst(values)


# tank

def test_swing_capacitance_of_a_line_is_its_value_at_bias():
    voltage = np.linspace(-1, 2, 31)
    assert model.swing_capacitance(voltage, 1e-13 + 2e-14 * voltage, 0.5, 0.4) == pytest.approx(1.1e-13)


def test_swing_capacitance_of_a_step_averages_both_sides():
    voltage = np.linspace(-1, 1, 2001)
    step = np.where(voltage < 0, 1e-13, 3e-13)
    assert model.swing_capacitance(voltage, step, 0.0, 0.5) == pytest.approx(2e-13, rel=1e-2)
    assert model.swing_capacitance(voltage, step, 0.3, 0.0) == pytest.approx(3e-13)


def test_swing_capacitance_must_stay_on_the_curve():
    with pytest.raises(MeasureError):
        model.swing_capacitance([0, 0.5, 1.0], [1, 2, 3], 0.8, 0.3)


def test_fit_pair_recovers_inductance_and_capacitance():
    coil, pair_inductance, pair_capacitance = 6e-9, 44e-9, 68e-15
    tank = np.array([600e-15, 700e-15, 800e-15, 900e-15])
    inductance = 1 / (1 / coil + 1 / pair_inductance)
    tones = model.resonance(inductance, tank + pair_capacitance)
    fitted = model.fit_pair(tank, tones, coil)
    assert fitted[0] == pytest.approx(pair_inductance, rel=1e-6)
    assert fitted[1] == pytest.approx(pair_capacitance, rel=1e-6)


def flat_tank():
    voltage = np.linspace(-1, 2, 31)
    return model.Tank(6e-9, {0: 700e-15, 1: 690e-15}, voltage, 700e-15 - 10e-15 * voltage, 1.0, 0.6, lambda code: 0.3)


def test_tank_frequency_at_reference_is_the_lc_resonance():
    assert flat_tank().frequency(0, 0.6) == pytest.approx(model.resonance(6e-9, 700e-15))


def test_tank_k0_and_vtune_for():
    tank = flat_tank()
    # C falls by 10 fF/V as the gate-to-channel voltage rises, so the tone falls as vtune rises
    assert tank.frequency(0, 1.0) < tank.frequency(0, 0.2)
    target = tank.frequency(0, 0.45)
    assert tank.vtune_for(0, target) == pytest.approx(0.45, abs=1e-6)
    assert tank.vtune_for(0, 2 * target) is None
    slope = (tank.frequency(0, 0.46) - tank.frequency(0, 0.44)) / 0.02
    assert tank.k0(0, 0.45) == pytest.approx(abs(slope), rel=1e-3)


def test_tank_without_a_code_run_fails():
    with pytest.raises(MeasureError):
        flat_tank().frequency(5, 0.6)


# flicker corner

def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 10, 71)
    density = 1e-22 * (1 + 300e3 / frequency)
    assert model.flicker_corner(frequency, density) == pytest.approx(300e3, rel=0.02)
    assert model.flicker_corner(frequency, 1e-22 * (1 + 600e3 / frequency)) == pytest.approx(600e3, rel=0.02)


def test_flicker_corner_below_a_rise_near_transit():
    frequency = np.logspace(3, 10, 71)
    density = 1e-22 * (1 + 300e3 / frequency + (frequency / 2e10) ** 2)
    assert model.flicker_corner(frequency, density) == pytest.approx(300e3, rel=0.02)


def test_flicker_corner_needs_a_white_floor():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(MeasureError):
        model.flicker_corner(frequency, 1e-22 * (1 + 3e9 / frequency))


# block-run records

def test_read_table():
    table = model.read_table(CASES / "model_parts_good.txt", ["code", "capacitance_ff"])
    assert table["capacitance_ff"].tolist() == [592.47, 582.40]


@pytest.mark.parametrize("name", ["model_parts_garbled.txt", "model_parts_short_row.txt", "missing.txt"])
def test_read_table_fails_on_a_bad_record(name):
    with pytest.raises(MeasureError):
        model.read_table(CASES / name, ["code", "capacitance_ff"])


def test_read_table_fails_on_another_header():
    with pytest.raises(MeasureError):
        model.read_table(CASES / "model_parts_good.txt", ["code", "frequency_hz"])


def test_current_limited_amplitude_follows_the_loss_resistance():
    assert model.current_limited_amplitude(1.1, 930, 970) == pytest.approx(1.1 * 970 / 930)
    assert model.current_limited_amplitude(1.1, 970, 930) == pytest.approx(1.1 * 930 / 970)


# tuning penalty

def test_penalty_of_equal_tanks_with_fm_equal_to_thermal_is_3db():
    thermal = model.thermal_term(100e3, 2.44e9, 0.6e-3, 10.3, 3.4, 0, 85)
    assert model.penalty([thermal, thermal], [thermal]) == pytest.approx(3.0103, abs=1e-4)


def test_penalty_of_a_loaded_q_ratio_alone():
    varactor = model.thermal_term(100e3, 2.44e9, 0.6e-3, 10.0, 3.4, 0, 85)
    fixed = model.thermal_term(100e3, 2.44e9, 0.6e-3, 11.0, 3.4, 0, 85)
    assert model.penalty([varactor], [fixed]) == pytest.approx(20 * math.log10(11.0 / 10.0), abs=1e-9)
    assert model.penalty([fixed], [varactor]) == pytest.approx(-20 * math.log10(11.0 / 10.0), abs=1e-9)


def test_penalty_of_no_terms_fails():
    with pytest.raises(MeasureError):
        model.penalty([], [1e-10])


# upconverted flicker

def test_sensitivity_of_a_linear_source():
    value, reason = model.sensitivity({1: 80e3, -1: -80e3, 2: 160e3}, 1e-3)
    assert value == pytest.approx(80e6) and reason is None
    assert model.sensitivity({1: 80e3, -1: -80e3, 2: 160e3}, 2e-3)[0] == pytest.approx(40e6)
    assert model.sensitivity({1: -30e3, -1: 30e3, 2: -60e3}, 1e-3)[0] == pytest.approx(-30e6)


def test_sensitivity_names_each_non_linearity():
    _, reason = model.sensitivity({1: 80e3, -1: -60e3, 2: 160e3}, 1e-3)
    assert "signs" in reason and "twice" not in reason
    _, reason = model.sensitivity({1: 80e3, -1: -80e3, 2: 120e3}, 1e-3)
    assert "twice" in reason and "signs" not in reason
    # within 10% both ways
    assert model.sensitivity({1: 80e3, -1: -74e3, 2: 150e3}, 1e-3)[1] is None


def test_sensitivity_needs_all_three_steps():
    with pytest.raises(MeasureError):
        model.sensitivity({1: 80e3, -1: -80e3}, 1e-3)
    with pytest.raises(MeasureError):
        model.sensitivity({1: float("nan"), -1: -80e3, 2: 160e3}, 1e-3)


def test_leeson_corner_carries_the_flicker_term():
    thermal = model.thermal_term(100e3, 2.44e9, 0.6e-3, 10.3, 3.4, 0, 27)
    with_corner = model.thermal_term(100e3, 2.44e9, 0.6e-3, 10.3, 3.4, 20e3, 27)
    assert model.leeson_corner(100e3, thermal, with_corner - thermal) == pytest.approx(20e3)
    with pytest.raises(MeasureError):
        model.leeson_corner(100e3, 0, 1e-12)
