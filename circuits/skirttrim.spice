* skirttrim top level with estimated wire loads
.subckt skirttrim vdd vss en code0 code1 code2 code3 code4 code5 vtune iref outp outn divclk
Xcoil tank_p tank_n vdd coil
Xcore tank_p tank_n vtune ivar code0 code1 code2 code3 code4 code5 vbn vdd vss core
Xbias iref en vbn vbf vbb vbd ivar vcm vdd vss bias
Xfollower tank_p tank_n fol_p fol_n vbf vdd vss follower
Xbuffer fol_p fol_n outp outn vbb vcm vdd vss buffer
Xdivider fol_p fol_n divclk vbd vcm vdd vss divider

* wire loads: tank to coil ports
XWtp tank_p vss cparasitic c=40f
XWtn tank_n vss cparasitic c=40f

* wire loads: follower to buffer and divider
XWfp fol_p vss cparasitic c=20f
XWfn fol_n vss cparasitic c=20f

* wire loads: bias lines across the macro
XWbn vbn vss cparasitic c=30f
XWbf vbf vss cparasitic c=20f
XWbb vbb vss cparasitic c=20f
XWbd vbd vss cparasitic c=20f
XWvar ivar vss cparasitic c=20f
XWcm vcm vss cparasitic c=20f
XWtune vtune vss cparasitic c=20f
.ends skirttrim
