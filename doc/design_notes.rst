Design notes
============

Each entry is a failure met while the first cut was built, with its cause
and the fix that is now in the netlist. Figures are schematic figures from
the block's own trial decks unless a bench is named.

Buck bench
----------

The bench values of the plan (4.7 nF, 1.3 mH, 5.3 kOhm, Q of 10) were run
once with the ideal enhancer of ``benches/standin.sp`` (100 mV window,
15 mV hysteresis, 50 ns delay). ``make standin`` printed::

    standin_9p0ma:  step up clean (final error 12.4 mV), step down clean (-16.1 mV), clean_steps = 2
    standin_11p4ma: step up clean (final error 20.6 mV), step down clean (-16.9 mV), clean_steps = 2

The values are kept. With the same stand-in at 12.5 mA, 3.3 nF (L scaled
to keep the balance) chattered 40 times on the step up and 2.2 nF
oscillated at 9 mA, which is why the pin table states a minimum output
capacitance.

Level shifter
-------------

Shift ratio set by width
  A 5 um shift device against a 3.25 um diode gave 1.32 times the
  reference, not 1.54, because the two widths fall in different model bins.
  The ratio is now set by counting identical 1 um by 2 um units (5 of them
  against 3 in the diode).

Slow shift gate line
  With L = 4 devices the shift gate line held 0.85 pF, which the 1 uA
  reference needed about 0.5 us to charge. L = 2 units bring it to about
  0.2 pF.

Trip sigma from the shift copy chain
  The first whole run gave a trip sigma of 9 to 11 mV at the input, so
  mean plus 3 sigma reached 133 to 139 mV. Runs with one block's mismatch
  switched off at a time showed the shift current as the main term (about
  11 mV), because it passed through four mirror stages whose PMOS devices
  sit near weak inversion, where a threshold mismatch becomes several
  percent of current. The shift sources now copy the bias master gate
  directly, each as five parallel stacks of three master units (5/3 of the
  unit current). The shift share fell to about 3 mV and the trip sigma to
  6.5 to 8.7 mV.

Shift set from the hysteresis alone
  With a shift of a sixth of the hysteresis below 33.3 mV (30 mV at the
  tap) the trip bench gave 92 mV at tt. The comparator's growing trip does
  not sit at half its hysteresis, because the gain stage fires slightly
  before the latch does. The shift was raised to 33 mV (5:3 units), which
  gives 101.8 to 104.6 mV over the three corners.

Bias
----

Pass device as one wide device
  A single W = 16 pass device carried 22% less current per micron than the
  W = 4 copies, so every output carried 1.28 uA. The pass device is now four
  unit instances, the same unit as every copy on the master gate.

Ready comparator current
  The first stage of the ready comparator cannot rise above its tail, so
  the inverter after it drew 1.1 uA of through-current. A common-source
  stage with a 0.09 uA load now restores the rails.

Power-down leakage of the ready path
  Two comparator nodes floated in power-down and the inverter drew 0.25 uA.
  Both are now parked at a rail.

Start-up overshoot
  The injector was released from the slow NMOS gate line, after the
  resistor voltage had already passed VREF, so it reached 1.3 to 1.5 V for
  about 100 ns. A small copy of the master gate on its own diode now
  releases it, and the peak is 0.74 V (0.92 V at ff_hot).

Loop break at the pass gates alone
  Breaking only the pass devices' gates left a second loop closed through
  the op-amp tail, which hangs on the same gate line, and read 180 degrees
  at DC. The loop bench now breaks every gate on the master gate line.

Ready held low by mismatch
  The first whole run lost 4 of 30 trip samples at ss_cold, in which the
  ready flag never rose, so nothing fired. The replica was half a unit from
  a stack of two units, in weak inversion at -40 C, into a 0p35 resistor
  whose corner spread put the threshold at 94% of final at ss_cold. One
  sample's replica sat 13% low. The replica is now two parallel units into
  a 0p69 resistor with the threshold at 78% (77 to 79% over the corners),
  and the four samples raise ready.

Miller capacitor
  Without compensation the loop margin is -10 to -23 degrees. 32 fF gave
  22 to 26 degrees, 72 fF gave 55 degrees, and the 128 fF MIM gives 70
  degrees or more.

AC operating point at ss_cold
  ngspice fell back to a transient operating point for the broken loop
  even with node sets. The loop bench raises itl1 and compares the AC
  operating point with the settled transient (within 10 mV).

Sources
-------

Pull cascode without headroom
  Biasing the pull switch as a cascode near 0.95 V needs a low-impedance
  gate driver whose own gate sits near 1.6 V, which a 1.62 V supply cannot
  give. The pull switch is now driven to VDD and the pull reference drain
  follows IOUT through a replica switch, as on the push side. The sink
  current moves by under 1% from 0.5 to 1.3 V at every corner.

Width-scaled copies
  A narrow PMOS carried up to 45% more current per micron than a wide one
  at L = 2, and a single wide output device carried 40% less per micron
  than the 0.9 um reference. The large devices are now fingers of the
  reference width, and bias copies are units of one 2/2 device.

Model bins at L = 2
  PMOS and NMOS at L = 2 with fingers of 1 to 2 um stopped with "Vsat/Pclm
  not positive". They are drawn as m copies instead.

Pull current oscillation
  The pull source swung between 8.6 and 15.7 mA because the wake-up boost
  mirrors coupled back into the bias diodes through their gate-drain
  capacitance. The boosts are now long-channel devices switched from logic.

Early ready from the sources
  The gate monitors floated while EN was low, so the ready latch could set
  before the gates had settled. Both monitors are parked at "not ready"
  while EN is low.

Power-down current
  The wake-up boosts fought the park devices (119 uA at ff_hot), and off
  PMOS logic at L = 0.15 leaked 57 nA per um there (0.75 uA). The boosts are
  gated by EN and the logic PMOS devices are L = 0.25.

Comparator
----------

Pair in triode at a low tap
  With the pair's wells on its sources and long loads at a high Vgs, dm
  never latched low at ff_hot with a low tap. The wells are now on VDD,
  whose body effect adds Vsg where the tap is low, and the loads are wider
  and shorter.

Long-channel pair threshold
  The kit's long-channel pfet threshold magnitude is about 1.06 V, so an L = 1.5 pair put
  the tail above 1.62 V at a 0.5 V tap in ss_cold. The pair is now L = 0.5
  at W/L 120.

First delay of 47 to 50 ns
  dm had to climb from its low level to the gain device's threshold on the
  overdrive current alone. The tail was raised to about 6 uA, the loads
  lightened, and the gain device made short and wide with a 0.4 uA source.

Hysteresis lost to the gain stage
  The lower gain-stage threshold fired before the latch point and left
  2.5 mV of hysteresis at ff_hot. The cross-to-diode ratio was raised from
  1.067 to 1.1.

Power-down leakage
  The output PMOS at L = 0.15 leaked 37 nA at ff_hot and a floating dm left
  the gain device partly on (72 to 78 nA per comparator). The PMOS is now
  L = 0.5, dp and dm are clamped, and the tail has a series switch, which
  brings it below 1 nA.

Load mismatch
  The loads dominated the offset (trip sigma 2.86 mV at the tap). Only the
  mirror from dp to dm, which sets the growing trip, was enlarged, giving
  1.85 mV.

Slow comparator wake-up
  L = 1 mirrors put 0.47 pF on IB, which took 310 to 375 ns to settle. L =
  0.5 mirrors bring IB to 135 fF and the wake-up to 84 to 119 ns.

Benches
-------

Wake glitch read as a trip
  The first delay run measured the first rising edge of UP, which came
  from a wake-up glitch of a block still in progress, and printed a
  negative delay. Every edge measure of the delay and trip benches now
  starts after the ramp or step that it belongs to.

Current read on an ideal source
  In the drive bench the current through the ideal source that holds IOUT
  alternated by about 0.8% from one time point to the next, and single
  point reads were off by up to 6%. IOUT is fed through 1 ohm and each
  figure is a 20 or 40 ns mean.

Loop operating point in a latch
  The loop bench compared every node of the broken cell with the settled
  transient and stopped on a node between two off devices of the ready
  latch, which holds whatever charge the transient left. It now compares
  the loop node and the nets that set the macro's state (ready, switch
  lines and flags).

Power-down current ringing
  With trapezoidal integration the supply current rang by about 1 uA for
  tens of microseconds after EN fell. The supply bench uses Gear
  integration.

Sources and wake-up, second cut
-------------------------------

Source mismatch counted from one finger
  The first sources were sized from the mismatch of the reference finger
  alone, but each reference passed four mirror stages from the bias, and
  copies made with m shared one mismatch draw. A 21-sample run at ss_cold
  gave a push sigma of 10.3% and a pull sigma of 13.2%. Each reference is
  now one stage from the bias master gate pg or the NMOS gate line ng,
  copied by many units as separate instances, and the mirror fingers are
  long (push 1.8/1.5, pull 0.53/2), because at a fixed current in strong
  inversion the kit's mismatch falls with L and not with W. Single-finger
  mismatch runs at ss_cold gave about 3.7% a finger against 10.6% and 8.4%
  before.

