Crossed corners
===============

The sign-off corners pair slow transistors with slow passives and fast with fast, at the supply and
temperature ends that the specification names. The specification's ranges also allow the crossings
below, so each block's own testbench, the whole chain at code 31, the tuning-noise bench and the drift
bench were run once at them, outside CI, with ``make crossings`` (``scripts/crossings.py``). The macro
benches ran through ``signoff sim`` on the drawn core (its own extraction) with the other blocks as
schematics, on the commit that adds this file. The drift bench sets its own temperatures, so it ran once
for each pairing of transistors and passives.

=====================  ===========  ======  ===========  ========
crossing               transistors  supply  temperature  passives
=====================  ===========  ======  ===========  ========
slow_cold              ss           1.14 V  -40 C        wcs
fast_hot_low_supply    ff           1.14 V  85 C         bcs
slow_bcs_cold          ss           1.14 V  -40 C        bcs
slow_bcs_hot           ss           1.14 V  85 C         bcs
fast_wcs_cold          ff           1.26 V  -40 C        wcs
fast_wcs_hot           ff           1.26 V  85 C         wcs
=====================  ===========  ======  ===========  ========

Rows of the macro
-----------------

Figures of the chain bench at code 31 and of the drift bench, against the rows that name them. Power is
held to 9 mW at typical alone, so its figures here are for information.

=====================  ======  ===========  ========  ============  ==========  =====  ==========  ======
crossing               t90 ns  tail margin  power mW  swing mVpp    loop gain   oxide  drift MHz   supply
                                mV                                                                 margin MHz
=====================  ======  ===========  ========  ============  ==========  =====  ==========  ======
slow_cold              32.61   315.6        7.365     579.3         2.163       1.187
fast_hot_low_supply    22.85   380.1        8.218     552.6         2.159       1.174  3.99        3.92
slow_bcs_cold          28.18   305.3        7.627     517.0         2.397       1.193  **-1.59**   **-1.71**
slow_bcs_hot           28.05   314.6        7.661     513.5         2.133       1.185
fast_wcs_cold          25.02   487.5        9.220     639.3         2.244       1.306  5.90        5.58
fast_wcs_hot           24.75   503.2        9.288     656.6         2.012       1.295
limit                  100     at least 50  9 (typ.)  at least 400  at least    1.5    at least 3  at least 3
                                                                    1.5
=====================  ======  ===========  ========  ============  ==========  =====  ==========  ======

The divided clock counted exactly 8 tone cycles a period at every crossing. The drift and supply margin
rows miss at slow_bcs_cold. There the search trims to code 35, and the step to code 36 is 17.4 MHz
(17.5 MHz with mismatch), so the worst residual a correct search can leave is 9.7 MHz. The tracking above
0.6 V at 85 C is only 8.2 MHz, so the margin is -1.6 MHz. The step from 35 to 36 moves a carry into bit 2,
and the drawn bank's own coupling makes such steps about twice the LSB (see the design notes on the bank).
That case is listed in ``signoff/pending``. The least CML tail margin in the chain was 25.1 mV at
slow_bcs_hot and 48.7 mV at fast_hot_low_supply, against the plan's 50 mV, which the plan sets at slow_cold
(64.8 mV there).

Tuning path
-----------

``tuning_noise`` at each crossing, against the project's rows.

=====================  ============  ============  ============  ====================
crossing               R at 100 kHz  gate drop mV  enable oxide  gate bias over supply
                       kohm                        V             mV
=====================  ============  ============  ============  ====================
slow_cold              8.694         0.190         1.468         2.06
fast_hot_low_supply    8.442         1.352         1.144         0.52
slow_bcs_cold          8.617         0.084         1.321         0.21
slow_bcs_hot           8.415         0.158         1.256         0.90
fast_wcs_cold          8.843         1.866         1.383         0.88
fast_wcs_hot           8.783         3.572         1.315         0.08
limit                  10            5             1.5           10
=====================  ============  ============  ============  ====================

Every figure holds. The gate bias runs while en is low, so ``tune_settle_us`` read 0 at every crossing.

Block testbenches
-----------------

The block testbenches in ``benches/blocks/`` drive each block from ideal bias sources and a 300 ohm
source, so they judge the block alone. At every crossing the divider divided by 8 within 0.008 cycles a
period, the least CML tail margin in the divider testbench was 66.4 mV (slow_bcs_hot) and in the buffer
testbench 91.5 mV (fast_hot_low_supply), the buffer gave 774 to 925 mVpp, and the followers swung 0.20 to
0.23 V with at least 201.6 mV of tail margin. The bias testbench still holds ivar at 0.9 V from a source,
as the first cut's replica current wanted, so its ivar figure no longer describes the repaired gate bias,
which the tuning-noise bench covers instead.

Later changes
-------------

The tables above come from the drawn core before the tails' bias filter and the CML resizing, and
``make crossings`` has not been run again since. The CML figures above were read while vcm was still
rising (25 uA into about 2.6 pF of coupling), and against a stand-in's saturation voltage. After the
resizing, one-off copies of the chain deck on the extracted core, run outside CI, read
a least CML tail margin of 74.9 mV at code 0 and 78.6 mV at code 63, vtune 1.0 V, at ss transistors with
bcs passives, 85 C and 1.14 V, and 90.1 mV at code 0 at ff, bcs, 85 C and 1.14 V. The divider testbench,
which now runs on the bias block itself, read 79.8 mV at the first of those crossings.
