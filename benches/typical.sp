katydid-quad typical bench
* ==============================================================================
* typical.sp    Channel at 4.8 GHz, bank code 2
* ==============================================================================

.include $ROOT/cells/katydid_quad.spice
.include $ROOT/benches/fixture.spice

.param fin=4.8e9 code=2
.param settle=5n cycles=20
.param tstop={settle+cycles*2/fin}
.csparam fin_cs={fin}
.csparam tstop_cs={tstop}
.csparam vdd_cs={vdd}
* Trapezoidal 4 ps steps at a reltol of 1e-3 put the edges within 0.02 degrees
* of gear at 2 ps and 1e-4 (two mismatch seeds at ss_cold) in half the time.
.option method=trap reltol=1e-3

* supply, bias and bank code
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
VB1   B1 0 {vdd*floor(code/2)}
VB0   B0 0 {vdd*(code-2*floor(code/2))}

* channel
XSRC INP INN clock_source fin={fin}
XDUT INP INN B1 B0 IBIAS P0 P1 P2 P3 VDD 0 katydid_quad
XL0  P0 VDD 0 serializer_load
XL1  P1 VDD 0 serializer_load
XL2  P2 VDD 0 serializer_load
XL3  P3 VDD 0 serializer_load

* symmetry breaker, stands in for noise in the divider
IKICK 0 XDUT.IP PULSE(0 20u 0.3n 20p 20p 100p 1)

.control
set num_threads=1
listing e > flat.txt
tran 4p $&tstop_cs 0 4p
write waves.raw v(p0) v(p1) v(p2) v(p3) v(xdut.tankp) v(xdut.tankn) v(vdd) i(vdd)
linearize
write stress.raw
echo "fin_hz $&fin_cs" > params.txt
echo "t_stop $&tstop_cs" >> params.txt
echo "vdd $&vdd_cs" >> params.txt
.endc
.end
