* ==============================================================================
* pulse_buffer.spice    CML phase to CMOS, ANDed with the next phase
* ==============================================================================

.subckt pulse_buffer IN NEXT PH OUT VDD VSS

* first self-biased inverter, AC-coupled from the latch output
XC1  X1   IN   cap_cmim w=10u l=10u                ; 150 fF, 4x the inverter input with Miller
XR1  X1   Y1   VSS rppd w=0.5u l=30u b=0           ; 16 kohm sets the trip-point bias, 2 ns to settle
XN1a Y1   X1   VSS VSS sg13_lv_nmos w=2u l=0.13u   ; short channel for gain at 2.4 GHz; its offset is biased out
XN1b Y1   X1   VSS VSS sg13_lv_nmos w=2u l=0.13u
XP1a Y1   X1   VDD VDD sg13_lv_pmos w=5u l=0.13u   ; 2.5x the NMOS puts the trip point near mid-rail
XP1b Y1   X1   VDD VDD sg13_lv_pmos w=5u l=0.13u
Cw1  X1   VSS  2f                                  ; wire estimate, 15 um of Metal2 at 0.12 fF/um
Cw2  Y1   VSS  2f

* second self-biased inverter
* Each stage is AC-coupled and biased at its own trip point. A DC-coupled chain
* amplifies the small trip-point differences at DC far more than the signal at
* 2.4 GHz, and its later stages then sit against a rail.
XC2  X2   Y1   cap_cmim w=6u l=6u                  ; 54 fF, 2x the second stage input
XR2  X2   Y2   VSS rppd w=0.5u l=30u b=0
XN2a Y2   X2   VSS VSS sg13_lv_nmos w=2u l=0.13u
XN2b Y2   X2   VSS VSS sg13_lv_nmos w=2u l=0.13u
XP2a Y2   X2   VDD VDD sg13_lv_pmos w=5u l=0.13u
XP2b Y2   X2   VDD VDD sg13_lv_pmos w=5u l=0.13u
Cw3  Y2   VSS  2f

* CMOS phase, inverted from IN
XN3a PH   Y2   VSS VSS sg13_lv_nmos w=3u l=0.13u
XN3b PH   Y2   VSS VSS sg13_lv_nmos w=3u l=0.13u
XP3a PH   Y2   VDD VDD sg13_lv_pmos w=7u l=0.13u
XP3b PH   Y2   VDD VDD sg13_lv_pmos w=7u l=0.13u
Cw4  PH   VSS  8f                                  ; wire estimate, 70 um of Metal2 to two NAND2s

* NAND2 of this phase and the next
XN4a Z    NEXT M   VSS sg13_lv_nmos w=3u l=0.13u
XN4b Z    NEXT M   VSS sg13_lv_nmos w=3u l=0.13u
XN5a M    PH   VSS VSS sg13_lv_nmos w=3u l=0.13u
XN5b M    PH   VSS VSS sg13_lv_nmos w=3u l=0.13u
XP4a Z    NEXT VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XP4b Z    NEXT VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XP5a Z    PH   VDD VDD sg13_lv_pmos w=3.5u l=0.13u
XP5b Z    PH   VDD VDD sg13_lv_pmos w=3.5u l=0.13u
Cw5  Z    VSS  3f                                  ; wire estimate, 25 um of Metal2 at 0.12 fF/um

* output inverter into the serializer load
XN6a OUT  Z    VSS VSS sg13_lv_nmos w=3u l=0.13u
XN6b OUT  Z    VSS VSS sg13_lv_nmos w=3u l=0.13u
XP6a OUT  Z    VDD VDD sg13_lv_pmos w=4.5u l=0.13u ; sets the rise against the slow NAND2 fall, centers the duty cycle
XP6b OUT  Z    VDD VDD sg13_lv_pmos w=4.5u l=0.13u
.ends
