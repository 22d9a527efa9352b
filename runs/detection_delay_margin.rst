Detection delay margin, attempts
================================

The aim is 45 ns on the nominal part at every corner and at command levels
0.4, 0.5, 1.3 and 1.4 V, with the core extracted, on the delay bench that
finds each sample's trip from two slow ramps and reads the flag edge on a
step of 0.1 ns or finer. The binding limit is 50 ns. The slowest case is
the push side at ss_cold and the high levels, where the rising input
lifts the comparator's tail node and leaves the tail about 45 mV of its
71 mV headroom.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Comparator resized under realistic wire loads (tail 54 to 63 um,
       lighter devices on dm).
     - Kept. Earlier bench (trip found on a 20 mV/us ramp): push 47.0 ns
       at ss_cold, level 1.3.
   * - 2
     - Comparator redrawn with its preamp nodes on short bars beside the
       input quad, and its tail widened to 69.6 um.
     - Kept. Corrected bench: push 49.0 ns at level 1.3 and 51.0 ns at
       level 1.4 (design review R23).
   * - 3
     - Reference, tail and stage source drawn as one family of 8/0.5 units
       with dummies (nine tail units, which carry 8.5 uA where the single
       69.6 um tail carried 7.4 uA), the gain device beside the loads and
       OUT between the preamp bars (dm 17 fF).
     - Kept. Comparator alone at ss_cold: 36.1, 39.4 and 42.4 ns at levels
       0.5, 1.3 and 1.4. Whole macro: see the datasheet.
   * - 4
     - Tail series switch removed.
     - 0.4 ns faster, not kept (the switch is the second off device in
       power-down).
   * - 5
     - Family units of 12/0.75 for more tail headroom.
     - 1 ns faster, twice the load on IB at wake-up. Not kept.
   * - 6
     - Input pair at L = 0.35.
     - No gain, and the comparator's own hysteresis vanished. Not kept.
   * - 7
     - Tail reference biased at the tail's own drain voltage.
     - Mostly more current. Not kept.
   * - 8
     - Gain device with a lower threshold.
     - 4 ns faster, but the comparator fired 6 to 12 mV early at ff_hot,
       which moves the trip rows. Not kept.
   * - 9
     - Matched sinks taking part of the load current, for less swing on dm.
     - 5 to 10 ns slower. Not kept.
   * - 10
     - Comparator below its latch point with small load units (nfet
       0.42/0.35, four diode and three cross units a side) and a gain
       stage of five dm diode copies against three bias units, output
       PMOS 0.84/0.15 for a higher inverter threshold. Schematic with the
       drawn cell's wiring added as capacitors.
     - 30.5 ns at ss_cold and 1.3 V against 35.8 ns for the latch-point
       comparator on the same bench, release 16.3 against 48.6 ns. Not
       kept: the trip spread by about 25 mV sigma (runs/own_hysteresis.rst,
       attempt 4).
   * - 11
     - The same with long units (0.42/1.5 to 0.42/3), as the trip spread
       needs, on the same bench.
     - 36.2 to 50.3 ns at ss_cold and 1.3 V. dm must climb from about
       0.07 V, where it rests, to the balance, about 0.75 V at -40 C with
       long units (the gain device of the latch-point comparator trips
       near 0.45 V), and the stage then falls on the copies' excess over
       one bias unit. Not kept.
   * - 12
     - The asymmetric load drawn and extracted (revisions 9234d27 and
       98d4130).
     - Comparator alone: 77.9 ns at ss_cold and 1.3 V while the edge gate
       beyond each drain was tied to that drain, which put nine dummy gates
       on each preamp node; 68.6 ns with them held at VSS (0.42/2 units),
       53.3 to 63.0 ns with 0.42/1.5 units, release 36.4 to 40.2 ns
       (53.7 to 62.6 ns before). Whole macro, core extracted: 52.5 to
       76.2 ns at levels 0.4 to 1.4 V (ss_cold, push at 1.4 V), release
       34.4 to 50.4 ns. Not kept (revision f744240).
   * - 13
     - Latch-point comparator with its cross device on dp narrowed to
       0.8 of the dm diode (revision ccd37d4), which holds the load below
       its latch point.
     - Kept. Whole macro, core extracted, setting 0: 25.5 to 49.2 ns at
       levels 0.4 to 1.4 V (ss_cold, pull at 1.4 V, against 49.1 ns
       before). The release (step back from 50 mV beyond the trip to zero
       error) fell from 50.4 to 78.4 ns to 37.9 to 66.4 ns, because dm no
       longer holds itself up once the error falls back.

The remaining gap needs an input stage that does not stack a PMOS tail on
the pair's 1.08 V gate-source voltage at ss_cold. Attempts 3 to 9 were run
on the comparator's own delay bench with the comparator extracted
(signoff/comparator.toml), the figures of attempts 1 and 2 come from the
whole macro's delay rows of earlier revisions. Attempts 10 and 11 ran on
the comparator's schematic with the extracted wiring of the latch-point
cell added as capacitors, and attempts 12 and 13 on the drawn cell and the
whole macro with the core extracted.