Larger mirror gates made the closure surge worse
  The long fingers put about five times the capacitance on each mirror
  gate. Closing the switch pulls the gate about 100 mV through the drain
  charge of the mirror, and the first 100 ns carried 15.5 to 19.5 mA. A
  capacitor driven by an inverter from the switch line now returns that
  charge to the gate (2.4 pF on the push gate, 1.6 pF on the pull gate).
  It is sized short of the full kick, because a full-size capacitor that
  was right at tt overshot at ss_cold (the push fell to 7.9 mA at 2 us).
  At ff_hot the push mean over the first 100 ns is still 12.9 to 13.1 mA,
  so the minimum output capacitance is derived again from it (datasheet).

Hand runs without the simulator settings
  Decks run by hand without ``set ngbehavior=hsa`` stopped on the finger
  devices with "could not find a valid modelname" and gave optimistic
  mismatch. Every hand run now uses the same start-up lines as the sign-off.

Wake-up glitch of the comparators
  With the heavier NMOS gate line ng and the wider comparator tail, each
  comparator's bias node reaches its operating point about 0.15 us after
  the ready replica and the source monitors are satisfied, and its output
  then glitches high for 50 to 70 ns when the error is near the window.
  At tt, with +60 mV of error, the glitch overlapped RDY by 10 ns and
  fired the push source (wake bench, wakeup_quiet, 2 misfires at tt and
  ff_hot). The ready delay capacitor was raised from 9 by 9 um to 11 by
  11 um, so RDY waits about 250 ns after ok and SOK.

Comparator release and the buck bench
  A shorter, wider output PMOS (2.2/0.25) and a wider gain device gained
  about 2 ns of detection delay at ss_cold, but they raised the output
  inverter's threshold, and the stage then climbed to it on 0.4 uA. The
  release delay grew from about 50 ns to 74 to 94 ns over the corners
  (delay bench), the source carried the output up to 130 mV past zero
  error, and the opposite source fired in the buck bench (function rows at
  tt and ff_hot, clean steps 0 and 1). The output PMOS and the gain device
  are back at 0.84/0.5 and 4 um, and the stage source was doubled to
  0.8 uA, which flows only while the comparator fires. Runs of the delay
  and system benches at 0.4, 0.6 and 0.8 uA gave release delays of 78 to
  83, 72 to 77 and 69 to 74 ns at ss_cold, and at 4.7 nF the swing past
  zero at ff_hot fell from 96 to 86 and 76 mV. With 0.4 uA one step at
  ff_hot was still unclean. 0.6 and 0.8 uA both gave two clean steps at
  tt and ff_hot, and 0.8 uA was kept for its margin.

Detection delay margin
  The design aimed at 45 ns, a 10% margin, at every corner and level on
  the extracted core. Three changes were made toward it: the comparator
  was resized under realistic wire loads (tail 54 to 63 um, lighter
  devices on dm), it was redrawn with its preamp nodes on short bars
  (ss_cold, level 1.3: 50.2 to 42.1 ns for the comparator alone), and its
  tail was widened to 69.6 um. The push side at ss_cold, levels 1.3 and
  1.4, still reads 47 and 49 ns in the whole macro, because the push step
  raises the input that is already off while the tail keeps only 53 to
  70 mV of headroom at a 0.5 V tap. The faster output stage that would
  have gained 2 ns more was undone (above).

Layout and extraction
---------------------

Each drawn cell is built by its script under ``layout/`` (``make layout``).
The failures below were met while the scripts were written, and each was
found by ``signoff extract`` or by the drawn checks of the cell's own
configuration.

Bias gate contacts on both sides
  The generator alternates the gate contacts of a short multi-finger device
  top and bottom, even with the bottom contacts turned off. The gate stubs
  of the op-amp pair (four 5 um fingers at L = 0.18) crossed the drain
  fingers and shorted VREF to half the bias. The pair is now four separate
  devices a side, in the order ABAB BABA.

Bias body stub on the source
  The body via sat on the guard strip 0.4 um from its left end, which on a
  minimum device is where the source stub runs, so several sources were
  shorted to their bodies. The strip is extended 0.5 um to the left and the
  body via sits on the extension.

Bias well spacing and via enclosure
  Separate PMOS wells 1.4 um apart broke the 1.27 um well spacing, because
  the well reaches 0.27 um beyond the generator's bounding box. The devices
  are now 1.9 um apart. Square via pads of 0.26 um lacked the 0.085 um end
  enclosure, so via pads are 0.26 by 0.32 um. Track pieces with a single
  via were under the metal3 area rule, so every track is at least 1 um long.

Bias guard strip found in the wrong frame
  The script compared a device's own coordinates with placed ones when it
  looked for the lowest metal1 strip of each guard ring. It held while
  every device sat above y = 0 and failed once the devices hung below it,
  leaving 20 PMOS bodies unconnected. The comparison is now made in the
  device's own frame.

Bias wake-up on the extracted layout
  With every strap at the end of the row and the tracks in the order met,
  each two-sided net ran the length of the row. The ready comparator, whose
  tail carried 26 nA, then took 0.36 us to flip, and the macro woke in
  1.56 us at tt against 0.53 us on the schematic (wake bench, tt). Each net
  is now strapped at one of its own terminals, short nets take the tracks
  nearest the row and share them, and the capacitors and park devices sit
  beside their nodes. That gave 0.72 us. The ready comparator's tail was
  then raised to a quarter of the master unit (0.25 uA), which gave
  0.52 us at ss_cold on the extracted bias.

Level shifter subcells written empty
  Magic found an older cell of the same name in the build folder and wrote
  its generated subcells as empty files. Each cell is now built in a folder
  that is emptied first.

Level shifter foot gate contacts
  The foot switches, at nf = 8 and L = 0.15, had the same alternating gate
  contacts as the bias pair, which blocked the source ties. The feet are
  L = 0.26, the shortest length at which every contact stays on one side.

Comparator wiring capacitance
  The first comparator layout took every terminal up a metal3 column to a
  metal4 track between the device rows. The preamp nodes carried about
  28 fF of wiring each and the tail 41 fF, against the 10 fF and 15 fF with
  which the schematic was sized, and the extracted delay at ss_cold, level
  1.3, rose from about 37 ns to 50.2 ns.

Comparator script names
  A Tcl procedure named ``snap`` replaced Magic's own command, which the
  device generators call, and a loop variable named ``nets`` overwrote the
  list of tracks so that most tracks were never drawn. Both were renamed.

Delay and trip bench steps
  A 2 ns maximum step in the second pass of the delay bench misread the
  delay by 1.4 ns, so the bench uses 1 ns (0.2 ns from the 0.1 ns figure at
  tt). A 20 ns maximum step in the trip bench lost the push release, so the
  trip bench uses 10 ns.

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once at the six
crossings that the ranges allow, with the bias, the level shifter and the
comparator extracted and the driver and sources from their schematics. The
supply and temperature crossings move the locked ss_cold and ff_hot corners
with ``--at``, and the passive crossings use the corners ss_rlow and
ff_rhigh of ``crossings/crossings.toml``, which CI does not run. The table
below is from that target on revision 538c6ac (the circuits of revision
4093791, hysteresis setting 0). The start-up figure is the bias alone, the
thresholds are the level shifter alone at level 0.9 V (no mismatch, push
and pull within 0.01 mV), the delay is the comparator alone at levels 0.5
and 1.3 V, and the currents are the drive bench (driver and sources in the
whole macro) at 0.5 and 1.3 V out, settled and over the first 100 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up ratio
     - Thresholds (mV)
     - Comparator delay (ns)
     - Source, settled (mA)
     - Sink, settled (mA)
     - First 100 ns, source and sink (mA)
   * - ss, 85 C, 1.62 V
     - 0.9998
     - 106.6
     - 34.4 to 35.1
     - 8.72 to 9.28
     - 9.25 to 9.26
     - 9.7 to 11.6
   * - ff, -40 C, 1.98 V
     - 0.9998
     - 96.1
     - 26.2 to 27.1
     - 11.15 to 11.28
     - 10.75 to 10.78
     - 10.4 to 15.8
   * - ff, 85 C, 1.62 V
     - 0.9997
     - 103.5
     - 27.1 to 27.8
     - 10.99 to 11.00
     - 10.88 to 10.93
     - 11.7 to 14.6
   * - ss, -40 C, 1.98 V
     - 0.9998
     - 98.9
     - 32.8 to 33.7
     - 8.83 to 8.91
     - 8.75 to 9.28
     - 7.0 to 11.2
   * - ss, -40 C, 1.62 V, resistors and capacitors low
     - 0.9998
     - 95.4
     - 33.3 to 36.7
     - 11.79 to 12.05
     - 12.24 to 12.33
     - 12.0 to 15.1
   * - ff, 85 C, 1.98 V, resistors and capacitors high
     - 0.9997
     - 107.2
     - 27.2 to 27.7
     - 8.42 to 8.53
     - 8.19 to 8.28
     - 7.2 to 11.4

