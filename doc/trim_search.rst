trim_search
===========

trim_search sets the bank code at production test. It holds the tuning voltage through hold_tune, and
once the tester raises tune_ready it runs a binary search on the divided clock from code5 down. For each
bit it sets the bit, waits 16 reference cycles for the tank to settle and counts div_clk over 256 cycles of
the 32 MHz reference (8 us, so one count is 1 MHz of the tank's frequency). The bit is kept while the count
is at least the target. A last window then counts the code above the result, and the nearer of the two
is kept, the lower on a tie. When no bit was kept, code 1 was the last trial, so the last window counts
code 0 instead and the nearer of codes 0 and 1 is kept. When every bit was kept, code 63 has no code above
it and the search ends after six windows. The same procedure is ``skirttrim.trim.search_readings`` in
Python, which the drift bench and the trim bench use as the reference.

For example, with a band of 2721.4 MHz at code 0 falling 8.4 MHz a code and the target at 2440, the search
counts codes 32, 48, 40, 36, 34, 33 and 34 and keeps bits 5 and 0. It ends at code 33 when every window
opens at a rising edge of the divided clock (33 reads 2444 and 34 reads 2435), and at 34 when the last two
windows open late in its cycle (2445 and 2436).

At the end the count of the kept code must lie within RESIDUAL_LIMIT (8 counts) of the target, or
error is raised. A target beyond either end of the band therefore ends on code 0 or 63 with error, where
a tester would otherwise store a rail code as a good trim. On a monotonic bank the counts of the two codes
around the target differ by less than their step plus two counts, and the nearer lies at most half that
difference from the target, so 8 counts holds every target while the steps stay within 16 MHz (the
simpler bound of half a step plus one count gives 14 MHz).

The drawn bank's carry steps are wider than that. The tuning bench's run at typical (``signoff sim
signoff/skirttrim.toml tuning --corner typical`` of commit 0b58aa8, 2026-12-26, transistors: the extracted
core with schematic blocks; its coverage and overlap figures equal those of the CI run of commit 092ce53)
read the same 9 of the 63 steps wider than 14 MHz at both ends of the tuning range, and these wider than 16
MHz: code 0 to 1 (18.4 and 18.9 MHz at vtune 0.2 and 1.0 V, between 2.64 and 2.70 GHz), 5 to 6 (18.3 and
18.8 MHz, 2.57 to 2.62 GHz), 43 to 44 (17.5 and 17.9 MHz, 2.27 to 2.32 GHz), 35 to 36 (16.6 and 17.1 MHz,
2.32 to 2.37 GHz) and, at 1.0 V only, 2 to 3 (16.2 MHz). The bench prints each code's range, from which
these steps are read. The crossings record gives 17.4 MHz from code 35 to 36 at slow_bcs_cold (ss
transistors with bcs passives, 1.14 V, -40 C), where 2440 trims to code 35. So a part whose target, 2440
included, falls near the middle of such a step can end with error and fail the trim after a correct search,
as the windows happen to fall against the divided clock. From 19 MHz up some target in the step ends with
error whatever the windows' phases.

On the model's tables of the CI run of c2a7d12 (tests/cases/trim_tables), the trim bench's searches at 2440
kept counts 7, 0 and 5 from the target at typical, slow_hot and fast_cold (the model puts codes 23, 15 and
34 at 6.2, 0.6 and 4.9 MHz from 2.44 GHz). The Python search on the same tables, run once outside CI at
window phases of 0, 0.25, 0.5, 0.75 and 0.95 for every whole-MHz target between the frequencies of codes 63
and 0, ends with error for targets near the middles of the steps from code 0 to 1, 5 to 6 and 43 to 44, low
in the band as well as high, some of them at some phases only: 2297 or 2298, 2598 to 2601 and 2671 to 2674
at typical, 2219 or 2220, 2531 to 2534 and 2606 to 2609 at slow_hot, and 2380 or 2381, 2668 to 2671 and 2739
to 2741 at fast_cold. At typical it also ends with error for 2346, in the step from 35 to 36, at a phase of
0.95.

The RTL is rtl/trim_search.sv. Yosys reads it with read_slang and Icarus runs it.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Parameter
     - Default
     - Function
   * - RESIDUAL_LIMIT
     - 8
     - the largest distance in counts between the kept code's count and the target that ends without error

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 32 MHz reference; the search and its timers run on it
   * - rst_n
     - in
     - asynchronous reset, low active; it clears both clock domains
   * - start
     - in
     - a rising edge seen after reset starts a search when none is running
   * - div_clk
     - in
     - the divided clock (tank frequency over 8), up to 353 MHz
   * - tune_ready
     - in
     - raised by the tester once vtune and the varactor gate bias have settled, and held until done
   * - target[11:0]
     - in
     - the count to reach, 2440 for 2.44 GHz
   * - code_in[5:0]
     - in
     - a stored code, passed to code from reset until the first start
   * - code[5:0]
     - out
     - the bank code: code_in until start, 0 while waiting for tune_ready, then the trial code, and the result from done on
   * - hold_tune
     - out
     - asks the tester to hold vtune at 0.6 V, high from start until done
   * - busy
     - out
     - high from start until done
   * - done
     - out
     - high from the end of a search until the next start or reset
   * - error
     - out
     - raised when a window loses div_clk, when the wait for tune_ready times out or tune_ready falls during the windows, and when the kept code's count lies more than RESIDUAL_LIMIT from the target, and held until the next start or reset

start and tune_ready are synchronised to clk_ref with two flip-flops each, so they may come from the tester
at any time. A start while busy is ignored, and so is a start held high through done. The start
synchroniser resets high, so a start that is high when reset ends (or rose during reset) starts nothing
until it has fallen and risen again. A stored code on code_in therefore survives a power cycle with start
high. If tune_ready falls after the first window has begun, error is raised and the search runs on to done.

Timing of a search
------------------

A window takes 16 cycles of settling, 256 of counting and about 3 more for the counter's stop to come back,
so a search of seven windows ends about 60 us after tune_ready (six windows when every bit is kept). From
start, the search waits for tune_ready
for up to 2^15 reference cycles (1.02 ms). If it has not come by then, the search ends with done and error
and code at 0, and counts no window.

Clock-domain crossings
----------------------

The counter runs on div_clk, which is timed at 2.6 ns. Everything else runs on clk_ref.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Signal
     - Direction
     - Scheme
   * - window
     - clk_ref to div_clk
     - two flip-flops (window_pipe); the counter counts while the second one is high
   * - clear
     - clk_ref to div_clk
     - two flip-flops (clear_pipe); the counter is held at 0 while the second one is high
   * - counter's window
     - div_clk to clk_ref
     - two flip-flops (return_pipe); its fall is the stop coming back
   * - div_activity[4]
     - div_clk to clk_ref
     - two flip-flops and a third to compare with (activity_pipe); a change is div_clk seen running
   * - div_count[11:0]
     - div_clk to clk_ref
     - no synchroniser; it is held still and read at least two reference cycles after its last change, once the stop has come back
   * - start, tune_ready
     - tester to clk_ref
     - two flip-flops each (start_pipe, tune_pipe)
   * - rst_n
     - to both clocks
     - asserted asynchronously, released through two flip-flops in each domain (ref_reset_pipe, div_reset_pipe)

Because start and stop pass through the same two flip-flops, the counter counts exactly the div_clk rising
edges that fall inside the 256-cycle window, shifted by two div_clk cycles at both ends.

Each window's count is cleared by a request, clear, that the search raises for the first 8 of the 16
settling cycles. The counter sees it through its two flip-flops and holds 0 until it falls, 8 reference
cycles before the window opens, so no count carries over from the window before.

Lost div_clk
------------

The search watches div_clk from the start of each window's settling until its stop has come back.
div_activity is a free-running 5-bit counter on div_clk, and its top bit holds each level for 16 div_clk
cycles (46 to 60 ns over the band), longer than a reference cycle. Its synchronised copy therefore changes
every two or three reference cycles while div_clk runs, for any div_clk between about 100 and 500 MHz. Six
reference cycles without a change (about 190 ns) mark a gap. A pause of 7 reference cycles (220 ns) or
more is always caught, and a shorter one may pass.

A window is lost when it has a gap, or when its stop has not come back within 8 reference cycles of the
window's close. A lost window reads 0 and raises error. The search goes on with the remaining windows and
still ends with done, so a div_clk that never runs ends at code 0 with error, and a 1 us pause inside a
window no longer passes as a short count. The clear request lasts longer than a gap, so a div_clk that
misses it is caught as well. A new start clears error.

Verification
------------

The trim bench (``benches/trimbench.py``) runs the cocotb cases in ``benches/trim/trim_cases.py`` on
Icarus. div_clk is driven from each frequency table in tests/cases/trim_tables (or the folder that
TRIM_TABLES names) on a 1 fs grid, and follows code as it changes. For every window the bench takes the
phase of the window's opening in the divided clock's cycle and feeds the search in ``skirttrim.trim`` the
count that this phase gives, which it also checks against the div_clk edges it drove inside the window. A
case passes only when the windows' codes, the result, the window's length and settling, and hold_tune, busy,
done and error all agree with that reference.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - What it runs
   * - trim_at_table
     - a trim at 2440 on each table
   * - target_above_band, target_below_band
     - targets 20 counts beyond either end of the first table (code 0 after seven windows, the last at code 0, and code 63 after six, both with error)
   * - dead_div_clk
     - no div_clk at all, then div_clk back and a second search without error
   * - div_clk_stops_mid_window
     - div_clk stopped 7.9 us into a window whose count would keep its bit
   * - reset_mid_search
     - rst_n low in the fourth window, then a whole search
   * - start_while_busy
     - a start while waiting for tune_ready, and one held high from the third window until after done
   * - tune_ready_time_out
     - tune_ready never raised
   * - tune_ready_late
     - tune_ready raised 800 cycles before the time-out
   * - count_equal_to_target
     - a 2500 MHz tone, whose divided period is exactly 3.2 ns, against a target of 2500, then a tie
   * - code_in_before_and_after
     - code_in changed before start, after done, in reset and after it
   * - start_held_through_reset
     - start high through reset, then raised during reset (no search, code follows code_in), then a rising edge after reset
   * - code_zero_counted
     - the slow_hot table at 2598, then a whole-MHz band at 2811 and 2818, where no bit is kept and the last window counts code 0 (code 1, then code 0)
   * - div_clk_gap_in_window
     - div_clk paused for 1 us from 3 us into the second window (that window lost, error before the third)
   * - residual_limit
     - a band whose code 32 counts exactly 2500 with code 31 20 MHz above, at 2508 (8 counts off, no error) and 2509 (9 counts, error)
   * - tune_ready_falls
     - tune_ready low for 10 reference cycles inside the third window (error within 4 cycles, the search ends normally)

The reset test (``benches/trimreset.py``) runs trim_search in Icarus from unknown registers with its
inputs at known levels, applies reset and counts the output bits that are still unknown after it. The RTL
has no initial values, and the test fails if no output was unknown before reset.

The bench's reference takes a window as lost when div_clk stopped at any time from the start of its
settling to its close, and expects error when a window is lost, when tune_ready fell, and when the kept
code's count lies more than 8 from the target (``skirttrim.trim.out_of_reach``).

The planted fault tests/faults/inverted_compare.patch keeps a bit when the count is below the target. The
trim bench must fail with it.
