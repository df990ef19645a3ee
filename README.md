# skirttrim

skirttrim is a trimmed 2.44 GHz differential Colpitts VCO hard macro in IHP SG13G2 (sg13_lv devices) for
the synthesizer of a low-power ISM transceiver. A 6-bit cap_cmim bank, set once at production test, places
the band, and a small inversion-mode MOS varactor only tracks drift, so K0 stays small and the tuning path
adds little FM noise. The varactor's gates are biased from a quiet replica through a 0.2 Mohm, 210 pF
filter, which keeps the tuning path's noise near 9 kohm of equivalent resistance at 100 kHz. The core (pair,
tails, bank and varactor) is drawn by one klayout.db script and every bench simulates its extraction. The
coil is a lumped 6 nH model with a Q of 12 at 2.44 GHz and stays outside the drawn core.

```
                 vdd (coil centre tap)
                     |
 code[5:0] --> [bank] ==+== tank_p/tank_n ==+== [coil model, 6 nH]
 vtune ------> [varactor] ==================+
                  ^ ivar (filtered gate bias)
 iref --> [bias] -+-> vbn --> [pair + tails] --> [follower] --C--+--> [buffer] --> outp, outn
 en ----> [bias]                                                  +--C--> [divider /8] --> divclk
          \______ drawn core: pair, tails, bank, varactor ______/
```

## Blocks

