katydid-quad model, steering current against drive
* ==============================================================================
* drive.sp    Receiver and gm driver at five source levels
* ==============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param fin=4.8e9 vline=${vline}
.param settle=1.5n cycles=6
.param tstop={settle+cycles/fin}
.csparam tstop_cs={tstop}
.option method=gear reltol=1e-4

* Bench source of the channel (0.3 V a side behind 50 ohm, 20 ps edges),
* scaled, into the receiver and the gm driver.
.subckt drive_copy RXP RXN OUTP OUTN NBN VCG NBG VGM VDD scale=1
VP  SP 0 PULSE({-0.15*scale} {0.15*scale} 0 20p 20p {0.5/fin-20p} {1/fin})
VN  SN 0 PULSE({0.15*scale} {-0.15*scale} 0 20p 20p {0.5/fin-20p} {1/fin})
RP  SP INP 50 noisy=0
RN  SN INN 50 noisy=0
XRX INP INN RXP RXN NBN VCG VDD 0 receiver
XGM RXP RXN OUTP OUTN NBG VGM VDD 0 gm_driver
.ends

* supply and bias
VDD   VDD 0 {vdd}
IBIAS VDD IBIAS 100u
XBI   IBIAS NBN NBG VGM VCG NB VDD 0 bias
XBF   NB VCLK VMID VDD 0 bias_far
CWNB  NB 0 390f

* drains held at the line input level, current meters
VLINE LINE 0 {vline}
XD1 R1P R1N O1P O1N NBN VCG NBG VGM VDD drive_copy scale=0.25
XD2 R2P R2N O2P O2N NBN VCG NBG VGM VDD drive_copy scale=0.5
XD3 R3P R3N O3P O3N NBN VCG NBG VGM VDD drive_copy scale=0.75
XD4 R4P R4N O4P O4N NBN VCG NBG VGM VDD drive_copy scale=1
XD5 R5P R5N O5P O5N NBN VCG NBG VGM VDD drive_copy scale=1.25
VM1P O1P LINE 0
VM1N O1N LINE 0
VM2P O2P LINE 0
VM2N O2N LINE 0
VM3P O3P LINE 0
VM3N O3N LINE 0
VM4P O4P LINE 0
VM4N O4N LINE 0
VM5P O5P LINE 0
VM5N O5N LINE 0

.control
set num_threads=1
save v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) v(r4p) v(r4n) v(r5p) v(r5n) i(vm1p) i(vm1n) i(vm2p) i(vm2n) i(vm3p) i(vm3n) i(vm4p) i(vm4n) i(vm5p) i(vm5n)
tran 2p $&tstop_cs 0 2p
write drive.raw
.endc
.end
