.. ==============================================================================
.. datasheet.rst    katydid-quad quadrature lane clock datasheet
.. ==============================================================================

katydid-quad quadrature lane clock
==================================

1. Description
--------------

katydid-quad takes the PLL's 4.8 GHz differential clock at one side of a
serial-link lane, carries it 3 mm across the chip on a TopMetal2 pair, and
gives the lane's quarter-rate serializer four 2.4 GHz phases, each a 25% duty
cycle pulse, rising 90 degrees apart. It is built on IHP SG13G2 from sg13_lv
MOS, rppd resistors and cap_cmim capacitors at 1.2 V nominal (1.08 V to
1.32 V, -20 C to 105 C). The three inductors are lumped models with a Q of 10
at 4.8 GHz and sit outside the drawn core.

The clock is carried as a current. A common-gate receiver terminates the
source and gains it up on an LC load, and an open-drain gm driver steers its
tail current into the line. At the far end a cascode passes the current into
a center-tapped LC tank with a two-bit capacitor bank and a cross-coupled
negative-gm pair. The tank voltage clocks a divide-by-two of two CML latches
in a loop, and four slices convert the latch outputs to CMOS and gate
adjacent phases into the four pulses. Bias currents, not gate voltages, are
sent across the 3 mm, and each end mirrors from its own diode.

The block diagram is shown below.

.. code-block:: text

    near end                                        |  far end
    INP/INN -> receiver -> gm_driver ==== 3 mm TopMetal2 pair ====> tank_core -> divider -> pulse_buffer x4 -> P0..P3
               (CG, LC)    (open drain)     line_tm2                (cascode,     (two CML    (CML to CMOS,
                                                                     bank, -gm)    latches)     next AND NOT after)
                                                                     + inductor_ct (three taps, to VDD)
    IBIAS -> bias (diodes, replicas) ---- 300 uA across the 3 mm ---> bias_far (diode, replicas)
                                                                     B1 B0 -> bank code

2. Pins
-------

The top cell ``katydid_quad`` (cells/katydid_quad.spice) has the pins listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - 4.6 GHz to 5.2 GHz differential clock, 0.6 Vpp open-circuit from
       100 ohm differential, AC-coupled inside the receiver
   * - B1, B0
     - input
     - bank code, CMOS levels, static within a band
   * - IBIAS
     - input
     - 100 uA reference current, sunk into the bias diode from VDD
   * - P0, P1, P2, P3
     - output
     - pulses at half the input frequency, 25% duty cycle, rising in the
       order P0, P1, P2, P3
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

Each output is specified into the serializer's input load, the A inputs of
four sg13g2_nand2_2 cells and 20 fF of wire.

3. Bank code
------------

The bank code is chosen from the input frequency by the table below. Code k
switches in k units of bank capacitance. The tank centers come from the
delivery AC run on the extracted core (review/tank_centers.sp).

.. list-table::
   :header-rows: 1
   :widths: 8 20 12 12 12 12

   * - Code
     - Input band
     - Center, tt
     - Center, ss_cold
     - Center, ss_hot
     - Center, ff_cold
   * - 0
     - 5.05 GHz to 5.20 GHz
     - 5.21 GHz
     - 5.20 GHz
     - 5.18 GHz
     - 5.26 GHz
   * - 1
     - 4.90 GHz to 5.05 GHz
     - 5.03 GHz
     - 5.00 GHz
     - 4.98 GHz
     - 5.10 GHz
   * - 2
     - 4.75 GHz to 4.90 GHz
     - 4.86 GHz
     - 4.82 GHz
     - 4.80 GHz
     - 4.95 GHz
   * - 3
     - 4.60 GHz to 4.75 GHz
     - 4.74 GHz
     - 4.67 GHz
     - 4.66 GHz
     - 4.83 GHz

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification from the last sign-off
runs (``signoff run signoff/channel.toml`` and ``signoff run
signoff/core.toml``, copied to spec/table.md and spec/core_table.md by
``make table``). Min and Max are taken over every run of the row, and Typ is
the tt value, or the median of the tt runs where a row has several. Rows that
are 1 when the function works are given as the number of runs in which it
did. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, wcs
passives), ss_hot (1.08 V, 105 C, wcs passives) and ff_cold (1.32 V, -20 C,
bcs passives). A mismatch seed that does not divide prints a
quadrature error of 180 degrees, which the Typ and Max columns include.
Every figure comes from transistors on the netlist named in the last
column, except the two model rows. The crossing_division row comes from
``signoff run signoff/crossings.toml`` at ss, 1.08 V with bcs passives
(ss_hot_bcs at 105 C and ss_cold_bcs at -20 C).

