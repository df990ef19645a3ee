"""Waveform measurements on ngspice wrdata records."""
import pathlib

import numpy as np

REFERENCE_CYCLES = 8
MIN_DIVIDED_CYCLES = 16
HALF_CYCLES = 4
SETTLE_TOLERANCE = 0.02


class MeasureError(Exception):
    """The record cannot give the figure asked for."""


class SettleError(MeasureError):
    """The amplitude or the frequency has not settled in the window."""


def read_wrdata(path, names=None, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by vector name."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    _, header = numbered[0]
    if header[0] != scale:
        raise MeasureError(f"{path}: header must start with {scale!r}, found {header[0]!r}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated vector name in header")
    if isinstance(names, str):
        names = [names]
    missing = [name for name in names or [] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}; header has {', '.join(header)}")
    if len(numbered) < 2:
        raise MeasureError(f"{path}: no data rows")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a numeric row: {' '.join(fields)}") from None
    data = np.array(rows)
    line_numbers = [number for number, _ in numbered[1:]]

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise MeasureError(f"{path}:{line_numbers[np.argmin(finite)]}: NaN or infinite value")
    backwards = np.nonzero(np.diff(data[:, 0]) <= 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}:{line_numbers[backwards[0] + 1]}: {scale} does not increase")

    return {name: data[:, column].copy() for column, name in enumerate(header)}


def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError(f"time {time.shape} and signal {signal.shape} must be 1-D and of equal length")
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def _check_window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] s is not inside the record [{time[0]:g}, {time[-1]:g}] s")


def _rising_indices(signal, level):
    below = signal < level
    return np.nonzero(below[:-1] & ~below[1:])[0]


