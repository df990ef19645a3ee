import math
import pathlib

import numpy as np
import pytest

from skirttrim.measure import MeasureError, read_wrdata
from skirttrim.noise import BOLTZMANN, density_at, equivalent_resistance, first_reaching, settling_time, window_mean

import scriptload

CASES = pathlib.Path(__file__).parent / "cases"


def load_bench():
    return scriptload.load("benches/tuning_noise.py")


# density and equivalent resistance

def test_spectrum_file_gives_its_resistance_at_both_points():
    spectrum = read_wrdata(CASES / "noise_spectrum.txt", ["onoise_spectrum"], scale="frequency")
    at_100k = density_at(spectrum["frequency"], spectrum["onoise_spectrum"], 100e3)
    at_1m = density_at(spectrum["frequency"], spectrum["onoise_spectrum"], 1e6)
    assert equivalent_resistance(at_100k, 27) == pytest.approx(30e3, rel=1e-3)
    assert equivalent_resistance(at_1m, 27) == pytest.approx(12e3, rel=1e-3)


def test_resistance_is_density_squared_over_4kt():
    density = math.sqrt(4 * BOLTZMANN * 358.15 * 5e3)
    assert equivalent_resistance(density, 85) == pytest.approx(5e3, rel=1e-9)
    assert equivalent_resistance(2 * density, 85) == pytest.approx(20e3, rel=1e-9)
    assert equivalent_resistance(density, -40) == pytest.approx(5e3 * 358.15 / 233.15, rel=1e-9)


def test_density_interpolates_on_log_axes():
    frequency = np.array([1e4, 1e5, 1e6])
    density = np.array([1e-6, 1e-7, 1e-8])
    assert density_at(frequency, density, 10 ** 5.5) == pytest.approx(10 ** -7.5, rel=1e-9)
    assert density_at(frequency, density, 1e5) == pytest.approx(1e-7, rel=1e-12)


@pytest.mark.parametrize("point", [5e3, 2e6])
def test_density_outside_the_sweep_fails(point):
    with pytest.raises(MeasureError):
        density_at([1e4, 1e5, 1e6], [1e-7, 1e-7, 1e-7], point)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e6, 1e5], [1e-7, 1e-7, 1e-7]),
    ([1e4, 1e5, 1e6], [1e-7, 0.0, 1e-7]),
    ([1e4, 1e5, 1e6], [1e-7, float("nan"), 1e-7]),
    ([1e4, 1e5], [1e-7, 1e-7, 1e-7]),
    ([1e5], [1e-7]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(MeasureError):
        density_at(frequency, density, 1e5)


@pytest.mark.parametrize("density", [0.0, -1e-9, float("nan")])
def test_bad_density_fails(density):
    with pytest.raises(MeasureError):
        equivalent_resistance(density, 27)


def test_garbled_spectrum_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "noise_spectrum_garbled.txt", ["onoise_spectrum"], scale="frequency")


# settling

def exponential(time, start, final, step, tau):
    return final - step * np.exp(-np.clip(time - start, 0, None) / tau) * (time >= start) - step * (time < start)


def test_settling_of_an_exponential():
    time = np.linspace(0, 1e-3, 20001)
    gate = exponential(time, 1e-6, 1.0, 1.0, 40e-6)
    expected = 40e-6 * math.log(1.0 / 4e-3)
    assert settling_time(time, [gate], 1e-6, 4e-3) == pytest.approx(expected, rel=2e-3)


def test_settling_takes_the_slower_gate_in_either_order():
    time = np.linspace(0, 1e-3, 20001)
    fast = exponential(time, 1e-6, 1.0, 1.0, 20e-6)
    slow = exponential(time, 1e-6, 0.9, -0.5, 50e-6)
    expected = 50e-6 * math.log(0.5 / 4e-3)
    assert settling_time(time, [fast, slow], 1e-6, 4e-3) == pytest.approx(expected, rel=2e-3)
    assert settling_time(time, [slow, fast], 1e-6, 4e-3) == pytest.approx(expected, rel=2e-3)


