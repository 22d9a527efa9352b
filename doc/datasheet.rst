arnbb datasheet
===============

arnbb switches a 10 mA push or pull current onto the output of an
envelope-tracking supply modulator whenever the error between the envelope
command VCMD and the sensed output VSNS leaves a window of about ±100 mV.
It releases the source when the error is back inside the window, less the
comparator's hysteresis. The buck converter keeps the output accurate in
steady state, and arnbb carries the fast edges, in the way of the
transient enhancer described by S. Prakash, "RF Power Amplifier and Its
Envelope Tracking", Chapter 5.

Every figure here names the run that made it and whether it comes from the
model, the schematic or an extracted layout. In the whole-macro runs the
bias, the level shifter and both comparators are simulated from their
extracted layouts (capacitance only), and the driver and the sources from
their schematics. Such figures are marked "extracted core". Figures marked
"model" come from the Verilog-A model ``model/arnbb.va`` with the
parameters that the model bench fits at the same corner.

Operation
---------

The window is set by resistor ratios and VREF. VCMD and VSNS are each
divided by three in res_high_po dividers of 30 kΩ units (20 kΩ at each
tap). PMOS shift sources put about 1.67 µA into the pull comparator's
command tap and the push comparator's sense tap, which raises each by
about 33 mV. Each shift source is nine segments, each a series stack of
six units of the bias master device that carries a sixth of the master
unit and moves the threshold by 10 mV at the input, and two half
segments of two such stacks in series (5 mV each). The bias forces VREF
across a 150 kΩ res_high_po resistor, so the shift voltage is VREF times a
resistor ratio and tracks the process and temperature of the dividers.
The window is VREF / 6, 100 mV at the nominal 0.6 V.

The hysteresis is set on HYS1 and HYS0. While a source is on, one half
segment of its side is steered from its own tap into a tap of the other
comparator at any setting above 0, one full segment more for HYS0 and two
for HYS1, so the release point falls by 15, 25 or 35 mV, the middle of
each setting's band. The growing-error trip is set with every segment on
its tap and does not depend on the setting. The steered current widens
the other side's threshold by the same amount, only while the source is
on. The steering follows the driver's request after the EN and ready
gating, so a comparator that glitches while it wakes cannot latch the
wider hysteresis. Each comparator's cross-coupled load is held below its
latch point, so it adds gain but no hysteresis of its own, and the
hysteresis is a resistor ratio like the window.

=======  ====  ====  ================================  ==========================================
Setting  HYS1  HYS0  Steered                           Total hysteresis, nominal, every corner
=======  ====  ====  ================================  ==========================================
0        low   low   none                              -0.16 to 0.29 mV
1        low   high  a half and one full segment       14.91 to 15.71 mV
2        high  low   a half and two full segments      24.78 to 25.75 mV
3        high  high  a half and three full segments    34.67 to 36.08 mV
=======  ====  ====  ================================  ==========================================

The totals are from the trip bench at levels 0.5 and 1.3 V with the core
extracted (Results, below). Setting 1 is the default of every bench and
the setting at which the specification's hysteresis row (10 to 30 mV) is
read. Choose the setting from the envelope bandwidth and the buck's
ripple: near a trip the switching ripple on VSNS crosses the window edge
once per ripple period, and a comparator with less hysteresis than the
ripple fires on each crossing. Setting 0 has no hysteresis, so it fires
once per ripple period while the error sits near a trip (3 to 8 firings on one slow crossing with 20 mV of 5 MHz ripple, ripple bench at every corner). It is
meant for a buck with little ripple and a wide envelope bandwidth, where
the source must release as soon as the error is back at the window edge.
Setting 1 fires once on a slow crossing with 20 mV of 5 MHz ripple at
every corner. The larger settings suit a slow buck with a large ripple,
and need more output capacitance (below).

