* ==============================================================================
* katydid_quad.spice    Quadrature lane clock, receiver to pulse outputs
* ==============================================================================

.subckt katydid_quad INP INN B1 B0 IBIAS P0 P1 P2 P3 VDD VSS

* near end
XRX  INP INN RXP RXN NBN VCG VDD VSS receiver
XGM  RXP RXN LAP LAN NBG VGM VDD VSS gm_driver

* 3 mm TopMetal2 pair
XLN  LAP LAN LBP LBN VSS line_tm2

* far end, boosted tank
XTK  LBP LBN TANKP TANKN B1 B0 NB VMID VDD VSS tank_core
XLT  TANKP TANKN VDD inductor_ct ldiff=6.7n

* quadrature divider
XDIV TANKP TANKN IP IN QP QN NB VCLK VDD VSS divider

* pulse slices, each compares both outputs of one latch (PH0 follows IP)
* A pulse runs from the rise of the next phase to the rise of the one after
* it (P0 from PH1 to PH2).
XPB0 IP IN PH1 PH2 PH0 P0 NB VDD VSS pulse_buffer
XPB1 QP QN PH2 PH3 PH1 P1 NB VDD VSS pulse_buffer
XPB2 IN IP PH3 PH0 PH2 P2 NB VDD VSS pulse_buffer
XPB3 QN QP PH0 PH1 PH3 P3 NB VDD VSS pulse_buffer

* bias, near end and far end, joined by one current line
XBI  IBIAS NBN NBG VGM VCG NB VDD VSS bias
XBF  NB VCLK VMID VDD VSS bias_far

* wire loads
CWTP TANKP VSS 6f    ; wire estimate, 50 um of Metal5 from tank to divider at 0.12 fF/um
CWTN TANKN VSS 6f
CWIP IP VSS 5f       ; wire estimate, 40 um of Metal3 from divider to slice at 0.12 fF/um
CWIN IN VSS 5f
CWQP QP VSS 5f
CWQN QN VSS 5f
CWH0 PH0 VSS 6f      ; wire estimate, 50 um of Metal3, slices in a 2 x 2 ring so every phase net is the same
CWH1 PH1 VSS 6f
CWH2 PH2 VSS 6f
CWH3 PH3 VSS 6f
CWNB NB VSS 390f     ; wire estimate, 3 mm current line to the far-end diode at 0.13 fF/um
.ends
