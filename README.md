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

Every figure below comes from the `signoff run` of CI on a clean clone of commit 092ce53 (empty HOME), which
ended with SIGNOFF OPEN for skirttrim.toml (29 of 30 rows met; the tuning_penalty row is open and listed,
and 2 of 2 faults were caught, the gate-resistor fault being planted only at a release while its row is
open) and SIGNOFF OPEN for core.toml on its 'tool:' lvs item alone. The core (pair, tails, bank and
varactor) is simulated from its own extraction of the drawn layout (the kit's KLayout devices with Magic's
wiring capacitance); the bias, follower, buffer and divider are schematics with estimated wire loads. The
model rows are estimates from the model, built from block runs of those same netlists at each corner; every
phase-noise figure is an estimate built from .noise, tank Q, amplitude and Leeson's equation. The trim rows
come from the RTL in Icarus and from the routed netlist of the stock OpenROAD flow, which times the kit's
slow and fast corners itself, so they sit in the typical column.
Each cell is the worst over the codes a row names, at the corner named; a blank cell is a corner the row
does not judge. The table is printed by
`python3 scripts/write_results.py build/signoff/skirttrim/spec/values.csv --run ... --markdown`.

| row | figure | typical | slow_cold | slow_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
| startup | chain.t90_ns | 37.37 | 42.76 | 50.95 | 27.02 | at most 100 ns |
| tail_margin | chain.tail_margin_mv |  | 288.1 |  |  | at least 50 mV |
| power | chain.supply_mw | 8.643 |  |  |  | at most 9 mW |
| function_typical | chain.swing_mvpp | 539 |  |  |  | at least 400 mV |
| function | chain.divide_ratio | 8 | 8 | 8 | 8 | at least 7.99, at most 8.01 |
| coverage_low | tuning.f_low_mhz | 2185.49 | 2112.3 | 2109.24 | 2268.83 | at most 2300 MHz |
| coverage_high | tuning.f_high_mhz | 2695.82 | 2637.56 | 2630.56 | 2765.44 | at least 2600 MHz |
| overlap | tuning.overlap_mhz | 8.86 | 7.6 | 6.47 | 11.29 | at least 3 MHz |
| overlap_mismatch | carries.overlap_mhz | 8.69 |  |  |  | at least 3 MHz |
| k0 | k0.k0_max_mhz_per_v | 53.03 | 50.5 | 50.12 | 57.91 | at most 75 MHz/V |
| drift | drift.margin_mhz | 3.4 | 4.64 |  | 4.11 | at least 3 MHz |
| phase_noise | model.pn_1mhz_dbc | -115.06 | -115.2 | -114.01 | -118.1 | at least -150 dBc/Hz, at most -108 dBc/Hz |
| phase_noise_stretch (stretch) | model.pn_1mhz_dbc | -115.06 | -115.2 | -114.01 | -118.1 | at most -112 dBc/Hz |
| tuning_penalty | model.penalty_100k_db | 1.371 | 1.219 | 1.262 | 2.763 | at most 1 dB |
| tuning_penalty_stretch (stretch) | model.penalty_100k_db | 1.371 | 1.219 | 1.262 | 2.763 | at most 0.5 dB |
| model_agreement | model.freq_error_pct | 0.251 | 0.259 | 0.255 | 0.188 | at most 0.5 % |
| trim_bench | trimbench.failed | 0 |  |  |  | at most 0 |
| trim_bench_cases | trimbench.passed | 18 |  |  |  | at least 8 |
| trim_reset | trimreset.unknown_bits | 0 |  |  |  | at most 0 |
| trim_setup_slack | trimflow.setup_slack_ns | 0.2313 |  |  |  | at least 0 ns |
| trim_hold_slack | trimflow.hold_slack_ns | 0.0678 |  |  |  | at least 0 ns |
| trim_route | trimflow.route_violations | 0 |  |  |  | at most 0 |
| loop_gain (project row) | chain.loop_gain |  |  | 1.51 |  | at least 1.5 |
| oxide (project row) | chain.oxide_v | 1.231 | 1.167 | 1.162 | 1.299 | at most 1.5 V |
| varactor_oxide (project row) | tuning.varactor_oxide_v | 1.31 | 1.446 | 1.4 | 1.215 | at most 1.5 V |
| enable_oxide (project row) | tuning_noise.enable_oxide_v | 1.315 | 1.467 | 1.409 | 1.218 | at most 1.5 V |
| powerup_oxide (project row) | tuning_noise.powerup_oxide_v | 1.162 | 1.205 | 1.154 | 1.165 | at most 1.5 V |
| bias_stability (project row) | stability.least_phase_margin_deg | 69.1 | 88.6 | 79.1 | 67.2 | at least 45 deg |
| tuning_noise (project row) | tuning_noise.r_eq_100k_kohm | 8.532 | 8.694 | 8.727 | 8.55 | at most 10 kohm |
| gate_drop (project row) | tuning_noise.gate_drop_mv | 0.613 | 0.19 | 0.38 | 0.798 | at most 5 mV |
| supply_margin (project row) | drift.supply_margin_mhz | 3.24 | 4.09 |  | 3.92 | at least 3 MHz |
| cml_margin (project row) | chain.cml_margin_mv | 123 | 128.9 | 99.2 | 129.9 | at least 50 mV |
| startup (core.toml) | core_startup.t90_ns | 37.54 | 42.81 | 51.3 | 27.19 | at most 100 ns |

