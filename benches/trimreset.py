"""Reset test: trim_search in Icarus from unknown registers, counting output bits still unknown after reset."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_search.sv"
TESTBENCH = ROOT / "benches" / "trim" / "reset_tb.sv"


class ResetError(Exception):
    pass


def figure(log, name):
    """The one integer printed as 'name = N' in the simulation's log."""
    values = re.findall(rf"^{name} = (\S+)$", log, flags=re.MULTILINE)
    if len(values) != 1:
        raise ResetError(f"{len(values)} lines of {name} in the log, not 1")
    if not re.fullmatch(r"\d+", values[0]):
        raise ResetError(f"unparsed {name} = {values[0]}")
    return int(values[0])


def unknown_bits(log):
    """Output bits unknown after reset; a start with no unknown output means the registers had values."""
    if figure(log, "unknown_before") == 0:
        raise ResetError("no output was unknown before reset, so the registers did not start unknown")
    if figure(log, "samples") == 0:
        raise ResetError("no output was sampled after reset")
    return figure(log, "unknown_bits")


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"trimreset: {tool} is not installed", file=sys.stderr)
            return 1

    # An initial value in the RTL would hide a register that reset misses.
    if re.search(r"\binitial\b", RTL.read_text()):
        print(f"trimreset: {RTL.name} holds an initial block", file=sys.stderr)
        return 1

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trimreset")).resolve() / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "reset_tb", str(TESTBENCH), str(RTL)],
                                 capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        print(f"trimreset: iverilog failed, see {folder / 'compile.log'}", file=sys.stderr)
        return 1

    simulation = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "simulation.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        print(f"trimreset: vvp failed, see {folder / 'simulation.log'}", file=sys.stderr)
        return 1

    try:
        bits = unknown_bits(simulation.stdout)
    except ResetError as exception:
        print(f"trimreset: {exception}", file=sys.stderr)
        return 1
    print(f"unknown_bits = {bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
