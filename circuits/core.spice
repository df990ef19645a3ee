* Oscillator core: Colpitts pair, trim bank and varactor (the drawn cell)
.include circuits/pair.spice
.include circuits/bank.spice
.include circuits/varactor.spice
.subckt core tank_p tank_n vtune ivar code0 code1 code2 code3 code4 code5 vbn vdd vss
Xpair tank_p tank_n vbn vdd vss pair
Xbank tank_p tank_n code0 code1 code2 code3 code4 code5 vdd vss bank
Xvaractor tank_p tank_n vtune ivar vdd vss varactor
.ends core
