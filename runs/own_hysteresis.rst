Comparator own hysteresis, attempts
===================================

The aim is an own hysteresis of a few mV at every corner, with a 3 sigma
spread within ±5 mV, so that every hysteresis setting holds its 10 mV
window (10 to 20, 20 to 30 and 30 to 40 mV) with the steered segments
giving 10 mV each. On revision 4093791 (core extracted) it is about zero
at ff_hot, 2.3 to 6.0 mV at tt and ss_cold, with a sigma of 6 to 7 mV,
so the setting 1 push hysteresis reads 9.94 mV at ff_hot and 1.3 V.

The own hysteresis is set by the ratio of each cross device to its diode
in the preamp load (xmxm against xmdp on dp, xmxp against xmdm on dm). At
ff_hot the pair's drain conductance holds the loop gain near one.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Wider cross devices (earlier front end).
     - Not kept. The own hysteresis rose at tt and ss_cold together with
       ff_hot, so no ratio gave 2 to 5 mV at every corner (design notes,
       comparator own hysteresis at ff_hot).
   * - 2
     - Matched sinks taking part of the current off the loads, to raise
       their gm/I spread less.
     - Not kept. The decision slowed by 5 to 10 ns (design notes,
       comparator own hysteresis spread).
   * - 3
     - xmxp, the cross device on dm, widened in steps of 0.01 um from
       0.46 um. Comparator alone on its schematic (model bench deck
       ``benches/model_comparator.sp``, level 1.3 V, input-referred):
       ff_hot -0.9, 0.4, 2.3, 4.0 and 5.8 mV for 0.46 to 0.50 um, tt 2.8
       to 12.2 mV, ss_cold 3.4 to 11.6 mV; the growing-error trip did not
       move. At level 0.5 V and ff_hot the own hysteresis stayed within
       -0.9 to 0.6 mV up to 0.49 um. At 0.47 um, drawn and extracted
       (trip bench, whole macro, nominal): setting 1 push at ff_hot and
       1.3 V 9.43 mV, setting 2 19.88 mV, tt and ss_cold 1.5 to 2 mV
       higher than before; the pull trip's mean + 3 sigma at tt and 1.3 V
       rose from 125.7 to 126.5 mV.
     - Not kept. The extracted macro lost hysteresis at ff_hot where the
       schematic comparator gained it, and the corner spread of the own
       hysteresis (about 10 mV between ff_hot at 0.5 V and tt at 1.3 V)
       grows with the ratio, so no width holds every window.
   * - 4
     - Load below its latch point, as the architecture's comparator row has it: four
       diode and three cross units of nfet 0.42/0.35 a side (ratio 0.75),
       and a gain stage of five copies of a dm diode unit against three
       bias units, so that it trips at the preamp's balance. Run on the
       schematic with the drawn cell's wiring added as capacitors
       (comparator delay bench).
     - Not kept. Own hysteresis -0.06 to -0.08 mV at every corner and
       level, delay 21.9 to 30.5 ns, but 20 samples at tt and 1.3 V
       spread the input-referred trip by about 25 mV sigma (7 of them
       tripped outside the bench's first ramp), against 5.0 mV for the
       latch-point comparator on the same bench. A load at its balance
       passes every unit's offset to the input at full weight, and these
       units are small and in moderate inversion.
   * - 5
     - Longer units, 0.42/1.5 to 0.42/3, in several ratios, on the same
       schematic bench: symmetric four and three, two and one, and
       asymmetric loads with few units on dm (eight dp diodes and one
       cross unit on dp, two dm diodes and seven cross units on dm, a
       loop gain of 0.44), each with its copies and bias units in the
       ratio that matches the balance current.
     - Not kept. The own hysteresis stayed within -0.2 and 0 mV. The trip
       sigma (20 samples, tt, 1.3 V) fell as the units grew long, to
       5.9 mV at 0.42/2 and 4.5 mV at 0.42/3 with the asymmetric load,
       while the delay at ss_cold and 1.3 V rose to 42.1 and 50.3 ns
       (35.8 ns for the latch-point comparator on this bench). The
       symmetric two and one load tripped 15 mV late at ss_cold, because
       a low ratio passes the stage's current error to the input.
   * - 6
     - The asymmetric load of attempt 5 drawn (revisions 9234d27 and
       98d4130): twenty units of 0.42/2, then 0.42/1.5, each the middle
       gate of a three-gate strip in four rows above the clamps, the
       edge gate beyond each drain held at VSS, two dm diode copies
       against one bias unit, output PMOS 0.84/0.15.
     - Not kept (revision f744240 returns to the latch-point comparator).
       DRC and LVS clean. Whole macro, core extracted, setting 0, 0.42/1.5
       units: own hysteresis -0.42 to -0.09 mV at every corner and both
       levels; the pull side at tt and 0.5 V read -1.87 mV, and -0.03 mV
       at half the ramp rate, so that figure is the bench's 2/3-power
       extrapolation applied to a lag that is linear in the rate. 30
       samples at ss_cold and ff_hot, 1.3 V: own hysteresis mean -0.20 to
       -0.33 mV, sigma 0.09 to 0.44 mV, mean ± 3 sigma -1.65 to 0.99 mV.
       The trip spread to 11.4 to 12.6 mV sigma (mean ± 3 sigma 63.4 to
       139.6 mV against 70 to 130 mV) and the detection delay rose to
       52.5 to 76.2 ns (runs/detection_delay_margin.rst, attempt 12).
   * - 7
     - The latch-point comparator kept, with its cross device on dp
       (xmxp) narrowed below the latch point: 0.42/2 (0.7 of the dm
       diode, revision 6c39f06), then 0.42/1.75 (0.8, revision
       ccd37d4). The growing trip stays where the pair's dm current
       passes the dp-to-dm mirror's, and the gain stage is unchanged.
     - Comparator alone, extracted: own hysteresis -0.12 to -0.25 mV
       (0.7) and -0.15 to -0.27 mV (0.8) at every corner and level,
       delay within 0.4 ns of before, release 37.4 to 46.7 ns and 40.7 to
       53.9 ns against 53.7 to 62.6 ns. Whole macro, setting 0, nominal:
       at 0.7 the push side at tt and 1.3 V read 7.49 mV, because the
       bench's first ramp (25 mV/us) read the trip 15 mV late, so its
       slow ramps started past the trip; the other conditions read -0.27
       to 1.04 mV. At 0.8 that ramp reads the trip within 2 to 9 mV,
       and the nominal own hysteresis is -0.44 to 0.04 mV at every
       corner and level except the pull side at ff_hot: -1.24 mV at
       0.5 V and 4.39 mV at 1.3 V. At half the ramp rate these read -0.14
       and -0.06 mV: at the default rate the first ramp read the pull
       trip 9 mV late, so the slow ramps began 3.4 mV past the trip and
       caught the flag on their opening jump. 30 samples at 1.3 V (28 at
       ff_hot, where two samples and the nominal run gave no figures):
       push mean -0.04 and -0.12 mV, sigma 0.16 and 0.14 mV, pull mean
       0.01 and -0.16 mV, sigma 0.73 and 0.29 mV, at ss_cold and ff_hot;
       mean ± 3 sigma -2.20 to 2.21 mV (single parts -2.60 to 2.15 mV).
       Trip sigma 6.5 to 7.3 mV, mean ± 3 sigma 78.4 to 125.3 mV.
       Kept. The bench's fixed first ramp is the open item.

A load below its latch point removes the own hysteresis and its spread.
With the trip at the balance (attempts 4 to 6) every load unit's offset
reaches the input, so the units must be long, and long units put their
charge on dm and raise the balance to about 0.75 V at ss_cold, which
missed the limits on the trip spread and the detection delay. Holding only
the cross device on dp below the latch point (attempt 7) keeps the growing
trip on the large dp-to-dm mirror and the delay. Its lower gain near the
trip lets the trip bench's first ramp (25 mV/us) lag by up to 9 mV, more
than the 6 mV that its slow ramps start short of that reading.