The push comparator's output rises when VCMD is about 100 mV above VSNS,
and the pull comparator's when it is about 100 mV below. The driver gates
both with EN and the ready flag, keeps a dead time of a few nanoseconds
between the two switch lines, and buffers them to UP and DN. The push
source is a mirror of 3136 PMOS fingers of 1.8/1.5 µm and the pull source
one of 3280 NMOS fingers of 0.53/2 µm, each fed from a single reference
finger whose current is copied in one stage from the bias master gate
(pull) or from the bias's NMOS gate line (push). Each reference drain
follows IOUT through a replica of its switch scaled to the mirror ratio, so
the current holds within a few percent over 0.5 to 1.3 V. A buffer holds
each large mirror gate and charges it at wake-up, and a capacitor driven
from the switch line returns most of the charge that the switch kicks onto
the gate at closure.

After EN rises, the bias's start-up injector pulls the master gate down
until a copy of it, one master unit, shows current; the shift current
peaks at 1.4 to 2.4 times its final value and comes back on the op-amp.
The ready flag stays low until a replica of the shift current lies
between 78% and 1.25 times its final value (two comparators on taps of one
resistor string, so the bounds are VREF times a resistor ratio) and both
mirror gates carry two thirds of their final current. A delay then runs,
discharged by a unit of the bias's NMOS gate line, about 0.3 µs at
ss_cold and 0.1 µs at ff_hot. Until the replica is within its bounds,
sinks hold the comparators' bias nodes low, so the comparators are awake
before the window forms. The flag then holds itself, and the replica, its
comparators and the start-up are switched off until EN falls, so they
draw nothing at rest. The macro takes 0.57 to 0.86 µs from EN to its
first valid detection (wake bench at 0.9 V, every corner, extracted core;
0.50 µs at ff, 1.98 V, -40 C). An error of 0 or ±60 mV at wake-up fires
no source at 0.5, 0.9 and 1.3 V, also with 20 mV of 5 MHz ripple on the
sense line. With ±150 mV of error and the output node free to move under
the source (8.4 nF fed through 1 Ω), the right flag rises once and stays
on at every corner and at ff, 1.98 V, -40 C; in 30 mismatch samples of
that bench it does so with wake-up times of 0.83 to 0.89 µs at ss_cold
and 0.47 to 0.53 µs at ff, -40 C. The 30 mismatch samples of the wake
bench at ss_cold and setting 3 (``make margin``) were not run on this
revision. While EN is low both sources are off, UP and DN are low
and the dividers are open.

Pins
----

The currents are from the supply bench at tt (extracted core) with VCMD
and VSNS at 0.9 V, unless a range over the corners is given.

========  =========  =====================================================  ===============================================
Pin       Direction  Function                                               Current
========  =========  =====================================================  ===============================================
VDD       supply     1.62 to 1.98 V                                         38.6 µA enabled at 1.8 V, at most 0.68 µA powered down (ff_hot)
VSS       supply     ground
EN        input      high: enabled, low: powered down                       gate only
VREF      input      0.6 V from the chip's reference                        gate only
VCMD      input      envelope command, 0.4 to 1.4 V                         19.3 µA (16.5 to 23.1 µA over the corners), none powered down
VSNS      input      sensed modulator output, 0.4 to 1.4 V                  the same as VCMD
IOUT      inout      push and pull current into 0.5 to 1.3 V                10 mA ± 25%, settled. A firing soon after EN rises carries less than this range on the push side, and over its first 100 ns more on the pull side, until the mirror gates have settled.
UP, DN    output     push or pull source on, CMOS levels                    drives one CMOS gate input
HYS1      input      hysteresis setting, larger step, static                gate only
HYS0      input      hysteresis setting, smaller step, static               gate only
========  =========  =====================================================  ===============================================

VCMD and VSNS are each loaded by two 90 kΩ dividers to VSS (45 kΩ per pin)
while the macro is enabled. Drive them from a source impedance low enough
that 45 kΩ costs no accuracy. The benches drive VCMD through 50 Ω. IOUT
must join VSNS at the output capacitor, so that the source current does not
flow in the sense line.

