* ==============================================================================
* tank_core.spice    Cascode, boosted tank and two-bit bank
* ==============================================================================

.subckt tank_core SP SN TP TN B1 B0 NB VMID VDD VSS

* cascode, gates at VDD
XMCP TP   VDD  SP   VSS sg13_lv_nmos w=96u l=0.13u ng=24   ; wide for headroom and about 100 ohm at 0.8 to 2 mA
XMCN TN   VDD  SN   VSS sg13_lv_nmos w=96u l=0.13u ng=24

* bleeds, keep both cascodes conducting through the cycle
XMBP SP   NB   VSS  VSS sg13_lv_nmos w=64u l=0.5u ng=32    ; 32 fingers of the 25 uA unit, 0.8 mA
XMBN SN   NB   VSS  VSS sg13_lv_nmos w=64u l=0.5u ng=32

* cross-coupled pair, degenerated into one common tail
XMXP TP   TN   XP   VSS sg13_lv_nmos w=24u l=0.13u ng=6    ; wide for a low Vgs, the tail keeps its headroom
XMXN TN   TP   XN   VSS sg13_lv_nmos w=24u l=0.13u ng=6
XRXP XP   XT   VSS  rppd w=2u l=5.4u b=0                   ; 700 ohm, 0.35 V at the full tail current
XRXN XN   XT   VSS  rppd w=2u l=5.4u b=0
XMT  XT   NB   VSS  VSS sg13_lv_nmos w=40u l=0.5u ng=20    ; 20 fingers of the 25 uA unit, 0.5 mA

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
.ends