def test_overshoot_counts_until_it_is_back_in_the_band():
    time = np.linspace(0, 1e-3, 20001)
    gate = 1.0 + 0.02 * np.exp(-time / 30e-6) * np.cos(2 * np.pi * time / 100e-6)
    settled = settling_time(time, [gate], 0.0, 4e-3)
    outside = time[np.abs(gate - gate[-1]) > 4e-3]
    assert outside[-1] <= settled <= outside[-1] + 1e-6


def test_record_still_moving_fails():
    time = np.linspace(0, 1e-3, 20001)
    with pytest.raises(MeasureError):
        settling_time(time, [exponential(time, 1e-6, 1.0, 1.0, 300e-6)], 1e-6, 4e-3)


@pytest.mark.parametrize("signals, start, tolerance", [
    ([], 0.0, 4e-3),
    ([np.ones(10)], 0.0, 4e-3),
    ([np.full(101, np.nan)], 0.0, 4e-3),
    ([np.ones(101)], 2.0, 4e-3),
    ([np.ones(101)], 0.0, 0.0),
])
def test_bad_settling_input_fails(signals, start, tolerance):
    with pytest.raises(MeasureError):
        settling_time(np.linspace(0, 1, 101), signals, start, tolerance)


# window mean

def test_window_mean_of_a_rectified_sine():
    time = np.linspace(0, 10e-9, 10001)
    current = 2e-9 * np.abs(np.sin(2 * np.pi * 1e9 * time))
    assert window_mean(time, current, 2e-9, 8e-9) == pytest.approx(2e-9 * 2 / np.pi, rel=1e-4)


def test_window_mean_outside_the_record_fails():
    with pytest.raises(MeasureError):
        window_mean(np.linspace(0, 1, 11), np.ones(11), 0.5, 1.5)


# the bench's netlist reader

NETLIST = """* cells
.subckt bias iref en vbn vss
XRfilter replica ivar vss rhigh w=0.5u l=115u
XRrep replica sense vss rppd w=1u l=65u
.ends bias
.subckt varactor tank_p ivar vss
XRgp ivar gate_p vss rppd w=0.5u l=17.5u
XRgn gate_n ivar vss rppd w=0.5u l=17.5u
.ends varactor
"""

# the drawn core as it comes back from extraction: flat, devices numbered, inner nets after their blocks
EXTRACTED = """.subckt core tank_p tank_n vtune ivar vss
XR29 xvaractor.channel vtune vss rppd w=1u l=5.5u
XR30 xvaractor.gate_p ivar vss rppd w=0.5u l=17.6u
XR31 ivar xvaractor.gate_n vss rppd w=0.5u l=17.6u
.ends core
"""


