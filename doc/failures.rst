.. ==============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each failure below was met in simulation while the first cut of the channel
was built. Every entry gives the run that showed it, its cause and the fix now
in the cells.

1. Bias
-------

1.1 Mirror line left floating
   The first bias cell tied the reference diode to IBIAS and left NB
   unconnected, so the cascode and every tail sat near cut-off (cascode gm of
   0.17 mS in the operating point of the delivery AC run). NB is now taken from
   the diode through a 5 kohm, 150 fF filter.

1.2 gm driver tail in triode
   With VGM from a plain divider at 0.78 V the gm tail had 0.10 V across it at
   tt. VGM now comes from a replica of one steering side with its degeneration
   and a 0.22 V tail allowance, which gives 0.95 V and 0.20 V of tail Vds at tt.

1.3 Wide single-finger PMOS carried no more than a narrow one
   The VCG replica's 36 um PMOS source, drawn as one finger, carried 48 uA
   where 225 uA was meant, and VCG sat at 0.51 V instead of 0.84 V (bias
   operating point at tt). The kit model does not scale one finger that wide.
   The device is now drawn with four fingers and carries 221 uA.

2. Delivery and tank
--------------------

2.1 Tank tuned far off the band
   The first tank resonated at 7.8 GHz with code 0 because the fixed MIM was
   sized without the device capacitance. After the cascode and the
   cross-coupled pair were widened it fell to 4.6 GHz. The fixed MIM was sized
   again from the delivery AC run after each change (12.6 um square a side).

2.2 Line loss into a high cascode input resistance
   A 24 um cascode with 0.4 mA bleeds gave about 155 ohm at the far end, and
   the line cost 4.3 dB of tank swing against a direct connection (scratch
   transient at tt). The cascode was widened to 96 um and the bleeds raised to
   0.8 mA a side, which brings the input resistance down towards the line's
   46 ohm odd-mode impedance.

2.3 Cascode source too low at ss_cold
   With a 48 um cascode the cascode source sat at 0.34 to 0.40 V at ss_cold,
   which left the gm tail 0.12 V. The 96 um cascode lifts it by about 50 mV.
   The tail still runs below its saturation voltage at ss_cold (see the R6
   row of the design review).

3. Receiver and line
--------------------

3.1 Thin-strip coupled-line formulas gave 61 ohm odd mode
   A two-dimensional finite-difference check in scratch gave 45.9 ohm. The
   parallel-plate capacitance of the facing 3 um sidewalls was added to the
   odd-mode capacitance, which gives 45.6 ohm.

3.2 Receiver input match of -11 dB
   A 48 um common-gate device with its output resistance and about 170 fF on
   each source node limited S11. The device is now 128 um with 70 ohm gate
   resistors, which make the input look inductive and gain 2 to 4 dB at
   5.2 GHz.

3.3 Receiver output below 1.0 Vpp with a 350 ohm load
   The source node and the input compressing at the current trough take about
   a fifth of the signal, so a 350 ohm load gave 1.0 to 1.16 Vpp. The shunt was
   raised to 617 ohm, 440 ohm in total with the coil.

3.4 VCG above the supply at ss_cold
   With a 96 um device and its sources at 0.39 V, VCG reached 1.07 V at
   ss_cold on a 1.08 V supply. The sources were lowered to about 0.3 V and the
   device widened to 128 um, which brings VCG to 0.95 V.

3.5 Fixed tank capacitor on a floating node
   The fixed MIM was first drawn as a series pair between the tank nodes, with
   its midpoint on no DC path. The operating point of the delivery AC run
   reported a singular matrix and fell back on gmin and source stepping. Each
   fixed capacitor now returns to VSS.

3.6 Cross-coupled pair above the device rating
   The band bench at ff_cold gave a Vds of 1.75 V on the cross-coupled pair
   (code 0, edge 1, tank at 2.3 Vpp), and 1.53 to 1.56 V at tt. The pair's
   drain rises to VDD plus half the tank swing while its source follows the
   other gate down, so its Vds is about the differential amplitude plus Vgs.
   The tank swing at the fast corner must come down to about 1.9 Vpp. Not
   fixed in the first cut (make stress, signoff/pending).

4. Divider and pulse slices
---------------------------

4.1 Pulse slice without gain at the slow corners
   A slice of one self-biased inverter and one inverter, with L of 0.2 um,
   gave 21.2% to 24.2% duty cycle at tt and did not switch at ss_hot (its
   CMOS phase swung 0.54 to 1.05 V, band run at ss_hot, code 3). At 1.08 V
   in the slow corner both devices of an inverter biased at mid-rail sit near
   threshold, and the stage gains about 1.3 at 2.4 GHz. The slice now has two
   self-biased stages, each AC-coupled, then an inverter, all with L of
   0.13 um, which meets the duty cycle at tt (25.0% to 26.3%). The slow
   corners still fail (see signoff/pending).

4.2 DC-coupled inverter chain drifted against a rail
   A chain of one self-biased inverter and three DC-coupled inverters lost its
   bias at ss_cold: the third stage's output drifted from 0.49..1.10 V to
   0.22..0.77 V over 12 ns and the outputs stopped. The DC gain of the chain
   is far above its gain at 2.4 GHz, so small trip-point differences move the
   later stages. Each gain stage is now AC-coupled and biased at its own trip
   point.

4.3 Divider free-runs with its clock at rest
   A regenerative pair of 10 um held a static state at rest but lost division
   at 0.8 Vpp at ss_hot, and clock pairs weighted towards hold (1.5:1 to 3:1)
   still free-ran and lost division. The divider keeps equal 16 um pairs and
   free-runs at rest at ss_hot (3.41 GHz, whose double is 31% above the band,
   ``review/divider_rest.sp``). At ff_cold the same run shows no oscillation,
   but with its outputs balanced at 0 V differential rather than latched.

4.4 NAND2 PMOS too weak
   The first NAND2 gave a 41% duty cycle. Its PMOS were resized to
   2 x 3.5 um a input.

4.5 Divider swing capped at ss_cold
   The stack of rppd load, data pair, clock pair and tail limits the latch
   swing near 0.45 V at 1.08 V (0.35 to 0.41 V at ss_cold in
   ``review/divider_clock.sp``).

4.6 Converter output read against the wrong level
   The first differential slice read the mirror-loaded pair output (Y) with
   a plain inverter. Y balances at VDD less the Vgs of the PMOS load, which
   with a 4 um load at 100 uA a side was near 0.3 V at tt and 0.2 V at
   ss_cold, well below the inverter's trip point. Y then stayed above that
   trip point for only 31% of the cycle at ss_cold and the NAND2 output never
   released. A wider load lifts the balance level, but Y slews through its
   whole swing, so the phase duty cycle still followed where the trip point
   lay in that swing (13% to 26% pulse duty at tt for small changes of the
   inverter ratio, 40% at ss_cold, 76% at ss_hot).

4.7 Second stage copied from the mirror load
   A PMOS common-source stage matched to the mirror load, sunk by half the
   tail current, trips at the balance point at every corner. Its 150 uA sink
   pulled the output down too slowly, so the output peaked at 0.81 V at tt
   and the CMOS phase never switched. It was replaced by inverters.

4.8 Pulse ended on the falling edge of its own phase
   With the NAND2 of a phase and the next one, the pulse width is the high
   time of the phase less a quarter period, so every rise and fall mismatch
   of the converter lands in the duty cycle (4.6). The NAND2 now takes the
   next phase and the inverse of the phase after it, so both pulse edges
   come from rising phases and the same crossing direction of a converter.
   Taking the complement one stage before the phase driver instead
   shortened the pulse by that stage's delay (7.5% at tt).

