trim_search
===========

trim_search sets the bank code at production test. It holds the tuning voltage through hold_tune, and
once the tester raises tune_ready it runs a binary search on the divided clock from code5 down. For each
bit it sets the bit, waits 16 reference cycles for the tank to settle and counts div_clk over 256 cycles of
the 32 MHz reference (8 us, so one count is 1 MHz of the tank's frequency). The bit is kept while the count
is at least the target. The code above the result is then counted as well, when there is one, and the
nearer of the two is kept, the lower on a tie. Code 0 is never counted. The same procedure is
``skirttrim.trim.search_readings`` in Python, which the drift bench and the trim bench use as the
reference.

For example, with a band of 2721.4 MHz at code 0 falling 8.4 MHz a code and the target at 2440, the search
counts codes 32, 48, 40, 36, 34, 33 and 34 and keeps bits 5 and 0. It ends at code 33 when every window
opens at a rising edge of the divided clock (33 reads 2444 and 34 reads 2435), and at 34 when the last two
windows open late in its cycle (2445 and 2436).

The RTL is rtl/trim_search.sv. Yosys reads it with read_slang and Icarus runs it.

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
     - a rising edge starts a search when none is running
   * - div_clk
     - in
     - the divided clock (tank frequency over 8), up to 353 MHz
   * - tune_ready
     - in
     - raised by the tester once vtune and the varactor gate bias have settled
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
     - raised when a window finds div_clk dead or the wait for tune_ready times out, held until the next start or reset

start and tune_ready are synchronised to clk_ref with two flip-flops each, so they may come from the tester
at any time. A start while busy is ignored, and so is a start held high through done.

Timing of a search
------------------

A window takes 16 cycles of settling, 256 of counting and about 3 more for the counter's stop to come back,
so a search of seven windows ends about 60 us after tune_ready. From start, the search waits for tune_ready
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
   * - counter's window
     - div_clk to clk_ref
     - two flip-flops (return_pipe); its fall is the stop coming back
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

Dead div_clk
------------

A window's stop must come back within 8 reference cycles of the window's close, after the counter was seen
running during the window. Otherwise div_clk is taken as dead, the window's count as 0 and error is raised.
The search goes on with the remaining windows and still ends with done, so a div_clk that never runs ends at
code 0 with error. A new start clears error.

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
     - targets 20 counts beyond either end of the first table (code 0 after seven windows, code 63 after six)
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

The reset test (``benches/trimreset.py``) runs trim_search in Icarus from unknown registers with its
inputs at known levels, applies reset and counts the output bits that are still unknown after it. The RTL
has no initial values, and the test fails if no output was unknown before reset.

The planted fault tests/faults/inverted_compare.patch keeps a bit when the count is below the target. The
trim bench must fail with it.
