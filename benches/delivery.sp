katydid-quad delivery bench
* ==============================================================================
* delivery.sp    Drawn gm driver and tank core in the delivery path
* ==============================================================================

.include $ROOT/cells/receiver.spice
.include $ROOT/cells/line_tm2.spice
.include $ROOT/cells/inductor_ct.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/bias_far.spice
.include $ROOT/benches/fixture.spice

.param code=0 edge=0
.param fin={(5.2-0.15*(code+edge))*1e9}
.param ramp=1n settle=8n cycles=8
.param tstop={ramp+settle+cycles*2/fin}
.csparam fin_cs={fin}
.csparam tstop_cs={tstop}
.csparam vdd_cs={vdd}
.csparam cycles_cs={cycles}
* Trapezoidal 4 ps steps at a reltol of 1e-3 gave the divider input within 0.1%
* and HD3 within 0.3 dB of gear at 2 ps and 1e-4 (band, ss_cold, code 0,
* edge 0) in half the time, where gear at 4 ps read them 1.4% and 2.2 dB low.
.option method=trap reltol=1e-3

* supply from a 1 ns ramp, bias and bank code
VDD   VDD 0 PWL(0 0 {ramp} {vdd})
IBIAS VDD IBIAS 100u
VB1   DB1 0 PWL(0 0 {ramp} {vdd*floor(code/2)})
VB0   DB0 0 PWL(0 0 {ramp} {vdd*(code-2*floor(code/2))})
RB1   DB1 B1 1k          ; bank bit driver
RB0   DB0 B0 1k

* delivery path, the divider as the tank load
XSRC INP INN clock_source fin={fin}
XRX  INP INN RXP RXN NBN VCG VDD 0 receiver
XGM  RXP RXN LAP LAN NBG VGM VDD 0 gm_driver
XLN  LAP LAN LBP LBN 0 line_tm2
XTK  LBP LBN TANKP TANKN B1 B0 NB VMID VDD 0 tank_core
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
IKICK 0 IP PULSE(0 20u 1.5n 20p 20p 100p 1)

.control
set num_threads=1
tran 4p $&tstop_cs 0 4p
write waves.raw v(tankp) v(tankn)
echo "fin_hz $&fin_cs" > params.txt
echo "t_stop $&tstop_cs" >> params.txt
echo "vdd $&vdd_cs" >> params.txt
echo "cycles $&cycles_cs" >> params.txt
.endc
.end
