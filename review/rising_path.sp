rising_path: divider and four pulse slices as wired in the top cell, 1.49 Vpp at 4.8 GHz, crossing times and levels of every rising-path node of one mismatch draw
* ==============================================================================
* rising_path.sp    Rising-path crossings and rail levels of one draw
* ==============================================================================

.include corner.inc
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include benches/fixture.spice

* Clock as in divider_floor.sp, about 1.45 Vpp at the divider pins at ss_cold
.param vpp=1.49 fin=4.8e9

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd    0 {vdd}
VDV  vdiv   0 {vdd}
VSL  vslice 0 {vdd}
VDB  vbias  0 {vdd}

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
* Divider, slices and serializer load
* ------------------------------------------------------------------------------

* Kit instances in the order of divider_floor.sp, so a seed draws the same
* devices. The wire capacitors and the sources below draw nothing.
XDIV ckp ckn ip in qp qn nb vclk vdiv 0 divider

Ikick 0 ip PULSE(0 20u 0.2n 20p 20p 100p 1)

XB0  ip in ph1 ph2 ph0 p0 nb vslice 0 pulse_buffer
XB1  qp qn ph2 ph3 ph1 p1 nb vslice 0 pulse_buffer
XB2  in ip ph3 ph0 ph2 p2 nb vslice 0 pulse_buffer
XB3  qn qp ph0 ph1 ph3 p3 nb vslice 0 pulse_buffer

XL0  p0 vdd 0 serializer_load
XL1  p1 vdd 0 serializer_load
XL2  p2 vdd 0 serializer_load
XL3  p3 vdd 0 serializer_load

* wire loads of katydid_quad.spice
CWIP ip  0 5f
CWIN in  0 5f
CWQP qp  0 5f
CWQN qn  0 5f
CWH0 ph0 0 6f
CWH1 ph1 0 6f
CWH2 ph2 0 6f
CWH3 ph3 0 6f

* ------------------------------------------------------------------------------
* Latch pair read by each slice
* ------------------------------------------------------------------------------

* PHk rises at the rising crossing of pairk, and Pk-1 follows it.
EP0  pair0 0 ip in 1
EP1  pair1 0 qp qn 1
EP2  pair2 0 in ip 1
EP3  pair3 0 qn qp 1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(pair0) v(pair1) v(pair2) v(pair3)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(p0) v(p1) v(p2) v(p3)
+ v(xb0.y) v(xb0.y1) v(xb0.y2) v(xb0.ab) v(xb0.z)
+ v(xb1.y) v(xb1.y1) v(xb1.y2) v(xb1.ab) v(xb1.z)
+ v(xb2.y) v(xb2.y1) v(xb2.y2) v(xb2.ab) v(xb2.z)
+ v(xb3.y) v(xb3.y1) v(xb3.y2) v(xb3.ab) v(xb3.z)
* The run ends 0.4 ns later than divider_floor.sp, because at ss_cold the last
* output edge comes about 450 ps after the latch crossing that starts it.
tran 2p 17.2n
write waves.raw all

* ------------------------------------------------------------------------------
* Window of 20 output cycles after 8 ns of settling
* ------------------------------------------------------------------------------

let vsupply = v(vdd)[0]
let vh = vsupply/2
let per = 2/4.8e9
let wstart = 8e-9
let wstop = wstart + 20*per
echo "vdd = $&vsupply"

let vin = v(ckp)-v(ckn)
meas tran vinpp pp vin from=8n to=16.333n > meas.log
echo "vin_vpp = $&vinpp"

* ------------------------------------------------------------------------------
* Division, 19 to 21 rising edges of every output and latch pair
* ------------------------------------------------------------------------------

let l0 = v(p0) - vh
let l1 = v(p1) - vh
let l2 = v(p2) - vh
let l3 = v(p3) - vh
let i0 = v(pair0)
let i1 = v(pair1)
linearize l0 l1 l2 l3 i0 i1
let counts_ok = 1
foreach out l0 l1 l2 l3 i0 i1
  let lv = $out
  let s = lv[4000,8166] gt 0
  let n = length(s)
  let nr = mean(s[1,n-1]*(1-s[0,n-2]))*(n-1)
  if nr < 19 | nr > 21
    let counts_ok = 0
  end
end
echo "divides = $&counts_ok"
setplot tran1

* ------------------------------------------------------------------------------
* Lowest high and highest low of every node over the 20 cycles
* ------------------------------------------------------------------------------

