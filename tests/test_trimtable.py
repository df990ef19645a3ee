import pathlib

import pytest

from skirttrim.trimtable import (TableError, driven_frequency_hz, half_period_fs, read_table, read_tables,
                                 window_phase)

CASES = pathlib.Path(__file__).parent / "cases"


# Tables

def test_read_table_every_code():
    frequencies = read_table(CASES / "trim_table_good.csv")
    assert len(frequencies) == 64
    assert frequencies[0] == pytest.approx(2721.4e6)
    assert frequencies[63] == pytest.approx(2192.2e6)


@pytest.mark.parametrize("name", ["trim_table_garbled.csv", "trim_table_missing_code.csv", "no_such_table.csv"])
def test_read_table_rejects(name):
    with pytest.raises((TableError, OSError)):
        read_table(CASES / name)


@pytest.mark.parametrize("row, reason", [("5,0.6,2.6e9", "twice"), ("64,0.6,2.2e9", "outside"),
                                         ("7,0.2,2.6e9", "vtune"), ("7,0.6,-2.6e9", "positive"),
                                         ("7,0.6", "fields"), ("# late comment", "comment")])
def test_read_table_rejects_row(tmp_path, row, reason):
    lines = (CASES / "trim_table_good.csv").read_text().splitlines()
    lines[9] = row
    path = tmp_path / "corner.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=reason):
        read_table(path)


def test_read_tables_needs_a_table(tmp_path):
    with pytest.raises(TableError):
        read_tables(tmp_path)
    with pytest.raises(TableError):
        read_tables(tmp_path / "missing")
    (tmp_path / "typical.csv").write_text((CASES / "trim_table_good.csv").read_text())
    assert list(read_tables(tmp_path)) == ["typical"]


# Divided clock

def test_half_period_on_femtosecond_grid():
    assert half_period_fs(2.5e9) == 1_600_000
    assert half_period_fs(2.44e9) == 1_639_344
    assert half_period_fs(2.44e9, ratio=4) == 819_672
    assert driven_frequency_hz(1_600_000) == pytest.approx(2.5e9, rel=1e-15)
    assert driven_frequency_hz(1_639_344) == pytest.approx(2440.00039e6, rel=1e-9)
    with pytest.raises(ValueError):
        half_period_fs(0.0)


def test_window_phase():
    assert window_phase(1_000_000, 1_000_000, 1_600_000) == 0.0
    assert window_phase(2_600_000, 1_000_000, 1_600_000) == pytest.approx(0.5)
    assert window_phase(1_000_000, 200_000, 1_600_000) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        window_phase(5_000_000, 1_000_000, 1_600_000)
    with pytest.raises(ValueError):
        window_phase(1_000_000, 1_200_000, 1_600_000)
