slice_load: load of the pulse slices on one latch output, 2.4 GHz small signal
* ==============================================================================
* slice_load.sp    Slice load on one latch output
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

* ------------------------------------------------------------------------------
* Slice inputs at the latch output level
* ------------------------------------------------------------------------------

* The latch outputs sit about 0.25 V below VDD on average and move in
* antiphase. A latch output drives IN of one slice and INB of another, so its
* load is the sum of the two input currents.
VIN  in    0   DC {vdd-0.25} AC 1
VINB inb   0   DC {vdd-0.25} AC 1 180
XB0  in inb vdd 0 ph p0 nb vdd 0 pulse_buffer
XL0  p0 vdd 0 serializer_load

.control
set num_threads=1
op
ac lin 1 2.4e9 2.4e9
let iload = i(VIN) - i(VINB)
let cin_ff = -imag(iload)/(2*pi*2.4e9)*1e15
let rin_kohm = -1/real(iload)/1000
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc

.end
