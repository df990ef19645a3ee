skirttrim datasheet
===================

skirttrim is a 2.44 GHz differential Colpitts VCO hard macro in IHP SG13G2 (sg13_lv devices) for the
synthesizer of a low-power ISM transceiver. A common-drain pair with one tail under each source drives a
tank made of an external 6 nH lumped coil, a 6-bit binary-weighted cap_cmim bank and a small
inversion-mode MOS varactor. The bank places the band once, at production test, where the trim logic
(trim_search) counts the divided clock against the reference and picks the code. The varactor then only
tracks drift over temperature and supply, so K0 stays below 75 MHz/V and the tuning path adds little FM
noise. The varactor is AC-coupled to the tank, and its gates are biased from a quiet replica through a
0.2 Mohm, 210 pF filter, which holds its C-V midpoint near a tuning voltage of 0.6 V. Source followers feed
a CML output buffer and a CML divide-by-8, whose output is the divided clock for the trim logic.

The core (pair, tails, bank and varactor) is drawn by scripts/draw_core.py, and every transistor figure
below comes from its extraction (the kit's KLayout devices with Magic's wiring capacitance), with the bias,
follower, buffer and divider as schematics with estimated wire loads. Phase-noise figures come from the
model in skirttrim/model.py, which takes its parameters from block runs of that same netlist at each corner.

.. image:: core_layout.png
   :width: 60%

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V; the coil's centre tap is on vdd
   * - en
     - in
     - enables every current source; the varactor's gate bias runs while en is low
   * - code0 to code5
     - in
     - bank code, CMOS levels; a higher code switches in more capacitance and lowers the tone
   * - vtune
     - in
     - tuning voltage, 0.2 to 1.0 V; the tone rises with it
   * - iref
     - in
     - 50 uA reference current into the bias block
   * - outp, outn
     - out
     - buffered differential tone, CML, into 100 fF a side; the swing of the function_typical row
       (``chain.swing_mvpp``) is the differential peak-to-peak of outp minus outn
   * - divclk
     - out
     - tone divided by 8, CMOS levels into 20 fF, for trim_search's div_clk

trim_search is synthesisable SystemVerilog (rtl/trim_search.sv). Its ports and timing are in the
trim_search document. Its clk_ref is a 32 MHz reference, and it drives code0 to code5.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - supply vdd
     - 1.14 V
     - 1.20 V
     - 1.26 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - vtune
     - 0.2 V
     - 0.6 V
     - 1.0 V
   * - iref (from 1 Mohm and 0.5 pF)
     -
     - 50 uA
     -
   * - reference clock clk_ref
     -
     - 32 MHz
     -
   * - coil (lumped model, Q 12 at 2.44 GHz)
     -
     - 6 nH differential
     -

The sign-off corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.14 V, -40 C), slow_hot (ss, 1.14 V,
85 C) and fast_cold (ff, 1.26 V, -40 C), the slow and fast corners with the kit's worst- and best-case
resistors and capacitors.

Electrical characteristics
--------------------------

Each row is the specification's limit, the value at the typical corner and the worst over the corners
and the codes the row judges, with the corner and code where it was read. The last column says whether
the figure comes from the transistors (the extracted core with schematic blocks around it), from the model
or from the logic. Every phase-noise figure is an estimate built from .noise, tank Q, amplitude and
Leeson's equation. The stretch rows are goals and gate nothing. The table is written by
scripts/write_results.py from the values of the CI run of commit 092ce53 (a clean clone, `signoff run
signoff/skirttrim.toml`), which ended with SIGNOFF OPEN: the tuning_penalty row misses at every corner and
is listed as open with its reason.

.. include:: results_table.rst

Model
-----

The model (skirttrim/model.py) takes its parts from block runs of the same netlists at each corner, which
the model bench makes. Every code's tank capacitance comes from an AC run of the disabled macro with the
coil's own admittance taken out, because the drawn bank's bits do not add. The coil's inductance and
self-capacitance come from an AC run of the coil alone. The varactor's C-V comes from AC runs with its gate
bias forced, and is averaged over the swing that the settled tone puts across it (the charge's fundamental,
which weighs C(V + A sin t) by cos^2 t). The oscillating pair shifts the tone from the passive tank's
resonance, and the model takes it as a shunt inductance and capacitance fitted on four settled tones (codes
8, 24, 40 and 56 at 0.6 V). The frequency is then checked against the transistors at codes 0, 31 and 63 at
both ends of the tuning range and at every point the phase noise is judged at, none of which it was fitted
on. The trim bench's frequency tables in tests/cases/trim_tables are written from the model by
scripts/write_trim_tables.py.

The phase-noise estimate is

    L(fm) = 10 log10[(2FkT/P)(f0/(2 QL fm))^2 + sum of S_i(fm) (df/dv_i)^2/(2 fm^2) + S_v K0^2/(2 fm^2)]