Operating conditions
--------------------

========================  ===================  =====================================
Quantity                  Range                Note
========================  ===================  =====================================
VDD                       1.62 to 1.98 V
Temperature               -40 to 85 C
VREF                      0.6 V                sets the window and the current
VCMD, VSNS                0.4 to 1.4 V
IOUT                      0.5 to 1.3 V         specified range of the source current
Output capacitance        7.6 to 10.1 nF min   by hysteresis setting, see below
========================  ===================  =====================================

The minimum output capacitance keeps a source from carrying the output to
the opposite trip point after the error has crossed its release point. At
setting S it is the fixed point of C = I × t(C) / (W − S). I is the
current over the first 100 ns after closure at +3σ, and t(C) the charge
that the nominal part's source delivers after the error crosses its
release point, read in the buck bench at ss_cold and at the capacitance
under test, over its nominal current, so I × t is that charge for a +3σ
part. t grows with C, because the error crosses the release point more
slowly. W is the narrowest distance from a release point with no steered
segment to the opposite trip point of a 3σ part, and S the steered
hysteresis of the setting. Each side is taken with its own currents, and
the larger result is stated. ``make cmin`` runs the inputs (drive bench at
ff_hot with 30 samples, trip bench at setting 0 with 30 samples at
ss_cold and ff_hot and 1.3 V, release points at ss_cold) and then the buck
bench from 4.7 nF until C moves by less than 2%, at most six times.

=======  =====================  ==========  ===================================
Setting  Steered hysteresis S   I × t       Minimum output capacitance
=======  =====================  ==========  ===================================
0        none                   1.181 nC    7.6 nF (fixed point 7.57 nF)
1        15.0 mV                1.172 nC    8.4 nF (8.31 nF)
2        24.9 mV                1.199 nC    9.2 nF (9.13 nF)
3        34.7 mV                1.216 nC    10.1 nF (10.02 nF)
=======  =====================  ==========  ===================================

==================================  ========  ========  ===============================
Input                               Push      Pull      Worst at
==================================  ========  ========  ===============================
I, first 100 ns, mean + 3σ          14.53 mA  14.08 mA  ff_hot, 0.5 and 1.3 V out
Nominal current, first 100 ns       10.19 mA  8.67 mA   ss_cold (used for t)
==================================  ========  ========  ===============================

The fixed points come from ``make cmin`` on revision 31c616f, where the
pull side set every minimum with I = 14.09 mA. On revision 637a52a the
drive input of ``make cmin`` gives the I above (push 14.53 mA, down from
17.35 mA; pull 14.08 mA); the buck-bench steps were not run again.

W is 156.1 mV, the lowest sum over ss_cold and ff_hot at 1.3 V of a
release point with no steered segment at mean − 3σ and the opposite trip
point at mean − 3σ. The release charge is above the 0.62 nC that would
let setting 1 work at 4.7 nF, after the three attempts of
``runs/release_charge.rst``, so the function rows run the buck bench at
8.6 nF, above setting 1's minimum of 8.4 nF by the step-to-step spread of t (the third step at setting 1 gave 8.43 nF), with the load at 5.3 kΩ, L
scaled with C and every time of the deck scaled by √(LC). The bench
values were checked again with the ideal stand-in at that capacitor
(design notes). At setting 1 and 4.7 nF the bench gives two clean steps
at every corner (a project row below the stated minimum), and the margin
rows at setting 0 (5.6 nF, and the short firings at 6.8 nF) run in
``make margin``.

An earlier derivation took t from the excursion past the release point
(the swing past zero error plus the release point) at 4.7 nF. That counts
the buck's own return of the output to the command, so C cancels and no
fixed point exists (design notes).

Results
-------

