* ==============================================================================
* tank_core.spice    Cascode, boosted tank and two-bit bank
* ==============================================================================

.subckt tank_core SP SN TP TN B1 B0 NB VMID VDD VSS

* cascode, gates at VDD
XMCP TP   VDD  SP   VSS sg13_lv_nmos w=96u l=0.13u ng=24   ; wide for headroom and about 100 ohm at 0.8 to 2 mA
XMCN TN   VDD  SN   VSS sg13_lv_nmos w=96u l=0.13u ng=24

* bleeds, keep both cascodes conducting through the cycle
XMBP SP   NB   VSS  VSS sg13_lv_nmos w=2u l=0.5u m=32      ; 32 units, 0.8 mA
XMBN SN   NB   VSS  VSS sg13_lv_nmos w=2u l=0.5u m=32

* cross-coupled pair, split tails, degenerated
XMXP TP   TN   XP   VSS sg13_lv_nmos w=24u l=0.13u ng=6    ; wide for a low Vgs, tails keep their headroom
XMXN TN   TP   XN   VSS sg13_lv_nmos w=24u l=0.13u ng=6
XRX  XP   XN   VSS  rppd w=1u l=8u b=0                     ; 2.1 kohm sets the loop gain near 0.5
XMTP XP   NB   VSS  VSS sg13_lv_nmos w=2u l=0.5u m=16      ; 16 units, 0.4 mA a side
XMTN XN   NB   VSS  VSS sg13_lv_nmos w=2u l=0.5u m=16

* fixed tank capacitance, each side to VSS so no node floats
XCFP TP   VSS  cap_cmim w=10.8u l=10.8u                    ; 175 fF, centers code 2 on 4.825 GHz at tt
XCFN TN   VSS  cap_cmim w=10.8u l=10.8u

* bank bit 0, one unit
* An on bit pulls its switch nodes to VSS. An off bit holds them at VMID
* through rppd, so an off switch never sees more than about 1 V.
XC0P TP   S0P  cap_cmim w=4.5u l=4.5u                      ; 30 fF a side, one step of the 150 MHz band table
XC0N TN   S0N  cap_cmim w=4.5u l=4.5u
XMS0 S0P  B0   S0N  VSS sg13_lv_nmos w=8u l=0.13u ng=2     ; small on-resistance against the unit's 2 kohm reactance
XMD0P S0P B0   VSS  VSS sg13_lv_nmos w=1u l=0.13u          ; pulls the switch nodes to VSS when on
XMD0N S0N B0   VSS  VSS sg13_lv_nmos w=1u l=0.13u
XR0P S0P  H0   VSS  rppd w=0.5u l=38u b=0                  ; 20 kohm, high against the unit's reactance
XR0N S0N  H0   VSS  rppd w=0.5u l=38u b=0
XMH0P H0  B0   VMID VDD sg13_lv_pmos w=0.5u l=0.13u        ; VMID when the bit is off, VSS when on
XMH0N H0  B0   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* bank bit 1, two units
XC1P TP   S1P  cap_cmim w=6.3u l=6.3u                      ; 60 fF a side
XC1N TN   S1N  cap_cmim w=6.3u l=6.3u
XMS1 S1P  B1   S1N  VSS sg13_lv_nmos w=16u l=0.13u ng=4    ; twice bit 0
XMD1P S1P B1   VSS  VSS sg13_lv_nmos w=1u l=0.13u
XMD1N S1N B1   VSS  VSS sg13_lv_nmos w=1u l=0.13u
XR1P S1P  H1   VSS  rppd w=0.5u l=38u b=0
XR1N S1N  H1   VSS  rppd w=0.5u l=38u b=0
XMH1P H1  B1   VMID VDD sg13_lv_pmos w=0.5u l=0.13u
XMH1N H1  B1   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* wire loads
CWTP TP   VSS  12f    ; wire estimate, 100 um of Metal5 to the coil outside the core at 0.12 fF/um
CWTN TN   VSS  12f
CWSP SP   VSS  4f     ; wire estimate, 30 um of Metal5 from the line end to the cascode at 0.12 fF/um
CWSN SN   VSS  4f
.ends
