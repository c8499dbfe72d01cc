katydid-quad bias settling review
* ==============================================================================
* bias_settling.sp    Bias nodes against time after the supply ramp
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

.param code=2 edge=0
.param fin={(5.2-0.15*(code+edge))*1e9}
.param ramp=1n
.option method=gear reltol=1e-4

* supply from a 1 ns ramp, bias and bank code
VDD   VDD 0 PWL(0 0 {ramp} {vdd})
IBIAS VDD IBIAS 100u
VB1   B1 0 PWL(0 0 {ramp} {vdd*floor(code/2)})
VB0   B0 0 PWL(0 0 {ramp} {vdd*(code-2*floor(code/2))})

* delivery path with every bias load in place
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
CWTP TANKP 0 6f
CWTN TANKN 0 6f

* pulse slice stand-in and symmetry breaker
CSIP IP 0 20f
CSIN IN 0 20f
CSQP QP 0 20f
CSQN QN 0 20f
IKICK 0 IP PULSE(0 20u 1.5n 20p 20p 100p 1)

.control
set num_threads=1
tran 2p 30n 0 2p
linearize
write bias.raw v(nbn) v(nbg) v(nb) v(vgm) v(vcg) v(vclk) v(vmid) v(xdiv.gp) v(xgm.gp) v(xgm.gn)

* Each node is averaged over 1 ns windows to remove the clock ripple. A node
* has settled when every window from 6 ns on is within 1% of the last one.
let step = 2e-12
let span = floor(1e-9/step)
let last = length(time)-1
foreach node nbn nbg nb vgm vcg vclk vmid xdiv.gp
  let value = v($node)
  let final = mean(value[last-span,last])
  let early = mean(value[floor(6e-9/step),floor(6e-9/step)+span])
  let moved = 100*(early-final)/final
  let worst = 0
  let start = floor(6e-9/step)
  while start < last-span
    let window = mean(value[start,start+span])
    let offset = abs(100*(window-final)/final)
    if offset > worst
      let worst = offset
    end
    let start = start+span
  end
  echo "bias_{$node}_v = $&final"
  echo "bias_{$node}_offset_after_6ns_pct = $&worst"
end
.endc
.end
