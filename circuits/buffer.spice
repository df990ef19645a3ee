* CML output buffer

.subckt buffer fol_p fol_n outp outn vbb vcm vdd vss

* Input coupling
XCp fol_p inp cap_cmim w=16u l=16u $ about 380 fF against about 80 fF of gate load
XCn fol_n inn cap_cmim w=16u l=16u $ as XCp
XRp inp vcm vss rppd w=0.5u l=20u $ about 10 kohm, settles the coupling in a few ns
XRn inn vcm vss rppd w=0.5u l=20u $ as XRp
XCwp inp vss cparasitic c=5f $ estimated wire load
XCwn inn vss cparasitic c=5f $ estimated wire load

* CML pair
XMtail tail vbb vss vss sg13_lv_nmos w=200u l=0.5u ng=40 $ 40 unit fingers, 1.0 mA
XM1 outn inp tail vss sg13_lv_nmos w=60u l=0.13u ng=12 $ 42 uA a finger at balance keeps the tail clear of saturation
XM2 outp inn tail vss sg13_lv_nmos w=60u l=0.13u ng=12 $ as XM1
XRl1 vdd outp vss rppd w=4u l=7u $ about 470 ohm, 0.47 V per side fully switched
XRl2 vdd outn vss rppd w=4u l=7u $ as XRl1
.ends buffer
