divider_clock: divider with its buffer load, clock of 1.0, 1.4 and 2.0 Vpp at 4.8 GHz
* ==============================================================================
* divider_clock.sp    Latch current, swing and division versus clock
* ==============================================================================

.include corner.inc
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include benches/fixture.spice

.param vpp=1.4 fin=4.8e9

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

VP   sp  0  SIN({vdd} {vpp/4} {fin} 0 0 0) AC 1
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

* A slice inverts, so each takes the complement of its phase, as in the top cell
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
save v(ip) v(in) v(qp) v(qn) v(ckp) v(ckn) v(vclk) i(VDD)
+ v(xdiv.gp) v(xdiv.gn) v(xdiv.t1) v(xdiv.sd1) v(xdiv.sh1) i(VP)

op
let vclk_op = v(vclk)
echo "vclk_v = $&vclk_op"

* Small-signal load of one clock port on the tank, at rest bias
ac lin 1 4.8e9 4.8e9
let yin = -i(VP)/v(ckp)
let cin_ff = imag(yin)/(2*pi*4.8e9)*1e15
let rin_kohm = 1/real(yin)/1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

* ------------------------------------------------------------------------------
* One run per clock amplitude, measured from 3 ns to 6 ns
* ------------------------------------------------------------------------------

foreach tag 10 14 20
  let amp = $tag/10
  alterparam vpp = $&amp
  reset
  tran 1p 6n

  meas tran isup avg i(VDD) from=3n to=6n > meas.log
  meas tran ipmax max v(ip) from=3n to=6n > meas.log
  meas tran ipmin min v(ip) from=3n to=6n > meas.log
  let cmode = (v(ip)+v(in))/2
  meas tran cmavg avg cmode from=3n to=6n > meas.log
  let vin = v(ckp)-v(ckn)
  meas tran vinpp pp vin from=3n to=6n > meas.log
  let latch_ma = -isup/2*1000
  let swing = ipmax-ipmin
  echo "latch_ma_$tag = $&latch_ma"
  echo "swing_v_$tag = $&swing"
  echo "cm_v_$tag = $&cmavg"
  echo "vin_vpp_$tag = $&vinpp"

  * Largest gate-source, gate-drain and drain-source voltage of the master
  * clock, data and load devices
  let vgs = abs(v(xdiv.gp)-v(xdiv.t1))
  let vgd = abs(v(xdiv.gp)-v(xdiv.sd1))
  let vds = abs(v(ip)-v(xdiv.sh1))
  let stress = vecmax(vgs)
  if vecmax(vgd) > stress
    let stress = vecmax(vgd)
  end
  if vecmax(vds) > stress
    let stress = vecmax(vds)
  end
  echo "stress_v_$tag = $&stress"

  * Division: both outputs cross zero once per output cycle and I leads Q
  * by a quarter cycle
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
  let divides = 0
  if ni >= 6 & ni <= 8 & nq >= 6 & nq <= 8
    let ta = -1
    let tb = -1
    let tq = -1
    meas tran ta when did=0 rise=1 from=3n > meas.log
    meas tran tb when did=0 rise=6 from=3n > meas.log
    meas tran tq when dq=0 rise=1 from=$&ta > meas.log
    let period = (tb-ta)/5
    let phase = (tq-ta)/period*360
    echo "phase_deg_$tag = $&phase"
    if ta > 0 & tb > 0 & tq > 0 & abs(period*2.4e9-1) < 0.01 & phase > 60 & phase < 120
      let divides = 1
    end
  end
  echo "divides_$tag = $&divides"
  destroy all
end
.endc

.end
