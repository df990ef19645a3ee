* Tank-to-CML source followers
.subckt follower tank_p tank_n fol_p fol_n vbf vdd vss

* followers: 10 um keeps about 11 fF on each tank node; wider devices add gate load and barely raise the swing, which 0.4 mA into the coupling load sets by slewing
XMfp vdd tank_p fol_p vss sg13_lv_nmos w=10u l=0.13u ng=2
XMfn vdd tank_n fol_n vss sg13_lv_nmos w=10u l=0.13u ng=2

* tails: 16 unit fingers, 0.4 mA a side from vbf
XMtp fol_p vbf vss vss sg13_lv_nmos w=80u l=0.5u ng=16
XMtn fol_n vbf vss vss sg13_lv_nmos w=80u l=0.5u ng=16
.ends follower
