"""Cases of trim_search, each held to skirttrim.trim's search fed with the counts its own windows saw."""
import os
import pathlib
import sys
from dataclasses import dataclass

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer, with_timeout

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from skirttrim import trim, trimtable  # noqa: E402

REFERENCE_FS = 31_250_000
SETTLE_CYCLES = 16
WINDOW_CYCLES = 256
TIMEOUT_CYCLES = 2**15
TARGET = 2440
TABLES = trimtable.read_tables(os.environ.get("TRIM_TABLES", ROOT / "tests" / "cases" / "trim_tables"))
FIRST_TABLE = next(iter(TABLES))

# Code 32 of this band is 2500 MHz, whose divided clock has a period of exactly 3.2 ns on the
# femtosecond grid, so every window at code 32 counts 2500 whatever its phase.
WHOLE_MHZ_BAND = [(2820 - 10 * code) * 1e6 for code in range(64)]
WHOLE_MHZ_TARGET = 2500

# Code 32 again counts exactly 2500, and code 31 lies 20 MHz above it, farther than a correct search leaves.
STEP_BAND = [(2520 + 6 * (31 - code)) * 1e6 if code < 32 else (2500 - 6 * (code - 32)) * 1e6 for code in range(64)]


def now():
    return int(get_sim_time("fs"))


@dataclass
class Window:
    code: int
    start_fs: int
    start_rises: int
    last_rise_fs: int
    half_fs: int
    settle_fs: int
    stop_fs: int = None
    stop_rises: int = None


