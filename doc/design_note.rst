.. ==============================================================================
.. design_note.rst    Port of the CML inductive-peaking delivery to SG13G2
.. ==============================================================================

Design note
===========

1. Design
---------

katydid-quad ports the CML inductive-peaking clock delivery of Tian, Li,
Huang, Pu and Wu, "A Low Spur and Low Jitter Quadrature LO-Generator Using
CML Inductive Peaking Technique for WLAN Transceiver" (Electronics, 2021),
from 55 nm CMOS to the sg13_lv MOS of IHP SG13G2 at 1.2 V. The published
design delivers its LO over multi-mm wires by an open-drain gm driver, a
distribution cascode and a three-tap LC tank with negative-gm boosting
(section 3.3 of the paper), and has a bypass mode in which a common-gate
receiver takes an external clock (section 3.4). katydid-quad keeps that
bypass path, receiver, gm driver, line, cascode and boosted tank, and adds
what a quarter-rate serializer needs: a divide-by-two of CML latches and
four CMOS slices that give 25% pulses.

The note lists what was changed from the published design and why. The
datasheet (doc/datasheet.rst) gives the figures, doc/failures.rst the design
failures met on the way, and doc/design_review.rst the review findings with
the runs that cover them.

2. Changes from the published design
------------------------------------

The changes forced by the process and the application are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 26 26 30

   * - Item
     - Published design
     - katydid-quad
     - Reason
   * - Carrier
     - internal VCO and an SSB mixer make a fractional LO; an external VCO
       enters in bypass mode
     - bypass mode only, 4.6 GHz to 5.2 GHz from the PLL
     - the PLL supplies the carrier, so the mixer, its spurs and the mode
       switches of section 3.4 are not needed
   * - Devices
     - 55 nm CMOS
     - sg13_lv MOS, L of 0.13 um or more
     - lower fT, so every stage needs wider devices for its gm, and their
       capacitance takes part of the tank and of the line's far end
   * - Supply
     - nominal supply of the 55 nm process
     - 1.08 V to 1.32 V
     - less headroom under the cascode, whose gate sits at VDD; the gm
       tail, the steering pair's degeneration and the bleeds share about
       0.2 V at 1.08 V
   * - Line
     - multi-mm wires, lumped
     - 3 mm TopMetal2 pair as a 16-section coupled RLC ladder, 45.6 ohm
       odd mode
     - at 5 GHz the line is about 30 degrees long and about 95 degrees at
       the third harmonic, so it is a two-port; the cascode is widened and
       bled so its input resistance sits near the odd-mode impedance
   * - Negative gm
     - cross-coupled pair, loop gain set by its gm
     - cross-coupled pair with an rppd in each source into one common tail
     - the loop gain follows the resistors rather than mobility, so it
       stays between the ringing limit at ff_cold and the amplitude floor
       at ss_hot; split tails put 1.75 V across the off device at ff_cold
   * - Bank
     - capacitor bank
     - two-bit binary cap_cmim bank, off switch nodes held at a VDD/2
       replica
     - an off switch never sees more than about 1 V and never forward-biases
       a junction at the tank's swing
   * - Divider
     - regenerative-loop divider with 25% outputs (section 3.5)
     - two CML latches in a loop with mirror tails, clock AC-coupled from
       the tank
     - the tank sits at VDD while the clock pair needs about 0.65 V of gate
       bias; the mirror tails keep the latch current off the clock swing
   * - Outputs
     - quadrature LO for mixers
     - four CMOS pulses, each the AND of the next phase and the inverse of
       the one after, into serializer gates
     - both pulse edges come from rising phases, so the converters' rise
       and fall mismatch stays out of the duty cycle
   * - Bias
     - local
     - currents sent across the 3 mm, a diode at each end
     - a gate line carried 3 mm through a filter settled over about 25 ns
       after the supply ramp, and every figure taken before that was wrong
   * - Amplitude
     - above 1 Vpp at the delivery output
     - 1.0 Vpp to 2.0 Vpp at the divider input at every corner, code and
       band edge
     - the floor keeps 25% margin to the 0.8 Vpp row, and the ceiling keeps
       the off boost device and the divider's clock pair below the 1.5 V
       rating and the third harmonic below -38 dBc

3. Changes forced by reviews and failures
-----------------------------------------

