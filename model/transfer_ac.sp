katydid-quad model, delivery network at f and 3f
* ==============================================================================
* transfer_ac.sp    Driver, cascode and tank small-signal ports
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code=2 fin=4.8e9
.csparam fin_cs={fin}

* ------------------------------------------------------------------------------
* Supply, bias and bank code, shared by every copy
* ------------------------------------------------------------------------------

VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF   NB VCLK VMID VDD 0 bias_far
CWNB  NB 0 390f
VB1   B1 0 {vdd*floor(code/2)}
VB0   B0 0 {vdd*(code-2*floor(code/2))}

* ------------------------------------------------------------------------------
* Delivery path at rest, current into the line input
* ------------------------------------------------------------------------------

RSDP  DINP 0 50 noisy=0
RSDN  DINN 0 50 noisy=0
XRXD  DINP DINN DRXP DRXN NBN VCG VDD 0 receiver
XGMD  DRXP DRXN DDP DDN NBG VGM VDD 0 gm_driver
VMDP  DDP DAP 0
VMDN  DDN DAN 0
XLND  DAP DAN DBP DBN 0 line_tm2
XTKD  DBP DBN DTP DTN B1 B0 NB VMID VDD 0 tank_core
XLTD  DTP DTN VDD inductor_ct ldiff=6.7n
XDVD  DTP DTN DIP DIN DQP DQN NB VCLK VDD 0 divider
CWDP  DTP 0 6f
CWDN  DTN 0 6f
IDA   DAN DAP dc 0 ac 1

* ------------------------------------------------------------------------------
* Driver output admittance, drains held at the line input level
* ------------------------------------------------------------------------------

RSGP  GINP 0 50 noisy=0
RSGN  GINN 0 50 noisy=0
XRXG  GINP GINN GRXP GRXN NBN VCG VDD 0 receiver
XGMG  GRXP GRXN GDP GDN NBG VGM VDD 0 gm_driver
LGP   GDP GV 1u
LGN   GDN GV 1u
VGV   GV 0 0.5
IGA   GDN GDP dc 0 ac 1

* ------------------------------------------------------------------------------
* Cascode and tank two-port, fed at the cascode sources and at the tank
* ------------------------------------------------------------------------------

* The sinks carry the steering pair's rest current, so the cascodes run at
* their channel current. They are open in the AC run.
ISSP  SSP 0 0.4m
ISSN  SSN 0 0.4m
XTKS  SSP SSN STP STN B1 B0 NB VMID VDD 0 tank_core
XLTS  STP STN VDD inductor_ct ldiff=6.7n
XDVS  STP STN SIP SIN SQP SQN NB VCLK VDD 0 divider
CWSP  STP 0 6f
CWSN  STN 0 6f
ISA   SSN SSP dc 0 ac 1

ITSP  TSP 0 0.4m
ITSN  TSN 0 0.4m
XTKT  TSP TSN TTP TTN B1 B0 NB VMID VDD 0 tank_core
XLTT  TTP TTN VDD inductor_ct ldiff=6.7n
XDVT  TTP TTN TIP TIN TQP TQN NB VCLK VDD 0 divider
CWTP  TTP 0 6f
CWTN  TTN 0 6f
ITA   TTN TTP dc 0 ac 1

.control
set num_threads=1
option sparse

* rest levels of the delivery copy set the fixtures of the others
op
let vline = v(dap)
let irest = -i(vmdp)
echo "line_v $&vline" > transfer.txt
echo "rest_a $&irest" >> transfer.txt
alter vgv dc = vline
alter issp dc = irest
alter issn dc = irest
alter itsp dc = irest
alter itsn dc = irest

foreach harmonic 1 3
  let f = fin_cs*$harmonic
  ac lin 1 $&f $&f
  let yd = 1/v(gdp,gdn)
  let zaa = v(dap,dan)
  let zta = v(dtp,dtn)
  let zss = v(ssp,ssn)
  let zts = v(stp,stn)
  let zst = v(tsp,tsn)
  let ztt = v(ttp,ttn)
  foreach name yd zaa zta zss zts zst ztt
    let re = real($name)
    let im = imag($name)
    echo "$name $harmonic $&re $&im" >> transfer.txt
  end
end
.endc
.end
