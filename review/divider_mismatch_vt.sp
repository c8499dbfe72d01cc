divider_mismatch_vt: divider and four pulse slices with the serializer load, 1.2 Vpp at 4.8 GHz, threshold and mobility draws only
* ==============================================================================
* divider_mismatch_vt.sp    Quadrature error without length and width draws
* ==============================================================================

.include corner.inc
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include benches/fixture.spice

.param vpp=1.2 fin=4.8e9

* The kit's length and width draws are set to zero, so only the threshold and
* mobility draws remain. The draw sequence then differs from the full run.
.param sg13g2_lv_nmos_dl_mm=0 sg13g2_lv_nmos_dw_mm=0
.param sg13g2_lv_pmos_dl_mm=0 sg13g2_lv_pmos_dw_mm=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd   0 {vdd}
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

XDIV ckp ckn ip in qp qn nb vclk vdd 0 divider

* The kick only sets the start state. It is far below a mismatch draw.
Ikick 0 ip PULSE(0 20u 0.2n 20p 20p 100p 1)

XB0  ip in ph1 ph2 ph0 p0 nb vdd 0 pulse_buffer
XB1  qp qn ph2 ph3 ph1 p1 nb vdd 0 pulse_buffer
XB2  in ip ph3 ph0 ph2 p2 nb vdd 0 pulse_buffer
XB3  qn qp ph0 ph1 ph3 p3 nb vdd 0 pulse_buffer

XL0  p0 vdd 0 serializer_load
XL1  p1 vdd 0 serializer_load
XL2  p2 vdd 0 serializer_load
XL3  p3 vdd 0 serializer_load

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(ckp) v(ckn)
tran 2p 16.8n

* ------------------------------------------------------------------------------
* Window of 20 output cycles after 8 ns of settling
* ------------------------------------------------------------------------------

let vh = v(vdd)[0]/2
let per = 2/4.8e9
let vin = v(ckp)-v(ckn)
meas tran vinpp pp vin from=8n to=16.333n > meas.log
echo "vin_vpp = $&vinpp"

let l0 = v(p0) - vh
let l1 = v(p1) - vh
let l2 = v(p2) - vh
let l3 = v(p3) - vh
linearize l0 l1 l2 l3
let counts_ok = 1
foreach out l0 l1 l2 l3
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

* Mean rising-edge phase of each output. The shift of an output between
* cycles 1 to 10 and 11 to 20, against the clock, shows settling.
if $counts = 0
  echo "divides = 0"
else
  meas tran tref when v(p0)=$&vh rise=1 td=8n > meas.log
  let tstart = tref - 20p
  let qerr = 0
  let drift = 0
  let in_order = 1
  let k = 0
  foreach out p0 p1 p2 p3
    let m = 1
    let early = 0
    let late = 0
    while m <= 20
      let tr = -1
      meas tran tr when v($out)=$&vh rise=$&m td=$&tstart > meas.log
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
    if k = 0
      let phase0 = phase
    end
    let phase = phase - phase0
    let phase = phase - 360*floor(phase/360 + 0.125)
    let err = phase - 90*k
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
    let k = k + 1
  end
  echo "divides = $&in_order"
  echo "qerr_deg = $&qerr"
  echo "drift_deg = $&drift"
end
.endc

.end
