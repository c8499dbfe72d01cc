* ==============================================================================
* receiver.spice    Common-gate clock receiver with LC load
* ==============================================================================

.subckt receiver INP INN OUTP OUTN NB VCG VDD VSS

* input coupling
XCP  INP  SP   cap_cmim w=60u l=60u                    ; 5.4 pF, -j6 ohm at 4.8 GHz
XCN  INN  SN   cap_cmim w=60u l=60u

* common-gate pair
XM1  OUTP GP   SP   VSS sg13_lv_nmos w=128u l=0.13u ng=32   ; 32 fingers of 4 um, gm+gmb near 20 mS
XM2  OUTN GN   SN   VSS sg13_lv_nmos w=128u l=0.13u ng=32

* Each gate sits 70 ohm from the decoupled VCG node. With Cgs this makes the
* input look inductive, which cancels part of the source-node capacitance and
* gains 2 to 4 dB of S11 at 5.2 GHz for about 10% of the swing there.
XRGP VCG  GP   VSS rppd w=4u l=0.8u b=0
XRGN VCG  GN   VSS rppd w=4u l=0.8u b=0
XCG  VCG  VSS  cap_cmim w=20u l=20u                    ; 600 fF

* source current
XMT1 SP   NB   VSS  VSS sg13_lv_nmos w=144u l=0.5u ng=72  ; 72 units, 1.8 mA at 0.29 V of Vds
XMT2 SN   NB   VSS  VSS sg13_lv_nmos w=144u l=0.5u ng=72

* load
* The total is near 440 ohm rather than 350 because the source node and the
* input compressing at the current trough take about a fifth of the signal.
XL   OUTP OUTN VDD  inductor_ct ldiff=5n               ; 1.5 kohm parallel loss at Q 10
XRL  OUTP OUTN VSS  rppd w=2u l=4.5u b=0               ; 620 ohm, 440 ohm total with the coil
XCT  OUTP OUTN cap_cmim w=9u l=9u                      ; 120 fF, gain peak near 5.1 GHz at tt

* wire loads
CWIP INP  VSS 5f    ; wire estimate, 40 um of Metal5 from the PLL output at 0.12 fF/um
CWIN INN  VSS 5f
CWSP SP   VSS 4f    ; wire estimate, 30 um of Metal3 joining coupling cap, pair and tail at 0.12 fF/um
CWSN SN   VSS 4f
CWOP OUTP VSS 12f   ; wire estimate, 100 um of Metal5 to the coil outside the core at 0.12 fF/um
CWON OUTN VSS 12f
.ends
