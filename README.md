# skirttrim

skirttrim is a trimmed 2.44 GHz differential Colpitts VCO hard macro in IHP SG13G2 (sg13_lv devices) for
the synthesizer of a low-power ISM transceiver. A 6-bit cap_cmim bank, set once at production test, places
the band, and a small inversion-mode MOS varactor only tracks drift, so K0 stays small and the tuning path
adds little FM noise. The varactor's gates are biased from a quiet replica through a 0.2 Mohm, 210 pF
filter, which keeps the tuning path's noise near 9 kohm of equivalent resistance at 100 kHz. The core (pair,
tails, bank and varactor) is drawn by one klayout.db script and every bench simulates its extraction. The
coil is a lumped 6 nH model with a Q of 12 at 2.44 GHz and stays outside the drawn core.

The production trim search (rtl/trim_search.sv) counts the divided clock against a 32 MHz reference and picks
the code at test. A Python model of the tank, built at each corner from block runs of the same netlists,
gives the frequency at every code and tuning voltage and the phase-noise estimate, which is built from
.noise, tank Q, amplitude and Leeson's equation. The datasheet is doc/datasheet.rst.

```
                 vdd (coil centre tap)
                     |
 code[5:0] --> [bank] ==+== tank_p/tank_n ==+== [coil model, 6 nH]
 vtune ------> [varactor] ==================+
                  ^ ivar (filtered gate bias)
 iref --> [bias] -+-> vbn --> [pair + tails] --> [follower] --C--+--> [buffer] --> outp, outn
 en ----> [bias]                                                  +--C--> [divider /8] --> divclk
          \______ drawn core: pair, tails, bank, varactor ______/                             |
 clk_ref, target, start, tune_ready --> [trim_search] <---------------------------------------+
                                              +--> code[5:0], hold_tune, busy, done, error
```

## Blocks

