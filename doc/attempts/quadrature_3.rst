.. ==============================================================================
.. quadrature_3.rst    Quadrature error, attempt 3 of the slice conversion
.. ==============================================================================

Third attempt, differential mirror-loaded converters
====================================================

Moved unchanged from doc/failures.rst 8.3.

   A DC-coupled NMOS pair on a mirror tail with a PMOS mirror load compares
   the two outputs of one latch, followed by three inverters, and the pulse
   is gated by the next phase and the inverse of the phase after it (4.6 to
   4.10). The channel divides from the supply ramp at every corner, but
   under mismatch at ss_cold the phase offsets have a sigma of 7.4 to 8.3
   degrees, 5 of 40 seeds do not divide and the worst seed reaches 25.2
   degrees (``review/divider_mismatch.sp``). In the channel's mismatch
   bench (clean-clone sign-off run) 21 of 40 seeds divide, with 5.7 to
   29.7 degrees. The converters cross within 2.6 degrees of their latch
   crossings, and the inverters after them set the error (4.10).
