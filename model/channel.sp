katydid-quad model, channel at 4.8 GHz for the comparison
* ==============================================================================
* channel.sp    Whole channel from power-up, code 2, 4.8 GHz
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/katydid_quad.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=2 fin=4.8e9
.param ramp=1n settle=8n cycles=16
.param tstop={ramp+settle+cycles/fin}
.csparam tstop_cs={tstop}
* Trapezoidal 4 ps steps at a reltol of 1e-3, as in the band bench.
.option method=trap reltol=1e-3

* supply from a 1 ns ramp, bias and bank code
VDD   VDD 0 PWL(0 0 {ramp} {vdd})
IBIAS VDD IBIAS 100u
VB1   B1 0 PWL(0 0 {ramp} {vdd*floor(code/2)})
VB0   B0 0 PWL(0 0 {ramp} {vdd*(code-2*floor(code/2))})

* channel
XSRC INP INN clock_source fin={fin}
XDUT INP INN B1 B0 IBIAS P0 P1 P2 P3 VDD 0 katydid_quad
XL0  P0 VDD 0 serializer_load
XL1  P1 VDD 0 serializer_load
XL2  P2 VDD 0 serializer_load
XL3  P3 VDD 0 serializer_load

* symmetry breaker, stands in for noise in the divider
IKICK 0 XDUT.IP PULSE(0 20u 1.5n 20p 20p 100p 1)

.control
set num_threads=1
save v(xdut.tankp) v(xdut.tankn) v(xdut.ip) v(xdut.in)
tran 4p $&tstop_cs 0 4p
write channel.raw
.endc
.end
