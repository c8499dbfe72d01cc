slice_load: load of one pulse slice on a latch output, 2.4 GHz small signal
* ==============================================================================
* slice_load.sp    Capacitance one slice puts on a latch output
* ==============================================================================

.include corner.inc
.include cells/pulse_buffer.spice
.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD  vdd   0 {vdd}
VDB  vbias 0 {vdd}

IB   vbias nb   25u
XMB  nb    nb   0   0   sg13_lv_nmos w=2u l=0.5u

* Slice PMOS gate bias, a replica for the bias cell
XMVS vp    nb   0   0   sg13_lv_nmos w=4u l=0.5u ng=2    ; two mirror units, 50 uA
XMVD vp    vp   vdd vdd sg13_lv_pmos w=5u l=0.13u     ; 10 uA/um, 0.15 V overdrive as a slice PMOS
XCVP vp    vdd  cap_cmim w=10u l=10u           ; 150 fF to the slice supply

* ------------------------------------------------------------------------------
* Slice on a latch output held at its mean level
* ------------------------------------------------------------------------------

* The latch output sits about 0.25 V below VDD on average
VIN  in    0   DC {vdd-0.25} AC 1
XB0  in vdd ph p0 vp vdd 0 pulse_buffer
XL0  p0 vdd 0 serializer_load

.control
set num_threads=1
op
ac lin 1 2.4e9 2.4e9
let cin_ff = -imag(i(VIN))/(2*pi*2.4e9)*1e15
let rin_kohm = -1/real(i(VIN))/1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc

.end
