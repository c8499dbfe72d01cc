katydid-quad ring bench
* ==============================================================================
* ring.sp    Tank ringing after the input stops and a kick
* ==============================================================================

.include $ROOT/cells/katydid_quad.spice
.include $ROOT/benches/fixture.spice

.param code=0
.param fin={(5.125-0.15*code)*1e9}
.param settle=5n cycles=8
.param run={ceil(settle*fin+2*cycles)/fin}
* The drive has decayed to the divider residue about 3 ns after the stop.
.param stop={run+0.75/fin} kick={stop+3n}
.param tstop={kick+12n}
.csparam fin_cs={fin}
.csparam tstop_cs={tstop}
.csparam run_cs={run}
.csparam kick_cs={kick}
.csparam vdd_cs={vdd}
.csparam cycles_cs={cycles}
* Trapezoidal 4 ps steps at a reltol of 1e-3 read the ringing within 0.1% of
* gear at 2 ps and 1e-4, where gear at 4 ps read it 1.8% low.
.option method=trap reltol=1e-3

* supply, bias and bank code
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
VB1   B1 0 {vdd*floor(code/2)}
VB0   B0 0 {vdd*(code-2*floor(code/2))}

* channel, input at the band center, stopped on a low plateau
XSRC INP INN clock_source fin={fin} stop={stop}
XDUT INP INN B1 B0 IBIAS P0 P1 P2 P3 VDD 0 katydid_quad
XL0  P0 VDD 0 serializer_load
XL1  P1 VDD 0 serializer_load
XL2  P2 VDD 0 serializer_load
XL3  P3 VDD 0 serializer_load

* symmetry breaker, stands in for noise in the divider
IKICK 0 XDUT.IP PULSE(0 20u 0.3n 20p 20p 100p 1)

* A schematic divider can rest exactly balanced, which is metastable. The
* static 5 uA into one latch output (about 3 mV across its load) stands in for
* mismatch, so a balanced rest cannot pass the row.
IOFF  0 XDUT.IP 5u

* 100 mV differential kick, 20 fC into each tank node
IKP 0 XDUT.TANKP PULSE(0 1m {kick} 5p 5p 15p 1)
IKN XDUT.TANKN 0 PULSE(0 1m {kick} 5p 5p 15p 1)

.control
set num_threads=1
listing e > flat.txt
tran 4p $&tstop_cs 0 4p
write waves.raw v(p0) v(p1) v(p2) v(p3) v(xdut.tankp) v(xdut.tankn) v(vdd) i(vdd)
linearize
write stress.raw
echo "fin_hz $&fin_cs" > params.txt
echo "t_stop $&tstop_cs" >> params.txt
echo "t_run $&run_cs" >> params.txt
echo "t_kick $&kick_cs" >> params.txt
echo "vdd $&vdd_cs" >> params.txt
echo "cycles $&cycles_cs" >> params.txt
.endc
.end
