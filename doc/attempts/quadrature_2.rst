.. ==============================================================================
.. quadrature_2.rst    Quadrature error, attempt 2 of the slice conversion
.. ==============================================================================

Second attempt, split-bias AC-coupled stages
============================================

Moved unchanged from doc/failures.rst 8.2.

   Two AC-coupled stages whose NMOS gate was self-biased from the output
   through 16 kohm and whose PMOS gate was held at a replica bias (VP) with
   about 0.15 V of overdrive, then a split-bias phase stage, the NAND2 and
   the output inverter. The slices switched at every corner. In
   ``review/divider_mismatch.sp`` at ss_cold every one of the 40 seeds
   divided, with a sigma of 4.2 to 4.4 degrees per output, 23 of 40 seeds
   under 4 degrees and a worst of 17.8 degrees (seed 8). Removing the length
   and width draws by parameter left 2.9 to 3.2 degrees over 26 seeds. Each
   self-biased stage trips at the mean of its single-ended input, not at the
   differential crossing, so a 10 mV gate offset moved the phase 0.6 to 1.2
   degrees a stage, and seed 8 gave 2.7 degrees with the slices' draws
   alone, 5.1 degrees with the divider's alone and 17.8 with both. In the
   channel, the 16 kohm self-bias also needed far more than the 8 ns of
   settling after the supply ramp, and the band runs at ss_hot and ss_cold
   did not divide (outputs still growing 16 ns after the ramp). A plain
   inverter after the split-bias stages first left the phase high only 40%
   to 46% of the cycle at 1.08 V, since its trip point sat above the mean of
   its input, and was replaced by a split-bias stage.
