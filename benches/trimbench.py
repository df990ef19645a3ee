"""Trim bench: the cocotb cases of trim_search on Icarus, as counts of passed and failed cases."""
import os
import pathlib
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trim"
SOURCES = [ROOT / "rtl" / "trim_search.sv", BENCH / "trim_tb.sv"]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCH))
from skirttrim import trimtable  # noqa: E402

TABLES = pathlib.Path(os.environ.get("TRIM_TABLES", ROOT / "tests" / "cases" / "trim_tables")).resolve()
TABLE_CASE = "trim_at_table"


class BenchError(Exception):
    pass


def expected_cases(source, corners):
    """Names of the cocotb tests in the cases module, the table case once for each corner."""
    names = re.findall(r"^@cocotb\.test\b.*\n(?:@.*\n)*async def (\w+)\(dut", source, flags=re.MULTILINE)
    if TABLE_CASE not in names:
        raise BenchError(f"the cases module has no {TABLE_CASE}")
    cases = []
    for name in names:
        cases += [f"{name}/corner={corner}" for corner in corners] if name == TABLE_CASE else [name]
    return cases


def case_results(path, expected):
    """Passed and failed case names from cocotb's results file, which must hold exactly the expected cases."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as exception:
        raise BenchError(f"no readable results in {path}: {exception}") from None

    passed, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a case without a name")
        if case.find("skipped") is not None:
            raise BenchError(f"{path}: case {name} was skipped")
        broken = case.find("failure") is not None or case.find("error") is not None
        (failed if broken else passed).append(name)

    ran = sorted(passed + failed)
    if ran != sorted(expected):
        missing = sorted(set(expected) - set(ran))
        extra = sorted(set(ran) - set(expected))
        raise BenchError(f"{path}: cases missing {missing}, unexpected or repeated {extra}")
    return passed, failed


def simulate(folder, corners):
    from cocotb_tools.runner import get_runner

    results = folder / "results.xml"
    os.environ["TRIM_TABLES"] = str(TABLES)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="trim_tb", build_dir=folder, timescale=("1ps", "1fs"),
                     always=True, log_file=folder / "build.log")
        runner.test(test_module="trim_cases", hdl_toplevel="trim_tb", build_dir=folder, test_dir=folder,
                    results_xml=str(results), seed=1,
                    log_file=folder / "simulation.log")
    except (RuntimeError, SystemExit) as exception:
        raise BenchError(f"Icarus run failed ({exception}), see {folder}") from None
    return case_results(results, expected_cases((BENCH / "trim_cases.py").read_text(), corners))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"trimbench: {tool} is not installed", file=sys.stderr)
            return 1
    try:
        corners = list(trimtable.read_tables(TABLES))
    except (trimtable.TableError, OSError) as exception:
        print(f"trimbench: {exception}", file=sys.stderr)
        return 1

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trimbench")).resolve() / "cocotb"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        passed, failed = simulate(folder, corners)
    except (BenchError, ImportError) as exception:
        print(f"trimbench: {exception}", file=sys.stderr)
        return 1

    for name in failed:
        print(f"trimbench: case {name} failed", file=sys.stderr)
    print(f"passed = {len(passed)}")
    print(f"failed = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
