quadrature: divider and four pulse slices with the serializer load, 1.2 Vpp at 4.8 GHz, no mismatch draw
* ==============================================================================
* quadrature.sp    Edge phases of the divider and slices at one corner
* ==============================================================================

.include corner.inc
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include benches/fixture.spice

.param vpp=1.2 fin=4.8e9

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

* The tank drives the divider with a sine, and the 40-seed runs of
* divider_mismatch.sp used this source, so the two stay comparable.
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

* reltol of 1e-3 with a 5 ps step limit halves the run time against 1e-4 and
* 2 ps, and moved a 1-sigma phase shift by at most 12% at ss_cold.
.option method=gear reltol=1e-3

.control
set num_threads=1
save v(vdd) v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn) v(ph0) v(ph1) v(ph2) v(ph3) v(p0) v(p1) v(p2) v(p3)

* perturbation

* 4 ns of settling, then 20 output cycles and a margin
tran 2p 12.6n 0 5p
write quadrature.raw
.endc

.end
