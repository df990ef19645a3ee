"""K0 bench: fine sweeps at codes 0 and 63, then a 50 mV pair at the steepest point for every code."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, spicerun  # noqa: E402

CODES = range(64)
SWEEP_CODES = [0, 63]
SWEEP = [round(0.2 + 0.1 * step, 3) for step in range(9)]
PAIR = 0.05


def slopes(folder, header, netlist, codes, voltages, name):
    """|df/dv| in Hz/V between neighbouring voltages at each code, from differences that hold."""
    pairs = [((code, i), (code, i + 1)) for code in codes for i in range(len(voltages) - 1)]
    steps = spicerun.differences(folder, header, netlist, codes, voltages, pairs, name=name)
    table = {code: [] for code in codes}
    for ((code, i), _), step in zip(pairs, steps):
        table[code].append(abs(step) / (voltages[i + 1] - voltages[i]))
    return table


def main():
    header, netlist, folder = spicerun.signoff_environment()

    # fine sweeps
    sweeps = slopes(folder / "sweep", header, netlist, SWEEP_CODES, SWEEP, "sweep")
    candidates = []
    for code in SWEEP_CODES:
        steepest, index = measure.greatest(sweeps[code])
        candidates.append((steepest, code, (SWEEP[index] + SWEEP[index + 1]) / 2))
        print(f"code {code} sweep: " + " ".join(f"{slope / 1e6:.2f}" for slope in sweeps[code]) + " MHz/V")
    steepest_slope, steepest_code, centre = max(candidates)
    print(f"steepest point {centre:.3f} V at code {steepest_code}, {steepest_slope / 1e6:.2f} MHz/V")

    # sweep records for the datasheet: the first run's readings and the settled slopes
    readings = spicerun.halves(folder / "sweep", SWEEP_CODES, SWEEP)
    with open(folder / "k0_sweep.csv", "w") as record:
        record.write("code,vtune_v,f_hz\n")
        for (code, index), value in sorted(readings.items()):
            if not isinstance(value, Exception):
                record.write(f"{code},{SWEEP[index]:g},{value[0]:.1f}\n")
    with open(folder / "k0_slopes.csv", "w") as record:
        record.write("code,vtune_v,k0_hz_per_v\n")
        for code in SWEEP_CODES:
            record.writelines(f"{code},{(low + high) / 2:g},{slope:.1f}\n"
                              for low, high, slope in zip(SWEEP, SWEEP[1:], sweeps[code]))

    # every code at the steepest point
    pair = [round(centre - PAIR / 2, 4), round(centre + PAIR / 2, 4)]
    k0 = [table[0] for table in slopes(folder / "pairs", header, netlist, CODES, pair, "pairs").values()]
    with open(folder / "k0_codes.csv", "w") as record:
        record.write("code,vtune_v,k0_hz_per_v\n")
        record.writelines(f"{code},{centre:g},{k0[code]:.1f}\n" for code in CODES)
    for code in CODES:
        print(f"code {code}: {k0[code] / 1e6:.2f} MHz/V")
    largest, code = measure.greatest(k0 + [steepest_slope])
    print(f"k0_max_mhz_per_v = {largest / 1e6:.2f}")
    print(f"k0_code = {code if code < len(k0) else steepest_code}")


if __name__ == "__main__":
    main()
