* ==============================================================================
* bias.spice    Reference mirror and replica biases
* ==============================================================================

.subckt bias IBIAS NB VGM VCG VCLK VMID VDD VSS

* reference diode, 100 uA
XMR  IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u m=4   ; four units
XRF  IBIAS NB VSS rppd w=1u l=20u b=0                    ; 5 kohm and 150 fF filter the mirror line
XCN  NB VSS cap_cmim w=10u l=10u

* PMOS mirror for the replicas
XMPS PD NB VSS VSS sg13_lv_nmos w=2u l=0.5u m=2          ; 50 uA
XMPD PD PD VDD VDD sg13_lv_pmos w=8u l=0.5u              ; long, so the copies follow at any Vds
XMPG GS PD VDD VDD sg13_lv_pmos w=8u l=0.5u              ; 50 uA into the gm replica

* gm driver gate, replica of one steering side at 1/12 of its current
XMGR VGM VGM GR VSS sg13_lv_nmos w=2u l=0.13u            ; 1/12 of the 24 um steering device
XRGS GR GT VSS rppd w=0.5u l=3.9u b=0                    ; 2.0 kohm, 12x the 170 ohm degeneration
XRGT GT VSS VSS rppd w=0.5u l=8.5u b=0                   ; 4.4 kohm, 0.22 V for the tail
XRGO GS VGM VSS rppd w=0.5u l=0.5u b=0                   ; isolates the PMOS drain from the bypass
XCGM VGM VSS cap_cmim w=10u l=10u                        ; 150 fF holds the common mode the gate resistors couple in

* VDD/2 for the off bank switch nodes
XRM1 VDD VMID VSS rppd w=0.5u l=38u b=0                  ; 20 kohm each, 30 uA
XRM2 VMID VSS VSS rppd w=0.5u l=38u b=0
XCMD VMID VSS cap_cmim w=10u l=10u                       ; 150 fF against bank switching

* receiver gate, replica of one common-gate side at 1/8 of its current
XMPC VCG PD VDD VDD sg13_lv_pmos w=36u l=0.5u ng=4     ; 225 uA in four fingers, wide for its 0.13 V at ss_cold
XMCR VCG VCG CR VSS sg13_lv_nmos w=16u l=0.13u ng=4      ; 1/8 of the 128 um common-gate device
XRCR CR VSS VSS rppd w=1u l=4.4u b=0                     ; 1.2 kohm puts the replica source near the tail's 0.3 V

* divider clock gate, replica of one clock device at 1/20 of its rest current
XMPK VCLK PD VDD VDD sg13_lv_pmos w=4u l=0.5u            ; 25 uA
XMKR VCLK VCLK KR VSS sg13_lv_nmos w=1u l=0.2u           ; 1/20 of the 20 um clock device
XRKR KR VSS VSS rppd w=0.5u l=15u b=0                    ; 7.9 kohm, 0.2 V for the latch tail
XCKD VCLK VSS cap_cmim w=10u l=10u                       ; 150 fF, as VGM
.ends
