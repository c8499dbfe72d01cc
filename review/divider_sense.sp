divider_sense: divider with its buffer load, 0.4 Vpp clock at 4.5, 4.9 and 5.3 GHz
* ==============================================================================
* divider_sense.sp    Division of a 0.4 Vpp clock across the band
* ==============================================================================

.include corner.inc
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include benches/fixture.spice

.param vpp=0.4 fin=4.8e9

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
* Clock source, 100 ohm per side at VDD common mode
* ------------------------------------------------------------------------------

VP   sp  0  SIN({vdd} {vpp/4} {fin} 0 0 0)
VN   sn  0  SIN({vdd} {vpp/4} {fin} 0 0 180)
RP   sp  ckp 100
RN   sn  ckn 100

* ------------------------------------------------------------------------------
* Divider, its four buffer slices and their serializer load
* ------------------------------------------------------------------------------

XDIV ckp ckn ip in qp qn nb vclk vdd 0 divider

* The symmetric divider is metastable in simulation, so one latch node gets a
* small current pulse in place of noise.
Ikick 0 ip PULSE(0 20u 0.2n 20p 20p 100p 1)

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
save v(ip) v(in) v(qp) v(qn) v(ckp) v(ckn)

* ------------------------------------------------------------------------------
* One run per amplitude and frequency, measured over the last 3 ns
* ------------------------------------------------------------------------------

foreach atag 04
foreach ftag 45 49 53
  let amp = $atag/10
  let fclk = $ftag*1e8
  alterparam vpp = $&amp
  alterparam fin = $&fclk
  reset
  tran 1p 6n
  let vin = v(ckp)-v(ckn)
  meas tran vinpp pp vin from=3n to=6n > meas.log
  echo "vin_vpp_{$atag}_$ftag = $&vinpp"

  let did = v(ip)-v(in)
  let dq = v(qp)-v(qn)
  linearize did dq
  let first = 3000
  let last = length(did)-1
  let si = did[first,last] gt 0
  let sq = dq[first,last] gt 0
  let n = length(si)
  let ni = mean(si[1,n-1]*(1-si[0,n-2]))*(n-1)
  let nq = mean(sq[1,n-1]*(1-sq[0,n-2]))*(n-1)
  let expect = fclk/2*3e-9
  let divides = 0
  if abs(ni-expect) <= 1 & abs(nq-expect) <= 1
    let ta = -1
    let tb = -1
    let tq = -1
    meas tran ta when did=0 rise=1 from=3n > meas.log
    meas tran tb when did=0 rise=5 from=3n > meas.log
    meas tran tq when dq=0 rise=1 from=$&ta > meas.log
    let period = (tb-ta)/4
    let phase = (tq-ta)/period*360
    echo "phase_deg_{$atag}_$ftag = $&phase"
    if ta > 0 & tb > 0 & tq > 0 & abs(period*fclk/2-1) < 0.01 & phase > 60 & phase < 120
      let divides = 1
    end
  end
  echo "divides_{$atag}_$ftag = $&divides"
  destroy all
end
end
.endc

.end
