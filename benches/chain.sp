* chain: whole macro from enable, noise-level start
.include circuits/skirttrim.spice
.param code=0 en_on=0 noise_sigma=1u
.param t_enable=5n

* supply and bench rail
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* reference current: 50 uA from 1 Mohm and 0.5 pF
Iref bench iref 50u
Rref iref 0 1meg
Cref iref 0 0.5p

* enable, 100 ps edge through 1 kohm; en_on holds it high for the small-signal runs
Ven en_edge 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
Venhold en_drive en_edge {en_on*vdd}
Ren en_drive en 1k

* trim code, static, through 1 kohm
Vc0 code0_drive 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 code2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 code3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 code4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 code5_drive 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rc0 code0_drive code0 1k
Rc1 code1_drive code1 1k
Rc2 code2_drive code2 1k
Rc3 code3_drive code3 1k
Rc4 code4_drive code4 1k
Rc5 code5_drive code5 1k

* tuning voltage through 1 kohm
Vtune vtune_drive 0 0.6
Rtune vtune_drive vtune 1k

Xdut vdd 0 en code0 code1 code2 code3 code4 code5 vtune iref outp outn divclk skirttrim

* next-stage loads
Coutp outp 0 100f
Coutn outn 0 100f
Cdiv divclk 0 20f

* tank noise: Gaussian current at the tank's own .noise level, fixed sequence
Inoise tank_noise_p tank_noise_n dc 0 trrandom(2 20p 0 {noise_sigma} 0)
Rnp tank_noise_p xdut.tank_p 1m
Rnn tank_noise_n xdut.tank_n 1m

* small-signal probe across the tank
Itest xdut.tank_n xdut.tank_p dc 0 ac 1

* replica tail finger at the tails' gate voltage, for their saturation voltage
Ereplica replica_gate 0 xdut.vbn 0 1
Vreplica replica_drain 0 0.6
XMreplica replica_drain replica_gate 0 0 sg13_lv_nmos w=5u l=0.5u ng=1

.control
set wr_singlescale
set wr_vecnames
* 15 digits: a trrandom breakpoint can put two time points 1e-17 s apart, which 10 digits print as one
set numdgt=15

* passive tank: AC gives the loss, .noise the seed level at resonance
op
ac lin 201 1.6g 3.4g
let zdiff = v(xdut.tank_p)-v(xdut.tank_n)
let zmag = mag(zdiff)
let at_peak = zmag ge vecmax(zmag)
let zreal = real(zdiff)
let zimag = imag(zdiff)
wrdata tank_passive.txt zreal zimag
set passive = $curplot
noise v(xdut.tank_p,xdut.tank_n) Itest lin 201 1.6g 3.4g
setplot noise1
let seed_density = vecmax(inoise_spectrum * {$passive}.at_peak)
wrdata tank_noise.txt inoise_spectrum onoise_spectrum
* a 20 ps draw spreads that density over 25 GHz
let sigma = seed_density * sqrt(25g)
let sigma_na = sigma * 1e9
echo "seed_na_rms = $&sigma_na"

* enabled, not yet oscillating: small-signal loop gain
alterparam en_on=1
reset
op
ac lin 201 1.6g 3.4g
let zdiff = v(xdut.tank_p)-v(xdut.tank_n)
let zreal = real(zdiff)
let zimag = imag(zdiff)
wrdata tank_active.txt zreal zimag
alterparam en_on=0
alterparam noise_sigma=$&noise1.sigma
reset