class Bench:
    """The search between its two clocks, with div_clk following the code through a frequency table."""

    def __init__(self, dut, frequencies, target=TARGET, alive=True):
        self.dut = dut
        self.use_band(frequencies)
        self.target = target
        self.alive = alive
        self.windows = []
        self.events = []
        self.outages = []
        self.code_moved_fs = 0
        self.window_opened = Event()
        if not alive:
            self.outages.append([0, None])
            dut.half_period_fs.value = 0

        cocotb.start_soon(self.follow_code())
        cocotb.start_soon(self.watch_windows())
        for name in ("busy", "hold_tune", "done", "error"):
            cocotb.start_soon(self.watch(name))

    # Clocks and monitors

    def use_band(self, frequencies):
        self.halves = [trimtable.half_period_fs(frequency) for frequency in frequencies]
        self.frequencies = [trimtable.driven_frequency_hz(half) for half in self.halves]

    def retune(self):
        value = self.dut.code.value
        if self.alive and value.is_resolvable:
            self.dut.half_period_fs.value = self.halves[value.to_unsigned()]

    def stop_clock(self):
        self.alive = False
        self.outages.append([now(), None])
        self.dut.half_period_fs.value = 0

    def restart_clock(self):
        self.alive = True
        self.outages[-1][1] = now()
        self.retune()

    def lost(self, window):
        """Whether div_clk stopped between the start of the window's settling and its close."""
        watch_from = window.start_fs - SETTLE_CYCLES * REFERENCE_FS
        watch_until = window.stop_fs if window.stop_fs is not None else now()
        return any(begin <= watch_until and (end is None or end >= watch_from) for begin, end in self.outages)

    async def follow_code(self):
        while True:
            self.retune()
            await self.dut.code.value_change
            self.code_moved_fs = now()

    async def watch_windows(self):
        window = self.dut.dut.window
        while True:
            await RisingEdge(window)
            record = Window(code=self.dut.code.value.to_unsigned(), start_fs=now(),
                            start_rises=self.dut.rises.value.to_unsigned(),
                            last_rise_fs=self.dut.last_rise_fs.value.to_unsigned(),
                            half_fs=self.dut.half_period_fs.value.to_unsigned(),
                            settle_fs=now() - self.code_moved_fs)
            self.windows.append(record)
            self.window_opened.set()
            await FallingEdge(window)
            record.stop_fs = now()
            record.stop_rises = self.dut.rises.value.to_unsigned()

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.events.append((now(), name, str(signal.value)))

    async def window_started(self, index):
        while len(self.windows) <= index:
            self.window_opened.clear()
            await self.window_opened.wait()
        return self.windows[index]

    # Stimulus

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_ref)

    async def power_up(self, code_in=0b010110, start=0):
        dut = self.dut
        dut.start.value = start
        dut.tune_ready.value = 0
        dut.target.value = self.target
        dut.code_in.value = code_in
        dut.rst_n.value = 0
        await self.cycles(4)
        self.expect_idle(code_in, "in reset")
        dut.rst_n.value = 1
        await self.cycles(4)
        self.expect_idle(code_in, "after reset")

    async def pulse_start(self):
        await FallingEdge(self.dut.clk_ref)
        self.dut.start.value = 1
        moment = now()
        await FallingEdge(self.dut.clk_ref)
        self.dut.start.value = 0
        return moment

    async def raise_tune(self, delay_cycles):
        await self.cycles(delay_cycles)
        self.dut.tune_ready.value = 1

    async def trim(self, tune_delay=4, limit_cycles=4000):
        """Start a search, raise tune_ready tune_delay cycles later (None: never) and wait for done."""
        self.windows.clear()
        self.dut.tune_ready.value = 0
        started = await self.pulse_start()
        if tune_delay is not None:
            cocotb.start_soon(self.raise_tune(tune_delay))
        await with_timeout(RisingEdge(self.dut.done), limit_cycles * REFERENCE_FS, "fs")
        finished = now()

        # Icarus reports done before it applies the same edge's other updates, so read the outputs 1 ps later.
        await Timer(1, "ps")
        return started, finished

    # Checks

    def expect_idle(self, code_in, when):
        dut = self.dut
        flags = {name: str(getattr(dut, name).value) for name in ("hold_tune", "busy", "done", "error")}
        assert flags == {"hold_tune": "0", "busy": "0", "done": "0", "error": "0"}, f"{when}: {flags}"
        assert dut.code.value == code_in, f"{when}: code {dut.code.value}, code_in {code_in}"

    async def expect_follows(self, values, when):
        for value in values:
            self.dut.code_in.value = value
            await Timer(1, "ns")
            assert self.dut.code.value == value, f"{when}: code {self.dut.code.value} does not follow {value}"

    async def expect_holds(self, code, when):
        for value in (0, 63, code ^ 0b101010):
            self.dut.code_in.value = value
            await self.cycles(3)
            assert self.dut.code.value == code, f"{when}: code {self.dut.code.value} moved with code_in {value}"

    def transitions(self, name, since):
        return [(moment, value) for moment, signal, value in self.events if signal == name and moment >= since]

    def reference(self):
        def read(index, code):
            assert index < len(self.windows), f"the search took {len(self.windows)} windows, the reference more"
            window = self.windows[index]
            if self.lost(window):
                return 0
            phase = trimtable.window_phase(window.start_fs, window.last_rise_fs, window.half_fs)
            return trim.count(self.frequencies[code], phase=phase)

        return trim.search_readings(read, self.target)

    def expect_search(self, started, finished, error=False, tune_fell=False):
        """Hold the search to the reference, whose error must also be the one the case expects."""
        dut = self.dut
        code, expected = self.reference()
        taken = [window.code for window in self.windows]
        assert taken == [trial for trial, _ in expected], f"windows at codes {taken}, the reference {expected}"

        lost = any(self.lost(window) for window in self.windows)
        reference_error = lost or tune_fell or trim.out_of_reach(code, expected, self.target)
        assert error == reference_error, \
            f"the case expects error {error}, the reference {reference_error} (lost windows {lost})"

        for index, window in enumerate(self.windows):
            assert window.stop_fs - window.start_fs == WINDOW_CYCLES * REFERENCE_FS, f"window {index} length"
            # A neighbour window at the last trial code takes no new code, so it has settled longer
            repeated = index > 0 and window.code == self.windows[index - 1].code
            settled = window.settle_fs > SETTLE_CYCLES * REFERENCE_FS if repeated else \
                window.settle_fs == SETTLE_CYCLES * REFERENCE_FS
            assert settled, f"window {index} settled {window.settle_fs} fs"
            if not self.lost(window):
                assert window.half_fs == self.halves[window.code], f"window {index} ran div_clk off its code"
                seen = window.stop_rises - window.start_rises
                assert seen == expected[index][1], f"window {index} saw {seen} edges, the reference {expected[index]}"

        assert dut.code.value == code, f"code {dut.code.value}, the reference {code} from {expected}"
        self.expect_flags(started, finished, reference_error)
        return code, expected

    def expect_flags(self, started, finished, error):
        for name in ("busy", "hold_tune"):
            changes = self.transitions(name, started)
            assert len(changes) == 2 and changes[0][1] == "1" and changes[1] == (finished, "0"), \
                f"{name} changed {changes}, done at {finished}"
            assert changes[0][0] - started <= 4 * REFERENCE_FS, f"{name} rose {changes[0][0] - started} fs after start"
        raised = [moment for moment, value in self.transitions("done", started) if value == "1"]
        assert raised == [finished], f"done rose at {raised}, finished at {finished}"
        assert str(self.dut.error.value) == ("1" if error else "0"), f"error {self.dut.error.value} at done"
        if not error:
            assert not [change for change in self.transitions("error", started) if change[1] == "1"], "error rose"


