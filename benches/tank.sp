katydid-quad tank bench
* ==============================================================================
* tank.sp    Drawn tank core ringing after a kick, no input
* ==============================================================================

.include $ROOT/cells/inductor_ct.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/bias_far.spice

.param code=0
.param kick=5n
.param tstop={kick+12n}
.csparam tstop_cs={tstop}
.csparam kick_cs={kick}
.csparam vdd_cs={vdd}
* Trapezoidal 4 ps steps at a reltol of 1e-3 read the ringing within 0.1% of
* gear at 2 ps and 1e-4, where gear at 4 ps read it 1.8% low.
.option method=trap reltol=1e-3

* supply, bias and bank code
* The bank bits come from a 1 kohm driver. Driven ideally, the switch gates
* stopped the transient at its last point (timestep too small on vb0).
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
VB1   DB1 0 {vdd*floor(code/2)}
VB0   DB0 0 {vdd*(code-2*floor(code/2))}
RB1   DB1 B1 1k
RB0   DB0 B0 1k

* tank core with its coil and the divider as its load, cascode sources undriven
XTK  SP SN TANKP TANKN B1 B0 NB VMID VDD 0 tank_core
XLT  TANKP TANKN VDD inductor_ct ldiff=6.7n
XDIV TANKP TANKN IP IN QP QN NB VCLK VDD 0 divider
XBI  IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF  NB VCLK VMID VDD 0 bias_far

* wire loads of the channel outside the drawn cells
CWTP TANKP 0 6f      ; wire estimate, 50 um of Metal5 from tank to divider at 0.12 fF/um
CWTN TANKN 0 6f
CWIP IP 0 5f         ; wire estimate, 40 um of Metal3 from divider to slice at 0.12 fF/um
CWIN IN 0 5f
CWQP QP 0 5f
CWQN QN 0 5f
CWNB NB 0 390f       ; wire estimate, 3 mm current line to the far-end diode at 0.13 fF/um

* symmetry breaker, stands in for noise in the divider
IKICK 0 IP PULSE(0 20u 0.3n 20p 20p 100p 1)

* A divider can rest exactly balanced, which is metastable. The static 5 uA
* into one latch output stands in for mismatch.
IOFF  0 IP 5u

* 100 mV differential kick, 20 fC into each tank node
IKP 0 TANKP PULSE(0 1m {kick} 5p 5p 15p 1)
IKN TANKN 0 PULSE(0 1m {kick} 5p 5p 15p 1)

.control
set num_threads=1
tran 4p $&tstop_cs 0 4p
write waves.raw v(tankp) v(tankn)
echo "t_kick $&kick_cs" > params.txt
echo "vdd $&vdd_cs" >> params.txt
.endc
.end
