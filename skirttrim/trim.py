"""Production trim of the bank code, as the tester and trim_search run it."""
import math

from .measure import MeasureError

BITS = 6
TOP_CODE = 2**BITS - 1
# as trim_search's RESIDUAL_LIMIT: it holds every target while the steps stay within 16 MHz, and the drawn
# bank's carry steps are wider (trim_search document)
RESIDUAL_LIMIT = 8


def count(frequency_hz, window_s=8e-6, ratio=8, phase=0.0):
    """Divided-clock edges in one counting window; phase places the window against the divided clock."""
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase {phase} must lie in [0, 1)")
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise ValueError(f"frequency {frequency_hz} Hz must be positive")
    if not (window_s > 0 and ratio > 0):
        raise ValueError(f"window {window_s} s and ratio {ratio} must be positive")
    return math.floor(frequency_hz / ratio * window_s + phase)


def search(frequency_of_code, target=2440, phase=0.0):
    """Chosen code and the (code, count) windows in the order they were taken.

    phase is one number for every window, or a function of the window's index (0 for the first).
    """
    phase_of_window = phase if callable(phase) else (lambda index: phase)

    def read(index, code):
        return count(frequency_of_code(code), phase=phase_of_window(index))

    return search_readings(read, target)


def search_readings(read, target=2440):
    """Chosen code and the (code, count) windows, where read(index, code) is the count of window index.

    The search sets each bit from the top down and keeps it while the count is at least the target.
    A last window counts the code above the result, or code 0 when no bit was kept, and the nearer of
    the two neighbours is kept, the lower on a tie.
    """
    windows = []

    def take_window(code):
        reading = read(len(windows), code)
        windows.append((code, reading))
        return reading

    # Binary search
    code = 0
    kept_count = None
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        reading = take_window(trial)
        if reading >= target:
            code, kept_count = trial, reading

    # Neighbour comparison
    if kept_count is None:
        # code 1 was the last trial
        lower_count, upper_count = take_window(0), reading
    elif code < TOP_CODE:
        lower_count, upper_count = kept_count, take_window(code + 1)
    else:
        return code, windows
    if abs(upper_count - target) < abs(lower_count - target):
        code += 1

    return code, windows


def kept_reading(code, windows):
    """Count of the kept code, from the last window that counted it."""
    readings = [reading for trial, reading in windows if trial == code]
    if not readings:
        raise ValueError(f"no window counted code {code} in {windows}")
    return readings[-1]


def out_of_reach(code, windows, target=2440, limit=RESIDUAL_LIMIT):
    """Whether the kept count lies more than limit counts from the target, where trim_search raises error."""
    return abs(kept_reading(code, windows) - target) > limit


def worst_residual_mhz(step_mhz, count_mhz=1.0):
    """Largest distance from the target that a correct search can leave: half a step plus one count."""
    if not step_mhz > 0 or not count_mhz >= 0:
        raise ValueError(f"step {step_mhz} MHz must be positive and count {count_mhz} MHz non-negative")
    return step_mhz / 2 + count_mhz


def tracking_margin_mhz(f_center, f_low, f_high, target=2.44e9, residual_mhz=None):
    """Least distance in MHz from the target to either end of the tuning range [f_low, f_high].

    With residual_mhz, this is instead the margin for a target residual_mhz away from f_center on the
    worse side, where a worst-case trim can leave it, and the target argument is not used.
    """
    values = [f_center, f_low, f_high, target] + ([] if residual_mhz is None else [residual_mhz])
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"NaN or infinite input among {values}")
    if not f_low < f_high:
        raise MeasureError(f"tuning range [{f_low:g}, {f_high:g}] Hz is empty")

    if residual_mhz is None:
        return min(f_high - target, target - f_low) / 1e6
    return min(f_high - f_center, f_center - f_low) / 1e6 - residual_mhz