# Cases

@cocotb.test(timeout_time=2, timeout_unit="ms")
@cocotb.parametrize(corner=[cocotb.Param(value=corner, name=corner) for corner in TABLES])
async def trim_at_table(dut, corner):
    bench = Bench(dut, TABLES[corner])
    await bench.power_up()
    started, finished = await bench.trim()
    code, windows = bench.expect_search(started, finished)
    phases = [trimtable.window_phase(window.start_fs, window.last_rise_fs, window.half_fs) for window in bench.windows]
    dut._log.info("%s: code %d, windows %s", corner, code,
                  ", ".join(f"{trial} {reading} (phase {phase:.3f})" for (trial, reading), phase in zip(windows, phases)))


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def target_above_band(dut):
    frequencies = TABLES[FIRST_TABLE]
    bench = Bench(dut, frequencies, target=trim.count(max(frequencies)) + 20)
    await bench.power_up()
    started, finished = await bench.trim()
    code, windows = bench.expect_search(started, finished, error=True)
    assert code == 0 and [trial for trial, _ in windows] == [32, 16, 8, 4, 2, 1, 0]


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def target_below_band(dut):
    frequencies = TABLES[FIRST_TABLE]
    bench = Bench(dut, frequencies, target=trim.count(min(frequencies)) - 20)
    await bench.power_up()
    started, finished = await bench.trim()
    code, windows = bench.expect_search(started, finished, error=True)
    assert code == 63 and [trial for trial, _ in windows] == [32, 48, 56, 60, 62, 63]


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def dead_div_clk(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE], alive=False)
    await bench.power_up()
    started, finished = await bench.trim()
    code, windows = bench.expect_search(started, finished, error=True)
    assert code == 0 and all(reading == 0 for _, reading in windows)

    # div_clk comes back, and the next search starts with error cleared
    bench.restart_clock()
    started, finished = await bench.trim()
    bench.expect_search(started, finished, error=False)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def div_clk_stops_mid_window(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up()

    # Stop late in a window that would keep its bit, so a count frozen there reaches the target.
    late_us = 7.9
    stopped = []

    async def stop_late_in_a_window():
        index = 1
        while True:
            window = await bench.window_started(index)
            if index == 5 or trim.count(bench.frequencies[window.code], window_s=late_us * 1e-6) >= bench.target:
                break
            index += 1
        await Timer(late_us, "us")
        bench.stop_clock()
        stopped.append(index)

    cocotb.start_soon(stop_late_in_a_window())
    started, finished = await bench.trim()
    bench.expect_search(started, finished, error=True)
    dead = [bench.lost(window) for window in bench.windows]
    assert stopped and dead == [index >= stopped[0] for index in range(len(dead))], f"dead windows {dead}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def reset_mid_search(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up(code_in=0b000111)
    await bench.pulse_start()
    dut.tune_ready.value = 1
    await bench.window_started(3)
    await Timer(2, "us")

    dut.rst_n.value = 0
    await Timer(1, "ps")
    bench.expect_idle(0b000111, "reset mid-search")
    assert dut.dut.window.value == 0, "window still open in reset"
    await bench.cycles(3)
    dut.rst_n.value = 1
    await bench.cycles(40)
    bench.expect_idle(0b000111, "after the reset")

    started, finished = await bench.trim()
    bench.expect_search(started, finished)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def start_while_busy(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up()

    # a short start during the wait for tune_ready, and one held from the third window until after done
    async def start_again():
        await bench.cycles(10)
        await bench.pulse_start()
        await bench.window_started(2)
        await Timer(3, "us")
        await FallingEdge(dut.clk_ref)
        dut.start.value = 1

    cocotb.start_soon(start_again())
    started, finished = await bench.trim(tune_delay=40)
    bench.expect_search(started, finished)
    await bench.cycles(40)
    dut.start.value = 0
    await bench.cycles(10)
    assert dut.busy.value == 0 and dut.done.value == 1, "a start while busy began another search"


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def tune_ready_time_out(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up()
    started, finished = await bench.trim(tune_delay=None, limit_cycles=TIMEOUT_CYCLES + 200)
    cycles = (finished - started) / REFERENCE_FS
    assert TIMEOUT_CYCLES <= cycles <= TIMEOUT_CYCLES + 5, f"timed out after {cycles} cycles"
    assert not bench.windows, f"{len(bench.windows)} windows without tune_ready"
    assert dut.code.value == 0, f"code {dut.code.value} after the time-out"
    bench.expect_flags(started, finished, error=True)


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def tune_ready_late(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up()
    delay = TIMEOUT_CYCLES - 800
    started, finished = await bench.trim(tune_delay=delay, limit_cycles=TIMEOUT_CYCLES + 4000)
    bench.expect_search(started, finished)
    first = bench.windows[0].start_fs - started
    assert first >= (delay + SETTLE_CYCLES) * REFERENCE_FS, f"first window {first} fs after start"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def count_equal_to_target(dut):
    bench = Bench(dut, WHOLE_MHZ_BAND, target=WHOLE_MHZ_TARGET)
    await bench.power_up()
    started, finished = await bench.trim()
    code, windows = bench.expect_search(started, finished)
    assert windows[0] == (32, WHOLE_MHZ_TARGET) and windows[1][0] == 48, f"windows {windows}"
    assert code == 32

    # 2495 lies 5 counts from both 2490 and 2500, a tie that keeps the lower code
    bench.target = WHOLE_MHZ_TARGET - 5
    dut.target.value = bench.target
    started, finished = await bench.trim()
    code, windows = bench.expect_search(started, finished)
    assert windows[-2:] == [(33, 2490), (33, 2490)] and code == 32, f"windows {windows}, code {code}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def code_in_before_and_after(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up(code_in=0)
    await bench.expect_follows([0, 63, 0b100101, 0b011010], "before start")

    started, finished = await bench.trim()
    code, _ = bench.expect_search(started, finished)
    await bench.expect_holds(code, "after done")

    dut.rst_n.value = 0
    await bench.cycles(4)
    await bench.expect_follows([code ^ 0b111111, 0b000001], "in reset")
    dut.rst_n.value = 1
    await bench.cycles(4)
    bench.expect_idle(0b000001, "after the power cycle")
    await bench.expect_follows([0b110011, code], "after the power cycle")


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def start_held_through_reset(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    code_in = 0b011001

    def launched(since):
        return [change for change in bench.transitions("busy", since) if change[1] == "1"]

    # start high before reset and after it
    await bench.power_up(code_in=code_in, start=1)
    await bench.cycles(400)
    bench.expect_idle(code_in, "start held through reset")
    assert not launched(0) and not bench.windows, "a start held through reset launched a search"

    # start rising while reset is low
    dut.start.value = 0
    dut.rst_n.value = 0
    await bench.cycles(2)
    dut.start.value = 1
    await bench.cycles(2)
    dut.rst_n.value = 1
    await bench.cycles(400)
    bench.expect_idle(code_in, "start raised in reset")
    assert not launched(0), "a start raised in reset launched a search"

    # the first rising edge after reset
    dut.start.value = 0
    await bench.cycles(4)
    started, finished = await bench.trim()
    bench.expect_search(started, finished)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def code_zero_counted(dut):
    # slow_hot's codes 0 and 1 lie at 2617.7 and 2597.8 MHz, so target 2598 belongs to code 1
    bench = Bench(dut, trimtable.read_table(ROOT / "tests" / "cases" / "trim_tables" / "slow_hot.csv"), target=2598)
    await bench.power_up()
    started, finished = await bench.trim()
    code, windows = bench.expect_search(started, finished)
    assert code == 1, f"code {code} from {windows}"

    # Code 1 reads 2597 or 2598 there with the window's phase, so a kept bit 0 can hide the path above.
    # Whole-MHz codes 1 and 0 read 2809 or 2810 and 2819 or 2820, so no bit is kept at either target.
    bench.use_band(WHOLE_MHZ_BAND)
    for target, nearest in ((2811, 1), (2818, 0)):
        bench.target = target
        dut.target.value = target
        started, finished = await bench.trim()
        code, windows = bench.expect_search(started, finished)
        assert [trial for trial, _ in windows] == [32, 16, 8, 4, 2, 1, 0] and code == nearest, \
            f"target {target}: code {code} from {windows}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def div_clk_gap_in_window(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up()

    # 1 us without div_clk from 3 us into the second window
    async def pause():
        await bench.window_started(1)
        await Timer(3, "us")
        bench.stop_clock()
        await Timer(1, "us")
        bench.restart_clock()

    cocotb.start_soon(pause())
    started, finished = await bench.trim()
    bench.expect_search(started, finished, error=True)
    lost = [bench.lost(window) for window in bench.windows]
    assert lost == [index == 1 for index in range(len(lost))], f"lost windows {lost}"
    raised = [moment for moment, value in bench.transitions("error", started) if value == "1"]
    assert raised and bench.windows[1].stop_fs < raised[0] < bench.windows[2].start_fs, f"error rose at {raised}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def residual_limit(dut):
    # 2508 leaves code 32 exactly 8 counts off, the most a correct search may leave, and 2509 leaves 9
    bench = Bench(dut, STEP_BAND)
    await bench.power_up()
    for target, error in ((2508, False), (2509, True)):
        bench.target = target
        dut.target.value = target
        started, finished = await bench.trim()
        code, windows = bench.expect_search(started, finished, error=error)
        assert code == 32 and windows[-1] == (32, 2500), f"target {target}: code {code} from {windows}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def tune_ready_falls(dut):
    bench = Bench(dut, TABLES[FIRST_TABLE])
    await bench.power_up()

    # tune_ready low for 10 reference cycles inside the third window
    fell = []

    async def drop():
        await bench.window_started(2)
        await Timer(2, "us")
        await FallingEdge(dut.clk_ref)
        dut.tune_ready.value = 0
        fell.append(now())
        await bench.cycles(10)
        dut.tune_ready.value = 1

    cocotb.start_soon(drop())
    started, finished = await bench.trim()
    bench.expect_search(started, finished, error=True, tune_fell=True)
    raised = [moment for moment, value in bench.transitions("error", started) if value == "1"]
    assert fell and raised and 0 < raised[0] - fell[0] <= 4 * REFERENCE_FS, f"error rose at {raised}, tune_ready fell at {fell}"
