receiver_match: common-gate receiver, input match, swing, current and stress
* ==============================================================================
* receiver_match.sp    Receiver input match, output swing and device stress
* ==============================================================================

.include corner.inc
.include cells/inductor_ct.spice
.include cells/receiver.spice

.param fin=4.8e9
.param tedge=20p
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDR VDDR 0 {vdd}
VDDB VDDB 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, standing in for the bias cell
* ------------------------------------------------------------------------------
IREF VDDB NB 400u
XMB  NB   NB  0   0 sg13_lv_nmos w=32u l=0.5u ng=16

* VCG replica: eight fingers of the common-gate device (1/4) at 18 units, on an
* rppd that sets the common-gate sources near 0.3 V
IREP VDDB VCG 450u
XMR  VCG  VCG VRS 0 sg13_lv_nmos w=32u l=0.13u ng=8
XRR  VRS  0   0   rppd w=2u l=4.4u b=0

* ------------------------------------------------------------------------------
* Source, 0.6 Vpp differential open circuit behind 50 ohm a side
* ------------------------------------------------------------------------------
VSP SRCP 0 dc 0 ac 0.5     PULSE(-0.15 0.15 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
VSN SRCN 0 dc 0 ac 0.5 180 PULSE(0.15 -0.15 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
RSP SRCP INP 50
RSN SRCN INN 50

* ------------------------------------------------------------------------------
* Receiver and its load
* ------------------------------------------------------------------------------
XRX INP INN OUTP OUTN NB VCG VDDR 0 receiver

* gm driver gate through its coupling capacitor, with the wire to it
CLP OUTP 0 30f
CLN OUTN 0 30f

.control
set num_threads=1

op
let vcg = v(vcg)
let vsource = v(xrx.sp)
let idle = -1e3*i(vddr)
echo "vcg_v = $&vcg"
echo "source_v = $&vsource"
echo "idd_idle_ma = $&idle"

foreach tag 46 48 52
  let fhz = $tag*1e8
  set fval = "$&fhz"
  let period = 1/fhz
  let tstep = period/100
  let tstop = 30*period
  set tstepval = "$&tstep"
  set tstopval = "$&tstop"
  alterparam fin=$fval
  reset

  * differential input match
  ac lin 1 $fval $fval
  let vin = v(inp)-v(inn)
  let zin = vin/((1-vin)/100)
  let s11 = db((zin-100)/(zin+100))
  let zre = real(zin)
  let zim = imag(zin)
  echo "s11_db_$tag = $&s11"
  echo "zin_real_ohm_$tag = $&zre"
  echo "zin_imag_ohm_$tag = $&zim"

  * transient, 100 points a cycle
  tran $tstepval $tstopval 0 $tstepval

  * common-gate pair and tails, larger of two as (a+b+|a-b|)/2
  let ds1 = vecmax(abs(v(outp)-v(xrx.sp)))
  let ds2 = vecmax(abs(v(outn)-v(xrx.sn)))
  let ds3 = vecmax(abs(v(xrx.sp)))
  let ds4 = vecmax(abs(v(xrx.sn)))
  let gs1 = vecmax(abs(v(xrx.gp)-v(xrx.sp)))
  let gs2 = vecmax(abs(v(xrx.gn)-v(xrx.sn)))
  let gs3 = vecmax(abs(v(nb)))
  let gd1 = vecmax(abs(v(xrx.gp)-v(outp)))
  let gd2 = vecmax(abs(v(xrx.gn)-v(outn)))
  let gd3 = vecmax(abs(v(nb)-v(xrx.sp)))
  let gd4 = vecmax(abs(v(nb)-v(xrx.sn)))
  let ds12 = (ds1+ds2+abs(ds1-ds2))/2
  let ds34 = (ds3+ds4+abs(ds3-ds4))/2
  let vds = (ds12+ds34+abs(ds12-ds34))/2
  let gs12 = (gs1+gs2+abs(gs1-gs2))/2
  let vgs = (gs12+gs3+abs(gs12-gs3))/2
  let gd12 = (gd1+gd2+abs(gd1-gd2))/2
  let gd34 = (gd3+gd4+abs(gd3-gd4))/2
  let vgd = (gd12+gd34+abs(gd12-gd34))/2
  echo "vds_max_$tag = $&vds"
  echo "vgs_max_$tag = $&vgs"
  echo "vgd_max_$tag = $&vgd"

  * 30 input cycles on a uniform grid, the last 10 measured
  let vdiff = v(outp)-v(outn)
  let idd = -1e3*i(vddr)
  linearize vdiff idd
  let window = vdiff[2000,3000]
  let vpp = vecmax(window)-vecmin(window)
  let iavg = mean(idd[2000,3000])
  echo "vout_vpp_$tag = $&vpp"
  echo "idd_ma_$tag = $&iavg"
end
.endc

.end
