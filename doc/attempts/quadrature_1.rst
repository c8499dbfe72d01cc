.. ==============================================================================
.. quadrature_1.rst    Quadrature error, attempt 1 of the slice conversion
.. ==============================================================================

First attempt, self-biased inverters at mid-rail
================================================

Moved unchanged from doc/failures.rst 8.1.

   Two AC-coupled self-biased inverters and an inverter per slice, each
   slice reading one latch output. At 1.08 V in the slow corner the stages
   gained about 1.3 at 2.4 GHz and never switched, so no seed divided and
   the error could not be measured (``signoff run``, first cut, 180 degrees
   printed for every seed). A block run at tt gave 0.7 to 7.0 degrees over
   8 seeds (4.1).
