* Differential common-drain Colpitts pair
.subckt pair tank_p tank_n vbn vdd vss
* gain devices: 224 um at 1.3 mA, gm near 20 mS a side; wider buys little once gm nears omega(C1+C2)
XMp vdd tank_p source_p vss sg13_lv_nmos w=224u l=0.13u ng=28
XMn vdd tank_n source_n vss sg13_lv_nmos w=224u l=0.13u ng=28

* C1: gate to source, 1.55 pF, large against gm/omega so the source barely loads the loop
XC1p tank_p source_p cap_cmim w=32.1u l=32.1u
XC1n tank_n source_n cap_cmim w=32.1u l=32.1u

* C2: one differential cap of C2/2 = 0.77 pF, so the common mode sees no feedback divider
XC2 source_p source_n cap_cmim w=22.7u l=22.7u

* tails: 52 unit fingers each, 1.3 mA from vbn, for start-up at slow_hot and code 63
XMtp source_p vbn vss vss sg13_lv_nmos w=260u l=0.5u ng=52
XMtn source_n vbn vss vss sg13_lv_nmos w=260u l=0.5u ng=52
.ends pair
