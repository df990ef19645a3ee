* Bias generator for the skirttrim macro
.subckt bias iref en vbn vbf vbb vbd ivar vcm vdd vss

* enable inverter
* small devices: enb only drives the switch gates
XMinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* reference branch
* The reference keeps sinking iref while en is low. It draws nothing from vdd, and the source's 0.5 pF then need not be recharged at enable.
* Rref: 5.7 kohm lifts the cascode gate 0.28 V above refgate, which holds the reference drain at 0.25 to 0.31 V
XRref iref refgate vss rppd w=1u l=22u
* cascode: 4 fingers at half the density stay in weak inversion with only VGS - VDS (about 0.1 V) across them
XMrefcas refgate iref refmid vss sg13_lv_nmos w=20u l=0.5u ng=4
* reference: 2 unit fingers carry 50 uA at the tails' own 25 uA a finger
XMref refmid refgate vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* PMOS master
* copy: same 2 fingers and cascode as the reference, 50 uA into the master
XMcopy copymid refgate vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XMcopycas copydrain iref copymid vss sg13_lv_nmos w=20u l=0.5u ng=4
* enable switch: 10 um drops about 50 mV with its source near 0.5 V
XMcopyon pgate en copydrain vss sg13_lv_nmos w=10u l=0.13u ng=2
* master: 10 fingers of 5 uA; l=1u halves the ratio error from unequal VSD, and the low density keeps VSD(sat) near 0.15 V for ivar
XMpmaster pgate pgate vdd vdd sg13_lv_pmos w=25u l=1u ng=10
* pull-up: turns every PMOS copy off while en is low
XMpoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* vbn branch
* 50 uA: two unit fingers slew the 112-finger core tails in about 10 ns
XMpn topn pgate vdd vdd sg13_lv_pmos w=25u l=1u ng=10
* same I R as the reference, so the diode drain matches the reference drain
XRn topn vbn vss rppd w=1u l=22u
XMcasn vbn topn midn vss sg13_lv_nmos w=20u l=0.5u ng=4
XMn midn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
* pull-down: 1 um empties the tail gates within a few ns
XMoffn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vbf branch
* 25 uA: one unit finger for the 32 follower fingers, Rf doubled for the same I R
XMpf topf pgate vdd vdd sg13_lv_pmos w=12.5u l=1u ng=5
XRf topf vbf vss rppd w=1u l=44u
XMcasf vbf topf midf vss sg13_lv_nmos w=10u l=0.5u ng=2
XMf midf vbf vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XMofff vbf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vbb branch
* 25 uA: one unit finger for the 40 buffer fingers
XMpb topb pgate vdd vdd sg13_lv_pmos w=12.5u l=1u ng=5
XRb topb vbb vss rppd w=1u l=44u
XMcasb vbb topb midb vss sg13_lv_nmos w=10u l=0.5u ng=2
XMb midb vbb vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XMoffb vbb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vbd branch
* 25 uA: one unit finger for the 56 divider fingers, kept apart from vbn so the divider's kicks stay here
XMpd topd pgate vdd vdd sg13_lv_pmos w=12.5u l=1u ng=5
XRd topd vbd vss rppd w=1u l=44u
XMcasd vbd topd midd vss sg13_lv_nmos w=10u l=0.5u ng=2
XMd midd vbd vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XMoffd vbd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* varactor replica current
* 4 fingers of 5 uA; the 1 um length keeps 18.6 uA with ivar at 0.9 V on a 1.14 V supply
XMpvar ivar pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=4

* CML common mode
* 50 uA through the replica, 10 fingers
XMpcm vcm pgate vdd vdd sg13_lv_pmos w=25u l=1u ng=10
* The replica's source sits on the 0.25 V drop, as the CML pair's source sits on its tail, so vcm carries the pair's body effect too.
* replica: one w=5u l=0.13u input finger at its 50 uA
XMcm vcm vcm cmsource vss sg13_lv_nmos w=5u l=0.13u ng=1
* 19 um of rppd, 5 kohm: 0.25 V at 50 uA
XRcm cmsource vss vss rppd w=1u l=19u
* 0.34 pF holds vcm against the inputs' common-mode kick and still settles with the tail gates
XCcm vcm vss cap_cmim w=15u l=15u
XMoffcm vcm enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
