Centred hysteresis steps, attempts
==================================

The aim is a steered hysteresis in the middle of each setting's band
(15, 25 and 35 mV at settings 1 to 3) with the growing-error trip the
same at every setting. On revision 3e34d7d each shift source was ten
segments of a sixth of the master unit, steered one for HYS0 and two for
HYS1, so the steps sat on the floor of their bands (10, 20 and 30 mV) and
setting 1 read 9.94 mV at ff_hot and 1.3 V.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Nine full segments (six master units stacked in one well) and two
       half segments (two such stacks in series) a side, each written
       once as a subcircuit with its switch pair. One half segment is
       steered by a third steering gate, the NAND of the two HYS gates'
       outputs, so it leaves the tap at any setting above 0. Drawn as
       26 rows of six units with the half segments' rows adjacent and
       jogged, the decode gates as three-finger strips in the logic row.
     - Kept. Extracted level shifter alone (shift bench, nominal, levels
       0.5 and 1.3 V): full step 9.86 to 10.37 mV and half step 5.01 to
       5.27 mV, steered hysteresis 14.86 to 15.64, 24.72 to 26.01 and
       34.58 to 36.38 mV, thresholds 98.7 to 103.9 mV. Whole macro, core
       extracted (trip bench, nominal, rate 1k where the 2k read wobbled):
       trip within 0.1 mV of the setting 0 trip at settings 1 to 3.
   * - 2
     - The 26-row array lengthened the metal4 buses, and CMDD, the pull
       comparator's moving tap, sat between the SNSU and VSS buses at
       0.5 um spacing: 61.1 fF of wiring against 54.5 fF on the 20-row
       array. CMDD now takes the first bus with 2 um of space beside it.
     - Kept. CMDD 45.5 fF extracted. Detection delay at ss_cold (delay
       bench, whole macro, nominal): pull 49.26 and 49.82 ns at 1.3 and
       1.4 V before, 48.70 and 49.28 ns after; push 45.03 and 47.86 ns.