def rising_crossings(time, signal, level=0.0):
    """Times at which the signal rises through level, interpolated between samples."""
    time, signal = _trace(time, signal)
    if not np.isfinite(level):
        raise MeasureError(f"level {level} is not finite")

    rising = _rising_indices(signal, level)
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = signal[rising], signal[rising + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def tone_crossings(time, signal):
    """Rising zero crossings of a tone, each the root of the cubic through the four samples around it.

    A straight line between two samples misplaces a crossing by a part of the step that changes from
    cycle to cycle, enough to hide a frequency drift of a few kHz over 3 ns at a 14 ps step.
    """
    time, signal = _trace(time, signal)
    rising = _rising_indices(signal, 0.0)
    rising = rising[(rising >= 1) & (rising + 2 < signal.size)]
    nodes = np.stack([time[rising + k] for k in (-1, 0, 1, 2)], axis=1)
    values = np.stack([signal[rising + k] for k in (-1, 0, 1, 2)], axis=1)
    left, right = nodes[:, 1], nodes[:, 2]
    linear = left - values[:, 1] * (right - left) / (values[:, 2] - values[:, 1])

    # Newton steps on the Lagrange cubic, kept to the linear estimate where they leave the interval
    root = linear.copy()
    for _ in range(4):
        value = np.zeros_like(root)
        slope = np.zeros_like(root)
        for j in range(4):
            others = [k for k in range(4) if k != j]
            weight = np.prod([nodes[:, j] - nodes[:, k] for k in others], axis=0)
            factors = [root - nodes[:, k] for k in others]
            value += values[:, j] * np.prod(factors, axis=0) / weight
            slope += values[:, j] * sum(np.prod([factors[m] for m in range(3) if m != skip], axis=0)
                                        for skip in range(3)) / weight
        root = root - value / np.where(slope > 0, slope, np.inf)
    outside = ~((root >= left) & (root <= right))
    root[outside] = linear[outside]
    return root


def trapezoidal_step(time, start, stop):
    """The one step h that gives the trapezoidal rule's phase error over [start, stop].

    That error goes as h^3 a step, so sqrt(sum h^3 / sum h); a few short steps at a breakpoint
    barely move it.
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time[(time >= start) & (time <= stop)])
    if steps.size < 2:
        raise MeasureError(f"fewer than three samples in [{start:g}, {stop:g}] s")
    return float(np.sqrt(np.sum(steps**3) / np.sum(steps)))


def trapezoidal_tone(frequency, step):
    """Frequency of the tone that the trapezoidal rule at a fixed step shows as frequency.

    The rule turns a phase advance of w h a step into 2 atan(w h / 2), so it reads a tone about
    (w h)^2 / 12 low: 9 MHz at 2.4 GHz and 14 ps.
    """
    if not (frequency > 0 and step > 0):
        raise MeasureError(f"frequency {frequency} Hz and step {step} s must be positive")
    if frequency * step > 0.1:
        raise MeasureError(f"{step:g} s is too coarse a step for {frequency:g} Hz, which needs ten a cycle")
    return float(np.tan(np.pi * frequency * step) / (np.pi * step))


def _frequency_of(crossings):
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def frequency(time, signal, start, stop, level=0.0, min_cycles=8):
    """Frequency in Hz from the rising crossings inside [start, stop]."""
    time, signal = _trace(time, signal)
    _check_window(time, start, stop)

    crossings = rising_crossings(time, signal, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size - 1 < min_cycles:
        raise MeasureError(f"{max(crossings.size - 1, 0)} whole cycles in [{start:g}, {stop:g}] s, need {min_cycles}")
    return _frequency_of(crossings)


def _vertex(time, signal, i):
    h1 = time[i] - time[i - 1]
    h2 = time[i + 1] - time[i]
    d1 = (signal[i] - signal[i - 1]) / h1
    d2 = (signal[i + 1] - signal[i]) / h2
    curvature = (d2 - d1) / (h1 + h2)
    slope = (d1 * h2 + d2 * h1) / (h1 + h2)
    if curvature == 0:
        return signal[i]
    return signal[i] - slope**2 / (4 * curvature)


def _cycles(time, signal):
    time, signal = _trace(time, signal)
    rising = _rising_indices(signal, 0.0)
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising zero crossings, a cycle needs two")

    # Take each extreme from a parabola through the extreme sample and its neighbours. The bare
    # sample sits up to 1 - cos(pi/N) low at N samples a cycle, 1.2% at 20, which is most of the
    # settling tolerance.
    swings = []
    for first, last in zip(rising[:-1] + 1, rising[1:] + 1):
        top = first + np.argmax(signal[first:last])
        bottom = first + np.argmin(signal[first:last])
        swings.append(_vertex(time, signal, top) - _vertex(time, signal, bottom))

    crossings = rising_crossings(time, signal)
    return crossings[:-1], crossings[1:], np.array(swings)


def peak_magnitude(time, signal):
    """Largest |signal|, from the parabola through the largest sample and its neighbours."""
    time, signal = _trace(time, signal)
    if time.size < 3:
        raise MeasureError("a peak needs three samples")
    i = int(np.argmax(np.abs(signal)))
    if i in (0, time.size - 1):
        return float(abs(signal[i]))
    return float(abs(_vertex(time, signal, i)))


def cycle_amplitudes(time, signal):
    """Mid time and peak-to-peak of each cycle between successive rising zero crossings."""
    starts, ends, swings = _cycles(time, signal)
    return (starts + ends) / 2, swings


def settle_time(time, signal, start, stop, tolerance=0.02):
    """Start of the first cycle in [start, stop] from which every peak-to-peak stays within
    tolerance of the mean of the last cycles before stop."""
    time, signal = _trace(time, signal)
    _check_window(time, start, stop)
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} must be positive")

    starts, ends, swings = _cycles(time, signal)
    inside = (starts >= start) & (ends <= stop)
    starts, ends, swings = starts[inside], ends[inside], swings[inside]
    if swings.size < REFERENCE_CYCLES:
        raise MeasureError(f"{swings.size} whole cycles in [{start:g}, {stop:g}] s, need {REFERENCE_CYCLES}")

    reference = swings[-REFERENCE_CYCLES:].mean()
    unsettled = np.nonzero(np.abs(swings / reference - 1) > tolerance)[0]
    first_settled = unsettled[-1] + 1 if unsettled.size else 0
    if first_settled > swings.size - REFERENCE_CYCLES:
        raise SettleError(f"amplitude still moves by more than {tolerance:.1%} within the last "
                          f"{REFERENCE_CYCLES} cycles before {stop:g} s")

    # Check the slope too, because a steady drift can keep every reference cycle near their own mean
    mids = (starts + ends)[-REFERENCE_CYCLES:] / 2
    dt = mids - mids.mean()
    slope = np.sum(dt * (swings[-REFERENCE_CYCLES:] - reference)) / np.sum(dt**2)
    drift = slope * (mids[-1] - mids[0]) / reference
    if abs(drift) > tolerance:
        raise SettleError(f"amplitude drifts by {drift:+.1%} over the last {REFERENCE_CYCLES} cycles before {stop:g} s")

    return float(starts[first_settled])


def settled_halves(time, signal, start, stop, tolerance=0.02, min_cycles=8):
    """Frequency in Hz over the settled part of [start, stop], and over each half of that part."""
    settled = settle_time(time, signal, start, stop, tolerance)

    crossings = tone_crossings(time, signal)
    inside = crossings[(crossings >= settled) & (crossings <= stop)]
    if inside.size - 1 < min_cycles:
        raise SettleError(f"{inside.size - 1} settled cycles in [{settled:g}, {stop:g}] s, need {min_cycles}")

    middle = (settled + stop) / 2
    halves = [inside[inside <= middle], inside[inside >= middle]]
    if min(half.size for half in halves) - 1 < HALF_CYCLES:
        raise SettleError(f"fewer than {HALF_CYCLES} cycles in a half of [{settled:g}, {stop:g}] s")
    return _frequency_of(inside), _frequency_of(halves[0]), _frequency_of(halves[1])


def settled_frequency(time, signal, start, stop, *, hold_hz, tolerance=0.02, min_cycles=8):
    """Frequency in Hz over the settled part of [start, stop].

    Besides the amplitude, the frequency must hold: the two halves of the settled part may differ by
    at most hold_hz, because a tone still pulled along by a relaxing bias keeps its amplitude.
    """
    if not hold_hz > 0:
        raise ValueError(f"frequency hold {hold_hz} Hz must be positive")
    whole, first, second = settled_halves(time, signal, start, stop, tolerance, min_cycles)
    if abs(second - first) > hold_hz:
        raise SettleError(f"frequency moves by {(second - first) / 1e3:+.1f} kHz between the halves of "
                          f"[{start:g}, {stop:g}] s, more than {hold_hz / 1e3:.1f} kHz")
    return whole


def rise_time_to_fraction(time, signal, t_start, fraction=0.9, settled_start=None, settled_stop=None):
    """Time from t_start until the cycle peak-to-peak first reaches fraction of the settled amplitude.

    The settled amplitude is the mean over [settled_start, settled_stop], by default the last 20% of
    the record, and every cycle there must lie within 2% of it. When the first cycle after t_start
    already reaches the fraction, its mid time is returned as an upper bound.
    """
    time, signal = _trace(time, signal)
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction {fraction} must lie in (0, 1]")
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"start {t_start:g} s is not inside the record [{time[0]:g}, {time[-1]:g}] s")
    if settled_start is None:
        settled_start = time[0] + 0.8 * (time[-1] - time[0])
    if settled_stop is None:
        settled_stop = time[-1]
    _check_window(time, settled_start, settled_stop)

    mids, swings = cycle_amplitudes(time, signal)

    # Settled amplitude
    in_settled = (mids >= settled_start) & (mids <= settled_stop)
    if np.count_nonzero(in_settled) < REFERENCE_CYCLES:
        raise MeasureError(f"{np.count_nonzero(in_settled)} cycles in [{settled_start:g}, {settled_stop:g}] s, "
                           f"need {REFERENCE_CYCLES}")
    settled = swings[in_settled].mean()
    if np.any(np.abs(swings[in_settled] / settled - 1) > SETTLE_TOLERANCE):
        raise SettleError(f"amplitude in [{settled_start:g}, {settled_stop:g}] s is not settled "
                          f"within {SETTLE_TOLERANCE:.0%}")

    # First cycle at the fraction
    after = mids >= t_start
    mids, swings = mids[after], swings[after]
    level = fraction * settled
    reached = np.nonzero(swings >= level)[0]
    if not reached.size:
        raise MeasureError(f"amplitude never reaches {fraction:.0%} of {settled:g} after {t_start:g} s")
    k = reached[0]
    if k == 0:
        return float(mids[0] - t_start)
    t_level = mids[k - 1] + (level - swings[k - 1]) / (swings[k] - swings[k - 1]) * (mids[k] - mids[k - 1])
    return float(t_level - t_start)


def divide_ratio(time, tone, divided, start, stop, divided_level):
    """Tone cycles per divided-clock cycle, counted between divided edges inside [start, stop]."""
    time, tone = _trace(time, tone)
    time, divided = _trace(time, divided)
    _check_window(time, start, stop)

    edges = rising_crossings(time, divided, divided_level)
    edges = edges[(edges >= start) & (edges <= stop)]
    divided_cycles = edges.size - 1
    if divided_cycles < MIN_DIVIDED_CYCLES:
        raise MeasureError(f"{max(divided_cycles, 0)} divided cycles at {divided_level:g} in "
                           f"[{start:g}, {stop:g}] s, need {MIN_DIVIDED_CYCLES}")

    tone_edges = rising_crossings(time, tone)
    tone_cycles = np.count_nonzero((tone_edges >= edges[0]) & (tone_edges < edges[-1]))
    return float(tone_cycles / divided_cycles)


def overlap(ranges):
    """Least overlap f_max[c + 1] - f_min[c] of adjacent codes' ranges, and the code c where it falls."""
    ranges = np.asarray(ranges, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2:
        raise MeasureError(f"ranges of shape {ranges.shape} are not (f_min, f_max) pairs")
    if len(ranges) < 2:
        raise MeasureError(f"{len(ranges)} code(s), an overlap needs two")
    if not np.isfinite(ranges).all():
        raise MeasureError("NaN or infinite frequency in ranges")
    f_min, f_max = ranges.T
    inverted = np.nonzero(f_min > f_max)[0]
    if inverted.size:
        raise MeasureError(f"code {inverted[0]} has f_min above f_max")

    return least(f_max[1:] - f_min[:-1])


def slope_max(voltages, frequencies):
    """Largest |df/dv| between neighbouring points in voltage."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape:
        raise MeasureError(f"voltages {voltages.shape} and frequencies {frequencies.shape} "
                           "must be 1-D and of equal length")
    if voltages.size < 2:
        raise MeasureError("a slope needs two points")
    if not (np.isfinite(voltages).all() and np.isfinite(frequencies).all()):
        raise MeasureError("NaN or infinite point")

    order = np.argsort(voltages)
    dv = np.diff(voltages[order])
    df = np.diff(frequencies[order])
    if np.any(dv == 0):
        raise MeasureError("repeated voltage")
    return float(np.max(np.abs(df / dv)))


def _values(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"need a non-empty list of values, got shape {values.shape}")
    if np.isnan(values).any():
        raise MeasureError(f"NaN at index {np.flatnonzero(np.isnan(values))[0]}")
    return values


def least(values):
    """Smallest value and its first index."""
    values = _values(values)
    index = int(np.argmin(values))
    return float(values[index]), index


def greatest(values):
    """Largest value and its first index."""
    values = _values(values)
    index = int(np.argmax(values))
    return float(values[index]), index


def saturation_margin(time, devices, start, stop):
    """Least drain-source voltage less saturation voltage over [start, stop], and the device where it falls.

    devices maps a name to its (vds, vdsat) traces on the time points given.
    """
    if not devices:
        raise MeasureError("no devices")
    names = list(devices)
    margins = []
    for name in names:
        try:
            vds, vdsat = devices[name]
            checked, vds = _trace(time, vds)
            checked, vdsat = _trace(checked, vdsat)
            _check_window(checked, start, stop)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name}: not a (vds, vdsat) pair ({error})") from None
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

        window = (checked >= start) & (checked <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"{name}: fewer than two samples in [{start:g}, {stop:g}] s")
        if np.any(vdsat[window] <= 0):
            raise MeasureError(f"{name}: saturation voltage not positive")
        margins.append(np.min(vds[window] - vdsat[window]))

    margin, index = least(margins)
    return margin, names[index]
