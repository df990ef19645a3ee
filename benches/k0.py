"""K0 bench: fine sweeps at codes 0 and 63, then a 50 mV pair at the steepest point for every code."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, spicerun  # noqa: E402

SWEEP_CODES = [0, 63]
SWEEP = [round(0.2 + 0.1 * step, 3) for step in range(9)]
PAIR = 0.05


def main():
    header, netlist, folder = spicerun.signoff_environment()

    # fine sweeps
    sweeps = spicerun.frequencies(folder / "sweep", header, netlist, SWEEP_CODES, SWEEP, name="sweep")
    slopes = []
    for code in SWEEP_CODES:
        steps = [abs(sweeps[code][i + 1] - sweeps[code][i]) / (SWEEP[i + 1] - SWEEP[i]) for i in range(len(SWEEP) - 1)]
        steepest, index = measure.greatest(steps)
        slopes.append((steepest, code, (SWEEP[index] + SWEEP[index + 1]) / 2))
        print(f"code {code} sweep: " + " ".join(f"{f / 1e6:.2f}" for f in sweeps[code]) + " MHz")
    steepest_slope, steepest_code, centre = max(slopes)
    print(f"steepest point {centre:.3f} V at code {steepest_code}, {steepest_slope / 1e6:.2f} MHz/V")

    # every code at the steepest point
    pair = [round(centre - PAIR / 2, 4), round(centre + PAIR / 2, 4)]
    table = spicerun.frequencies(folder / "pairs", header, netlist, range(64), pair, name="pairs")
    k0 = [measure.slope_max(pair, table[code]) for code in range(64)]
    for code in range(64):
        print(f"code {code}: {k0[code] / 1e6:.2f} MHz/V")
    largest, code = measure.greatest(k0 + [steepest_slope])
    print(f"k0_max_mhz_per_v = {largest / 1e6:.2f}")
    print(f"k0_code = {code if code < 64 else steepest_code}")


if __name__ == "__main__":
    main()