4.9 Narrow pulses at ss_cold in the channel
   With the pulse width trimmed to 25% at tt by a 3 um NEXT device in the
   NAND2 stack and a 5 um output PMOS, the channel band run at ss_cold
   (code 3, edge 1) gave pulses of only 0.55 to 0.8 V. The stacked NMOS and
   the output PMOS slow more at 1.08 V and -20 C than the devices that end
   the pulse. A 4.5 um NEXT device gave pulses of 0.97 to 1.04 V at ss_cold
   but 28% to 29% at tt. The output PMOS is now 6 um and the NMOS 8 um, and
   the NEXT PMOS, which only holds Z high, is 2 um, which lightens the phase
   lines and keeps the channel under 20 mW.

4.10 Quadrature error at ss_cold set by the CMOS stages
   The differential slices remove the self-bias drift, but the quadrature
   error of ``review/divider_mismatch.sp`` at ss_cold is still far above
   its budget. Over 40 seeds the phase offsets have a sigma of 7.4 to 8.3
   degrees, 5 seeds do not divide and only 3 stay under 4 degrees. The
   channel mismatch bench at ss_cold divides in 1 of 3 samples. In seed 8 of
   an earlier cut the converter outputs (Y) of the four slices crossed
   within 2.6 degrees of their latch crossings, while the three inverters
   from Y to PH took 199 to 210 degrees (230 to 240 ps) and spread the
   phases by 10 degrees. These stages use 1 to 1.5 um devices at L of
   0.13 um with little overdrive at 1.08 V, so every seed moves each stage's
   delay by a few percent. Raising the first inverter's P/N from 2 to 3
   centred its trip point in the Y swing (phase high 46% at tt, 59% at
   ss_cold, 64% at ss_hot) but did not reduce the spread. Not fixed yet: the
   stages after the converter need fewer and faster stages with devices of
   L 0.2 um or more, within the 20 mW power limit.

4.11 Runt pulses at ss_hot on the extracted core
   With the differential slices and the extracted core, the band bench at
   ss_hot (code 3, edge 0, 0.99 Vpp at the divider input, and code 0,
   edge 0, 1.15 Vpp) gave output pulses of at most 0.2 V and no division.
   The divider and slices alone at ss_hot gave 14.7% pulses at a 1.4 Vpp
   clock and none at 1.0 Vpp (``review/divider_buffers.sp``). A probe of
   the 1.0 Vpp run showed the divider dividing with 0.35 V of latch swing
   and the converter output swinging 0.22 to 0.9 V, but the CMOS phases
   rising in about 100 ps, so within the quarter-period window the NAND2
   output fell only to 0.4 V and the output inverter never switched. The
   phase drivers are too weak for their load at 1.08 V and 105 C. A larger
   clock coupling capacitor (216 fF) lowered the tank center and did not
   restore division. The phase drivers were not the cause (4.12).

4.12 Phase duty cycle set by the first inverter's trip point
   The converter output Y is a slow sine of about 0.2 to 0.95 V whose
   center follows the PMOS load's Vgs, while the first inverter trips where
   its P/N ratio puts it, and each later stage that does not reach the rails
   narrows the phase further. With a P/N of 3 the phase was high for about
   65% of the cycle at ss_hot, so the next phase rose before the inverse of
   the one after had risen and the NAND2 window closed (4.11). A P/N of 2
   restored ss_hot but left runt phases at ss_cold at 5.2 GHz, and 2.5
   failed ss_hot at 5.2 GHz again. The first inverter is now at a P/N of
   2.25 and the AB inverter is lighter (1.25 um and 3 um), which divides in
   every ss_hot band run and in 7 of 8 at ss_cold (``signoff sim ... band``
   on the slices' final cut). The margin is thin at both slow corners, and
   the duty cycle at tt rose to 25.6% to 26.6%.

4.13 Channel and block deck apart at ss_cold, 5.2 GHz
   In the channel at ss_cold, code 0, edge 0 the low level of Y sits about
   30 mV higher than in the divider and slices alone, the phase rises about
   20 ps later and is high for only 34% of the cycle, and all four outputs
   are runt pulses. The block deck divides there at 1.6 Vpp (22.6% to 24.5%
   pulses). Not fixed (signoff/pending): a converter whose output does not
   depend on an inverter's trip point is needed.

4.14 NAND2 stack node left floating
   At ff_cold the upper NMOS of the NAND2 stack held 1.60 V. During start-up
   the node between the two stacked devices was left floating, and when the
   inverse of the phase after fell, turning its NMOS off pushed that node to
   -0.28 V while the NAND2 output sat at 1.32 V. A 0.5 um PMOS now precharges
   the node to VDD whenever the lower NMOS is off. The worst slice device at
   ff_cold is then that PMOS at 1.47 V.

4.15 Bias trims that broke settling
   Cutting the VCG replica to 225 uA left VCG 0.93% from its final value
   6 ns after the supply ramp at ss_cold, and cutting the PD feeder to
   200 uA left VCLK 1.22% away (``review/bias_settling.sp``). Both were
   reverted. The near-end NB diode (200 uA) and the far-end feed (300 uA
   into 12 units) were trimmed, which with the slice changes brings the
   power at typical to 19.23 mW.

4.16 Keeper across the two slices of one latch
   A cross-coupled keeper between the first stages of the two slices on one
   latch made them complementary, but in the channel at ss_cold, 5.2 GHz it
   split the phases into 57% and 28% pairs and the channel did not divide.
   It was dropped.

4.17 Sensitivity and keep-out margins conflict at the slow corners
   The plan asks the divider to divide a 0.4 Vpp clock at 4.5, 4.9 and
   5.3 GHz at every corner (``review/divider_sense.sp``) and, with its
   clock at rest, to rest static or to free-run at 3.35 GHz or more, so
   that its double stays 1.27 times above the highest code 0 tank center
   (``review/divider_rest.sp``). The present divider meets both at tt and
   ff_cold and neither at ss_cold and ss_hot. About 25 sizings of the
   divider were run with the present slices, within 0.4 mW more power at
   tt and with a clock load on the tank no heavier than today's. A
   selection is listed below, the sense column giving division at the
   three frequencies (1 for divides) at tt, ss_cold, ss_hot and ff_cold.
   It is a set of trials and not a search of every combination.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 28 12

      * - Change from the present divider
        - Sense
        - Free-running (GHz), tt, ss_cold, ss_hot, ff_cold
        - Power at tt (mW)
      * - none
        - 111 000 000 111
        - 3.45, 3.14, 3.26, 3.55
        - 2.15
      * - clock pair split 16 and 24 um
        - 111 111 111 111
        - 2.46, 2.60, 2.61, 2.53
        -
      * - data pair 10 um, clock pair at L of 0.13 um
        - 111 111 111 111
        - 3.21, 2.68, 2.72, 3.32
        - 2.10
      * - tail 46 units, loads 15% shorter
        - 000 000 000 000
        - 3.94, 3.60, 3.73, 4.06
        -
      * - clock pair 16 um at L of 0.13 um, tail 44 units, loads 10% shorter, coupling 11 um
        - 011 111 000 011
        - 3.73, 3.44, 3.56, 3.80
        - 2.28
      * - clock pair 16 um at L of 0.13 um, tail 42 units, loads 5% shorter, coupling 11 um
        - 111 111 000 111
        - 3.57, 3.29, 3.40, 3.66
        - 2.19

   Every sizing that free-runs at 3.35 GHz or more at ss_cold loses ss_hot
   at all three frequencies, and every sizing that divides everywhere
   free-runs at 2.2 to 2.7 GHz at the slow corners. None rested static,
   down to data and regenerative widths of 1 to 3. At 1.08 V the clock
   pair sits in triode at rest (0.05 V of Vds at ss_cold against 0.24 V of
   saturation voltage, 0.33 V at ff_cold), so the clock steers the tail
   weakly and the divider behaves as an injection-locked ring whose lock
   range at ss_hot reaches down to only 0.72 to 0.8 of its doubled
   free-running frequency, where 0.66 is needed. A VCLK 0.12 V lower, tried
   in copies of the decks, divided at all three frequencies at ss_cold but
   not at 4.5 GHz at ss_hot, and free-ran at 3.16 GHz. The two margins are
   therefore not met together by sizing this divider at 1.08 V. Both stay
   listed in signoff/pending, and the divider was not resized for them,
   since the specification's rows that it serves (division and the divider
   input at every corner, ringing and stability) are met. Its pairs were
   later split into instances (4.18).

