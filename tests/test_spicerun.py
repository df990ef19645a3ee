import pytest

from skirttrim import measure, spicerun


def test_plateaus_follow_each_other():
    times = spicerun.plateau_times([0.2, 0.6, 1.0])
    assert times[0] == (0.0, spicerun.FIRST_PLATEAU)
    assert times[1] == (spicerun.FIRST_PLATEAU, spicerun.FIRST_PLATEAU + spicerun.NEXT_PLATEAU)
    assert times[2][1] == pytest.approx(spicerun.FIRST_PLATEAU + 2 * spicerun.NEXT_PLATEAU)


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
    run = lines.index("tran 7p 4e-08 0 7p")
    assert run < lines.index("let gap = v(a)-v(b)") < lines.index("wrdata code3.txt tank gap")
