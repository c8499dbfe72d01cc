* ==============================================================================
* bias.spice    Near-end reference, mirrors and replica biases
* ==============================================================================

.subckt bias IBIAS NB NBG VGM VCG IFAR VDD VSS

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* The reference diode drives only the PMOS feeder. The feeder runs at four
* times the reference and its PMOS are short, so PD charges its mirror gates
* within about 1 ns of the supply ramp. The tail loads hang on NB, which has
* its own diode.
XMR  IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4      ; long, so PD follows IBIAS over the supply range
XMRS PD    IBIAS VSS VSS sg13_lv_nmos w=64u l=1u ng=16     ; 400 uA into the PMOS diode
XMPD PD    PD    VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8     ; 4 um fingers at 50 uA, the PMOS unit

* ------------------------------------------------------------------------------
* Near-end mirror node
* ------------------------------------------------------------------------------

XMPN NB    PD    VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4     ; 200 uA charges the tail gates within a few ns
XMN  NB    NB    VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8     ; 8 units, the receiver tails mirror from here

* gm tail mirror node
* The diode is built of 4 um units, so the tail keeps its saturation at 1.08 V,
* and its drain sits a resistor drop below the gate, near the tail's own Vds.
XMPT NBG   PD    VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4     ; 200 uA
XRNG NBG   DG    VSS rppd w=1u l=4.2u b=0                   ; 1.1 kohm, drain 0.22 V below the gate
XMNG DG    NBG   VSS VSS sg13_lv_nmos w=32u l=0.5u ng=8     ; 8 units of 4 um at 25 uA

* ------------------------------------------------------------------------------
* Current to the far end
* ------------------------------------------------------------------------------

* The line lands on the far-end diode, a low-impedance node, so its 3 mm of
* wire capacitance settles with that diode and not through a filter.
XMPF IFAR  PD    VDD VDD sg13_lv_pmos w=24u l=0.3u ng=6     ; 300 uA, twelve far-end units

* ------------------------------------------------------------------------------
* gm driver gate
* ------------------------------------------------------------------------------

* Half of one steering side at the current it carries at the zero crossing,
* with its degeneration and the tail allowance below it. Its low output
* resistance lets the AC-coupled gates settle after the supply ramp.
XMPG VGM   PD    VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4     ; 200 uA, half of 0.425 mA
XMGR VGM   VGM   GR  VSS sg13_lv_nmos w=24u l=0.13u ng=6    ; half of the 48 um steering device
XRGS GR    GT    VSS rppd w=2u l=2u b=0                     ; 260 ohm, twice the degeneration
XRGT GT    VSS   VSS rppd w=1u l=6u b=0                     ; 1.55 kohm, 0.3 V for the tail at tt
XCGM VGM   VSS   cap_cmim w=10u l=10u                       ; 150 fF holds the common mode the gate resistors couple in

* ------------------------------------------------------------------------------
* Receiver gate
* ------------------------------------------------------------------------------

XMPC VCG   PD    VDD VDD sg13_lv_pmos w=36u l=0.3u ng=9     ; 450 uA charges VCG and the gates within a few ns
XMCR VCG   VCG   CR  VSS sg13_lv_nmos w=32u l=0.13u ng=8    ; 1/4 of the 128 um common-gate device
XRCR CR    VSS   VSS rppd w=2u l=4.4u b=0                   ; 600 ohm puts the replica source near the tail's 0.3 V
.ends