The phase-noise rows now rest on the measured flicker upconversion. At the point that decides each row the
model bench stepped each slow source's gate and read its sensitivity in both tanks. The tails' shared bias
line dominates it: at 1 MHz its term was -115.95 to -120.47 dBc/Hz at slow_cold, slow_hot and fast_cold
(98% of the upconverted term, a Leeson corner of 0.7 to 2.9 MHz), against a thermal term of -122.1 to
-124.7 dBc/Hz, because the line carries the reference's noise (26 nV/rtHz at 100 kHz) and moves the tone by
up to 220 MHz/V. The varactor also turns that amplitude noise into phase, so the varactor tank's line
sensitivity ran above the fixed tank's (by 31% at slow_hot and 40% at fast_cold), and the penalty read 1.22
to 2.76 dB against 1 dB. At
typical, slow_cold and slow_hot a source at the deciding point read non-linear (a signs or doubling
mismatch over 10%, at sensitivities near zero or with a strong bend), so those rows took their bounds: the
device's drain-noise corner for phase_noise where measured, no corner for tuning_penalty. fast_cold was
linear throughout. A filter on the line (1 Mohm, 70 pF) took the line's share away in signoff sim runs
(-120.88 dBc/Hz at slow_hot, a 46 kHz corner) but made every macro transient about 25% slower, and is left
out until the tuning benches cost less; both rows are listed in signoff/pending.

From a 10 us supply ramp with en tied high, the varactor gates settled within 4 mV after 186.8 to 291.9 us,
and the interlock held the tails off until 31.9 to 34.2 us, with the gates at 0.47 to 0.51 V. The macro
started there at vtune 1.0 V read at most 1.205 V across the varactor oxide (slow_cold). The gate-bias
loop runs while en is low, so `tune_settle_us` read 0 at every corner, and every other bias line settled
within 130 ns of enable. The trim bench ran 18 cocotb cases on Icarus (13 before, and five new ones for the
start, code 0, div_clk gap, residual limit and falling tune_ready faults), all passing, and the stock flow routed trim_search (1370 cells) with no
violation, 0.2313 ns of setup slack and 0.0678 ns of hold slack. The least CML tail margin was 99.2 mV
(slow_hot), measured against each tail's own saturation voltage. The planted faults were each caught: the
tail-reference slip (power), the inverted compare in trim_search (trim bench) and, in core.toml, the bank
unit on its neighbour's bit (the kit's LVS deck).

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
On this 8-core machine the run of commit 092ce53 (empty HOME) took about 34 minutes of wall time and
11892 s of user and 78 s of system time, 199.5 CPU-minutes in all. That is at the 200 CPU-minutes that a
2-core machine's 120 minutes allow, with no headroom left, and it is listed as open (ci_time). The runs of
one bench at every corner added up to k0 45.5, tuning 39.0, model 25.7, carries 22.9 (8 samples), chain
19.6, drift 17.8, tuning_noise 6.0 and trimflow 5.3 CPU-minutes. The model bench takes 5.8 to 7.0
CPU-minutes a corner, against the 6 aimed at; the gate-resistor fault that would rerun it at every corner
is planted only at a release while its row is open. An earlier run of commit 21acdd8, with a filter on the
tails' bias line, took 254 CPU-minutes, and the filter was taken out. A later clean-clone run, of commit
40de76c (documents and comments only since 092ce53), passed on another 8-core machine of the same kind in
73 minutes of wall time with 28138 s of user and 180 s of system time, 472 CPU-minutes, with the same
figures. There the tuning bench alone at typical (`signoff sim`, one ngspice at full load) took 25 minutes
of wall time, against 39.0 CPU-minutes for its four corners in the run of 092ce53, so the benches cost
about 2.4 to 2.5 times as much on that machine.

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
(`signoff sim signoff/skirttrim.toml trimflow --corner typical`, about 6 CPU-minutes). Its configuration and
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
