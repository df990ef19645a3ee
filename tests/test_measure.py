import math
import pathlib

import numpy as np
import pytest

from skirttrim.measure import (
    MeasureError,
    SettleError,
    cycle_amplitudes,
    divide_ratio,
    frequency,
    greatest,
    least,
    overlap,
    peak_magnitude,
    read_wrdata,
    rise_time_to_fraction,
    rising_crossings,
    saturation_margin,
    settle_time,
    settled_frequency,
    slope_max,
    tone_crossings,
    trapezoidal_step,
    trapezoidal_tone,
)

CASES = pathlib.Path(__file__).parent / "cases"
F_TONE = 2.44e9
PERIOD = 1 / F_TONE
PEAK = 0.4


def uneven_time(stop, samples_per_cycle=40):
    rng = np.random.default_rng(1)
    mean_step = PERIOD / samples_per_cycle
    steps = mean_step * rng.uniform(0.5, 1.5, size=int(1.1 * stop / mean_step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone(time, envelope=1.0, phase=None):
    if phase is None:
        phase = 2 * np.pi * F_TONE * time
    return PEAK * envelope * np.sin(phase)


# Reading wrdata

def test_read_wrdata_columns():
    waves = read_wrdata(CASES / "wrdata_good.txt", names=["v(outp)", "v(outn)"])
    assert list(waves) == ["time", "v(outp)", "v(outn)"]
    np.testing.assert_array_equal(waves["time"], [0.0, 10e-12, 25e-12, 30e-12, 45e-12])
    np.testing.assert_array_equal(waves["v(outp)"] - waves["v(outn)"], [0.0, 0.5, 0.0, -0.5, 0.0])


def test_read_wrdata_missing_vector():
    with pytest.raises(MeasureError, match="v\\(divclk\\)"):
        read_wrdata(CASES / "wrdata_good.txt", names=["v(outp)", "v(divclk)"])


def test_read_wrdata_missing_file():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_absent.txt")


@pytest.mark.parametrize("case", [
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_header.txt",
    "wrdata_time_not_first.txt",
    "wrdata_garbled.txt",
    "wrdata_short_row.txt",
    "wrdata_nan.txt",
    "wrdata_time_backwards.txt",
])
def test_read_wrdata_rejects(case):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case)


def test_read_wrdata_round_trip(tmp_path):
    time = uneven_time(10e-9)
    signal = tone(time)
    path = tmp_path / "tone.txt"
    rows = "\n".join(f" {t:.14e}  {v:.14e}  {-v:.14e}" for t, v in zip(time, signal))
    path.write_text(f" time  v(outp)  v(outn)\n{rows}\n")

    waves = read_wrdata(path, names=["v(outp)", "v(outn)"])
    differential = waves["v(outp)"] - waves["v(outn)"]
    assert frequency(waves["time"], differential, 0.5e-9, 9.5e-9) == pytest.approx(F_TONE, rel=1e-4)


# Crossings and frequency

def test_rising_crossings_interpolated():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [-1.0, 1.0, -1.0, 3.0, 1.0]
    np.testing.assert_allclose(rising_crossings(time, signal), [0.5, 2.25])
    np.testing.assert_allclose(rising_crossings(time, signal, level=2.0), [2.75])


def test_rising_crossings_skip_falling_edges():
    time = uneven_time(5e-9)
    crossings = rising_crossings(time, tone(time))
    cycles = crossings * F_TONE
    np.testing.assert_allclose(cycles, np.arange(1, cycles.size + 1), atol=1e-3)

    # sin rises through half its peak a twelfth of a cycle after its zero
    crossings = rising_crossings(time, tone(time), level=PEAK / 2)
    np.testing.assert_allclose(crossings * F_TONE, np.arange(crossings.size) + 1 / 12, atol=1e-3)


def test_frequency_uneven_steps():
    time = uneven_time(20e-9)
    signal = tone(time, phase=2 * np.pi * F_TONE * time + 0.3)
    assert frequency(time, signal, 1e-9, 19e-9) == pytest.approx(F_TONE, rel=1e-4)


def test_frequency_needs_cycles_and_window():
    time = uneven_time(20e-9)
    signal = tone(time)
    with pytest.raises(MeasureError):
        frequency(time, signal, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        frequency(time, signal, 1e-9, 25e-9)
    with pytest.raises(MeasureError):
        frequency(time, signal, 10e-9, 5e-9)
    with pytest.raises(MeasureError):
        frequency(time, np.zeros_like(time), 1e-9, 19e-9)


def test_bad_traces_fail():
    time = uneven_time(5e-9)
    signal = tone(time)
    with pytest.raises(MeasureError):
        rising_crossings(time[::-1], signal)
    with pytest.raises(MeasureError):
        rising_crossings(time, signal[:-1])
    signal[100] = np.nan
    with pytest.raises(MeasureError):
        rising_crossings(time, signal)


# Cycle amplitudes and settling

def test_cycle_amplitudes_follow_each_cycle():
    time = uneven_time(10e-9, samples_per_cycle=20)
    envelope = np.where(time < 5 * PERIOD, 1.0, 2.0)
    mids, swings = cycle_amplitudes(time, tone(time, envelope))
    np.testing.assert_allclose(mids * F_TONE, np.arange(1, mids.size + 1) + 0.5, atol=5e-3)
    np.testing.assert_allclose(swings[:4], 2 * PEAK, rtol=1e-3)
    np.testing.assert_allclose(swings[5:], 4 * PEAK, rtol=1e-3)


def test_settle_time_of_growing_tone():
    tau = 10e-9
    time = uneven_time(100e-9)
    signal = tone(time, 1 - np.exp(-time / tau))
    expected = tau * math.log(50)
    assert settle_time(time, signal, 0.0, 99e-9) == pytest.approx(expected, abs=PERIOD)
    assert settle_time(time, signal, 0.0, 99e-9, tolerance=0.01) == pytest.approx(tau * math.log(100), abs=PERIOD)


def test_settle_time_rejects_decaying_tone():
    time = uneven_time(100e-9)
    signal = tone(time, np.exp(-time / 20e-9))
    with pytest.raises(SettleError):
        settle_time(time, signal, 0.0, 99e-9)


def test_settle_time_rejects_slow_drift():
    # 0.4% a cycle keeps the last cycles within 2% of their mean, yet drifts 2.9% across them
    time = uneven_time(60e-9)
    signal = tone(time, np.exp(-time / 100e-9))
    with pytest.raises(SettleError, match="drifts"):
        settle_time(time, signal, 0.0, 59e-9)


def test_settle_time_rejects_tone_still_growing():
    time = uneven_time(100e-9)
    signal = tone(time, 1 - np.exp(-time / 10e-9))
    with pytest.raises(SettleError):
        settle_time(time, signal, 0.0, 20e-9)


def test_settled_frequency_skips_start():
    tau = 10e-9
    time = uneven_time(100e-9)
    envelope = 1 - np.exp(-time / tau)
    phase = 2 * np.pi * F_TONE * (time - 0.01 * tau * envelope)
    signal = tone(time, envelope, phase)

    assert settled_frequency(time, signal, 0.0, 99e-9, hold_hz=1e6) == pytest.approx(F_TONE, rel=1e-4)
    assert frequency(time, signal, 0.0, 99e-9) < F_TONE * (1 - 5e-4)
    with pytest.raises(SettleError):
        settled_frequency(time, signal, 0.0, 99e-9, hold_hz=1e6, min_cycles=200)


def test_settled_frequency_rejects_decaying_tone():
    time = uneven_time(100e-9)
    signal = tone(time, np.exp(-time / 20e-9))
    with pytest.raises(SettleError):
        settled_frequency(time, signal, 0.0, 99e-9, hold_hz=1e6)


def relaxing_tone(final, offset, tau, stop, step=14e-12):
    """Steady amplitude, frequency final - offset exp(-t / tau) after a step at t = 0."""
    time = np.append(np.arange(0.0, stop, step), stop)
    phase = 2 * np.pi * (final * time + offset * tau * np.exp(-time / tau))
    return time, tone(time, phase=phase)


def test_settled_frequency_rejects_relaxing_frequency():
    # a step of vtune from 0.2 to 1.0 V at code 31 read 2416.5 to 2416.7 MHz 8 to 14 ns after it,
    # and 2417.66 MHz 200 ns later, with the gates relaxing at 18 ns
    for offset in (1.96e6, -1.96e6):
        time, signal = relaxing_tone(2417.66e6, offset, 18e-9, 14e-9)
        with pytest.raises(SettleError, match="frequency moves"):
            settled_frequency(time, signal, 8e-9, 14e-9, hold_hz=20e3)


def test_settled_frequency_of_steady_tone():
    time, signal = relaxing_tone(2417.66e6, 0.0, 18e-9, 14e-9)
    assert settled_frequency(time, signal, 8e-9, 14e-9, hold_hz=1e3) == pytest.approx(2417.66e6, abs=1e3)

    # a slow drift well inside the hold passes
    time, signal = relaxing_tone(2417.66e6, 0.2e6, 18e-9, 80e-9)
    assert settled_frequency(time, signal, 74e-9, 80e-9, hold_hz=20e3) == pytest.approx(2417.66e6, abs=5e3)


def test_settled_frequency_needs_a_hold():
    time, signal = relaxing_tone(2417.66e6, 0.0, 18e-9, 14e-9)
    with pytest.raises(ValueError):
        settled_frequency(time, signal, 8e-9, 14e-9, hold_hz=0.0)
    with pytest.raises(TypeError):
        settled_frequency(time, signal, 8e-9, 14e-9)


# Crossings of a coarsely sampled tone and the trapezoidal rule

def test_tone_crossings_beat_straight_lines():
    # about 14 ps a sample, with a third harmonic
    time = uneven_time(10e-9, samples_per_cycle=30)
    signal = tone(time, phase=2 * np.pi * F_TONE * time + 0.3) + 0.1 * tone(time, phase=6 * np.pi * F_TONE * time)
    fine = np.linspace(0.0, 10e-9, 400001)
    expected = rising_crossings(fine, tone(fine, phase=2 * np.pi * F_TONE * fine + 0.3)
                                + 0.1 * tone(fine, phase=6 * np.pi * F_TONE * fine))
    cubic = tone_crossings(time, signal)
    linear = rising_crossings(time, signal)
    cubic_error = np.abs(cubic[:, None] - expected[None, :]).min(axis=1).max()
    linear_error = np.abs(linear[:, None] - expected[None, :]).min(axis=1).max()
    assert cubic_error < 3e-4 * PERIOD
    assert cubic_error < linear_error / 4


def trapezoidal_resonator(f_true, step, stop):
    """An LC tank integrated by the trapezoidal rule: x' = w y, y' = -w x."""
    w = 2 * np.pi * f_true
    a = w * step / 2
    update = np.linalg.solve([[1, -a], [a, 1]], [[1, a], [-a, 1]])
    states = [np.array([0.0, -PEAK])]
    for _ in range(int(stop / step)):
        states.append(update @ states[-1])
    time = step * np.arange(len(states))
    return time, np.array(states)[:, 0]


def test_trapezoidal_tone_undoes_the_rule():
    time, signal = trapezoidal_resonator(2.44e9, 14e-12, 20e-9)
    read = frequency(time, signal, 1e-9, 19e-9)
    assert 2.44e9 - read == pytest.approx(9.3e6, rel=0.05)
    step = trapezoidal_step(time, 1e-9, 19e-9)
    assert step == pytest.approx(14e-12)
    assert trapezoidal_tone(read, step) == pytest.approx(2.44e9, abs=2e3)


def test_trapezoidal_step_weights_long_steps():
    time = np.concatenate([np.arange(0.0, 1e-9, 10e-12), [1e-9 + 1e-12], 1e-9 + 1e-12 + np.arange(1, 100) * 10e-12])
    assert trapezoidal_step(time, 0.0, time[-1]) == pytest.approx(10e-12, rel=0.01)
    assert trapezoidal_step(time, 0.0, time[-1]) < 10e-12
    with pytest.raises(MeasureError):
        trapezoidal_step(time, 0.5e-9, 0.51e-9)


def test_trapezoidal_tone_rejects_bad_input():
    with pytest.raises(MeasureError):
        trapezoidal_tone(-2.44e9, 14e-12)
    with pytest.raises(MeasureError):
        trapezoidal_tone(2.44e9, 0.0)
    with pytest.raises(MeasureError):
        trapezoidal_tone(2.44e9, 60e-12)


# Start-up time

def startup(tau, t_enable=5e-9, stop=120e-9):
    time = uneven_time(stop)
    envelope = np.where(time > t_enable, 1 - np.exp(-(time - t_enable) / tau), 0.0)
    return time, tone(time, envelope)


def test_rise_time_to_fraction():
    tau = 10e-9
    time, signal = startup(tau)
    assert rise_time_to_fraction(time, signal, 5e-9) == pytest.approx(tau * math.log(10), abs=PERIOD / 4)
    assert rise_time_to_fraction(time, signal, 5e-9, fraction=0.5) == pytest.approx(tau * math.log(2), abs=PERIOD / 4)
    assert rise_time_to_fraction(time, signal, 5e-9, settled_start=100e-9, settled_stop=110e-9) == pytest.approx(
        tau * math.log(10), abs=PERIOD / 4)


def test_rise_time_needs_settled_tone():
    time, signal = startup(40e-9)
    with pytest.raises(SettleError):
        rise_time_to_fraction(time, signal, 5e-9)


def test_rise_time_needs_valid_window():
    time, signal = startup(10e-9)
    with pytest.raises(MeasureError):
        rise_time_to_fraction(time, signal, 130e-9)
    with pytest.raises(MeasureError):
        rise_time_to_fraction(time, signal, 5e-9, settled_start=110e-9, settled_stop=130e-9)
    with pytest.raises(MeasureError):
        rise_time_to_fraction(time, signal, 5e-9, settled_start=110e-9, settled_stop=111e-9)


# Divide ratio

def divided_clock(time, ratio):
    # edges a third of a tone cycle after the tone's own, as a divider's delay puts them
    phase = 2 * np.pi * F_TONE / ratio * (time - PERIOD / 3)
    return 0.6 + 0.6 * np.tanh(4 * np.sin(phase))


def test_divide_ratio():
    time = uneven_time(80e-9, samples_per_cycle=20)
    assert divide_ratio(time, tone(time), divided_clock(time, 8), 0.0, 80e-9, 0.6) == pytest.approx(8.0, abs=1e-12)
    assert divide_ratio(time, tone(time), divided_clock(time, 4), 0.0, 80e-9, 0.6) == pytest.approx(4.0, abs=1e-12)


def test_divide_ratio_needs_sixteen_cycles():
    time = uneven_time(80e-9, samples_per_cycle=20)
    divided = divided_clock(time, 8)
    with pytest.raises(MeasureError):
        divide_ratio(time, tone(time), divided, 0.0, 50e-9, 0.6)
    with pytest.raises(MeasureError):
        divide_ratio(time, tone(time), divided, 0.0, 80e-9, 1.3)


# Worst-case pickers

def test_overlap_worst_first_and_last():
    worst_first = [(2600e6, 2700e6), (2550e6, 2605e6), (2500e6, 2570e6), (2450e6, 2520e6)]
    assert overlap(worst_first) == (5e6, 0)
    worst_last = [(2600e6, 2700e6), (2550e6, 2620e6), (2500e6, 2570e6), (2450e6, 2505e6)]
    assert overlap(worst_last) == (5e6, 2)


def test_overlap_gap_is_negative():
    assert overlap([(2600e6, 2700e6), (2500e6, 2590e6)]) == (-10e6, 0)


def test_overlap_tie_gives_first():
    assert overlap([(2600e6, 2700e6), (2550e6, 2610e6), (2500e6, 2560e6)]) == (10e6, 0)


def test_overlap_rejects_bad_ranges():
    with pytest.raises(MeasureError):
        overlap([(2600e6, 2700e6)])
    with pytest.raises(MeasureError):
        overlap([])
    with pytest.raises(MeasureError):
        overlap([(2600e6, 2700e6), (2600e6, 2500e6)])
    with pytest.raises(MeasureError):
        overlap([(2600e6, 2700e6), (np.nan, 2650e6)])


def test_slope_max_sorts_by_voltage():
    voltages = [0.6, 0.2, 1.0, 0.4]
    frequencies = [2.53e9, 2.50e9, 2.54e9, 2.51e9]
    assert slope_max(voltages, frequencies) == pytest.approx(100e6)
    assert slope_max(voltages, [-f for f in frequencies]) == pytest.approx(100e6)
    assert slope_max([0.2, 0.4, 0.6], [2.50e9, 2.52e9, 2.525e9]) == pytest.approx(100e6)


def test_slope_max_rejects_bad_points():
    with pytest.raises(MeasureError):
        slope_max([0.2, 0.4, 0.4], [2.50e9, 2.51e9, 2.52e9])
    with pytest.raises(MeasureError):
        slope_max([0.6], [2.5e9])
    with pytest.raises(MeasureError):
        slope_max([0.2, 0.4], [2.5e9])


def test_least_and_greatest_in_both_orders():
    assert least([3.0, 7.0, 5.0]) == (3.0, 0)
    assert least([7.0, 5.0, 3.0]) == (3.0, 2)
    assert greatest([9.0, 2.0, 4.0]) == (9.0, 0)
    assert greatest([2.0, 4.0, 9.0]) == (9.0, 2)
    assert least([4.0, 1.0, 1.0]) == (1.0, 1)
    assert greatest([4.0, 6.0, 6.0]) == (6.0, 1)


def test_least_and_greatest_reject_empty_and_nan():
    for pick in (least, greatest):
        with pytest.raises(MeasureError):
            pick([])
        with pytest.raises(MeasureError):
            pick([1.0, np.nan, 2.0])


def test_peak_magnitude_between_samples():
    # 29 samples a cycle leave the top sample up to 0.6% low
    time = np.arange(0.0, PERIOD / 2, 14e-12)
    for sign in (1, -1):
        signal = sign * np.cos(2 * np.pi * F_TONE * (time - 49e-12))
        assert np.abs(signal).max() < 0.995
        assert peak_magnitude(time, signal) == pytest.approx(1.0, abs=2e-4)
    with pytest.raises(MeasureError):
        peak_magnitude(time[:2], time[:2])


# Saturation margin of tail devices

def tail_traces(time):
    phase = 2 * np.pi * 2 * F_TONE * time
    vds = 0.30 + 0.05 * np.cos(phase)
    vdsat = 0.20 + 0.02 * np.cos(phase)
    return vds, vdsat


def test_saturation_margin_pointwise():
    # the margin is least where both dip together, 70 mV; the lowest drain against the highest
    # saturation voltage would read 30 mV
    time = uneven_time(40 * PERIOD, samples_per_cycle=200)
    vds, vdsat = tail_traces(time)
    margin, name = saturation_margin(time, {"latch": (vds, vdsat)}, 10 * PERIOD, 30 * PERIOD)
    assert margin == pytest.approx(0.070, abs=2e-4)
    assert name == "latch"


def test_saturation_margin_ignores_outside_window():
    time = uneven_time(40 * PERIOD)
    vds, vdsat = tail_traces(time)
    vds = np.where(time < 5 * PERIOD, 0.0, vds)
    margin, _ = saturation_margin(time, {"latch": (vds, vdsat)}, 10 * PERIOD, 30 * PERIOD)
    assert margin > 0.06


def test_saturation_margin_worst_device_in_both_orders():
    time = uneven_time(40 * PERIOD)
    vds, vdsat = tail_traces(time)
    flat = (np.full_like(time, 0.25), np.full_like(time, 0.20))
    window = (10 * PERIOD, 30 * PERIOD)
    assert saturation_margin(time, {"buffer": flat, "latch": (vds, vdsat)}, *window) == (pytest.approx(0.05), "buffer")
    assert saturation_margin(time, {"latch": (vds, vdsat), "buffer": flat}, *window) == (pytest.approx(0.05), "buffer")
    low = (vds - 0.04, vdsat)
    assert saturation_margin(time, {"latch": low, "buffer": flat}, *window)[1] == "latch"
    assert saturation_margin(time, {"buffer": flat, "latch": low}, *window)[1] == "latch"


def test_saturation_margin_rejects_bad_input():
    time = uneven_time(40 * PERIOD)
    vds, vdsat = tail_traces(time)
    window = (10 * PERIOD, 30 * PERIOD)
    with pytest.raises(MeasureError):
        saturation_margin(time, {}, *window)
    with pytest.raises(MeasureError, match="latch"):
        saturation_margin(time, {"latch": (vds, vdsat[:-1])}, *window)
    with pytest.raises(MeasureError, match="latch"):
        saturation_margin(time, {"latch": (vds, np.where(time > 20 * PERIOD, np.nan, vdsat))}, *window)
    with pytest.raises(MeasureError, match="latch"):
        saturation_margin(time, {"latch": (vds, -vdsat)}, *window)
    with pytest.raises(MeasureError, match="latch"):
        saturation_margin(time, {"latch": (vds,)}, *window)
    with pytest.raises(MeasureError, match="latch"):
        saturation_margin(time, {"latch": (vds, ["0.2"] * (time.size - 1) + ["x"])}, *window)
    with pytest.raises(MeasureError):
        saturation_margin(time, {"latch": (vds, vdsat)}, 10 * PERIOD, 50 * PERIOD)