4.18 Divider pairs split into instances slowed the latch loop
   Every data, regenerative and clock pair device was split into four
   separate instances of 2 um fingers, with the same total width and
   length, so that the kit's length and width draws average. Its latch
   crossings were predicted at 0.71, 0.86 and 0.71 degree of sigma at
   ss_cold, still over the 0.7 degree share, and the free-running
   frequency fell by about 7% (3.213 GHz at tt, 2.929 GHz at ss_cold,
   3.033 GHz at ss_hot and 3.310 GHz at ff_cold), so tt and ff_cold would
   fail the keep-out as well (``review/divider_rest.sp``). In the kit's
   model the gate overlap a micron depends on the fingers of an instance
   (0.607, 0.507, 0.457 and 0.433 fF/um for 1, 2, 4 and 8 fingers), so
   four instances put 4 to 6 fF more on each latch output. A tail of 44
   units at the same swing restored the frequency but lost the 0.4 Vpp
   division at 4.5 GHz at tt and ff_cold. The divider now has 1.1 mA tails
   with 510 ohm loads of 4 um by 7.6 um, clock pairs of four 6 um
   instances at L of 0.13 um (3.1 um2 a device) and a 10.8 um coupling cap
   that keeps the tank's load near today's. Over 40 seeds at ss_cold the
   latch crossings have 0.58, 0.61 and 0.50 degree of sigma (worst 1.86
   degrees), it free-runs at 3.403, 3.119, 3.203 and 3.515 GHz (0.7% to
   1.7% below the previous divider), it divides 0.4 Vpp at tt and ff_cold
   at all three frequencies, at 4.9 and 5.3 GHz at ss_cold and at none at
   ss_hot, and it draws 2.31 mW at tt against 2.15 mW
   (``review/divider_floor.sp`` with the slices at nominal,
   ``review/divider_sense.sp``). The VCLK diode in cells/bias_far.spice
   was drawn as the old 20 um by 0.2 um clock device and was kept, so it
   no longer replicates the clock pair. Every row of the sign-off run is
   met with it, and ``review/divider_clock.sp`` divides at 1.0, 1.4 and
   2.0 Vpp at ss_cold and ff_cold with latch currents of 0.90 to 1.04 mA.

4.19 Divider and slices at ss, 1.08 V with bcs passives
   The channel's band bench at ss, 1.08 V with bcs rppd, cap_cmim and HBT
   (``signoff run signoff/crossings.toml``, every code and band edge)
   divides at no band edge at 105 C (ss_hot_bcs). The same bench, with
   the latch and slice nodes also written, was run at code 0, edge 0 at
   ss_hot_bcs and ss_hot and at code 1, edge 0 at ss_cold_bcs and
   ss_cold for the levels below. The latch tail is
   mirrored from the fixed reference, so its swing follows the rppd loads,
   and at code 0, edge 0 bcs rppd take the master latch from 0.70 Vpp
   (ss_hot) to 0.52 Vpp. The phases then stay between 0.62 V and 1.12 V
   and never switch. At -20 C (ss_cold_bcs) every output divides, but at
   codes 0 and 1 and code 2 edge 0 the pulses are 17% to 21% of the cycle
   and the gate behind a serializer NAND misses them. The slices'
   feedback resistor (XRF) is rppd too, and with bcs the phase is high
   only 41% of the cycle.

   The pulse gate starts a pulse as NEXT rises only if AB has risen, and
   ends it as AB falls only if NEXT is still high, so the phase must be
   high between 90 degrees plus the AFTER inverter's fall and 270 degrees
   less its rise. At the slow corners those delays are 50 to 75 degrees
   in these runs and those of the attempts below, which leaves about 43%
   to 58% of the cycle.

   Four changes were tried with the band bench at the crossings and the
   four corners (the candidate cell in place of the built one, extracted
   core) and not kept. The cells are unchanged.

   1. Divider loads of 9.29 um (the wcs resistance at bcs) and 9.9 um
      instead of 7.6 um. With 9.9 um every output divides at all 16
      crossing band edges, and the serializer gate misses only at
      ss_hot_bcs code 0 edge 0 and ss_cold_bcs code 0 (both edges) and
      code 1 edge 0. The typical duty is 26.37% at 19.57 mW and the
      four corners divide, but the ring bench gives 30.7 to 55.5 mV at
      ff_cold and 28.2 to 80.0 mV over the four corners against the
      20 mV of the ringing and stability rows (at most 8.6 mV and
      13.5 mV with 7.6 um). With the clock stopped the divider free-runs
      slower and with a larger swing, and more of it lands on the tank.
      With 9.29 um ss_hot_bcs still fails at code 0 edge 0 and code 3
      edge 1.
   2. Latch tails of 48, 52 and 56 mirror units instead of 44. At
      ss_hot_bcs, code 0, edge 0 the latch swings 0.58, 0.63 and 0.67 Vpp,
      the phases miss one to three edges of 20 and the outputs do not
      divide. At ss_cold_bcs, code 1, edge 0 the pulses are 12.0%, 13.6%
      and 16.6% of the cycle. Four more units in each latch draw
      0.2 mA more, 0.24 mW at tt by that current alone, where 0.44 mW
      remains under the 20 mW limit.
   3. XRF of 35.4 um (its wcs resistance at bcs) instead of 29 um. The
      serializer misses at ss_cold_bcs fall from five band edges to two
      (code 0 edge 0 and code 1 edge 0), but ss_hot_bcs still divides at
      none, and at ss_hot, code 0, edge 0 the pulses narrow from 21% to
      17% of the cycle, since the longer resistor raises the phase duty
      at 105 C.
   4. A faster pulse gate, with 9.29 um divider loads and XRF of
      35.4 um: NAND2 devices of 3 um (NEXT) and 5 um (AB) a finger,
      output PMOS of 5.5 um a finger and AFTER-inverter PMOS of 4 um. At
      code 0, edge 0 of ss_cold, ss_hot and ss_cold_bcs and at
      ss_cold_bcs, code 1, edge 0, the band edges run, the pulses are
      26.9% to 29.3% of the cycle and every serializer gate switches, but
      the typical duty is 29.30% against the 27% limit, and ss_hot_bcs,
      code 0, edge 0 still does not divide with the phase high 61% of the
      cycle. Every
      sizing lever tried (NAND2 devices, AB pull-up, output devices,
      AFTER inverter, a 4 um by 1.2 um rppd in the output PMOS source)
      moves the slow-corner duty 1.4 to 2.7 times as far as the typical
      one, since the NAND2's stacked pull-down slows most at the slow
      corners. Pulled back to 26.6% at tt, ss_cold_bcs, code 0, edge 0
      has 23.3% pulses and its serializer gate peaks at 0.48 V.

   A latch tail that follows the inverse of the rppd resistance would hold
   the swing at every resistor corner without the slower free-running
   loop of attempt 1. It needs a reference that the mirror from the bench
   current does not give. A Vgs difference over an rppd (a Widlar
   mirror) follows mobility as well. By the square law, with mobility
   going as the -1.5 power of temperature, it gives about 19% more
   current at 105 C and 12% less at -20 C than at 27 C, which would take
   from ss_cold what it gives ss_hot_bcs. This estimate was not
   simulated, and the circuit was not built. The crossing row stays
   listed in signoff/pending with the figures of the last sign-off run.

