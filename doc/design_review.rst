Design review
=============

The plan was reviewed before any circuit existed, by hand calculation
against the specification and its locked rows. A second review of the plan
added three cases (R11 to R13). Each row keeps the failing case, its
severity, what the design does about it, and the run that covers it with
its present result. Results are schematic figures from ``signoff run
signoff/arnbb.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, present result
   * - R1
     - In the buck bench a loop that only integrates leaves the switch node
       behind while the source lifts the output, so the source chatters
       after release. A saturating compensator overshoots instead and fires
       the pull source.
     - Blocks the function rows
     - The switch node is VCMD fed forward with a slow trim, and L is chosen
       so that the inductor gains the load change during the transition
       (4.7 nF, 1.3 mH, 5.3 kOhm). The values were run with the ideal
       enhancer at 9.0 and 11.4 mA and kept.
     - ``make standin``: 2 clean steps at both currents (design notes).
       System bench: 2 clean steps at every corner.
   * - R2
     - A 1:3800 mirror gate of about 15 pF held only by its 2.5 uA diode.
       Closing the switch dumps about 1 pC onto it, so the push starts near
       23 mA, and at wake-up the gate takes about 2 us to charge.
     - Risks drive, system and wake rows
     - Each large gate is held by a buffer of its reference that copies the
       reference's excess current six times onto the gate, with a switched
       wake-up boost. The drive bench prints the mean over the first 100 ns
       and the current at 500 ns.
     - Drive bench: 12.8 to 16.7 mA mean over the first 100 ns, 9.1 to
       10.6 mA at 500 ns (printed, not gated). Wake-up 0.63 us at worst.
   * - R3
     - A ready flag at half the bias current lets an error of +60 mV,
       inside the final window, fire the push source, because the window
       scales with the bias current.
     - Blocks wakeup_quiet
     - Ready waits for a replica of the shift current (a replica current
       into a scaled resistor, compared with VREF) and for both mirror
       gates to be within about 15% of final, then a delay of about
       170 ns. The replica threshold is 78% rather than 90%, because at 90%
       the corner spread and mismatch held ready low in some samples
       (design notes).
     - Wake bench at 0, +60 and -60 mV: no misfire at any corner.
   * - R4
     - Source current at ff_hot: VREF/R gives 11.3 mA, and a drain term
       over 0.27 to 1.43 V adds about 13% at 0.5 V out, so the push reaches
       about 12.9 mA.
     - Blocks source_current and sink_current
     - Centred at 9.5 mA. Both reference legs have their drains held at
       IOUT through replica switches. A pull cascode was tried and had no
       headroom at 1.62 V (design notes), so the pull side uses the same
       scheme as the push side.
     - Drive bench at 0.5, 0.9 and 1.3 V at every corner: push 8.91 to
       10.52 mA, pull 9.26 to 9.85 mA.
   * - R5
     - Preamp loads sized like the pair put about 95 fF on each preamp
       output, so the preamp alone takes 40 to 62 ns.
     - Blocks the delay rows
     - Long, narrow loads, a 6 uA tail and a short, wide gain device. The
       preamp nodes are 36 to 53 fF, above the 20 fF aim, and the
       comparator file lists each node's capacitance and current.
     - Delay bench at both levels and every corner: 38.8 ns at worst
       (ss_cold, level 1.3 V). The 25 ns stretch goal is missed (30.0 ns
       at tt).
   * - R6
     - A trip budget of 28.2 mV against 30 mV leaves too little for the
       scatter of a 30-sample sigma.
     - Risks the trip rows
     - Design sigma held near 6 mV at the input. The comparator came out
       at 1.85 mV at the tap (5.5 mV at the input), a little over its share.
     - Trip bench, 30 samples, every corner and both levels: mean ± 3
       sigma within 75.6 to 128.6 mV. The 300-sample run is not made yet.
   * - R7
     - At a 0.10 V tap in ss_cold the PMOS input is in triode, and a
       strong-inversion shift sink near ground loses current.
     - Risks the trip and delay rows at level 0.5
     - Both shifts are PMOS sources from VDD. The pair's wells are on VDD.
       In this kit the pfet Vsg falls with temperature, so the worst
       low-tap point is hot at 1.62 V (0.11 V of Vsd) and the worst tail
       point is ss_cold at a 0.5 V tap (0.06 to 0.08 V, under the 0.1 V
       aim).
     - Trip and delay benches at level 0.5, system bench at 0.4 V: met.
       The tail shortfall is listed in signoff/pending.
   * - R8
     - An NMOS pass device under a PMOS master diode cannot put 0.6 V
       across the resistor hot at 1.62 V.
     - Risks bias_startup and every bias-derived row
     - The op-amp's second stage is the PMOS device that drives the
       resistor, and its gate is the master gate.
     - Startup bench 0.9994 to 0.9998, V-to-I loop margin 69.6 degrees
       at worst.
   * - R9
     - The 1:3800 mirror ratio has a mismatch sigma near 9% (PMOS), so a
       3-sigma part misses 10 mA within 25%.
     - Minor, no locked row runs mismatch on the drive bench
     - Stated in the datasheet. The hand estimate for the first cut is
       7.4% sigma (push) and 4.9% (pull). A mismatch run of the drive bench
       is not made yet.
     - Open, listed in signoff/pending.
   * - R10
     - The quiescent table summed wrongly, and a fault aimed at the model
       row would rerun the model bench at three corners.
     - Minor
     - The budget is taken from the supply bench. Faults are not built yet.
     - supply bench, CI time printed by .ci/run.
   * - R11
     - With a PMOS pair loaded by an NMOS mirror driving the PMOS master
       gate, the pair leaves saturation at 1.98 V and -40 C, and the tail
       has 0.12 V at 85 C and 1.62 V.
     - Risks every bias-derived row at the crossings
     - The first stage is a symmetrical OTA whose NMOS diode loads are
       mirrored to the master gate, with a short, wide pair.
     - Row bias_startup_crossings, the startup bench at -40 and 85 C at
       each corner's supply, so also ff at -40 C and 1.98 V and ss at 85 C
       and 1.62 V: 0.9994 to 0.9998.
   * - R12
     - The feedback loops around the mirror gate buffers had no stability
       check, and a rough estimate gave under 10 degrees.
     - Risks the drive and system rows
     - The loop bench breaks each buffer loop at its reference gate, with
       the source on and off, beside the V-to-I loop, and reports the
       lowest margin.
     - Loop bench, row bias_stability: lowest margin 56.8 degrees (pull
       buffer with the source on, ss_cold).
   * - R13
     - Nothing bounds the output capacitor from below. With 2.2 nF the
       release delay carries the output past the opposite trip, and the
       macro oscillates at 10 mA.
     - Blocks the function with a small capacitor
     - The pin table states a minimum output capacitance of 5.6 nF:
       12.5 mA times a 64 ns effective release delay over a 142 mV window
       (3 sigma).
     - Row function_min_output_cap, the system bench at 5.6 nF at every
       corner: 2 clean steps.
