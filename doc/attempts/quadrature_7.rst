.. ==============================================================================
.. quadrature_7.rst    Quadrature error, attempt 7 of the slice conversion
.. ==============================================================================

Seventh attempt, centred converter into a first stage
=====================================================

Moved unchanged from doc/failures.rst 8.13.

   Four CMOS stages sized to the chain of 8.11 (pair of today's area,
   first stage of three 1.8 um NMOS and 3.6 um PMOS instances, phase
   driver of 2.15 um and 4.3 um, AFTER inverter of 0.85 um and 1.7 um,
   NAND2 of three 4 um instances in each stack device, output driver of
   2.2 um and 4.8 um). Y swings 0.20 V either side of VREF with 3 kohm and
   10 units, 0.24 V with 2.3 kohm and 14 units and 0.28 V (a triangle)
   with 5.5 kohm and 14 units. The first stage's output then spans 0.37 to
   1.10 V at best, its low never within 10% of the rail, and the channel
   does not divide at ss_cold in any of these, while it divides at tt
   (5.17 mW in the slices) and at ss_hot with the first two. With a pair
   of 2 um instances at L of 0.13 um, a first stage at a P/N of 1 and
   3.7 kohm the channel divides at ss_cold without mismatch, but none of
   seeds 1 to 10 divides: each first stage sits in its linear range, and
   its draws move its output's levels by more than the phase driver's
   margin (the four phases peak at 0.37 to 0.93 V in seed 1).