def test_resistor_found_by_its_ends(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    bench = load_bench()
    assert bench.resistor(netlist, ("replica", "ivar")) == ("rhigh", "w=0.5u l=115u")
    assert bench.resistor(netlist, ("ivar", "gate_n")) == ("rppd", "w=0.5u l=17.5u")


def test_resistor_found_in_the_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    bench = load_bench()
    assert bench.resistor(netlist, ("ivar", "gate_p")) == ("rppd", "w=0.5u l=17.6u")


def test_varactor_device_in_block_and_flat_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    bench = load_bench()
    netlist.write_text(".subckt varactor tank_p ivar vss\nXMvp channel gate_p channel vss sg13_lv_nmos w=12u l=0.5u ng=6\n"
                       "XMvn channel gate_n channel vss sg13_lv_nmos w=12u l=0.5u ng=6\n.ends varactor\n")
    assert bench.varactor_device(netlist, "n") == "xdut.xcore.xvaractor.xmvn"
    netlist.write_text(".subckt core tank_p vss\nXM16 xvaractor.channel xvaractor.gate_p xvaractor.channel vss sg13_lv_nmos w=12u\n"
                       "XM17 xvaractor.channel xvaractor.gate_n xvaractor.channel vss sg13_lv_nmos w=12u\n.ends core\n")
    assert bench.varactor_device(netlist, "p") == "xdut.xcore.xm16"
    netlist.write_text(".subckt core tank_p vss\nXM16 xvaractor.channel xvaractor.gate_p tank_p vss sg13_lv_nmos w=12u\n.ends core\n")
    with pytest.raises(bench.spicerun.SimulationError):
        bench.varactor_device(netlist, "p")


def test_resistor_missing_or_doubled_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    bench = load_bench()
    netlist.write_text(NETLIST)
    with pytest.raises(bench.spicerun.SimulationError):
        bench.resistor(netlist, ("vtune", "channel"))
    netlist.write_text(NETLIST + NETLIST.replace("bias", "bias_copy").replace("varactor", "varactor_copy"))
    with pytest.raises(bench.spicerun.SimulationError):
        bench.resistor(netlist, ("ivar", "gate_p"))


def test_resistances_need_every_copy(tmp_path):
    bench = load_bench()
    log = tmp_path / "noise.log"
    log.write_text("resistor0 372700\nresistor1 9030\nresistor2 9030\n")
    assert bench.resistances(log) == [372700, 9030, 9030]
    log.write_text("resistor0 372700\nresistor1 9030\n")
    with pytest.raises(MeasureError):
        bench.resistances(log)
    log.write_text("resistor0 372700\nresistor1 -9030\nresistor2 9030\n")
    with pytest.raises(MeasureError):
        bench.resistances(log)


# varactor oxide from enable

def write_oxide(path, time, oxide_p, oxide_n):
    rows = ["time oxide_p oxide_n"] + [f"{t:.6e} {p:.6e} {n:.6e}" for t, p, n in zip(time, oxide_p, oxide_n)]
    path.write_text("\n".join(rows) + "\n")


def oxide_record(bench):
    time = np.linspace(0, bench.ENABLE_STOP, 3001)
    # 100 MHz, so the peak between samples is read as well
    swing = 0.6 * np.sin(2 * np.pi * 100e6 * time + 0.3) * (time > bench.T_ENABLE_EDGE)
    return time, swing


@pytest.mark.parametrize("side", ["p", "n"])
def test_enable_oxide_takes_the_larger_side_and_either_sign(tmp_path, side):
    bench = load_bench()
    time, swing = oxide_record(bench)
    low, high = 0.2 + swing, -0.9 - swing
    oxide_p, oxide_n = (high, low) if side == "p" else (low, high)
    write_oxide(tmp_path / "enable.txt", time, oxide_p, oxide_n)
    assert bench.enable_oxide(tmp_path / "enable.txt") == pytest.approx(1.5, abs=1e-4)


def test_enable_oxide_ignores_the_bench_before_enable(tmp_path):
    bench = load_bench()
    time, swing = oxide_record(bench)
    before = np.where(time < 0.9 * bench.T_ENABLE_EDGE, 3.0, 0.1 + swing)
    write_oxide(tmp_path / "enable.txt", time, before, 0.1 + swing)
    assert bench.enable_oxide(tmp_path / "enable.txt") == pytest.approx(0.7, abs=1e-4)


def test_enable_oxide_of_a_short_run_fails(tmp_path):
    bench = load_bench()
    time, swing = oxide_record(bench)
    short = time < bench.ENABLE_STOP / 2
    write_oxide(tmp_path / "enable.txt", time[short], swing[short], swing[short])
    with pytest.raises(MeasureError):
        bench.enable_oxide(tmp_path / "enable.txt")
    (tmp_path / "garbled.txt").write_text("time oxide_p\n0 0.1\n")
    with pytest.raises(MeasureError):
        bench.enable_oxide(tmp_path / "garbled.txt")


def test_first_reaching_a_fraction_of_the_final_value():
    time = np.linspace(0, 10e-6, 1001)
    signal = 2.0 * (1 - np.exp(-time / 1e-6))
    expected = -1e-6 * np.log(1 - 0.9 * (1 - np.exp(-10)))
    assert first_reaching(time, signal, 0.9) == pytest.approx(expected, rel=1e-3)
    assert first_reaching(time, signal, 0.5) == pytest.approx(-1e-6 * np.log(1 - 0.5 * (1 - np.exp(-10))), rel=1e-3)


def test_first_reaching_needs_a_rising_signal():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        first_reaching(time, np.ones(11), 0.9)
    with pytest.raises(MeasureError):
        first_reaching(time, -time, 0.9)
    with pytest.raises(MeasureError):
        first_reaching(time, np.full(11, np.nan), 0.9)