Each row of the specification, with its worst figure over the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, low) and its margin, at setting 1 unless a
row names another. The figures are those of ``.ci/run`` on a clean clone
of revision 8eed40f, whose circuits and benches are those of this
revision, run with an empty HOME: it exited 0 in 2548 s, and
``signoff/arnbb.toml`` and the bias, comparator and level shifter
configurations each end in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 10 16 12

   * - Row
     - Limit
     - Result
     - Margin
     - Worst at
     - Source
   * - Detection delay, push, stepped from zero error to 50 mV beyond the trip, 0.5 and 1.3 V
     - ≤ 50 ns
     - 45.3 ns
     - 9%
     - ss_cold, 1.3 V
     - extracted core
   * - Detection delay, pull, stepped from zero error to 50 mV beyond the trip
     - ≤ 50 ns
     - 48.8 ns
     - 2.4%
     - ss_cold, 1.3 V
     - extracted core
   * - Detection delay at 0.4 and 1.4 V, push and pull, stepped from zero error to 50 mV beyond the trip
     - ≤ 50 ns
     - 48.2 and 49.4 ns
     - 3.6% and 1.2%
     - ss_cold, 1.4 V
     - extracted core
   * - Detection delay, comparator alone
     - ≤ 50 ns
     - 39.6 ns
     - 21%
     - ss_cold, 1.3 V
     - extracted comparator
   * - Trip point, push, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 83.7 to 120.1 mV
     - 13.7 and 9.9 mV
     - ff_hot 0.5 V, ss_cold 1.3 V
     - extracted core
   * - Trip point, pull, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 79.8 to 126.8 mV
     - 9.8 and 3.2 mV
     - ff_hot 0.5 V, ss_cold 1.3 V
     - extracted core
   * - Level shifter threshold, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 87.0 to 114.8 mV
     - 15.2 mV
     - 
     - extracted level shifter
   * - Quiescent current, enabled
     - ≤ 40 µA
     - 38.6 µA
     - 1.4 µA
     - tt
     - extracted core
   * - Power-down current
     - ≤ 1 µA
     - 0.68 µA
     - 0.32 µA
     - ff_hot, 85 C
     - extracted core
   * - Wake-up to valid detection
     - ≤ 1 µs
     - 0.86 µs
     - 14%
     - ss_cold
     - extracted core
   * - Misfires during wake-up at 0 and ±60 mV, 0.9 V
     - 0
     - 0
     - 
     - every corner
     - extracted core
   * - Misfires during wake-up at 0.5 and 1.3 V with 20 mV of 5 MHz ripple (project row)
     - 0
     - 0
     - 
     - every corner
     - extracted core
   * - Edges of the right flag when EN rises into ±150 mV with the output free on 8.4 nF, 0.9 and 1.3 V (project rows, also at ff, 1.98 V, -40 C)
     - 1
     - 1, and no rise of the other flag
     - 
     - every corner
     - extracted core
   * - Push current into 0.5 to 1.3 V
     - 7.5 to 12.5 mA
     - 8.65 to 11.02 mA
     - 1.15 mA
     - ss_cold 1.3 V
     - schematic sources, extracted bias
   * - Pull current into 0.5 to 1.3 V
     - 7.5 to 12.5 mA
     - 9.45 to 10.80 mA
     - 1.70 mA
     - ff_hot 0.5 V
     - schematic sources, extracted bias
   * - Clean steps in the buck bench at setting 1 and 8.6 nF, also with 20 mV of 5 MHz ripple
     - ≥ 2
     - 2
     - 
     - every corner
     - extracted core
   * - Clean steps at setting 1 and 4.7 nF, below the stated minimum (project row)
     - ≥ 2
     - 2
     - 
     - every corner
     - extracted core
   * - Source firings on a slow crossing of each window edge with 20 mV of 5 MHz ripple
     - 1
     - 1
     - 
     - every corner, 0.5 and 1.3 V
     - extracted core
   * - Own hysteresis, setting 0 (project row)
     - -1 to 3 mV
     - -0.16 to 0.29 mV
     - 0.84 mV
     - tt 0.5 V
     - extracted core
   * - Hysteresis at setting 1, also the stretch row (10 to 30 mV)
     - 10 to 20 mV
     - 14.91 to 15.71 mV
     - 4.29 mV
     - tt 1.3 V
     - extracted core
   * - Hysteresis at setting 2
     - 20 to 30 mV
     - 24.78 to 25.75 mV
     - 4.25 mV
     - ff_hot 0.5 V
     - extracted core
   * - Hysteresis at setting 3
     - 30 to 40 mV
     - 34.67 to 36.08 mV
     - 3.92 mV
     - tt 0.5 V
     - extracted core
   * - Bias start-up, resistor voltage over VREF, also at -40 and 85 C
     - 0.95 to 1.05
     - 0.9997 to 0.9998
     - 5.0%
     - ff_hot
     - extracted core
   * - Phase margin, V-to-I loop and the four mirror-gate buffer loops
     - ≥ 45°
     - 70.72°
     - 25.72°
     - ss_cold
     - extracted core
   * - Model detection delay against the transistors
     - ≤ 20%
     - 9.65%
     - 
     - 
     - model against extracted core
   * - Stretch: detection delay at tt
     - ≤ 25 ns
     - 39.2 ns, missed
     - 
     - tt, pull at 1.3 V
     - extracted core