5. Benches
----------

5.1 Measure statements that failed in a loop
   A failed ngspice ``meas`` keeps its last value, and a window that ended
   too close to the end of the run corrupted duty-cycle values in a review
   deck. The review decks now end their windows before the run does and
   clear their vectors each pass. The channel benches write waveforms and
   leave every figure to quad/measure.py, which fails on a short window.

5.2 ``linearize`` with a step argument
   ngspice 45 read ``linearize 4p`` as a vector name and wrote a stress
   record holding only ``time``. The benches now run ``tran 4p ... 0 2p``
   and call ``linearize`` with no argument.

5.3 Mismatch bench with nothing that varies
   With no seed dividing at ss_cold, every one of the 40 samples printed
   divides = 0 and qerr_deg = 180, and the sign-off refused the rows as showing
   no sign that mismatch acts. The bench now also prints latch_offset_mv, the
   mean differential output of the master latch, which moved by 3.9 mV sigma
   over three seeds (``signoff sim signoff/channel.toml mismatch --corner
   ss_cold --samples 3``).

5.4 Ring bench with no settled window
   The first ring bench stopped the input 5.8 ns after the start, before the
   tank amplitude had settled, so no part of it could show settling. The
   input was then run for 8 ns and 20 output cycles, with settle_pct taken
   over those cycles before the stop. Since the benches start from the
   operating point, 5 ns and 8 output cycles are run, and the kick follows
   3 ns after the stop.

5.5 Tank bench stopped at its last point
   With the bank bits driven by ideal sources, 13 of the 16 tank runs ended in
   a timestep too small at their last time point, on the branch of the bit
   source (``signoff run signoff/core.toml``). Ending the run 0.1 ns later
   moved the failure with it. The drawn-core benches now drive the bits
   through 1 kohm, and the runs complete.

5.6 Band figures read low by gear steps of 4 ps
   The band and delivery benches ran gear integration with 4 ps steps at a
   reltol of 1e-3, checked only at tt (0.8% on the divider input). At
   ss_cold, code 0, edge 0 the same setting read the divider input 1.4% and
   HD3 2.2 dB below gear at 2 ps and 1e-4, because gear damps a ringing
   signal numerically at large steps. The trapezoidal rule at 4 ps and
   1e-3 reads them within 0.1% and 0.3 dB in about half the time of the
   2 ps run, and every transient bench now uses it (doc/design_review.rst
   R11).

5.7 Seed plot clipped at 40 degrees
   ``make mismatch-plot`` drew every bar up to a fixed 40 degrees, so the
   seeds at 42.5 to 47.1 degrees of the clean-clone run looked like
   40 degrees. The axis now ends above the largest error of a dividing
   seed, and a seed that does not divide is drawn gray at full height.

5.8 Division counted pulses that the serializer misses
   The band bench counted an output's crossings of VDD/2 into a NAND2
   whose output drove nothing, so at ss_cold_bcs it counted pulses of 17%
   to 18% of the cycle, peaking at 0.87 V, that no serializer gate follows.
   The band bench now loads each output with serializer_load_gated, whose
   NANDs each drive one sg13g2_inv_1 with a fanout-of-one load, and prints
   serializer_divides, which also needs that gate to rise once within half
   a period of every output rise. The crossing row holds it. An unloaded
   inv_1 rang to 1.52 V at ff_cold, so the gate carries 3.9 fF of load.

6. Far end and bias, second cut
-------------------------------

6.1 Bias nodes limited by slew after the supply ramp
   The first current-fed bias took its PMOS feeder (PD) from a 100 uA
   mirror and loaded it with about 270 um of l=0.5 um PMOS gates. NB still
   moved 24 mV, VGM 52 mV and VCLK 110 mV between 6 ns and the end of a
   17 ns delivery transient at tt, because 100 to 200 uA had to charge
   several pF of tail gates, and VGM and VCLK came from replicas of several
   kohm output resistance that also charged the AC-coupled gates. The feeder
   now runs at 400 uA with l=0.3 um PMOS, each end has a 400 uA diode, and
   the VGM, VCG and VCLK replicas run at a quarter to the full device
   current (``review/bias_settling.sp``).

6.2 Bank hold nodes and VMID relaxing for 10 ns
   With a 0.5 um hold PMOS and 20 kohm rppd the off bank switch nodes, and
   VMID with them, relaxed with a time constant near 4 ns after the ramp.
   The hold PMOS is now 2 um wide, the switch-node rppd 10 kohm and the VMID
   divider 7.9 kohm a side.

6.3 Cross-coupled cascode gates loaded the tank
   Capacitive cross-coupling of the cascode gates brought the cascode input
   resistance to 53 to 70 ohm, but the unboosted tank impedance fell from
   1.55 kohm to 1.05 kohm and the line's current transfer at 3f rose to 1.6
   to 1.8, since the line is about a quarter wave long at 3f and was then
   ended well below its odd-mode impedance. The divider input fell to
   0.69 Vpp at ss_hot and HD3 reached -35.8 dBc at ff_cold (delivery
   transient). The cascode gates stay at VDD.

6.4 Cascode input resistance follows the tank
   The delivery AC run gave line transfers that moved with every change of
   tank tuning. The cascode's intrinsic gain is only 10 to 20, so its input
   resistance is 1/gm plus the tank impedance over gm ro. The transfer is
   therefore judged from the delivery transient and not from the AC run.

6.5 Mirror currents 15% low at the slow corners
   The gm tail carried 0.68 mA at ss_cold and 0.92 mA at ff_cold for a
   0.9 mA design (delivery AC operating point). The tail ran at 0.2 V of Vds
   against a diode at 0.5 V with l=0.5 um units, and the feeder NMOS ran at
   0.33 V (ss_cold) to 0.77 V (ff_cold) against its diode. The gm tail now
   mirrors from its own diode of 4 um units whose drain sits 0.22 V below
   the gate through rppd, and the feeder NMOS has l=1 um. The tail then
   carries 0.77 mA at ss_cold, 0.94 mA at tt and 1.05 mA at ff_cold for a
   0.85 mA design. The remaining spread comes from the feeder's supply
   dependence and is left in, because the amplitude window is met with it.

6.6 HD3 from the boost pair's on device in triode
   With a 24 um pair (gm/Id near 14) the on device's Vds fell to 16 mV at
   the tank peak and HD3 reached -37.4 dBc at ff_cold, code 0, edge 0
   (delivery transient). The pair is now 8 um (gm/Id near 10), whose larger
   Vgs keeps the device out of deep triode.

6.7 VCLK replica of the wrong finger width
   A quarter-size VCLK replica drawn as one 5 um finger gave 0.67 V at tt
   against 0.77 V from the earlier 1 um replica, which had set the divider's
   clock bias. The replica now keeps 1 um fingers (twenty of them).

