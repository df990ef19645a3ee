* Differential common-drain Colpitts pair
.subckt pair tank_p tank_n vbn vdd vss
* gain devices: 160 um at 1.2 mA puts gm/Id near 14, about 16 mS a side
XMp vdd tank_p source_p vss sg13_lv_nmos w=160u l=0.13u ng=16
XMn vdd tank_n source_n vss sg13_lv_nmos w=160u l=0.13u ng=16

* C1: gate to source, 1.55 pF, large against gm/omega so the source barely loads the loop
XC1p tank_p source_p cap_cmim w=32.1u l=32.1u
XC1n tank_n source_n cap_cmim w=32.1u l=32.1u

* C2: one differential cap of C2/2 = 0.77 pF, so the common mode sees no feedback divider
XC2 source_p source_n cap_cmim w=22.7u l=22.7u

* tails: 48 unit fingers each, 1.2 mA from vbn
XMtp source_p vbn vss vss sg13_lv_nmos w=240u l=0.5u ng=48
XMtn source_n vbn vss vss sg13_lv_nmos w=240u l=0.5u ng=48
.ends pair
