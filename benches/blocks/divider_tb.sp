* divider block bench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include circuits/bias.spice
.include circuits/divider.spice

.param vsupply=1.20
.param fin=2.44g
.param amplitude=0.4
.temp 27
.options method=gear reltol=1e-4

* Supplies
* The bias block has a supply of its own, so supply_ma is the divider's current alone.
Vdd vdd 0 {vsupply}
Vbias vbias 0 {vsupply}

* Bias block, enabled
* We use the bias block itself rather than ideal sources, because vcm and vbd move with the rppd corner.
Iref vbias iref 50u
Rrefsource iref 0 1meg
Crefsource iref 0 0.5p
Xbias iref vbias vbn vbf vbb vbd ivar vcm vbias 0 bias

* Other bias lines' gate loads
XMtailn drainn vbn 0 0 sg13_lv_nmos w=550u l=0.5u ng=110
XMtailf drainf vbf 0 0 sg13_lv_nmos w=160u l=0.5u ng=32
XMtailb drainb vbb 0 0 sg13_lv_nmos w=200u l=0.5u ng=40
Vdrain drain 0 0.5
Rdrainn drain drainn 1
Rdrainf drain drainf 1
Rdrainb drain drainb 1
XCivar ivar 0 cparasitic c=20f
XCvcm vcm 0 cparasitic c=50f

* Follower outputs, 300 ohm source
Vsp sp 0 SIN(0.65 {amplitude} {fin})
Vsn sn 0 SIN(0.65 {-amplitude} {fin})
Rsp sp fol_p 300
Rsn sn fol_n 300
Cbp fol_p 0 80f $ buffer input (about 65 fF) and wiring on the same follower
Cbn fol_n 0 80f

Vfrequency frequency 0 {fin}

Xdut fol_p fol_n divclk vbd vcm vdd 0 divider
Cload divclk 0 20f

.control
save v(fol_p) v(fol_n) v(divclk) v(vdd) v(frequency) i(vdd)
save v(xdut.x1.xmaster.tail) v(xdut.x1.xslave.tail) v(xdut.x2.xmaster.tail) v(xdut.x2.xslave.tail)
save v(xdut.x3.xmaster.tail) v(xdut.x3.xslave.tail) v(vcm) v(vbd)
save @n.xdut.x1.xmaster.xmtail.nsg13_lv_nmos[vdss] @n.xdut.x1.xslave.xmtail.nsg13_lv_nmos[vdss]
save @n.xdut.x2.xmaster.xmtail.nsg13_lv_nmos[vdss] @n.xdut.x2.xslave.xmtail.nsg13_lv_nmos[vdss]
save @n.xdut.x3.xmaster.xmtail.nsg13_lv_nmos[vdss] @n.xdut.x3.xslave.xmtail.nsg13_lv_nmos[vdss]
op
let fin = v(frequency)
let tstop = 15n + 17.5*8/fin
tran 5p $&tstop 0 10p

* Measurements
* A failed meas leaves its vector as it was, so start each at a value that fails the figures.
let fin = v(frequency)[0]
let tsettle = 15n
let vhalf = v(vdd)[0]/2
let t1 = 0
let t2 = 0
let high_v = 0
let low_v = v(vdd)[0]
meas tran t1 when v(divclk)=$&vhalf rise=1 td=$&tsettle
meas tran t2 when v(divclk)=$&vhalf rise=17 td=$&tsettle
meas tran high_v max v(divclk) from=$&t1 to=$&t2
meas tran low_v min v(divclk) from=$&t1 to=$&t2
meas tran supply avg i(vdd) from=$&t1 to=$&t2
meas tran fol_max max v(fol_p) from=$&t1 to=$&t2
meas tran fol_min min v(fol_p) from=$&t1 to=$&t2

* Tail margins of the latches
let h1 = v(xdut.x1.xmaster.tail) - @n.xdut.x1.xmaster.xmtail.nsg13_lv_nmos[vdss]
let h2 = v(xdut.x1.xslave.tail) - @n.xdut.x1.xslave.xmtail.nsg13_lv_nmos[vdss]
let h3 = v(xdut.x2.xmaster.tail) - @n.xdut.x2.xmaster.xmtail.nsg13_lv_nmos[vdss]
let h4 = v(xdut.x2.xslave.tail) - @n.xdut.x2.xslave.xmtail.nsg13_lv_nmos[vdss]
let h5 = v(xdut.x3.xmaster.tail) - @n.xdut.x3.xmaster.xmtail.nsg13_lv_nmos[vdss]
let h6 = v(xdut.x3.xslave.tail) - @n.xdut.x3.xslave.xmtail.nsg13_lv_nmos[vdss]
meas tran m1 min h1 from=$&t1 to=$&t2
meas tran m2 min h2 from=$&t1 to=$&t2
meas tran m3 min h3 from=$&t1 to=$&t2
meas tran m4 min h4 from=$&t1 to=$&t2
meas tran m5 min h5 from=$&t1 to=$&t2
meas tran m6 min h6 from=$&t1 to=$&t2
let margins = vector(6)
let margins[0] = m1
let margins[1] = m2
let margins[2] = m3
let margins[3] = m4
let margins[4] = m5
let margins[5] = m6
let margin = vecmin(margins)
let worst_latch = 0
let k = 1
while k le 5
  if margins[k] lt margins[worst_latch]
    let worst_latch = k
  end
  let k = k + 1
end

* Tone cycles per divided cycle
* Take the mean divided period in tone periods: counting tone zero crossings between divided edges miscounts by one whenever an edge lands within a time step of a crossing.
let ratio = fin*(t2 - t1)/16

* Every divided period on its own, so that 7 and 9 in turn cannot pass as 8
let worst_error = 0
let previous = t1
let k = 2
while k le 17
  let edge = 0
  meas tran edge when v(divclk)=$&vhalf rise=$&k td=$&tsettle
  let error = abs(fin*(edge - previous) - 8)
  if error gt worst_error
    let worst_error = error
  end
  let previous = edge
  let k = k + 1
end

* Figures
let full = (high_v ge 0.9*v(vdd)[0]) and (low_v le 0.1*v(vdd)[0])
let steady = worst_error lt 0.25
let divide_ratio = ratio*full*steady
let period_error_cycles = worst_error
let input_mvpk = 1000*(fol_max - fol_min)/2
let supply_ma = -1000*supply
let tail_margin_mv = 1000*margin
let high_pct = 100*high_v/v(vdd)[0]
let low_pct = 100*low_v/v(vdd)[0]
echo "divide_ratio = $&divide_ratio"
echo "period_error_cycles = $&period_error_cycles"
echo "divclk_high_pct = $&high_pct"
echo "divclk_low_pct = $&low_pct"
echo "input_mvpk = $&input_mvpk"
echo "supply_ma = $&supply_ma"
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_margin_latch = $&worst_latch"
let vcm_v = v(vcm)[0]
let vbd_v = v(vbd)[0]
echo "vcm_v = $&vcm_v"
echo "vbd_v = $&vbd_v"
.endc
.end
