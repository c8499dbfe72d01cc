* ==============================================================================
* gm_driver.spice    Degenerated steering pair driving the line
* ==============================================================================

.subckt gm_driver INP INN OUTP OUTN NB VGM VDD VSS

* input coupling and gate bias
XCP  INP  GP   cap_cmim w=10u l=10u                 ; 150 fF, about 5x the steering gate
XCN  INN  GN   cap_cmim w=10u l=10u
XRP  VGM  GP   VSS rppd w=0.5u l=19u b=0            ; 10 kohm, high-pass corner near 100 MHz
XRN  VGM  GN   VSS rppd w=0.5u l=19u b=0

* steering pair, drains open onto the line
XM1  OUTN GP   SP   VSS sg13_lv_nmos w=24u l=0.13u ng=6   ; 1.2 mA steered at a small overdrive
XM2  OUTP GN   SN   VSS sg13_lv_nmos w=24u l=0.13u ng=6
XRSP SP   TAIL VSS  rppd w=3u l=2u b=0              ; 170 ohm a side rounds the steered current into a trapezoid
XRSN SN   TAIL VSS  rppd w=3u l=2u b=0

* tail
XMT  TAIL NB   VSS  VSS sg13_lv_nmos w=2u l=0.5u m=48     ; 48 units, 1.2 mA
.ends
