.. ==============================================================================
.. quadrature_6.rst    Quadrature error, attempt 6 of the slice conversion
.. ==============================================================================

Sixth attempt, centred converter into the phase driver
======================================================

Moved unchanged from doc/failures.rst 8.12.

   Three CMOS stages, the converter driving the phase driver directly
   (pair of three 2 um instances at L of 0.13 um a side, mirror at L of
   0.13 um, then 0.25 um). With a centring resistor of 0.8 to 1.3 kohm and
   16 to 20 tail units, Y swings 0.22 to 0.72 V at ss_cold and the phase
   driver, at a P/N of 2, keeps the phase above 0.5 V, so nothing
   divides. With the phase driver at a P/N of 1 (three 3 um NMOS
   and PMOS), 1.9 kohm and 20 units, the phase swings 0.06 to 0.98 V and
   the channel divides at ss_cold, ss_hot and tt without mismatch, but its
   phase driver then runs at a fanout of 1.36. Over seeds 1 to 10 only 6
   divide, with sigmas against P0 of 7.9, 12.7 and 8.2 degrees and a worst
   of 24.5 degrees. Widened to a fanout of 1.2 (three instances of 3.8 um
   each way, pair of 2.7 um instances, AFTER inverter of 1.5 um and
   2.55 um instances), the phase reaches only 0.10 to 0.93 V, 8 of 10 seeds
   divide and the sigmas are 20.7, 15.5 and 18.5 degrees (worst 44.0). In
   seed 3 the four Y waveforms agree within 12 mV in mean and 0.02 V in
   their extremes, while the phase's low level spreads from 0.07 to
   0.19 V and the delay from Y to the phase from 73 to 97 ps. The phase
   driver's slow and unrailed edge, not the converter, sets the spread.
   The four slices draw 5.67 to 5.93 mW at tt in the deck.
