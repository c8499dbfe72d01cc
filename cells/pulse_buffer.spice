* ==============================================================================
* pulse_buffer.spice    CML phase to CMOS, ANDed with the next phase
* ==============================================================================

.subckt pulse_buffer IN NEXT PH OUT VP VDD VSS

* ------------------------------------------------------------------------------
* First split-bias stage
* ------------------------------------------------------------------------------

* The NMOS gate is self-biased from the stage output, which keeps the stage at
* its own operating point. The PMOS gate is held at the VP replica, so it keeps
* about 0.15 V of overdrive at 1.08 V, where a mid-rail inverter has none.
XCN1 XN1  IN   cap_cmim w=5u l=5u                  ; 37.5 fF, 3x the NMOS gate
XCP1 XP1  IN   cap_cmim w=6u l=6u                  ; 54 fF, 3x the PMOS gate
XRN1 XN1  Y1   VSS rppd w=0.5u l=30u b=0           ; 16 kohm, below 1 ns with the coupling cap
XRP1 XP1  VP   VSS rppd w=0.5u l=30u b=0
XN1a Y1   XN1  VSS VSS sg13_lv_nmos w=1u l=0.13u   ; four instances average the length draw
XN1b Y1   XN1  VSS VSS sg13_lv_nmos w=1u l=0.13u
XN1c Y1   XN1  VSS VSS sg13_lv_nmos w=1u l=0.13u
XN1d Y1   XN1  VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1a Y1   XP1  VDD VDD sg13_lv_pmos w=2.5u l=0.13u ; 10 uA/um at VP, 100 uA a stage
XP1b Y1   XP1  VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XP1c Y1   XP1  VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XP1d Y1   XP1  VDD VDD sg13_lv_pmos w=2.5u l=0.13u
Cw1  XN1  VSS  2f                                  ; wire estimate, 15 um of Metal2 at 0.12 fF/um
Cw2  XP1  VSS  2f
Cw3  Y1   VSS  3f

* ------------------------------------------------------------------------------
* Second split-bias stage
* ------------------------------------------------------------------------------

XCN2 XN2  Y1   cap_cmim w=5u l=5u
XCP2 XP2  Y1   cap_cmim w=6u l=6u
XRN2 XN2  Y2   VSS rppd w=0.5u l=30u b=0
XRP2 XP2  VP   VSS rppd w=0.5u l=30u b=0
XN2a Y2   XN2  VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2b Y2   XN2  VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2c Y2   XN2  VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2d Y2   XN2  VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2a Y2   XP2  VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XP2b Y2   XP2  VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XP2c Y2   XP2  VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XP2d Y2   XP2  VDD VDD sg13_lv_pmos w=2.5u l=0.13u
Cw4  XN2  VSS  2f
Cw5  XP2  VSS  2f
Cw6  Y2   VSS  3f

* ------------------------------------------------------------------------------
* CMOS phase, inverted from IN
* ------------------------------------------------------------------------------

* The NMOS gate is DC-coupled to Y2 and the PMOS gate is held at VP, as in the
* second stage, so the trip point sits at the mean of Y2 at every corner. A
* plain inverter trips at a fixed fraction of VDD and left the phase at 40% to
* 46% high at 1.08 V, too short an overlap for the NAND2.
XCP3 XP3  Y2   cap_cmim w=8u l=8u                  ; 96 fF, 3x the PMOS gate
XRP3 XP3  VP   VSS rppd w=0.5u l=30u b=0
XN3a PH   Y2   VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; second stage scaled by 1.4 for the NAND2 load
XN3b PH   Y2   VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XN3c PH   Y2   VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XN3d PH   Y2   VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XP3a PH   XP3  VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XP3b PH   XP3  VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XP3c PH   XP3  VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XP3d PH   XP3  VDD VDD sg13_lv_pmos w=3.5u l=0.13u
Cw7  PH   VSS  8f                                  ; wire estimate, 70 um of Metal2 to two NAND2s

* ------------------------------------------------------------------------------
* NAND2 of this phase and the next
* ------------------------------------------------------------------------------

* NEXT rises last and starts the output pulse, so it drives the device next to Z
XN4a Z    NEXT M   VSS sg13_lv_nmos w=4.5u l=0.13u ; stack sized for the 104 ps overlap at ss_hot
XN4b Z    NEXT M   VSS sg13_lv_nmos w=4.5u l=0.13u
XN5a M    PH   VSS VSS sg13_lv_nmos w=4.5u l=0.13u
XN5b M    PH   VSS VSS sg13_lv_nmos w=4.5u l=0.13u
XP4a Z    NEXT VDD VDD sg13_lv_pmos w=5u l=0.13u
XP4b Z    NEXT VDD VDD sg13_lv_pmos w=5u l=0.13u
XP5a Z    PH   VDD VDD sg13_lv_pmos w=5u l=0.13u
XP5b Z    PH   VDD VDD sg13_lv_pmos w=5u l=0.13u
Cw8  Z    VSS  3f                                  ; wire estimate, 25 um of Metal2 at 0.12 fF/um

* ------------------------------------------------------------------------------
* Output inverter into the serializer load
* ------------------------------------------------------------------------------

XN6a OUT  Z    VSS VSS sg13_lv_nmos w=5u l=0.13u
XN6b OUT  Z    VSS VSS sg13_lv_nmos w=5u l=0.13u
XP6a OUT  Z    VDD VDD sg13_lv_pmos w=6u l=0.13u   ; with the NAND2 sets 26.8% duty cycle at tt
XP6b OUT  Z    VDD VDD sg13_lv_pmos w=6u l=0.13u

.ends pulse_buffer