Every block keeps working at every crossing, and every figure that a row
judges stays inside its limit: start-up 0.95 to 1.05, thresholds 70 to
130 mV, delay at most 50 ns, current 7.5 to 12.5 mA. The highest settled
current, 12.33 mA (sink at ss with low resistors), is closest to its limit,
because VREF over the low resistor at -40 C is about 21% above nominal. No
row was added for the crossings. The first 100 ns are not judged by a row:
the fast crossings surge to 15.8 mA, and at ss, -40 C, 1.98 V the sink
starts at 7.0 mA and reaches its settled 8.75 mA only after about 1 us.
On the previous front end (revision 66a299f) the same target gave
thresholds up to 2.8 mV lower, comparator delays 0.9 to 2.6 ns longer and
settled currents within 0.61 mA of these.

Trip point, 300 samples
-----------------------

``make trip300`` runs the trip bench at tt with 300 mismatch samples. It
was run on revision fdc5ce6 at level 1.3 V only (``TRIP_LEVELS=1.3``,
2135 s on six cores), the level at which the 30-sample runs read widest.
Level 0.5 V was not run, because both levels together would have taken
more than an hour.

.. list-table::
   :header-rows: 1

   * - Figure, tt, level 1.3 V, 300 samples
     - Mean
     - Sigma
     - Mean ± 3 sigma
     - Lowest and highest sample
   * - Push trip point
     - 102.3 mV
     - 6.78 mV
     - 81.9 to 122.6 mV
     - 85.9 and 121.4 mV
   * - Pull trip point
     - 102.5 mV
     - 6.79 mV
     - 82.1 to 122.9 mV
     - 82.1 and 123.4 mV
   * - Push hysteresis
     - 10.0 mV
     - 6.9 mV
     -
     - 2.1 and 30.1 mV
   * - Pull hysteresis
     - 10.5 mV
     - 7.6 mV
     -
     - 2.3 and 40.7 mV

Both trip rows hold with 300 samples, with about 7 mV to spare at either
end. The 30-sample runs of the same revision read a push sigma of 7.7 mV
at this corner and level, within the scatter of a 30-sample estimate. The
hysteresis of single parts spreads from 2 to 41 mV, because the
cross-coupled load devices that set it are small, so a part near the low
end releases almost where it trips.

On this front end (revision 538c6ac, the circuits of revision 4093791,
core extracted, hysteresis setting 0) the target ran at level 0.5 V
(``TRIP_LEVELS=0.5``, about 24 minutes on eight cores), and every one of
the 300 samples gave its figures. Level 1.3 V was not run again.

.. list-table::
   :header-rows: 1

   * - Figure, tt, level 0.5 V, 300 samples
     - Mean
     - Sigma
     - Mean ± 3 sigma
     - Lowest and highest sample
   * - Push trip point
     - 102.8 mV
     - 6.15 mV
     - 84.4 to 121.3 mV
     - 86.6 and 122.8 mV
   * - Pull trip point
     - 102.4 mV
     - 5.66 mV
     - 85.4 to 119.3 mV
     - 84.9 and 117.2 mV
   * - Push hysteresis
     - 2.9 mV
     - 4.96 mV
     -
     - -2.4 and 24.8 mV
   * - Pull hysteresis
     - 3.3 mV
     - 5.16 mV
     -
     - -2.0 and 23.5 mV

Both trip rows hold at level 0.5 V with 300 samples, with 8.7 mV to spare
at the high end (push) and 14.4 mV at the low end. The 30-sample run of
``.ci/run`` on revision 4093791 at this corner and level read 85.6 to
119.7 mV (push) and 82.7 to 122.1 mV (pull), so its pull spread was about
2.8 mV wider at each end than the 300 samples show.

Behavioural model
-----------------

The model bench (``arnbb.model``) fits ``model/arnbb.va`` at each corner
from block runs through the corner's netlist and then runs the macro's
delay bench on the transistors and on the model. Three failures were met
while it was built.

The model's trip point read about 2 mV below the comparator's at tt. The
state decision had a fixed width of 0.02 on the normalised preamp node,
which is 4 to 6 mV at the input once the preamp width is fitted to 190 to
300 mV. The loop gain through the hysteresis feedback was then near one,
so the state switched smoothly at the trip less half the hysteresis, and
the pull side had no hysteresis at all. The decision width is now set at
the input (0.2 mV) and divided by the fitted preamp width, so the loop gain
is 5 to 25 for the 2 to 10 mV of hysteresis that the corners give, and the
model trips within 0.5 mV of the transistors.

At ss_cold the model's delay came out at twice the transistors' (91 ns
against 47 ns). The driver run put its first comparator edge 1 µs into the
run, and at ss_cold the ready flag rises 0.89 µs after EN, which rose at
0.2 µs. The driver's flag therefore waited for the ready flag, and that
wait went into the driver's lag. The edges now start 1.8 µs after EN, and
the bench stops with an error if the ready flag rises later than 1.5 µs.

The first fit of the preamp width stopped at the 1 V end of its search
grid for the pull side at ss_cold, where the delays against overdrive
follow the logarithm of the preamp's unsaturated swing. The grid now
reaches 10 V, where the model's equation is the same as the unsaturated
limit.

The planted fault that moves a model figure halves the comparator's tail
(``tests/faults/comparator_tail_halved.patch``, xmtail drawn and netlisted
with 6 fingers of 5.8 µm instead of 12). LVS matches the patched
schematic. Run by itself at HEAD with the delay bench (extracted core),
push moves from 47.0 to 75.0 ns at ss_cold and 1.3 V, from 36.0 to
58.0 ns at tt, and from 27.0 to 43.0 ns at ff_hot, and pull moves alike,
so the push detection delay row fails at tt and ss_cold. The model bench
characterises the comparator alone from the same netlist, so the fault
also moves the model's preamp lag. The model bench itself was not run on
the patched copy.


Honest trip and delay figures
-----------------------------

Trip read late on a ramp
  The trip bench read each edge on a 10 mV/us ramp and the delay bench
  found each sample's trip on a 20 mV/us ramp. Near its trip and release
  the comparator sits at a fold of its transfer curve, where it responds
  ever more slowly, so the ramp carries the input past the static point
  before the flag moves. The reading is late by an amount that grows as
  the ramp rate to the power 2/3, the law of a slow passage through a
  fold: halving the rate from 2 to 1, 0.5 and 0.25 mV/us moved the
  release at tt, level 0.5, by 0.61, 0.37 and 0.27 mV, so no ramp short
  enough for CI reads it within 0.2 mV. Both benches now ramp through
  each edge twice, at 2 and at 1 mV/us, from a window placed by a first
  pass at 25 mV/us, and extrapolate the static point with that exponent.
  Halving both rates then moves each figure by 0.2 mV or less wherever
  the comparator holds a hysteresis (table below).

The table gives the figures of the final cells (trip bench, core
extracted, level 0.5 V) at 2 and at 1 mV/us, in mV, from
``signoff sim signoff/arnbb.toml trip --at rate=2k,1k`` on revision
3d09c2f. At settings 1 to 3 every edge moves by 0.20 mV or less. At
setting 0 the comparator has little or no hysteresis of its own, so there
is no fold, the lag grows nearly in proportion to the rate, and the 2/3
law over-corrects: an edge moves by up to 0.42 mV (pull trip at ff_hot).
The trip rows run at setting 0 and carry that error, which is a tenth of
their 3 sigma spread. The delay bench at ss_cold and 1.4 V moved by 0.03
ns (push) and 0.09 ns (pull).

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - Push trip
     - Pull trip
     - Push release
     - Pull release
   * - tt, 0
     - 102.99 / 102.88
     - 102.72 / 102.53
     - 102.45 / 102.58
     - 102.95 / 102.63
   * - ff_hot, 0
     - 96.87 / 96.82
     - 96.39 / 96.81
     - 96.88 / 96.93
     - 96.45 / 96.25
   * - tt, 1
     - 102.99 / 102.88
     - 102.58 / 102.65
     - 92.41 / 92.36
     - 92.43 / 92.52
   * - ff_hot, 1
     - 96.87 / 96.92
     - 96.26 / 96.33
     - 86.81 / 86.66
     - 86.20 / 86.17
   * - tt, 3
     - 102.79 / 102.86
     - 102.45 / 102.65
     - 71.85 / 72.00
     - 71.86 / 71.98
   * - ff_hot, 3
     - 96.85 / 96.94
     - 96.27 / 96.33
     - 66.02 / 66.01
     - 65.68 / 65.66

