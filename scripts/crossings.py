"""Runs the block benches and the macro benches at the crossed corners and writes their figures."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from skirttrim import spicerun  # noqa: E402

OUTPUT = ROOT / "build" / "crossings"

# name, transistors, supply, temperature, passives
CROSSINGS = [
    ("slow_cold", "ss", 1.14, -40, "wcs"),
    ("fast_hot_low_supply", "ff", 1.14, 85, "bcs"),
    ("slow_bcs_cold", "ss", 1.14, -40, "bcs"),
    ("slow_bcs_hot", "ss", 1.14, 85, "bcs"),
    ("fast_wcs_cold", "ff", 1.26, -40, "wcs"),
    ("fast_wcs_hot", "ff", 1.26, 85, "wcs"),
]

BLOCK_BENCHES = ["bias", "follower", "buffer", "divider"]

# macro benches through signoff; the drift bench sets its own temperatures, so one run per passive pairing
MACRO_BENCHES = {
    "chain": {"at": "code=31", "crossings": [name for name, *_ in CROSSINGS]},
    "tuning_noise": {"at": None, "crossings": [name for name, *_ in CROSSINGS]},
    "drift": {"at": None, "crossings": ["fast_hot_low_supply", "slow_bcs_cold", "fast_wcs_cold"]},
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def block_deck(text, process, supply, temperature, passives):
    """The block bench with its corner libraries, supply and temperature replaced."""
    corner = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passives}",
              "CAP": f"cap_{passives}", "HBT": f"hbt_{passives}", "DIO": "dio_tt"}
    lines = []
    for line in text.splitlines():
        library = re.match(r"\.lib\s+(\S+/corner(\w+)\.lib)\s+\S+", line)
        if library:
            line = f".lib {library.group(1)} {corner[library.group(2)]}"
        elif re.match(r"\.temp\s", line):
            line = f".temp {temperature:g}"
        elif re.match(r"\.param\s+v?supply=", line):
            line = re.sub(r"(v?supply)=\S+", rf"\g<1>={supply:g}", line)
        elif re.match(r"\.include\s+circuits/", line):
            line = f".include {ROOT / line.split()[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_block(crossing, bench):
    name, process, supply, temperature, passives = crossing
    folder = OUTPUT / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.spiceinit(folder)
    deck = block_deck((ROOT / "benches" / "blocks" / f"{bench}_tb.sp").read_text(), process, supply,
                      temperature, passives)
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        return bench, name, None, f"ngspice exit {result.returncode} {errors[:2]}"
    return bench, name, figures(result.stdout), ""


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def crossing_config(crossing):
    """A configuration of the macro's cells and benches with the one crossed corner and no rows."""
    name, process, supply, temperature, passives = crossing
    macro = tomllib.loads((ROOT / "signoff" / "skirttrim.toml").read_text())
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', f'name = "crossing_{name}"', "",
             "[models]", 'no_liberty = "crossed corners, run outside CI"', "",
             "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
             f"temp = {temperature}", f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"', ""]
    for table in ("library", "spice"):
        if table in macro:
            lines.append(f"[{table}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in macro[table].items()]
            lines.append("")
    for cell in macro.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    for bench in macro["bench"]:
        if bench["name"] in MACRO_BENCHES:
            lines.append("[[bench]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
            lines.append("")
    path = OUTPUT / f"crossing_{name}.toml"
    path.write_text("\n".join(lines))
    return path


def sim_figures(text, bench):
    """Figures from the summary line that signoff sim prints for one run."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        for pair in line.split(": ", 1)[1].split(", "):
            name, _, value = pair.partition("=")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                continue
    return found


def row_bounds():
    """Every row of the macro's configuration and of the file it includes."""
    macro = tomllib.loads((ROOT / "signoff" / "skirttrim.toml").read_text())
    locked = tomllib.loads((ROOT / macro["include"]).read_text())
    return [spec for spec in locked.get("spec", []) + macro.get("spec", []) if not spec.get("stretch")]


def run_macro(crossing, bench):
    name = crossing[0]
    config = crossing_config(crossing)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", name]
    if MACRO_BENCHES[bench]["at"]:
        command += ["--at", MACRO_BENCHES[bench]["at"]]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = OUTPUT / name / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return bench, name, None, f"signoff sim exit {result.returncode}"
    return bench, name, sim_figures(result.stdout, bench), ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="benches to run (default: every one)")
    arguments = parser.parse_args()
    OUTPUT.mkdir(parents=True, exist_ok=True)

    work = []
    for crossing in CROSSINGS:
        for bench in BLOCK_BENCHES:
            if not arguments.only or bench in arguments.only:
                work.append((run_block, crossing, bench))
        for bench, plan in MACRO_BENCHES.items():
            if crossing[0] in plan["crossings"] and (not arguments.only or bench in arguments.only):
                work.append((run_macro, crossing, bench))

    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(function, crossing, bench) for function, crossing, bench in work]
        for future in concurrent.futures.as_completed(futures):
            results.append(future.result())

    failed = 0
    lines = ["bench,crossing,figure,value,note"]
    for bench, crossing, found, note in sorted(results, key=lambda row: (row[0], row[1])):
        if found is None or not found:
            failed += 1
            lines.append(f"{bench},{crossing},,,{note or 'no figures printed'}")
            continue
        lines += [f"{bench},{crossing},{figure},{value:.6g}," for figure, value in found.items()]
    (OUTPUT / "figures.csv").write_text("\n".join(lines) + "\n")

    # the rows that name a printed figure, with their bounds, for the record in doc/crossings.rst
    rows = ["row,crossing,value,min,max"]
    for spec in row_bounds():
        bench, figure = spec["figure"].split(".", 1)
        for result_bench, crossing, found, _ in sorted(results, key=lambda row: row[1]):
            if result_bench == bench and found and figure in found:
                rows.append(f"{spec['name']},{crossing},{found[figure]:.6g},{spec.get('min', '')},{spec.get('max', '')}")
    (OUTPUT / "rows.csv").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    print("\n".join(lines))
    print(f"{len(results) - failed} runs gave figures, {failed} failed; written to {OUTPUT / 'figures.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
