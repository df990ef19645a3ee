import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trimbench  # noqa: E402
import trimreset  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCE = """
@cocotb.test(timeout_time=2, timeout_unit="ms")
@cocotb.parametrize(corner=["typical"])
async def trim_at_table(dut, corner):
    pass

async def helper(dut):
    pass

@cocotb.test()
async def dead_div_clk(dut):
    pass
"""


# Trim bench

def test_expected_cases_expand_the_table_case():
    assert trimbench.expected_cases(SOURCE, ["slow_cold", "typical"]) == [
        "trim_at_table/corner=slow_cold", "trim_at_table/corner=typical", "dead_div_clk"]
    with pytest.raises(trimbench.BenchError):
        trimbench.expected_cases("@cocotb.test()\nasync def dead_div_clk(dut):\n", ["typical"])


def test_case_results_counts_failures():
    expected = ["trim_at_table/corner=typical", "dead_div_clk", "tune_ready_late"]
    passed, failed = trimbench.case_results(CASES / "cocotb_results_good.xml", expected)
    assert failed == ["dead_div_clk"]
    assert passed == ["trim_at_table/corner=typical", "tune_ready_late"]


@pytest.mark.parametrize("name, expected", [
    ("cocotb_results_good.xml", ["trim_at_table/corner=typical", "dead_div_clk"]),
    ("cocotb_results_good.xml", ["trim_at_table/corner=typical", "dead_div_clk", "tune_ready_late", "extra"]),
    ("cocotb_results_truncated.xml", ["trim_at_table/corner=typical"]),
    ("no_such_results.xml", ["trim_at_table/corner=typical"]),
])
def test_case_results_rejects(name, expected):
    with pytest.raises(trimbench.BenchError):
        trimbench.case_results(CASES / name, expected)


# Reset test

def test_unknown_bits_read():
    log = "unknown_before = 10\nsamples = 405\nunknown_bits = 3\n"
    assert trimreset.unknown_bits(log) == 3
    assert trimreset.unknown_bits(log.replace("= 3", "= 0")) == 0


@pytest.mark.parametrize("log", [
    "unknown_before = 10\nsamples = 405\n",
    "unknown_before = 10\nsamples = 405\nunknown_bits = x\n",
    "unknown_before = 10\nsamples = 405\nunknown_bits = 1\nunknown_bits = 0\n",
    "unknown_before = 0\nsamples = 405\nunknown_bits = 0\n",
    "unknown_before = 10\nsamples = 0\nunknown_bits = 0\n",
])
def test_unknown_bits_rejects(log):
    with pytest.raises(trimreset.ResetError):
        trimreset.unknown_bits(log)