6.8 Replica PMOS in triode at ss_cold
   VGM sits near 0.89 V on a 1.08 V supply at ss_cold, so its PMOS source
   has about 0.19 V and carries 75% of its current. The tail allowance
   resistor was raised to 1.55 kohm, which keeps the gm tail 67 mV above
   saturation at ss_cold (``review/tank_headroom.sp``).

6.9 Divider residue on the 7 nH tank
   With the input stopped, the ring bench at ss_cold shows 9.6 to 15.5 mVpp
   at 6.11 GHz on the tank, twice the divider's free-running frequency, and
   the same level before the kick (12.0 mVpp with the 5 nH tank). The
   larger inductance passes more of the divider's drive above the band. The
   row (20 mVpp) is met, and the 10 mVpp share planned for the divider
   needs the divider's keep-out.

7. Layout
---------

7.1 Poly resistors missing from the extraction
   Magic writes rppd without EXTBlock (111/0), and the first gm_driver GDS
   showed no rppd at all in LVS (0 in the layout, 4 in the schematic).
   ``layout/extblock.py`` now draws EXTBlock over each resistor's poly, grown
   by 0.18 um, after Magic writes the GDS.

7.2 Generator pads below minimum metal2 area
   The kit's MOS generator puts a 0.2 by 0.29 um metal2 pad on every gate
   contact, and a 0.5 um rppd gets a 0.36 by 0.37 um pad, both under the
   0.144 um2 of M2.d (124 violations on the first gm_driver). The scripts
   lengthen each such pad outward.

7.3 Tap contacts at the end of the diffusion
   A psubdiffcont strip painted to its own end got its last contact at the
   diffusion edge (Cnt.c, Cnt.g2). The tap diffusion now runs 0.1 um past the
   contact strip at both ends.

7.4 Bias line shorted to ground through the gate strap
   With ``conn_gates`` on the l = 0.5 um bleed and tail units, the generator
   drew a metal2 bar over the bottom gate contacts, and the sources dropping
   on metal2 to the tap crossed it, so NB and VSS were one net. The gate bar is
   now used only on l = 0.13 um multi-finger devices, and the bleeds and the
   tail have gate contacts on top only.

7.5 Gate via of a narrow finger
   On the 0.5 um hold inverter devices the generator's gate via pad lies
   0.11 um from the source and drain strips (M2.b). These devices are drawn
   with ``viagate 0``, and the gate is taken up through a via 0.55 um higher.

7.6 Tank nodes coupled along the cascode row
   The first tank_core ran the TP, TN, SP and SN tracks 0.3 um apart along the
   70 um cascode row, which gave 16 fF from TN to TP and 16 fF from SN to TP
   in the extraction. The delivery bench gave 0.42 Vpp at tt, code 0, edge 0
   against 1.58 Vpp with the schematics. The tracks are now ordered TP, SP,
   SN, TN at 0.75 um spacing, each cross-coupled gate is taken on the side of
   its own tank track, and the VDD gate bus runs over the tap, which leaves
   2.8 fF from TN to TP and equal loads on both tank nodes.

7.7 Drain junction of single-finger cascode units
   The cascode was first drawn as 48 single-finger units, each with its own
   drain diffusion, so every tank node carried about twice the drain junction
   of the 24-finger device in the schematic. Each cascode unit is now two
   fingers around one shared drain. The delivery bench at tt, code 0, edge 0
   went from 0.58 to 0.72 Vpp.

7.8 Tank centre below the band after extraction
   The fixed MIM was sized with a 12 fF wire estimate on each tank node, and
   the extracted core puts about 48 fF on each (cascode and cross-coupled
   drain wiring, the TopMetal1 joins and the trunks to the coil). The tank
   centre then sits below the band, and ``drive_input`` gives 0.61 Vpp at
   ss_hot, code 0, edge 0 against 1.20 Vpp with the schematic cells. Four of its
   16 runs miss, all at the slow corners. In the first cut, with a 10.8 um
   fixed MIM, a 9.2 um one raised the same run from 0.42 to 0.76 Vpp. The
   fixed MIM is now 2 um square (6 fF). Since the wiring leaves the bank a
   smaller share of the tank, the bank units are 4.58 and 6.45 um square and
   the coil 6.7 nH, which puts the slow corners on the band centers
   (``review/tank_centers.sp --extracted``), and the source resistors are
   1.07 kohm. ``drive_input`` then gives 0.99 to 1.98 Vpp over its 16 runs
   (clean-clone sign-off run, spec/core_table.md).

7.9 Divider clock bias slow on the extracted tank
   On the extracted core the delivery bench at ss_cold, code 0, edge 0 gave
   a settle_pct of -1.8%, and -2.3% in the band bench, against -0.55% on
   the schematic. Probing the run showed the divider's clock gates (GP, GN)
   still rising by 30 mV between 8 and 15 ns, through 10 kohm into the
   216 fF coupling capacitor and the gate, a time constant near 2.8 ns. The
   gate capacitance moved the tank centre with it, and the band edges, which
   sit on the tank's skirt, saw the drift as an amplitude change. The
   coupling capacitor is now 150 fF and the bias rppd about 4 kohm, a time
   constant near 0.9 ns, and the same run gives -0.30%.

8. Quadrature error under mismatch
----------------------------------

The quadrature error at ss_cold over the 40 seeds is missed after nine
attempts at the CML-to-CMOS conversion in the pulse slices. Each attempt's
record, with its runs and best figure, is a file of doc/attempts/.

8.1 First attempt, self-biased inverters at mid-rail
   Moved unchanged to doc/attempts/quadrature_1.rst.

8.2 Second attempt, split-bias AC-coupled stages
   Moved unchanged to doc/attempts/quadrature_2.rst.

8.3 Third attempt, differential mirror-loaded converters
   Moved unchanged to doc/attempts/quadrature_3.rst.

8.4 Slices after the division fix
   The trip-point changes of 4.12 and 4.14 keep the converter pair and
   leave the stages after it at L of 0.13 um, so they are not a fourth
   attempt at the error. In ``review/divider_mismatch.sp`` at ss_cold, 18
   of the 40 seeds were run (1 to 10, 15 to 18 and 28 to 31), and all 18
   divide, with sigmas against P0 of 6.0 degrees (P1), 7.9 (P2) and 8.6
   (P3), a worst of 18.6 degrees (seed 8) and no seed under 4 degrees.

