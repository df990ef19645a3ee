* Bias generator for the skirttrim macro
.subckt bias iref en vbn vbf vbb vbd ivar vcm vdd vss

* enable inverter
* small devices: enb only drives the switch gates
XMinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference branch
* The reference keeps sinking iref while en is low. It draws nothing from vdd, and the source's 0.5 pF then need not be recharged at enable.
* Rref: 5.7 kohm lifts the cascode gate 0.28 V above refgate, which holds the reference drain at 0.45 to 0.62 V
XRref iref refgate vss rppd w=1u l=22u
* cascode: 4 fingers at half the density stay in weak inversion with only VGS - VDS (about 0.1 V) across them
XMrefcas refgate iref refmid vss sg13_lv_nmos w=20u l=0.5u ng=4
* reference: 8 um long, so the sinks copied from refgate run in strong inversion and carry little of its noise
XMref refmid refgate vss vss sg13_lv_nmos w=10u l=8u ng=2

* PMOS master
* copy: one reference finger and half the cascode, 25 uA into the master
XMcopy copymid refgate vss vss sg13_lv_nmos w=5u l=8u ng=1
XMcopycas copydrain iref copymid vss sg13_lv_nmos w=10u l=0.5u ng=2
* enable switch: 10 um drops about 50 mV with its source near 0.5 V
XMcopyon pgate en copydrain vss sg13_lv_nmos w=10u l=0.13u ng=2
* master: 5 fingers of 5 uA; l=1u halves the ratio error from unequal VSD
XMpmaster pgate pgate vdd vdd sg13_lv_pmos w=12.5u l=1u ng=5
* pull-up: turns every PMOS copy off while en is low
XMpoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* vbn branch
* The reference finger's drain sits at the core tails' own drain voltage (about 0.75 V, between their 0.7 V
* operating point and their 0.8 V average while oscillating), so the tails carry
* what the finger ratio says, exactly so at typical only (the core tails ran 9% low at slow_cold and 5% high
* at fast_cold). A half finger at vbn draws a small current through Rn, which holds the drain that far
* above the gate; the loop this closes has a gain of only 2.2 to 2.3 (1.7 on vbf).
* 80 uA: 64 uA in the two reference fingers for 1.8 mA a side in the 55-finger core tails, 16 uA in the half finger
XMpn topn pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=16
XMn topn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XRn topn vbn vss rppd w=1u l=100u
XMsn vbn vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1
* pull-down: 1 um empties the tail gates within a few ns
XMoffn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* tails held off from power-up until the gate bias is near its level
* With en tied high the tails would come up with the supply, while the gates still charge through their
* 42 us filter, and the tank's swing would meet gates far below their bias (1.62 V of oxide at slow_cold
* and vtune 1.0 V). The inverter trips with ivar near 0.5 V, which keeps the oxide near 1.2 V, and at
* enable the gates have long been at their bias, so it never acts then.
* 4 um long devices keep the through current small while ivar crosses the threshold; the PMOS is twice
* as wide, which puts the threshold a little under half the supply
XMgatep gatelow ivar vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XMgaten gatelow ivar vss vss sg13_lv_nmos w=0.5u l=4u ng=1
* 2 um holds vbn near 0 V against the branch's 80 uA
XMholdn vbn gatelow vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* vbf branch
* 35 uA: 23 uA in one reference finger, 0.37 mA in each 16-finger follower tail, and 12 uA in the shifting
* finger, which holds the reference drain near the follower tails' 0.5 to 0.55 V
XMpf topf pgate vdd vdd sg13_lv_pmos w=17.5u l=1u ng=7
XMf topf vbf vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XRf topf vbf vss rppd w=1u l=55u
XMsf vbf vbf vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1
XMofff vbf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vbb branch
* 17.5 uA: one unit finger for the 40 buffer fingers, 0.7 mA, which still gives about 0.5 V of tone at typical;
* the buffer tail sits near the reference drain
XMpb topb pgate vdd vdd sg13_lv_pmos w=8.75u l=1u ng=4
XRb topb vbb vss rppd w=1u l=63u
XMcasb vbb topb midb vss sg13_lv_nmos w=10u l=0.5u ng=2
XMb midb vbb vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XMoffb vbb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vbd branch
* 25 uA: two unit fingers for the 112 divider fingers, kept apart from vbn so the divider's kicks stay here;
* the divider tails sit near the reference drain
* Fingers at 12.5 uA hold the divider tails' saturation voltage 22 mV below what 25 uA gives, which their
* 50 mV of margin needs at ss, bcs resistors, 85 C and 1.14 V.
XMpd topd pgate vdd vdd sg13_lv_pmos w=12.5u l=1u ng=5
XRd topd vbd vss rppd w=1u l=44u
XMcasd vbd topd midd vss sg13_lv_nmos w=10u l=0.5u ng=2
XMd midd vbd vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XMoffd vbd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* varactor gate bias
* The gates sit at VGS + I R, so the C-V midpoint stays near vtune = 0.6 V and follows the threshold.
* A two-stage loop holds the replica node there: its pass device still works with 50 mV across it at
* 1.14 V, where a current source from vdd would leave the loop.
* The loop runs while en is low, 48.5 uA from vdd, so the gates are at their bias when the tank
* starts. Gates charged from 0 V after enable saw -1.72 V of oxide for about 15 us at vtune = 1.0 V.
* 17 kohm at 25 uA and 21 kohm under the threshold device: the 0.6 V part, with the varactor's body effect folded in
XRrep replica sense vss rppd w=1u l=65u
* sink: 25 uA, one reference finger at about the reference's own drain voltage
XMsink sense refgate vss vss sg13_lv_nmos w=5u l=8u ng=1
* threshold device, weak inversion at 12.5 uA; 80 um2 keeps its flicker small
XMsense sensedrain sense sensesource vss sg13_lv_nmos w=20u l=4u ng=4
XRdegen sensesource vss vss rppd w=1u l=80u
XMsenseload sensedrain sensedrain vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XMsensecopy drive sensedrain vdd vdd sg13_lv_pmos w=10u l=2u ng=2
* 12.5 uA, half a reference finger, sets the threshold device's current through the mirror
XMdrivesink drive refgate vss vss sg13_lv_nmos w=2.5u l=8u ng=1
* pass device: 25 uA; 80 um at 0.25 um keeps a loop gain above 10 with 35 mV across it at slow_cold,
* and its 20 um2 keeps its flicker below the threshold device's where that gain is low
XMpass replica drive vdd vdd sg13_lv_pmos w=80u l=0.25u ng=16
* Miller capacitor: drive is the dominant pole, so the loop is a two-stage amplifier; 0.98 pF keeps 65
* degrees of margin at every corner, where 0.49 pF left 40 at ff and 85 C
XCmiller drive replica cap_cmim w=25.5u l=25.5u

