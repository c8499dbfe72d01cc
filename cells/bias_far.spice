* ==============================================================================
* bias_far.spice    Far-end diode and replica biases
* ==============================================================================

.subckt bias_far NB VCLK VMID VDD VSS

* far-end diode, fed across the 3 mm from the near-end mirror
XMF  NB    NB    VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12    ; 12 units at 25 uA, every far-end tail mirrors from here

* PMOS reference for the clock replica
XMPS PG    NB    VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4      ; 100 uA
XMPD PG    PG    VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4     ; 4 um fingers at 25 uA

* divider clock gate bias
* The diode runs at about half a latch tail so VCLK stays stiff while the
* divider's gate resistors pull on it after the ramp. It keeps the 1 um fingers
* of the earlier 1/20 replica, which set the clock gates' level. It was drawn
* as the 20 um by 0.2 um clock device before the divider's clock pair became
* four 6 um instances at L of 0.13 um, and it was kept as it is.
XMPK VCLK  PG    VDD VDD sg13_lv_pmos w=80u l=0.3u ng=20    ; 500 uA
XMKR VCLK  VCLK  KR  VSS sg13_lv_nmos w=20u l=0.2u ng=20    ; twenty 1 um fingers, sets the clock gates' level
XRKR KR    VSS   VSS rppd w=8u l=12u b=0                    ; 395 ohm, 0.2 V for the latch tail
XCKD VCLK  VSS   cap_cmim w=10u l=10u                       ; 150 fF holds the common mode the gate resistors couple in

* VDD/2 for the off bank switch nodes
XRM1 VDD   VMID  VSS rppd w=0.5u l=15u b=0                  ; 7.9 kohm each, 4 kohm against 150 fF
XRM2 VMID  VSS   VSS rppd w=0.5u l=15u b=0
XCMD VMID  VSS   cap_cmim w=10u l=10u                       ; 150 fF against bank switching
.ends
