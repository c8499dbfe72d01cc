* ==============================================================================
* divider.spice    Quadrature divide-by-two of two CML latches
* ==============================================================================

.subckt divider CKP CKN IP IN QP QN NB VCLK VDD VSS

* ------------------------------------------------------------------------------
* Clock coupling
* ------------------------------------------------------------------------------

* The top plate faces the clock gates, so the bottom-plate parasitic lands on
* the tank, which is tuned with it.
XC1   GP   CKP  cap_cmim w=10.8u l=10.8u            ; 177 fF, sized with the clock pair for today's tank load
XC2   GN   CKN  cap_cmim w=10.8u l=10.8u
XR1   VCLK GP   VSS rppd w=0.5u l=8u b=0            ; about 4 kohm, settles the gate bias in 1 ns
XR2   VCLK GN   VSS rppd w=0.5u l=8u b=0
Cb1   CKP  VSS  3.5f                                ; bottom plate to substrate, estimate
Cb2   CKN  VSS  3.5f
Cw1   GP   VSS  3f                                  ; wire estimate, 25 um of Metal2 at 0.12 fF/um
Cw2   GN   VSS  3f

* ------------------------------------------------------------------------------
* Master latch, transparent while GP is high
* ------------------------------------------------------------------------------

* Equal 16 um data and regenerative pairs, so with the clock at rest the loop
* free-runs rather than holding a state. A pair small enough to rest statically
* (10 um) lost division at 0.4 Vpp at ss_hot.

* Every pair device is four separate instances of 2 um fingers. The kit draws L
* and W once per instance, and the fingers or m copies of one instance share
* that draw, so only separate instances average it.

* The split adds gate overlap on the latch outputs and slowed the free-running
* loop by 7%. The tail current is raised 10% at the same swing to restore it,
* and the shorter clock pair with a larger coupling cap keeps the 0.4 Vpp
* division without loading the tank more.

XRL1  VDD  IP   VSS rppd w=4u l=7.6u b=0            ; 510 ohm, 0.56 V swing at 1.1 mA
XRL2  VDD  IN   VSS rppd w=4u l=7.6u b=0
XMD1A IN   QN   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; data pair, 16 um, 69 uA/um at full tail
XMD1B IN   QN   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD1C IN   QN   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD1D IN   QN   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD2A IP   QP   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD2B IP   QP   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD2C IP   QP   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD2D IP   QP   SD1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH1A IP   IN   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2   ; regenerative pair, 16 um
XMH1B IP   IN   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH1C IP   IN   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH1D IP   IN   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH2A IN   IP   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH2B IN   IP   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH2C IN   IP   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH2D IN   IP   SH1 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMC1A SD1  GP   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3   ; clock pair, 24 um at minimum L for steering
XMC1B SD1  GP   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC1C SD1  GP   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC1D SD1  GP   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC2A SH1  GN   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC2B SH1  GN   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC2C SH1  GN   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC2D SH1  GN   T1  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMT1  T1   NB   VSS VSS sg13_lv_nmos w=88u l=0.5u ng=44  ; 44 mirror units in one device, 1.1 mA

* ------------------------------------------------------------------------------
* Slave latch, transparent while GN is high
* ------------------------------------------------------------------------------

XRL3  VDD  QP   VSS rppd w=4u l=7.6u b=0
XRL4  VDD  QN   VSS rppd w=4u l=7.6u b=0
XMD3A QN   IP   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD3B QN   IP   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD3C QN   IP   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD3D QN   IP   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD4A QP   IN   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD4B QP   IN   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD4C QP   IN   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMD4D QP   IN   SD2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH3A QP   QN   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH3B QP   QN   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH3C QP   QN   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH3D QP   QN   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH4A QN   QP   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH4B QN   QP   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH4C QN   QP   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMH4D QN   QP   SH2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMC3A SD2  GN   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC3B SD2  GN   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC3C SD2  GN   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC3D SD2  GN   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC4A SH2  GP   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC4B SH2  GP   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC4C SH2  GP   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMC4D SH2  GP   T2  VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMT2  T2   NB   VSS VSS sg13_lv_nmos w=88u l=0.5u ng=44

* ------------------------------------------------------------------------------
* Output wiring
* ------------------------------------------------------------------------------

Cw3   IP   VSS  6f                                  ; wire estimate, 50 um of Metal2 at 0.12 fF/um
Cw4   IN   VSS  6f
Cw5   QP   VSS  6f
Cw6   QN   VSS  6f

.ends divider
