"""Tuning bench: both ends of the tuning range at every code."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, spicerun  # noqa: E402

CODES = range(64)
ENDS = [0.2, 1.0]

# the varactor's gate oxide, gate against channel; the tuning ends set the channel's DC level
VARACTOR = "xdut.xcore.xvaractor"
SAVES = [f"v({VARACTOR}.gate_p)", f"v({VARACTOR}.gate_n)", f"v({VARACTOR}.channel)"]
PROBES = {"varactor_p": f"v({VARACTOR}.gate_p)-v({VARACTOR}.channel)",
          "varactor_n": f"v({VARACTOR}.gate_n)-v({VARACTOR}.channel)"}


def varactor_oxide(where):
    """Largest gate-oxide voltage of the varactor pair over the window of every reading."""
    largest, points = [], []
    for (code, index), (record, start, stop) in sorted(where.items()):
        wave = measure.read_wrdata(record, list(PROBES))
        window = (wave["time"] >= start) & (wave["time"] <= stop)
        largest.append(max(measure.peak_magnitude(wave["time"][window], wave[probe][window]) for probe in PROBES))
        points.append((code, ENDS[index]))
    value, at = measure.greatest(largest)
    return (value, *points[at])


def main():
    header, netlist, folder = spicerun.signoff_environment()
    points, where = spicerun.settle(folder, header, netlist, CODES, ENDS,
                                    lambda points: [key for key, value in points.items() if spicerun.unsettled(value)],
                                    saves=SAVES, probes=PROBES)
    table = spicerun.settled_frequencies(folder, CODES, ENDS, points=points)
    with open(folder / "tuning.csv", "w") as record:
        record.write("code,vtune_v,f_hz\n")
        for code in CODES:
            record.writelines(f"{code},{vtune:g},{f:.1f}\n" for vtune, f in zip(ENDS, table[code]))
    ranges = [(min(table[code]), max(table[code])) for code in CODES]
    for code, (low, high) in zip(CODES, ranges):
        print(f"code {code}: {low / 1e6:.2f} to {high / 1e6:.2f} MHz")

    low, low_code = measure.least([low for low, _ in ranges])
    high, high_code = measure.greatest([high for _, high in ranges])
    overlap, overlap_code = measure.overlap(ranges)
    print(f"f_low_mhz = {low / 1e6:.2f}")
    print(f"f_low_code = {low_code}")
    print(f"f_high_mhz = {high / 1e6:.2f}")
    print(f"f_high_code = {high_code}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    print(f"overlap_code = {overlap_code}")
    oxide, oxide_code, oxide_vtune = varactor_oxide(where)
    print(f"varactor_oxide_v = {oxide:.3f}")
    print(f"varactor_oxide_code = {oxide_code}")
    print(f"varactor_oxide_vtune = {oxide_vtune:g}")


if __name__ == "__main__":
    main()
