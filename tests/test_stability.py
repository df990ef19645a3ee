import pathlib

import numpy as np
import pytest

from skirttrim.measure import MeasureError

import scriptload

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    return scriptload.load("benches/stability.py")


def bias_netlist():
    text = (ROOT / "circuits/bias.spice").read_text()
    return text


# loop breaks

def test_every_loop_is_broken_at_its_own_gate(tmp_path):
    bench = load_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(bias_netlist())
    broken = bench.broken_netlist(netlist)
    for name, (device, gate) in bench.BREAKS.items():
        line, = [line for line in broken.splitlines() if line.split()[:1] == [device]]
        assert line.split()[2] == f"brk_{name}"
    assert broken.count("brk_") == len(bench.BREAKS)


def test_a_device_missing_from_the_bias_block_fails(tmp_path):
    bench = load_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(bias_netlist().replace("XMsense ", "XMthreshold "))
    with pytest.raises(bench.spicerun.SimulationError):
        bench.broken_netlist(netlist)


def test_a_gate_on_another_node_fails(tmp_path):
    bench = load_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(bias_netlist().replace("XMref refmid refgate", "XMref refmid iref"))
    with pytest.raises(bench.spicerun.SimulationError):
        bench.broken_netlist(netlist)


# start-up

def write_lines(path, bench, time, waves):
    header = "time " + " ".join(f"{line}_line" for line in bench.LINES)
    rows = [header] + [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *waves)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("slow", [0, 4])
def test_startup_waits_for_the_slowest_line(tmp_path, slow):
    bench = load_bench()
    time = np.linspace(0, 6e-6, 6001)
    after = np.clip(time - 1e-6, 0, None)
    waves = [0.5 * (1 - np.exp(-after / 20e-9)) for _ in bench.LINES]
    waves[slow] = 0.4 * (1 - np.exp(-after / 100e-9))
    write_lines(tmp_path / "startup.txt", bench, time, waves)
    assert bench.startup_time(tmp_path, 1e-6) == pytest.approx(100e-9 * np.log(100), rel=0.01)


def test_startup_of_a_line_that_never_settles_fails(tmp_path):
    bench = load_bench()
    time = np.linspace(0, 6e-6, 6001)
    waves = [0.5 + 0.0 * time for _ in bench.LINES]
    waves[2] = 0.1 * time / 6e-6
    write_lines(tmp_path / "startup.txt", bench, time, waves)
    with pytest.raises(MeasureError):
        bench.startup_time(tmp_path, 1e-6)