The previous trip deck (revision 9fb9566, one 10 mV/us ramp) and the
corrected one, run on the same final cells at setting 0 and level 0.5 V
(core extracted, revision 3d09c2f), in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Push trip, previous / corrected
     - Pull trip, previous / corrected
     - Push hysteresis, previous / corrected
     - Pull hysteresis, previous / corrected
   * - tt
     - 104.37 / 102.99
     - 104.10 / 102.72
     - 7.19 / 0.54
     - 6.89 / -0.23
   * - ff_hot
     - 97.81 / 96.87
     - 97.25 / 96.39
     - 1.90 / -0.01
     - 1.86 / -0.06

The ramp read each trip 0.9 to 1.4 mV late and added 1.9 to 7.2 mV of
hysteresis that a slow input never sees. The previous delay deck found each trip on
a 20 mV/us ramp and read edges on a 1 ns step. On the same cells at
ss_cold it found the trips at 106.6 to 107.1 mV and read push 43.0 and
46.0 ns and pull 46.0 and 47.0 ns at 1.3 and 1.4 V, against 45.5 and
48.3 ns and 48.5 and 49.1 ns from the corrected deck, which finds the
trips at about 102 mV.

DC sweeps of the whole macro
  A DC sweep of VCMD up and then down through the window, which needs no
  rate at all, was tried first. The bias start-up, the ready flag and
  the gate monitors of the sources have no well-conditioned operating
  point in a sweep, so ngspice fell back to a transient operating point
  at about one point in twenty at tt, which took 12 minutes for one run
  and can settle a latch on either side. The comparator alone has no
  such loops, so the model bench first found its trip and release with DC
  sweeps that start outside the hysteresis band and are checked at their
  first point. Under the sign-off's ngspice settings those sweeps fell
  back to gmin stepping too, and the model bench now reads both points on
  two slow ramps, as the trip bench does (Comparator, second cut).

Edges read on a coarse step
  The delay bench read the flag edge on a 1 ns step. A step limit of
  0.1 ns over the whole run would take about 80,000 steps, and a comb of
  breakpoints every 0.1 ns over 100 ns costs 16 steps a pulse because
  ngspice restarts small after each breakpoint. The step pass now runs
  twice: once on a 2 ns limit to find each flag edge, and once with
  breakpoints every 0.1 ns for 3 ns either side of it. Each run checks
  the simulator's own step at the edges it reads (edge_step_ns) and
  prints no delay if it is over 0.1 ns.

System bench step limit
  A 10 ns step limit would cut a system run from 176 to 52 s, but it moved
  the swing past zero error at ss_cold from 5.5 to 11.6 mV on the step up
  and from 25.7 to 34.6 mV on the step down (same netlist, same corner),
  so the bench keeps its 2 ns limit and its CPU time.

  Halving that limit to 1 ns (``tran 1n 53u 0 1n``, every system row at
  the three corners, core extracted, ``signoff sim`` on revision 3aafb2c)
  left the clean steps at 2 in all 15 runs, against the 2 ns runs of
  ``.ci/run`` on revision 13efbd5. The swing past zero error moved by
  2.0 mV or less in 13 runs, and by 7.3 mV on the step up at ff_hot and
  5.6 nF (55.5 to 62.8 mV) and 5.9 mV on the step down at ff_hot with the
  ripple (67.4 to 73.3 mV). At ss_cold and 4.7 nF, where the minimum
  output capacitance takes its release delay, it moved from 49.7 to
  50.8 mV (up) and from 62.8 to 63.2 mV (down). A 1 ns run takes 330 to
  440 s, a 2 ns run 170 to 206 s. At 5 ns the step down at ff_hot moved
  from 77.4 to 53.8 mV, and at 10 ns the ff_hot step up gave one clean
  step in place of two, so the 2 ns limit stays.

Default setting and the buck bench
  With the benches at setting 1, the buck bench at its 4.7 nF fired the
  pull source twice on the step down at ff_hot (system bench, core
  extracted). The source released 55 mV past zero error, about 72 ns after
  the error had crossed its release point, and 4.4 us later the LC rebound
  carried the output 97 mV above the command, across the pull trip again.
  At setting 2 the step up fired twice in the same way. The steered
  release comes 10 mV later for each setting, which leaves more energy in
  the inductor, and 4.7 nF is below the minimum output capacitance of
  every setting (8.2 nF at setting 0). The benches now run at setting 0,
  where both steps are clean at ff_hot at 4.7 and 5.6 nF and with the
  ripple, and the rows of settings 1 to 3 name their setting.

Comparator, second cut
----------------------

Comparator trip search under the sign-off's ngspice settings
  The comparator bench first found each sample's trip and release with a DC
  sweep of the tap difference, up from below the band and down from above
  it. Run by ``signoff sim``, whose start-up file sets ``ngbehavior=hsa``,
  almost every sweep point fell back to dynamic gmin stepping (237 times in
  one run). The latch lost its state on the way, and the sweep read a
  hysteresis of -1.35 mV. The same deck without that setting converged with
  one gmin step. The bench now reads both points on slow ramps at two rates
  and extrapolates them, as the macro delay bench does. Halving the rate
  moves the trip by 0.07 mV or less, the release by 0.2 mV or less and the
  delay by 0.03 ns or less (tt and ss_cold, level 1.3).

Comparator tail headroom at high taps
  The bias family now has nine 8/0.5 tail units with dummy ends. The gain
  device sits beside the loads, and OUT runs between the dp and dm bars,
  which brings dm down to 17 fF. Alone at ss_cold, the comparator reads 36.1
  ns at level 0.5 but 39.4 and 42.4 ns at levels 1.3 and 1.4. The push step
  raises INP, the input that carries most of the current, by 51 mV. The tail
  node follows it up by about 33 mV, and the tail keeps only 45 mV of its 71
  mV, so the rising case is 5 ns slower than the falling one (42.4 against
  37.7 ns at level 1.4). Four changes were tried on the extracted cell and
  none was kept. Dropping the series switch gained 0.4 ns. Family units of
  12/0.75 gained 1 ns and made IB twice as heavy at wake-up. A pair at L =
  0.35 gained nothing and removed the hysteresis. A reference whose drain
  voltage matches the tail's mostly added current. The 37 ns aim at high
  taps needs an input stage that does not stack a PMOS tail on a 1.08 V Vsg.

Comparator own hysteresis spread
  The own hysteresis comes from the ratio of each cross device to its diode.
  At the input it moves by n·UT times the log of that ratio, and the ratio's
  spread is gm/I of the loads (5 to 7 per volt) times their Vt mismatch. The
  dm-side pair is 0.6 um2 a device. A 3 sigma spread of 5 mV would need
  about 16 um2 a device, which adds about 100 fF to the preamp nodes.
  Matched sinks that take part of the current off the loads were tried and
  slowed the decision by 5 to 10 ns. The loads are unchanged, and the spread
  is still 6.1 mV sigma at tt (30 samples at level 1.3, -0.9 to 20.3 mV).

Comparator own hysteresis at ff_hot
  The nominal own hysteresis is 2.3 to 5.2 mV at tt and 3.7 to 6.0 mV at
  ss_cold, but none at ff_hot. At ff_hot the cross device xmxm runs at the
  edge of saturation just below the trip, and the pair at L = 0.5 has drain-
  induced barrier lowering. The conductance of both on dm holds the loop
  gain below one there. Wider cross devices raise tt and ss_cold together
  with ff_hot, so no ratio meets 2 to 5 mV at every corner.

Comparator riser joins
  A riser that lands within 0.6 um of a via of its own net joins that via on
  metal2. The joining strip was 0.26 um tall against the via's 0.4 um pad.
  This left notches that broke the metal2 spacing once the gain device moved
  next to the loads. The strip now has the height of the via pad.

Comparator current against the old tail
  In the delay bench at tt the old 69.6/8 mirror gave 7.4 uA, not 8.7 uA. It
  was drawn as one 69.6 um device against an 8 um reference at L = 0.5, and
  drain-induced barrier lowering and the width bins both cost current. The
  nine 8 um units give 8.5 uA against the reference unit. Each comparator
  draws 9.5 to 9.8 uA at rest at tt (old cell: 8.3 to 8.6 uA), 1.24 uA more
  at every level, and 1.0 uA more in its stage while it fires.

Bias, compact layout
--------------------

Bias unit dummies kept by LVS
  The first three-gate strips tied each dummy gate to the body. LVS drops
  only a device whose drain, gate and source are one net, so the 18 PMOS
  and 3 NMOS dummies on internal nodes stayed in the layout netlist and the
  match failed. Each dummy gate is now joined to its outer diffusion by a
  short metal1 patch, so the dummy sits wholly on the neighbouring unit
  node, which also keeps it off.

