katydid-quad tank center review
* ==============================================================================
* tank_centers.sp    Tank center and Q at each bank code
* ==============================================================================

.include corner.inc
.include cells/gm_driver.spice
.include cells/line_tm2.spice
.include cells/tank_core.spice
.include cells/inductor_ct.spice
.include cells/divider.spice
.include cells/bias.spice
.include cells/bias_far.spice

.param b1v=1 b0v=0

* supply, bias and bank code
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF   NB VCLK VMID VDD 0 bias_far
CWNB  NB 0 390f
VB1   B1 0 {b1v*vdd}
VB0   B0 0 {b0v*vdd}

* receiver output stand-in, 1 V differential small signal
VIP GIP 0 DC 1.2 AC 0.5
VIN GIN 0 DC 1.2 AC -0.5

* gm driver, line with current probes at the far end, tank
XGM  GIP GIN DP DN NBG VGM VDD 0 gm_driver
XLN  DP DN LBP LBN 0 line_tm2
VFP  LBP SP 0
VFN  LBN SN 0
XTK  SP SN TANKP TANKN B1 B0 NB VMID VDD 0 tank_core
XLT  TANKP TANKN VDD inductor_ct ldiff=6.7n
XDIV TANKP TANKN IP IN QP QN NB VCLK VDD 0 divider

.control
set num_threads=1
* tank center, boosted Q and peak impedance at each code
foreach code 0 1 2 3
  if $code = 0
    alterparam b1v=0
    alterparam b0v=0
  end
  if $code = 1
    alterparam b1v=0
    alterparam b0v=1
  end
  if $code = 2
    alterparam b1v=1
    alterparam b0v=0
  end
  if $code = 3
    alterparam b1v=1
    alterparam b0v=1
  end
  reset
  ac lin 301 3.5g 6.5g
  let tank = mag(v(tankp)-v(tankn))
  let farend = mag((i(vfp)-i(vfn))/2)
  let ztank = tank/farend
  meas ac peak max tank
  meas ac center max_at tank
  meas ac zpeak max ztank
  let edge = peak/sqrt(2)
  meas ac low when tank=edge rise=1
  meas ac high when tank=edge fall=1
  let ghz = center/1e9
  let quality = center/(high-low)
  echo code{$code}_center_ghz = $&ghz
  echo code{$code}_q = $&quality
  echo code{$code}_ztank_ohm = $&zpeak
  unlet peak center low high ghz quality zpeak
end
.endc
.end
