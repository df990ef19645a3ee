"""Noise densities, equivalent resistances and settling times from ngspice records."""
import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def density_at(frequency, density, point):
    """Density at one frequency, interpolated on log-log axes; the point must lie inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError(f"frequency {frequency.shape} and density {density.shape} must be 1-D, equal and at least 2 long")
    if not (np.isfinite(frequency).all() and np.isfinite(density).all()):
        raise MeasureError("NaN or infinite sample")
    if (np.diff(frequency) <= 0).any():
        raise MeasureError("frequency does not increase")
    if (frequency <= 0).any() or (density <= 0).any():
        raise MeasureError("frequency and density must be positive")
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:g} Hz is outside the sweep [{frequency[0]:g}, {frequency[-1]:g}] Hz")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def equivalent_resistance(density, celsius):
    """S/(4kT) in ohm for a voltage density in V/rtHz at a temperature in C."""
    if not np.isfinite(density) or density <= 0:
        raise MeasureError(f"density {density!r} must be positive")
    kelvin = celsius + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasureError(f"temperature {celsius!r} C is below absolute zero")
    return density ** 2 / (4 * BOLTZMANN * kelvin)


def settling_time(time, signals, start, tolerance, final_span=0.1):
    """Time from start until every signal stays within tolerance of its final value.

    The final value is the last sample; the last final_span of the record must itself stay within a
    quarter of the tolerance, or the record is too short to tell.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or (np.diff(time) <= 0).any() or not np.isfinite(time).all():
        raise MeasureError("time must be 1-D, finite and increasing with at least two samples")
    if tolerance <= 0:
        raise MeasureError(f"tolerance {tolerance} must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s is not inside the record [{time[0]:g}, {time[-1]:g}] s")
    if not signals:
        raise MeasureError("no signal")
    tail = time >= time[-1] - final_span * (time[-1] - start)
    settled = start
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.isfinite(signal).all():
            raise MeasureError("each signal must be finite and as long as time")
        final = signal[-1]
        if np.abs(signal[tail] - final).max() > tolerance / 4:
            raise MeasureError(f"still moving at the end of the record (by {np.ptp(signal[tail]) * 1e3:.2f} mV)")
        outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= start))[0]
        if outside.size:
            last = outside[-1]
            # crossing into the band, between the last sample outside and the next
            t0, t1 = time[last], time[last + 1]
            e0, e1 = abs(signal[last] - final), abs(signal[last + 1] - final)
            crossing = t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1) if e0 != e1 else t1
            settled = max(settled, crossing)
    return settled - start


def window_mean(time, signal, start, stop):
    """Time average of a signal over [start, stop], trapezoidal on the record's own samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or not np.isfinite(signal).all():
        raise MeasureError("time and signal must be 1-D, finite and of equal length")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window [{start:g}, {stop:g}] s is not inside the record [{time[0]:g}, {time[-1]:g}] s")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    s = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return float(np.sum((s[1:] + s[:-1]) * np.diff(t)) / 2 / (stop - start))


def first_reaching(time, signal, fraction):
    """Time at which a rising signal first reaches the given fraction of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != signal.shape or (np.diff(time) <= 0).any():
        raise MeasureError("time must be 1-D and increasing, with a signal as long")
    if not (np.isfinite(signal).all() and 0 < fraction < 1):
        raise MeasureError("the signal must be finite and the fraction between 0 and 1")
    level = fraction * signal[-1]
    if not signal[-1] > 0 or signal[0] >= level:
        raise MeasureError(f"the signal does not rise to {fraction:.0%} of its final {signal[-1]:g}")
    above = int(np.argmax(signal >= level))
    t0, t1, v0, v1 = time[above - 1], time[above], signal[above - 1], signal[above]
    return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
