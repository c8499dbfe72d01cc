katydid-quad tank headroom review
* ==============================================================================
* tank_headroom.sp    Tail headroom of the far end under full swing
* ==============================================================================

.include corner.inc
.include cells/receiver.spice
.include cells/inductor_ct.spice
.include cells/gm_driver.spice
.include cells/line_tm2.spice
.include cells/tank_core.spice
.include cells/divider.spice
.include cells/bias.spice
.include cells/bias_far.spice
.include benches/fixture.spice

.param code=0
.param b1v=0 b0v=0 fin=5.125e9
.option method=gear reltol=1e-4

* supply, bias and bank code
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
VB1   B1 0 {b1v*vdd}
VB0   B0 0 {b0v*vdd}

* delivery path, input at the code's band center
XSRC INP INN clock_source fin={fin}
XRX  INP INN RXP RXN NBN VCG VDD 0 receiver
XGM  RXP RXN LAP LAN NBG VGM VDD 0 gm_driver
XLN  LAP LAN LBP LBN 0 line_tm2
XTK  LBP LBN TANKP TANKN B1 B0 NB VMID VDD 0 tank_core
XLT  TANKP TANKN VDD inductor_ct ldiff=6.7n
XDIV TANKP TANKN IP IN QP QN NB VCLK VDD 0 divider
XBI  IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF  NB VCLK VMID VDD 0 bias_far
CWNB NB 0 390f
CSIP IP 0 20f
CSIN IN 0 20f
CSQP QP 0 20f
CSQN QN 0 20f
IKICK 0 IP PULSE(0 20u 0.3n 20p 20p 100p 1)

.control
set num_threads=1
op
let cross_vdsat = @n.xtk.xmxt.nsg13_lv_nmos[vdss]
let gm_vdsat = @n.xgm.xmt.nsg13_lv_nmos[vdss]
echo "cross_tail_vdsat = $&cross_vdsat"
echo "gm_tail_vdsat = $&gm_vdsat"
set crossvdsat = "$&cross_vdsat"
set gmvdsat = "$&gm_vdsat"

* each code at its band center, last 2 ns of 8 ns
foreach code 0 1 2 3
  if $code = 0
    alterparam b1v=0
    alterparam b0v=0
    alterparam fin=5.125e9
  end
  if $code = 1
    alterparam b1v=0
    alterparam b0v=1
    alterparam fin=4.975e9
  end
  if $code = 2
    alterparam b1v=1
    alterparam b0v=0
    alterparam fin=4.825e9
  end
  if $code = 3
    alterparam b1v=1
    alterparam b0v=1
    alterparam fin=4.675e9
  end
  reset
  tran 4p 8n 0 2p
  meas tran cross_tail_min min v(xtk.xt) from=6n to=8n
  meas tran gm_tail_min min v(xgm.tail) from=6n to=8n
  meas tran bleed_min min v(lbp) from=6n to=8n
  let tank = v(tankp)-v(tankn)
  meas tran tank_vpp pp tank from=6n to=8n
  let cross_margin = cross_tail_min-$crossvdsat
  let gm_margin = gm_tail_min-$gmvdsat
  echo code{$code}_cross_tail_min_v = $&cross_tail_min
  echo code{$code}_cross_tail_margin_v = $&cross_margin
  echo code{$code}_gm_tail_min_v = $&gm_tail_min
  echo code{$code}_gm_tail_margin_v = $&gm_margin
  echo code{$code}_bleed_min_v = $&bleed_min
  echo code{$code}_tank_vpp = $&tank_vpp
  unlet cross_tail_min gm_tail_min bleed_min tank_vpp tank cross_margin gm_margin
end
.endc
.end