* gate-bias filter
* 0.2 Mohm carries the varactor gates' current, up to 19 nA under full swing at ff, res wcs and 85 C,
* so it drops 4.4 mV at most.
* It is rppd because rhigh spreads from 0.24 Mohm (ff, 85 C) to 0.54 Mohm (slow_cold), which costs the
* filter at one end and settling time at the other.
* 210 pF of MIM then holds the filtered bias near 2 kohm of noise at 100 kHz, behind a source of about 1 Mohm;
* it is 27 units because the kit's cap_cmim cell stops at 8 pF.
XRfilter replica ivar vss rppd w=0.5u l=390u
XCfilter1 ivar vss cap_cmim w=72u l=72u
XCfilter2 ivar vss cap_cmim w=72u l=72u
XCfilter3 ivar vss cap_cmim w=72u l=72u
XCfilter4 ivar vss cap_cmim w=72u l=72u
XCfilter5 ivar vss cap_cmim w=72u l=72u
XCfilter6 ivar vss cap_cmim w=72u l=72u
XCfilter7 ivar vss cap_cmim w=72u l=72u
XCfilter8 ivar vss cap_cmim w=72u l=72u
XCfilter9 ivar vss cap_cmim w=72u l=72u
XCfilter10 ivar vss cap_cmim w=72u l=72u
XCfilter11 ivar vss cap_cmim w=72u l=72u
XCfilter12 ivar vss cap_cmim w=72u l=72u
XCfilter13 ivar vss cap_cmim w=72u l=72u
XCfilter14 ivar vss cap_cmim w=72u l=72u
XCfilter15 ivar vss cap_cmim w=72u l=72u
XCfilter16 ivar vss cap_cmim w=72u l=72u
XCfilter17 ivar vss cap_cmim w=72u l=72u
XCfilter18 ivar vss cap_cmim w=72u l=72u
XCfilter19 ivar vss cap_cmim w=72u l=72u
XCfilter20 ivar vss cap_cmim w=72u l=72u
XCfilter21 ivar vss cap_cmim w=72u l=72u
XCfilter22 ivar vss cap_cmim w=72u l=72u
XCfilter23 ivar vss cap_cmim w=72u l=72u
XCfilter24 ivar vss cap_cmim w=72u l=72u
XCfilter25 ivar vss cap_cmim w=72u l=72u
XCfilter26 ivar vss cap_cmim w=72u l=72u
XCfilter27 ivar vss cap_cmim w=72u l=72u

* CML common mode
* 50 uA through the replica, 10 fingers: after enable vcm charges about 2.6 pF of CML coupling capacitors,
* which 25 uA left 60 mV short at 200 ns at slow_hot
XMpcm vcm pgate vdd vdd sg13_lv_pmos w=25u l=1u ng=10
* The replica's source sits on the 0.25 V drop, as the CML pair's source sits on its tail, so vcm carries the pair's body effect too.
* replica: two half input fingers at 25 uA each, the input pairs' own density
XMcm vcm vcm cmsource vss sg13_lv_nmos w=5u l=0.13u ng=2
* 19 squares of rppd, 5 kohm: 0.25 V at 50 uA
XRcm cmsource vss vss rppd w=2u l=38u
* 0.34 pF holds vcm against the inputs' common-mode kick and still settles with the tail gates
XCcm vcm vss cap_cmim w=15u l=15u
XMoffcm vcm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
