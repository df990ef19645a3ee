* CML divide-by-8 with CMOS output

* CML latch
.subckt cml_latch d dn ck ckn q qn vbd vdd vss tailfingers=16 clockfingers=4 pairfingers=2 loadlength=7.5u
XMtail tail vbd vss vss sg13_lv_nmos w={5u*tailfingers} l=0.5u ng={tailfingers} $ unit fingers from vbd, 12.5 uA each
XMck1 sense ck tail vss sg13_lv_nmos w={5u*clockfingers} l=0.13u ng={clockfingers} $ vcm-biased fingers at 25 uA each at balance, where the tail sits lowest
XMck2 hold ckn tail vss sg13_lv_nmos w={5u*clockfingers} l=0.13u ng={clockfingers} $ as XMck1
XMs1 qn d sense vss sg13_lv_nmos w={3u*pairfingers} l=0.13u ng={pairfingers} $ 12 to 17 uA/um at balance, gm/Id near 10 steers the tail fully on the load swing
XMs2 q dn sense vss sg13_lv_nmos w={3u*pairfingers} l=0.13u ng={pairfingers} $ as XMs1
XMh1 qn q hold vss sg13_lv_nmos w={3u*pairfingers} l=0.13u ng={pairfingers} $ same density as the sense pair, loop gain near 2
XMh2 q qn hold vss sg13_lv_nmos w={3u*pairfingers} l=0.13u ng={pairfingers} $ as XMh1
XRl1 vdd q vss rppd w=1u l={loadlength} $ tail current times this load gives 0.4 V per side
XRl2 vdd qn vss rppd w=1u l={loadlength} $ as XRl1
.ends cml_latch

* Master-slave divide-by-2
.subckt cml_half ck ckn q qn vbd vdd vss tailfingers=16 clockfingers=4 pairfingers=2 loadlength=7.5u
Xmaster qn q ck ckn m mn vbd vdd vss cml_latch tailfingers={tailfingers} clockfingers={clockfingers}
+ pairfingers={pairfingers} loadlength={loadlength}
Xslave m mn ckn ck q qn vbd vdd vss cml_latch tailfingers={tailfingers} clockfingers={clockfingers}
+ pairfingers={pairfingers} loadlength={loadlength}
XCm m vss cparasitic c=5f $ estimated wire load
XCmn mn vss cparasitic c=5f $ estimated wire load
XCq q vss cparasitic c=5f $ estimated wire load
XCqn qn vss cparasitic c=5f $ estimated wire load
.ends cml_half

* AC coupling to vcm
.subckt coupling a an b bn vcm vss side=10u
XCa a b cap_cmim w={side} l={side} $ at least 2.5 times the gate load it drives
XCan an bn cap_cmim w={side} l={side} $ as XCa
XRa b vcm vss rppd w=0.5u l=20u $ about 10 kohm, settles the coupling in a few ns and passes 250 MHz
XRan bn vcm vss rppd w=0.5u l=20u $ as XRa
XCwa b vss cparasitic c=5f $ estimated wire load
XCwan bn vss cparasitic c=5f $ estimated wire load
.ends coupling

.subckt divider fol_p fol_n divclk vbd vcm vdd vss

* Input coupling
Xin fol_p fol_n c1 c1n vcm vss coupling side=13u

* Divide-by-2 stages
* Stage sizes fall with the clock rate: 300, 200 and 150 uA a latch.
X1 c1 c1n c2a c2an vbd vdd vss cml_half tailfingers=24 clockfingers=6 pairfingers=3 loadlength=5u
Xc2 c2a c2an c2 c2n vcm vss coupling side=12u
X2 c2 c2n c3a c3an vbd vdd vss cml_half tailfingers=16 clockfingers=4 pairfingers=2 loadlength=7.5u
Xc3 c3a c3an c3 c3n vcm vss coupling side=10u
X3 c3 c3n c4a c4an vbd vdd vss cml_half tailfingers=12 clockfingers=3 pairfingers=2 loadlength=10u
Xc4 c4a c4an c4 c4n vcm vss coupling side=10u

* CML to CMOS
* The mirror-loaded pair has no current path while do is low, so its tail drops out of saturation then; it is a comparator, not a CML stage.
XMct ct vbd vss vss sg13_lv_nmos w=40u l=0.5u ng=8 $ 100 uA slews do in well under a divided half period
XMc1 dm c4 ct vss sg13_lv_nmos w=5u l=0.13u ng=1 $ one vcm-biased finger a side, 50 uA at balance
XMc2 do c4n ct vss sg13_lv_nmos w=5u l=0.13u ng=1 $ as XMc1
XMp1 dm dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ mirror load, small so dm stays fast
XMp2 do dm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as XMp1
XMi1n o1 do vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small first inverter keeps the load on do light
XMi1p o1 do vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMi1n
XMi2n divclk o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ edges well under 100 ps into 20 fF
XMi2p divclk o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS width for equal edges
.ends divider
