# skirttrim

skirttrim is a trimmed 2.44 GHz differential Colpitts VCO hard macro in IHP SG13G2 (sg13_lv devices) for
the synthesizer of a low-power ISM transceiver. A 6-bit cap_cmim bank, set once at production test, places
the band, and a small inversion-mode MOS varactor only tracks drift, so K0 stays small and the tuning path
adds little FM noise. The coil is a lumped 6 nH model with a Q of 12 at 2.44 GHz and stays outside the
drawn core.

```
                 vdd (coil centre tap)
                     |
 code[5:0] --> [bank] ==+== tank_p/tank_n ==+== [coil model, 6 nH]
 vtune ------> [varactor + replica bias] ===+
                        ||
 iref --> [bias] --> [pair + tails] --> [follower] --C--+--> [buffer] --> outp, outn
 en ----> [bias]                                        +--C--> [divider /8] --> divclk
```

## Blocks

| block | file | contents |
|---|---|---|
| pair | circuits/pair.spice | common-drain sg13_lv pair in isolated wells tied to the sources, C1 and C2 as cap_cmim, one tail under each source |
| bank | circuits/bank.spice | binary-weighted cap_cmim units, one switch per bit, switch nodes biased at vdd/2 when off (written by scripts/write_bank.py) |
| varactor | circuits/varactor.spice | AC-coupled inversion-mode varactor pair, rppd feed from vtune, replica gate bias from ivar |
| core | circuits/core.spice | pair, bank and varactor, the cell to be drawn |
| bias | circuits/bias.spice | low-voltage cascode reference from iref, one gate branch per block, ivar and vcm, all gated by en |
| follower | circuits/follower.spice | one NMOS source follower per side |
| buffer | circuits/buffer.spice | AC-coupled CML pair with rppd loads into 100 fF a side |
| divider | circuits/divider.spice | AC-coupled CML divide-by-8 and a CML-to-CMOS stage into 20 fF |
| skirttrim | circuits/skirttrim.spice | top level with estimated wire loads |
| coil | models/coil.spice | lumped coil model |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from the `signoff run` of CI on a clean
clone of commit 776335d, at the corner named; a blank cell is a corner the row does not judge. The drift bench sets its own temperatures, so it has
no slow_hot column. Rows not listed here (the phase-noise model and the trim logic are not built), and the
row that misses, are in `signoff/pending`.

The same run printed the design review's figures: the least CML tail margin over a settled cycle was 96.2 mV
at slow_cold (57.4 mV at slow_hot, the least at any corner); the loop gain was 1.43 to 2.94 at the other
corners and codes; the carries step with the least overlap was step 47 in 6 of the 8 samples and step 31 in
the other 2; the drift bench's tracking was 12.1 to 13.3 MHz above and 15.5 to 18.8 MHz below 0.6 V.

| row | figure | typical | slow_cold | slow_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
| startup | chain.t90_ns, worse of codes 0 and 63 | 44.3 | 48.2 | 76.6 | 30.7 | at most 100 ns |
| tail_margin | chain.tail_margin_mv, worse code | | 158.2 | | | at least 50 mV, slow_cold |
| power | chain.supply_mw, worse code | 8.39 | | | | at most 9 mW, typical |
| function_typical | chain.swing_mvpp, worse code | 755.5 | | | | at least 400 mV, typical |
| function | chain.divide_ratio, codes 0 and 63 | 8 | 8 | 8 | 8 | 7.99 to 8.01 |
| coverage_low | tuning.f_low_mhz | 2165.5 | 2080.9 | 2081.5 | 2260.4 | at most 2300 MHz |
| coverage_high | tuning.f_high_mhz | 2722.7 | 2636.0 | 2635.7 | 2818.6 | at least 2600 MHz |
| overlap | tuning.overlap_mhz | 15.8 | 14.4 | 13.6 | 18.3 | at least 3 MHz |
| overlap_mismatch | carries.overlap_mhz, least of 8 samples | 15.5 | | | | at least 3 MHz |
| k0 | k0.k0_max_mhz_per_v | 51.3 | 50.3 | 50.0 | 53.5 | at most 75 MHz/V |
| drift | drift.margin_mhz (worst trim residual) | 7.21 | 6.81 | | 6.36 | at least 3 MHz |
| loop_gain (project row) | chain.loop_gain, code 63 | | | 1.24 (missed) | | at least 1.5, slow_hot |

## Running it

`signoff` is a tool this project needs: it runs the benches at the specification's corners and holds each
figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine, set up and run the whole macro at typical (codes 0 and 63, printing its figures):

    make setup run

and run the tests of the measurement code:

    make test

CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole on each configuration in
`signoff/`, and prints `signoff/pending`. On this 8-core machine a clean clone's `.ci/run` at commit 776335d
took 1850 s (31 minutes), just over the 30 minutes aimed at: 1690 s for the benches and 157 s for the planted
fault.

Other targets: `make signoff` (the whole sign-off), `make corners BENCH=tuning` (one bench at every corner)
and `make bank` (writes the bank netlist again). The block testbenches in `benches/blocks/` are plain
ngspice decks for designing one block at a time.

## Documents

- doc/design_review.rst: the cases raised against the plan and what covers each.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
