converter_drive: latch-read pair with mirror and centring resistor, current and latch load
* ==============================================================================
* converter_drive.sp    Converter current against its latch load
* ==============================================================================

.include corner.inc

* Pair instance width and length, tail units of 25 uA, centring resistor length
.param wp=1.33 lp=0.2 nt=14 lr=8

.subckt converter IN INB Y NB VREF VDD VSS
XM1a X    IN   S    VSS sg13_lv_nmos w={wp*1e-6} l={lp*1e-6}
XM1b X    IN   S    VSS sg13_lv_nmos w={wp*1e-6} l={lp*1e-6}
XM1c X    IN   S    VSS sg13_lv_nmos w={wp*1e-6} l={lp*1e-6}
XM2a Y    INB  S    VSS sg13_lv_nmos w={wp*1e-6} l={lp*1e-6}
XM2b Y    INB  S    VSS sg13_lv_nmos w={wp*1e-6} l={lp*1e-6}
XM2c Y    INB  S    VSS sg13_lv_nmos w={wp*1e-6} l={lp*1e-6}
XM3a X    X    VDD  VDD sg13_lv_pmos w=8u l=0.25u ng=2
XM3b X    X    VDD  VDD sg13_lv_pmos w=8u l=0.25u ng=2
XM3c X    X    VDD  VDD sg13_lv_pmos w=8u l=0.25u ng=2
XM4a Y    X    VDD  VDD sg13_lv_pmos w=8u l=0.25u ng=2
XM4b Y    X    VDD  VDD sg13_lv_pmos w=8u l=0.25u ng=2
XM4c Y    X    VDD  VDD sg13_lv_pmos w=8u l=0.25u ng=2
XRC  Y    VREF VSS  rppd w=1u l={lr*1e-6} b=0
XMT  S    NB   VSS  VSS sg13_lv_nmos w={2e-6*nt} l=0.5u ng={nt}
.ends converter

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd   0 {vdd}
IB   vdd   nb   25u
XMB  nb    nb   0    0   sg13_lv_nmos w=2u l=0.5u
VREF vref  0    {vdd*0.47}

* ------------------------------------------------------------------------------
* One converter held fully steered, two on a latch node for the load
* ------------------------------------------------------------------------------

* The latch outputs sit about 0.25 V below VDD and swing about 0.21 V a side
* at ss_cold. Each latch output drives IN of one converter and INB of another.
VON  on    0    {vdd-0.04}
VOFF off   0    {vdd-0.46}
XCS  on    off  ys   nb vref vdd 0 converter

VIN  in    0    DC {vdd-0.25} AC 1
VINB inb   0    DC {vdd-0.25} AC 1 180
XCL  in    inb  yl   nb vref vdd 0 converter

.control
set num_threads=1
op
let s_v = v(xcs.s)
let tail_ua = @n.xcs.xmt.nsg13_lv_nmos[ids]*1e6
echo "tail_ua = $&tail_ua"
echo "tail_vds_v = $&s_v"
ac lin 1 2.4e9 2.4e9
let iload = i(VIN) - i(VINB)
let cin_ff = -imag(iload)/(2*pi*2.4e9)*1e15
echo "cin_ff = $&cin_ff"
.endc

.end
