"""Tuning bench: both ends of the tuning range at every code."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, spicerun  # noqa: E402

CODES = range(64)
ENDS = [0.2, 1.0]


def main():
    header, netlist, folder = spicerun.signoff_environment()
    table = spicerun.frequencies(folder, header, netlist, CODES, ENDS)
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


if __name__ == "__main__":
    main()
