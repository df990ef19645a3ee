"""Carries bench: overlap at the 15 code steps that change three or more bits, one mismatch sample a run."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from skirttrim import measure, spicerun  # noqa: E402

# c to c+1 flips three or more bits exactly where c+1 is a multiple of 4
STEPS = [(below, below + 1) for below in range(3, 63, 4)]
ENDS = [0.2, 1.0]


def main():
    header, netlist, folder = spicerun.signoff_environment()
    codes = sorted({code for step in STEPS for code in step})
    table = spicerun.frequencies(folder, header, netlist, codes, ENDS)

    overlaps = []
    for below, above in STEPS:
        overlap = max(table[above]) - min(table[below])
        overlaps.append(overlap)
        print(f"step {below} to {above}: {overlap / 1e6:.2f} MHz")
    least, index = measure.least(overlaps)
    print(f"overlap_mhz = {least / 1e6:.2f}")
    print(f"overlap_step = {STEPS[index][0]}")


if __name__ == "__main__":
    main()
