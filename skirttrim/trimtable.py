"""Frequency tables of the bank, and the divided clock that the trim bench drives from them."""
import math
import pathlib

from .trim import TOP_CODE

HEADER = "code,vtune_v,f_hz"
TRIM_TUNE_V = 0.6
RATIO = 8
FEMTOSECONDS = 1e15


class TableError(ValueError):
    pass


def read_table(path):
    """Frequency in Hz of every code at vtune 0.6 V, from lines code,vtune_v,f_hz after # comment lines."""
    path = pathlib.Path(path)
    frequencies = {}
    rows = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if rows:
                raise TableError(f"{path}:{number}: comment after the first row")
            continue
        if text.replace(" ", "") == HEADER and not rows:
            continue
        rows += 1

        fields = [field.strip() for field in text.split(",")]
        if len(fields) != 3:
            raise TableError(f"{path}:{number}: {len(fields)} fields in {text!r}, not 3")
        try:
            code, tune, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed row {text!r}") from None

        if not 0 <= code <= TOP_CODE:
            raise TableError(f"{path}:{number}: code {code} outside 0..{TOP_CODE}")
        if code in frequencies:
            raise TableError(f"{path}:{number}: code {code} given twice")
        if not abs(tune - TRIM_TUNE_V) < 1e-9:
            raise TableError(f"{path}:{number}: vtune {tune} V, the trim holds {TRIM_TUNE_V} V")
        if not (math.isfinite(frequency) and frequency > 0):
            raise TableError(f"{path}:{number}: frequency {frequency} Hz must be positive")
        frequencies[code] = frequency

    missing = [code for code in range(TOP_CODE + 1) if code not in frequencies]
    if missing:
        raise TableError(f"{path}: no row for codes {missing}")
    return [frequencies[code] for code in range(TOP_CODE + 1)]


def read_tables(folder):
    """Every table (*.csv) in folder by its name, in name order; an empty or missing folder fails."""
    folder = pathlib.Path(folder)
    paths = sorted(folder.glob("*.csv")) if folder.is_dir() else []
    if not paths:
        raise TableError(f"no frequency table (*.csv) in {folder}")
    return {path.stem: read_table(path) for path in paths}


# Divided clock on a femtosecond grid

def half_period_fs(frequency_hz, ratio=RATIO):
    """Half period of the divided clock of a tone, in whole femtoseconds."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"frequency {frequency_hz} Hz must be positive")
    return round(FEMTOSECONDS * ratio / (2 * frequency_hz))


def driven_frequency_hz(half_fs, ratio=RATIO):
    """Tone whose divided clock has exactly this half period."""
    if not half_fs > 0:
        raise ValueError(f"half period {half_fs} fs must be positive")
    return ratio * FEMTOSECONDS / (2 * half_fs)


def window_phase(start_fs, last_rise_fs, half_fs):
    """Place of a window's start in the divided clock's cycle, 0 at a rising edge."""
    period = 2 * half_fs
    phase = (start_fs - last_rise_fs) / period
    if not 0 <= phase < 1:
        raise ValueError(f"last rising edge {last_rise_fs} fs is not within one period before {start_fs} fs")
    return phase