The channel does not divide at ss, 1.08 V, 105 C with bcs passives, at
any band edge. At ss, 1.08 V, -20 C with bcs passives the outputs divide,
but the gate behind a serializer NAND misses pulses at codes 0 and 1 and
at code 2 edge 0, so the serializer does not receive a divided clock
there. At the four corners the outputs divide at every band edge, and that
gate misses pulses at ss_cold code 0 edge 0 and code 1 edge 0 and at
ss_hot code 0 edge 0, where the pulses are 20% to 21% of the cycle
(doc/failures.rst 4.19).

.. characteristics: written by make table

.. list-table::
   :header-rows: 1
   :widths: 12 22 7 9 7 5 10 16

   * - Row
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
   * - phase_order
     - tt, 4.8 GHz, code 2
     - ..
     - 1 of 1 runs
     - ..
     - ..
     - at least 1
     - extracted core, other cells schematic
   * - duty_low
     - tt, 4.8 GHz, code 2, at VDD/2
     - 25.83
     - 25.83
     - 25.83
     - %
     - at least 23 %
     - extracted core, other cells schematic
   * - duty_high
     - tt, 4.8 GHz, code 2, at VDD/2
     - 25.83
     - 25.83
     - 25.83
     - %
     - at most 27 %
     - extracted core, other cells schematic
   * - power
     - tt, 4.8 GHz, code 2, bias reference included
     - 19.56
     - 19.56
     - 19.56
     - mW
     - at most 20 mW
     - extracted core, other cells schematic
   * - division
     - four corners, both band edges of every code, from a supply ramp
     - ..
     - 32 of 32 runs
     - ..
     - ..
     - at least 1
     - extracted core, other cells schematic
   * - divider_input
     - four corners, both band edges of every code
     - 0.9989
     - 1.476
     - 1.956
     - V
     - at least 0.8 V
     - extracted core, other cells schematic
   * - third_harmonic
     - four corners, both band edges of every code
     - -56.57
     - -47.13
     - -42.93
     - dBc
     - at most -35 dBc
     - extracted core, other cells schematic
   * - ringing
     - ff_cold, every code, 10 ns to 12 ns after a 100 mV kick
     - 6.018
     - 7.052
     - 8.593
     - mV
     - at most 20 mV
     - extracted core, other cells schematic
   * - stability
     - four corners, every code, 10 ns to 12 ns after a 100 mV kick
     - 0.002426
     - 5.186
     - 13.48
     - mV
     - at most 20 mV
     - extracted core, other cells schematic
   * - mismatch_division
     - ss_cold, 40 seeds, 4.8 GHz, code 2
     - ..
     - 29 of 40 runs
     - ..
     - ..
     - at least 1
     - extracted core, other cells schematic
   * - quadrature_error
     - ss_cold, 40 seeds, 4.8 GHz, code 2
     - 6.732
     - 19.59
     - 180
     - deg
     - at most 4 deg
     - extracted core, other cells schematic
   * - model_amplitude
     - four corners, 4.8 GHz, code 2
     - 0.4866
     - 1.445
     - 5.636
     - %
     - at most 10 %
     - model against the extracted core
   * - jitter
     - four corners, 10 kHz to 10 MHz, an estimate from .noise
     - 8.855
     - 11.13
     - 17.25
     - fs
     - at most 50 fs
     - model, .noise estimate
   * - supply_ripple
     - tt, 50 mVpp at 50 MHz on VDD
     - 10.82
     - 10.82
     - 10.82
     - ps
     - at most 3 ps
     - extracted core, other cells schematic
   * - crossing_division
     - ss, 1.08 V, bcs passives, -20 C and 105 C, both band edges of every code
     - ..
     - 3 of 16 runs
     - ..
     - ..
     - at least 1
     - extracted core, other cells schematic
   * - drive_input
     - four corners, both band edges of codes 0 and 3
     - 0.9965
     - 1.462
     - 1.953
     - V
     - at least 0.8 V
     - extracted core, divider schematic
   * - tank_ringing
     - four corners, every code, 10 ns to 12 ns after a 100 mV kick
     - 1.514
     - 6.35
     - 12
     - mV
     - at most 20 mV
     - extracted core, divider schematic

