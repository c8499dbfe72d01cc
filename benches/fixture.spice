* ==============================================================================
* fixture.spice    Bench clock source and serializer load
* ==============================================================================

* PLL clock, 0.6 Vpp differential open circuit behind 100 ohm, 20 ps edges.
* Past the time stop the source rests at its low level, from a low plateau.
.subckt clock_source P N fin=4.8e9 stop=1
VA  A  0 PULSE(-0.15 0.15 0 20p 20p {0.5/fin-20p} {1/fin})
BP  SP 0 V = time < stop ? V(A) : -0.15
BN  SN 0 V = -V(SP)
RP  SP P 50
RN  SN N 50
.ends

* serializer input, four gate inputs and 20 fF of wire
* The four gates are one instance with m=4. Their mismatch does not matter to
* the slices, and a run then evaluates 48 fewer devices (10% of its time).
.subckt serializer_load Y VDD VSS
XG  NC Y VDD VDD VSS sg13g2_nand2_2 m=4
CW  Y VSS 20f
.ends

* The same load, with each NAND driving one serializer gate, whose output G
* shows whether the NAND switched
.subckt serializer_load_gated Y VDD VSS
XG  NG Y  VDD VDD VSS sg13g2_nand2_2 m=4
XF  G  NG VDD VSS sg13g2_inv_1 m=4
CG  G  VSS 15f                                ; four sg13g2_inv_1 inputs (2.9 fF each) and 1 fF of wire each
CW  Y VSS 20f
.ends
