* buffer block bench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include circuits/bias.spice
.include circuits/buffer.spice

.param vsupply=1.20
.param fin=2.44g
.param amplitude=0.4
.temp 27
.options method=gear reltol=1e-4

* Supplies
* The bias block has a supply of its own, so supply_ma is the buffer's current alone.
Vdd vdd 0 {vsupply}
Vbias vbias 0 {vsupply}

* Bias block, enabled
* We use the bias block itself rather than ideal sources, because vcm and vbb move with the rppd corner.
Iref vbias iref 50u
Rrefsource iref 0 1meg
Crefsource iref 0 0.5p
Xbias iref vbias vbn vbf vbb vbd ivar vcm vbias 0 bias

* Other bias lines' gate loads
XMtailn drainn vbn 0 0 sg13_lv_nmos w=550u l=0.5u ng=110
XMtailf drainf vbf 0 0 sg13_lv_nmos w=160u l=0.5u ng=32
XMtaild draind vbd 0 0 sg13_lv_nmos w=280u l=0.5u ng=56
Vdrain drain 0 0.5
Rdrainn drain drainn 1
Rdrainf drain drainf 1
Rdraind drain draind 1
XCivar ivar 0 cparasitic c=20f
XCvcm vcm 0 cparasitic c=50f

* Follower outputs, 300 ohm source
Vsp sp 0 SIN(0.65 {amplitude} {fin})
Vsn sn 0 SIN(0.65 {-amplitude} {fin})
Rsp sp fol_p 300
Rsn sn fol_n 300
Cdp fol_p 0 60f $ divider input (about 45 fF) and wiring on the same follower
Cdn fol_n 0 60f
Vfrequency frequency 0 {fin}

Xdut fol_p fol_n outp outn vbb vcm vdd 0 buffer
Cloadp outp 0 100f
Cloadn outn 0 100f

.control
save v(fol_p) v(fol_n) v(outp) v(outn) v(vdd) v(frequency) i(vdd) v(xdut.tail)
save @n.xdut.xmtail.nsg13_lv_nmos[vdss]
op
let fin = v(frequency)
let tstop = 15n + 16/fin
tran 2p $&tstop 0 5p

* Measurements over 16 settled cycles
let fin = v(frequency)[0]
let tstart = 15n
let tend = tstart + 16/fin
let vout = v(outp) - v(outn)
let headroom = v(xdut.tail) - @n.xdut.xmtail.nsg13_lv_nmos[vdss]
meas tran out_max max vout from=$&tstart to=$&tend
meas tran out_min min vout from=$&tstart to=$&tend
meas tran cm_avg avg v(outp) from=$&tstart to=$&tend
meas tran supply avg i(vdd) from=$&tstart to=$&tend
meas tran fol_max max v(fol_p) from=$&tstart to=$&tend
meas tran fol_min min v(fol_p) from=$&tstart to=$&tend
meas tran margin min headroom from=$&tstart to=$&tend

* Figures
let swing_mvpp = 1000*(out_max - out_min)
let output_cm_v = cm_avg
let input_mvpk = 1000*(fol_max - fol_min)/2
let supply_ma = -1000*supply
let tail_margin_mv = 1000*margin
echo "swing_mvpp = $&swing_mvpp"
echo "output_cm_v = $&output_cm_v"
echo "input_mvpk = $&input_mvpk"
echo "supply_ma = $&supply_ma"
echo "tail_margin_mv = $&tail_margin_mv"

* Harmonics over the same 16 cycles
* linearize makes a new plot, so carry the window over in variables.
set window_start = $&tstart
set window_end = $&tend
set tone = $&fin
linearize vout
let tstart = $window_start
let tend = $window_end
let fin = $tone
let window = (time ge tstart) and (time lt tend)
let phase = 2*pi*fin*time
let weight = mean(window)
let a1 = 2*sqrt(mean(vout*cos(phase)*window)^2 + mean(vout*sin(phase)*window)^2)/weight
let a2 = 2*sqrt(mean(vout*cos(2*phase)*window)^2 + mean(vout*sin(2*phase)*window)^2)/weight
let a3 = 2*sqrt(mean(vout*cos(3*phase)*window)^2 + mean(vout*sin(3*phase)*window)^2)/weight
let hd2_dbc = 20*log10(a2/a1)
let hd3_dbc = 20*log10(a3/a1)
let tone_mvpk = 1000*a1
echo "tone_mvpk = $&tone_mvpk"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