.. end of characteristics

The rows that are missed are listed with their figures and reasons in
signoff/pending, and their design records are in doc/failures.rst.

5. Curves
---------

The divider input against input frequency for each bank code at tt, ss_hot
and ff_cold is shown below (``make curves``, the delivery bench of
signoff/core.toml swept in frequency, extracted core).

.. image:: divider_input_curves.png

The four outputs and the divider input at typical are shown below, plotted
by quad/plot.py (as ``make sim`` does) from the typical run of the
clean-clone sign-off run.

.. image:: typical_outputs.png

The quadrature error of each of the 40 mismatch seeds at ss_cold is shown
below (``make mismatch-plot``, from the mismatch bench of the last
sign-off run). Seeds that do not divide are printed as 180 degrees and
drawn in gray.

.. image:: quadrature_error_seeds.png

The distribution of the quadrature error over 2000 samples drawn from the
model's mismatch sensitivities at 1.08 V is shown below (``make yield``).
At ss_cold 24.5% of the samples are within 4 degrees and 98.3% divide. At
ss_hot, with the divider clock at 1.11 Vpp as in the channel, 12.8% are within
4 degrees and 92.8% divide. The model's sigma after P0 is 7.0 to 7.2
degrees at ss_cold, against 6.7 to 9.4 degrees over the 40 seeds of
``make floor`` (doc/design_review.rst R2).

.. image:: yield_quadrature.png

6. Layout
---------

The gm driver and the tank core are drawn in Magic by layout/gm_driver.tcl
and layout/tank_core.tcl from the kit's device generators, with
common-centroid steering, cascode and cross-coupled pairs and a
mirror-symmetric bank. Both pass DRC, LVS and capacitance extraction in
``signoff run signoff/core.toml``, and every channel bench simulates their
extracted netlists. The areas below are the bounding boxes of the top cells
in the GDS that ``make layout`` writes (52.0 um by 37.65 um and 86.3 um by
64.89 um).

.. list-table::
   :header-rows: 1
   :widths: 20 20 40

   * - Cell
     - Area
     - Contents
   * - gm_driver
     - 1957.8 um2
     - coupling capacitors, gate resistors, degenerated steering pair,
       mirror tail
   * - tank_core
     - 5600 um2
     - cascode pair, bleeds, cross-coupled pair with source resistors and
       one tail, two-bit bank, fixed MIM

.. image:: layout_gm_driver.png

.. image:: layout_tank_core.png

The receiver, line, divider, slices and bias are simulated as schematics
with wire-load estimates, and the inductors as lumped models.

7. Bench conditions
-------------------

Every bench drives the input from 0.6 Vpp open-circuit behind 100 ohm
differential with 20 ps edges, loads every output with the serializer load
of section 2, and draws the 100 uA reference from an ideal current source
into IBIAS. Every transient of the benches below steps at most 4 ps by the
trapezoidal rule at a reltol of 1e-3, which read amplitudes, edges and
ringing within 0.1%, 0.02 degrees and 0.1% of gear integration at 2 ps and
1e-4.