8.5 Shares of the divider and the slices
   ``review/divider_floor.sp`` is the deck of 8.4 with the clock raised to
   the 1.45 Vpp that the channel gives the divider at ss_cold (1.447 to
   1.449 Vpp measured at the clock pins), and it also times the rising differential
   zero crossings of the two latches, IP-IN and QP-QN both ways. Each
   crossing is named after the output whose rising edge it starts (lat0
   for P0, which is QP-QN rising). The divider and the slices have their
   own supply sources in the deck, so the power of each is read. ``make
   floor`` runs it at ss_cold for seeds 1 to 40 three times: whole, with
   the slices' kit devices held at nominal (``--nominal pulse_buffer``,
   which gives them mm_ok=0 in the run's copy of the cell), and with the
   divider's held at nominal (``--nominal divider``). Holding the slices
   keeps every draw of the divider, and its latch sigmas match the whole
   run to 0.01 degree. Holding the divider moves the slices' draws to other
   numbers of the same seed. The waveforms of seeds 1 and 6 were checked
   by eye first, and the latches and outputs run at full swing from about
   1.5 ns. Between the first and the last 10 cycles of the window the output
   offsets move by at most 0.94 degree (seed 6, whole run) and the latch
   offsets by at most 0.18 degree, small against the errors.

   The sigmas over the 40 seeds, against lat0 and P0, are listed below.
   Every seed of every run divides.

   .. list-table::
      :header-rows: 1

      * - Run
        - Latch sigma (deg)
        - Latch worst (deg)
        - Output sigma, P1, P2, P3 (deg)
        - Output worst (deg)
        - Seeds within 4 deg
      * - whole
        - 0.84, 1.00, 0.79
        - 2.84 (seed 17)
        - 5.76, 6.76, 7.23
        - 17.77 (seed 6)
        - 4
      * - slices at nominal
        - 0.84, 1.00, 0.79
        - 2.86 (seed 17)
        - 2.33, 3.29, 2.29
        - 10.26 (seed 17)
        - 30
      * - divider at nominal
        - 0.04, 0.05, 0.04
        - 0.11 (seed 40)
        - 6.50, 6.92, 5.17
        - 16.30 (seed 9)
        - 6

   The divider's own crossings stay within 2.9 degrees in every seed. The
   same draws read through nominal slices give 2.3 to 3.3 degrees of sigma
   at the outputs, and 10 seeds miss. Over the 40 seeds, the output offset
   left after the latch offset is subtracted follows the mean differential
   level of each latch and the difference of the two latch swings, and a
   linear fit on these explains 85% to 91% of its variance (printed by
   ``make floor``). A latch's mean differential level moves its crossing by
   about 100 degrees a volt, from the slope of 8.4 V/ns at the crossing
   (seed 1, slices at nominal), and the slices add 240 to 530 degrees a
   volt of the latch that each output follows.
   The slices' own draws give 5.2 to 6.9 degrees of sigma. The two shares
   add as a root sum of squares to 7.7 degrees against 7.2 degrees for the
   whole run, within the 11% spread of a sigma taken over 40 seeds.

   The worst of 40 seeds is taken as the median, over 4000 trials, of the
   worst of 40 draws from the covariance of the three output offsets that a
   run measured. This is 2.39 to 2.55 times the largest per-output sigma in
   the three runs, and 2.54 in the whole run, whose measured worst is 2.46
   times its largest sigma. With 2.54, every seed within 4 degrees needs a
   largest per-output sigma of 1.57 degrees. By Pelgrom's law, growing a
   block's devices by an area factor A divides its share by the square
   root of A. At the same current density and speed, its power and the
   capacitance it presents grow by A. The kit's length and width draws
   are absolute (2 nm and 4 nm), so they shrink as well only when L grows
   with W or when the width is spread over separate instances. The power of
   each block was read from the deck at tt without mismatch: 2.15 mW for
   the divider, 5.89 mW for the four slices and 0.24 mW for the serializer
   gates. If the two blocks draw the same in the channel, about 10.95 mW
   of the channel's 19.23 mW at tt is taken by the receiver, the gm
   driver, the tank and the bias, which leaves 8.81 mW for the divider and
   the slices under the 20 mW limit.

   With the divider's share sd at power Pd and the slices' share ss at
   power Ps, the least total power that brings the two shares to 1.57
   degrees is ``(sd*sqrt(Pd) + ss*sqrt(Ps))**2 / 1.57**2``. Each block's
   power is taken in proportion to its area, and every load between the
   blocks and on the tank is left out, so this is a lower bound. It is
   printed by ``make floor`` and listed below.

   .. list-table::
      :header-rows: 1

      * - Block
        - Share now (deg)
        - Share needed (deg)
        - Area factor
        - Gate area (um2)
        - Power at tt (mW)
      * - divider
        - 3.29
        - 0.74
        - 19.6
        - 113 now, 2210 needed
        - 2.15 now, 42.0 needed
      * - slices, four
        - 6.92
        - 1.39
        - 24.9
        - 103 now, 2570 needed
        - 5.89 now, 146.5 needed
      * - both
        - 7.66
        - 1.57
        -
        -
        - 8.04 now, 188.4 needed, 8.81 allowed

   Even with ideal slices, the divider's share alone needs A of 4.4 and
   9.4 mW, which is more than the 8.81 mW left for both blocks. The
   divider also loads the tank through its clock coupling, about 50 fF a
   side (150 fF in series with about 75 fF of clock gates), and that load
   grows by A. At A of 4.4 it adds about 170 fF a side, more than five bank
   units of 31 fF, each one 150 MHz band step, while the slow corners
   already sit on the band centres with the fixed MIM at 6 fF (7.8). At the
   least-power point, the converter gates load each latch output with
   about 450 fF instead of 18.1 fF (R15 in doc/design_review.rst). With
   the 555 ohm loads that is a time constant of 0.25 ns against the
   0.21 ns half period at 2.4 GHz, so the divider would have to grow again,
   and this cost is not counted above. The quadrature error therefore
   cannot be met by sizing this divider and these slices within the power
   limit and the tank's load. Mismatch division is not bounded in the same
   way, since the divider and the slices alone divide in all 120 runs, and
   the channel's misses at ss_cold are those of the division row (4.12,
   4.13). A slice whose
   phase followed the latch crossings alone would leave the divider's 0.8
   to 1.0 degree sigma and 2.9 degree worst, which meets 4 degrees in
   these 40 seeds. That would be a new conversion, not a resizing.

8.6 Fourth attempt, feedback resistor around the first inverter
   Moved unchanged to doc/attempts/quadrature_4.rst.

8.7 Fifth attempt, resistor-loaded predriver and AC-coupled first stage
   Moved unchanged to doc/attempts/quadrature_5.rst.

8.8 Speed of the CMOS stages at the slow corners
   ``review/inverter_fo4.sp`` times a fanout-of-four stage of the phase
   driver's inverter (1.5 um NMOS, 3.5 um PMOS, L of 0.13 um). The delay is
   77 to 81 ps at tt, 119 to 123 ps at ss_cold, 121 to 125 ps at ss_hot and
   53 to 56 ps at ff_cold, so the 208 ps half period at 2.4 GHz is 1.69 FO4
   at ss_cold, 1.67 at ss_hot, 2.56 at tt and 3.70 at ff_cold, and the
   104 ps pulse is shorter than one FO4 at the slow corners. A CMOS stage
   that drives a load of its own size cannot reach the rails within a half
   period there. Its output is a filtered copy of its input, and its delay
   at the crossing depends on its drive current and on its trip point
   against a waveform of finite slope, both of which move with every draw.
   In the third, fourth and fifth attempts the delay from the latch
   crossing to the rise of a phase is 240 to 335 ps at ss_cold, two to
   three FO4, and the four attempts that divide there spread the phases by
   4.2 to 14.5 degrees of sigma. The slices' share shrinks only with device
   area, which brings the power bound of 8.5 (at least 188 mW, against
   8.81 mW left under the 20 mW limit), and wider stages in a chain of the
   same fanout are no faster. Fewer stages do not make the swing, since the
   latch output is 0.42 V a side at ss_cold and a stage biased at its trip
   point gains about 1.4 at 2.4 GHz there (8.7). The quadrature error at
   ss_cold is therefore taken as out of reach at 1.08 V within the power
   limit for slices built of CMOS stages, as the five forms tried show.

