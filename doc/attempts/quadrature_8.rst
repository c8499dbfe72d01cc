.. ==============================================================================
.. quadrature_8.rst    Quadrature error, attempt 8 of the slice conversion
.. ==============================================================================

Eighth attempt, slewing converter
=================================

Moved unchanged from doc/failures.rst 8.14.

   The centring resistor is left out, so the mirror output slews the
   first stage's input rail to rail at its full current, as in the third
   and fourth attempts but into a chain of four stages of three instances
   each (pair of three 2 um instances at L of 0.13 um, 14 units). Without mismatch it divides
   at every corner, Y running 0.18 to 0.83 V as a triangle. With the
   slices' draws only 1 of seeds 1 to 8 divides. Nothing holds the mean of
   the mirror output, so the mismatch of the mirror and of the pair shifts
   Y against the trip point until it clips, and the phases move by tens of
   degrees. A three-stage form of the same converter divided in 3 of 8.
