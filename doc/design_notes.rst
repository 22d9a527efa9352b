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
below is from that target on revision 66a299f. The start-up figure is the
bias alone, the thresholds are the level shifter alone at level 0.9 V (no
mismatch), the delay is the comparator alone at levels 0.5 and 1.3 V, and
the currents are the drive bench (driver and sources in the whole macro)
at 0.5 and 1.3 V out, settled and over the first 100 ns.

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
     - 103.8
     - 35.3 to 36.1
     - 8.66 to 8.67
     - 9.25 to 9.26
     - 8.9 to 10.5
   * - ff, -40 C, 1.98 V
     - 0.9998
     - 95.8
     - 28.7 to 29.6
     - 11.12 to 11.24
     - 10.75 to 10.78
     - 10.4 to 14.7
   * - ff, 85 C, 1.62 V
     - 0.9997
     - 101.5
     - 28.4 to 29.1
     - 10.70 to 10.96
     - 10.87 to 10.92
     - 11.1 to 13.9
   * - ss, -40 C, 1.98 V
     - 0.9998
     - 97.8
     - 35.0 to 36.0
     - 8.64 to 8.72
     - 8.76 to 9.28
     - 7.0 to 9.0
   * - ss, -40 C, 1.62 V, resistors and capacitors low
     - 0.9998
     - 95.1
     - 35.9 to 39.0
     - 11.61 to 11.74
     - 12.24 to 12.33
     - 11.4 to 14.5
   * - ff, 85 C, 1.98 V, resistors and capacitors high
     - 0.9997
     - 104.5
     - 28.4 to 28.9
     - 8.36 to 8.46
     - 8.19 to 8.27
     - 7.2 to 10.0

Every block keeps working at every crossing, and every figure that a row
judges stays inside its limit: start-up 0.95 to 1.05, thresholds 70 to
130 mV, delay at most 50 ns, current 7.5 to 12.5 mA. The highest settled
current, 12.33 mA (sink at ss with low resistors), is closest to its limit,
because VREF over the low resistor at -40 C is about 21% above nominal. No
row was added for the crossings. The first 100 ns are not judged by a row:
the fast crossings surge to 14.7 mA, and at ss, -40 C, 1.98 V the sink
starts at 7.0 mA and reaches its settled 8.76 mA only after about 1 us.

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
