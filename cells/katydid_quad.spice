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

* pulse slices, each ANDs its phase with the next
* A slice inverts, so each takes the complement of its phase (PH0 follows IP).
XPB0 IN PH1 PH0 P0 VP VDD VSS pulse_buffer
XPB1 QN PH2 PH1 P1 VP VDD VSS pulse_buffer
XPB2 IP PH3 PH2 P2 VP VDD VSS pulse_buffer
XPB3 QP PH0 PH3 P3 VP VDD VSS pulse_buffer

* bias, near end and far end, joined by one current line
XBI  IBIAS NBN NBG VGM VCG NB VDD VSS bias
XBF  NB VCLK VMID VP VDD VSS bias_far

* wire loads
CWTP TANKP VSS 6f    ; wire estimate, 50 um of Metal5 from tank to divider at 0.12 fF/um
CWTN TANKN VSS 6f
CWIP IP VSS 5f       ; wire estimate, 40 um of Metal3 from divider to slice at 0.12 fF/um
CWIN IN VSS 5f
CWQP QP VSS 5f
CWQN QN VSS 5f
CWH0 PH0 VSS 5f      ; wire estimate, 40 um of Metal3 between slices at 0.12 fF/um
CWH1 PH1 VSS 5f
CWH2 PH2 VSS 5f
CWH3 PH3 VSS 10f     ; wire estimate, 80 um, the loop back from the last slice to the first
CWNB NB VSS 390f     ; wire estimate, 3 mm current line to the far-end diode at 0.13 fF/um
.ends