From just inside the opposite window edge the delay is longer, and at
ss_cold and 1.3 V it exceeds 50 ns.

Mismatch
--------

The trip, hysteresis, delay and current figures of single parts spread as
below (30 fixed-seed samples, extracted core unless the sources are
named).

==============================================  =====================  ============================================
Quantity                                        Value                  Source
==============================================  =====================  ============================================
Trip point, mean ± 3σ                           77.8 to 125.0 mV      trip bench, ss_cold and ff_hot, 1.3 V
Comparator's own hysteresis, mean ± 3σ          -0.63 to 1.17 mV       setting 0, ss_cold and ff_hot, 1.3 V
Steered hysteresis, mean ± 3σ                   13.50 to 16.70 mV      setting 1, level shifter alone
Steered hysteresis, mean ± 3σ                   22.12 to 28.11 mV      setting 2, level shifter alone
Steered hysteresis, mean ± 3σ                   31.33 to 38.98 mV      setting 3, level shifter alone
Source current, first 100 ns, mean ± 3σ         10.82 to 14.53 mA      drive bench at ff_hot, schematic sources
Sink current, first 100 ns, mean ± 3σ           10.58 to 14.08 mA      drive bench at ff_hot, schematic sources
==============================================  =====================  ============================================

The trip point and own hysteresis rows come from ``make cmin`` on
revision 31c616f, the current rows from its drive input on revision
637a52a, and the steered hysteresis from the level shifter's own
configuration (``signoff run signoff/level_shift.toml``). ``make
hysteresis``, ``make delay3sigma`` and ``make margin`` (the total
hysteresis at every setting, the delay, and the source and sink currents
with mismatch) were not run on this revision. Their last figures, on the
latch-point comparator, are in the design notes.

Other characteristics
---------------------

==============================================  =====================  ====================================
Quantity                                        Value                  Source
==============================================  =====================  ====================================
Release delay, 50 mV step back to zero error    37.9 to 66.4 ns        delay bench, every corner, extracted core
Full and half steered step                      9.86 to 10.37 mV and   shift bench, extracted level shifter
                                                5.01 to 5.27 mV
Window shift per mV of VDD difference           -1.18 to -1.34 mV/mV   shift bench, level shifter VDD 4.8 mV low, earlier level shifter
==============================================  =====================  ====================================

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once at the crossings
that the ranges allow (revision 538c6ac, the circuits of revision 4093791,
extracted core, outside CI). No figure that a row judges left its limit.

