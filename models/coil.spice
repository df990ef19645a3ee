* Lumped differential coil, 6 nH, Q of 12 at 2.44 GHz
.subckt coil tank_p tank_n ct
* halves: 2 x 1.875 nH coupled by 0.6 give 6 nH differential
* Ln is written ct to tank so a differential current adds the flux of both halves
Lp tank_p loss_p 1.875n
Ln loss_n tank_n 1.875n
Kpn Lp Ln 0.6
* series loss: omega L / Q = 7.67 ohm differential at 2.44 GHz
Rp loss_p ct 3.83
Rn ct loss_n 3.83
* winding self-capacitance
Cw tank_p tank_n 15f
.ends coil
