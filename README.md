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
| pair | circuits/pair.spice | common-drain sg13_lv pair, C1 and C2 as cap_cmim, one tail under each source |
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

Every figure below comes from the schematic (no layout is drawn yet), from `signoff sim` runs of the bench
named, at the corner named. Rows not listed here, and rows that miss, are in `signoff/pending`.

| row | figure | typical | slow_cold | slow_hot | fast_cold | limit |
|---|---|---|---|---|---|---|
RESULTS_TABLE

## Running it

`signoff` is a tool this project needs: it runs the benches at the specification's corners and holds each
figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine, set up and run the whole macro at typical (codes 0 and 63, printing its figures):

    make setup run

and run the tests of the measurement code:

    make test

CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole on each configuration in
`signoff/`, and prints `signoff/pending`. CI_TIME

Other targets: `make signoff` (the whole sign-off), `make corners BENCH=tuning` (one bench at every corner)
and `make bank` (writes the bank netlist again). The block testbenches in `benches/blocks/` are plain
ngspice decks for designing one block at a time.

## Documents

- doc/design_review.rst: the cases raised against the plan and what covers each.
- doc/design_notes.rst: design failures met on the way, with cause and fix.