=====================================================  ==========  ==============  ===============  ===============  ==============
Crossing                                               Start-up    Threshold (mV)  Comparator (ns)  Source (mA)      Sink (mA)
=====================================================  ==========  ==============  ===============  ===============  ==============
ss, 85 C, 1.62 V                                       0.9998      106.6           34.4 to 35.1     8.72 to 9.28     9.25 to 9.26
ff, -40 C, 1.98 V                                      0.9998      96.1            26.2 to 27.1     11.15 to 11.28   10.75 to 10.78
ff, 85 C, 1.62 V                                       0.9997      103.5           27.1 to 27.8     10.99 to 11.00   10.88 to 10.93
ss, -40 C, 1.98 V                                      0.9998      98.9            32.8 to 33.7     8.83 to 8.91     8.75 to 9.28
ss, -40 C, 1.62 V, resistors and capacitors low        0.9998      95.4            33.3 to 36.7     11.79 to 12.05   12.24 to 12.33
ff, 85 C, 1.98 V, resistors and capacitors high        0.9997      107.2           27.2 to 27.7     8.42 to 8.53     8.19 to 8.28
=====================================================  ==========  ==============  ===============  ===============  ==============

Start-up is the bias alone, the threshold the level shifter alone at
0.9 V, the delay the comparator alone at 0.5 and 1.3 V, and the currents
the drive bench at 0.5 and 1.3 V out, settled.

Behavioural model
-----------------

``model/arnbb.va`` is a continuous-time Verilog-A model of the whole macro
with its pins (VDD, VSS, EN, VREF, VCMD, VSNS, IOUT, UP, DN, HYS1, HYS0), compiled by
OpenVAF (``make model``) and loaded into ngspice as an OSDI device. It has
no events. The window edges are ``VREF / 6`` plus an offset for each side
that varies linearly with the VSNS level. Each side has a normalised
preamp node that lags, with one time constant while firing and another
while releasing, toward ``tanh`` of the overdrive over a fitted width. The
comparator state is a narrow decision on that node, and it adds the
comparator's own hysteresis back into the overdrive, so the state is
bistable. The steered hysteresis, step × (HYS0 + 2 × HYS1) + half step ×
(HYS0 or HYS1) as the level shifter steers it, is added back from the
driven source, after the ready
gating and the interlock, as in the circuit. The driver
is a further lag, the interlock holds one source off until the other has
been off for the dead time, and the ready node lags EN. Each source gives
its settled current as a quadratic in the IOUT voltage, plus a surge that
decays after closure, and a soft knee at either rail.

The model bench (``signoff sim signoff/arnbb.toml model``, part of
``make test``) fits every parameter at each corner from block runs through
that corner's netlist, with the drawn cells extracted:

* the level shifter's thresholds and its full and half steps, fitted by
  least squares from the releases at settings 1 to 3 (shift bench at 0.5
  and 1.3 V),
* the comparator alone, with its taps raised by the shifter's offset: trip
  point and release point from two slow ramps, as the trip bench reads
  them, and delay at 20, 50 and 100 mV of overdrive at the input on a
  0.1 ns step (``benches/model_comparator.sp``),
* the driver in place with the bias and the sources: flag delays, dead
  time and the ready delay (``benches/model_driver.sp``),
* the sources (drive bench at 0.5, 0.9 and 1.3 V), and the pin currents
  (supply bench).

The macro's own delay is never a parameter. The bench then runs the delay
bench at 0.5 and 1.3 V on the transistors and on the model, and prints the
larger error of push and pull in percent of the transistor figure.

=========  =====================  ==================  =========================
Corner     Transistors (ns)       Model (ns)          Largest error
=========  =====================  ==================  =========================
tt         33.6 to 39.2           33.0 to 37.0        5.6%, pull at 1.3 V
ss_cold    41.6 to 48.7           39.2 to 44.0        9.7%, pull at 1.3 V
ff_hot     25.4 to 29.7           26.1 to 29.3        3.3%, push at 1.3 V
=========  =====================  ==================  =========================