* Slice nodes under plain names, so that the figures carry no dot
let ph_0 = v(ph0)
let ph_1 = v(ph1)
let ph_2 = v(ph2)
let ph_3 = v(ph3)
let p_0 = v(p0)
let p_1 = v(p1)
let p_2 = v(p2)
let p_3 = v(p3)
let y_0 = v(xb0.y)
let y_1 = v(xb1.y)
let y_2 = v(xb2.y)
let y_3 = v(xb3.y)
let y1_0 = v(xb0.y1)
let y1_1 = v(xb1.y1)
let y1_2 = v(xb2.y1)
let y1_3 = v(xb3.y1)
let y2_0 = v(xb0.y2)
let y2_1 = v(xb1.y2)
let y2_2 = v(xb2.y2)
let y2_3 = v(xb3.y2)
let ab_0 = v(xb0.ab)
let ab_1 = v(xb1.ab)
let ab_2 = v(xb2.ab)
let ab_3 = v(xb3.ab)
let z_0 = v(xb0.z)
let z_1 = v(xb1.z)
let z_2 = v(xb2.z)
let z_3 = v(xb3.z)

* Each one-period slice of the window gives one high and one low. A node that
* falls short of a rail in any cycle shows it here.
foreach node ip in qp qn y_0 y1_0 y2_0 ph_0 ab_0 z_0 p_0 y_1 y1_1 y2_1 ph_1 ab_1 z_1 p_1 y_2 y1_2 y2_2 ph_2 ab_2 z_2 p_2 y_3 y1_3 y2_3 ph_3 ab_3 z_3 p_3
  let high = 1e3
  let low = -1e3
  let m = 0
  while m < 20
    let from = wstart + m*per
    let to = from + per
    meas tran top max $node from=$&from to=$&to > meas.log
    meas tran bottom min $node from=$&from to=$&to > meas.log
    if top < high
      let high = top
    end
    if bottom > low
      let low = bottom
    end
    let m = m + 1
  end
  echo "high_v_$node = $&high"
  echo "low_v_$node = $&low"
end

* ------------------------------------------------------------------------------
* Mean crossing times after the latch crossing that starts each edge
* ------------------------------------------------------------------------------

* Slice k times its own Y, Y1, Y2 and PH from the rising crossing of pairk,
* and the Z and P of slice k-1, whose pulse that PHk starts, from the same
* crossing. CMOS nodes are timed at VDD/2. Y swings less than the rails and is
* timed at its own mid level, the mean of its low and high over the window.
* Each search starts a quarter period before the crossing of the node ahead,
* so that an edge is never taken from the cycle before or after. A measure
* that fails leaves -1 and clears measured_ok.
let measured_ok = 1
let back = per/4
let k = 0
while k < 4
  set slice = "$&k"
  let before = k - 1 + 4*(k = 0)
  set prior = "$&before"
  meas tran ytop max v(xb{$slice}.y) from=$&wstart to=$&wstop > meas.log
  meas tran ybottom min v(xb{$slice}.y) from=$&wstart to=$&wstop > meas.log
  let ymid = (ytop + ybottom)/2
  echo "mid_v_y_$slice = $&ymid"

  let sy = 0
  let sy1 = 0
  let sy2 = 0
  let sph = 0
  let sz = 0
  let sp = 0
  let m = 1
  while m <= 20
    let tl = -1
    meas tran tl when v(pair{$slice})=0 rise=$&m td=$&wstart > meas.log
    let ty = -1
    let start = tl - back
    meas tran ty when v(xb{$slice}.y)=$&ymid fall=1 td=$&start > meas.log
    let ty1 = -1
    let start = ty - back
    meas tran ty1 when v(xb{$slice}.y1)=$&vh rise=1 td=$&start > meas.log
    let ty2 = -1
    let start = ty1 - back
    meas tran ty2 when v(xb{$slice}.y2)=$&vh fall=1 td=$&start > meas.log
    let tph = -1
    let start = ty2 - back
    meas tran tph when v(ph{$slice})=$&vh rise=1 td=$&start > meas.log
    let tz = -1
    let start = tph - back
    meas tran tz when v(xb{$prior}.z)=$&vh fall=1 td=$&start > meas.log
    let tp = -1
    let start = tz - back
    meas tran tp when v(p{$prior})=$&vh rise=1 td=$&start > meas.log
    if tl < 0 | ty < 0 | ty1 < 0 | ty2 < 0 | tph < 0 | tz < 0 | tp < 0
      let measured_ok = 0
    end
    let sy = sy + ty - tl
    let sy1 = sy1 + ty1 - tl
    let sy2 = sy2 + ty2 - tl
    let sph = sph + tph - tl
    let sz = sz + tz - tl
    let sp = sp + tp - tl
    let m = m + 1
  end

  let ps = 1e12/20
  let at = sy*ps
  echo "at_ps_y_$slice = $&at"
  let at = sy1*ps
  echo "at_ps_y1_$slice = $&at"
  let at = sy2*ps
  echo "at_ps_y2_$slice = $&at"
  let at = sph*ps
  echo "at_ps_ph_$slice = $&at"
  let at = sz*ps
  echo "at_ps_z_$prior = $&at"
  let at = sp*ps
  echo "at_ps_p_$prior = $&at"
  let k = k + 1
end
echo "measured = $&measured_ok"
.endc

.end
