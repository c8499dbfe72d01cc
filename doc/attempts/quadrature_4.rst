.. ==============================================================================
.. quadrature_4.rst    Quadrature error, attempt 4 of the slice conversion
.. ==============================================================================

Fourth attempt, feedback resistor around the first inverter
===========================================================

Moved unchanged from doc/failures.rst 8.6.

   The converter pair and its mirror load are kept, and the three inverters
   after it are replaced by an inverter at L of 0.2 um with about 15 kohm
   of rppd from its output (Y1) back to Y, a second inverter and the phase
   driver. The resistor biases the first stage at its own trip point, so
   the duty cycle of the phase no longer depends on where Y swings against
   a separate threshold. The pulse gate and the output inverter are
   unchanged. A first cut with 10 kohm and a P/N of 1.25 in the second
   inverter divided in the block deck but gave runt pulses in the channel
   at ss_cold and ss_hot, code 0, edge 0. In the block deck at ss_hot,
   5.2 GHz its phases were high for 65% to 67% of the cycle (61% to 63% at
   ss_cold), and the inverse of the phase after rose only to 0.83 V. The
   final cut (15 kohm, P/N of 1.7) keeps the phases high for 46% to 56% of
   the cycle there.

   The runs of the final cut are listed below. The channel benches ran
   through ``signoff sim`` on the extracted core.

   .. list-table::
      :header-rows: 1
      :widths: 40 60

      * - Run
        - Result
      * - ``review/divider_buffers.sp`` at 1.0 and 1.4 Vpp, tt, ss_cold,
          ss_hot and ff_cold
        - divides in all 8, duty cycle 24.45% (ss_hot, 1.4 Vpp) to 26.32%
          (tt, 1.0 Vpp), slice current 5.02 mA at tt, 1.4 Vpp, against
          4.91 mA for the third attempt
      * - ``band``, every corner, code and edge (32 runs)
        - divides in all 32, ss_cold, code 0, edge 0 included, settling
          0.59% at worst, device voltage 1.489 V at worst
      * - ``typical`` at tt
        - in order, duty cycle 25.81% to 26.88%, 19.36 mW
      * - ``ring`` at ff_cold, codes 0 to 3
        - ringing 6.56 to 9.40 mV (8.20 mV at worst before), device
          voltage 1.496 V at worst (a PMOS of the serializer load),
          settling 0.015% at worst
      * - ``review/divider_mismatch.sp`` at ss_cold, seeds 1 to 10, 15 to
          18 and 28 to 31
        - all 18 divide, sigma against P0 of 10.0 degrees (P1), 10.6 (P2)
          and 10.3 (P3), worst 30.5 degrees (seed 9), 15.0 at seed 8, one
          seed under 4 degrees

   The quadrature error is worse than the third attempt's (6.0 to 8.6
   degrees over the same seeds, 8.4), and the channel's mismatch bench was
   run only once the cells were chosen (8.10). A probe of seed 5 shows the
   latch crossings within 1.6 degrees of quadrature, while the delay from
   each latch crossing to the rise of its phase spans 259 to 288 degrees
   over the four slices (251 to 268 degrees for the third attempt on the
   same seed), and the mean of Y1 differed by up to 94 mV between the
   slices. With the draws of one group of devices removed at a time, seed 5
   moved P1 (21.7 degrees) by 14.8 degrees for the converter, 9.6 for the
   pulse gate with its inverters, 8.9 for the phase driver, 6.5 for the
   first inverter and 3.6 for the second. In seed 9 (30.5 degrees at P3)
   the converter's draws moved P3 by 25.7 degrees and those of the pulse
   gate by 15.6, so no single stage sets the error, but the converter
   weighs most. A feedback resistor of 10 kohm in place of 15 kohm changed
   seeds 5 and 9 by under 2 degrees. The cause was not isolated. A
   candidate is that Y, the pair's own drain, is now held at the first
   inverter's trip point, so the balance of the converter's two currents
   depends on that level, and both the converter's draws and the inverter's
   trip draw act as an offset current that the slow Y1 turns into delay. A
   converter bench with ideal latch inputs, run before the block deck and
   not kept, gave a delay sigma of 5.0 ps per slice against 7.3 ps for the
   third attempt over 24 seeds and did not show this.

   Three other forms were tried in that converter bench and in the block
   deck and dropped. A pair with two PMOS mirrors and an NMOS mirror,
   pushing and pulling one output, lost its steering at 1.08 V: the PMOS
   diode nodes sit below the inputs by more than an NMOS threshold, so the
   on device of the pair runs in triode, the pair steers its tail only
   about 2:1, and the output was a triangle of 0.2 to 1.0 V at tt. Under
   mismatch at ss_cold its high-impedance output did not switch in half or
   more of the seeds for each of three sizings. The same mirrors on two
   common-source devices without a tail gave a sine of 0.3 to 0.97 V at tt,
   lagging the input by about 90 degrees. A coupling capacitor of about
   100 fF between Y and the self-biased inverter, with Y tied to the diode
   node by 6 or 12 kohm, lost gain, and at ss_hot, 5.2 GHz the phases were
   high for only 22% to 37% of the cycle.

   The fourth attempt is now the slice in cells/pulse_buffer.spice, since
   it is the first to divide in all 32 band runs. Its quadrature error
   under mismatch is worse, and the mismatch rows stay open. A fifth form,
   which reads the latch crossing without a balance of currents, followed
   (8.7).
