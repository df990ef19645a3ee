Design review
=============

The plan went through a design review before design work began, and a second set of cases was raised
against the plan and the specification afterwards. Those cases were worked from the plan and the
specification without simulation. The first cut, the revised plan and the repaired bias were then
reviewed again with short ngspice runs of their own on the kit's models. The last column of each table
names the bench figure or run that now covers the case, or says that it is not covered yet and why.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The core could not start at slow_hot, code 63: with a 2 nH coil each half needed a gm/Id of 27.
     - high
     - 6 nH coil, pair widened to 224 um at 1.4 mA a side in isolated wells tied to the sources,
       amplitude taken as current-limited.
     - ``chain.loop_gain`` (printed at every corner and code), the project's loop_gain row (at least 1.5
       at slow_hot, code 63) and the startup row. See the design notes.
   * - DC-coupled CML stages left about 40 mV for their tails at slow_cold.
     - high
     - Followers drive the buffer and divider through cap_cmim, inputs biased at vcm through rppd.
     - ``chain.cml_margin_mv``, the least margin of the buffer and divider tails over a settled cycle,
       printed at every corner; the function row at slow_cold.
   * - The varactor midpoint rode on vdd - VT and left 12 MHz of tracking at slow_cold.
     - high
     - Varactor AC-coupled, its gate biased from a replica on ivar through rppd.
     - ``drift.tracking_up_mhz_*`` and ``drift.tracking_down_mhz_*`` at typical, slow_cold and fast_cold.
       The replica's 0.6 V source comes from ivar times an rppd resistor, so it moves with the resistor
       corner; that is listed as open.
   * - A 15 ns tuning point was shorter than a start-up from noise.
     - high
     - Tuning benches kick the tank and take a frequency only from the settled end of each plateau, where
       both the amplitude and the frequency hold.
     - ``skirttrim.measure.settled_frequency`` and ``skirttrim.spicerun`` raise a settle error that fails
       the run (tuning, carries, k0 and drift).
   * - The carries bench ran 7 of the 15 steps that change three or more bits.
     - medium
     - All 15 steps, 8 mismatch samples.
     - ``carries.overlap_mhz`` with ``carries.overlap_step``.
   * - trim_search hung without divclk.
     - medium
     - Reference-domain time-out, error flag, done still rises.
     - The trim bench's cases dead_div_clk and div_clk_stops_mid_window (each dead window read as 0, error
       and done) and tune_ready_time_out (error and done 2^15 reference cycles after start).
   * - The CI time did not fit a 2-core machine.
     - medium
     - Budget redone.
     - CI time is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The drift row read one lucky trim residual per corner, so a die trimmed 5 MHz from 2.44 GHz could
       pass with 1 MHz of margin.
     - high
     - The drift bench takes the worst residual a correct search can leave, half the larger neighbouring
       step plus one count, on the worse side of the trimmed code.
     - ``drift.margin_mhz`` is the worst-residual figure; the residual this run happened to find is printed
       beside it as ``drift.margin_found_mhz``. The steps next to the trimmed code are drawn again under
       the kit's mismatch with 8 fixed seeds, and the largest step sets the residual
       (``drift.step_mismatch_mhz``).
   * - Start-up ignored the source loading and body effect of the common-drain pair.
     - high
     - C1 and C2 grown to 1.55 pF each (0.77 pF in series); each gain device in the kit's isolated p-well
       (isolbox) with its body tied to its source; tails raised to 1.4 mA; the loop gain taken from AC runs
       of the whole enabled macro, which carry source loading and the wells.
     - The project's own loop_gain row: ``chain.loop_gain`` at least 1.5 at slow_hot, code 63.
   * - code_in had no defined function.
     - medium
     - code follows code_in from reset until start; the result is held from done until the next start or
       reset.
     - The trim bench's case code_in_before_and_after (before start, after done, in and after reset), and
       every case starts with code following code_in through reset.
   * - The first trim decision could be taken before vtune had settled at 0.6 V.
     - medium
     - The search waits for a tune_ready input after raising hold_tune.
     - The trim bench's cases tune_ready_late (tune_ready 800 cycles before the time-out, no window before
       it) and tune_ready_time_out.

