Release charge, attempts
========================

The minimum output capacitance at setting S is C = I × t / (W − S), where
I × t is the charge that a source delivers after the error has crossed its
release point, scaled to the current over the first 100 ns after closure
at +3 sigma. The aim is 0.62 nC or less, so that setting 1 needs at most
4.7 nF and the buck bench keeps its capacitor. On revision 3e34d7d the
pull side's I × t was stated as 1.195 nC (13.63 mA and 87.7 ns), with t
taken from the excursion past the release point, which also counts the
buck's own return of the output to the command.

The charge has three parts: the comparator's release (the time from the
release crossing to its output edge), the driver and the switch opening
(a few ns together), and the closure surge, which sets I against the
nominal current.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Comparator's cross device on dp narrowed below the latch point
       (0.8 of the dm diode), so dm no longer holds itself up when the
       error falls back.
     - Kept. Release after a step back from 50 mV beyond the trip to zero
       error, whole macro, core extracted: 44.4 to 66.4 ns against 57.8
       to 78.4 ns before (runs/own_hysteresis.rst, attempt 7).
   * - 2
     - Comparator gain stage at the preamp's balance, short load units
       (0.42/0.35) and a stage source that draws its current only while
       the comparator fires.
     - Release 16.3 ns against 48.6 ns at ss_cold and 1.3 V (comparator
       schematic with its drawn wiring), but the trip spread by about
       25 mV sigma. With long units the trip held and the detection delay
       rose to 52.5 to 76.2 ns. Not kept (runs/own_hysteresis.rst,
       attempts 4 to 6).
   * - 3
     - Closure surge. The push current over the first 100 ns after
       closure is 15.36 mA at ff_hot when the switch closes 1.3 us after
       EN (drive bench), and 13.13 mA when it closes 6.3 us after EN (the
       same deck with its steps moved), against 10.93 mA settled. The
       push gate gp is still settling then: the wake-up boost carries it
       to 0.70 V against 0.80 V settled, and the buffer (six times the
       reference's excess onto about 75 pF) returns it with a time
       constant of about 0.65 us. The buffer gain was doubled (xmpu
       24/0.5, and xmnd 24/1 on the pull side).
     - Not kept. Push current over the first 100 ns at ff_hot 13.36 mA
       against 15.36 mA, but the settled push current fell by 3 to 5%
       (8.62 mA at ss_cold and 0.5 V), which leaves too little room for
       the mismatch rows at the low end, and the pull buffer's loop
       margin fell to 27 to 31 degrees (loop bench, every corner)
       against the 45 degrees of the stability row. The push-only change
       kept its loop at 80 degrees. Run on the latch-point comparator's
       tree (revision 3e34d7d with the change), schematic sources.

Three attempts leave the release charge above the aim, so the buck
bench's capacitor is the stated minimum of setting 1, and the 4.7 nF case
at setting 1 stays a project row (function_4n7).
