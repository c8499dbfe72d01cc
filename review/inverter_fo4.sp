inverter_fo4: fanout-of-four delay of the slices' inverter against the 2.4 GHz period
* ==============================================================================
* inverter_fo4.sp    Fanout-of-four inverter delay at a corner
* ==============================================================================

.include corner.inc

* Slice inverter at the P/N of the phase driver, L of 0.13 um
.subckt fo4_inverter A Y VDD
XN  Y  A  0    0    sg13_lv_nmos w=1.5u l=0.13u
XP  Y  A  VDD  VDD  sg13_lv_pmos w=3.5u l=0.13u
.ends fo4_inverter

* ------------------------------------------------------------------------------
* Supply and source
* ------------------------------------------------------------------------------

VDD  vdd  0  {vdd}
VIN  src  0  PULSE(0 {vdd} 0.2n 20p 20p 0.8n 1.6n)
RIN  src  in 100

* ------------------------------------------------------------------------------
* Chain, each stage loaded by three more copies
* ------------------------------------------------------------------------------

* The first stage shapes the source edge, and the stage under test is X2,
* from node a to node b.
X1    in  a    vdd  fo4_inverter
X2    a   b    vdd  fo4_inverter
X2L1  a   b1   vdd  fo4_inverter
X2L2  a   b2   vdd  fo4_inverter
X2L3  a   b3   vdd  fo4_inverter
X3    b   c    vdd  fo4_inverter
X3L1  b   c1   vdd  fo4_inverter
X3L2  b   c2   vdd  fo4_inverter
X3L3  b   c3   vdd  fo4_inverter
X4    c   e    vdd  fo4_inverter
X4L1  c   e1   vdd  fo4_inverter
X4L2  c   e2   vdd  fo4_inverter
X4L3  c   e3   vdd  fo4_inverter

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.5p 3.2n

* Second edges, after the first period has set every node
let half = v(vdd)[0]/2
meas tran trise trig v(b) val=half fall=2 targ v(c) val=half rise=2
meas tran tfall trig v(b) val=half rise=2 targ v(c) val=half fall=2
if trise > 0 & tfall > 0
  let fo4_rise_ps = trise*1e12
  let fo4_fall_ps = tfall*1e12
  let per_half_ps = 1e12/(2*2.4e9)
  let slower = fo4_rise_ps
  if fo4_fall_ps > fo4_rise_ps
    let slower = fo4_fall_ps
  end
  let half_period_fo4 = per_half_ps/slower
  echo "fo4_rise_ps = $&fo4_rise_ps"
  echo "fo4_fall_ps = $&fo4_fall_ps"
  echo "half_period_fo4 = $&half_period_fo4"
else
  echo "inverter_fo4: an edge was not found"
end
.endc

.end
