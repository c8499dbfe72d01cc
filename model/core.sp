katydid-quad model, tank core current against tank swing
* ==============================================================================
* core.sp    Boosted tank core driven at five amplitudes
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code=2 fin=4.8e9 rest=${rest}
.param settle=1.5n cycles=6
.param tstop={settle+cycles/fin}
.csparam tstop_cs={tstop}
.option method=gear reltol=1e-4

* Tank pins behind 10 ohm, cascode sources carrying the steering pair's rest
* current as in the channel, bank at the given code.
.subckt core_copy DP DN B1 B0 NB VMID VDD
RP  DP TP 10 noisy=0
RN  DN TN 10 noisy=0
ISP SP 0 {rest}
ISN SN 0 {rest}
XTK SP SN TP TN B1 B0 NB VMID VDD 0 tank_core
.ends

* supply, bias and bank code
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF   NB VCLK VMID VDD 0 bias_far
CWNB  NB 0 390f
VB1   B1 0 {vdd*floor(code/2)}
VB0   B0 0 {vdd*(code-2*floor(code/2))}

* cosine drive about VDD, each side at half the differential peak (0.02 to 1.4 V)
V1P D1P 0 SIN({vdd} 0.01 {fin} 0 0 90)
V1N D1N 0 SIN({vdd} -0.01 {fin} 0 0 90)
V2P D2P 0 SIN({vdd} 0.175 {fin} 0 0 90)
V2N D2N 0 SIN({vdd} -0.175 {fin} 0 0 90)
V3P D3P 0 SIN({vdd} 0.35 {fin} 0 0 90)
V3N D3N 0 SIN({vdd} -0.35 {fin} 0 0 90)
V4P D4P 0 SIN({vdd} 0.525 {fin} 0 0 90)
V4N D4N 0 SIN({vdd} -0.525 {fin} 0 0 90)
V5P D5P 0 SIN({vdd} 0.7 {fin} 0 0 90)
V5N D5N 0 SIN({vdd} -0.7 {fin} 0 0 90)
XC1 D1P D1N B1 B0 NB VMID VDD core_copy
XC2 D2P D2N B1 B0 NB VMID VDD core_copy
XC3 D3P D3N B1 B0 NB VMID VDD core_copy
XC4 D4P D4N B1 B0 NB VMID VDD core_copy
XC5 D5P D5N B1 B0 NB VMID VDD core_copy

.control
set num_threads=1
save v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) v(d4p) v(d4n) v(d5p) v(d5n) i(v1p) i(v1n) i(v2p) i(v2n) i(v3p) i(v3n) i(v4p) i(v4n) i(v5p) i(v5n)
tran 2p $&tstop_cs 0 2p
write core.raw
.endc
.end
