divider_buffers: divider and four pulse buffers with the serializer load, 1.4 Vpp at 4.8 GHz
* ==============================================================================
* divider_buffers.sp    Duty cycle, phases and current of the four outputs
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
VDL  vdl   0 {vdd}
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

XL0  p0 vdl 0 serializer_load
XL1  p1 vdl 0 serializer_load
XL2  p2 vdl 0 serializer_load
XL3  p3 vdl 0 serializer_load

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(ph1) v(ph2) v(xb0.z) i(VDD) i(VDP)
tran 1p 16.3n

* ------------------------------------------------------------------------------
* Window of 20 output cycles after 7 ns of settling
* ------------------------------------------------------------------------------

let vh = v(vdd)[0]/2
let per = 2/4.8e9
meas tran idiv avg i(VDD) from=7n to=15.333n > meas.log
meas tran ibuf avg i(VDP) from=7n to=15.333n > meas.log
let idiv_ma = -idiv*1000
let ibuf_ma = -ibuf*1000
echo "idiv_ma = $&idiv_ma"
echo "ibuf_ma = $&ibuf_ma"

* Every output must rise exactly once per output cycle in the window
let l0 = v(p0) - vh
let l1 = v(p1) - vh
let l2 = v(p2) - vh
let l3 = v(p3) - vh
linearize l0 l1 l2 l3
let counts_ok = 1
foreach out l0 l1 l2 l3
  let lv = $out
  let s = lv[7000,15333] gt 0
  let n = length(s)
  let nr = mean(s[1,n-1]*(1-s[0,n-2]))*(n-1)
  if nr < 19 | nr > 21
    let counts_ok = 0
  end
end
set counts = "$&counts_ok"
setplot tran1

if $counts = 0
  echo "in_order = 0"
else
  meas tran tref when v(p0)=$&vh rise=1 td=7n > meas.log
  let qerr = 0
  let in_order = 1
  let dmin = 100
  let dmax = 0
  let k = 0
  foreach out p0 p1 p2 p3
    let m = 1
    let dsum = 0
    let psum = 0
    while m <= 20
      let tr = -1
      let tf = -1
      meas tran tr when v($out)=$&vh rise=$&m td=$&tref > meas.log
      meas tran tf when v($out)=$&vh fall=1 td=$&tr > meas.log
      let dsum = dsum + (tf - tr)
      let psum = psum + (tr - tref - (m-1)*per)
      let m = m + 1
    end
    let duty = dsum/20/per*100
    let phase = psum/20/per*360
    if k = 0
      let phase0 = phase
    end
    let phase = phase - phase0
    let phase = phase - 360*floor(phase/360 + 0.125)
    echo "duty_pct_$out = $&duty"
    echo "phase_deg_$out = $&phase"
    if duty < dmin
      let dmin = duty
    end
    if duty > dmax
      let dmax = duty
    end
    let err = abs(phase - 90*k)
    if err > qerr
      let qerr = err
    end
    if err > 45
      let in_order = 0
    end
    let k = k + 1
  end
  echo "duty_min_pct = $&dmin"
  echo "duty_max_pct = $&dmax"
  echo "qerr_deg = $&qerr"
  echo "in_order = $&in_order"

  * NAND2 and output inverter edges of slice 0 in the tenth cycle
  meas tran tn when v(ph1)=$&vh rise=10 td=7n > meas.log
  meas tran tzf when v(xb0.z)=$&vh fall=1 td=$&tn > meas.log
  meas tran tor when v(p0)=$&vh rise=1 td=$&tzf > meas.log
  meas tran tp when v(ph2)=$&vh rise=1 td=$&tor > meas.log
  meas tran tzr when v(xb0.z)=$&vh rise=1 td=$&tp > meas.log
  meas tran tof when v(p0)=$&vh fall=1 td=$&tzr > meas.log
  let nand_fall_ps = (tzf-tn)*1e12
  let nand_rise_ps = (tzr-tp)*1e12
  let inv_rise_ps = (tor-tzf)*1e12
  let inv_fall_ps = (tof-tzr)*1e12
  let skew_ps = nand_fall_ps - nand_rise_ps + inv_rise_ps - inv_fall_ps
  echo "nand_fall_ps = $&nand_fall_ps"
  echo "nand_rise_ps = $&nand_rise_ps"
  echo "inv_rise_ps = $&inv_rise_ps"
  echo "inv_fall_ps = $&inv_fall_ps"
  echo "skew_ps = $&skew_ps"
end
.endc

.end
