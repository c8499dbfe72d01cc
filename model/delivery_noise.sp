katydid-quad model, delivery path noise about the carrier
* ==============================================================================
* delivery_noise.sp    Tank noise at 10 kHz to 10 MHz from 4.8 GHz
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code=2 fin=4.8e9
.csparam fin_cs={fin}

* supply, bias and bank code
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF   NB VCLK VMID VDD 0 bias_far
CWNB  NB 0 390f
VB1   B1 0 {vdd*floor(code/2)}
VB0   B0 0 {vdd*(code-2*floor(code/2))}

* The source resistors belong to the PLL, so they are kept silent.
VSRC  SP 0 dc 0 ac 1
RSP   SP INP 50 noisy=0
RSN   INN 0 50 noisy=0

* delivery path with the divider as the tank load
XRX  INP INN RXP RXN NBN VCG VDD 0 receiver
XGM  RXP RXN LAP LAN NBG VGM VDD 0 gm_driver
XLN  LAP LAN LBP LBN 0 line_tm2
XTK  LBP LBN TANKP TANKN B1 B0 NB VMID VDD 0 tank_core
XLT  TANKP TANKN VDD inductor_ct ldiff=6.7n
XDIV TANKP TANKN IP IN QP QN NB VCLK VDD 0 divider
CWTP TANKP 0 6f
CWTN TANKN 0 6f

.control
set num_threads=1

* KLU gives wrong .noise results, so the sparse solver is named
option sparse
let fa = fin_cs+10e3
let fb = fin_cs+10e6
noise v(tankp,tankn) vsrc lin 21 $&fa $&fb 1
print all > delivery_parts.txt
setplot previous
wrdata delivery_upper.txt onoise_spectrum
let fa = fin_cs-10e6
let fb = fin_cs-10e3
noise v(tankp,tankn) vsrc lin 21 $&fa $&fb
setplot previous
wrdata delivery_lower.txt onoise_spectrum
.endc
.end
