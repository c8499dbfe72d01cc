raw format case for the measurement tests
* ==============================================================================
* raw_formats.sp    One transient written as binary and ASCII raw
* ==============================================================================

VDD VDD 0 1.2
V1  P0 0 PULSE(1.2 0 1n 20p 20p 1n 4n)
R1  VDD P1 1k
C1  P1 0 100f
S1  P1 0 P0 0 SWITCH
.model SWITCH sw vt=0.6 vh=0.1 ron=100 roff=1g

.control
set ngbehavior=ngspice
tran 20p 3n
write binary.raw v(p0) v(p1) i(vdd)
set filetype=ascii
write ascii.raw v(p0) v(p1) i(vdd)
.endc
.end
