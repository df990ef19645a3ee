
import numpy as np
import pytest

from skirttrim.measure import MeasureError, trapezoidal_tone
from skirttrim.spicerun import SimulationError, find_device

import scriptload


def load_bench():
    return scriptload.load("benches/model.py")


BENCH = load_bench()


def write_impedance(path, frequency, impedance):
    rows = [" frequency zr zi"] + [f" {f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, impedance)]
    path.write_text("\n".join(rows) + "\n")


def band():
    start, stop, points = BENCH.AC_BAND
    return np.linspace(start, stop, points)


def test_coil_parts_of_a_known_coil(tmp_path):
    frequency = band()
    omega = 2 * np.pi * frequency
    write_impedance(tmp_path / "coil.txt", frequency, 1 / (1 / (1j * omega * 6e-9) + 1j * omega * 15e-15))
    inductance, capacitance = BENCH.coil_parts(tmp_path / "coil.txt")
    assert inductance == pytest.approx(6e-9, rel=1e-6)
    assert capacitance == pytest.approx(15e-15, rel=1e-4)


def test_capacitance_without_the_coil(tmp_path):
    frequency = band()
    omega = 2 * np.pi * frequency
    coil = 1 / (1j * omega * 6e-9)
    write_impedance(tmp_path / "coil.txt", frequency, 1 / coil)
    write_impedance(tmp_path / "tank.txt", frequency, 1 / (coil + 1j * omega * 700e-15 + 1e-3))
    assert BENCH.capacitance_at(tmp_path / "tank.txt", tmp_path / "coil.txt") == pytest.approx(700e-15, rel=1e-6)
    resonance = 1 / (2 * np.pi * np.sqrt(6e-9 * 700e-15))
    assert BENCH.passive_resonance(tmp_path / "tank.txt") == pytest.approx(resonance, rel=2e-3)


def test_a_short_ac_record_fails(tmp_path):
    frequency = band()[:5]
    write_impedance(tmp_path / "coil.txt", frequency, 1j * 2 * np.pi * frequency * 6e-9)
    with pytest.raises(MeasureError):
        BENCH.coil_parts(tmp_path / "coil.txt")


def test_cmim_side_from_two_references():
    area, perimeter = 1.5e-3, 40e-12

    def capacitance(side):
        return area * side ** 2 + perimeter * 4 * side

    references = [(side, capacitance(side)) for side in (10e-6, 20e-6)]
    assert BENCH.cmim_side(capacitance(4.2e-6), references) == pytest.approx(4.2e-6, rel=1e-6)


def test_without_varactor_drops_every_element_on_its_nets(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join([
        ".subckt core tank_p tank_n vtune ivar vdd vss",
        "XM16 xvaractor.channel xvaractor.gate_p xvaractor.channel vss sg13_lv_nmos w=12u l=0.5u ng=6",
        "XM17 xvaractor.channel xvaractor.gate_n xvaractor.channel vss sg13_lv_nmos w=12u l=0.5u ng=6",
        "XR29 xvaractor.channel vtune vss rppd w=1u l=5.5u",
        "XR30 xvaractor.gate_p ivar vss rppd w=0.5u l=17.5u",
        "XR31 ivar xvaractor.gate_n vss rppd w=0.5u l=17.5u",
        "XC58 tank_p xvaractor.gate_p cap_cmim w=14u l=14u",
        "XC60 tank_n xvaractor.gate_n cap_cmim w=14u l=14u",
        "Cwire1 vss xvaractor.channel 4.2f",
        "XM15 vdd tank_p xpair.source_p xpair.source_p sg13_lv_nmos w=308u l=0.13u ng=28",
        ".ends core",
    ]) + "\n")
    kept = BENCH.without_varactor(netlist, tmp_path / "bare.spice").read_text()
    assert "xvaractor" not in kept and "XM15" in kept and ".ends core" in kept

    netlist.write_text(".subckt core tank_p tank_n\nXM15 vdd tank_p s s sg13_lv_nmos w=1u l=0.13u\n.ends core\n")
    with pytest.raises(SimulationError):
        BENCH.without_varactor(netlist, tmp_path / "bare.spice")


def test_device_is_found_by_its_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        "XM13 xpair.source_p vbn vss vss sg13_lv_nmos w=275u l=0.5u ng=55",
        "XM15 vdd tank_p xpair.source_p xpair.source_p sg13_lv_nmos w=308u l=0.13u ng=28",
        "XMfp vdd tank_p fol_p vss sg13_lv_nmos w=10u l=0.13u ng=2",
    ]) + "\n")
    assert find_device(netlist, "vdd", "tank_p", "source_p") == "w=308u l=0.13u ng=28"
    assert find_device(netlist, "source_p", "vbn", "vss") == "w=275u l=0.5u ng=55"
    with pytest.raises(SimulationError):
        find_device(netlist, "vdd", "tank_n", "source_n")


