katydid-quad band bench
* ==============================================================================
* band.sp    Band edges with their bank codes, from power-up
* ==============================================================================

.include $ROOT/cells/katydid_quad.spice
.include $ROOT/benches/fixture.spice

.param code=0 edge=0
.param fin={(5.2-0.15*(code+edge))*1e9}
.param ramp=1n settle=8n cycles=20
.param tstop={ramp+settle+cycles*2/fin}
.csparam fin_cs={fin}
.csparam tstop_cs={tstop}
.csparam vdd_cs={vdd}
* Trapezoidal 4 ps steps at a reltol of 1e-3 gave the divider input within 0.1%
* and HD3 within 0.3 dB of gear at 2 ps and 1e-4 (band, ss_cold, code 0,
* edge 0) in half the time, where gear at 4 ps read them 1.4% and 2.2 dB low.
.option method=trap reltol=1e-3

* supply from a 1 ns ramp, bias and bank code
VDD   VDD 0 PWL(0 0 {ramp} {vdd})
IBIAS VDD IBIAS 100u
VB1   B1 0 PWL(0 0 {ramp} {vdd*floor(code/2)})
VB0   B0 0 PWL(0 0 {ramp} {vdd*(code-2*floor(code/2))})

* channel
XSRC INP INN clock_source fin={fin}
XDUT INP INN B1 B0 IBIAS P0 P1 P2 P3 VDD 0 katydid_quad
XL0  P0 VDD 0 serializer_load_gated
XL1  P1 VDD 0 serializer_load_gated
XL2  P2 VDD 0 serializer_load_gated
XL3  P3 VDD 0 serializer_load_gated

* symmetry breaker, stands in for noise in the divider
IKICK 0 XDUT.IP PULSE(0 20u 1.5n 20p 20p 100p 1)

.control
set num_threads=1
listing e > flat.txt
tran 4p $&tstop_cs 0 4p
write waves.raw v(p0) v(p1) v(p2) v(p3) v(xl0.g) v(xl1.g) v(xl2.g) v(xl3.g) v(xdut.tankp) v(xdut.tankn) v(vdd) i(vdd)
linearize
write stress.raw
echo "fin_hz $&fin_cs" > params.txt
echo "t_stop $&tstop_cs" >> params.txt
echo "vdd $&vdd_cs" >> params.txt
.endc
.end