The plan was reviewed before design, and the first cut was revised where it
failed. The changes are summarized below, with the record that holds the
run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Cause
     - Record
   * - slices moved from self-biased inverters, through split-bias
       AC-coupled stages, to a differential mirror-loaded converter
       followed by an inverter held at its own trip point by a feedback
       resistor
     - at 1.08 V the self-biased inverters gained about 1.3 at 2.4 GHz and
       never switched; the split-bias stages did not settle within the
       band bench's window after the supply ramp; behind the converter
       alone, an inverter's trip point set the phase duty cycle and left
       runt pulses at ss_cold, 5.2 GHz
     - doc/failures.rst 4 and 8
   * - boost pair with source resistors into one tail
     - 1.75 V Vds on the off device at ff_cold with split tails
     - doc/design_review.rst R13
   * - bias currents across the 3 mm
     - the first band figures were taken with tails 25 ns from settled
     - doc/design_review.rst R12
   * - 6.7 nH tank, gm tail above saturation at ss_cold, tank centered
       at tt
     - 0.705 Vpp at ss_hot, code 3, once settled
     - doc/design_review.rst R17
   * - static offset current in the ring bench
     - a schematic divider rested balanced and hid its drive of the tank
     - doc/design_review.rst R16
   * - no m copies on matching devices
     - the kit draws one mismatch sample for all m copies
     - doc/design_review.rst R2

4. Open items
-------------

The two mismatch rows are the open items of the design, with their
figures in signoff/pending and their attempts in doc/failures.rst 8. The
quadrature error at ss_cold is the main figure of the specification and is
missed. The latches' own crossings stay within 2.9 degrees over the 40
seeds, while the built slices spread each output's path by 8 to 12 ps of
sigma against P0's at ss_cold (``make rising-path``), because their CMOS
stages do not reach the rails there and each stage's delay follows its
draws.

The slices were then redesigned on railed stages of three separate
instances at a fanout of 1.2 or less (doc/failures.rst 8.11 to 8.15). That
chain fixes a first-stage input of about 31 fF from the serializer load
back, and at ss_cold that stage rails only from a swing of 0.3 V either
side of its trip point at 4 V/ns. A converter whose pair stays within the
latch load that keeps the divider's free-running frequency out of the band
delivers 0.20 to 0.28 V, so no form of that size divided under mismatch.
A pair three times the latch load rails the chain, but it needs the
latches at about twice their current and brings the channel to about
23.5 mW, and its first stage, driven at the converter's slope, still spreads
by 4.9 ps a slice. The row is therefore held as out of reach at 1.08 V on
this plan within the 20 mW limit (8.16), and the seeds that do not divide
are runt pulses from the same phase errors (8.9).

The phase nets now have equal wiring, which took the quadrature error
without mismatch at ss_cold from 3.47 to 0.09 degree (8.17), and the
divider's pairs are split into four separate instances each, which brings
its latch crossings to 0.50 to 0.61 degree of sigma (4.18).

5. Rows run
-----------

The table below lists every row of the specification with the corners and
the number of runs of the last sign-off runs, the netlist that was
simulated, and the row's status.

.. rows run: written by make table

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 6 20 18

   * - Row
     - Configuration
     - Corners run
     - Runs
     - Netlist
     - Status
   * - phase_order
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - duty_low
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - duty_high
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - power
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - division
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 32
     - extracted core, other cells schematic
     - met
   * - divider_input
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 32
     - extracted core, other cells schematic
     - met
   * - third_harmonic
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 32
     - extracted core, other cells schematic
     - met
   * - ringing
     - signoff/channel.toml
     - ff_cold
     - 4
     - extracted core, other cells schematic
     - met
   * - stability
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 16
     - extracted core, other cells schematic
     - met
   * - mismatch_division
     - signoff/channel.toml
     - ss_cold
     - 40
     - extracted core, other cells schematic
     - missed, listed in signoff/pending
   * - quadrature_error
     - signoff/channel.toml
     - ss_cold
     - 40
     - extracted core, other cells schematic
     - missed, listed in signoff/pending
   * - model_amplitude
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 4
     - model against the extracted core
     - met
   * - jitter
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 4
     - model, .noise estimate
     - stretch, met
   * - supply_ripple
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - stretch, missed
   * - crossing_division
     - signoff/crossings.toml
     - ss_cold_bcs, ss_hot_bcs
     - 16
     - extracted core, other cells schematic
     - missed, listed in signoff/pending
   * - drive_input
     - signoff/core.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 16
     - extracted core, divider schematic
     - met
   * - tank_ringing
     - signoff/core.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 16
     - extracted core, divider schematic
     - met

.. end of rows run