| block | file | contents |
|---|---|---|
| pair | circuits/pair.spice | common-drain sg13_lv pair (308 um) in isolated wells tied to the sources, C1 1.11 pF and C2 0.55 pF as cap_cmim, one 55-finger tail under each source |
| bank | circuits/bank.spice | binary-weighted 2.85 um cap_cmim units with dummies, one switch per bit, switch nodes biased at vdd/2 when off (written by scripts/write_bank.py) |
| varactor | circuits/varactor.spice | AC-coupled inversion-mode varactor pair, 1.5 kohm rppd feed from vtune, gates biased from ivar through 9 kohm a side |
| core | circuits/core.spice | pair, bank and varactor, the drawn cell |
| bias | circuits/bias.spice | cascode reference from iref, one gate branch per block (the core and follower references held at their tails' drain voltage), the varactor gate bias (replica loop, kept running while en is low, and a 0.2 Mohm, 210 pF filter) on ivar, and vcm |
| follower | circuits/follower.spice | one NMOS source follower per side |
| buffer | circuits/buffer.spice | AC-coupled CML pair with rppd loads into 100 fF a side |
| divider | circuits/divider.spice | AC-coupled CML divide-by-8 and a CML-to-CMOS stage into 20 fF |
| skirttrim | circuits/skirttrim.spice | top level with estimated wire loads outside the core |
| coil | models/coil.spice | lumped coil model |
| core layout | scripts/draw_core.py | the core drawn with the kit's PCells (`make layout`), with the project's own LU.b and wide-metal spacing measures (scripts/layout_rules.py) |
| core extraction | scripts/extract_core.py, scripts/lvs_core.py | the kit's KLayout LVS deck on the core, and the core's netlist with Magic's wiring capacitance (`make extract lvs`) |

![drawn core](doc/core_layout.png)

## Results

Every figure below comes from the `signoff run` of CI on a clean clone of commit c6a050c. The core (pair,
tails, bank and varactor) is simulated from its own extraction of the drawn layout (the kit's KLayout
devices with Magic's wiring capacitance); the bias, follower, buffer and divider are schematics with
estimated wire loads. Each cell is the worst over the codes a row names, at the corner named; a blank cell
is a corner the row does not judge. The drift bench sets its own temperatures, so it has no slow_hot column.
The phase-noise model and the trim logic are not built, so their rows are in `signoff/pending`.

| row | figure | typical | slow_cold | slow_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
| startup | chain.t90_ns | 35.66 | 43.28 | 50.32 | 26.04 | at most 100 ns |
| tail_margin | chain.tail_margin_mv |  | 287.9 |  |  | at least 50 mV |
| power | chain.supply_mw | 8.514 |  |  |  | at most 9 mW |
| function_typical | chain.swing_mvpp | 542.1 |  |  |  | at least 400 mV |
| function | chain.divide_ratio | 8 | 8 | 8 | 8 | at least 7.99 and at most 8.01 |
| coverage_low | tuning.f_low_mhz | 2185.6 | 2112.4 | 2109.35 | 2268.96 | at most 2300 MHz |
| coverage_high | tuning.f_high_mhz | 2695.92 | 2637.64 | 2630.63 | 2765.59 | at least 2600 MHz |
| overlap | tuning.overlap_mhz | 8.87 | 7.61 | 6.48 | 11.29 | at least 3 MHz |
| overlap_mismatch | carries.overlap_mhz | 8.68 |  |  |  | at least 3 MHz |
| k0 | k0.k0_max_mhz_per_v | 53 | 50.45 | 50.06 | 58.07 | at most 75 MHz/V |
| drift | drift.margin_mhz | 3.41 | 4.64 |  | 4.12 | at least 3 MHz |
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
88.6 degrees, the reference 88.4 to 90.0 and the vbn and vbf loops over 109. The least CML tail margin over
a settled cycle was 63.5 mV at slow_cold (23.9 mV at slow_hot, where no margin is set). The loop gain at
code 0 was 2.80 to 3.44. The carries step with the least overlap was step 43 in all 8 samples. The drift
bench trimmed to codes 23, 16 and 34 at typical, slow_cold and fast_cold, whose larger neighbouring step
with mismatch was 13.3, 13.4 and 10.1 MHz, and tracked 10.2 to 18.3 MHz above and 13.2 to 20.0 MHz below
0.6 V. The crossed corners, run outside CI, are in doc/crossings.rst.

## Running it

`signoff` is a tool this project needs: it runs the benches at the specification's corners and holds each
figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine, set up, draw and extract the core, and run the whole macro at typical (codes 0 and 63,
printing its figures):

    make setup run

and run the tests of the measurement and layout code:

    make test

The layout steps need `PYTHON_EXE` to name a Python with the klayout module, `PDK_ROOT` the kit and Magic
on the path.

CI (`.ci/run`) installs what it uses, checks the generated bank netlist against its generator, draws,
extracts and matches the core (`make layout extract lvs`), runs `make test`, then `signoff run` whole on
each configuration in `signoff/` (`core.toml`, the drawn core alone with its start-up row, and
`skirttrim.toml`, the macro with every row), prints `signoff/pending` and last the CPU time it used.
On this 8-core machine that run (commit c6a050c, empty HOME) took 1375 s of wall time (23 minutes) and
8773 s of user and 43 s of system time, 147 CPU-minutes in all, which fits the 200 CPU-minutes that a
2-core machine's 120 minutes allow. The longest single bench run (k0 at one corner) takes about 10
CPU-minutes.

The drawn core's lvs item stays open with a 'tool:' reason: signoff 1.6c cannot read the kit's isolbox in
the schematic, so the kit's own KLayout LVS deck stands in (`make lvs`, run by CI before sign-off). The
planted layout fault (a bank unit wired to the neighbouring bit) is caught by that same stand-in, because
signoff's pex reports the faulty layout as an error, which counts as no catch.

Other targets: `make signoff` (the macro's whole sign-off), `make corners BENCH=tuning` (one bench at every
corner), `make bank` (writes the bank netlist again), `make plot` (the layout picture from the built GDS)
and `make crossings` (the crossed corners, outside CI, recorded in doc/crossings.rst). The block
testbenches in `benches/blocks/` are plain ngspice decks for designing one block at a time.

The trim logic goes through the kit's stock OpenROAD flow on ihp-sg13g2 in the trimflow bench
(`signoff sim signoff/skirttrim.toml trimflow --corner typical`, about 4 CPU-minutes). Its configuration and
constraints are in `flow/trim_search/`, and it prints the worst setup and hold slack over the slow and fast
corners and the detailed router's violations.

The datasheet's plots in `doc/` come from the run folders of `signoff run` or `signoff sim`
(`make datasheet-plots`, or `make datasheet-plots RUNS="folder ..."`, where the first folder wins for each
corner). Because every `signoff sim` of a bench empties its folder, a run meant for a plot is copied out
first. `doc/datasheet_plots.txt` names the run behind each plot.

## Documents

- doc/design_review.rst: the cases raised against the plan and what covers each.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
- doc/crossings.rst: the crossed corners, each figure and whether it met its row.
- doc/trim_search.rst: the trim logic, its ports and clock-domain crossings, and its benches.
