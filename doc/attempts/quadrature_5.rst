.. ==============================================================================
.. quadrature_5.rst    Quadrature error, attempt 5 of the slice conversion
.. ==============================================================================

Fifth attempt, resistor-loaded predriver and AC-coupled first stage
===================================================================

Moved unchanged from doc/failures.rst 8.7.

   The fifth form reads the latch crossing with a pair whose levels are set
   by resistors and not by a balance of currents, and removes the trip
   point of the first inverter from the timing by AC coupling. Each slice
   took its latch pair into an NMOS pair of 8 um by 0.2 um (four fingers)
   on a 350 uA mirror tail with 3 kohm rppd loads. The output on the IN
   side was coupled through a 150 fF cap_cmim into an inverter (2 x 1.5 um
   NMOS, 2 x 3.5 um PMOS, L of 0.13 um) held at its own trip point by
   20 kohm of rppd from its output, followed by a second inverter of the
   same P/N, the phase driver and the unchanged pulse gate. The runs were
   ``review/divider_floor.sp`` at ss_cold with this slice in place of
   cells/pulse_buffer.spice. The slice was not kept, so only its netlist
   lines above describe it.

   Three cuts failed before the last one divided. With a single inverter
   after the coupled stage, the phases swung only 0.18 to 0.89 V at
   ss_cold and no seed divided. A pair of 5 um with 2 kohm loads left the
   coupled node at 0.32 to 0.79 V, since the pair did not steer its whole
   tail from a 0.43 V latch swing, and the first inverter, biased at its
   trip point with both devices near threshold at 1.08 V and -20 C, gained
   only about 1.4 at 2.4 GHz. A second inverter at the P/N of 1.7 of the
   fourth attempt held the phases high for 64% to 82% of the cycle,
   because its trip point sat below the centre of the first inverter's
   unrailed output. With the same P/N in every stage the phases were high
   for 42% to 58%.

   The last cut divides in seeds 1 to 8, with latch sigmas of 0.77 to 1.06
   degrees but output sigmas against P0 of 7.3 degrees (P1), 14.5 (P2) and
   13.8 (P3), a worst of 25.6 degrees (seed 6) and one seed within 4
   degrees. The slices draw 6.84 mW at tt without mismatch, 0.95 mW more
   than the fourth attempt, which would take the channel over 20 mW. In
   seed 6 the predriver, the coupled node and the first inverter's output
   of the four slices overlay within a few millivolts, and the delay from
   the latch crossing to the first inverter's output spans 120.1 to 122.6
   ps over the four slices, while the second inverter and the phase driver
   take 166.0 to 186.2 ps. Every node from the predriver to the phase is a
   sine rather than a switched level, and the phase of slice 0 reached
   only 0.93 V. With the slices' devices at nominal, the same seed gives
   1.0, -2.9 and -0.4 degrees. In seed 1 of the cut with the 5 um pair,
   the low level of a phase rose from 0.05 to 0.12 V between 5 and 25 ns,
   while the phases of the last cut hold their duty cycle within 0.01 of
   the cycle from 5 to 25 ns in the same seed. The front end thus reads
   the latch crossing as intended, and the error comes from the CMOS
   stages after it (8.8).