Dummy patch spacing on the ng units
  On the W = 1 ng strips the patch stopped 0.13 um above the via on the
  outer diffusion, under the 0.14 um metal1 spacing (KLayout m1.2, Magic
  met1.2). The patch now starts at that via.

Bias n-wells between abutting devices
  The generator's bounding box already includes the n-well, so PMOS devices
  placed 0.4 or 0.9 um apart left their wells too close (nwell.2a, 1.27 um).
  PMOS neighbours on the same body now abut, which merges their wells, and
  NMOS neighbours stand 0.9 um apart.

Ready flag inside the comparators' wake-up glitch
  With the compact bias, the ready delay node dl carried much less wiring and
  RDY rose 0.755 us after EN at ss_cold, in the middle of the 40 to 50 ns
  glitch that the comparators give as their tail current arrives. Both
  sources fired at +60 and -60 mV (wake bench, ss_cold, extracted bias). The
  delay capacitor was raised from 250 to 320 fF (12.5 um square), which gave
  0.84 us. In 30 samples two parts still fired, both among the fastest to
  wake, so the delay copy xd2 became two stacks of two units, with four
  times the gate area and the same current. The next 30-sample run at
  ss_cold gave no misfire, with wake_us from 0.77 to 0.91 us. Note that the
  comparator schematic had also changed between those two runs.

Source ready flag and the bias poly links
  With the poly links to the sources and the level shifter in the bottom
  row, far from pg, pg and ng rose about 35 ns sooner at ss_cold, but SOK
  came 158 ns later (1.35 against 1.51 us) and the macro woke 50 ns later.
  The sources' gate monitors compare a copy of the push gate with copies of
  ng, so SOK depends on how fast ng rises against the push gate. The links
  now sit in the second row beside the op-amp, which gave SOK at 1.35 us
  again.

Ready path drawing current at rest
  With the faster comparators the macro drew 42.2 uA at tt (supply bench,
  bias, level shifter and comparators extracted), over the 40 uA limit. The
  ready replica (two master units into its resistor), the ready
  comparator's tail and its gain stage ran all the time, although the flag
  is needed only at wake-up. The gate that combines ok, SOK and EN now takes
  ok or RDY (xg7 beside xg1, xg8 in series with xg4), so the flag holds
  itself until SOK or EN falls. A small PMOS switch gated by RDY opens the
  replica branch (xrs, between the units and vp) and the comparator's tail
  (xks), and with the tail off kb falls to VSS, so xki2 stops as well. The
  macro then drew 39.6 uA at tt. The wake-up time at ss_cold and setting 3
  went from 0.841 to 0.845 us, and 30 mismatch samples gave 0.77 to 0.91 us
  with no misfire.

Switch placement in the replica branch
  The replica switch sits between the units' drains and vp, so the units
  keep their sources on VDD like the master and copy it as before. When
  the switches open, the units' channel charge moves pg for a few hundred
  nanoseconds, by 2.6 to 3.9 mV peak to peak across ss_cold, tt and ff_hot
  against 0.9 to 1.7 mV without the switches (bias alone, schematic). That
  changes the shift current by about 2 to 3% for that time, about 1 mV of
  window, and no quiet wake-up at 60 mV fired.

Level shifter with steered segments
-----------------------------------

Six-stack segments and the body effect
  Each shift segment is a series stack of six master units in one well,
  which the model treats as one copy 6 um long. Against a sixth of the
  master unit it carries 0.97 (ss_cold), 1.03 (tt) and 1.05 (ff_hot), so
  the body effect of the upper units costs nothing. Separate wells with
  each body on its own source would give 1.14 to 1.24. The stacks keep
  one well, and the spread with corners (98.6 to 103.7 mV with every
  segment on its tap) comes from the drain voltage of the master, which
  no stack can follow.

Steered segments dumped to VSS
  A steered segment whose current was dumped to VSS pulled its node from
  the tap voltage down to VSS. When the request fell, that node and the
  turn-on charge of the tap switch were shared with the tap, and the push
  threshold dipped by 126 mV at tt and 137 mV at ss_cold (level 1.3, the
  shift bench's tap load) for a few ns, enough to fire the push source
  again just after it released. The dump switch now goes to the other
  side's tap (push segments into CMDD, pull segments into SNSU), which
  sits within about a third of the error of the segment's own tap, so no
  dip remains (0.5 mV at the input, extracted). The dumped current only
  widens the opposite threshold, and only while the source is on.

Bench master and extraction
  The shift bench's master units first carried the drawn sa and sb
  (1.58 um). Extraction writes neither, so the extracted segments ran
  without the stress model against a master with it, and the threshold
  read 80 mV at ss_cold instead of 99 mV. The master units now take their
  sa and sb from the deck parameter master_sa, 0 by default to match the
  extracted cell, and a schematic run passes master_sa=1.58. With the
  same geometry on both sides the stress model cancels to 0.1%.

Shorted dummies in the unit strips
  The dummy gates of each three-gate strip were first tied to VDD, and
  LVS kept 120 of them because a dummy is only dropped when its gate,
  source and drain share one net. Each dummy gate is now tied to the unit
  node beside it, which also holds it off.

Master gate track beside the steering lines
  The park device first sat at the far end of the logic row, so the
  master gate's track ran 35 um beside the steering tracks. Extracted,
  each steering edge kicked IBLS by 2.4 mV and every segment current with
  it, and the taps took 57 to 80 ns to settle. The park device now sits
  first in the row, beside the gate trunk, and the kick is 0.21 to 0.28 mV.
  The taps settle to 0.5 mV of a 30 mV step in 7 to 25 ns, which is the
  20 kOhm tap against the shift bench's 0.3 pF comparator load.

Diffusion lengths
-----------------

``make lod`` (``arnbb/lod.py``) runs the level shifter's threshold bench
and the comparator's delay bench on their schematics at the three
corners, once as drawn and once on a copy whose devices carry no sa or sb.
It was run on the level shifter of this revision and the comparator as it
stood while it was redrawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Threshold with sa and sb, push and pull, 0.5 and 1.3 V
     - 102.84 to 103.01 mV
     - 98.60 to 98.77 mV
     - 103.59 to 103.74 mV
   * - Threshold move without them
     - 0.03 mV
     - 0.03 mV
     - 0.03 to 0.04 mV
   * - Comparator delay with sa and sb
     - 20.65 and 21.17 ns
     - 24.26 and 25.86 ns
     - 16.69 and 16.96 ns
   * - Delay move without them
     - 0.64 ns
     - 0.26 to 0.68 ns
     - 0.65 ns

The threshold moves by far less than the 2 mV allowed, because every unit
of the master-gate family has the same diffusion lengths. With the level
shifter's VDD 4.8 mV below the bias master's (a 0.3 Ohm strap at 16 mA),
the shift bench gave thresholds 6.45 mV lower at tt and 5.67 mV lower at
ff_hot (level 0.5, extracted), about -1.2 to -1.3 mV per mV.

Model against the front end
  The first model of this revision missed the transistors' detection
  delay by 22.3% at ss_cold (pull at 1.3 V: 48.5 ns on the transistors,
  37.7 ns on the model), while push stayed within 10%. The model is
  fitted to the comparator alone behind a plain 20 kOhm tap, and the pull
  comparator's moving tap CMDD carries the level shifter's segments and
  buses (54.5 fF extracted, against 3.9 fF on CMDU). A run of the
  extracted level shifter showed CMDD reaching 63% of a VCMD step in
  7.3 ns at ss_cold, CMDU in 3.0 ns and the plain tap in 2.0 ns. The model
  now lags each side's error by its tap's extra time constant, which the
  model bench fits from that run (``benches/model_taps.sp``), and agrees
  within 2.7 to 9.9%.

Short firings on the new front end
  The row function_short_firing steps VCMD 120 mV past the window and
  back. On revision 3d09c2f the step back after the step down fired no
  source at tt, at 8.1 nF and at 6.8 nF alike. A run at tt and 6.8 nF
  (revision 18812ef) shows why: the command stood 6 mV above the output
  before the step, so the step down left 114 mV of error; the pull source
  fired 92 ns after the step and released 47 ns later, leaving the output
  38 mV short of the command. The output then rang in the buck's LC (Q of 10,
  period 22.5 us at 6.8 nF, decay time about 72 us) through +31 mV at
  14 us and was still 21.7 mV short of the command when the command
  stepped back at 28 us. The step back was therefore a 98.3 mV error,
  inside the push trip of about 103 mV, and the macro rightly fired
  nothing. Whether the step back fires depended on where the ring stood
  25 us after the first firing: at 8.1 nF (period 26.8 us) it stood near
  its first extreme at every corner; the previous front end, which
  released later, left a smaller ring.

  Cause: the bench, not the macro. A step back of a fixed 120 mV from the
  command's old level is not a step just past the window while the
  output still rings inside it, and the slow trim of the specification's
  buck bench settles that ring only after about 200 us.

  Fix: the system bench takes a parameter back. With back = 1 the step
  back is taken 120 mV from the output as it stands just before it (the
  sense line tracked with 1 ns and held from the start of the step back),
  so each of the row's steps is just past the window whatever the ring
  left. The first step stays as it was. The step counter
  (``arnbb/steps.py``) now takes each step's level 100 ns after its start,
  so a step back to a third level is found. With back = 1 at 6.8 nF
  (runs on revision 18812ef with the bench change, and ``.ci/run`` on
  revision 4093791) every corner gives 2 clean
  steps, up first and down first, with swings past zero of 13.8 to
  31.2 mV against pull and push trips near 100 mV. The rows at back = 0
  (function, function_typical, function_min_output_cap, function_ripple)
  run the same command as before. At setting 3 and its minimum of 10.3 nF
  (``make shortfiring3``, revision eb624bc, step back from the command's
  old level) both short firings were clean at every corner, with swings
  past zero of 1.3 to 22.4 mV. The target now passes back = 1 as the row
  does, and on revision 538c6ac it gave 2 clean steps at every corner, up
  and down first, with swings past zero of 2.9 to 21.5 mV.