These are the figures of the model bench on revision 9d7bc00. The pull
comparator's moving tap (CMDD) carries the level shifter's segments and
follows a step more slowly than the plain 20 kΩ tap of the comparator
runs, so the model lags each side's error by its tap's extra time
constant, fitted from a run of the level shifter alone
(``benches/model_taps.sp``). Without that lag the model missed by 22.3%
at ss_cold (revision 3d09c2f). At setting 1 the model's steered
hysteresis is 14.55 and 14.51 mV at tt, 13.85 and 13.83 mV at ss_cold and 14.69 and 14.55 mV at ff_hot (push and pull, trip bench on the model), against 14.91 to 15.71 mV on the transistors.

The envelope record runs on the model in the buck bench of the system
bench at setting 1 and 8.6 nF, the capacitor of the function rows. VCMD
rises from 0.5 to 1.3 V at 2 µs, falls back at 17 µs and rises to 0.9 V
at 32 µs. Each edge is a 120 ns raised cosine, the edge of a 5 MHz
envelope. The rise time is the time that VSNS takes from 10% to 90% of
the full-range rise. The overshoot is the highest VSNS above 1.3 V before
the fall. The record runs with the enhancer and with EN held low (the
buck alone). Both are printed, not gated. The figures are those of the
model bench on revision 9d7bc00.

=========  =====================  =====================  ======================  ======================
Corner     Rise with (ns)         Rise without (ns)      Overshoot with (mV)     Overshoot without (mV)
=========  =====================  =====================  ======================  ======================
tt         454                    4788                   35                      690
ss_cold    543                    4788                   54                      690
ff_hot     401                    4788                   16                      690
=========  =====================  =====================  ======================  ======================

Without the enhancer the buck's LC (Q of 10) rings and the output takes
microseconds to rise. With it the push source slews the output at about
1.2 V/µs and releases inside the window, and the output overshoots by
less than the window, so the pull source stays off. The figures without
the enhancer are the same at every corner, because the buck in the bench
is ideal. The record is three edges, not yet an envelope with content up
to 5 MHz (Known limits).

Design review
-------------

The plan, the first circuits, the drawn core, the changed plan and the
hysteresis were reviewed case by case, and ``design_review.rst`` keeps
the result as a table (R1 to R41). Each row names the failing case, its
severity, the fix, and the run that covers it with its present result.
The cases of the last review, R34 to R41:

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - Present result
   * - R34
     - The steered steps of 10, 20 and 30 mV sat on the floor of their bands
     - Nine full and two half segments a side: 14.91 to 15.71, 24.78 to 25.75 and 34.67 to 36.08 mV at settings 1 to 3, every corner and both levels
   * - R35
     - The latch-point load's mismatch set the own hysteresis, -0.4 to 21.5 mV at ss_cold
     - Cross device on dp at 0.8 of its diode: -0.16 to 0.29 mV nominal, -0.63 to 1.17 mV at 3σ. The gain stage still trips near its device's threshold, because a stage at the balance missed the delay and trip rows in three attempts (open)
   * - R36
     - The default setting 0 had no hysteresis and chattered under the ripple
     - Setting 1 is the default; one firing per slow crossing at every corner and level, and the setting 1 stretch rows hold
   * - R37
     - The stated minimum output capacitance took t at 4.7 nF
     - t is read at the capacitance under test, from the charge after the release point; fixed points 7.6, 8.4, 9.2 and 10.1 nF at settings 0 to 3
   * - R38
     - A gain stage with a tail of its own would break the delay or the quiescent row
     - Delay 49.4 ns worst, quiescent current 38.6 µA
   * - R39
     - A larger bench capacitor scales the system runs
     - The bench runs at 8.6 nF; the mismatch rows of the drive and wake benches and the margin rows moved to ``make margin``
   * - R40
     - The model's step fitted at setting 3 gave 11.7 mV at setting 1
     - Full and half steps fitted from the shift bench; 14.55 and 14.51 mV at tt, 13.85 and 13.83 mV at ss_cold and 14.69 and 14.55 mV at ff_hot (push and pull, trip bench on the model), against 14.91 to 15.71 mV on the transistors
   * - R41
     - The envelope record was slew-limited and short
     - Not built; it comes with the drawing of the whole macro (open)

