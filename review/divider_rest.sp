divider_rest: divider with its buffer load, clock stopped at VDD after 12 cycles
* ==============================================================================
* divider_rest.sp    Divider state with the clock at rest
* ==============================================================================

.include corner.inc
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include benches/fixture.spice

.param vpp=1.4 fin=4.8e9 tstop=2.5n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd   0 {vdd}
VDP  vdp   0 {vdd}
VDB  vbias 0 {vdd}

* Mirror gate and clock bias as the bias cell makes them
IB   vbias nb   25u
XMB  nb    nb   0  0 sg13_lv_nmos w=2u l=0.5u
IR   vbias vclk 25u
XMR  vclk  vclk vr 0 sg13_lv_nmos w=1u l=0.2u
XRR  vr    0    0 rppd w=0.5u l=15u b=0

* ------------------------------------------------------------------------------
* Clock source, 100 ohm per side, stopped at VDD after 12 cycles
* ------------------------------------------------------------------------------

BP   sp  0  V = {vdd} + {vpp/4}*sin(2*pi*{fin}*time)*(time < {tstop} ? 1 : 0)
BN   sn  0  V = {vdd} - {vpp/4}*sin(2*pi*{fin}*time)*(time < {tstop} ? 1 : 0)
RP   sp  ckp 100
RN   sn  ckn 100

* ------------------------------------------------------------------------------
* Divider, its four buffer slices and their serializer load
* ------------------------------------------------------------------------------

XDIV ckp ckn ip in qp qn nb vclk vdd 0 divider

* The symmetric divider is metastable in simulation, so one latch node gets a
* small current pulse in place of noise.
Ikick 0 ip PULSE(0 20u 0.2n 20p 20p 100p 1)

* A second pulse after the stop checks that the rest state recovers
Ikick2 0 qp PULSE(0 40u 4n 20p 20p 100p 1)

* A static offset into one latch node stands in for mismatch. Without it the
* divider can rest exactly balanced, a metastable state that passes falsely.
Ioffset 0 in 5u

* Each slice compares both outputs of one latch, as in the top cell
XB0  ip in ph1 ph2 ph0 p0 nb vdp 0 pulse_buffer
XB1  qp qn ph2 ph3 ph1 p1 nb vdp 0 pulse_buffer
XB2  in ip ph3 ph0 ph2 p2 nb vdp 0 pulse_buffer
XB3  qn qp ph0 ph1 ph3 p3 nb vdp 0 pulse_buffer

XL0  p0 vdp 0 serializer_load
XL1  p1 vdp 0 serializer_load
XL2  p2 vdp 0 serializer_load
XL3  p3 vdp 0 serializer_load

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
tran 2p 12n

* ------------------------------------------------------------------------------
* Rest state from 7 ns to 12 ns
* ------------------------------------------------------------------------------

let did = v(ip)-v(in)
let dq = v(qp)-v(qn)
meas tran ipp pp did from=7n to=12n > meas.log
meas tran qpp pp dq from=7n to=12n > meas.log
meas tran iavg avg did from=7n to=12n > meas.log
meas tran qavg avg dq from=7n to=12n > meas.log
let ipp_mv = ipp*1000
let qpp_mv = qpp*1000
echo "rest_ipp_mv = $&ipp_mv"
echo "rest_qpp_mv = $&qpp_mv"
echo "rest_i_v = $&iavg"
echo "rest_q_v = $&qavg"

* Static when both outputs move less than 5 mV and each holds at least 0.1 V
* differential, so a balanced rest does not count. Otherwise twice the
* free-running rate must reach 6.7 GHz, 1.27 times the highest code 0 tank
* center (ff_cold).
set rest_ok = 0
if ipp < 5e-3 & qpp < 5e-3 & abs(iavg) > 0.1 & abs(qavg) > 0.1
  set rest_ok = 1
  echo "rest_static = 1"
else
  echo "rest_static = 0"
  linearize did
  let first = 3500
  let last = length(did)-1
  let si = did[first,last] gt 0
  let n = length(si)
  let ni = mean(si[1,n-1]*(1-si[0,n-2]))*(n-1)
  let ta = -1
  let tb = -1
  meas tran ta when did=0 rise=1 from=7n > meas.log
  meas tran tb when did=0 rise=$&ni from=7n > meas.log
  let ffree = (ni-1)/(tb-ta)
  let free_ghz = ffree/1e9
  let double_ghz = 2*free_ghz
  echo "free_ghz = $&free_ghz"
  echo "double_ghz = $&double_ghz"
  if double_ghz >= 6.7
    set rest_ok = 1
  end
end
echo "rest_ok = $rest_ok"
.endc

.end
