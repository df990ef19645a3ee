import pytest

from skirttrim.measure import MeasureError
from skirttrim.trim import (count, kept_reading, out_of_reach, search, search_readings, tracking_margin_mhz,
                            worst_residual_mhz)

STEP_MHZ = 8.4


def band(code):
    return 2.72e9 - code * STEP_MHZ * 1e6


def nearest_code(frequency_of_code, target, phase=0.0):
    counts = [count(frequency_of_code(code), phase=phase) for code in range(64)]
    return min(range(64), key=lambda code: (abs(counts[code] - target), code))


# Counting window

def test_count_scale():
    assert count(2.44e9) == 2440
    assert count(2.44e9, window_s=4e-6) == 1220
    assert count(2.44e9, ratio=4) == 4880


def test_count_truncates_and_phase_shifts():
    assert count(2.4405e9) == 2440
    assert count(2.4399e9) == 2439
    assert count(2.4405e9, phase=0.5) == 2441
    assert count(2.4405e9, phase=0.49) == 2440


@pytest.mark.parametrize("frequency_hz, phase", [(2.44e9, 1.0), (2.44e9, -0.1), (0.0, 0.0), (-2.44e9, 0.0),
                                                 (float("nan"), 0.0)])
def test_count_rejects(frequency_hz, phase):
    with pytest.raises(ValueError):
        count(frequency_hz, phase=phase)


# Search

def test_search_windows_in_order():
    code, windows = search(band)
    assert code == 33
    assert windows == [(32, 2451), (48, 2316), (40, 2384), (36, 2417), (34, 2434), (33, 2442), (34, 2434)]


def test_search_neighbour_changes_answer():
    # 33 reads 2442 and 34 reads 2434, so a target of 2437 is nearer 34
    code, windows = search(band, target=2437)
    assert code == 34
    assert windows[-2:] == [(33, 2442), (34, 2434)]


def test_search_count_equal_to_target_keeps_bit():
    def integer_band(code):
        return 2.72e9 - code * 8e6

    code, windows = search(integer_band)
    assert code == 35
    assert windows == [(32, 2464), (48, 2336), (40, 2400), (36, 2432), (34, 2448), (35, 2440), (36, 2432)]


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.7])
def test_search_matches_nearest_code(phase):
    for target in range(2150, 2740):
        code, windows = search(band, target, phase)
        assert code == nearest_code(band, target, phase), target
        every_bit_kept = all(reading >= target for _, reading in windows[:6])
        assert len(windows) == (6 if every_bit_kept else 7)


def test_search_outside_band():
    code, windows = search(band, target=2800)
    assert code == 0
    assert [code for code, _ in windows] == [32, 16, 8, 4, 2, 1, 0]
    assert out_of_reach(code, windows, 2800)
    code, windows = search(band, target=2100)
    assert code == 63
    assert [code for code, _ in windows] == [32, 48, 56, 60, 62, 63]
    assert out_of_reach(code, windows, 2100)


def test_search_counts_code_zero_when_no_bit_is_kept():
    # code 1 reads 2711 and code 0 reads 2720
    code, windows = search(band, target=2713)
    assert windows[-2:] == [(1, 2711), (0, 2720)]
    assert code == 1 and not out_of_reach(code, windows, 2713)
    code, windows = search(band, target=2717)
    assert code == 0 and kept_reading(code, windows) == 2720
    assert search(band, target=2715)[0] == 1 and search(band, target=2716)[0] == 0


def test_search_tie_between_codes_zero_and_one_keeps_zero():
    def integer_band(code):
        return 2.72e9 - code * 8e6

    code, windows = search(integer_band, target=2716)
    assert windows[-2:] == [(1, 2712), (0, 2720)]
    assert code == 0


def test_search_residual_within_worst_case():
    worst = worst_residual_mhz(STEP_MHZ)
    for offset_mhz in (0.0, 0.13, 0.5, 0.77):
        def shifted(code):
            return band(code) + offset_mhz * 1e6

        for phase in (0.0, 0.25, 0.5, 0.75, 0.99):
            for target in range(2300, 2600, 7):
                code, _ = search(shifted, target, phase)
                assert abs(shifted(code) / 1e6 - target) <= worst


def test_search_phase_of_each_window():
    def phase_band(code):
        return 2721.4e6 - 8.4e6 * code

    indices = []

    def late_phase(index):
        indices.append(index)
        return 0.9 if index >= 5 else 0.0

    assert search(phase_band)[0] == 33
    code, windows = search(phase_band, phase=late_phase)
    assert code == 34
    assert indices == list(range(7))
    assert windows[-2:] == [(33, 2445), (34, 2436)]


def test_search_readings_dead_windows_read_zero():
    def read(index, code):
        return 0 if index >= 2 else count(band(code))

    code, windows = search_readings(read)
    assert code == 32
    assert windows == [(32, 2451), (48, 2316), (40, 0), (36, 0), (34, 0), (33, 0), (33, 0)]
    code, windows = search_readings(lambda index, code: 0)
    assert code == 0 and windows[-2:] == [(1, 0), (0, 0)]


# Kept code's count

def test_kept_reading_takes_the_last_window_of_the_code():
    windows = [(32, 2451), (48, 2316), (40, 2384), (36, 2417), (34, 2434), (33, 2442), (34, 2436)]
    assert kept_reading(34, windows) == 2436
    assert kept_reading(33, windows) == 2442
    with pytest.raises(ValueError):
        kept_reading(35, windows)


@pytest.mark.parametrize("reading, expected", [(2432, False), (2448, False), (2431, True), (2449, True)])
def test_out_of_reach_at_the_limit(reading, expected):
    windows = [(32, 2600), (48, 2300), (40, reading)]
    assert out_of_reach(40, windows, 2440) is expected
    assert out_of_reach(40, windows, 2440, limit=4) is True


# Residual and tracking

def test_worst_residual():
    assert worst_residual_mhz(8.4) == pytest.approx(5.2)
    assert worst_residual_mhz(9.2) == pytest.approx(5.6)
    assert worst_residual_mhz(7.6, count_mhz=0.5) == pytest.approx(4.3)
    with pytest.raises(ValueError):
        worst_residual_mhz(0.0)


def test_tracking_margin_about_target():
    assert tracking_margin_mhz(2.443e9, 2.420e9, 2.470e9) == pytest.approx(20.0)
    assert tracking_margin_mhz(2.443e9, 2.410e9, 2.455e9) == pytest.approx(15.0)
    assert tracking_margin_mhz(2.443e9, 2.445e9, 2.470e9) == pytest.approx(-5.0)


def test_tracking_margin_with_residual():
    assert tracking_margin_mhz(2.443e9, 2.420e9, 2.470e9, residual_mhz=5.2) == pytest.approx(17.8)
    assert tracking_margin_mhz(2.443e9, 2.410e9, 2.470e9, residual_mhz=5.2) == pytest.approx(21.8)


def test_tracking_margin_rejects_bad_range():
    with pytest.raises(MeasureError):
        tracking_margin_mhz(2.44e9, 2.47e9, 2.42e9)
    with pytest.raises(MeasureError):
        tracking_margin_mhz(float("nan"), 2.42e9, 2.47e9, residual_mhz=5.2)