Known limits
------------

* The detection delay holds the 50 ns limit at every corner and level,
  but at ss_cold and the high command levels with less than the 10%
  margin the design aimed for (48.2 ns push and 49.4 ns pull at ss_cold
  and 1.4 V). The attempts are recorded in
  ``runs/detection_delay_margin.rst``.
* The gain stage trips near its device's threshold rather than at the
  preamp's balance. A stage at the balance missed the delay and trip rows
  (``runs/own_hysteresis.rst``).
* The release charge, 1.172 nC at setting 1, is above the 0.62 nC that
  would let setting 1 work at 4.7 nF, so every setting needs more output
  capacitance than the first bench had (Operating conditions).
* The push current over the first 100 ns after closure reaches 14.53 mA
  at +3σ (ff_hot), because the push gate is still settling from its
  wake-up boost 1.3 µs after EN. No row judges it. It enters the minimum
  output capacitance, where the pull side (14.08 mA) sets the figure.
* The detection delay at tt is above the 25 ns of the stretch row.
* The sources and the driver are simulated from their schematics with
  estimated wire loads, because they are not drawn. Their devices carry no
  sa and sb, like the extracted bias master that they copy. The current
  figures hold only if the sources' copies of the bias master are drawn as
  the master is. On the schematic, whose master carries its drawn
  diffusion lengths and whose copies carry none, the pull current reads
  lower, close to the 7.5 mA limit at ss_cold.
* Extraction writes no diffusion lengths, so no extracted run sees the
  kit's stress model. ``make lod`` runs the level shifter's and the
  comparator's own benches on their schematics with and without them.
* The window moves by about -1.2 to -1.3 mV for each mV that the level
  shifter's VDD lies below the bias's, so the top cell, which is not drawn
  yet, must feed the core from its own supply straps.

Curves
------

The layout picture is from this revision. The other curves were made by
``make plots`` on revision 9fb9566 and were not made again, so their
figures are those of the earlier comparator and level shifter, at the
hysteresis and buck capacitor of that revision.

.. figure:: delay_overdrive.png

   Detection delay against overdrive at each corner, push and pull, level
   0.9 V (delay bench with the core extracted, ``make plots``).

.. figure:: trip_distribution.png

   Trip points of 30 mismatch samples at tt, 0.5 and 1.3 V (trip bench with
   the core extracted, ``make plots``).

.. figure:: source_current.png

   Settled source and sink current against output voltage at each corner
   (drive bench, schematic sources, ``make plots``).

.. figure:: wakeup.png

   Wake-up at ss_cold with the error at +150 mV: EN rises at 1 µs and UP
   follows once the ready flag is up (wake_plot bench with the core
   extracted, ``make plots``).

.. figure:: system_tt.png

   The whole macro in the buck bench at tt, stepping VCMD from 0.4 to 1.4 V
   and back (system bench at tt with the core extracted, ``make plots``).
   The push source fires once on the rising step and the pull source once
   on the falling step. The slow ripple afterwards is the ringing of the
   bench's LC, whose Q is 10.

.. figure:: envelope.png

   The envelope record on the model at tt, with and without the enhancer
   (model bench, ``make plots``).

.. figure:: layout.png

   The drawn core, from left to right the bias, the level shifter and the
   comparator, drawn from the layouts of ``make layout`` by
   ``arnbb/layout_picture.py``, as ``make plots`` does.