.. list-table::
   :header-rows: 1
   :widths: 12 24 44

   * - Bench
     - Configuration and deck
     - Conditions
   * - typical
     - channel, benches/typical.sp
     - tt, 4.8 GHz, code 2, 5 ns from the operating point, then 20
       output cycles
   * - band
     - channel and crossings, benches/band.sp
     - every corner, fin = 5.2 GHz - 0.15 GHz x (code + edge) at codes 0
       to 3 and edges 0 and 1, from a 1 ns supply ramp, 8 ns of settling,
       then 20 output cycles, each serializer NAND driving one
       sg13g2_inv_1 with 3.9 fF of load
   * - ring
     - channel, benches/ring.sp
     - every corner and code, input at the band center for 5 ns and 8
       output cycles, stopped, then 3 ns later a 100 mV differential kick
       on the tank, ringing read 10 ns to 12 ns after the kick, a static
       5 uA offset into one latch
   * - mismatch
     - channel, benches/mismatch.sp
     - ss_cold, 40 fixed seeds, 4.8 GHz, code 2, 5 ns from the operating
       point, then 8 output cycles
   * - ripple
     - channel, benches/ripple.sp
     - tt, 4.8 GHz, code 2, 50 mVpp at 50 MHz on VDD against a clean run
   * - model
     - channel, quad/model_bench.py
     - every corner, block runs for the model, then the channel at
       4.8 GHz, code 2
   * - delivery
     - core, benches/delivery.sp
     - every corner, codes 0 and 3 at both band edges, receiver to tank with
       the divider as load, from a 1 ns supply ramp, 8 ns of settling, then
       8 output cycles
   * - tank
     - core, benches/tank.sp
     - every corner and code, tank core with its inductor and the divider,
       no input, 100 mV differential kick 5 ns from the operating point

8. Rows run
-----------

The table below lists every row of the specification with the corners and
the number of runs of the last sign-off runs, the netlist that was
simulated, and the row's status.

.. rows run: written by make table

.. list-table::
   :header-rows: 1
   :widths: 14 14 22 6 20 18

   * - Row
     - Configuration
     - Corners run
     - Runs
     - Netlist
     - Status
   * - phase_order
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - duty_low
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - duty_high
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - power
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - met
   * - division
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 32
     - extracted core, other cells schematic
     - met
   * - divider_input
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 32
     - extracted core, other cells schematic
     - met
   * - third_harmonic
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 32
     - extracted core, other cells schematic
     - met
   * - ringing
     - signoff/channel.toml
     - ff_cold
     - 4
     - extracted core, other cells schematic
     - met
   * - stability
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 16
     - extracted core, other cells schematic
     - met
   * - mismatch_division
     - signoff/channel.toml
     - ss_cold
     - 40
     - extracted core, other cells schematic
     - missed, listed in signoff/pending
   * - quadrature_error
     - signoff/channel.toml
     - ss_cold
     - 40
     - extracted core, other cells schematic
     - missed, listed in signoff/pending
   * - model_amplitude
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 4
     - model against the extracted core
     - met
   * - jitter
     - signoff/channel.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 4
     - model, .noise estimate
     - stretch, met
   * - supply_ripple
     - signoff/channel.toml
     - tt
     - 1
     - extracted core, other cells schematic
     - stretch, missed
   * - crossing_division
     - signoff/crossings.toml
     - ss_cold_bcs, ss_hot_bcs
     - 16
     - extracted core, other cells schematic
     - missed, listed in signoff/pending
   * - drive_input
     - signoff/core.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 16
     - extracted core, divider schematic
     - met
   * - tank_ringing
     - signoff/core.toml
     - ff_cold, ss_cold, ss_hot, tt
     - 16
     - extracted core, divider schematic
     - met

.. end of rows run
