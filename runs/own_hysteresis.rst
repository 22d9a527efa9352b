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