def core_netlist(path, devices):
    path.write_text("\n".join([".subckt core tank_p tank_n vbn vdd vss", *devices, ".ends core"]) + "\n")
    return path


CORE_DEVICES = [
    "XM13 xpair.source_p vbn vss vss sg13_lv_nmos w=275u l=0.5u ng=55",
    "XM14 xpair.source_n vbn vss vss sg13_lv_nmos w=275u l=0.5u ng=55",
    "XM15 vdd tank_p xpair.source_p xpair.source_p sg13_lv_nmos w=308u l=0.13u ng=28",
    "XM18 vdd tank_n xpair.source_n xpair.source_n sg13_lv_nmos w=308u l=0.13u ng=28",
]


def test_gate_sources_sit_in_series_with_the_p_side_and_the_line(tmp_path):
    netlist = core_netlist(tmp_path / "core.spice", CORE_DEVICES)
    lines = BENCH.with_gate_sources(netlist, tmp_path / "sources.spice").read_text().splitlines()
    assert lines[1].split()[:3] == ["XM13", "xpair.source_p", "flicker_tail"]
    assert lines[2].split()[:3] == ["XM14", "xpair.source_n", "flicker_line"]
    assert lines[3].split()[:3] == ["XM15", "vdd", "flicker_gain"]
    assert ["XM18", "vdd", "tank_n"] in [line.split()[:3] for line in lines]
    sources = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("Vflicker")}
    assert sources == {"Vflicker_gain": ["flicker_gain", "tank_p"], "Vflicker_line": ["flicker_line", "vbn"],
                       "Vflicker_tail": ["flicker_tail", "flicker_line"]}
    assert lines[-1] == ".ends core"


def test_gate_sources_need_each_device_once(tmp_path):
    netlist = core_netlist(tmp_path / "core.spice", CORE_DEVICES[1:])
    with pytest.raises(SimulationError):
        BENCH.with_gate_sources(netlist, tmp_path / "sources.spice")
    netlist = core_netlist(tmp_path / "core.spice", CORE_DEVICES + CORE_DEVICES[:1])
    with pytest.raises(SimulationError):
        BENCH.with_gate_sources(netlist, tmp_path / "sources.spice")


def test_each_source_steps_only_on_its_own_plateaus():
    plateaus, times = BENCH.source_plateaus(), BENCH.source_times()
    assert len(plateaus) == len(times) == 1 + 4 * len(BENCH.SOURCE_STEPS)
    for source, step in BENCH.SOURCE_STEPS.items():
        points = BENCH.source_pwl(source)[4:-1].split()
        levels = {round(float(time) * 1e12): float(level) for time, level in zip(points[0::2], points[1::2])}
        for (_, stop), (name, multiple) in zip(times, plateaus):
            assert levels[round(stop * 1e12)] == pytest.approx(step * multiple if name == source else 0.0)


def write_stepped_tone(path, shifts, drift=0.0):
    """A tank record whose tone moves by shifts[(source, multiple)] Hz on each plateau, 14 ps a sample."""
    base, step = 2.4e9, 14e-12
    stop = BENCH.source_times()[-1][1]
    time = np.arange(0, stop + step, step)
    frequency = np.full_like(time, base) + drift * time / stop
    for (start, end), key in zip(BENCH.source_times(), BENCH.source_plateaus()):
        frequency[(time > start) & (time <= end)] += shifts.get(key, 0.0)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    rows = [" time tank"] + [f" {t:.12e} {np.sin(p):.12e}" for t, p in zip(time, phase)]
    path.write_text("\n".join(rows) + "\n")


def test_source_shifts_read_each_step_against_the_zero_plateaus(tmp_path):
    shifts = {("line", 1): 300e3, ("line", -1): -300e3, ("line", 2): 600e3, ("tail", 1): 150e3,
              ("tail", -1): -140e3, ("tail", 2): 310e3, ("gain", 1): -90e3, ("gain", -1): 90e3, ("gain", 2): -180e3}
    write_stepped_tone(tmp_path / "sensitivity.txt", shifts, drift=20e3)
    read = BENCH.source_shifts(tmp_path / "sensitivity.txt")
    for (source, multiple), value in shifts.items():
        # the bench takes a sampled tone for a trapezoidal one and corrects it, which scales a shift by
        # about 1 + (pi f h)^2, 1.1% here
        expected = trapezoidal_tone(2.4e9 + value, 14e-12) - trapezoidal_tone(2.4e9, 14e-12)
        assert read[source][multiple] == pytest.approx(expected, abs=2e3)


def test_source_shifts_of_a_short_record_fail(tmp_path):
    path = tmp_path / "sensitivity.txt"
    path.write_text(" time tank\n 0 0\n 1e-12 0.1\n")
    with pytest.raises(MeasureError):
        BENCH.source_shifts(path)