At each corner the model bench finds every code and tuning voltage that puts the tone at 2.40, 2.44 and
2.48 GHz. At each of them it runs a settled transient for the amplitude, an AC run of the disabled tank for
its loss resistance Rp and its loaded Q (with the oscillating pair's fitted reactance in the phase slope),
and a .noise run of the enabled macro. That run gives the noise current into the tank (F is that over the
tank loss's own 4kT/Rp, the small-signal noise factor at the operating point, not the large-signal factor
of Leeson's equation), S_v, the noise of the varactor pair's common-mode gate-to-channel voltage, and the
noise of the tails' bias line. K0 is the model's own slope.

The middle term is the slow noise that the pair turns into phase. Each source (a gain device, a tail
device, and the line that feeds both tails) gets a small voltage in series with its gate, stepped through
+1, -1 and +2 steps in one settled transient, and the tone's shift gives its sensitivity df/dv. S_i is the
device's gate-referred noise (S_id/gm^2 from .noise at its operating point) or the line's own noise. The
gate-referred density taken at the operating point is an assumption, since the gain device swings through
cutoff and the kit's flicker model is not purely a threshold shift. Leeson's fc is printed as the corner
that would carry the same term at 100 kHz. The sensitivities are measured at the point that decides each
row, for each tank, and the two signs must agree and a doubled step double the shift within 10%. Where a
source fails that, the phase_noise row takes the device's drain-noise corner as fc and the tuning_penalty
row takes no corner, both of which the bench prints beside the rows at every point.

The tuning penalty compares the estimate at 100 kHz with that of the same tank with the varactor, its feed
and its bias replaced by a cap_cmim of equal capacitance, at the same tone. That tank's loss, loaded Q,
noise and sensitivities come from its own runs, and its amplitude is the varactor tank's scaled by the
ratio of their loss resistances, because the tails set the current into the tank.

The noise of the reference current enters through the bias lines, and through the tails' line it sets
most of the upconverted term. The figures assume the bench's 50 uA from 1 Mohm and 0.5 pF, and a noisier
reference raises the estimate.

At the point that decides the phase_noise row at each corner, the CI run of commit 092ce53 printed the
terms below (model, from block runs of the extracted core). At typical and slow_hot a source at that
point read non-linear, so the row took the device-corner bound there, which the terms above it do not
add up to.

.. list-table::
   :header-rows: 1

   * - term
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - plan
   * - point (code, vtune)
     - 20, 0.656 V
     - 22, 0.995 V
     - 16, 0.711 V
     - 29, 0.431 V
     -
   * - loss resistance Rp
     - 1002 ohm
     - 932 ohm
     - 960 ohm
     - 1015 ohm
     - 920 ohm
   * - loaded Q, with the pair's reactance
     - 12.02
     - 11.36
     - 11.51
     - 12.45
     - 10
   * - amplitude, differential peak
     - 1.195 V
     - 1.071 V
     - 1.098 V
     - 1.231 V
     - 0.8 V
   * - small-signal noise factor F
     - 3.77
     - 3.83
     - 3.49
     - 3.95
     - 4 (large-signal)
   * - device drain-noise corner
     - 5.48 MHz
     - 5.93 MHz
     - 5.25 MHz
     - 5.87 MHz
     - 300 kHz
   * - measured Leeson corner
     - 54.5 kHz
     - 2.95 MHz
     - 686 kHz
     - 1.67 MHz
     -
   * - K0
     - 38.9 MHz/V
     - 24.0 MHz/V
     - 39.2 MHz/V
     - 38.6 MHz/V
     - 48 MHz/V
   * - S_v/(4kT) at 100 kHz
     - 8.53 kohm
     - 8.70 kohm
     - 8.73 kohm
     - 8.54 kohm
     - 10 kohm
   * - thermal term at 1 MHz
     - -123.30 dBc/Hz
     - -123.49 dBc/Hz
     - -122.09 dBc/Hz
     - -124.72 dBc/Hz
     -
   * - upconverted flicker at 1 MHz
     - -133.01 dBc/Hz
     - -115.95 dBc/Hz
     - -120.47 dBc/Hz
     - -119.39 dBc/Hz
     -
   * - FM term at 1 MHz
     - -130.58 dBc/Hz
     - -135.55 dBc/Hz
     - -129.37 dBc/Hz
     - -132.15 dBc/Hz
     - -127.2 dBc/Hz
   * - estimate at 1 MHz (the row)
     - -115.06 dBc/Hz
     - -115.20 dBc/Hz
     - -114.01 dBc/Hz
     - -118.10 dBc/Hz
     - -116.9 dBc/Hz

The tails' bias line sets the upconverted term wherever it was measured (85 to 98% of it), because it
carries the reference's own noise to the tails, and a filter on it is listed as open. The estimate against
offset at each corner's deciding point, from the same run, with the FM term and the fixed-capacitor tank
drawn apart (the total takes the measured sensitivities there, linear or not):

.. image:: phase_noise.png
   :width: 70%

Power-up and enable
-------------------

The varactor gates' bias settles through its 0.2 Mohm, 210 pF filter (42 us). Until ivar crosses about
half the supply an interlock holds the tails off, so the tank never starts on gates far below their bias,
and en may be tied high. With the supply, iref and en ramped together in 10 us, the gates come within 4 mV
of their bias after ``tuning_noise.powerup_settle_us`` and the tails reach 90% of their current after
``tuning_noise.powerup_tails_up_us``. A run of the macro started at code 0 and vtune 1.0 V with the gates
where the ramp leaves them at that moment reads ``tuning_noise.powerup_oxide_v`` across the varactor
oxide, which the powerup_oxide row holds to 1.5 V. In the CI run of commit 092ce53 the gates settled after
186.8 us (fast_cold) to 291.9 us (slow_hot), the tails came up after 31.9 to 34.2 us with the gates at 0.47
to 0.51 V, and the oxide read at most 1.205 V (slow_cold). Wait at least the settling time at the slow
corner, 300 us, before a trim.

The gate-bias loop runs while en is low (48.5 uA), so once the supply has been up for the settling time
above, en starts the tank within the startup row's 100 ns with the gates already at their bias.

Trim procedure
--------------

The part is trimmed once, at 1.20 V and 27 C, and the code is stored by the tester for every later
power-up. The steps are:

1. Power the part at 1.20 V and 27 C with iref at 50 uA, and wait for the gate bias to settle
   (``tuning_noise.powerup_settle_us`` after the supply ramp, see Power-up and enable). The gate bias runs
   while en is low.
2. Raise en and hold vtune at 0.6 V from a source that settles within the gate time constant below.
3. Set target to 2440 (one count is 1 MHz of the tank) and raise start. trim_search raises hold_tune and
   busy. Only a rising edge of start after reset starts a search, so a start that is already high when
   reset ends must fall first.
4. While hold_tune is high, keep vtune at 0.6 V. Raise tune_ready once ``tuning_noise.tune_settle_us``
   has passed after enable and vtune has settled, and keep it high until done. The tuning-noise bench
   reads that time from enable, with the gates at their bias while en is low, as 0 us at every sign-off
   corner, because the filter is already charged when en rises after the wait of step 1. A search whose
   tune_ready never comes ends with error and done after 2^15 reference cycles (1.02 ms).
5. trim_search takes seven windows of 16 settling and 256 counting reference cycles each, about 60 us,
   and raises done. The first six set the bits, and the last counts the code above the result, or code 0
   when no bit was kept (six windows when every bit was kept). If error is high, the part fails. Error
   means that the divided clock stopped or paused in a window, that tune_ready timed out or fell during
   the windows, or that the kept code's count lies more than 8 counts (8 MHz) from the target. A target
   beyond the band's reach leaves that, and so can a target near the middle of one of the drawn bank's
   carry steps wider than 16 MHz, even after a correct search. Those steps reach 18.9 MHz at typical
   (transistors, in the tuning run that the trim_search document names).
6. Read code and store it. At every later power-up, code_in carries the stored code, and code follows it
   until the next start.

After a vtune step the tone settles with the gates' own time constant, about 5 ns (9 kohm gate resistors
with the coupling and varactor capacitance). The tuning benches read the frequency within 15 kHz of its
final value 10 to 20 ns after a 0.8 V step. The gate bias then relaxes with the filter's 42 us, because the
gates' current under the swing changes with vtune. The design review's run at typical, code 31 (Review of
the landed macro) read about 17 kHz still to come 1 us after the step, which a synthesizer loop settling to the last tens
of kHz must allow for.

Errors before and after trim
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Error
     - Taken
     - How it is bounded
   * - band placement (process and MIM spread)
     - before trim
     - trim removes it, as long as the band covers 2.30 to 2.60 GHz (coverage rows) and adjacent codes overlap (overlap rows)
   * - residual
     - after trim
     - half a code step plus one count (1 MHz), left at the trimmed code; the drift rows include the worst residual
   * - drift over temperature
     - after trim
     - from the code chosen at 27 C, 2.44 GHz stays inside the tuning range at -40 C and 85 C (drift row)
   * - supply pushing
     - after trim
     - the part is trimmed at 1.20 V and 27 C and judged at 1.14 V and 1.26 V at -40 C and 85 C
       (supply_margin row)
   * - K0
     - after trim
     - the synthesizer's loop sees the trimmed code's slope; at most 75 MHz/V at every code (k0 row)
   * - phase noise
     - after trim
     - judged at every code and tuning voltage that puts the tone at 2.40, 2.44 or 2.48 GHz (phase_noise and tuning_penalty rows)

Curves
------

These come from the CI run of commit 092ce53, by scripts/plot_datasheet.py, which names each plot's
runs in doc/datasheet_plots.txt. They are transistor runs of the extracted core with the schematic blocks
around it.

Frequency against code at both ends of the tuning range, at three corners:

.. image:: tuning_range.png
   :width: 70%

Frequency against vtune at codes 0 and 63, with K0:

.. image:: k0_sweep.png
   :width: 70%

Start-up envelope from enable:

.. image:: startup_envelope.png
   :width: 70%
