* ==============================================================================
* gm_driver.spice    Degenerated steering pair driving the line
* ==============================================================================

.subckt gm_driver INP INN OUTP OUTN NB VGM VDD VSS

* input coupling and gate bias
XCP  INP  GP   cap_cmim w=11.5u l=11.5u             ; 200 fF, about 2.5x the steering gate
XCN  INN  GN   cap_cmim w=11.5u l=11.5u
XRP  VGM  GP   VSS rppd w=0.5u l=2.9u b=0           ; 1.5 kohm, gate common mode settles within 1 ns after the ramp
XRN  VGM  GN   VSS rppd w=0.5u l=2.9u b=0

* steering pair, drains open onto the line
XM1  OUTN GP   SP   VSS sg13_lv_nmos w=48u l=0.13u ng=12  ; wide, so its Vgs leaves the tail its headroom at ss_cold
XM2  OUTP GN   SN   VSS sg13_lv_nmos w=48u l=0.13u ng=12
XRSP SP   TAIL VSS  rppd w=4u l=2u b=0              ; 130 ohm a side rounds the steered current into a trapezoid
XRSN SN   TAIL VSS  rppd w=4u l=2u b=0

* tail
XMT  TAIL NB   VSS  VSS sg13_lv_nmos w=136u l=0.5u ng=34  ; 34 units of 4 um, 0.85 mA
.ends
