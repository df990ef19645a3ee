import pathlib

import numpy as np
import pytest

from skirttrim import measure, spicerun


@pytest.fixture
def slow_gates(monkeypatch):
    """Plateau timing for gates that relax with 45 ns, where each point gets its own run."""
    timing = {"GATE_TAU": 45e-9, "WINDOW": 15e-9, "SHORT_PLATEAU": 60e-9, "LONG_PLATEAU": 195e-9,
              "NEXT_PLATEAU": 150e-9, "HOLD": 0.1e6 * 7.5e-9 / 45e-9}
    for name, value in timing.items():
        monkeypatch.setattr(spicerun, name, value)


def test_plateaus_follow_each_other():
    times = spicerun.plateau_times([0.2, 0.6, 1.0])
    assert times[0] == (0.0, spicerun.SHORT_PLATEAU)
    assert times[1] == (spicerun.SHORT_PLATEAU, spicerun.SHORT_PLATEAU + spicerun.NEXT_PLATEAU)
    assert times[2][1] == pytest.approx(spicerun.SHORT_PLATEAU + 2 * spicerun.NEXT_PLATEAU)


def test_vtune_steps_up_in_order():
    pwl = spicerun.vtune_pwl([0.2, 1.0])
    points = [float(value) for value in pwl[4:-1].split()]
    voltages = points[1::2]
    times = points[0::2]
    assert voltages == [0.2, 0.2, 1.0, 1.0]
    assert times == sorted(times)
    assert times[2] > times[1]


def test_code_sources_give_each_bit_its_weight():
    lines = spicerun.code_sources()
    assert "floor(code/32)-2*floor(code/64)" in lines[10]
    assert lines[1] == "Rcode0 code0_drive code0 1k"


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        spicerun.settled_frequencies(tmp_path, [5], [0.6])


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicerun.SimulationError):
        spicerun.signoff_environment()


def test_probes_are_defined_saved_and_written_per_code():
    text = spicerun.deck("h.spice", "n.spice", [3, 7], [0.2], saves=["v(a)", "v(b)"], probes={"gap": "v(a)-v(b)"})
    lines = text.splitlines()
    assert lines.count("let gap = v(a)-v(b)") == 2
    assert "save v(xdut.tank_p) v(xdut.tank_n) v(a) v(b)" in lines
    assert "wrdata code7.txt tank gap" in lines
    # each probe is defined after its run and before it is written
    run = lines.index(f"tran 14p {spicerun.SHORT_PLATEAU + spicerun.STEP:.6g} 0 14p")
    assert run < lines.index("let gap = v(a)-v(b)") < lines.index("wrdata code3.txt tank gap")


def test_slow_gates_get_a_run_for_each_point(monkeypatch):
    monkeypatch.setattr(spicerun, "NEXT_PLATEAU", spicerun.SHORT_PLATEAU + spicerun.OPERATING_POINT + 1e-9)
    assert not spicerun.steps_pay()
    runs = spicerun.runs([5, 9], [0.2, 1.0])
    assert [(name, code, voltages) for name, code, voltages, _ in runs] == [
        ("code5_0.txt", 5, [0.2]), ("code5_1.txt", 5, [1.0]), ("code9_0.txt", 9, [0.2]), ("code9_1.txt", 9, [1.0])]
    lines = spicerun.deck("h.spice", "n.spice", [5], [0.2, 1.0]).splitlines()
    assert "Vtune vtune_drive 0 {tune}" in lines
    assert lines.index("alterparam tune=0.2") < lines.index("wrdata code5_0.txt tank") < lines.index("alterparam tune=1")
    windows = spicerun.windows([5], [0.2, 1.0])
    assert [(name, index) for name, _, index, _, _ in windows] == [("code5_0.txt", 0), ("code5_1.txt", 1)]
    assert windows[1][4] == spicerun.SHORT_PLATEAU


def test_fast_gates_step_inside_one_run(monkeypatch):
    monkeypatch.setattr(spicerun, "NEXT_PLATEAU", spicerun.SHORT_PLATEAU / 2)
    assert spicerun.steps_pay()
    lines = spicerun.deck("h.spice", "n.spice", [5], [0.2, 1.0]).splitlines()
    assert lines.count("reset") == 1
    assert any(line.startswith("Vtune vtune_drive 0 pwl(0 0.2") for line in lines)
    windows = spicerun.windows([5], [0.2, 1.0])
    assert [(name, index) for name, _, index, _, _ in windows] == [("code5.txt", 0), ("code5.txt", 1)]
    assert windows[1][4] == pytest.approx(spicerun.SHORT_PLATEAU + spicerun.NEXT_PLATEAU)


