Design notes
============

Failures met while building the first cut, each with its cause and the fix. Unless a note says otherwise,
the figures come from schematic runs at the corner named.

Coil wound the wrong way
------------------------
The first pair sat still after a kick. The coil's second half was written from tank to centre tap, so a
differential current ran through the coupled halves in opposite senses and the coil gave 1.5 nH instead of
6 nH. The second half is now written from centre tap to tank, and the pair oscillates at once.

Band placed too high
--------------------
With C1 and C2 at 1.2 pF, code 0 ran at 2.97 GHz and code 63 at 2.31 GHz at typical, with 1.5 V peak
differential at code 0. The bank's range was right but the fixed capacitance too small. C1 and C2 were
raised to 1.55 pF each, which moved the band to 2.72 to 2.76 GHz at code 0 and 2.18 to 2.21 GHz at code 63
and gave the pair more start-up margin too.

Bank bias resistors loading the tank
------------------------------------
A 20 kohm bias resistor on each switch node loads the tank through the unit capacitors by close to 1/R
when the switch is off, about 0.3 mS a side over six bits against 1.8 mS for the coil. The resistors were
made 52 kohm (100 um of rppd), which costs about 6%.

Weak low bits and wide carry steps
----------------------------------
With 100 um of rppd on each switch node, every bit carried about 5 fF of resistor capacitance whatever its
size. That fixed load takes a larger share of a small bit's swing, so the low bits came out weak: at
slow_cold an AC run of the bank alone gave bit weights of 1, 2.28, 5.07, 10.6, 21.7 and 44.0 LSB. The step
from code 15 to 16 was 19.5 MHz against about 8 MHz elsewhere, and the drift bench, which takes the worst
residual a correct search can leave (half the larger neighbouring step plus one count), read 1.43 MHz of
margin at slow_cold, code 16, against 3 MHz. The bias resistors are now rhigh, w=0.5u l=19u (62 kohm at
typical), with about a tenth of the parasitic. The same AC run gives weights of 1, 2.07, 4.37, 8.88, 17.9
and 35.9 LSB.

Slow start at slow_hot, code 63
-------------------------------
At slow_hot and code 63 the first pair (160 um at 1.2 mA) had a small-signal loop gain of 1.09 and its
tone was still growing 200 ns after enable. The loaded Q there is 8.7 against 10.2 for the coil alone,
most of the difference being the bank switches, and the negative conductance saturates once gm nears
omega(C1+C2). The pair was widened to 224 um at 1.3 mA a side and the switches to 2.5 um a unit, which
raised the loop gain to 1.24 and brought t90 to 77 ns. Wider devices and wider switches both pull code 0
down at the slow corner, so this is a compromise with the coverage rows. The plan's loop gain of 1.5 was
still not reached.

Working the review's expression on paper pointed at the bodies: with the bodies on vss, body
transconductance loads each source and caps the negative conductance near 1.3 at the 0.77 pF of C1 and C2
in series, and growing C1 and C2 enough for 1.5 would have moved the top of the band down by about
110 MHz, where slow_hot had 36 MHz above the 2600 MHz row (2635.7 MHz in the CI run of commit 776335d).
The kit has an isolated p-well (isolbox), so each gain device now sits in its own well tied to its
source. The well's junction puts about 0.155 pF from each source to vdd, which C2 gives back (0.69 pF
instead of 0.77 pF), so the band barely moves: slow_hot read 2621.8 MHz at code 0 and 2093.6 MHz at code
63 in the chain bench, against 2619.9 and 2092.2 MHz before. The loop gain at slow_hot, code 63 rose to
1.46 and t90 fell to 44 ns. Without the body load, gm (about 20 mS) is near half of omega(C1+C2), so more
current still helps: the tails went from 52 to 56 fingers (1.3 to 1.4 mA a side), which gave 1.51 at
slow_hot, code 63 and 8.76 mW at typical, code 0 (chain, schematic, ``signoff sim`` runs). The larger
swing was checked against the oxide limit in the same change (see below). The drift margin at slow_cold
fell with this change, from 6.81 MHz (CI run of commit 776335d) to 3.94 MHz (CI run of commit 24e0e73),
against the 3 MHz row: the tracking above 0.6 V at 85 C fell from 12.4 to 9.4 MHz. Its cause has not been
traced yet.

