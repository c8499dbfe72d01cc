stage_swing: railed-stage input swing, a trapezoid centred on the stage trip point at 2.4 GHz
* ==============================================================================
* stage_swing.sp    First CMOS stage against its input swing
* ==============================================================================

.include corner.inc

* Half swing and edge slope of the input
.param amp=0.3 slope=4e9

VDD  vdd  0 {vdd}

* ------------------------------------------------------------------------------
* Trip-point replica and centred input
* ------------------------------------------------------------------------------

XRN  vt   vt   0    0    sg13_lv_nmos w=3u l=0.13u
XRP  vt   vt   vdd  vdd  sg13_lv_pmos w=6.6u l=0.13u ng=2

* The input source is ideal on purpose: the deck asks what a converter must
* deliver, not what one does.
VA   a    0    PULSE({-amp} {amp} 0 {2*amp/slope} {2*amp/slope} {1/4.8e9-2*amp/slope} {1/2.4e9})
EIN  in   0    vol='V(a)+V(vt)'

* ------------------------------------------------------------------------------
* Stage of three 3 um instances into a copy of itself
* ------------------------------------------------------------------------------

XN1a out  in   0    0    sg13_lv_nmos w=3u l=0.13u
XN1b out  in   0    0    sg13_lv_nmos w=3u l=0.13u
XN1c out  in   0    0    sg13_lv_nmos w=3u l=0.13u
XP1a out  in   vdd  vdd  sg13_lv_pmos w=6.6u l=0.13u ng=2
XP1b out  in   vdd  vdd  sg13_lv_pmos w=6.6u l=0.13u ng=2
XP1c out  in   vdd  vdd  sg13_lv_pmos w=6.6u l=0.13u ng=2
XN2  load out  0    0    sg13_lv_nmos w=9u l=0.13u ng=3
XP2  load out  vdd  vdd  sg13_lv_pmos w=19.8u l=0.13u ng=6
Cw   out  0    4f

.control
set num_threads=1
tran 2p 6n

* ------------------------------------------------------------------------------
* Levels over the last 2 ns against the rails
* ------------------------------------------------------------------------------

meas tran outmin min v(out) from=4n to=6n > meas.log
meas tran outmax max v(out) from=4n to=6n > meas.log
meas tran trip avg v(vt) from=4n to=6n > meas.log
let vsupply = v(vdd)[0]
let low_pct = outmin/vsupply*100
let high_gap_pct = (vsupply-outmax)/vsupply*100
echo "trip_v = $&trip"
echo "low_pct = $&low_pct"
echo "high_gap_pct = $&high_gap_pct"
.endc

.end