| block | file | contents |
|---|---|---|
| pair | circuits/pair.spice | common-drain sg13_lv pair (308 um) in isolated wells tied to the sources, C1 1.11 pF and C2 0.55 pF as cap_cmim, one 55-finger tail under each source |
| bank | circuits/bank.spice | binary-weighted 2.85 um cap_cmim units with dummies, one switch per bit, switch nodes biased at vdd/2 when off (written by scripts/write_bank.py) |
| varactor | circuits/varactor.spice | AC-coupled inversion-mode varactor pair, 1.5 kohm rppd feed from vtune, gates biased from ivar through 9 kohm a side |
| core | circuits/core.spice | pair, bank and varactor, the drawn cell |
| bias | circuits/bias.spice | cascode reference from iref, one gate branch per block (the core and follower references held at their tails' drain voltage), an interlock that holds the tails off from power-up until ivar crosses half the supply, the varactor gate bias (replica loop, kept running while en is low, and a 0.2 Mohm, 210 pF filter) on ivar, and vcm |
| follower | circuits/follower.spice | one NMOS source follower per side |
| buffer | circuits/buffer.spice | AC-coupled CML pair with rppd loads into 100 fF a side |
| divider | circuits/divider.spice | AC-coupled CML divide-by-8 and a CML-to-CMOS stage into 20 fF |
| skirttrim | circuits/skirttrim.spice | top level with estimated wire loads outside the core |
| coil | models/coil.spice | lumped coil model |
| core layout | scripts/draw_core.py | the core drawn with the kit's PCells (`make layout`), with the project's own LU.b and wide-metal spacing measures (scripts/layout_rules.py) |
| core extraction | scripts/extract_core.py, scripts/lvs_core.py | the kit's KLayout LVS deck on the core, a trace of each isolated well's ring to vdd, the drawn fingers against the schematic, and the core's netlist with Magic's wiring capacitance and the layout's finger counts (`make extract lvs`) |
| trim_search | rtl/trim_search.sv | binary search of the bank code on the divided clock, its counter on div_clk behind two-flop synchronisers, with time-outs for a dead div_clk and a missing tune_ready |
| trim flow | flow/trim_search/, benches/trimflow.py | the kit's stock OpenROAD flow on ihp-sg13g2, timed at its slow and fast corners with a 5% derate |
| model | skirttrim/model.py, benches/model.py | the tank's frequency from each code's capacitance, the varactor's C-V averaged over the swing, the coil and the oscillating pair; the phase-noise estimate with the flicker upconversion measured in each tank, and the tuning penalty |

![drawn core](doc/core_layout.png)

## Results

Every figure below comes from the `signoff run` of CI on a clean clone of commit c2a7d12 (empty HOME), which
ended with SIGNOFF PASS for skirttrim.toml (28 of 28 rows, 3 of 3 faults caught) and SIGNOFF OPEN for
core.toml on its 'tool:' lvs item alone. The core (pair, tails, bank and varactor) is simulated from its own
extraction of the drawn layout (the kit's KLayout devices with Magic's wiring capacitance); the bias,
follower, buffer and divider are schematics with estimated wire loads. The model rows are estimates from
the model, built from block runs of those same netlists at each corner; every phase-noise figure is an
estimate built from .noise, tank Q, amplitude and Leeson's equation. The trim rows come from the RTL in
Icarus and from the routed netlist of the stock OpenROAD flow, which times the kit's slow and fast corners
itself, so they sit in the typical column. Two later clean-clone CI runs, of commits 209bd00 and 3bb7157
(the last change to code and comments; later commits touch only documents), ended the same way. The first
printed the same value for every row; the second differed in the last digit of two (start-up at typical
35.67 ns, tail margin 288.0 mV).
Each cell is the worst over the codes a row names, at the corner named; a blank cell is a corner the row
does not judge. The table is printed by
`python3 scripts/write_results.py build/signoff/skirttrim/spec/values.csv --run ... --markdown`.

| row | figure | typical | slow_cold | slow_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
| startup | chain.t90_ns | 35.66 | 43.28 | 50.32 | 26.04 | at most 100 ns |
| tail_margin | chain.tail_margin_mv |  | 287.9 |  |  | at least 50 mV |
| power | chain.supply_mw | 8.514 |  |  |  | at most 9 mW |
| function_typical | chain.swing_mvpp | 542.1 |  |  |  | at least 400 mV |
| function | chain.divide_ratio | 8 | 8 | 8 | 8 | at least 7.99, at most 8.01 |
| coverage_low | tuning.f_low_mhz | 2185.6 | 2112.4 | 2109.35 | 2268.96 | at most 2300 MHz |
| coverage_high | tuning.f_high_mhz | 2695.92 | 2637.64 | 2630.63 | 2765.59 | at least 2600 MHz |
| overlap | tuning.overlap_mhz | 8.87 | 7.61 | 6.48 | 11.29 | at least 3 MHz |
| overlap_mismatch | carries.overlap_mhz | 8.68 |  |  |  | at least 3 MHz |
| k0 | k0.k0_max_mhz_per_v | 53 | 50.45 | 50.06 | 58.07 | at most 75 MHz/V |
| drift | drift.margin_mhz | 3.41 | 4.64 |  | 4.12 | at least 3 MHz |
| phase_noise | model.pn_1mhz_dbc | -114.01 | -114.25 | -113.02 | -114.98 | at least -150 dBc/Hz, at most -108 dBc/Hz |
| phase_noise_stretch (stretch) | model.pn_1mhz_dbc | -114.01 | -114.25 | -113.02 | -114.98 | at most -112 dBc/Hz |
| tuning_penalty | model.penalty_100k_db | 0.504 | 0.492 | 0.46 | 0.559 | at most 1 dB |
| tuning_penalty_stretch (stretch) | model.penalty_100k_db | 0.504 | 0.492 | 0.46 | 0.559 | at most 0.5 dB |
| model_agreement | model.freq_error_pct | 0.251 | 0.259 | 0.255 | 0.188 | at most 0.5 % |
| trim_bench | trimbench.failed | 0 |  |  |  | at most 0 |
| trim_bench_cases | trimbench.passed | 13 |  |  |  | at least 8 |
| trim_reset | trimreset.unknown_bits | 0 |  |  |  | at most 0 |
| trim_setup_slack | trimflow.setup_slack_ns | 0.2179 |  |  |  | at least 0 ns |
| trim_hold_slack | trimflow.hold_slack_ns | 0.0682 |  |  |  | at least 0 ns |
| trim_route | trimflow.route_violations | 0 |  |  |  | at most 0 |
| loop_gain (project row) | chain.loop_gain |  |  | 1.51 |  | at least 1.5 |
| oxide (project row) | chain.oxide_v | 1.231 | 1.167 | 1.162 | 1.299 | at most 1.5 V |
| varactor_oxide (project row) | tuning.varactor_oxide_v | 1.31 | 1.446 | 1.4 | 1.216 | at most 1.5 V |
| enable_oxide (project row) | tuning_noise.enable_oxide_v | 1.317 | 1.468 | 1.41 | 1.221 | at most 1.5 V |
| bias_stability (project row) | stability.least_phase_margin_deg | 69.1 | 88.6 | 79.1 | 67.2 | at least 45 deg |
| tuning_noise (project row) | tuning_noise.r_eq_100k_kohm | 8.532 | 8.694 | 8.727 | 8.55 | at most 10 kohm |
| gate_drop (project row) | tuning_noise.gate_drop_mv | 0.614 | 0.19 | 0.38 | 0.798 | at most 5 mV |
| supply_margin (project row) | drift.supply_margin_mhz | 3.25 | 4.1 |  | 3.92 | at least 3 MHz |
| startup (core.toml) | core_startup.t90_ns | 35.9 | 43.53 | 51.08 | 26.2 | at most 100 ns |

The same run printed the plan's other budgets. The tuning path's equivalent resistance at 1 MHz was 6.35
to 7.61 kohm and the gate bias moved 0.16 to 2.06 mV over 1.14 to 1.26 V. The gate bias runs while en is
low, so the gates were within 4 mV of their final value at enable (`tune_settle_us` 0 at every corner),
and every other bias line settled within 137 ns of enable. The gate-bias loop had a phase margin of 67.2 to
88.6 degrees. The loop gain at code 0 was 2.80 to 3.44. The drift bench trimmed to codes 23, 16 and 34 at
typical, slow_cold and fast_cold. The crossed corners, run outside CI, are in doc/crossings.rst.

At the worst phase-noise point of each corner the model bench printed the noise budget: Rp 920 to 961 ohm,
loaded Q 10.2 to 10.5, a settled amplitude of 1.04 to 1.17 V differential peak (0.59 to 0.72 mW in the
tank's loss), F 3.4 to 3.8, a 1/f corner of 5.2 to 5.9 MHz (the gain device), K0 24 to 39 MHz/V and an
equivalent resistance of 8.5 to 8.7 kohm at 100 kHz. The thermal and flicker term at 1 MHz was -113.1 to
-115.0 dBc/Hz and the FM term -129.4 to -135.5 dBc/Hz. The plan had budgeted F = 4, a 1/f corner of 300 kHz
and 0.8 V; the corner is far above it (design notes), and the larger amplitude carries the estimate.
The model's frequency came within 0.26% of the transistors at every point checked (codes 0, 31 and 63 at
both tuning ends and 10 to 16 judged points a corner), and within 0.25% at all 128 points of the tuning
bench at typical. The tuning penalty (0.46 to 0.56 dB) is almost all the varactor path's loss: its loaded Q
is about 4% below the fixed-capacitor tank's. The stretch penalty of 0.5 dB is not reached at typical
(0.504 dB) and fast_cold (0.559 dB); stretch rows gate nothing.

The trim bench ran 13 cocotb cases on Icarus from the model's tables at typical, slow_hot and fast_cold
(tests/cases/trim_tables, written by scripts/write_trim_tables.py from this run's model bench), and every
case passed. The three trims ended at codes 23, 15 and 34. The reset test left no output unknown, and the
stock flow routed trim_search (986 cells) with no violation, a worst setup slack of 0.218 ns and a worst
hold slack of 0.068 ns with a 5% derate. The planted faults were each caught: the tail-reference slip
(power), the gate resistors drawn 5 um wide (tuning penalty of 3.5 to 3.9 dB at every corner) and the
inverted compare in trim_search (trim bench).

## Running it

`signoff` is a tool this project needs: it runs the benches at the specification's corners and holds each
figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine, set up, draw and extract the core, and run the whole macro at typical (codes 0 and 63,
printing its figures):

    make setup run

and run the tests of the measurement, model, layout and plot code:

    make test

The layout steps need `PYTHON_EXE` to name a Python with the klayout module, `PDK_ROOT` the kit and Magic
on the path. The trim benches need Icarus (iverilog) and cocotb, which `make setup` installs from PyPI, and
the flow needs `FLOW_HOME` to name the stock OpenROAD flow, with Yosys and OpenROAD on the path.

CI (`.ci/run`) installs what it uses, checks the generated bank netlist against its generator, draws,
extracts and matches the core (`make layout extract lvs`), runs `make test`, then `signoff run` whole on
each configuration in `signoff/` (`core.toml`, the drawn core alone with its start-up row, and
`skirttrim.toml`, the macro with every row), prints `signoff/pending` and last the CPU time it used.
On this 8-core machine the run of commit 3bb7157 (empty HOME) took 1639 s of wall time (27 minutes) and
10514 s of user and 90 s of system time, 176.7 CPU-minutes in all (the runs of c2a7d12 and 209bd00 took
168.8 and 180.2), which fits the 200 CPU-minutes that a 2-core machine's 120 minutes allow. The longest single bench run (k0 at one corner) takes about 10
CPU-minutes; the model bench takes 2.4 to 3.2 minutes a corner, and runs again at every corner for the
gate-resistor fault, and the trim flow about 3.5.

The drawn core's lvs item stays open with a 'tool:' reason: signoff 1.6c cannot read the kit's isolbox in
the schematic, so the kit's own KLayout LVS deck stands in (`make lvs`, run by CI before sign-off). The deck
leaves each isolated well's isolation terminal on a net of its own, so the stand-in also traces every ring
contact through the metal stack to the vdd pin, and it compares each device's drawn fingers with the
schematic's, which the deck does not. tests/test_layout_lvs.py draws cases with the rings left open and with
wrong fingers, which must be reported. The planted layout fault (a bank unit wired to the neighbouring bit)
is caught by that same stand-in, because signoff's pex reports the faulty layout as an error, which counts
as no catch.

Other targets: `make signoff` (the macro's whole sign-off), `make corners BENCH=tuning` (one bench at every
corner), `make bank` (writes the bank netlist again), `make plot` (the layout picture from the built GDS)
and `make crossings` (the crossed corners, outside CI, recorded in doc/crossings.rst). The block
testbenches in `benches/blocks/` are plain ngspice decks for designing one block at a time.

The trim logic goes through the kit's stock OpenROAD flow on ihp-sg13g2 in the trimflow bench
(`signoff sim signoff/skirttrim.toml trimflow --corner typical`, about 4 CPU-minutes). Its configuration and
constraints are in `flow/trim_search/`, and it prints the worst setup and hold slack over the slow and fast
corners and the detailed router's violations.

The model bench (`signoff sim signoff/skirttrim.toml model --corner slow_hot`) prints the phase-noise
estimate, the tuning penalty and the model's frequency error, the plan's noise budget at the worst point,
and writes `model_table.txt` (frequency at every code and tuning end) and `pn_curve.csv` into its run
folder. At the points that decide the two noise rows it steps a small series voltage on each slow source's
gate (a gain device, a tail device and the tails' bias line) in settled transients of both tanks, and
prints each sensitivity, the measured Leeson corner and each source's share. Where a source reads
non-linear (its two signs or its doubled step more than 10% off), the row takes its bound and the bench
says so; both bounds are printed beside the rows (`pn_1mhz_device_fc_dbc`, `penalty_100k_fc0_db`). The trim bench's tables are written from those records of a named run:
`python3 scripts/write_trim_tables.py build/signoff/skirttrim/spec/model --run "..."`. The datasheet's table
of electrical characteristics, doc/results_table.rst, is written from the same run's values by
scripts/write_results.py.

The datasheet's plots in `doc/` come from the run folders of `signoff run` or `signoff sim`
(`make datasheet-plots`, or `make datasheet-plots RUNS="folder ..."`, where the first folder wins for each
corner). Because every `signoff sim` of a bench empties its folder, a run meant for a plot is copied out
first. `doc/datasheet_plots.txt` names the run behind each plot.

## Documents

- doc/design_review.rst: the cases raised against the plan and what covers each.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
- doc/crossings.rst: the crossed corners, each figure and whether it met its row.
- doc/datasheet.rst: ports, operating conditions, electrical characteristics, the trim procedure and curves.
- doc/trim_search.rst: the trim logic, its ports and clock-domain crossings, and its benches.