Review of the first cut
-----------------------

One review read the first cut's netlists and benches and ran cases outside CI on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The tuning path was 150 times noisier than its budget: 1.48 Mohm of equivalent resistance at 100 kHz (typical, code 31, vtune 0.6 V), set by the replica's unfiltered bias and its flicker, so the FM term would have missed the penalty row by about 10 dB.
     - high
     - The replica is quieted at its source (a strong-inversion sink and a loop-held output) and filtered through 0.37 Mohm of rppd into 109 pF of cap_cmim in the bias block. The gate resistors are 9 kohm a side and the feed 1.5 kohm.
     - The project's tuning_noise row, ``tuning_noise.r_eq_100k_kohm`` at most 10 at every corner, with ``r_eq_1m_kohm`` printed beside it.
   * - A vtune step was read before the gates had settled (18 ns of gate time constant), so K0 read about 4% low and tracking about 1 MHz low.
     - medium
     - The settle test also holds the frequency between the halves of its window. The plateaus follow the gate time constant of the repaired circuit (about 5 ns) in one constant.
     - Unit tests with a relaxing tone that must fail and a steady one that must pass; every tuning bench.
   * - The power row had 2.7% left while the tails ran 12 to 18% above their nominal current.
     - medium
     - The core and follower references sit at their tails' drain voltage, and the currents were set again for the loop gain and a 5% power margin.
     - The power row at typical and the loop_gain row at slow_hot, code 63, both on the extracted core.
   * - The drift margin at slow_cold fell from 6.81 to 3.94 MHz untraced, and mismatch on the steps was not in it.
     - medium
     - The cause is traced in the design notes (the wells' junction capacitance with temperature, and the larger swing). The steps next to the trimmed code run under the kit's mismatch with fixed seeds.
     - ``drift.margin_mhz`` with ``drift.step_mismatch_mhz``.

Review of the revised plan
--------------------------

One review worked cases through the repairs that the first cut's review asked for.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The filtered gate bias settles in hundreds of microseconds, so a search started soon after enable would count high, and a short tune_ready time-out would end every trim in error.
     - high
     - The settling time is printed. The tester raises tune_ready no sooner than that, and the trim logic's time-out is 2^15 reference cycles (1.02 ms), at least twice it.
     - ``tuning_noise.tune_settle_us``, enable to both gates within 4 mV, at every corner. The trim bench's cases tune_ready_late and tune_ready_time_out hold the time-out at 2^15 cycles.
   * - The filter resistance carries the varactors' gate current, which under the full swing is several times its operating-point value, and a thin-oxide filter capacitor leaks microamperes.
     - high
     - The series resistance is 0.37 Mohm and the filter capacitor is cap_cmim.
     - The project's gate_drop row, ``tuning_noise.gate_drop_mv`` at most 5, from the mean gate current of a settled, oscillating run at vtune 0.2 V, codes 0 and 63.
   * - The first cut's CI alone measured 224 CPU-minutes, against a 2-core machine's 120 minutes.
     - high
     - A 14 ps trapezoidal step with its phase error taken out, plateaus set by the repaired gate time constant, a second longer run only for a point that has not settled, K0 from differences that hold, and the carries bench reading only the end of each code that its overlap uses.
     - CI's summed CPU time in the README.
   * - The varactor midpoint followed the supply through the ivar mirror, and the row held the supply fixed from trim to use.
     - medium
     - The replica node is held by a two-stage loop whose pass device works in triode. The part is trimmed at 1.20 V and the drift bench also runs the trimmed code at 1.14 and 1.26 V.
     - ``tuning_noise.gate_bias_supply_mv`` at every corner, and the project's supply_margin row (``drift.supply_margin_mhz`` at least 3 MHz at typical, slow_cold and fast_cold).
   * - The cocotb reference ignored each window's phase and a 1 ps grid moved the tone.
     - medium
     - The bench derives each window's count from the clocks it drives, at 1 fs precision.
     - The trim bench takes each window's phase from the last divided-clock edge before the window opens
       and feeds skirttrim.trim's search the count that phase gives, checked against the edges counted. Its
       case count_equal_to_target runs a 2500 MHz tone, whose divided period is exactly 3.2 ns on the grid.

Review of the repaired bias
---------------------------

One review, by a reviewer who had no part in the repair, worked the repaired gate bias, the mirrors and
the tuning-noise bench against the specification and the plan, with its own short ngspice runs on the
schematic at the corners and at crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The drawn core still held the first cut's varactor (replica diode, 100 um gate resistors), so the
       core could not be extracted and no bench could run.
     - high
     - The varactor block of the drawing follows the repaired netlist.
     - ``make layout extract lvs`` in CI, and every bench on the extracted core.
   * - The varactor gates started at 0 V at every enable while the tank reached full swing in 50 ns, so
       with vtune at 1.0 V the gate-to-channel voltage reached 1.72 V at typical and 1.75 V at
       fast_cold for about 15 us, against 1.5 V.
     - high
     - The gate-bias loop runs while en is low (48.5 uA), so the gates sit at their bias when the tank
       starts. The supply must still come up before en by about 15 us.
     - The project's enable_oxide row, ``tuning_noise.enable_oxide_v`` at most 1.5 V, from enable at
       code 0 and both tuning ends, at every corner.
   * - The gate drop reached 7.42 mV at ff, res wcs, cap bcs, 85 C and 1.26 V, where the slow resistors
       lift the gates and their tunnelling current.
     - high
     - Filter resistor 0.2 Mohm into 210 pF of cap_cmim.
     - The gate_drop row at every corner, and the crossed runs in the crossings record.
   * - The gate-bias loop's phase margin was 40 to 48 degrees, and nothing showed any loop's stability.
     - medium
     - Miller capacitor 0.98 pF.
     - The stability bench (double injection) and the project's bias_stability row, the least phase
       margin of the bias loops at least 45 degrees at every corner, with the bias lines' start-up time.
   * - The gate-bias loop ran out of headroom at slow_cold (loop gain 2.66, 41 mV on the pass device).
     - medium
     - Pass device 80 um at 0.25 um.
     - ``tuning_noise.gate_bias_supply_mv`` at every corner and ``stability`` loop gains.
   * - The C-V midpoint follows the resistor corner (0.655 V at tt and res wcs, 0.535 V at tt and res
       bcs).
     - medium
     - None yet: a midpoint that holds over the resistor corner needs a voltage on chip that holds over
       process, temperature and supply.
     - Listed as open (varactor_midpoint).
   * - The tails matched their finger ratios only at typical (core tails 9.4% low at slow_cold), and a
       comment claimed a shifting-loop gain of 4 (2.15 to 2.34 measured).
     - low
     - Comment and design note corrected.
     - The stability bench prints the shifting loops' gains.
   * - The power margin is thin: 8.528 mW at typical against the 8.55 mW that 5% leaves.
     - low
     - None on the schematic.
     - The power row on the extracted core.

Review of the landed macro
--------------------------

Once every row of the specification was built and met, a review read the netlists, the layout script
and its extraction, the model and the trim logic, and ran cases of its own on the drawn core's
extraction. It confirmed the model's arithmetic and the core's 'tool:' lvs item. Two of its cases (the
bank's linearity and the two halves of the drawn core) are taken up with the bank's redesign and are
still open.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The tuning penalty passed only because both tanks were given the gain device's drain-noise corner
       (5.25 MHz at slow_hot). With no corner the worst printed point read 1.27 dB against 1 dB.
     - high
     - The upconversion is measured. Each slow source (a gain device, a tail device and the tails' bias
       line) gets a small series gate voltage in settled transients of each tank, and its frequency
       sensitivity times its gate-referred .noise density gives its term. The penalty is a model
       function with known-answer tests. A filter on the tails' bias line, which sets the close-in
       noise, was built and measured but left out for CI time (design notes).
     - The model bench's ``*_fc_khz`` and ``*_share_*_pct`` figures at the points that decide each row,
       for both tanks, at every corner; ``pn_1mhz_device_fc_dbc`` and ``penalty_100k_fc0_db`` print the
       two bounds. The tuning_penalty row is not met, and the line's filter is not in; both are listed
       as open.
   * - The drawn bank is not monotonic (19 to 20 steps back by 2 LSB at typical) and its carry steps set
       the worst trim residual, so the drift row fails at the ss and bcs crossing.
     - high
     - Not repaired yet. The bank is drawn again with loading that scales with each bit.
     - Listed as open (crossing_drift and bank_linearity).
   * - The two halves of the drawn core differ (side_n0 30.1 fF against 20.5 fF, source_n 113.1 fF
       against 109.5 fF).
     - medium
     - Not repaired yet, with the bank.
     - Listed as open (bank_linearity).
   * - Settling from power-up was never measured, and the varactor oxide from power-up with the tank
       running was not known.
     - high
     - An inverter on ivar holds the tails off until the gates' bias crosses about half the supply, so
       the tank never starts on gates far below their bias. The datasheet states the power-up order.
     - ``tuning_noise.powerup_settle_us`` at every corner and the project's powerup_oxide row (at most
       1.5 V), from a 10 us supply ramp with en tied high.
   * - A start held high through reset launched a search after reset and lost code_in.
     - medium
     - Only a rising edge of start seen after reset launches a search.
     - cocotb case ``start_held_through_reset``.
   * - Code 0 was never counted, so a target between codes 0 and 1 ended up to 19.7 MHz off.
     - medium
     - When no bit is kept, the last window counts code 0.
     - cocotb case ``code_zero_counted``.
   * - A 1 us gap of div_clk inside a window counted short and ended a search 67 MHz off with error low.
     - high
     - div_clk is watched from the reference domain through every window, and each window's count is
       cleared through a synchronised request.
     - cocotb case ``div_clk_gap_in_window``.
   * - A target that no code reaches ended on a rail code with error low, and tune_ready falling during a
       search was ignored. The plan's eight windows and 70 us disagreed with the logic's seven.
     - medium
     - error rises when the kept code's count lies more than 8 counts from the target and when
       tune_ready falls. The documents say seven windows and about 60 us, as the logic does.
     - cocotb cases ``target_above_band``, ``target_below_band``, ``residual_limit`` and
       ``tune_ready_falls``.
   * - The LVS stand-in never checked that the isolated wells' rings reach vdd, and the extraction copied
       finger counts from the schematic.
     - medium
     - ``make lvs`` traces each ring's contacts through the metal stack to the vdd pin and compares every
       device's drawn fingers with the schematic's; the extraction reads them from the layout.
     - tests/test_layout_lvs.py, with a drawn case whose rings are left open, which must be reported.
   * - The divider's CML tail margin was 27.7 mV at slow_hot and 25.1 mV at the ss, bcs, 85 C crossing,
       against the plan's 50 mV, and no row judged it.
     - medium
     - vcm's replica runs at 50 uA, so vcm has settled before the chain measures, and the divider's tail
       fingers are doubled at the same current.
     - The project's cml_margin row, ``chain.cml_margin_mv`` against each tail's own saturation voltage,
       at least 50 mV at every corner.
   * - The loaded Q left out the oscillating pair's reactance (about 10% low at slow_hot), and F, the
       small-signal factor at the operating point, was set beside the plan's large-signal F.
     - low
     - The pair's fitted inductance and capacitance enter the tank's phase slope. F is printed as
       ``budget_small_signal_f``.
     - tests of the model bench and the printed budget.
   * - After a vtune step the gate bias relaxes with the filter's 42 us, which the datasheet left out.
     - low
     - The datasheet states it.
     - The datasheet's section on tuning.
   * - The trim_search document said the bank's steps fit the 8-count residual limit; carry steps reach
       18.9 MHz, so targets near their middles can fail.
     - low
     - The documents state the steps and which targets can err.
     - The tuning bench's code ranges.
