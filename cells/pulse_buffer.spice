* ==============================================================================
* pulse_buffer.spice    Differential CML to CMOS slice and pulse gate
* ==============================================================================

.subckt pulse_buffer IN INB NEXT AFTER PH OUT NB VDD VSS

* ------------------------------------------------------------------------------
* Differential converter
* ------------------------------------------------------------------------------

* The pair is DC-coupled to both outputs of one latch, so Y switches at the
* differential crossing and there is no self-bias to settle after the ramp.
XM1  X    INB  S    VSS sg13_lv_nmos w=4u l=0.2u ng=2    ; 0.8 um2, 4.4 mV Vt sigma, 24 fF on a latch output with the other slice
XM2  Y    IN   S    VSS sg13_lv_nmos w=4u l=0.2u ng=2
XM3  X    X    VDD  VDD sg13_lv_pmos w=8u l=0.2u ng=4    ; 1.6 um2 mirror load, wide so X rests near mid-rail
XM4  Y    X    VDD  VDD sg13_lv_pmos w=8u l=0.2u ng=4
XMT  S    NB   VSS  VSS sg13_lv_nmos w=16u l=0.5u ng=8   ; eight mirror units, 200 uA
Cw1  X    VSS  2f                                        ; wire estimate, 15 um of Metal2 at 0.12 fF/um
Cw2  Y    VSS  2f

* ------------------------------------------------------------------------------
* Self-biased first stage
* ------------------------------------------------------------------------------

* XRF holds the first inverter at its own trip point, so the phase duty cycle
* no longer depends on where Y swings against a separate threshold. Under
* mismatch at ss_cold the phases spread more than with three plain inverters
* (doc/failures.rst 8.6).
XN1a Y1   Y    VSS  VSS sg13_lv_nmos w=1.5u l=0.2u       ; L of 0.2 um for the trip draw, two instances average the length draw
XN1b Y1   Y    VSS  VSS sg13_lv_nmos w=1.5u l=0.2u
XP1a Y1   Y    VDD  VDD sg13_lv_pmos w=3.5u l=0.2u       ; P/N of 2.3, Y rests at 0.50 to 0.53 V at ss_cold
XP1b Y1   Y    VDD  VDD sg13_lv_pmos w=3.5u l=0.2u
XRF  Y1   Y    VSS  rppd w=0.5u l=29u b=0                ; about 15 kohm, the 10 kohm first cut gave runt pulses at 5.2 GHz
Cw3  Y1   VSS  2f

* ------------------------------------------------------------------------------
* Phase driver
* ------------------------------------------------------------------------------

XN2a Y2   Y1   VSS  VSS sg13_lv_nmos w=1.75u l=0.13u     ; P/N of 1.7 keeps the phase high 46% to 56% at ss_cold and ss_hot, 5.2 GHz
XN2b Y2   Y1   VSS  VSS sg13_lv_nmos w=1.75u l=0.13u
XP2a Y2   Y1   VDD  VDD sg13_lv_pmos w=3u l=0.13u        ; with XN2 drives the 15 um of phase-driver gate
XP2b Y2   Y1   VDD  VDD sg13_lv_pmos w=3u l=0.13u
Cw4  Y2   VSS  2f

XN3a PH   Y2   VSS  VSS sg13_lv_nmos w=1.5u l=0.13u      ; drives a NAND2 input and an inverter in two other slices
XN3b PH   Y2   VSS  VSS sg13_lv_nmos w=1.5u l=0.13u
XN3c PH   Y2   VSS  VSS sg13_lv_nmos w=1.5u l=0.13u
XP3a PH   Y2   VDD  VDD sg13_lv_pmos w=3.5u l=0.13u
XP3b PH   Y2   VDD  VDD sg13_lv_pmos w=3.5u l=0.13u
XP3c PH   Y2   VDD  VDD sg13_lv_pmos w=3.5u l=0.13u
Cw7  PH   VSS  8f                                        ; wire estimate, 70 um of Metal2 to two slices

* ------------------------------------------------------------------------------
* NAND2 of the next phase and the inverse of the one after
* ------------------------------------------------------------------------------

* The pulse starts as NEXT rises and ends as AFTER rises, so both edges come
* from rising phases and the converters' rise and fall mismatch stays out of
* the duty cycle. Ending the pulse on the falling edge of PH gave 26% at tt,
* 40% at ss_cold and 76% at ss_hot.
XN7a AB   AFTER VSS VSS sg13_lv_nmos w=1.25u l=0.13u     ; 5/6 of the PH driver, a lighter load on the phase line
XN7b AB   AFTER VSS VSS sg13_lv_nmos w=1.25u l=0.13u     ; its extra delay lengthens the pulse at the slow corners
XN7c AB   AFTER VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XP7a AB   AFTER VDD VDD sg13_lv_pmos w=3u l=0.13u
XP7b AB   AFTER VDD VDD sg13_lv_pmos w=3u l=0.13u
XP7c AB   AFTER VDD VDD sg13_lv_pmos w=3u l=0.13u
Cw9  AB   VSS  2f

* NEXT starts the output pulse, so it drives the device next to Z
XN4a Z    NEXT M   VSS sg13_lv_nmos w=2.5u l=0.13u       ; with XP5 and the output inverter sets the duty cycle at tt
XN4b Z    NEXT M   VSS sg13_lv_nmos w=2.5u l=0.13u
XN5a M    AB   VSS VSS sg13_lv_nmos w=4.5u l=0.13u
XN5b M    AB   VSS VSS sg13_lv_nmos w=4.5u l=0.13u
XP4a Z    NEXT VDD VDD sg13_lv_pmos w=2u l=0.13u         ; only holds Z, which rises through XP5
XP4b Z    NEXT VDD VDD sg13_lv_pmos w=2u l=0.13u
XP5a Z    AB   VDD VDD sg13_lv_pmos w=7u l=0.13u         ; ends the pulse, wide to offset the AB inverter's delay
XP5b Z    AB   VDD VDD sg13_lv_pmos w=7u l=0.13u
Cw8  Z    VSS  3f                                        ; wire estimate, 25 um of Metal2 at 0.12 fF/um

* M must never float. When AB falls while NEXT is low, XN5 turning off drove
* the isolated M to -0.28 V at ff_cold start-up, and XN4a then held 1.6 V.
* The precharge holds M at VDD whenever XN5 is off.
XP8  M    AB   VDD VDD sg13_lv_pmos w=0.5u l=0.13u       ; small, M has a quarter period to discharge before NEXT rises

* ------------------------------------------------------------------------------
* Output inverter into the serializer load
* ------------------------------------------------------------------------------

XN6a OUT  Z    VSS VSS sg13_lv_nmos w=7u l=0.13u         ; strong fall offsets the AB inverter's delay, 25.8% at tt
XN6b OUT  Z    VSS VSS sg13_lv_nmos w=7u l=0.13u         ; 7.5 um took the serializer PMOS past 1.5 V at ff_cold
XP6a OUT  Z    VDD VDD sg13_lv_pmos w=5u l=0.13u         ; full swing at ss_hot in a 20% pulse
XP6b OUT  Z    VDD VDD sg13_lv_pmos w=5u l=0.13u

.ends pulse_buffer
