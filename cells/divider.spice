* ==============================================================================
* divider.spice    Quadrature divide-by-two of two CML latches
* ==============================================================================

.subckt divider CKP CKN IP IN QP QN NB VCLK VDD VSS

* ------------------------------------------------------------------------------
* Clock coupling
* ------------------------------------------------------------------------------

* The top plate faces the clock gates, so the bottom-plate parasitic lands on
* the tank, which is tuned with it.
XC1  GP   CKP  cap_cmim w=10u l=10u                ; 150 fF, about 2x the clock gate load
XC2  GN   CKN  cap_cmim w=10u l=10u
XR1  VCLK GP   VSS rppd w=0.5u l=8u b=0            ; about 4 kohm, settles the gate bias in 1 ns
XR2  VCLK GN   VSS rppd w=0.5u l=8u b=0
Cb1  CKP  VSS  3f                                  ; bottom plate to substrate, estimate
Cb2  CKN  VSS  3f
Cw1  GP   VSS  3f                                  ; wire estimate, 25 um of Metal2 at 0.12 fF/um
Cw2  GN   VSS  3f

* ------------------------------------------------------------------------------
* Master latch, transparent while GP is high
* ------------------------------------------------------------------------------

* Equal 16 um data and regenerative pairs, so with the clock at rest the loop
* free-runs rather than holding a state. A pair small enough to rest statically
* (10 um) lost division at 0.4 Vpp at ss_hot.

XRL1 VDD  IP   VSS rppd w=2u l=4u b=0              ; 555 ohm, 0.55 V swing at 1 mA
XRL2 VDD  IN   VSS rppd w=2u l=4u b=0
XMD1 IN   QN   SD1 VSS sg13_lv_nmos w=16u l=0.13u ng=4   ; data pair, 62 uA/um at full tail
XMD2 IP   QP   SD1 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMH1 IP   IN   SH1 VSS sg13_lv_nmos w=16u l=0.13u ng=4   ; regenerative pair
XMH2 IN   IP   SH1 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMC1 SD1  GP   T1  VSS sg13_lv_nmos w=20u l=0.2u ng=4    ; clock pair, 4 um2 each for offset
XMC2 SH1  GN   T1  VSS sg13_lv_nmos w=20u l=0.2u ng=4
XMT1 T1   NB   VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40 ; 40 mirror units in one device, 1.0 mA

* ------------------------------------------------------------------------------
* Slave latch, transparent while GN is high
* ------------------------------------------------------------------------------

XRL3 VDD  QP   VSS rppd w=2u l=4u b=0
XRL4 VDD  QN   VSS rppd w=2u l=4u b=0
XMD3 QN   IP   SD2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMD4 QP   IN   SD2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMH3 QP   QN   SH2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMH4 QN   QP   SH2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMC3 SD2  GN   T2  VSS sg13_lv_nmos w=20u l=0.2u ng=4
XMC4 SH2  GP   T2  VSS sg13_lv_nmos w=20u l=0.2u ng=4
XMT2 T2   NB   VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40

* ------------------------------------------------------------------------------
* Output wiring
* ------------------------------------------------------------------------------

Cw3  IP   VSS  6f                                  ; wire estimate, 50 um of Metal2 at 0.12 fF/um
Cw4  IN   VSS  6f
Cw5  QP   VSS  6f
Cw6  QN   VSS  6f

.ends divider
