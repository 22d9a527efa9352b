Design review
=============

The plan was reviewed before any circuit existed, by hand calculation
against the specification and its locked rows. A second review of the plan
added three cases (R11 to R13), and a review of the first circuits, made
from their netlists, waveforms and a few mismatch runs, added R14 to R21.
A review of the drawn core, with short runs of what a reading could not
show, added R22 to R28, and a review of the changed plan added R29 to R33.
A review of the hysteresis, from the netlists, benches and records of the
front end with held-out decks run on the extracted core, and a reading of
the plan changed after it, added R34 to R41.
Each row keeps the failing case, its severity, what the design does about
it, and the run that covers it with its present result. Results of R34
to R41 come from ``signoff sim`` runs of the rows' own benches on revision
31c616f, whose circuits and benches are those of this revision, and the
earlier rows keep the runs that they name. In that run the bias, the level shifter and the comparators are
simulated from their extracted layouts, and the driver and the sources
from their schematics.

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
     - Drive bench: 8.7 to 14.4 mA mean over the first 100 ns, 8.8 to 12.3 mA at 500 ns
       (printed, not gated). Wake-up 0.80 us (0.95 us in 30 samples at ss_cold) at worst.
   * - R3
     - A ready flag at half the bias current lets an error of +60 mV,
       inside the final window, fire the push source, because the window
       scales with the bias current.
     - Blocks wakeup_quiet
     - Ready waits for a replica of the shift current (a replica current
       into a scaled resistor, compared with VREF) and for both mirror
       gates to carry two thirds of their final current, then a delay of
       about 250 ns. The replica threshold is 78% rather than 90%, because
       at 90% the corner spread and mismatch held ready low in some
       samples (design notes).
     - Wake bench at 0, +60 and -60 mV: no misfire at any corner, and none
       in 30 mismatch samples at ss_cold (R19).
   * - R4
     - Source current at ff_hot: VREF/R gives 11.3 mA, and a drain term
       over 0.27 to 1.43 V adds about 13% at 0.5 V out, so the push reaches
       about 12.9 mA.
     - Blocks source_current and sink_current
     - Centred at 9.5 mA. Both reference legs have their drains held at
       IOUT through replica switches. A pull cascode was tried and had no
       headroom at 1.62 V (design notes), so the pull side uses the same
       scheme as the push side.
     - Drive bench at 0.5, 0.9 and 1.3 V at every corner: push 8.88 to 11.02 mA,
       pull 9.45 to 10.80 mA. Crossings: 8.19 to 12.33 mA (design notes).
   * - R5
     - Preamp loads sized like the pair put about 95 fF on each preamp
       output, so the preamp alone takes 40 to 62 ns.
     - Blocks the delay rows
     - Long, narrow loads, an 8.7 uA tail and a short, wide gain device.
       The drawn preamp nodes carry 19 fF of wiring each, and the
       comparator file lists each node's wiring and current.
     - Delay bench on the extracted core at every corner and level:
       push 47.0 ns and pull 45.0 ns at worst (ss_cold, level 1.3 V). The 25 ns stretch goal is missed (36.0 ns at tt).
   * - R6
     - A trip budget of 28.2 mV against 30 mV leaves too little for the
       scatter of a 30-sample sigma.
     - Risks the trip rows
     - Design sigma held near 6 mV at the input. With the core drawn the
       push side reads 6.6 to 7.3 mV and the pull side 4.9 to 5.7 mV.
     - Trip bench, 30 samples, every corner and both levels: mean ± 3
       sigma within 73.3 to 127.5 mV (push) and 77.2 to 126.2 mV (pull). ``make trip300`` at tt: 81.9 to 122.6 mV (push) and 82.1 to 122.9 mV (pull) at level 1.3 V (revision fdc5ce6), and on this front end 84.4 to 121.3 mV (push) and 85.4 to 119.3 mV (pull) at level 0.5 V (revision 538c6ac, design
       notes).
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
       The tail shortfall slows the push side at high levels, which is
       why its delay margin falls short (delay_margin in
       signoff/pending).
   * - R8
     - An NMOS pass device under a PMOS master diode cannot put 0.6 V
       across the resistor hot at 1.62 V.
     - Risks bias_startup and every bias-derived row
     - The op-amp's second stage is the PMOS device that drives the
       resistor, and its gate is the master gate.
     - Startup bench 0.9994 to 1.0002, V-to-I loop margin 64.3 degrees at worst.
   * - R9
     - The 1:3800 mirror ratio has a mismatch sigma near 9% (PMOS), so a
       3-sigma part misses 10 mA within 25%.
     - Minor, no locked row runs mismatch on the drive bench
     - The mirror chain was redesigned and mismatch rows were added under
       R14.
     - The R14 rows.
   * - R10
     - The quiescent table summed wrongly, and a fault aimed at the model
       row would rerun the model bench at three corners.
     - Minor
     - The budget is taken from the supply bench. The circuit fault is
       aimed at the wake bench and the layout fault at the bias LVS. The
       fault that moves a model figure (the comparator's tail halved in
       its schematic and layout) is aimed at the push detection delay row.
     - Supply bench, and the wall time printed by .ci/run.
   * - R11
     - With a PMOS pair loaded by an NMOS mirror driving the PMOS master
       gate, the pair leaves saturation at 1.98 V and -40 C, and the tail
       has 0.12 V at 85 C and 1.62 V.
     - Risks every bias-derived row at the crossings
     - The first stage is a symmetrical OTA whose NMOS diode loads are
       mirrored to the master gate, with a short, wide pair.
     - Row bias_startup_crossings, the startup bench at -40 and 85 C at
       each corner's supply, so also ff at -40 C and 1.98 V and ss at 85 C
       and 1.62 V: 0.9994 to 1.0002.
   * - R12
     - The feedback loops around the mirror gate buffers had no stability
       check, and a rough estimate gave under 10 degrees.
     - Risks the drive and system rows
     - The loop bench breaks each buffer loop at its reference gate, with
       the source on and off, beside the V-to-I loop, and reports the
       lowest margin.
     - Loop bench, row bias_stability: lowest margin 64.3 degrees (the V-to-I loop at ss_cold), and 70.7 degrees or more on the buffer loops.
   * - R13
     - Nothing bounds the output capacitor from below. With 2.2 nF the
       release delay carries the output past the opposite trip, and the
       macro oscillates at 10 mA.
     - Blocks the function with a small capacitor
     - The pin table first stated 5.6 nF (12.5 mA times a 64 ns effective
       release delay over a 142 mV window), and now states 7.2 nF, derived
       again from the closure surge under R16.
     - Row function_min_output_cap, the system bench at 5.6 nF at every
       corner: 2 clean steps.
   * - R14
     - Source and sink current with mismatch at ss_cold, 0.5 V out: a
       21-sample run gave sigma 10.3% (push) and 13.2% (pull), and 4 of 42
       sources fell under 7.5 mA, because each reference passed four mirror
       stages from the bias.
     - Risks yield on source_current and sink_current
     - Each reference is one stage from the bias master gate (pg) or the
       NMOS gate line (ng), copied by many master units as separate
       instances. The mirror fingers are long (push 1.8/1.5, pull 0.53/2).
       The gate monitors trip at two thirds of the final current.
     - Rows source_current_mismatch_cold and sink_current_mismatch_cold
       (ss_cold, 0.5 V) and _hot (ff_hot, 1.3 V), drive bench, 30 samples,
       mean ± 3 sigma: push 7.91 to 12.07 mA and pull 8.23 to 11.91 mA, sigma 3.0 to 4.4%.
   * - R15
     - Units copied with m= share one mismatch draw, so the first mismatch
       run of the sources read several stages wrongly.
     - Minor, falsified any mismatch run of the sources
     - No source unit is copied with m=. Every copy is its own instance.
     - The R14 rows.
   * - R16
     - The first 100 ns after closure carried 12.8 to 16.7 mA, while the
       minimum output capacitor was derived with 12.5 mA, and a firing
       just past the window lasts about 85 ns.
     - Risks the function at the stated minimum capacitor
     - A capacitor driven from the switch line returns the closure kick to
       the mirror gate. The push still averages up to 14.4 mA (nominal) over the first
       100 ns at ff_hot, so the minimum output capacitance is derived again
       from the +3 sigma surge: 15.9 mA × 64 ns / 142 mV = 7.2 nF. The
       short-firing row was set at 6.8 nF from a first run of the surge
       (15.0 mA), which is below the bound now stated.
     - Row function_short_firing, system bench at 6.8 nF with a command
       step from 0.9 to 1.02 V and back and from 0.9 to 0.78 V and back,
       every corner: 2 clean steps in every run. Row function_min_output_cap at 5.6 nF: 2 clean steps.
   * - R17
     - Wire loads of 2 to 3 fF inside the comparator, where a drawn
       common-centroid quad puts 5 to 10 fF on each drain, put the
       extracted delay near its limit.
     - Risked the delay rows on the extracted core
     - The comparator was sized with 10 fF on each preamp node, 15 fF on
       the tail, 4 fF on the stage and 30 fF on each tap, then drawn with
       the preamp nodes on short bars beside the quad (extracted wiring:
       dp and dm 18.7 fF, tail 32.5 fF). Its tail, gain device and output
       inverter were resized for speed.
     - Delay rows on the extracted core at every corner: push 47.0 ns and pull 45.0 ns at worst (ss_cold, level 1.3 V), and 41.5 ns for the comparator alone.
   * - R18
     - The delay bench never put the comparators at the ends of the
       command range, where the pull comparator's tail keeps 60 to 80 mV.
     - Minor
     - Rows at the range ends.
     - Rows detection_delay_push_range_ends and _pull_range_ends, levels
       0.4 and 1.4 V: push 49.0 ns and pull 45.0 ns at worst (ss_cold, level 1.4 V), inside 50 ns but short of the 10% margin aimed for.
   * - R19
     - With the ready flag at 78% of the shift replica, a 3-sigma part can
       trip near 59 mV during wake-up, and the wake bench ran no mismatch.
     - Risks wakeup_quiet on a 3-sigma part
     - Row with mismatch. The ready delay was also raised to about 250 ns,
       because the comparators wake after the flag's conditions hold and
       glitch for 50 to 70 ns (design notes).
     - Row wakeup_quiet_mismatch, wake bench at ss_cold, 30 samples: no misfire in any sample.
   * - R20
     - The replica switch was 1:2857 of the push switch, not the mirror
       ratio, so the reference saw less drop than the output.
     - Minor, a crossing
     - Each replica switch is a series stack scaled to its mirror ratio
       (push three 0.55/0.15, pull six), within 3%.
     - Drive bench at every corner and at the crossings (design notes).
   * - R21
     - The quiescent row reads only the supply current, while the four
       90 kOhm dividers draw from VCMD and VSNS.
     - Minor
     - The supply bench prints both pin currents, and the README and the
       datasheet state them beside the quiescent current.
     - Supply bench at tt: 19.3 uA from each of VCMD and VSNS at 0.9 V (16.5 to 23.1 uA over the corners).
   * - R22
     - The kit's pfet carries a diffusion-length stress model that only sa
       and sb reach, and extraction writes neither. The bias master units
       were lone fingers and the shift units fingers of long strips, so
       with the drawn diffusion lengths the window fell from 100.9 to
       35.5 mV at tt.
     - Serious, the window on silicon
     - Every ratioed family has one drawn geometry: each unit is one gate
       between two dummy gates on its own diffusion, one orientation, so
       every unit has sa = sb = 1.58 um (pfet 4/1 master family, the shift
       segments included) or 8.58 um (nfet 1/8 ng family), and the
       comparator's reference, tail and stage source are one family of
       8/0.5 units (1.08 um). Every MOSFET of the drawn cells carries its
       drawn sa and sb. The driver and the sources are not drawn yet, and
       their devices carry none, like the extracted bias master that they
       copy in the whole-macro runs.
     - ``make lod`` (schematic, three corners): the threshold moves by
       0.03 to 0.04 mV and the comparator's delay by 0.26 to 0.68 ns when
       sa and sb are removed. Extraction writes no sa or sb, so no
       extracted run sees the stress model: a 'tool:' row in
       signoff/pending.
   * - R23
     - The delay bench found each trip on a 20 mV/us ramp, 3 mV late, and
       read edges on a 1 ns step, which hid about 2 ns at ss_cold.
     - Serious, the main figure
     - The delay bench finds each sample's trip from two slow ramps and
       the fold's 2/3 law (design notes), reads the flag and switch-gate
       edges with a step of 0.1 ns or finer, checked in every run, and
       prints both. The comparator was changed (R32).
     - Delay rows and range-end rows on the extracted core: push 45.5 and pull 48.5 ns at worst at 0.5 and 1.3 V, 48.3 and 49.1 ns at 1.4 V (ss_cold), every edge read on a 0.05 ns step. Short of the 45 ns aim, listed in signoff/pending.
   * - R24
     - No run put mismatch on the delay, and the 8/0.5 tail reference
       against its 69.6/0.5 tail gave about 7% of tail current sigma.
     - Serious for yield
     - The tail is nine separate units of the reference's own geometry.
       A larger reference was tried and slowed the wake-up of IB (151 to
       210 ns for three units), so it stays one unit.
     - ``make delay3sigma`` (30 samples at 1.3 V, 28 at 1.4 V, ss_cold): mean 45.3 and 48.4 ns at 1.3 V, 48.1 and 48.7 ns at 1.4 V (push and pull), mean + 3 sigma 52.2 to 56.5 ns against the 50 ns aim, slowest sample 52.9 ns (design notes).
   * - R25
     - The trip bench's ramp added about 2 mV of lag to the hysteresis, so
       the comparator barely latched at ff_hot, and 20 mV of buck ripple
       fired the push source two or three times on a slow crossing.
     - Serious
     - Programmable release-side hysteresis: ten steered segments a side,
       one for HYS0 and two for HYS1, steered while that side's request
       is high. Trip and release are read from two slow ramps, so halving
       both rates moves them by under 0.2 mV. The model takes the setting
       on pins HYS1 and HYS0.
     - Rows at settings 1 to 3: 9.94 to 14.73, 20.17 to 23.57 and 30.43 to 33.23 mV over the corners and levels, setting 1 missed at ff_hot and 1.3 V (push, listed). Stretch rows at the benches' setting 0: -0.2 to 4.1 mV, missed. Row function_ripple (20 mV, 5 MHz on the sense line): 2 clean steps at every corner.
   * - R26
     - The window follows the VDD difference between the bias and the
       level shifter, about -1.2 mV per mV.
     - Medium, a requirement on the top cell
     - A star supply in the top cell, with the core on its own straps and
       the sources on theirs, comes with the top cell, which is not drawn
       yet.
     - Shift bench with the level shifter's VDD 4.8 mV low (0.3 Ohm at
       16 mA), extracted, level 0.5: threshold -6.45 mV at tt and -5.67 mV
       at ff_hot (-1.34 and -1.18 mV per mV).
   * - R27
     - CI installed no matplotlib, so two plot tests skipped.
     - Minor
     - ``.ci/run`` installs matplotlib.
     - The pytest count of CI, with no test skipped.
   * - R28
     - The 5 MHz envelope record was three raised-cosine edges, run only
       on the model.
     - Minor
     - Not built in this revision. It stays in signoff/pending.
     - None yet.
   * - R29
     - Segments steered by the raw comparator output would latch a
       wake-up glitch at the larger settings.
     - Serious for wakeup_quiet
     - The steering follows the driver's request, after the EN and ready
       gating and the interlock. A steered segment's current goes to the
       other side's tap rather than to VSS, because a segment node pulled
       to VSS dipped the threshold by 126 mV when it returned (design
       notes), so the opposite threshold widens while a source is on.
     - Row wakeup_quiet_mismatch at setting 3, 30 samples at ss_cold: no misfire, wake-up 0.77 to 0.91 us.
   * - R30
     - The minimum output capacitance ignored the steered hysteresis,
       which lowers the release point by the setting.
     - Serious, the function at the stated minimum
     - The minimum is derived again on this design for each setting
       (datasheet).
     - Row function_short_firing at 6.8 nF, below every setting's minimum, with the step back taken 120 mV from where the output stands (design notes, short firings): 2 clean steps at every corner, up and down first (see the README for the run). ``make shortfiring3`` (setting 3 at its minimum, 10.3 nF, step back from where the output stands, revision 538c6ac): 2 clean steps at every corner, up and down first.
   * - R31
     - The comparator's own hysteresis spread with a sigma of about 7 mV,
       70% of a setting step, so adjacent settings overlap.
     - Serious for the feature
     - The cross-coupled load stays as positive feedback. Its own
       hysteresis is 2.3 to 6.0 mV at tt and ss_cold but none at ff_hot,
       and its spread could not be brought to ±5 mV at 3 sigma: that needs
       load devices of about 16 um2, which add about 100 fF to the preamp
       nodes (design notes). The total at each setting is held by rows on
       the nominal part.
     - ``make hysteresis`` (30 samples, 1.3 V): mean ± 3 sigma of the total at ss_cold -3.9 to 35.4 mV (setting 1), 5.7 to 45.4 mV (2), 15.6 to 55.1 mV (3), and at ff_hot 0.7 to 23.4 mV (1), 10.7 to 33.2 mV (2) and, from 28 of 30 samples, 20.9 to 43.9 mV push and 24.3 to 38.8 mV pull (3); the other two gave no figure (design notes). Listed in signoff/pending.
   * - R32
     - The 45 ns target cannot be met by resizing.
     - Serious
     - The comparator's reference, tail and stage source became one family
       of units, and six further changes were tried
       (runs/detection_delay_margin.rst).
     - Push 48.3 ns and pull 49.1 ns at ss_cold and 1.4 V, the best figures. Listed in signoff/pending with the attempts.
   * - R33
     - The CI aims left out the new runs, and a DC sweep that starts in
       the hysteresis band can return either state.
     - Serious for the CI aim
     - The trip bench reads two slow ramps (about 17 s a run on the schematic, 20 to 30 s extracted). DC
       sweeps were dropped, because under the sign-off's settings the
       whole macro and even the comparator alone fell back to gmin
       stepping or a transient operating point at many points. The
       per-setting mismatch, the 3 sigma delay and the largest setting's
       short firing are make targets.
     - CI wall time: 1697 s on a clean clone of revision 13efbd5 here (8 cores, nothing else running), within the 30 minutes; the CI on record for the previous hand-in printed 3478 s. Listed in signoff/pending.
   * - R34
     - The steered steps of 10, 20 and 30 mV sat on the floor of their
       bands (10 to 20, 20 to 30, 30 to 40 mV), so a total inside the band
       needed the comparator's own hysteresis, and setting 1 read 9.94 mV
       at ff_hot.
     - Serious, the setting rows fail on the nominal part
     - Nine full and two half segments a side. One half segment is steered
       at any non-zero setting, so the steps are 15, 25 and 35 mV. The
       segments are written once as subcircuits and drawn in the master
       unit's geometry.
     - Rows hysteresis_setting1 to 3, push and pull, every corner, 0.5 and
       1.3 V: 15.03 to 15.65, 24.62 to 26.00 and 34.79 to 36.15 mV. Level
       shifter alone, 30 samples: steered 13.50 to 16.70, 22.12 to 28.11
       and 31.33 to 38.98 mV at mean ± 3 sigma. ``make hysteresis`` was not
       run on this revision (open).
   * - R35
     - The latch-point load's mismatch set the own hysteresis part by part
       (-0.4 to 21.5 mV at ss_cold, 30 samples).
     - Serious, no setting holds its band at 3 sigma
     - The cross device on dp is 0.8 of its diode, a loop gain of 0.86 by
       size, below the latch point. A gain stage that trips at the
       preamp's balance was drawn and missed the delay and trip rows in
       three attempts, so the stage still trips near its device's
       threshold (runs/own_hysteresis.rst).
     - Rows own_hysteresis_push and _pull, every corner and both levels:
       -0.09 to 0.11 mV. 30 samples at ss_cold and ff_hot, 1.3 V (``make
       cmin``): -0.63 to 1.17 mV at mean ± 3 sigma. The stage at the balance
       is open in signoff/pending.
   * - R36
     - The default setting 0 had no hysteresis, and a slow crossing of a
       trip with 20 mV of 5 MHz ripple fired a source two to four times.
     - Serious, the product's default chattered
     - Setting 1 is the default of every bench, and every function row runs
       at no less than the stated minimum output capacitance of its
       setting. A ripple bench crosses each window edge slowly with the
       ripple on the sense line.
     - Rows ripple_crossing_push and _pull: one firing a crossing at every
       corner and both levels; at setting 0 3 to 8 firings a crossing. The stretch
       rows at setting 1: 15.03 to 15.65 mV.
   * - R37
     - The minimum output capacitance took t at 4.7 nF, although t grows
       with C, and stated the charge in pC.
     - Serious, the stated minimum was below the real one
     - The minimum is the fixed point with t read at the capacitance under
       test. The excursion-based t counted the buck's own return to the
       command and had no fixed point, so t is the charge that the source
       delivers after the release point over its current.
     - ``make cmin``: fixed points of 7.57, 8.31, 9.13 and 10.02 nF at settings 0 to 3, stated as 7.6, 8.4, 9.2 and 10.1 nF, with I × t of 1.17 to 1.22 nC on the pull side. ``make shortfiring`` (30 samples at
       setting 1's minimum) was not run on this revision (open).
   * - R38
     - A gain stage with a tail of its own gets about 0.55 uA and breaks
       the delay or the quiescent row.
     - Serious
     - No stage draws current at rest beyond its copy's share; the stage
       at the balance was tried and not kept (R35).
     - Delay rows: 49.4 ns worst (pull, ss_cold, 1.4 V). Quiescent current
       38.8 uA at tt.
   * - R39
     - At a larger capacitor the buck bench's runs grow as C.
     - Medium, the CI time
     - Load kept, L scaled, the deck's times scaled by √(LC), the stand-in
       repeated. The mismatch rows of the drive and wake benches and the
       margin rows below the stated minimum moved to ``make margin``.
     - The bench runs at 8.6 nF. see ci_time in `signoff/pending` for its wall time
   * - R40
     - The model's step per setting, fitted at setting 3, gave 11.7 mV at
       setting 1.
     - Medium
     - The model steers step × (HYS0 + 2 × HYS1) + half step × (HYS0 or
       HYS1), both steps fitted from the shift bench.
     - Model row at setting 1: 9.66%. 14.55 and 14.51 mV at tt, 13.85 and 13.83 mV at ss_cold and 14.69 and 14.55 mV at ff_hot (push and pull, trip bench on the model), against 15.03 to 15.65 mV on the transistors.
   * - R41
     - An envelope record of full-swing tones to 5 MHz is slew-limited by
       the source, and 20 us is shorter than two LC periods.
     - Minor
     - The record comes with the drawing of the whole macro.
     - Not built (open).
   * - R42
     - At ff, 1.98 V, -40 C the first detection after EN dropped out and fired again.
     - Minor
     - Ready waits for the shift current back below 1.25 times final.
     - Hold rows: one edge everywhere. Wake-up 0.86 µs.
   * - R43
     - Four statements misled a user: divider current, early-firing current, schematic diffusion lengths, start of the delay step.
     - Minor
     - The README and datasheet say each.
     - Documents only.