8.9 Division under mismatch at ss_cold
   The channel's mismatch bench at ss_cold was run again over the 40 seeds
   (``signoff sim signoff/channel.toml mismatch --corner ss_cold``) on the
   fourth attempt, and the same 7 seeds as in the clean-clone run do not
   divide (2, 12, 16, 25, 30, 38 and 40). In each of them one output never
   reaches half the supply, its peak being 0.01 to 0.49 V, while the other
   three pulse to 0.83 V or more. Since an output's pulse starts as the next
   phase rises and ends as the phase after it rises, its width is a quarter
   period plus the difference of two phase errors. In the 33 seeds that
   divide, the shortest pulse is 3.7% of the period and peaks at 0.57 V
   (seed 22, where P1 rises 47.1 degrees early), and pulses of 9.6% to 14.1%
   come with errors of 23 to 38 degrees (seeds 1, 33 and 34). At ss_cold the
   output stage needs about one FO4 (8.8) to swing, so a pulse shortened by
   about 50 degrees of phase error or more becomes a runt. The misses are therefore
   the tail of the quadrature error itself, and the division row cannot be
   met at ss_cold while the phases spread by 10 degrees of sigma. It stays
   open with the quadrature error.

8.10 State
   The fourth attempt is built, because it divides in every band run and
   in more mismatch seeds of the channel than the third. On the channel's
   mismatch bench at ss_cold (``signoff sim ... mismatch --samples 40``
   on the merged cells) 33 of the 40 seeds divide, against 30 for the
   third attempt, with 5.1 to 47.1 degrees over the 33 (median 15.2),
   against 2.7 to 39.7 (median 16.0). The quadrature error and the
   mismatch division rows stay on signoff/pending with the figures of the
   sign-off run. Resizing the divider and the slices to the limit would
   take about 188 mW, and the divider's share alone about 9.4 mW, against
   8.81 mW for both (8.5), so the quadrature error is out of reach for
   this divider and these slices by resizing. The fifth attempt (8.7) read
   the latch crossings alone through its front end and still spread the
   phases by 7 to 15 degrees of sigma in the CMOS stages after it, and at
   the slow corners those stages run at 1.7 FO4 a half period (8.8), so
   the row is kept open as out of reach with the fourth attempt's figures.
   The seeds that do not divide are the tail of the same error (8.9), and
   the division row is kept open with it.

8.11 Phase path on railed stages, the common ground
   The attempts 8.12 to 8.15 follow the phase-path rules of the
   architecture (section 10). Each slice reads one latch pair with a
   differential converter and times its rising edge through at most four
   CMOS stages of three separate instances each, sized for a fanout of 1.2
   or less from the serializer load back. That load is 46.6 fF, four
   sg13g2_nand2_2 A inputs of 6.64 fF each (gate charge over a full swing
   at tt) and 20 fF of wire, and an inverter of the kit presents 2.0 fF a
   micron of gate at L of 0.13 um and a P/N of 2.2. The output driver then
   needs 39 fF or more, the NAND2's NEXT input 23 fF (its NEXT device is
   the upper one of the stack and its NEXT PMOS only a 0.6 um keeper, so
   its effort for the falling Z is 0.66), and the phase net carries that
   input, the AFTER inverter of another slice (15 fF or more, at a fanout
   of 2 so that AB is up before NEXT rises at ss_cold) and 6 fF of wire.
   A phase driver of 37 fF and a first stage of 31 fF follow, and with
   the first stage's gate-drain charge and the converter's drains the
   converter output (Y) carries 55 to 60 fF.

   The converter is an NMOS pair of three instances a side on a mirror
   tail of 25 uA units, with a PMOS mirror load of three 8 um instances a
   side. In the centred forms an rppd from Y to a trip replica (VREF, a
   half-size copy of the stage Y drives, with 216 fF of cap_cmim) holds
   the middle of Y's swing on that stage's trip point, so the crossing of
   Y follows the zero of the converter's net current and not its size.
   Slices k and k+2 read one latch in opposite senses, so their currents
   into VREF cancel. The runs are ``review/divider_floor.sp`` with the
   candidate slice in place of cells/pulse_buffer.spice, the replica and
   6 fF on each phase net, at ss_cold unless named, and with the divider
   held at nominal (``--nominal divider``) where seeds are given, so that
   the spread is the slices' own. The candidates were not kept, and the
   lines here are all that describe them.

   ``review/stage_swing.sp`` gives the swing a first stage needs. It drives
   a stage of three 3 um NMOS and three 6.6 um PMOS instances, loaded by a
   copy of itself, with a trapezoid centred on its trip point at 2.4 GHz.
   The table lists, at ss_cold, the stage's lowest and highest output as
   distances from the rails in percent of VDD (negative where the output
   overshoots the rail).

   .. list-table::
      :header-rows: 1

      * - Half swing
        - 3 V/ns edges
        - 4 V/ns edges
        - 6 V/ns edges
      * - 0.2 V
        - 28.1, 16.1
        - 22.1, 10.7
        - 15.8, 5.9
      * - 0.3 V
        - 14.5, 8.4
        - -0.3, -1.1
        - -3.3, -4.3
      * - 0.4 V
        - 5.6, 2.9
        - -2.2, -2.7
        - -3.6, -4.8

   The stage rails at ss_cold from 0.3 V at 4 V/ns or 0.4 V at 3 V/ns, and
   not from 0.2 V at any slope tried. At ss_hot 0.3 V at 3 V/ns is enough
   (2.0% and 3.0%).

   ``review/converter_drive.sp`` gives what the converter can deliver. A
   pair of today's gate area (three instances of 1.33 um by 0.2 um a side)
   with a 2.1 kohm centring resistor loads each latch output with 21.7 to
   23.0 fF at tt and 20.9 to 22.0 fF at ss_cold, with 10 and 14 tail
   units. Its gate-drain charge follows the gain to Y, so the centred pair
   already exceeds the 18.1 fF (ss_cold) and 19.6 fF (tt) that the
   divider's free-running frequency allows. Held fully steered at ss_cold
   it carries 214 uA with 10 units and 287 uA with 14 units, its tail at
   0.22 V and 0.17 V. A pair of 1.7 um instances at L of 0.13 um carries
   the same 290 uA, since the tail's headroom and not the pair's width sets
   the current there.

8.12 Sixth attempt, centred converter into the phase driver
   Moved unchanged to doc/attempts/quadrature_6.rst.

8.13 Seventh attempt, centred converter into a first stage
   Moved unchanged to doc/attempts/quadrature_7.rst.

8.14 Eighth attempt, slewing converter
   Moved unchanged to doc/attempts/quadrature_8.rst.

8.15 Converter pair of twice the latch load
   Moved unchanged to doc/attempts/quadrature_9.rst.

8.16 Bound on the phase-path plan
   The phase-path rules fix the converter's load from the serializer
   side and its current from the latch side, and the two do not meet at
   ss_cold. From 8.11, the first stage needs 0.3 V either side of its
   trip at 4 V/ns, that is 0.6 V slewed in 150 ps into 55 to 60 fF, or
   about 220 uA delivered into Y for the whole edge. A converter within
   the latch load carries 214 to 287 uA only when fully steered, and the
   latch's own edges (about 8 V/ns differential at the crossing) steer it
   fully for part of the half period, so the measured Y swings of 0.20 to
   0.28 V fall short of 0.3 V at 4 V/ns in every form tried (8.12 to
   8.14). A first stage with a smaller input is not allowed, since every
   stage from the serializer load back is held at a fanout of 1.2. A
   converter with the current to rail the chain (8.15) needs about three
   times the latch load, so the latches need about twice their current to
   keep the free-running frequency of R15 and R16. That adds about
   2.4 mW in the divider (4.7 mW for the two latches against 2.37 mW,
   ``make power``) and 1.6 mW in the slices (8.15), which takes the
   channel from 19.56 mW to about 23.5 mW at tt against the 20 mW limit.
   The delivery cannot give that up, because the band's divider input at
   ss_hot, code 3, edge 0 is 0.999 Vpp, already under the 1.0 Vpp that
   the plan holds after any cut. Even then the first stage's delay spreads by
   4.85 ps a slice (8.15) against the 0.4 ps a stage that the budget
   takes from rail-driven stages, because its input crosses the trip point
   at the converter's slope and not at a CMOS stage's. The quadrature error
   under mismatch at ss_cold is therefore out of reach on the phase-path
   plan within the power limit. This bound replaces the area-scaling
   bound of 8.5 and 8.8 for the row.