Oxide at the larger swing
-------------------------
The plan holds every thin-oxide device to 1.5 V across its gate, under the kit's 1.65 V, and an early
estimate had put about 1.65 V across the varactor at fast_cold, code 0 and vtune 0.2 V, with no bench to
measure it. The chain bench now prints the largest gate-oxide voltage of the pair, the followers, the
varactor and the bank's bit 0 and bit 5 switches over a settled cycle at vtune 0.6 V, and the tuning bench
the varactor's at both ends of the tuning range over every code; both are rows of the project's own
configuration. With the 1.4 mA tails, fast_cold gave 1.349 V (bit 5's switch, code 0) in the chain bench
and 1.321 V for the varactor at code 0, vtune 0.2 V in the tuning bench (schematic, ``signoff sim``
runs). The estimate had taken the whole tank swing onto the varactor; its coupling capacitor takes part.

Gear integration reads low
--------------------------
Gear integration at ngspice's own step read the tone 17 MHz (0.7%) below a run at 2 ps. The tuning,
carries, k0 and drift runs use trapezoidal integration with a 7 ps step, which came within 2 MHz of the
2 ps run at code 31 and took 15 s a code. The chain bench keeps gear, because its figures are amplitudes,
times and currents rather than frequencies.

Tails above their nominal current
---------------------------------
The reference branch holds its unit finger at about 0.3 V, but the core tails sit near 0.6 to 0.7 V and
the follower tails near 0.6 V, and the 0.5 um fingers carry 12 to 18% more there. In a block run of the
first pair (48-finger tails) with the bias block at typical, each tail carried 1.49 mA against 1.2 mA
planned. The power row still holds at typical; a branch biased at the tails' own drain voltage is left for
the next pass.

Follower swing
--------------
The followers run at 0.4 mA into about 200 fF of coupling and wiring, so they are slew-limited near 0.2 V
peak a side instead of the planned 0.4 V. The buffer and divider still meet their rows at typical on that
swing.

Drawn core
----------
The core is drawn by one klayout.db script (``make layout``). Each side of the bank is a 7 by 9 array of
unit capacitors in a ring of 36 dummies with both plates on vss. The centre unit is bit 0, and every other
bit takes point-symmetric pairs of sites, handed out by distance from the centre, so each bit's centroid
sits on the array's centre. Each unit drops from its bottom plate across the channel below its row on an
identical Metal5 stub, with a Via4 onto its bit's Metal4 line. The gain devices sit in isolated wells
(15.1 by 21.7 um as drawn), with the body rail inside tied to the sources and the well ring contacted on
vdd along all four sides. Magic can't extract the isolbox as a device, so ``make extract`` writes the
core's own extraction: the devices and nets that the kit's KLayout deck finds in the layout, the wells put
back on vdd, and every capacitor that Magic extracts from the same GDS, with each of Magic's nodes found
in the deck's nets by the point that its name gives. A node inside a resistor PCell is the resistor's
body, which is on no net, so its capacitors go to vss.

Spacing between the transistor bars
-----------------------------------
The first cut joined sources and drains on two Metal2 bars 0.22 um apart over the whole device. The
bars are wider than 0.39 um and run far above 1 um side by side, so the kit's 0.24 um rule applies. The
kit's DRC run passed the layout, but the project's own measure in the layout script reported 0.22 um. The
bars are now 0.3 um apart, which the measure reads as 0.245 um at the closest pair of wide Metal2 shapes.

Bank lines and the band top
---------------------------
With every bit's Metal4 line running the width of the array in every channel, bit 0's switch node carried
27.3 fF of wiring to the substrate (tank_p side, by the kit's area and edge figures) for its single
11.8 fF unit. The lines now start at each bit's outermost unit in its row, which brought bit 0 to 6.9 fF;
bit 5 still carries 55.8 fF, about two thirds of it in the 32 bottom plates, their stubs and its lines. A
switch node's capacitance to ground appears on the tank through the unit capacitors at roughly
(Cu/(Cu+Cp))^2 of its value. In Magic's extraction each tank node carries 71 to 72 fF: 26 fF to vss,
26 fF to the switch nodes (the top plate strips over the bottom plates' margins, in proportion to each
bit's units), 10 fF to the pair's source and 8 fF to vdd. In the chain bench at slow_hot the extracted
core oscillated at 2472.4 MHz at code 0 and 2044.2 MHz at code 63, against 2621.8 and 2093.6 MHz on the
schematic, and the loop gain at code 63 fell from 1.51 to 1.457. The band top had about 31 fF a side of
margin, and the bottom plates alone use most of it, so the fixed capacitance of the tank has to give way
for the drawn bank (see the band on the drawn core, below).

Tuning-path noise from the replica
----------------------------------
The first cut's replica drove the varactor gates through its two 52 kohm resistors with no filter, so its
whole noise reached the gates: 1.48 Mohm of equivalent resistance at 100 kHz. The replica's output is
VGS + I R, and any noise on the current I comes out multiplied by R. With a mirror in weak inversion that
gain is close to 0.6 V / (n kT/q), about 17, for the noise at the mirror's gate. The replica now takes its
25 uA from a sink copied from an 8 um long reference (strong inversion, so less current noise for the same
current), holds its output with a small loop, and reaches the gates through 0.37 Mohm of rppd into 109 pF
of cap_cmim in the bias block. The gate resistors are 9 kohm a side and the feed 1.5 kohm. The
tuning-noise bench read 8.54 to 9.04 kohm at 100 kHz over the four corners (schematic, ``signoff sim``
runs), of which 1.07 to 2.72 kohm is the filtered bias.

A resistor in the sink's gate filter
------------------------------------
A first try filtered the sink's gate from refgate through 1 Mohm of rhigh and 5.4 pF. Its pole at 30 kHz
left most of the resistor's own thermal noise at 100 kHz, and the gain of 17 above then made the replica
noisier than before (224 nV/rtHz at 100 kHz, a design deck of the bias block at typical). Any resistor at
that gate would need to sit behind tens of picofarads with a pole near 1 kHz, which settles too slowly,
so the filter was removed and the sink moved to strong inversion instead.

Replica starved at 1.14 V
-------------------------
The gates must sit about 1.07 V above ground at slow_cold to put the C-V midpoint at 0.6 V, which leaves
about 70 mV for whatever feeds the replica from a 1.14 V supply. A shunt regulator fed from a PMOS mirror
lost its shunt current there and stopped regulating, and at typical it moved v(ivar) by 15 to 31 mV over
1.14 to 1.26 V. The replica node is now fed by a pass device inside a two-stage loop (the threshold device,
a PMOS mirror and the pass device, with a Miller capacitor), which may run in triode. In the design deck
v(ivar) moved by 1.6 mV over 1.14 to 1.26 V at typical.

Sink out of saturation under the threshold device
-------------------------------------------------
With a weak-inversion threshold device the sense node sat at 0.27 to 0.33 V, below what a cascoded sink
needs, and the sink's current ran from 19 to 24 uA over the corners. A resistor under the threshold
device lifts the sense node to about 0.65 V, near the reference's own drain, and the sink now copies
24.6 to 25.1 uA at every corner (design deck of the bias block).

Loop gain lost to the gate resistors
------------------------------------
Cutting the gate resistors from 52 to 9 kohm for the noise budget loads the tank through the coupling
capacitors, and the loop gain at slow_hot, code 63 fell from 1.51 to 1.458 (chain, schematic,
``signoff sim`` at slow_hot). The core tails now get more current from the vbn branch (64 uA in its two
reference fingers, about 1.8 mA a side), which gave 1.512.

Mirror reference below the tails' drain voltage
-----------------------------------------------
The low-voltage cascode cannot hold its reference finger's drain above the finger's own gate voltage, so
it sat near 0.28 V while the core tails' drains average 0.8 V oscillating (0.7 V at the operating point)
and the follower tails' 0.5 V. The vbn and vbf branches now put a small diode-connected finger on the gate
line and feed it from the reference drain through a resistor, which holds the drain that far above the
gate. At the operating point at typical the core tails carried 1.93 mA on a 65.9 uA reference (within 5%
of the finger ratio, against 23% before), and the follower tails 0.421 mA on 26.6 uA (within 1%). The
buffer and divider tails sit at 0.24 to 0.30 V, near the cascode reference's own drain, so those
branches keep it.

Power after the loop-gain repair
--------------------------------
The larger core current put the power at 9.015 mW at typical, code 0, against 8.55 mW with the 5% margin.
The buffer now runs at 0.7 mA, the followers at 0.37 mA a side, and the PMOS master, the CML common-mode
replica and the replica's threshold device at half their current. The smaller follower swing lowers the
least CML tail margin at slow_hot to 25 mV (chain at slow_hot), against 52 mV before.

Filter resistor spread
----------------------
The filter resistor was first 0.37 Mohm of rhigh, which read 0.325 Mohm at fast_cold, 0.54 Mohm at
slow_cold and 0.244 Mohm at ff, bcs, 85 C and 1.26 V. At that last crossing the tuning-noise bench read
10.66 kohm at 100 kHz (the bench run by hand on a header for that crossing), and slow_cold took 367 us to
settle. Made of rppd, the resistor spreads only by the resistor corner: the crossing read 8.91 kohm with a
3.04 mV gate drop, and slow_cold settled in 270 us.

Tuning points read before the gates settled
-------------------------------------------
The first tuning benches kicked the tank, held vtune for 40 ns, then stepped it and read each later
plateau 8 to 14 ns after the step, with a settle test on the amplitude alone. At typical, code 31, the
frequency after a step from 0.2 to 1.0 V was still 1.2 MHz low at the end of that plateau and took
about 150 ns to come within 0.05 MHz, so slopes and tracking taken across a step read low. The
relaxation runs at about 38 ns, not the 18 ns of Rg(Cc + Cvar), because the gates' charge also moves
the replica's ivar node and its 0.6 pF, which then recovers more slowly. The kick itself shifts the
gates in the same way: at 0.6 V, where the C-V is steepest, the frequency fell by 0.5 MHz (code 26)
to about 0.8 MHz (code 0) over the first 150 ns, while at 0.2 and 1.0 V it moved by less than 0.1 MHz
after about 50 ns (long ``tran`` runs at typical, schematic).

The settle test now also holds the frequency: the two halves of the window may differ by at most the
amount that a relaxation at the gate time constant, still 0.1 MHz from its end, would give (16.7 kHz
over a 15 ns window at 45 ns). The window is a third of the time constant, at least 6 ns, so that
this stays well above the scatter between the halves of a steady tone's window, up to 4 kHz for one
point at an 11 ns window and 7 kHz for a difference of two points. A difference between two points of
one code, such as a K0 pair or a bit step, is held to the same amount and settles sooner, because
the kick shifts both points alike. Every plateau length follows from the one constant ``GATE_TAU``
in ``skirttrim/spicerun.py``, which was 45 ns for the first cut's varactor. While it is that slow, each point runs from
its own operating point with vtune already at its plateau, since a step costs three time constants
and a new start one; a point that has not settled after about one time constant is run again for
four, and one that has still not settled fails the run. Once the gate bias settles in a few
nanoseconds, the same constant shortens every plateau and makes the points of a code share one run
again.

With the repaired gate bias (9 kohm gate resistors straight from the filtered ivar), long runs at
typical with 150 ns plateaus read the frequency within 15 kHz of its final value 10 to 20 ns after a
0.8 V step at codes 0 and 31, within 63 kHz after the step back at code 0, and within 10 kHz of its
final value from 20 ns after the kick, so ``GATE_TAU`` is now 5 ns and the points of a code share one
run again (schematic, outside CI).

Envelope ripple at fast_cold
----------------------------
With the 5 ns constant and a 6 ns window the k0 bench failed at fast_cold: the difference at code 3
between 0.525 and 0.575 V moved by 99 kHz between the window's halves, against a 60 kHz hold, and
failed again on the longer plateau. Read in 3 ns slices, that code's tone carries an envelope ripple
of about 0.5% with a period near 18 ns (3.1 Vpp differential), and the frequency follows it by up to
0.15 MHz, while code 4 beside it holds within 30 kHz. It is no relaxation, so a longer plateau does not
help. The window is now at least 12 ns, which averages the ripple, and the hold grows with it to
120 kHz. The unit tests read the review's relaxing tones over the benches' own window, which still
fails them. The k0 bench then read 59.13 MHz/V at fast_cold with no point run again (schematic,
``signoff sim``).

Trapezoidal step and its phase error
------------------------------------
The trapezoidal rule turns a phase advance of wh a step into 2 atan(wh/2), so it reads a tone about
(wh)^2/12 low, 2.3 MHz at 2.4 GHz and 7 ps and 9 MHz at 14 ps. The tuning runs now use a fixed 14 ps
step and take that error out of each frequency (``skirttrim.measure.trapezoidal_tone``). At typical,
code 31, the corrected frequency at 14 ps sat 0.19 MHz below a 3.5 ps run at both 0.2 and 1.0 V, so
the tuning range agreed within 0.01 MHz; at code 0 it sat 0.36 MHz below a 7 ps run. With ngspice's
default truncation tolerance a quarter of the steps at code 0 were cut short and the frequency
jittered by tens of kHz between the halves of a window, which the hold cannot tell from a drift, so
the runs set trtol=20, which kept every step at 14 ps there. Zero crossings are the roots of a cubic
through four samples, since straight lines between two samples misplaced them by several
femtoseconds from cycle to cycle at this step.

Drift margin at slow_cold after the isolated wells
--------------------------------------------------
The drift margin at slow_cold fell from 6.81 MHz (CI run of commit 776335d) to 3.94 MHz (CI run of
commit 24e0e73) when the pair moved into isolated wells with 1.4 mA tails. Three short runs at code 24
with the slow_cold models and 1.14 V, each point from its own start and held to the frequency settle
test, separate the causes (schematic, outside CI):

.. list-table::
   :header-rows: 1

   * - pair
     - tank swing at 27 C
     - change at 0.6 V from 27 to 85 C
     - range above 0.6 V at 85 C
     - tracking above 0.6 V at 85 C
   * - commit 776335d, bodies on vss, 1.3 mA
     - 2.04 Vpp
     - -1.15 MHz
     - 13.82 MHz
     - 12.68 MHz
   * - isolated wells, 1.4 mA
     - 2.37 Vpp
     - -3.17 MHz
     - 13.21 MHz
     - 10.04 MHz
   * - isolated wells as a fixed 0.155 pF each
     - 2.38 Vpp
     - -1.85 MHz
     - 13.25 MHz
     - 11.40 MHz

Of the 2.6 MHz lost above 0.6 V, 1.3 MHz comes from the wells themselves: each well is a reverse-biased
junction of about 0.155 pF from the source to vdd, and its capacitance rises with temperature, so the
tone falls further at 85 C. The rest comes with the pair's other changes (bodies on their sources,
the smaller C2, 1.4 mA tails), whose larger swing averages the varactor's C-V over a wider span: the
range above 0.6 V narrows by 0.6 MHz and the drift at 0.6 V grows by 0.7 MHz. A fix has to take back
about 1.3 MHz of temperature drift at the wells or widen the tuning range within the FM budget.

The first cut also read the top of the range 14 ns after a step and the centre 40 ns after the kick,
which put its tracking above 0.6 V about 1.5 MHz low. With settled readings and mismatch on the steps,
the drift bench gives 6.69, 5.04 and 8.21 MHz at typical, slow_cold and fast_cold, and 6.36, 5.19
and 7.91 MHz with the supply stepped from 1.20 V to 1.14 or 1.26 V after trim (``signoff sim`` of
the drift bench, schematic).

Varactor oxide at enable
------------------------
The gate bias used to start with en, and its filter (0.37 Mohm into 109 pF) took 40 to 48 us to charge
the gates from 0 V, while the tank reaches full swing within 50 ns. With vtune at 1.0 V the gates sat
about 1 V below the channel, and the swing took the gate-to-channel voltage to -1.72 V at typical and
-1.75 V at fast_cold (the chain deck with vtune at 1.0 V, code 0, 200 to 250 ns after enable), past the
1.5 V budget for about the first 15 us of every enable. The gate-bias loop now runs whether en is
asserted or not (its enable switch and pull-up are gone), so the gates sit at their bias when the tank
starts, and the loop draws 48.5 uA from vdd while the macro is disabled (operating point at typical,
bias block and varactor alone), where the bias drew nothing from vdd before. Holding the tails off until
the gates were up would have delayed start-up by tens of microseconds, and a switch that parked the
gates at vtune would have left the frequency drifting with the filter's time constant after every
enable. The tuning-noise bench now runs the macro from enable at code 0 for 300 ns at vtune 0.2 and
1.0 V and prints the largest gate-to-channel voltage (``enable_oxide_v``). At 1.0 V the least reading at
typical is -0.84 V; the worst is at 0.2 V, where it is the settled swing plus a small start-up overshoot:
1.355 V at typical, 1.499 V at slow_cold (1.479 V once settled), 1.446 V at slow_hot and 1.264 V at
fast_cold (``signoff sim`` of the tuning-noise bench, schematic). slow_cold thus meets the budget with
almost nothing to spare, because the replica puts the gates at 1.115 V there. The tuning bench at
slow_cold reads the same settled 1.479 V (code 0, 0.2 V), with the band at 2086.6 to 2638.6 MHz and
15.24 MHz of overlap (``signoff sim``, schematic).

Note that the gates still start from 0 V when the supply comes up with en already asserted. The filter's
time constant is now about 42 us, so en must follow the supply by about 15 us at vtune 1.0 V.

Gate drop at fast transistors and slow resistors
------------------------------------------------
At ff, res wcs and 85 C the replica puts ivar near 1.0 V, the varactors' gate tunnelling grows steeply
with it, and 18 nA through the 0.41 Mohm filter dropped 7.42 mV (1.26 V, cap bcs) and 6.75 mV (1.14 V,
cap wcs) against the 5 mV budget. The replica's 0.6 V part is the reference current times rppd, so ivar
also follows the resistor corner. Without an on-chip voltage that holds over process, temperature and
supply, a current made as a voltage over rppd only trades the resistor corner for that voltage's own
spread (a VGS moves with the MOS corner and by about -1.5 mV/K, a share of vdd by 5%), so the filter was
changed instead: 0.2 Mohm of rppd into 27 units of 7.8 pF (210 pF, 0.14 mm2 of MIM). Those crossings
now read 4.37 and 3.99 mV with 19.4 and 17.7 nA, and the tuning noise at 100 kHz reads 9.36 and 8.77
kohm (the tuning-noise bench on headers for those crossings, outside signoff). A first try with 187 pF
read 10.02 kohm at ff, res wcs, cap bcs, -40 C and 1.26 V, so the capacitor grew to 210 pF, which gives
9.51 kohm there and 9.53 kohm at tt, res wcs, cap bcs, -40 C. At the four corners the bench reads 8.53
to 8.73 kohm and gate drops of 0.23 to 0.99 mV. The midpoint's resistor-corner spread is still open.

Gate-bias loop starved at slow_cold
-----------------------------------
At slow_cold ivar sits near 1.1 V on a 1.14 V supply, and the pass device (10 um at 0.5 um) was deep in
triode with 41 mV across it, so the loop's DC gain was only 2.66 (492 at typical) and v(ivar) bent at the
supply's lower edge. The pass device is now 80 um at 0.25 um, and the loop's DC gain at slow_cold is 11.
A shorter 40 um at 0.13 um gave 13.5 but raised the filtered bias noise at slow_cold from 1.18 kohm
(20 um at 0.5 um) to 1.55 kohm at 100 kHz, because its flicker passes where the loop's gain is low; with
80 um at 0.25 um it reads 1.20 kohm. The gate bias now moves by 2.06 mV over 1.14 to 1.26 V at slow_cold.

Gate-bias loop's phase margin
-----------------------------
The gate-bias loop had 48.0 degrees of phase margin at typical (8.95 MHz), 43.0 at fast_cold and 39.9 at
ff, 85 C, 1.26 V, and a 1 uA load step rang at about 12 MHz with 32% undershoot. The Miller capacitor is
now 25.5 um square (0.98 pF). The stability bench breaks every loop of the bias block at one gate in the
enabled macro and takes its loop gain by double injection; the gate-bias loop now has 69.1 degrees at
4.72 MHz at typical, 88.6 at slow_cold, 79.1 at slow_hot and 67.2 at fast_cold, the least of any loop
at the four corners (``signoff sim`` of the stability bench, schematic). The reference loop reads 88.4
to 90.0 degrees, vbn 109.0 to 112.3, vbf 120.9 to 123.6, and vbb and vbd 91.2 to 92.4. At ff, 85 C and
1.26 V the gate-bias loop has 65.5 degrees (the bench on a header for that crossing). A 1 uA step drawn
from the replica node dips it by 1.76 mV at typical and 1.46 mV at fast_cold, and it comes back above
its final value by under 1% of that dip (bias block and varactor alone, design deck). Its start-up
deck loads each bias line with copies of its tails and found every line within 1% of its final value
112 to 137 ns after enable, and already there when a 10 us supply ramp ends with en tied high.

Shifting loops' gain
--------------------
The vbn branch's comment claimed a loop gain of about 4, set by the finger ratio. The stability bench
reads 2.13 to 2.34 on vbn and 1.63 to 1.76 on vbf, because the half finger and Rn share the reference
finger's current. The core tails match their finger ratio at typical only: they ran 9.4% low at slow_cold
and 5.3% high at fast_cold (operating points of the whole macro in a design deck).

Band and loop gain on the drawn core
------------------------------------
With the repaired varactor drawn and the 1.8 mA tails, the extracted core read 2491.4 MHz at code 0 and
2056.3 MHz at code 63 in the chain bench at slow_hot, with a loop gain of 1.464 at code 63, and 2646.5 and
2227.2 MHz at fast_cold. Magic put 71.0 fF on tank_p: 25.9 fF to vss, 26.0 fF to the switch nodes, 10.1 fF
to the pair's source and 7.7 fF to vdd. Each pair source carries another 102 to 107 fF, and the switch nodes
2.1 to 25.5 fF to vss (bit 0 to bit 5).

Most of the tank's share to vss is fringe from the TopMetal2 edges (Magic counts 31 aF/um to the substrate,
so the spine and the row strips come to about 20 fF), and most of its share to the switch nodes is the edge
of each unit's own TopMetal1 over its bottom plate's 0.6 um margin, about 0.35 fF a unit, which switches with
the unit. Neither gives much back in the drawing. The source wiring acts as part of C2 and the tank-to-source
part as part of C1, so C1 and C2 are where the fixed capacitance can give way.

Five changes were run in turn, each with ``signoff sim signoff/skirttrim.toml chain`` at slow_hot and
fast_cold on the extracted core (f at vtune 0.6 V, loop gain at code 63):

=====================================================================  ================  =================  =========
change (cumulative)                                                    slow_hot, 0 / 63  fast_cold, 0 / 63  loop gain
=====================================================================  ================  =================  =========
start: repaired varactor drawn, 1.8 mA tails                           2491.4 / 2056.3   2646.5 / 2227.2    1.464
1: top plates on TopMetal2 rows, C1 1.32 pF, C2 0.58 pF                2613.3 / 2128.8   2766.7 / 2302.3    1.481
2: bank unit from 2.8 to 2.85 um                                       2611.9 / 2113.9   2765.0 / 2287.0    1.449
3: gain devices 252 um (9 um fingers), C1 1.28 pF                      2604.4 / 2111.7   2751.5 / 2281.4    1.480
4: gain devices 280 um (10 um fingers), C1 1.2 pF, C2 0.55 pF          2617.7 / 2120.8   2758.2 / 2287.5    1.505
5: bank line order, gain devices 308 um, tails 55 fingers, C1 1.11 pF  2630.5 / 2128.3   2763.9 / 2292.4    1.514
=====================================================================  ================  =================  =========

Frequencies are in MHz.

The TopMetal2 rows took 4.1 fF a side off the tank's coupling to the switch nodes and added 0.7 fF to vss. Cutting
C1 and C2 by 15% raised the whole band by about 120 MHz and the loop gain rose with it, because the loop gain
at code 63 climbs with frequency faster than the smaller C1 and C2 take it away. That put fast_cold code 63
at the 2300 MHz row, so the bank's unit grew by 3.6% in area, which cost 2.2% of loop gain for 0.7% of
frequency at code 63. The loop gain then came from gm: at 1.8 mA the gain devices' gm is still below
omega(C1+C2), so longer fingers at the same current raise it, and their larger gate-source capacitance is
taken out of C1 (about 1.8 fF per um of width, from the code 0 shift of the third change). Each 28 um of
width gave about 2% of loop gain. The isolated wells grew with the fingers, so the source node carries
106.5 and 110.2 fF of wiring now.

After the fourth change the tank nodes carried 68.0 and 68.1 fF (25.9 to vss, 21.8 to the switch nodes, 10.9
to the source, 8.2 to vdd) and the switch nodes 2.1 to 25.3 fF to vss. The chain bench at typical read
8.576 mW at code 0, over the 8.55 mW that the plan's 5% margin leaves; the supply at slow_hot had risen by
about 0.017 mW with each 28 um of gain-device width. The tuning bench
(``signoff sim signoff/skirttrim.toml tuning``) read 2100.6 to 2615.1 MHz at slow_hot and 2262.7 to
2756.5 MHz at fast_cold, so the tuning range adds nothing above the chain's 0.6 V figure at code 0 and takes
about 25 MHz off it at code 63, fast_cold. Its overlap row failed: -10 MHz at slow_hot and -6.68 MHz at
fast_cold, both between codes 15 and 16.

Overlap lost to the bank's own coupling
---------------------------------------
At fast_cold the overlap into code 4 was 10.4 MHz, into code 8 3.7 MHz and into code 16 -6.7 MHz, against
17.4 MHz for the worst step on the schematic. Each bit's Metal4 line ran beside the next bit's line in every
channel, and its bus and jog beside the next bit's, so neighbouring switch nodes coupled strongly: 73.6 fF
between bits 4 and 5 on tank_p, 42.2 fF between bits 3 and 4 and 27.7 fF between bits 2 and 3. A switch
node that stays off takes on its coupling to a neighbour that turns on, so the step into bit k grows with
the coupling from bit k's node to every higher bit's node, at about 0.43 MHz per fF at fast_cold. The lines,
buses and jogs now take the order 5, 1, 3, 0, 2, 4 (top of the channel first), so bits 3, 4 and 5 are never
side by side and the small bits, with few lines, sit between them. On tank_p, bits 4 and 5 now couple
19.7 fF, bits 3 and 4 7.1 fF and bits 3 and 5 15.7 fF; bits 2 and 4 became neighbours at 27.4 fF, which is
left as the largest coupling that a step into bit 2 sees. The bottom plates' own edges keep some coupling
between any two bits, because the common centroid puts their units side by side.

The same change (the fifth) made the gain devices 308 um (11 um fingers, wells 16.1 um) and the tails 55 fingers, to
take the power back under 8.55 mW, and cut C1 to 1.11 pF for the code 0 figure that the tuning bench reads.
In the chain bench on the extracted core it read 2630.5 MHz at code 0 and 2128.3 MHz at code 63 at
slow_hot, with a loop gain of 1.514 and t90 of 25.84 and 45.71 ns, 2763.9 and 2292.4 MHz at fast_cold
(largest oxide voltage 1.3 V), and 8.515 mW at typical, code 0 (loop gain 1.726 at typical, code 63).
The tank nodes carry 68.5 fF each.
The tuning bench then read 2107.9 to 2628.2 MHz at slow_hot and 2267.1 to 2762.3 MHz at fast_cold, with the
least overlap 6.46 MHz at slow_hot and 11.07 MHz at fast_cold, both between codes 43 and 44. At fast_cold the
overlap into code 4 rose to 25.7 MHz, into code 8 to 36.7 MHz and into code 16 to 31.0 MHz. The varactor's
oxide reached 1.379 V (slow_hot, code 0, vtune 0.2 V). The chain bench at slow_cold read a tail margin of 286.6 mV (code 0) and a loop gain of 1.699 at
code 63. The core's own sign-off (``signoff run signoff/core.toml``) ended open on its lvs item alone, with
the core start-up bench at 45.89 ns worst (slow_hot, code 63) and the planted bank fault caught by the
kit's LVS deck. The k0 bench at fast_cold read 57.39 MHz/V at code 0 (vtune 0.55 V). The
drift, carries and tuning-noise benches were not run on this core.

Drift margin on the drawn core
------------------------------
The first CI run on the drawn core (commit 88779de, clean clone) read drift margins of 3.41, 4.64 and
4.12 MHz at typical, slow_cold and fast_cold, and supply margins of 3.25, 4.10 and 3.92 MHz, against 6.69,
5.04 and 8.21 MHz on the schematic before the band was moved. Every row holds, but none reaches the 6 MHz
we aimed at. At typical the search trims to code 23, and the step to code 24, which carries into bit 3, is
13.2 MHz (13.3 MHz with mismatch) against about 8 MHz for an ordinary step, so the worst residual a correct
search can leave grows to 7.7 MHz, while the tracking above 0.6 V at 85 C is 11.1 MHz. The crossing of ss
transistors with bcs passives goes further: code 35, a 17.4 MHz step into bit 2 and 8.2 MHz of tracking give
-1.6 MHz (see the Crossed corners record). The heavy carry steps come from the coupling between the drawn
bank's switch nodes (previous note), which swells the step into a bit from every higher bit that is off.
Cutting that coupling further, or trimming the low bits' weights against it, comes before any more tuning
range, because a wider range costs K0 and FM noise.

Trim bench
----------
The first run of the cocotb bench on trim_search failed every case although the search was right. The bench
read code and the flags in the callback of the edge that raised done, and Icarus runs that callback before
it applies the other nonblocking updates of the same clock edge, so code still showed the last trial (24
where the search had kept 23) and done's own change was not yet in the bench's record. The bench now reads
the outputs 1 ps after done rises. The same run also held every window to a settle of exactly 16 reference
cycles from the last change of code, which a neighbour window cannot meet when it counts the code just
tried (bit 0 dropped, so the code above the result is the last trial). Such a window now only has to have
settled for longer.

Phase-noise model
-----------------
Four things failed while the model was built against the extracted core at typical (model bench at
commit 0280ae9 and before, outside CI).

The small-signal resonance of the enabled macro is no measure of the tone. With the pair at its operating
point the AC run resonated at 2820 MHz at code 0 and 0.6 V, against about 2677 MHz in the settled
transient, because the pair's full small-signal gm lowers the capacitance it shows the tank, and in the
settled swing its effective gm is just enough to cancel the loss. A single capacitance offset fitted at
code 31 then left errors of +0.7% at code 0 and -0.3% at code 63. The model now reads the tank's
capacitance with the macro disabled, where it is flat in frequency, and describes the oscillating pair
as a shunt inductance and capacitance fitted on four settled tones (codes 8, 24, 40 and 56 at 0.6 V). That
fitted 44 nH and 68 fF at typical and left at most 0.25% at the points it was checked on.

The bank's bits do not add. The sum of the six single-bit steps was 387 fF while code 63 read 322 fF above
code 0, which the coupling between the drawn bank's switch nodes explains (Drift margin on the drawn core).
The model therefore reads every code's capacitance from its own AC run instead of summing bits.

The tail device's drain-current noise rises again above 1 GHz, so a flicker corner read against the
spectrum's last point found no white floor at slow_hot. The floor is now the spectrum's least density,
held within 5% over at least three points.

At fast_cold the gate bias sits lower and the swing across the varactor is larger (0.6 V peak), so the
swing-averaged C-V needed -0.67 V of gate-to-channel voltage, beyond the first sweep's -0.6 V. The sweep now
reaches -1.0 V. The second .noise run of each point also failed to converge when it followed the tank's
noise run, and runs first now.

The same AC runs show how far the bank's carries are from binary. With every other bit off, bit 0 adds
9.77 fF and bit 5 180.9 fF; with every other bit on, 2.05 fF and 151.3 fF (typical, disabled macro). Some
carries then step backwards: code 8 reads 0.35 fF less than code 7 and code 20 5.3 fF less than code 19.
The CI tuning run of commit c6a050c shows the same on the transistors (code 20 at 2461.6 to 2493.1 MHz,
7.6 MHz above code 19), and the model follows it, because it reads every code. Against all 128 points of
that run the model's largest error was 0.25% (code 0, 0.2 V). The overlap rows still hold, since adjacent
ranges overlap either way, but a binary search on such a bank can keep a code farther from the target than
a neighbour two codes away, which is part of what the drift margins carry.

Reset timed against the divided clock
-------------------------------------
The first constraints for the trim logic bound every path from the clk_ref domain into div_clk by one
div_clk period (2.6 ns). The input delay of rst_n (6 ns against clk_ref) counted into that bound, so on a
trial netlist run through the stock flow the reset's paths into the div_clk registers read -3.9 ns at the
slow corner. trim_search releases its reset into div_clk through a two-flop synchroniser of its own, so
rst_n got a false path to div_clk. The count that returns to clk_ref is held still for at least two
reference cycles before it is read, so that way is bound by one reference period (31.25 ns). On
trim_search itself the trimflow bench then read a worst setup slack of 0.2179 ns (slow corner, in the
div_clk counter, wiring RC 11% above nominal), a worst hold slack of 0.0682 ns (fast corner, 11% below) and
no violation after detailed routing. At nominal RC the same layout read 0.2456 and 0.0684 ns. The flow
took 200 to 231 s of CPU time over three runs, most of it in the detailed router.

Flicker corner above the plan's budget
--------------------------------------
The plan's noise budget took a 1/f corner of 300 kHz. The model bench reads the gain device's drain-current
noise at its operating point, and its corner is 5.2 to 5.9 MHz (the tail device's 1.8 to 2.1 MHz), because
the gain devices are 0.13 um long for their gm. With fc at 5.2 MHz the factor (1 + fc/fm) is 6.2 at 1 MHz,
7.9 dB where the plan had 1.1 dB. The estimate still meets -108 dBc/Hz at every corner because the settled
amplitude is larger than planned (1.04 V differential peak at slow_hot against 0.8 V) and F is lower (3.4
against 4). The model bench at slow_hot (commit 0280ae9) printed a thermal term of -113.1 dBc/Hz at 1 MHz
and an FM term of -129.4 dBc/Hz. A longer gain device would lower the corner but cost gm, and the loop
gain at slow_hot, code 63 has no room left (1.51 against 1.5), so this stays as it is.

Amplitude of the fixed-capacitor tank
-------------------------------------
The first model bench ran a settled transient of the fixed-capacitor tank at every judged point for its
amplitude, which cost about 5 s a point, 10 to 16 points a corner, and ran again at every corner for the
gate-resistor fault. The bench now scales the varactor tank's amplitude by the ratio of the two tanks' loss
resistances, since the tails set the current into the tank. Where the swing is held by headroom instead,
the scaled amplitude reads high, so the fixed tank's estimate reads low and the penalty high. The runs
with the transient (signoff sim of the model bench at commits 0280ae9 and 0c926ae) read worst penalties of
0.445, 0.412 and 0.451 dB at typical, slow_hot and fast_cold; the scaled bench in CI (commit c2a7d12) read
0.504, 0.46 and 0.559 dB. The row keeps its margin either way, and the 0.5 dB stretch is missed at typical
and fast_cold only with the scaled amplitude.

Flicker corner measured, not borrowed
-------------------------------------
Both tanks used to get the gain device's drain-noise corner (5.2 to 5.9 MHz) as Leeson's fc. That corner
is only an upper bound, and the tuning penalty is worst with no corner at all, so the penalty row passed on
an assumption. The model bench now measures the upconversion. Each slow source gets a small PWL voltage in
series with its gate (a gain device, a tail device and the line that feeds both tails), stepped through
plateaus of +1, -1 and +2 steps in one settled transient of each tank, and the tone's shift gives df/dv.
Each source then adds S(fm) (df/dv)^2/(2 fm^2), with S the gate-referred density of the device at its
operating point (S_id/gm^2 from .noise) or the line's own .noise density in the enabled macro.

The first measurement (signoff sim of the model bench at slow_hot, schematic bias) showed the line at
26 nV/rtHz at 100 kHz, moving the tone by 169 MHz/V at code 19 and 0.662 V. The line alone made 98.7% of
the upconverted term, a Leeson corner of 2.1 MHz, and the varactor tank's line and tail sensitivities were
22 to 31% above the fixed tank's, because the varactor turns the tails' amplitude noise into phase. So the
line sets the close-in noise and adds to the penalty (next note).

Two traps showed in the plateaus. A line or tail step overshoots and relaxes with about 6 ns, so 15 ns of
settling left about 10% of the previous step in a reading and the two signs read up to 15% apart; the
plateaus now settle 18 ns. One tail alone unbalances the pair, which adds a shift even in the voltage, about
3 kHz/mV^2 at fast_cold against 78 kHz/mV for the linear part, so its 2 mV step read the two signs 16%
apart; the tail and line steps are now 1 mV. A run with the core mirrored (slow_hot, code 19, 0.660 V, one
transient each side) read -22.71 and +79.35 MHz/V for the p side's gain and tail devices and -22.74 and
+82.20 MHz/V for the n side's, so the bench steps the p side and counts each device twice.

The gate-referred density is taken at the operating point, although the gain device swings through cutoff
and the kit's flicker model is not purely a threshold shift. The figures rest on that assumption.

Tails' bias line not filtered yet
---------------------------------
vbn comes from the reference's short devices (two 5 um^2 fingers against the tails' 137 um^2), so it
carries 26 nV/rtHz at 100 kHz and 12 nV/rtHz at 1 MHz, which sets the close-in noise. A filter of 1 Mohm
of rppd into 70 pF of cap_cmim (70 us) was built between the reference and the tails. A filter on the
tails' gates cannot be charged at enable within the start-up row, so the vbn reference got its own PMOS
master and ran while en was low, and en switched the tail gates: for about 140 ns they charged from the
reference directly, and only then went onto the filter. With it, the model bench at slow_hot read a
measured Leeson corner of 46 kHz (line and tails about equal) and -120.88 dBc/Hz at 1 MHz, against
-114.38 dBc/Hz without it, and the chain read t90 of 16.6 and 28.5 ns at typical (signoff sim runs).

It cost more simulation time than the CI allows. Its 21 transistors, and the filter node, made every
transient of the whole macro about 25% slower (a 34 ns tone at slow_hot took 6.83 s against 5.35 s), and
the clean-clone CI of commit 21acdd8 took 254 CPU-minutes against 200. The filter is out of the design
until the tuning benches cost less, and it is listed as open. The power-up repair it also gave is made
with an interlock of three devices instead (next note).

Varactor oxide from power-up
----------------------------
With en tied high and the supply ramped in 10 us, the tails came up with the supply while the gate bias
still charged its 42 us filter. At slow_cold the tails reached 90% of their current 9.2 us into the ramp,
with the gates at 0.080 V against 1.115 V settled, and a run of the macro started there at vtune 1.0 V
read 1.623 V across the varactor oxide (tuning-noise bench, signoff sim run). The settled swing puts about
0.55 V across the oxide at vtune 1.0 V, so the gates need only be above about 0.4 V when the tank starts.
An inverter on ivar, with 4 um long devices, now holds vbn low until ivar crosses about half the supply.
At enable the gates have long been at their bias, so it never acts then.

Trim search: start, code 0, gaps and rails
------------------------------------------
Four faults of the landed trim_search came from cases the cocotb bench had not tried. The start
synchroniser reset to 000, so a start held high through reset looked like a fresh edge and launched a
search that dropped code_in; it now resets high, and only a rising edge seen after reset launches. With no
bit kept the search ended at code 0 without comparing code 1, so a target between them ended up to 19.7 MHz
off (slow_hot table, target 2598); the last window now counts code 0 in that case. The dead-clock check
looked only at each window's end, so a 1 us gap of div_clk inside a window counted short and kept the
wrong bit; a counter on div_clk is now watched from clk_ref through the whole window, and six reference
cycles without a change raise error. A target that no code reaches ended on a rail code with error low;
error now rises when the kept code's count lies more than 8 counts from the target, and when tune_ready
falls during the windows. Each fault has a case of its own, and the stock flow still closed with 0.231 ns
of setup slack and 0.068 ns of hold slack (trimflow bench, signoff sim run), with the logic grown from
986 to 1370 cells. With today's bank, whose steps reach 19.9 MHz, a correct search can end more than 8
counts off near the top of the band (targets 2532 to 2534 MHz at slow_hot, 2599 to 2600 MHz at typical, in
the Python reference search), so the limit relies on the bank's repair.

Well rings not checked by LVS
-----------------------------
The kit's LVS deck joins nBuLay to no layer, so the stand-in compared each isolbox with its isolation
terminal on a net of its own, and the extraction named that terminal vdd afterwards. A ring left open
would have passed. The stand-in now traces each ring's contacts up the metal stack to the vdd pin, and
fails on an open ring or one strapped elsewhere. The same change reads every device's finger count from
the layout, since the deck compares total width only.

CML tails short of margin
-------------------------
The divider's least CML tail margin read 27.7 mV at slow_hot, code 63, vtune 1.0 V against the plan's
50 mV, and no row judged it. Most of the shortfall was vcm still rising while the chain measured: after
enable it charges about 2.6 pF of coupling capacitors, and 25 uA left it at 0.771 V at 200 ns at slow_hot,
on its way to 0.833 V. The vcm replica now runs at 50 uA with the same 0.25 V drop, and settles by about
160 ns. The divider's tail fingers were doubled at the same current (12.5 uA a finger, from a reference
finger at the same density), which lowers their saturation voltage by 22 mV. The chain now reads its
margin against each tail's own saturation voltage from the same run and prints ``cml_margin_mv``, a
project row at 50 mV: 123.0 mV at typical and 99.1 mV at slow_hot, with the typical power at 8.643 mW
(signoff sim runs of the chain bench). The CML-to-CMOS stage is
a mirror-loaded comparator whose tail leaves saturation by design, so the row leaves it out.
