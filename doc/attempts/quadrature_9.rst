.. ==============================================================================
.. quadrature_9.rst    Quadrature error, attempt 9 of the slice conversion
.. ==============================================================================

Converter pair of twice the latch load
======================================

Moved unchanged from doc/failures.rst 8.15.

   To see what the railed chain needs, the converter pair was doubled
   (three 2.67 um by 0.2 um instances a side, 52.7 fF on each latch
   output in ``review/converter_drive.sp``, 2.9 times the 18.1 fF allowed)
   with 28 tail units (556 uA at ss_cold held steered), 2.1 kohm of
   centring, the chain of 8.13 with an AFTER inverter of 1.2 um and
   2.4 um instances and an AB pull-up of three 2.5 um instances. Y then swings 0.35 V either side of VREF, and the first
   stage, the phase, AB, Z and the outputs all come within 10% of both
   rails at ss_cold. All of seeds 1 to 12 divide (the divider at nominal,
   its latch load left as it is), with sigmas against P0 of 8.5, 5.1 and
   8.4 degrees and a worst of 21.6 degrees. Over the 48 slices of those
   seeds the delay from the latch crossing to Y's crossing of VREF has a
   sigma of 1.22 ps, the first stage and phase driver together 4.85 ps
   (mean 157 ps), the NAND2 2.39 ps and the output driver 0.70 ps. The
   first stage's input crosses its trip point at 3 to 4 V/ns, so the
   stage works at a small overdrive for tens of picoseconds and its delay
   follows each threshold draw. The slices draw 7.84 mW at tt in the deck,
   against 6.23 mW for today's in the channel (``make power``), and the
   divider at ss_hot no longer divides under the heavier latch load.