8.17 Phase nets of unequal length
   In the top cell the phase net that loops back from the last slice to
   the first (PH3) carried 10 fF of wire and the others 5 fF. Without any
   mismatch the channel's mismatch bench at ss_cold then gave 3.47 degrees
   of quadrature error (``python3 -m quad.review benches/mismatch.sp
   --corner ss_cold --extracted``), against the 0.5 degree allowed for
   systematic error. The slices are now placed in a 2 by 2 ring, in which
   each phase runs to one neighbouring and one diagonal slice, and every
   phase net carries the same 6 fF. The same run gives 0.09 degree. Equal
   nets of 10 fF gave 0.10 degree as well, but 9 of the 40 seeds failed to
   divide in the channel (``signoff sim signoff/channel.toml mismatch
   --corner ss_cold``) against 8 with 6 fF and 7 before. The output
   driver's NMOS went from 6.5 um to 7 um a finger at the same time, which
   brings the duty cycle at tt from 26.33% to 25.84% and so to more than a
   point inside each limit. At 7.5 um the serializer load's PMOS reached
   1.5003 V at ff_cold in the ring bench, so 7 um (1.498 V) was kept.

8.18 State
   The fourth attempt's slices (8.6) stay built, with the phase nets of
   8.17, behind the divider of 4.18, whose latch crossings meet their
   0.7 degree share. The phase-path plan was tried in four forms (8.12 to 8.15), and the
   quadrature error and mismatch division rows stay open with the bound of
   8.16 and the figures of the last sign-off run. ``review/rising_path.sp``
   (``make rising-path``) times every stage of the built slices over the
   40 seeds and records how far each node stays from the rails.

9. Model and yield
------------------

9.1 Perturbation step that restarted the divider
   A length step of -10 nm on one data device of the divider overrode the
   start kick, the divider came up in its other state and every edge moved
   by 180 degrees (``make yield``, ss_cold). The sensitivity runner now
   removes a common 180 degree move, which the block's symmetry makes
   exact.

9.2 Common phase still drifting after 4 ns
   In the perturbation deck the common phase of the four outputs drifted
   about 1 degree in 4 ns after settling, with the bias mirror node, while
   the differences between outputs moved under 0.1 degree. Every shift is
   now taken against a baseline run over the same window, so the drift
   cancels.

9.3 One lost run stopped the whole sweep
   The first runner gave up on every run when one perturbation stopped the
   division. A run that loses division is now recorded as such and counts
   towards the division yield.

9.4 Convex converter sensitivities
   The converter input device and the first inverter move the phase
   unevenly with the sign of the threshold step (+1.31 against -0.84
   degrees at one sigma at ss_cold), so one-sided steps overstated their
   slope by about 20%. The length steps of the divider's data and
   regenerative devices do the same at ss_hot (-1.51 against +1.19 degrees
   on P0's rise, up to 28% apart). Every step is now taken both ways and
   the slope read from the difference.

9.5 Standard cells missing in the command bench
   The model's channel deck stopped at an unknown subcircuit
   (sg13g2_nand2_2), because a command bench gets only the header and its
   listed cells, not the standard cells that plain decks are given. The
   deck includes the kit's standard-cell netlist itself.

9.6 Slice noise from an output at a rail
   The slice's trip point taken from a 0.5 mV DC step left the output at a
   rail, since the chain gains thousands, and the slice's jitter share came
   out 70 times too high at ss_cold. The bench now refines the trip point to
   1 uV and checks that the output sits within 5% of VDD/2 before the noise
   run.

9.7 Unstable root of the amplitude equation
   With a boost pair strong enough to oscillate the tank alone, the root
   finder returned 3.4 mV instead of 0.82 V. The solver now scans the core
   table and refines the largest root.

9.8 Noise totals of the OSDI resistor
   The rppd model lists a per-device total in the .noise output that is not
   the sum of its sources (6.56 uV against 2.99 uV). Only the named sources
   are added.

9.9 ngspice plots after noise runs
   After dc and op runs ``setplot noise1`` pointed at no plot, and vectors
   made with ``let`` were lost with the next analysis. The decks call
   ``setplot previous`` after each noise run and set their vectors again
   after each analysis.

9.10 Edges at the window's start read as lost division
   At ss_hot three one-sigma steps (threshold and length of a data device,
   length of a regenerative device) were recorded as stopping division, and
   ``make yield`` drew no ss_hot sample. Their waveforms divide in every
   cycle. PH3 rises and PH1 falls within 2 degrees of the start of the
   20-cycle window, and the common phase still drifts by 1.7 degrees across
   the window, so a step of one degree put the first edge before the window
   and the last one after it. The runner counted 19 edges and took that for
   a lost pulse. Each edge is now numbered by the cycle nearest to it about
   the signal's own mean phase, and a run is lost only when a cycle has no
   edge or two, or the edges are not one a cycle. The phase is read at the
   window's middle from a straight line through the edges, so that the
   drift does not move it with the choice of cycles.

9.11 Perturbation clock above the channel's at ss_hot
   The perturbation deck's 1.2 Vpp source gives 1.16 Vpp at the divider
   input at both slow corners. The channel gives 1.10 Vpp there at ss_hot
   (4.8 GHz, code 2, ``model`` bench), so the ss_hot runs were driven 5%
   harder than the circuit they stand for. The ss_hot runs now use a
   1.14 Vpp source, which gives 1.10 Vpp at the divider input. ss_cold keeps
   1.16 Vpp, under the channel's 1.45 Vpp and equal to the 40-seed block
   runs.

9.12 Collapse runs kept at every step
   The collapse runs stepped one device at most six times. At ss_hot the
   divider's regenerative device still divided at six length steps
   (58 degrees of model width), and at ss_cold the converter input device of
   a slice at six threshold steps (71 degrees), so each gave only a bound.
   The 93.7% division yield reported before at ss_cold was read against a
   threshold from at most six steps. The steps now go on to 14, and one threshold run of the divider
   and one of a slice are stepped. The block that loses its pulse at the
   wider model width sets the division threshold. Length steps are not used
   for collapse, because 14 of them take a 0.13 um device to 60 nm, where
   ngspice stopped with 'timestep too small' at ss_cold.

10. Supply ripple
-----------------

10.1 Local supply filter for the slices, one attempt
   The four slices were fed from VDD through a 20 ohm rppd (w=13u l=1u)
   onto 195 pF of cap_cmim (13 plates of 100 um by 100 um, 0.13 mm2, about
   23 times the area of the drawn core). In the ripple bench at tt the
   edge displacement fell from 10.5 ps to 7.6 ps (``signoff sim
   signoff/channel.toml ripple --corner tt`` on a copy of the channel with
   the filter). The filter's corner is near 40 MHz, so it takes only about
   3 dB off the 50 MHz ripple, and its resistor lowers the slices' supply
   by their current times 20 ohm, which the slow corners cannot spare
   (4.12). The filter was not adopted, and the stretch row stays printed
   as missed.
