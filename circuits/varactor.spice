* Inversion-mode MOS varactor pair, AC-coupled, with replica bias
.subckt varactor tank_p tank_n vtune ivar vdd vss

* coupling: about 5x the varactor's largest capacitance, so most of its swing reaches it
XCcp tank_p gate_p cap_cmim w=14u l=14u
XCcn tank_n gate_n cap_cmim w=14u l=14u

* varactors: 6 um2 of gate gives about 60 fF of swing a side; channel is the common node
XMvp channel gate_p channel vss sg13_lv_nmos w=12u l=0.5u ng=6
XMvn channel gate_n channel vss sg13_lv_nmos w=12u l=0.5u ng=6

* tuning feed: 5 kohm, the main share of the FM-noise resistance
XRfeed vtune channel vss rppd w=1u l=18u

* gate bias from the replica, 52 kohm a side so the tank barely sees it
XRgp ivar gate_p vss rppd w=0.5u l=100u
XRgn ivar gate_n vss rppd w=0.5u l=100u

* replica: ivar through 30 kohm sets its source at 0.6 V, the diode adds the varactor's threshold
XMrep ivar ivar replica_source vss sg13_lv_nmos w=2u l=0.5u ng=1
XRref replica_source vss vss rppd w=0.5u l=57u
XCrep ivar vss cap_cmim w=20u l=20u
.ends varactor
