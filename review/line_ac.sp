line_ac: 3 mm TopMetal2 pair alone, odd mode, at f and 3f
* ==============================================================================
* line_ac.sp    TopMetal2 pair, odd-mode impedance, delay, current transfer
* ==============================================================================
* The line is passive and its model holds no process, supply or temperature
* term, so one run at tt stands for every corner.

.include corner.inc
.include cells/line_tm2.spice

* ------------------------------------------------------------------------------
* Two-port in odd mode, far end open and shorted
* ------------------------------------------------------------------------------
VOP AOP 0 dc 0 ac 0.5
VON AON 0 dc 0 ac 0.5 180
XOPEN AOP AON BOP BON 0 line_tm2
RBOP BOP 0 1e12
RBON BON 0 1e12

VSP ASP 0 dc 0 ac 0.5
VSN ASN 0 dc 0 ac 0.5 180
XSHORT ASP ASN BSP BSN 0 line_tm2
VBSP BSP 0 dc 0
VBSN BSN 0 dc 0

* ------------------------------------------------------------------------------
* Current drive into real terminations
* ------------------------------------------------------------------------------
I50  A50N  A50P  dc 0 ac 1
X50  A50P  A50N  B50P  B50N  0 line_tm2
R50P B50P  0 50
R50N B50N  0 50

I100 A100N A100P dc 0 ac 1
X100 A100P A100N B100P B100N 0 line_tm2
R100P B100P 0 100
R100N B100N 0 100

I150 A150N A150P dc 0 ac 1
X150 A150P A150N B150P B150N 0 line_tm2
R150P B150P 0 150
R150N B150N 0 150

.control
set num_threads=1
let length_mm = 3

foreach harmonic 1 3
  let f = 4.8e9*$harmonic
  ac lin 1 $&f $&f

  * ABCD of one line in odd mode, with I2 leaving the far end
  let a = v(aop)/v(bop)
  let c = -i(vop)/v(bop)
  let b = v(asp)/i(vbsp)
  let root = sqrt(b/c)
  let z0 = root*real(root)/abs(real(root))
  let theta = ln(a+b/z0)
  let omega = 2*pi*4.8e9*$harmonic
  let zodd = abs(z0)
  let zodd_real = real(z0)
  let delay = 1e12*imag(theta)/omega
  let loss = real(theta)*20/ln(10)
  let lodd = 1e-3*zodd*delay/length_mm
  let codd = 1e3*delay/(zodd*length_mm)

  let gain50 = abs(v(b50p)/50)
  let gain100 = abs(v(b100p)/100)
  let gain150 = abs(v(b150p)/150)

  echo "zodd_{$harmonic}f_ohm = $&zodd"
  echo "zodd_real_{$harmonic}f_ohm = $&zodd_real"
  echo "delay_{$harmonic}f_ps = $&delay"
  echo "loss_{$harmonic}f_db = $&loss"
  echo "lodd_{$harmonic}f_nh_per_mm = $&lodd"
  echo "codd_{$harmonic}f_ff_per_mm = $&codd"
  echo "itransfer_50_{$harmonic}f = $&gain50"
  echo "itransfer_100_{$harmonic}f = $&gain100"
  echo "itransfer_150_{$harmonic}f = $&gain150"
end
.endc

.end
