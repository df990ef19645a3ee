"""Datasheet plots in doc/ from the run folders of signoff run or signoff sim."""
import argparse
import datetime
import importlib.util
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from skirttrim import measure  # noqa: E402

SOURCE = "transistor run, extracted core with schematic bias, follower, buffer and divider"
ESTIMATE = "estimate from .noise, tank Q, amplitude and Leeson's equation, from block runs of the extracted core"
# the band's middle and both extremes, K0's largest corner, and the slowest start-up
TUNING_CORNERS = ["typical", "slow_hot", "fast_cold"]
K0_CORNERS = ["typical", "fast_cold"]
STARTUP_CORNERS = ["typical_code_0", "typical_code_63", "slow_hot_code_0", "slow_hot_code_63"]
TARGET_MHZ = 2440
SIZE = (6.4, 4.0)


class PlotError(Exception):
    """A run holds no data for a plot, or its data cannot be read."""


def load_chain_post():
    spec = importlib.util.spec_from_file_location("chain_post", ROOT / "benches/chain_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# run folders

def label(where):
    """A run's corner folder as text: typical_code_0 reads 'typical, code 0'."""
    return where.replace("_code_", ", code ")


def run_name(folder, where):
    """How a datasheet cites the run: its command and the corner folder it was read from."""
    parts = folder.name.split(".")
    if len(parts) >= 3 and parts[-2] == "sim":
        corner, _, code = where.partition("_code_")
        return f"signoff sim signoff/{parts[0]}.toml {parts[-1]} --corner {corner}" + (f", code {code}" if code else "")
    return f"signoff run signoff/{folder.name}.toml, {label(where)}"


def find(folders, bench, filename, wheres=None):
    """[(where, path, name)] of each bench data file, the first folder given winning for each corner."""
    found = {}
    for folder in folders:
        for path in sorted((folder / "spec" / bench).glob(f"*/{filename}")):
            where = path.parent.name
            if wheres is not None and where not in wheres:
                continue
            if where not in found:
                written = max(item.stat().st_mtime for item in path.parent.iterdir() if item.is_file())
                stamp = datetime.datetime.fromtimestamp(written, datetime.timezone.utc)
                found[where] = (path, f"{run_name(folder, where)}, {stamp:%Y-%m-%d %H:%M} UTC")
    if not found:
        raise PlotError(f"no {bench} run with {filename} in {', '.join(folder.name for folder in folders)}")
    missing = [where for where in wheres or [] if where not in found]
    if missing:
        raise PlotError(f"no {bench} run at {', '.join(missing)}")
    return [(where, *found[where]) for where in wheres or sorted(found)]


def read_csv(path, columns):
    """Columns of a comma-separated file with a header line, as float arrays."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from error
    if not lines:
        raise PlotError(f"{path}: empty file")
    header = lines[0].split(",")
    missing = [column for column in columns if column not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}; header has {lines[0]}")
    if len(lines) < 2:
        raise PlotError(f"{path}: no data rows")
    try:
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: not a numeric row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.isfinite(rows).all():
        raise PlotError(f"{path}: rows must be finite and {len(header)} columns wide")
    return {column: rows[:, header.index(column)] for column in columns}


def finish(figure, axes, title, source, names, path):
    axes.set_title(f"{title}\n{source}", fontsize=9)
    lines = textwrap.wrap("run: " + "; ".join(names), 150)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.02 + 0.1 * len(lines) / figure.get_size_inches()[1], 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# plots

def tuning_range(folders, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    names = []
    for where, data, name in find(folders, "tuning", "tuning.csv", TUNING_CORNERS):
        table = read_csv(data, ["code", "vtune_v", "f_hz"])
        names.append(name)
        colour = axes.plot([], [])[0].get_color()
        for vtune, style in zip(sorted(set(table["vtune_v"])), ["-", "--"]):
            chosen = table["vtune_v"] == vtune
            axes.plot(table["code"][chosen], table["f_hz"][chosen] / 1e6, style, color=colour,
                      label=f"{label(where)}, vtune {vtune:g} V")
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, axes, "Frequency against code at both tuning ends", source, names, path)
    return names


def k0_sweep(folders, path, source):
    figure, (axes, slope_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] * 1.4))
    names = []
    for where, data, name in find(folders, "k0", "k0_sweep.csv", K0_CORNERS):
        sweep = read_csv(data, ["code", "vtune_v", "f_hz"])
        slopes = read_csv(data.parent / "k0_slopes.csv", ["code", "vtune_v", "k0_hz_per_v"])
        names.append(name)
        for code in sorted(set(sweep["code"])):
            colour = axes.plot([], [])[0].get_color()
            chosen = sweep["code"] == code
            vtune, frequency = sweep["vtune_v"][chosen], sweep["f_hz"][chosen]
            middle = frequency[np.argmin(np.abs(vtune - 0.6))]
            axes.plot(vtune, (frequency - middle) / 1e6, "o-", color=colour, markersize=3,
                      label=f"{where}, code {code:.0f} ({middle / 1e6:.1f} MHz at 0.6 V)")
            chosen = slopes["code"] == code
            slope_axes.plot(slopes["vtune_v"][chosen], slopes["k0_hz_per_v"][chosen] / 1e6, "o-", color=colour,
                            markersize=3, label=f"{where}, code {code:.0f}")
        codes = read_csv(data.parent / "k0_codes.csv", ["code", "vtune_v", "k0_hz_per_v"])
        slope_axes.plot(codes["vtune_v"], codes["k0_hz_per_v"] / 1e6, "_", color="grey", markersize=10,
                        label=f"{where}, every code at {codes['vtune_v'][0]:g} V, up to "
                              f"{codes['k0_hz_per_v'].max() / 1e6:.1f} MHz/V")
    axes.set_ylabel("frequency from 0.6 V (MHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    slope_axes.set_xlabel("vtune (V)")
    slope_axes.set_ylabel("K0 (MHz/V)")
    slope_axes.set_ylim(bottom=0)
    slope_axes.legend(fontsize=7)
    slope_axes.grid(alpha=0.3)
    finish(figure, axes, "Frequency and K0 against vtune", source, names, path)
    return names


def startup_envelope(folders, path, source):
    chain = load_chain_post()
    figure, axes = plt.subplots(figsize=SIZE)
    names = []
    colours = {}
    for where, data, name in find(folders, "chain", "chain.txt", STARTUP_CORNERS):
        wave = measure.read_wrdata(data, ["tank"])
        try:
            middle, swing = measure.cycle_amplitudes(wave["time"], wave["tank"])
        except measure.MeasureError as error:
            raise PlotError(f"{data}: {error}") from None
        names.append(name)
        corner = where.split("_code_")[0]
        if corner not in colours:
            colours[corner] = axes.plot([], [])[0].get_color()
        style = "-" if where.endswith("_code_0") else "--"
        axes.plot((middle - chain.T_ENABLE) * 1e9, swing / 2, style, color=colours[corner], label=label(where))
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("tank amplitude (V peak)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, axes, "Start-up envelope of the tank", source, names, path)
    return names


def phase_noise(folders, path, source):
    figure, axes = plt.subplots(figsize=SIZE)
    names = []
    for where, data, name in find(folders, "model", "pn_curve.csv"):
        curve = read_csv(data, ["offset_hz", "total_dbc", "fm_dbc", "fixed_dbc"])
        names.append(name)
        colour = axes.plot([], [])[0].get_color()
        axes.semilogx(curve["offset_hz"], curve["total_dbc"], "-", color=colour, label=f"{where}, total")
        axes.semilogx(curve["offset_hz"], curve["fm_dbc"], "--", color=colour, label=f"{where}, tuning path (FM)")
        axes.semilogx(curve["offset_hz"], curve["fixed_dbc"], ":", color=colour, label=f"{where}, fixed-capacitor tank")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(figure, axes, "Phase-noise estimate against offset", source, names, path)
    return names


PLOTS = {
    "tuning_range.png": (tuning_range, SOURCE),
    "k0_sweep.png": (k0_sweep, SOURCE),
    "startup_envelope.png": (startup_envelope, SOURCE),
    "phase_noise.png": (phase_noise, ESTIMATE),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", type=pathlib.Path,
                        help="run folders, the first winning for each corner (default: every folder in build/signoff)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    # A whole signoff run comes ahead of single-bench runs.
    folders = arguments.runs or sorted((ROOT / "build/signoff").glob("*/"), key=lambda folder: ".sim." in folder.name)
    arguments.out.mkdir(parents=True, exist_ok=True)
    record, skipped = [], []
    for filename, (plot, source) in PLOTS.items():
        try:
            names = plot(folders, arguments.out / filename, source)
        except (PlotError, measure.MeasureError) as error:
            print(f"plot_datasheet: {filename} not made: {error}", file=sys.stderr)
            record.append(f"{filename}: not made, {error}")
            skipped.append(filename)
            continue
        record.append(f"{filename} ({source}): " + "; ".join(names))
        print(f"{filename}: {len(names)} runs")

    (arguments.out / "datasheet_plots.txt").write_text("\n".join(record) + "\n")
    if skipped:
        sys.exit(1)


if __name__ == "__main__":
    main()