Hysteresis settings with mismatch
---------------------------------

``make hysteresis`` runs the trip bench with 30 mismatch samples at every
setting at ss_cold and ff_hot and 1.3 V, where the comparator's own
hysteresis is largest. The table gives the conditions that finished on
revision eb624bc (setting 0 also at 0.5 V), core extracted. A condition
with fewer than 10 finished samples is left out, and the ones missing
from the table were not run to the end.

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner, level
     - Side
     - Samples
     - Mean
     - Sigma
     - Mean ± 3 sigma
     - Lowest and highest sample
   * - 0
     - ff_hot, 0.5 V
     - push
     - 30
     - 0.8 mV
     - 2.22 mV
     - -5.9 to 7.4 mV
     - -0.5 and 7.8 mV
   * - 0
     - ff_hot, 0.5 V
     - pull
     - 30
     - 0.2 mV
     - 0.92 mV
     - -2.6 to 3.0 mV
     - -0.5 and 3.9 mV
   * - 0
     - ss_cold, 0.5 V
     - push
     - 30
     - 4.7 mV
     - 5.82 mV
     - -12.8 to 22.1 mV
     - -0.9 and 18.9 mV
   * - 0
     - ss_cold, 0.5 V
     - pull
     - 30
     - 2.9 mV
     - 4.65 mV
     - -11.0 to 16.9 mV
     - -0.8 and 15.2 mV
   * - 0
     - ff_hot, 1.3 V
     - push
     - 30
     - 1.6 mV
     - 3.73 mV
     - -9.5 to 12.8 mV
     - -0.9 and 11.7 mV
   * - 0
     - ff_hot, 1.3 V
     - pull
     - 30
     - 0.8 mV
     - 2.41 mV
     - -6.4 to 8.1 mV
     - -1.5 and 8.7 mV
   * - 0
     - ss_cold, 1.3 V
     - push
     - 30
     - 6.0 mV
     - 6.64 mV
     - -13.9 to 25.9 mV
     - -0.4 and 21.5 mV
   * - 0
     - ss_cold, 1.3 V
     - pull
     - 30
     - 3.7 mV
     - 5.47 mV
     - -12.7 to 20.2 mV
     - -0.8 and 17.4 mV
   * - 1
     - ff_hot, 1.3 V
     - push
     - 27
     - 12.1 mV
     - 3.78 mV
     - 0.7 to 23.4 mV
     - 9.4 and 21.4 mV
   * - 1
     - ff_hot, 1.3 V
     - pull
     - 27
     - 11.2 mV
     - 2.43 mV
     - 3.9 to 18.5 mV
     - 9.6 and 18.9 mV
   * - 1
     - ss_cold, 1.3 V
     - push
     - 30
     - 15.8 mV
     - 6.54 mV
     - -3.9 to 35.4 mV
     - 9.0 and 30.9 mV
   * - 1
     - ss_cold, 1.3 V
     - pull
     - 30
     - 15.2 mV
     - 8.39 mV
     - -10.0 to 40.4 mV
     - 8.4 and 39.7 mV
   * - 2
     - ff_hot, 1.3 V
     - push
     - 28
     - 22.0 mV
     - 3.75 mV
     - 10.7 to 33.2 mV
     - 19.1 and 31.7 mV
   * - 2
     - ff_hot, 1.3 V
     - pull
     - 28
     - 21.4 mV
     - 2.36 mV
     - 14.3 to 28.5 mV
     - 19.1 and 28.6 mV
   * - 2
     - ss_cold, 1.3 V
     - push
     - 30
     - 25.5 mV
     - 6.61 mV
     - 5.7 to 45.4 mV
     - 18.4 and 40.8 mV
   * - 2
     - ss_cold, 1.3 V
     - pull
     - 30
     - 23.9 mV
     - 5.98 mV
     - 5.9 to 41.8 mV
     - 18.0 and 37.2 mV
   * - 3
     - ss_cold, 1.3 V
     - push
     - 30
     - 35.4 mV
     - 6.59 mV
     - 15.6 to 55.1 mV
     - 27.8 and 50.8 mV
   * - 3
     - ss_cold, 1.3 V
     - pull
     - 30
     - 33.7 mV
     - 5.96 mV
     - 15.8 to 51.5 mV
     - 27.3 and 47.2 mV
   * - 3
     - ff_hot, 1.3 V
     - push
     - 28
     - 32.4 mV
     - 3.83 mV
     - 20.9 to 43.9 mV
     - 29.2 and 41.4 mV
   * - 3
     - ff_hot, 1.3 V
     - pull
     - 28
     - 31.6 mV
     - 2.41 mV
     - 24.3 to 38.8 mV
     - 29.3 and 38.8 mV