def test_supply_and_temperature_follow_the_header():
    lines = spicerun.deck("h.spice", "n.spice", [5], [0.6], temperature=85, supply=1.26).splitlines()
    assert lines.index(".include h.spice") < lines.index(".temp 85") < lines.index(".param vdd=1.26")


def relaxing(offset, tau, start, stop):
    time = np.append(np.arange(0.0, stop, spicerun.STEP), stop)
    phase = 2 * np.pi * (2417.66e6 * time + offset * tau * np.exp(-(time - start) / tau))
    return time, 0.6 * np.sin(phase)


def test_hold_fails_the_gates_still_relaxing():
    # a step from 0.2 to 1.0 V at code 31 read 2416.5 to 2416.7 MHz 8 to 14 ns after it, 2417.66 MHz at last
    # read as the benches read it, over their own window up to the same time after the step
    time, signal = relaxing(1.96e6, 18e-9, 0.0, 14e-9)
    with pytest.raises(measure.SettleError, match="frequency moves"):
        measure.settled_frequency(time, signal, 14e-9 - spicerun.WINDOW, 14e-9, hold_hz=spicerun.HOLD)

    # the relaxation measured on that circuit is slower still, at 38 ns
    time, signal = relaxing(1.64e6, 38e-9, 0.0, 20e-9)
    with pytest.raises(measure.SettleError, match="frequency moves"):
        measure.settled_frequency(time, signal, 20e-9 - spicerun.WINDOW, 20e-9, hold_hz=spicerun.HOLD)


def test_hold_passes_a_settled_tone():
    time, signal = relaxing(0.0, 38e-9, 0.0, spicerun.SHORT_PLATEAU)
    start = spicerun.SHORT_PLATEAU - spicerun.WINDOW
    read = measure.settled_frequency(time, signal, start, spicerun.SHORT_PLATEAU, hold_hz=spicerun.HOLD)
    assert read == pytest.approx(2417.66e6, abs=2e3)


def test_settle_failure_names_code_and_plateau(tmp_path, slow_gates):
    time = np.append(np.arange(0.0, spicerun.SHORT_PLATEAU, spicerun.STEP), spicerun.SHORT_PLATEAU)
    decaying = 0.6 * np.exp(-time / 5e-9) * np.sin(2 * np.pi * 2.4e9 * time)
    for index in (0, 1):
        np.savetxt(tmp_path / f"code12_{index}.txt", np.column_stack([time, decaying]), header="time tank", comments="")
    with pytest.raises(measure.SettleError, match="code 12, plateau 0 at 0.2 V"):
        spicerun.settled_frequencies(tmp_path, [12], [0.2, 1.0])


def fake_run(offset, written):
    """Stands in for ngspice: each wrdata of the deck gets a tone relaxing at GATE_TAU by offset."""
    def run(folder, text, name="tuning"):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
        for line in text.splitlines():
            if line.startswith("wrdata "):
                time, signal = relaxing(offset, spicerun.GATE_TAU, 0.0, stop)
                np.savetxt(folder / line.split()[1], np.column_stack([time, signal]), header="time tank", comments="")
                written.append((folder.name, line.split()[1], stop))
    return run


def test_unsettled_points_get_a_long_plateau(tmp_path, monkeypatch, slow_gates):
    written = []
    monkeypatch.setattr(spicerun, "run", fake_run(1e6, written))
    table = spicerun.frequencies(tmp_path, "h.spice", "n.spice", [4, 8], [0.6])
    corrected = measure.trapezoidal_tone(2417.66e6, spicerun.STEP)
    assert table[4][0] == pytest.approx(corrected, abs=60e3)
    assert [(folder, stop) for folder, _, stop in written] == [
        (tmp_path.name, pytest.approx(spicerun.SHORT_PLATEAU + spicerun.STEP)),
        (tmp_path.name, pytest.approx(spicerun.SHORT_PLATEAU + spicerun.STEP)),
        ("long0", pytest.approx(spicerun.LONG_PLATEAU + spicerun.STEP)),
        ("long0", pytest.approx(spicerun.LONG_PLATEAU + spicerun.STEP))]


def test_settled_points_are_not_run_again(tmp_path, monkeypatch, slow_gates):
    written = []
    monkeypatch.setattr(spicerun, "run", fake_run(0.0, written))
    spicerun.frequencies(tmp_path, "h.spice", "n.spice", [4], [0.2, 1.0])
    assert all(stop == pytest.approx(spicerun.SHORT_PLATEAU + spicerun.STEP) for _, _, stop in written)


