katydid-quad tank headroom review
* ==============================================================================
* tank_headroom.sp    Tail headroom of the far end under full swing
* ==============================================================================

.include corner.inc
.include cells/gm_driver.spice
.include cells/line_tm2.spice
.include cells/tank_core.spice
.include cells/inductor_ct.spice
.include cells/divider.spice
.include cells/bias.spice

.param b1v=0 b0v=0 fin=5.125e9
.option method=gear reltol=1e-4

* supply, bias and bank code
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NB VGM VCG VCLK VMID VDD 0 bias
VB1   B1 0 {b1v*vdd}
VB0   B0 0 {b0v*vdd}

* receiver output stand-in, 1.3 Vpp differential at the band center
VIP GIP 0 SIN(0.9 0.325 {fin})
VIN GIN 0 SIN(0.9 -0.325 {fin})

* gm driver, line, tank and divider
XGM  GIP GIN LAP LAN NB VGM VDD 0 gm_driver
XLN  LAP LAN LBP LBN 0 line_tm2
XTK  LBP LBN TANKP TANKN B1 B0 NB VMID VDD 0 tank_core
XLT  TANKP TANKN VDD inductor_ct ldiff=5n
XDIV TANKP TANKN IP IN QP QN NB VCLK VDD 0 divider
IKICK 0 IP PULSE(0 20u 0.3n 20p 20p 100p 1)

.control
set num_threads=1
op
let saturation = @n.xtk.xmtp.nsg13_lv_nmos[vdss]
echo "cross_tail_vdsat = $&saturation"
let saturation = @n.xgm.xmt.nsg13_lv_nmos[vdss]
echo "gm_tail_vdsat = $&saturation"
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
  tran 4p 6n 0 2p
  meas tran cross_tail_min min v(xtk.xp) from=4n to=6n
  meas tran gm_tail_min min v(xgm.tail) from=4n to=6n
  meas tran bleed_min min v(lbp) from=4n to=6n
  let tank = v(tankp)-v(tankn)
  meas tran tank_vpp pp tank from=4n to=6n
  echo code{$code}_cross_tail_min_v = $&cross_tail_min
  echo code{$code}_gm_tail_min_v = $&gm_tail_min
  echo code{$code}_bleed_min_v = $&bleed_min
  echo code{$code}_tank_vpp = $&tank_vpp
  unlet cross_tail_min gm_tail_min bleed_min tank_vpp tank
end
.endc
.end