Setting 3 at ff_hot was run to the end afterwards on revision 18812ef
(``signoff sim sweeps/sweeps.toml trip --corner ff_hot --at hys=3 --at
level=1.3 --samples 30``). Samples 13 and 22 gave no figure: the pull
release on the half-rate ramp came after that ramp ended at the release
point of the first pass, so the bench printed nothing for them (a miss
of the bench's window, listed in signoff/pending).

The comparator's own hysteresis (setting 0) has a sigma of 0.9 to 6.6 mV,
most at ss_cold, against the 5 mV at 3 sigma aimed for, so the totals of
single parts overlap between adjacent settings and no setting holds 10 to
30 mV at 3 sigma. Some single parts read a slightly negative hysteresis,
the extrapolation's error where a part has almost none of its own.

Detection delay with mismatch
-----------------------------

``make delay3sigma`` runs the delay bench with 30 mismatch samples at
ss_cold and 1.3 and 1.4 V, core extracted, revision eb624bc. The table
gives the samples that finished.

.. list-table::
   :header-rows: 1

   * - Level, side
     - Samples
     - Mean
     - Sigma
     - Mean + 3 sigma
     - Slowest sample
   * - 1.3 V, push
     - 30
     - 45.3 ns
     - 2.31 ns
     - 52.2 ns
     - 50.4 ns
   * - 1.3 V, pull
     - 30
     - 48.4 ns
     - 1.89 ns
     - 54.1 ns
     - 52.5 ns
   * - 1.4 V, push
     - 28
     - 48.1 ns
     - 2.15 ns
     - 54.6 ns
     - 52.8 ns
   * - 1.4 V, pull
     - 28
     - 48.7 ns
     - 2.59 ns
     - 56.5 ns
     - 52.9 ns

Mean + 3 sigma is above the 50 ns aimed for, and single samples pass 50 ns.
The binding row judges the nominal part, which reads 45.5 and 48.5 ns at
1.3 V.

Level shifter with centred steps
--------------------------------

Steps on the floor of their bands
  With ten equal segments a side, steered one for HYS0 and two for HYS1,
  the steered hysteresis was 10, 20 and 30 mV, the floor of each band, so
  a total inside the band needed the comparator's own hysteresis. At
  ff_hot the own hysteresis was about zero, and setting 1 read 9.94 mV
  (push, 1.3 V, revision 3e34d7d).

  Each side is now nine full segments and two half segments, ten sixths of
  the master unit as before, so the window does not move. One half segment
  leaves the tap at any setting above 0, which gives 15, 25 and 35 mV. A
  half segment is two six-unit stacks in series in one well, which keeps
  the master unit's geometry, and it carries 0.507 of a full segment at
  every corner (5.01 against 9.86 mV at ss_cold, 5.27 against 10.37 mV at
  ff_hot, level shifter extracted). Its steering gate is the NAND of the
  two HYS steering gates' outputs, drawn like them as a three-finger strip
  a type. The netlist writes a stack, a switch pair, a segment, a half
  segment and a steering gate once, and LVS matches the hierarchy.

  Shift bench, level shifter extracted, nominal, levels 0.5 and 1.3 V
  (``signoff run signoff/level_shift.toml``):

  ========  ===========  ===========  ======================================
  Corner    Full step    Half step    Steered at settings 1, 2 and 3
  ========  ===========  ===========  ======================================
  tt        10.28 mV     5.24 mV      15.52, 25.80 and 36.08 mV
  ss_cold   9.86 mV      5.01 mV      14.86, 24.72 and 34.58 mV
  ff_hot    10.36 mV     5.26 mV      15.62, 25.97 and 36.33 mV
  ========  ===========  ===========  ======================================

  Push and pull agree within 0.01 mV. With 30 samples the steered part
  reads 13.50 to 16.70, 22.12 to 28.11 and 31.33 to 38.98 mV at mean ±
  3 sigma. The level shifter's own configuration holds it within 11 to 17,
  21 to 27 and 31 to 37 mV at every corner and both levels, the bands of
  the settings narrowed by the own hysteresis that the comparator may
  keep (-1 to 3 mV).

Half segment rows beside the tap tracks
  With 26 rows the array reaches past the divider's tap tracks, which
  cross the metal4 buses on metal3. A switch pair on row 23 would put a
  pad under one of them. Row 23 is therefore an upper half-segment row,
  which has no switch pair.

CMDD wiring and the pull delay
  The longer buses first raised the wiring on CMDD, the pull comparator's
  moving tap, from 54.5 to 61.1 fF, because its bus ran between the SNSU
  and VSS buses at 0.5 um spacing. The pull detection delay at ss_cold
  rose to 49.26 ns at 1.3 V and 49.82 ns at 1.4 V (latch-point
  comparator, delay bench, core extracted). CMDD now takes the first bus
  with 2 um of space beside it, which gives 45.5 fF and 48.70 and
  49.28 ns on that comparator.

Model hysteresis
  The model steers step × (HYS0 + 2 × HYS1) + half step × (HYS0 or HYS1),
  with both steps fitted by least squares from the shift bench's three
  settings, rather than one step per setting fitted at setting 3, which
  gave 11.7 mV at setting 1. At setting 1 the law gives 19.44, 19.42 and
  15.63 mV at tt, ss_cold and ff_hot (model bench on revision 2cc66b6,
  whose fit included the latch-point comparator's own hysteresis). The
  model's trip bench read 1.2 to 1.6 mV below its own law, because that
  bench then extrapolated with the 2/3 law of a fold while the model lags
  linearly.

Comparator below its latch point
--------------------------------

Own hysteresis set by the loads' mismatch
  The cross-coupled load sat at its latch point (cross devices 8 to 10%
  wider than their diodes), so the mismatch of its small dm-side devices
  set each part's own hysteresis: -0.4 to 21.5 mV at ss_cold in 30
  samples. The cross device on dp (xmxp) is now 0.42/1.75, 0.8 of the dm
  diode, while the cross device on dm keeps 1.08 of the dp diode, so the
  loop gain is 0.86 by size, less the pair's drain conductance, and the
  load stays below its latch point. The growing trip stays on the large
  dp-to-dm mirror. The release fell by 12 to 20 ns, because dm no longer
  holds itself up once the error falls back (step back from 50 mV beyond
  the trip to zero error: 44.4 to 66.4 ns against 57.8 to 78.4 ns).

Gain stage at the balance
  A gain stage of dm diode copies against one bias unit, which trips at
  the preamp's balance, was drawn with twenty long load units (loop gain
  0.44). Every load unit's offset then reaches the input, so the units
  had to be long, and dm had to climb from 0.07 V, where it rests, to the
  balance at about 0.75 V at ss_cold, where the latch-point gain device
  trips near 0.45 V. The whole macro's detection delay rose to 52.5 to
  76.2 ns and the trip sigma to 11.4 to 12.6 mV, so the stage was not
  kept. With short units (0.42/0.35) the delay was 21.9 to 30.5 ns but
  the trip spread by about 25 mV sigma. The gain stage is therefore still
  the short device against one bias unit, which trips near its threshold
  (runs/own_hysteresis.rst, attempts 4 to 7).

Dummy gates on the preamp nodes
  With each load unit's dummy gate tied to its drain, nine dummy gates sat
  on dp and on dm, and the comparator alone took 77.9 ns against 68.6 ns
  with them held at VSS. A dummy held at VSS has its source and drain on
  one net, so the schematic must list it for LVS to match.

Trip read behind a slow comparator
  With less gain near its trip, the comparator lagged the trip bench's
  first ramp (25 mV/us) by up to 9 mV on the pull side at ff_hot and
  1.3 V, so the slow ramps began past the trip and read 4.39 mV of own
  hysteresis there. The first pass of the trip and delay benches now
  ramps at 12.5 mV/us, where the same case lags by 1.2 mV, the slow ramps
  start 8 mV short of each trip, and each release ramp ends 2 mV past the
  release that the first pass found, where before a release on the
  half-rate ramp could come after its end. Below the latch point the lag
  grows as the rate, so both benches extrapolate linearly (``lag = 1``).
  Halving the rate moved every trip and release by 0.14 mV or less at
  every corner and both levels (setting 0, core extracted).

Setting 1 by default, ripple crossings and the output capacitor
----------------------------------------------------------------

Setting 1 as the default
  Every bench now runs at setting 1 (``benches/macro.inc``), so the
  locked hysteresis stretch rows are read at setting 1, and the setting 1
  rows share their runs. The rows that need another setting name it in
  their ``at``: the own hysteresis rows (setting 0), the rows of settings
  2 and 3, and the two margin rows below the stated minimum output
  capacitance (5.6 and 6.8 nF), which keep setting 0, where they were run
  before.

Ripple crossing bench
  ``benches/ripple.sp`` holds VSNS at the level through the sense line of
  the trip bench with the buck's switching ripple in series (a 20 mV
  peak-to-peak, 5 MHz triangle built from breakpoints), and IOUT on its
  own node. VCMD moves in 0.5 us to 50 mV of error, ramps at 10 mV/us to
  140 mV and back to 50 mV, returns to zero, and then does the same on
  the pull side. 140 mV is the highest trip that the trip rows allow plus
  half the ripple, and 50 mV lies below the setting 3 release less half
  the ripple. ``arnbb/ripple.py`` counts the rising edges of UP while the
  command stands above its resting level and of DN while it stands
  below, and counts every other edge after the first crossing has started
  as a wrong firing. Edges during wake-up are printed apart and judged by
  the wake rows.

  On the latch-point comparator and the ten-segment level shifter
  (revision 3e34d7d with the new benches, core extracted), push and pull
  firings a crossing were:

  ==============  =========  =========
  Corner, level   Setting 0  Setting 1
  ==============  =========  =========
  tt, 0.5 V       3 and 3    1 and 1
  tt, 1.3 V       2 and 2    1 and 1
  ss_cold, 0.5 V  2 and 2    1 and 1
  ss_cold, 1.3 V  1 and 2    1 and 1
  ff_hot, 0.5 V   7 and 7    1 and 1
  ff_hot, 1.3 V   5 and 6    1 and 1
  ==============  =========  =========

  At setting 0 the comparator holds no hysteresis against the ripple and
  fires once per ripple period while the error passes its trip. Halving
  the ramp rate to 5 mV/us at ff_hot and 1.3 V raised the setting 0 count
  to 12 and 13, while setting 1 still fired once on each side. The first
  firing comes 1.6 to 3.7 mV before the static trip, because the divider
  taps filter most of the 5 MHz ripple. The rows on the present circuits
  are in the README.

Wake-up at the ends of the output range
  At ff_hot and 0.5 V the ripple bench showed a full-swing UP pulse of
  about 9 ns at 0.60 us, during wake-up with the error at zero, with the
  ripple at settings 0 and 1 and without it at setting 1 (latch-point
  comparator). The wake bench at ff_hot then gave 3 misfires of 3 at
  0.5 V (error 0 and ±60 mV) and none at 1.3 V. The locked wake rows run
  at 0.9 V only. The row ``wakeup_quiet_ripple`` runs the wake bench at
  0.5 and 1.3 V with the ripple at every corner.

