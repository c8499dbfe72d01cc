divider_floor: divider and four pulse slices with the serializer load, 1.45 Vpp at 4.8 GHz, latch and output phases of one mismatch draw
* ==============================================================================
* divider_floor.sp    Latch and output quadrature of one mismatch draw
* ==============================================================================

.include corner.inc
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include benches/fixture.spice

* The channel gives the divider about 1.45 Vpp at ss_cold, code 2, 4.8 GHz.
* The source amplitude is set so that vin_vpp reads that at the clock pins.
.param vpp=1.49 fin=4.8e9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* Divider and slices each on their own source, to split the supply power
VDD  vdd   0 {vdd}
VDV  vdiv  0 {vdd}
VSL  vslice 0 {vdd}
VDB  vbias 0 {vdd}

* Mirror gate and clock bias as the bias cell makes them
IB   vbias nb   25u
XMB  nb    nb   0   0   sg13_lv_nmos w=2u l=0.5u
IR   vbias vclk 25u
XMR  vclk  vclk vr  0   sg13_lv_nmos w=1u l=0.2u
XRR  vr    0    0   rppd w=0.5u l=15u b=0

* ------------------------------------------------------------------------------
* Clock source, 100 ohm per side at VDD common mode
* ------------------------------------------------------------------------------

VP   sp  0  SIN({vdd} {vpp/4} {fin} 0 0 0)
VN   sn  0  SIN({vdd} {vpp/4} {fin} 0 0 180)
RP   sp  ckp 100
RN   sn  ckn 100

* ------------------------------------------------------------------------------
* Divider, its four slices and their serializer load
* ------------------------------------------------------------------------------

* Instance order as in divider_mismatch.sp, so a seed draws the same devices
XDIV ckp ckn ip in qp qn nb vclk vdiv 0 divider

* The kick only sets the start state. It is far below a mismatch draw.
Ikick 0 ip PULSE(0 20u 0.2n 20p 20p 100p 1)

XB0  ip in ph1 ph2 ph0 p0 nb vslice 0 pulse_buffer
XB1  qp qn ph2 ph3 ph1 p1 nb vslice 0 pulse_buffer
XB2  in ip ph3 ph0 ph2 p2 nb vslice 0 pulse_buffer
XB3  qn qp ph0 ph1 ph3 p3 nb vslice 0 pulse_buffer

XL0  p0 vdd 0 serializer_load
XL1  p1 vdd 0 serializer_load
XL2  p2 vdd 0 serializer_load
XL3  p3 vdd 0 serializer_load

* ------------------------------------------------------------------------------
* Latch differences, each named after the output whose rising edge it starts
* ------------------------------------------------------------------------------

* Pk rises as PH(k+1) rises, which follows the rising crossing of the latch
* pair read by slice k+1, so lat0 is QP-QN and lat3 is IP-IN.
EL0  lat0 0 qp qn 1
EL1  lat1 0 in ip 1
EL2  lat2 0 qn qp 1
EL3  lat3 0 ip in 1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn)
+ v(lat0) v(lat1) v(lat2) v(lat3) i(vdv) i(vsl) i(vdd)
tran 2p 16.8n
write waves.raw v(p0) v(p1) v(p2) v(p3) v(ip) v(in) v(qp) v(qn) v(ckp) v(ckn)

* ------------------------------------------------------------------------------
* Window of 20 output cycles after 8 ns of settling
* ------------------------------------------------------------------------------

let vh = v(vdd)[0]/2
let per = 2/4.8e9
let vin = v(ckp)-v(ckn)
meas tran vinpp pp vin from=8n to=16.333n > meas.log
echo "vin_vpp = $&vinpp"
let vlatch = v(ip)-v(in)
meas tran latchpp pp vlatch from=8n to=16.333n > meas.log
echo "latch_vpp = $&latchpp"

* Supply power of the divider, the slices and the serializer gates
let vsupply = v(vdd)[0]
meas tran idiv avg i(vdv) from=8n to=16.333n > meas.log
meas tran islice avg i(vsl) from=8n to=16.333n > meas.log
meas tran iload avg i(vdd) from=8n to=16.333n > meas.log
let divider_mw = -idiv*vsupply*1e3
let slices_mw = -islice*vsupply*1e3
let load_mw = -iload*vsupply*1e3
echo "divider_mw = $&divider_mw"
echo "slices_mw = $&slices_mw"
echo "load_mw = $&load_mw"

let l0 = v(p0) - vh
let l1 = v(p1) - vh
let l2 = v(p2) - vh
let l3 = v(p3) - vh
let i0 = v(lat0)
let i3 = v(lat3)
linearize l0 l1 l2 l3 i0 i3
let counts_ok = 1
foreach out l0 l1 l2 l3 i0 i3
  let lv = $out
  let s = lv[4000,8166] gt 0
  let n = length(s)
  let nr = mean(s[1,n-1]*(1-s[0,n-2]))*(n-1)
  if nr < 19 | nr > 21
    let counts_ok = 0
  end
end
set counts = "$&counts_ok"
setplot tran1

* ------------------------------------------------------------------------------
* Mean rising-edge phase of the latch differences, then of the outputs
* ------------------------------------------------------------------------------

* The latch edges are referred to lat0 and the outputs to P0. A measure that
* fails leaves tr at -1 and clears measured_ok.
let measured_ok = 1
if $counts = 0
  echo "divides = 0"
else
  let k = 0
  foreach out lat0 lat1 lat2 lat3 p0 p1 p2 p3
    if k < 4
      let level = 0
    else
      let level = vh
    end
    if k = 0 | k = 4
      meas tran tref when v($out)=$&level rise=1 td=8n > meas.log
      let tstart = tref - 20p
      let qerr = 0
      let drift = 0
      let in_order = 1
    end
    let m = 1
    let early = 0
    let late = 0
    while m <= 20
      let tr = -1
      meas tran tr when v($out)=$&level rise=$&m td=$&tstart > meas.log
      if tr < 0
        let measured_ok = 0
      end
      let offset = tr - tref - (m-1)*per
      if m <= 10
        let early = early + offset
      else
        let late = late + offset
      end
      let m = m + 1
    end
    let phase = (early+late)/20/per*360
    let shift = abs(late-early)/10/per*360
    if k = 0 | k = 4
      let phase0 = phase
    end
    let phase = phase - phase0
    let phase = phase - 360*floor(phase/360 + 0.125)
    let err = phase - 90*(k-4*floor(k/4))
    echo "offset_deg_$out = $&err"
    if abs(err) > qerr
      let qerr = abs(err)
    end
    if abs(err) > 45
      let in_order = 0
    end
    if shift > drift
      let drift = shift
    end
    if k = 3
      echo "latch_qerr_deg = $&qerr"
      echo "latch_drift_deg = $&drift"
      echo "latch_in_order = $&in_order"
    end
    if k = 7
      echo "divides = $&in_order"
      echo "qerr_deg = $&qerr"
      echo "drift_deg = $&drift"
    end
    let k = k + 1
  end
end
echo "measured = $&measured_ok"
.endc

.end