def test_point_that_never_settles_fails_the_run(tmp_path, monkeypatch, slow_gates):
    monkeypatch.setattr(spicerun, "run", fake_run(1e9, []))
    with pytest.raises(measure.SettleError, match="code 8, plateau 0 at 0.2 V: frequency moves"):
        spicerun.frequencies(tmp_path, "h.spice", "n.spice", [8], [0.2, 1.0])


def test_mismatch_header_draws_from_the_kit(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("\n".join([
        ".lib /kit/models/cornerMOSlv.lib mos_ss", ".lib /kit/models/cornerMOShv.lib mos_ss",
        ".lib /kit/models/cornerRES.lib res_wcs", ".lib /kit/models/cornerCAP.lib cap_wcs",
        ".lib /kit/models/cornerDIO.lib dio_ss", ".option seed=1 method=gear reltol=1e-4", ".temp -40",
        ".param vdd=1.14"]) + "\n")
    lines = spicerun.mismatch_header(header, 7, tmp_path / "sample.spice").read_text().splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in lines
    assert ".option seed=7 method=gear reltol=1e-4" in lines
    assert ".param vdd=1.14" in lines


def test_mismatch_header_needs_sections_and_seed(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    with pytest.raises(spicerun.SimulationError, match="CAP, RES"):
        spicerun.mismatch_header(header, 2, tmp_path / "sample.spice")
    header.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n.lib /kit/models/cornerRES.lib res_typ\n"
                      ".lib /kit/models/cornerCAP.lib cap_typ\n")
    with pytest.raises(spicerun.SimulationError, match="seed"):
        spicerun.mismatch_header(header, 2, tmp_path / "sample.spice")


def test_differences_hold_where_points_alone_do_not(tmp_path, monkeypatch, slow_gates):
    # both points relax alike by 1 MHz, so each fails the hold and their difference passes
    written = []
    monkeypatch.setattr(spicerun, "run", fake_run(1e6, written))
    pairs = [((4, 0), (4, 1))]
    assert spicerun.differences(tmp_path, "h.spice", "n.spice", [4], [0.2, 1.0], pairs) == [pytest.approx(0.0, abs=1e3)]
    assert all(stop == pytest.approx(spicerun.SHORT_PLATEAU + spicerun.STEP) for _, _, stop in written)
    written.clear()
    spicerun.frequencies(tmp_path / "alone", "h.spice", "n.spice", [4], [0.2, 1.0])
    assert [round(stop, 12) for _, _, stop in written].count(round(spicerun.LONG_PLATEAU + spicerun.STEP, 12)) == 2


def test_difference_sign_and_failure():
    points = {(1, 0): (10.0, 9.0, 11.0), (1, 1): (25.0, 20.0, 30.0), (2, 0): measure.SettleError("amplitude")}
    assert spicerun.difference(points, ((1, 0), (1, 1))) == (15.0, 11.0, 19.0)
    assert spicerun.difference(points, ((1, 1), (1, 0))) == (-15.0, -11.0, -19.0)
    assert isinstance(spicerun.difference(points, ((1, 0), (2, 0))), measure.SettleError)


def test_a_failing_difference_runs_its_whole_chain_again(tmp_path, monkeypatch):
    # only the step from 0.4 to 0.6 V moves, yet all three points of code 3 go again, and code 5 not
    points = {(3, 0): (1.0, 1.0, 1.0), (3, 1): (2.0, 2.0, 2.0), (3, 2): (3.0, 3.0, 3.0e6),
              (5, 0): (1.0, 1.0, 1.0), (5, 1): (2.0, 2.0, 2.0)}
    sent = []
    monkeypatch.setattr(spicerun, "settle", lambda folder, header, netlist, codes, plateaus, failing, *rest:
                        (sent.append(failing(points)) or points, {}))
    pairs = [((3, 0), (3, 1)), ((3, 1), (3, 2)), ((5, 0), (5, 1))]
    with pytest.raises(measure.SettleError, match="code 3 at 0.4 V against code 3 at 0.6 V"):
        spicerun.differences(tmp_path, "h", "n", [3, 5], [0.2, 0.4, 0.6], pairs)
    assert sent == [[(3, 0), (3, 1), (3, 2)]]


def test_signoff_numbers_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(spicerun.SimulationError):
        spicerun.signoff_temperature()
    with pytest.raises(spicerun.SimulationError):
        spicerun.signoff_supply()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert spicerun.signoff_temperature() == -40
