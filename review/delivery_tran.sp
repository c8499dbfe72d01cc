katydid-quad delivery transient review
* ==============================================================================
* delivery_tran.sp    Receiver to divider input, from power-up
* ==============================================================================

.include corner.inc
.include cells/receiver.spice
.include cells/inductor_ct.spice
.include cells/gm_driver.spice
.include cells/line_tm2.spice
.include cells/tank_core.spice
.include cells/divider.spice
.include cells/bias.spice
.include cells/bias_far.spice
.include benches/fixture.spice

.param code=0 edge=0
.param fin={(5.2-0.15*(code+edge))*1e9}
.param ramp=1n settle=8n cycles=40
.param tstop={ramp+settle+cycles/fin}
.csparam fin_cs={fin}
.csparam tstop_cs={tstop}
.option method=gear reltol=1e-4

* supply from a 1 ns ramp, bias and bank code
VDD   VDD 0 PWL(0 0 {ramp} {vdd})
IBIAS VDD IBIAS 100u
VB1   B1 0 PWL(0 0 {ramp} {vdd*floor(code/2)})
VB0   B0 0 PWL(0 0 {ramp} {vdd*(code-2*floor(code/2))})

* delivery path
XSRC INP INN clock_source fin={fin}
XRX  INP INN RXP RXN NBN VCG VDD 0 receiver
XGM  RXP RXN DP DN NBG VGM VDD 0 gm_driver
VNP  DP LAP 0
VNN  DN LAN 0
XLN  LAP LAN FP FN 0 line_tm2
VFP  FP LBP 0
VFN  FN LBN 0
XTK  LBP LBN TANKP TANKN B1 B0 NB VMID VDD 0 tank_core
XLT  TANKP TANKN VDD inductor_ct ldiff=6.7n
XDIV TANKP TANKN IP IN QP QN NB VCLK VDD 0 divider
XBI  IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF  NB VCLK VMID VDD 0 bias_far
CWNB NB 0 390f
CWTP TANKP 0 6f
CWTN TANKN 0 6f

* pulse slice stand-in and symmetry breaker
CSIP IP 0 20f
CSIN IN 0 20f
CSQP QP 0 20f
CSQN QN 0 20f
IKICK 0 IP PULSE(0 20u 1.5n 20p 20p 100p 1)

.control
set num_threads=1
tran 2p $&tstop_cs 0 2p
write bias.raw v(nbn) v(nbg) v(nb) v(vgm) v(vcg) v(vclk) v(vmid) v(vp) v(xgm.gp) v(xgm.gn) v(xdiv.gp) v(xdiv.gn) v(xtk.h0) v(xtk.h1) v(tankp) v(tankn) v(xgm.tail) v(xtk.xt)
linearize
let fin = fin_cs
let tend = tstop_cs
let step = 2e-12
let period = 1/fin

* divider input over the last 16 cycles, fundamental and third harmonic
let tank = v(tankp)-v(tankn)
let last = length(time)-1
let first = last-floor(16*period/step)
let cycles = time[first,last]
let window = tank[first,last]
let vpp = vecmax(window)-vecmin(window)
let c1 = mean(window*cos(2*pi*fin*cycles))
let s1 = mean(window*sin(2*pi*fin*cycles))
let c3 = mean(window*cos(6*pi*fin*cycles))
let s3 = mean(window*sin(6*pi*fin*cycles))
let hd3 = 10*log10((c3*c3+s3*s3)/(c1*c1+s1*s1))
echo "input_vpp = $&vpp"
echo "hd3_dbc = $&hd3"

* amplitude drift, first and last 16 cycles of the window
let early = floor((tend-40*period)/step)
let earlywin = tank[early,early+floor(16*period/step)]
let vppearly = vecmax(earlywin)-vecmin(earlywin)
let drift = 100*(vpp-vppearly)/vpp
echo "drift_pct = $&drift"

* receiver output, steering gates and near-end line current
let rx = v(rxp)-v(rxn)
let rxwin = rx[first,last]
let rxvpp = vecmax(rxwin)-vecmin(rxwin)
let gate = v(xgm.gp)-v(xgm.gn)
let gatewin = gate[first,last]
let gatevpp = vecmax(gatewin)-vecmin(gatewin)
let line = (i(vnp)-i(vnn))/2
let linewin = line[first,last]
let lc1 = mean(linewin*cos(2*pi*fin*cycles))
let ls1 = mean(linewin*sin(2*pi*fin*cycles))
let line_ma = 2e3*sqrt(lc1*lc1+ls1*ls1)
echo "rx_vpp = $&rxvpp"
echo "gate_vpp = $&gatevpp"
echo "line_fund_ma = $&line_ma"
let lc3 = mean(linewin*cos(6*pi*fin*cycles))
let ls3 = mean(linewin*sin(6*pi*fin*cycles))
let line_hd3 = 10*log10((lc3*lc3+ls3*ls3)/(lc1*lc1+ls1*ls1))
let farline = (i(vfp)-i(vfn))/2
let farwin = farline[first,last]
let fc1 = mean(farwin*cos(2*pi*fin*cycles))
let fs1 = mean(farwin*sin(2*pi*fin*cycles))
let fc3 = mean(farwin*cos(6*pi*fin*cycles))
let fs3 = mean(farwin*sin(6*pi*fin*cycles))
let far_ma = 2e3*sqrt(fc1*fc1+fs1*fs1)
let far_hd3 = 10*log10((fc3*fc3+fs3*fs3)/(fc1*fc1+fs1*fs1))
echo "line_hd3_db = $&line_hd3"
echo "far_fund_ma = $&far_ma"
echo "far_hd3_db = $&far_hd3"

* tail headroom in the window
let gmtail = v(xgm.tail)
let xtail = v(xtk.xt)
let casc = v(lbp)
let gmtmin = vecmin(gmtail[first,last])
let xtmin = vecmin(xtail[first,last])
let cascmin = vecmin(casc[first,last])
echo "gm_tail_min_v = $&gmtmin"
echo "cross_tail_min_v = $&xtmin"
echo "cascode_source_min_v = $&cascmin"
let cascvds = v(tankp)-v(lbp)
let cvdsmin = vecmin(cascvds[first,last])
let crossvds = v(tankp)-v(xtk.xp)
let xvdsmin = vecmin(crossvds[first,last])
echo "cascode_vds_min_v = $&cvdsmin"
echo "cross_vds_min_v = $&xvdsmin"

* device voltage on the far-end pair and cascode
let xvds = vecmax(abs(v(tankp)-v(xtk.xp)))
let xvgd = vecmax(abs(v(tankn)-v(tankp)))
let cvds = vecmax(abs(v(tankp)-v(lbp)))
echo "cross_vds_max_v = $&xvds"
echo "cross_vgd_max_v = $&xvgd"
echo "cascode_vds_max_v = $&cvds"

* bias nodes at 6 ns against the end of the run
let at6 = floor(6e-9/step)
foreach node nbn nbg nb vgm vcg vclk vmid vp
  let value = v($node)
  let moved = 1e3*(value[at6]-value[last])
  let final = value[last]
  echo "bias_{$node}_v = $&final"
  echo "bias_{$node}_moved_mv = $&moved"
end
let idd = -1e3*mean(i(vdd)[first,last])
echo "idd_ma = $&idd"
.endc
.end