* start-up from enable
save v(xdut.tank_p) v(xdut.tank_n) v(outp) v(outn) v(divclk) v(xdut.xcore.xpair.source_p) v(xdut.xcore.xpair.source_n) i(Vdd) @n.xmreplica.nsg13_lv_nmos[vdss]
save v(xdut.xbuffer.tail) @n.xdut.xbuffer.xmtail.nsg13_lv_nmos[vdss]
save v(xdut.xdivider.x1.xmaster.tail) @n.xdut.xdivider.x1.xmaster.xmtail.nsg13_lv_nmos[vdss]
save v(xdut.xdivider.x1.xslave.tail) @n.xdut.xdivider.x1.xslave.xmtail.nsg13_lv_nmos[vdss]
save v(xdut.xdivider.x2.xmaster.tail) @n.xdut.xdivider.x2.xmaster.xmtail.nsg13_lv_nmos[vdss]
save v(xdut.xdivider.x2.xslave.tail) @n.xdut.xdivider.x2.xslave.xmtail.nsg13_lv_nmos[vdss]
save v(xdut.xdivider.x3.xmaster.tail) @n.xdut.xdivider.x3.xmaster.xmtail.nsg13_lv_nmos[vdss]
save v(xdut.xdivider.x3.xslave.tail) @n.xdut.xdivider.x3.xslave.xmtail.nsg13_lv_nmos[vdss]
save v(vdd) v(code0) v(code5) v(xdut.fol_p) v(xdut.fol_n) v(xdut.xcore.xvaractor.gate_p) v(xdut.xcore.xvaractor.gate_n)
save v(xdut.xcore.xvaractor.channel) v(xdut.xcore.xbank.side_p0) v(xdut.xcore.xbank.side_n0)
save v(xdut.xcore.xbank.side_p5) v(xdut.xcore.xbank.side_n5)
* 1 ns past the settled window's end, which 15 digits print just short of 250 ns
tran 20p 251n
let tank = v(xdut.tank_p)-v(xdut.tank_n)
let out = v(outp)-v(outn)
let supply = -i(Vdd)
let source_p = v(xdut.xcore.xpair.source_p)
let source_n = v(xdut.xcore.xpair.source_n)
let vdsat = @n.xmreplica.nsg13_lv_nmos[vdss]
let divided = v(divclk)
wrdata chain.txt tank out divided supply source_p source_n vdsat
* CML tails: drain voltage and the device's own saturation voltage
let buffer_vds = v(xdut.xbuffer.tail)
let buffer_vdsat = @n.xdut.xbuffer.xmtail.nsg13_lv_nmos[vdss]
let latch1m_vds = v(xdut.xdivider.x1.xmaster.tail)
let latch1m_vdsat = @n.xdut.xdivider.x1.xmaster.xmtail.nsg13_lv_nmos[vdss]
let latch1s_vds = v(xdut.xdivider.x1.xslave.tail)
let latch1s_vdsat = @n.xdut.xdivider.x1.xslave.xmtail.nsg13_lv_nmos[vdss]
let latch2m_vds = v(xdut.xdivider.x2.xmaster.tail)
let latch2m_vdsat = @n.xdut.xdivider.x2.xmaster.xmtail.nsg13_lv_nmos[vdss]
let latch2s_vds = v(xdut.xdivider.x2.xslave.tail)
let latch2s_vdsat = @n.xdut.xdivider.x2.xslave.xmtail.nsg13_lv_nmos[vdss]
let latch3m_vds = v(xdut.xdivider.x3.xmaster.tail)
let latch3m_vdsat = @n.xdut.xdivider.x3.xmaster.xmtail.nsg13_lv_nmos[vdss]
let latch3s_vds = v(xdut.xdivider.x3.xslave.tail)
let latch3s_vdsat = @n.xdut.xdivider.x3.xslave.xmtail.nsg13_lv_nmos[vdss]
wrdata cml.txt buffer_vds buffer_vdsat latch1m_vds latch1m_vdsat latch1s_vds latch1s_vdsat latch2m_vds latch2m_vdsat latch2s_vds latch2s_vdsat latch3m_vds latch3m_vdsat latch3s_vds latch3s_vdsat
* gate-oxide voltages of the thin-oxide devices on the tank
let pair_gs_p = v(xdut.tank_p) - v(xdut.xcore.xpair.source_p)
let pair_gs_n = v(xdut.tank_n) - v(xdut.xcore.xpair.source_n)
let pair_gd_p = v(xdut.tank_p) - v(vdd)
let pair_gd_n = v(xdut.tank_n) - v(vdd)
let follower_gs_p = v(xdut.tank_p) - v(xdut.fol_p)
let follower_gs_n = v(xdut.tank_n) - v(xdut.fol_n)
let varactor_p = v(xdut.xcore.xvaractor.gate_p) - v(xdut.xcore.xvaractor.channel)
let varactor_n = v(xdut.xcore.xvaractor.gate_n) - v(xdut.xcore.xvaractor.channel)
let switch0_p = v(xdut.xcore.xbank.side_p0) - v(code0)
let switch0_n = v(xdut.xcore.xbank.side_n0) - v(code0)
let switch5_p = v(xdut.xcore.xbank.side_p5) - v(code5)
let switch5_n = v(xdut.xcore.xbank.side_n5) - v(code5)
wrdata oxide.txt pair_gs_p pair_gs_n pair_gd_p pair_gd_n follower_gs_p follower_gs_n varactor_p varactor_n switch0_p switch0_n switch5_p switch5_n
.endc
.end
