katydid-quad model, divider noise at rest
* ==============================================================================
* divider_noise.sp    Latch output noise with the clock pair balanced
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and far-end bias
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF   NB VCLK VMID VDD 0 bias_far
CWNB  NB 0 390f

* clock ports on the tank inductor at rest
XLT  CKP CKN VDD inductor_ct ldiff=6.7n
XDIV CKP CKN IP IN QP QN NB VCLK VDD 0 divider

* reference input of the noise analysis, unused
VREF  REF 0 dc 0 ac 1
RREF  REF 0 1k noisy=0

.control
set num_threads=1

* KLU gives wrong .noise results, so the sparse solver is named
option sparse
noise v(ip,in) vref dec 10 10e3 10e6
setplot previous
wrdata divider_noise.txt onoise_spectrum
.endc
.end
