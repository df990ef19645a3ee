* Bias block testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param supply=1.20
.include circuits/bias.spice

* supply and enable
Vdd vdd 0 {supply}
Ven enable 0 pulse(0 {supply} 20n 100p 100p 1 2)
Ren enable en 1k

* reference current
Iref 0 iref 50u
Rrefsource iref 0 1meg
Crefsource iref 0 0.5p

Xbias iref en vbn vbf vbb vbd ivar vcm vdd 0 bias

* tail loads, as drawn and netlisted: both core tails, both followers, the buffer and the divider
XMtailn drainn vbn 0 0 sg13_lv_nmos w=550u l=0.5u ng=110
XMtailf drainf vbf 0 0 sg13_lv_nmos w=160u l=0.5u ng=32
XMtailb drainb vbb 0 0 sg13_lv_nmos w=200u l=0.5u ng=40
XMtaild draind vbd 0 0 sg13_lv_nmos w=280u l=0.5u ng=56
Vdrainn drainn 0 0.3
Vdrainf drainf 0 0.3
Vdrainb drainb 0 0.3
* The divider's tail drain toggles from 200 ns, to show how much of its kick reaches vbn.
Vdraind draind 0 pulse(0.3 0.5 200n 50p 50p 360p 820p)

* ivar: the filtered gate bias, loaded by its wire; the core's gate resistors draw no DC current
XCivar ivar 0 cparasitic c=20f

* vcm wiring
XCvcm vcm 0 cparasitic c=50f

.options method=gear reltol=1e-4
.control
save v(vbn) v(vbf) v(vbb) v(vbd) v(vcm) i(Vdd) v(ivar) i(Vdrainn) i(Vdrainf) i(Vdrainb) i(Vdraind)
tran 50p 260n

* settled figures, drains still at 0.3 V
meas tran supply_off avg i(Vdd) from=10n to=19n
meas tran supply avg i(Vdd) from=180n to=200n
meas tran tail_n avg i(Vdrainn) from=180n to=200n
meas tran tail_f avg i(Vdrainf) from=180n to=200n
meas tran tail_b avg i(Vdrainb) from=180n to=200n
meas tran tail_d avg i(Vdraind) from=180n to=200n
meas tran ivar_v avg v(ivar) from=180n to=200n
meas tran vbn_v avg v(vbn) from=180n to=200n
meas tran vbf_v avg v(vbf) from=180n to=200n
meas tran vbb_v avg v(vbb) from=180n to=200n
meas tran vbd_v avg v(vbd) from=180n to=200n
meas tran vcm_v avg v(vcm) from=180n to=200n

* settling into 1% of the final value, from the enable edge at 20 ns to the kick at 200 ns
let before_kick = time lt 200n
let outside = before_kick*(abs(v(vbn) - vbn_v) gt 0.01*vbn_v)
let settle_vbn_ns = 1e9*(vecmax(time*outside) - 20n)
let outside = before_kick*(abs(v(vbf) - vbf_v) gt 0.01*vbf_v)
let settle_vbf_ns = 1e9*(vecmax(time*outside) - 20n)
let outside = before_kick*(abs(v(vbb) - vbb_v) gt 0.01*vbb_v)
let settle_vbb_ns = 1e9*(vecmax(time*outside) - 20n)
let outside = before_kick*(abs(v(vbd) - vbd_v) gt 0.01*vbd_v)
let settle_vbd_ns = 1e9*(vecmax(time*outside) - 20n)
let outside = before_kick*(abs(v(vcm) - vcm_v) gt 0.01*vcm_v)
let settle_vcm_ns = 1e9*(vecmax(time*outside) - 20n)

* divider kick on vbd and what reaches vbn
meas tran vbn_high max v(vbn) from=220n to=260n
meas tran vbn_low min v(vbn) from=220n to=260n
meas tran vbd_high max v(vbd) from=220n to=260n
meas tran vbd_low min v(vbd) from=220n to=260n
meas tran tail_n_kicked avg i(Vdrainn) from=220n to=260n
let vbn_ripple_mv = 1e3*(vbn_high - vbn_low)
let vbd_ripple_mv = 1e3*(vbd_high - vbd_low)
let tail_n_shift_pct = 100*(tail_n_kicked/tail_n - 1)

let tail_n_ua = -1e6*tail_n
let tail_f_ua = -1e6*tail_f
let tail_b_ua = -1e6*tail_b
let tail_d_ua = -1e6*tail_d
let supply_ua = -1e6*supply
let supply_off_ua = -1e6*supply_off
echo "tail_n_ua = $&tail_n_ua"
echo "tail_f_ua = $&tail_f_ua"
echo "tail_b_ua = $&tail_b_ua"
echo "tail_d_ua = $&tail_d_ua"
echo "ivar_v = $&ivar_v"
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_v"
echo "supply_ua = $&supply_ua"
echo "supply_off_ua = $&supply_off_ua"
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vbf_ns = $&settle_vbf_ns"
echo "settle_vbb_ns = $&settle_vbb_ns"
echo "settle_vbd_ns = $&settle_vbd_ns"
echo "settle_vcm_ns = $&settle_vcm_ns"
echo "vbd_ripple_mv = $&vbd_ripple_mv"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "tail_n_shift_pct = $&tail_n_shift_pct"
.endc
.end
