* Source follower testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param supply=1.20
.include circuits/follower.spice

Vdd vdd 0 {supply}

* tank drive, 0.55 V peak a side
Vtankp sourcep 0 dc {supply} sin({supply} 0.55 2.44g 0 0 0)
Vtankn sourcen 0 dc {supply} sin({supply} 0.55 2.44g 0 0 180)
Rtankp sourcep tank_p 10
Rtankn sourcen tank_n 10

* vbf from a unit diode
Ibias vdd vbf 25u
XMdiode vbf vbf 0 0 sg13_lv_nmos w=5u l=0.5u ng=1

Xfollower tank_p tank_n fol_p fol_n vbf vdd 0 follower

* coupling load
Cloadp fol_p 0 200f
Cloadn fol_n 0 200f

.options method=gear reltol=1e-4
.control
save v(fol_p) v(fol_n) v(tank_p) v(tank_n) v(sourcep) i(Vdd)
+ @n.xfollower.xmtp.nsg13_lv_nmos[vds] @n.xfollower.xmtp.nsg13_lv_nmos[vdss]
+ @n.xfollower.xmtn.nsg13_lv_nmos[vds] @n.xfollower.xmtn.nsg13_lv_nmos[vdss]
tran 1p 12n 0 1p

* nine settled cycles from 8 ns
meas tran fol_dc_v avg v(fol_p) from=8n to=11.68852459n
meas tran fol_n_dc_v avg v(fol_n) from=8n to=11.68852459n
meas tran fol_max max v(fol_p) from=8n to=11.68852459n
meas tran fol_min min v(fol_p) from=8n to=11.68852459n
meas tran fol_n_max max v(fol_n) from=8n to=11.68852459n
meas tran fol_n_min min v(fol_n) from=8n to=11.68852459n
meas tran supply_ma avg i(Vdd) from=8n to=11.68852459n
let margin_p = @n.xfollower.xmtp.nsg13_lv_nmos[vds] - @n.xfollower.xmtp.nsg13_lv_nmos[vdss]
let margin_n = @n.xfollower.xmtn.nsg13_lv_nmos[vds] - @n.xfollower.xmtn.nsg13_lv_nmos[vdss]
meas tran margin_p_min min margin_p from=8n to=11.68852459n
meas tran margin_n_min min margin_n from=8n to=11.68852459n
let gate_source = v(tank_p) - v(fol_p)
meas tran vgs_max_v max gate_source from=8n to=11.68852459n
let fol_swing_v = (fol_max - fol_min)/2
let fol_n_swing_v = (fol_n_max - fol_n_min)/2
let tail_margin_mv = 1e3*min(margin_p_min, margin_n_min)
let supply_ma = -supply_ma*1e3

* tank load from the quadrature drive current
linearize v(sourcep) v(tank_p)
let drive = (v(sourcep) - v(tank_p))/10
let omega = 2*pi*2.44e9
let quadrature = drive*cos(omega*time)
meas tran charge integ quadrature from=8n to=11.68852459n
let tank_load_ff = 1e15*2*charge/(9/2.44e9)/(omega*0.55)

echo "fol_dc_v = $&tran1.fol_dc_v"
echo "fol_n_dc_v = $&tran1.fol_n_dc_v"
echo "fol_swing_v = $&tran1.fol_swing_v"
echo "fol_n_swing_v = $&tran1.fol_n_swing_v"
echo "fol_min_v = $&tran1.fol_min"
echo "tail_margin_mv = $&tran1.tail_margin_mv"
echo "vgs_max_v = $&tran1.vgs_max_v"
echo "supply_ma = $&tran1.supply_ma"
echo "tank_load_ff = $&tank_load_ff"
.endc
.end
