katydid-quad model, pulse slice noise at its switching point
* ==============================================================================
* slice_noise.sp    Input noise of one slice where its phase output trips
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param common=${common}
.csparam vdd_cs={vdd}

* supply and far-end bias
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF   NB VCLK VMID VDD 0 bias_far
CWNB  NB 0 390f

* latch outputs at their common level, the difference swept
VCM   CM 0 {common}
VDIF  INP CM dc 0 ac 1
RINN  CM INN 1 noisy=0
XPB   INP INN 0 0 PH OUT NB VDD 0 pulse_buffer

.control
set num_threads=1

* KLU gives wrong .noise results, so the sparse solver is named
option sparse

* The chain gains several thousand, so the trip point is found coarse, then
* to 1 uV, and the output checked at mid-rail before the noise run. Each
* analysis opens a new plot, so the level is set again in each.
dc vdif -0.1 0.1 0.0005
let half = vdd_cs/2
meas dc coarse when v(ph)=half
let low = coarse-2m
let high = coarse+2m
dc vdif $&low $&high 1u
let half = vdd_cs/2
meas dc trip when v(ph)=half
echo "trip $&trip" > slice_trip.txt
alter vdif dc = trip
op
let level = v(ph)
echo "ph $&level" >> slice_trip.txt
noise v(ph) vdif dec 10 10e3 10e6
setplot previous
wrdata slice_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
