"""Runs the macro in ngspice at fixed codes and tuning plateaus and reads back settled frequencies."""
import os
import pathlib
import subprocess

from . import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# plateau timing: first plateau waits out the kick, later ones the vtune step
FIRST_PLATEAU = 40e-9
NEXT_PLATEAU = 14e-9
WINDOW = 6e-9


class SimulationError(RuntimeError):
    """ngspice stopped, reported an error or wrote no waveform."""


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def code_sources(prefix="code"):
    lines = []
    for bit in range(6):
        level = f"{{vdd*(floor(code/{2**bit})-2*floor(code/{2**(bit + 1)}))}}"
        lines.append(f"V{prefix}{bit} {prefix}{bit}_drive 0 {level}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_drive {prefix}{bit} 1k")
    return lines


def plateau_times(plateaus):
    """(start, stop) of each plateau; plateaus is a list of tuning voltages."""
    times, start = [], 0.0
    for index, _ in enumerate(plateaus):
        stop = start + (FIRST_PLATEAU if index == 0 else NEXT_PLATEAU)
        times.append((start, stop))
        start = stop
    return times


def vtune_pwl(plateaus):
    points = []
    for (start, stop), voltage in zip(plateau_times(plateaus), plateaus):
        edge = start + (0.5e-9 if start > 0 else 0.0)
        points += [f"{edge:.4g} {voltage:g}", f"{stop:.4g} {voltage:g}"]
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, codes, plateaus, temperature=None, saves=(), probes=None):
    """A deck that starts the enabled macro with a kick once per code and steps vtune through plateaus.

    saves are node vectors kept beside the tank; probes maps a column name to an expression of them.
    """
    probes = probes or {}
    stop = plateau_times(plateaus)[-1][1]
    lines = [
        "* tuning plateaus",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits/skirttrim.spice'}",
        "* trapezoidal at 7 ps: within 2 MHz of a 2 ps gear run, where gear at its own step read 17 MHz low",
        ".options method=trap reltol=1e-3",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines += [
        ".param code=0",
        "Vdd vdd 0 {vdd}",
        "Vbench bench 0 {vdd}",
        "Iref bench iref 50u",
        "Rref iref 0 1meg",
        "Cref iref 0 0.5p",
        "Ven en_drive 0 {vdd}",
        "Ren en_drive en 1k",
        *code_sources(),
        f"Vtune vtune_drive 0 {vtune_pwl(plateaus)}",
        "Rtune vtune_drive vtune 1k",
        "Xdut vdd 0 en code0 code1 code2 code3 code4 code5 vtune iref outp outn divclk skirttrim",
        "Coutp outp 0 100f",
        "Coutn outn 0 100f",
        "Cdiv divclk 0 20f",
        "* kick: 0.3 pC into the tank starts it near its final swing",
        "Ikick xdut.tank_n xdut.tank_p pulse(0 1m 0.1n 0.1n 0.1n 0.1n 1)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in codes:
        lines += [
            f"alterparam code={code}",
            "reset",
            "save v(xdut.tank_p) v(xdut.tank_n) " + " ".join(saves),
            f"tran 7p {stop:.4g} 0 7p",
            "let tank = v(xdut.tank_p)-v(xdut.tank_n)",
            *[f"let {name} = {expression}" for name, expression in probes.items()],
            f"wrdata code{code}.txt tank " + " ".join(probes),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text, name="tuning"):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith("error") or "timestep too small" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice exit {result.returncode} in {folder}: {bad[:3]}")


def settled_frequencies(folder, codes, plateaus):
    """Frequency in Hz at each (code, plateau), each from the settled end of its plateau."""
    frequencies = {}
    for code in codes:
        wave = measure.read_wrdata(pathlib.Path(folder) / f"code{code}.txt", ["tank"])
        row = []
        for start, stop in plateau_times(plateaus):
            try:
                row.append(measure.settled_frequency(wave["time"], wave["tank"], stop - WINDOW, stop))
            except measure.SettleError as error:
                raise measure.SettleError(f"code {code}, plateau ending {stop * 1e9:.0f} ns: {error}") from None
        frequencies[code] = row
    return frequencies


def frequencies(folder, header, netlist, codes, plateaus, temperature=None, name="tuning"):
    run(folder, deck(header, netlist, codes, plateaus, temperature), name)
    return settled_frequencies(folder, codes, plateaus)


def signoff_environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise SimulationError(f"{error} is not set; run this bench through signoff") from None
