"""Drift bench: trim at 27 C and 0.6 V, then the tuning range of that code at -40 and 85 C."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, spicerun, trim  # noqa: E402

TARGET_HZ = 2.44e9
HOLD = 0.6
ENDS = [0.2, 1.0]
TEMPERATURES = [-40, 85]


def main():
    header, netlist, folder = spicerun.signoff_environment()
    trim_runs = {}

    def frequency_at_hold(code):
        if code not in trim_runs:
            table = spicerun.frequencies(folder / f"trim{code}", header, netlist, [code], [HOLD], 27, name="trim")
            trim_runs[code] = table[code][0]
        return trim_runs[code]

    # production trim at 27 C
    code, windows = trim.search(frequency_at_hold)
    print("trim windows: " + " ".join(f"{window_code}:{reading}" for window_code, reading in windows))
    centre = frequency_at_hold(code)
    neighbours = [frequency_at_hold(other) for other in (code - 1, code + 1) if 0 <= other <= 63]
    step = max(abs(centre - other) for other in neighbours)
    residual = trim.worst_residual_mhz(step / 1e6)
    print(f"trim_code = {code}")
    print(f"residual_found_mhz = {(centre - TARGET_HZ) / 1e6:.2f}")
    print(f"step_mhz = {step / 1e6:.2f}")
    print(f"residual_worst_mhz = {residual:.2f}")

    # both ends at each temperature
    margins_found, margins_worst = [], []
    for temperature in TEMPERATURES:
        low, high = spicerun.frequencies(folder / f"temp{temperature}", header, netlist, [code], ENDS,
                                         temperature, name="drift")[code]
        low, high = min(low, high), max(low, high)
        print(f"tracking_up_mhz_{temperature:+d}C = {(high - centre) / 1e6:.2f}".replace("+", "p").replace("-", "m"))
        print(f"tracking_down_mhz_{temperature:+d}C = {(centre - low) / 1e6:.2f}".replace("+", "p").replace("-", "m"))
        margins_found.append(trim.tracking_margin_mhz(centre, low, high, TARGET_HZ))
        margins_worst.append(trim.tracking_margin_mhz(centre, low, high, residual_mhz=residual))

    # the row takes the worst trim the search can leave, not the one this die happened to get
    found, _ = measure.least(margins_found)
    worst, _ = measure.least(margins_worst)
    print(f"margin_found_mhz = {found:.2f}")
    print(f"margin_mhz = {worst:.2f}")


if __name__ == "__main__":
    main()
