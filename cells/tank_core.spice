* ==============================================================================
* tank_core.spice    Cascode, boosted tank and two-bit bank
* ==============================================================================

.subckt tank_core SP SN TP TN B1 B0 NB VMID VDD VSS

* ------------------------------------------------------------------------------
* Cascode and bleeds
* ------------------------------------------------------------------------------

XMCP TP   VDD  SP   VSS sg13_lv_nmos w=144u l=0.13u ng=36   ; wide, so its source leaves the gm tail its headroom
XMCN TN   VDD  SN   VSS sg13_lv_nmos w=144u l=0.13u ng=36
XMBP SP   NB   VSS  VSS sg13_lv_nmos w=64u l=0.5u ng=32    ; 32 units, 0.8 mA keeps the cascode on through the cycle
XMBN SN   NB   VSS  VSS sg13_lv_nmos w=64u l=0.5u ng=32

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------

* Each source returns through its own rppd to one common tail. The source
* resistors, well above 1/gm, set the loop gain, and the off device's source
* stays near the tail instead of falling to VSS.
XMXP TP   TN   XP   VSS sg13_lv_nmos w=8u l=0.13u ng=2     ; gm/Id near 10 at 0.175 mA
XMXN TN   TP   XN   VSS sg13_lv_nmos w=8u l=0.13u ng=2
XRXP XP   XT   VSS  rppd w=1u l=4.1u b=0                   ; 1.07 kohm, tail current times one resistor near 0.35 V
XRXN XN   XT   VSS  rppd w=1u l=4.1u b=0
XMXT XT   NB   VSS  VSS sg13_lv_nmos w=28u l=0.5u ng=14    ; 14 units, 0.35 mA

* ------------------------------------------------------------------------------
* Tank capacitance
* ------------------------------------------------------------------------------

XCFP TP   VSS  cap_cmim w=2u l=2u                          ; trim against the extracted tank wiring
XCFN TN   VSS  cap_cmim w=2u l=2u

* An on bit pulls its switch nodes to VSS. An off bit holds them at VMID
* through rppd, so an off switch never sees more than about 1 V.

* bank bit 0, one unit
XC0P TP   S0P  cap_cmim w=4.58u l=4.58u                    ; 31 fF a side, one step of the 150 MHz band table
XC0N TN   S0N  cap_cmim w=4.58u l=4.58u
XMS0 S0P  B0   S0N  VSS sg13_lv_nmos w=12u l=0.13u ng=4    ; small on-resistance against the unit's reactance
XMD0P S0P B0   VSS  VSS sg13_lv_nmos w=1u l=0.13u          ; pulls the switch nodes to VSS when on
XMD0N S0N B0   VSS  VSS sg13_lv_nmos w=1u l=0.13u
XR0P S0P  H0   VSS  rppd w=0.5u l=19u b=0                  ; 10 kohm, high against the unit's reactance
XR0N S0N  H0   VSS  rppd w=0.5u l=19u b=0
XMH0P H0  B0   VMID VDD sg13_lv_pmos w=2u l=0.13u          ; VMID when the bit is off, strong enough to settle after the ramp
XMH0N H0  B0   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* bank bit 1, two units
XC1P TP   S1P  cap_cmim w=6.45u l=6.45u                    ; 62 fF a side
XC1N TN   S1N  cap_cmim w=6.45u l=6.45u
XMS1 S1P  B1   S1N  VSS sg13_lv_nmos w=24u l=0.13u ng=8   ; twice bit 0
XMD1P S1P B1   VSS  VSS sg13_lv_nmos w=1u l=0.13u
XMD1N S1N B1   VSS  VSS sg13_lv_nmos w=1u l=0.13u
XR1P S1P  H1   VSS  rppd w=0.5u l=19u b=0
XR1N S1N  H1   VSS  rppd w=0.5u l=19u b=0
XMH1P H1  B1   VMID VDD sg13_lv_pmos w=2u l=0.13u
XMH1N H1  B1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