Buck bench at a larger capacitor
  The load stays at 5.3 kOhm and L scales with C (``benches/buck.inc``),
  so √(LC) grows in proportion to C. Every LC time of
  ``benches/system.sp`` (the step, the step back and the stop time)
  scales by C / 4.7 nF, and one parameter, ``cbuck``, sets the capacitor
  of every function row. The 2 ns step limit and the 2 ns command edges
  stay, because they resolve the comparator and the driver, so a run
  costs about C / 4.7 nF times as much. ``make standin`` runs the ideal
  stand-in at 4.7 and 10.3 nF with the same scaling:

  ===================  ==================  ==================
  Capacitor, current   Step up             Step down
  ===================  ==================  ==================
  4.7 nF, 9.0 mA       clean, 12.4 mV      clean, -16.1 mV
  4.7 nF, 11.4 mA      clean, 20.6 mV      clean, -16.9 mV
  10.3 nF, 9.0 mA      clean, -26.9 mV     clean, 12.3 mV
  10.3 nF, 11.4 mA     clean, -26.0 mV     clean, 15.6 mV
  ===================  ==================  ==================

  The 4.7 nF figures are those of the first stand-in run, and both steps
  stay clean at 10.3 nF. The bench now runs at 8.6 nF, the stated minimum
  of setting 1 (below), and ``make standin`` at that capacitor gave clean
  steps at both currents (final errors -29.6 and 7.1 mV at 9.0 mA, -28.6
  and 9.5 mV at 11.4 mA), so the bench values hold there too.

Minimum output capacitance without a fixed point
  The minimum was first solved with t taken as before, the excursion past
  the release point (the swing past zero error plus the release point)
  times C over the nominal current. C then cancels, and a fixed point
  needs the excursion at or below (W − S) × I_nominal / I, 83.7 mV at
  setting 1 on the push side of the latch-point comparator, while the
  release point alone is 89.9 mV and the swing past zero grows with C
  (5 to 20 mV between 10 and 12.3 nF). That t counts the buck's own
  return of the output to the command, which no source charge causes, so
  the iteration from 10 nF ran away at every setting. t is now the charge
  that the nominal source delivers after the error has crossed its
  release point, read across the buck bench's trace resistor from the
  crossing until the flag has fallen and the switch has opened, over the
  nominal current. I × t is then that charge scaled to the current at
  +3 sigma, and the fixed point exists.

Minimum output capacitance at the fixed point
  ``make cmin`` on revision 31c616f (core extracted, driver and sources
  from their schematics) took I at +3 sigma from 30 samples at ff_hot
  (17.35 mA push, 14.09 mA pull over the first 100 ns), the nominal
  currents at ss_cold (10.19 and 8.67 mA), W = 156.1 mV from 30 samples at
  ss_cold and ff_hot and 1.3 V, and the release points at ss_cold (103.6,
  88.6, 78.6 and 68.9 mV push at settings 0 to 3). Each step ran the buck
  bench at ss_cold and the capacitance under test:

  =======  ======================================  ============  ==========
  Setting  C under test, nF                        I × t, nC     Fixed point
  =======  ======================================  ============  ==========
  0        4.70, 6.87, 7.46                        1.181         7.57 nF
  1        4.70, 7.57, 8.21, 8.43                  1.172         8.31 nF
  2        4.70, 8.10, 9.09                        1.199         9.13 nF
  3        4.70, 8.70, 9.90                        1.216         10.02 nF
  =======  ======================================  ============  ==========

  The pull side needs the larger C at every step. Its t grows from 75 to
  86 ns between 4.7 nF and the fixed point, because the error crosses the
  release point more slowly. At setting 1 the third step gave 8.43 nF and
  the fourth 8.31 nF, so t moves by about 1.5% from step to step. The
  minima are stated rounded up to 0.1 nF (7.6, 8.4, 9.2 and 10.1 nF), and
  the buck bench runs at 8.6 nF, which covers the spread at setting 1.
  Every run of the iteration gave two clean steps.

Model at setting 1
  The model bench on revision b70e982 gave a delay agreement of 5.6%,
  9.7% and 3.3% at tt, ss_cold and ff_hot. Its steered hysteresis at
  setting 1, read on the trip bench, is 13.8 to 14.7 mV against 15.03 to
  15.65 mV on the transistors.

CI time
  ``.ci/run`` on a clean clone of revision cd87b0c with an empty HOME took
  2913 s on 8 cores, against 1899 s on revision 3e34d7d. The rows of
  ``signoff/arnbb.toml`` took 2506 s and its three faults 251 s. The trip
  bench's slower first pass and wider slow ramps make each of its 204
  runs about 35% longer, and the function rows run at 8.6 nF, which makes
  each buck-bench run about 1.8 times as long. The mismatch rows of the
  drive and wake benches and the margin rows below the stated minimum
  moved to ``make margin``, which keeps the rest of the increase out. No
  locked row was dropped, and the time stays open in signoff/pending.

Wake-up at ff, 1.98 V, -40 C
----------------------------

Drop-out of the first detection
  With EN rising into +150 mV of error and the output node free on
  8.4 nF through 1 Ohm (``benches/wake_hold.sp``), UP rose 0.37 us after
  EN at ff, -40 C, fell 32 ns later with the error still about 125 mV,
  and rose again (both sides, 0.9 and 1.3 V, also at a quarter of the time
  step). The start-up injector was released by a 0.42/2 copy of pg on a
  0.42/4 diode, which lagged pg by tens of nanoseconds, so the shift
  current reached 2.6 to 5 times its final value (3.2 to 5.0 at ff_hot, tt
  and ff, -40 C). The ready replica checked only that it had passed 78%,
  and the ready delay, charged by pg copies, ran faster during the
  overshoot, so RDY rose with the window about twice as wide. The source
  lifted the output by about 25 mV, below the raised release point.

Fix
  The injector's sense is a master unit through a RDY switch into a
  1.5/1 diode (peak 1.4 to 2.4 times). A second copy of the ready
  comparator on the tap five units above VSS holds the flag until the
  replica is below 1.25 times its final value; both ready comparators have
  a 1 uA tail and a 20/0.18 pair. The ready delay is an ng unit
  discharging 9 by 9 um to VDD. Three master units hurry ng until ok first
  rises, and until the bounds are met a 0.42/8 sink holds each
  comparator's bias node low. RDY switches the start-up off.

Attempts not kept
  Each was run on the extracted bias through hand-edited copies of the
  wake-up hold, wake and drive decks, then on the drawn cell.

  ============================================  ====================================================
  Change                                        Result
  ============================================  ====================================================
  fast sense, bound, shorter pg-copy delay      RDY at 0.57 us at tt before the comparators' bias
                                                nodes had settled (0.72 us); the pull flag dropped
  upper bound with the tap on the diode side    hok rose on the weak pull-up of hn, about 0.1 us
                                                late; wake-up 1.0 us at ss_cold
  ready pairs at L = 0.5 with a 1 uA tail       the tail node sat at VDD at ss_cold; hok flickered
  injector also released by ok                  ok floats high in a supply ramp with EN tied high
                                                and held the injector off: the bias never started
  delay capacitor to VSS                        RDY came up high in a supply ramp and held the
                                                start-up off
  no ng boost                                   wake-up 0.98 us at ss_cold (the delay follows ng)
  ng boost held until the bounds are met        push current's first 100 ns at ff_hot 15.8 to
                                                16.8 mA against 15.2 before; 8.45 mA push at
                                                ss_cold, 1.3 V
  no sink on the comparators' bias nodes        at ss_cold, 1.3 V and +60 mV the push comparator,
                                                whose preamp had floated high while unbiased,
                                                stayed high into RDY: 2 misfires in the wake bench
  ============================================  ====================================================

Result
  ``signoff sim`` on revision 637a52a at every corner: wake-up 0.62,
  0.86 and 0.57 us (tt, ss_cold, ff_hot; 0.92 us at ss_cold before), no
  misfire in the wake rows at 0.5, 0.9 and 1.3 V with and without ripple,
  one edge of the right flag in the hold rows at every corner and at
  ff, -40 C (0.50 us), quiescent 38.62 uA at tt, power-down 0.68 uA at
  ff_hot and 85 C (0.57 uA before), phase margin 70.7 deg or more,
  detection delay within 0.1 ns of before, push 8.65 to 11.02 mA (8.93 to
  11.05 before; the push gate approaches from below at ss_cold, 1.3 V),
  and the push current's first 100 ns at ff_hot 12.8 to 12.9 mA (15.1 to
  15.2 before). 30 samples of the hold bench gave one edge in every
  sample, with wake-up times of 0.83 to 0.89 us at ss_cold and 0.47 to
  0.53 us at ff, -40 C. A time step of 1 ns instead of 4 ns moved the
  hold bench's wake-up by 3 ns and no edge count.

Trip spread after the bias change
  ``.ci/run`` on revision 8eed40f gave the trip rows' mean ± 3 sigma as
  83.7 to 120.1 mV (push) and 79.8 to 126.8 mV (pull), against 75.5 to
  125.9 and 77.3 to 122.5 mV on revision cd87b0c. The bias's added
  devices change which fixed-seed draw each device of the macro takes, and
  no run here separates that from an effect of the circuit; the pull
  side's margin, 3.2 mV, stays listed as trip_margin.
