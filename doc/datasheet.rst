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
about 33 mV. Each shift source is ten equal segments, each a series stack
of six units of the bias master device, so each segment carries a sixth of
the master unit and moves the threshold by 10 mV at the input. The bias
forces VREF across a 150 kΩ res_high_po resistor, so the shift voltage is
VREF times a resistor ratio and tracks the process and temperature of the
dividers. The window is VREF / 6, 100 mV at the nominal 0.6 V.

The hysteresis is set on HYS1 and HYS0. While a source is on, one segment
of its side (HYS0) and two more (HYS1) are steered from their own tap into
a tap of the other comparator, so the release point falls by 10, 20 or
30 mV. The growing-error trip is set with every segment on its tap and
does not depend on the setting. The steered current widens the other
side's threshold by the same amount, only while the source is on. The
steering follows the driver's request after the EN and ready gating, so a
comparator that glitches while it wakes cannot latch the wider
hysteresis. Each comparator's cross-coupled load adds its own hysteresis
of a few mV (table below).

=======  ====  ====  ================  ===========================================
Setting  HYS1  HYS0  Steered segments  Total hysteresis, nominal, every corner
=======  ====  ====  ================  ===========================================
0        low   low   none              -0.2 to 4.1 mV, the comparator's own
1        low   high  1                 9.94 to 14.73 mV
2        high  low   2                 20.17 to 23.57 mV
3        high  high  3                 30.43 to 33.23 mV
=======  ====  ====  ================  ===========================================

Setting 1 is the smallest that gives the specification's 10 to 30 mV on
the nominal part at every corner but one (9.94 mV, push at ff_hot and
1.3 V, where the comparator's own hysteresis is about zero). No setting
holds 10 to 30 mV at 3σ, because the comparator's own hysteresis spreads
by about 6 mV sigma (Mismatch, below). The benches run at setting 0 unless
a row names another, because the locked function rows use the buck bench's
4.7 nF, which is below the minimum output capacitance of every setting,
and at setting 1 the step down at ff_hot fires the pull source twice
there. Choose
the setting from the envelope bandwidth: the buck's switching ripple on
VSNS reaches the window edge whenever the error sits near a trip, and a
comparator whose hysteresis is below the ripple fires once per ripple
period there. A wide envelope bandwidth wants the smallest setting, which
releases soonest, and a slow buck with a large ripple the largest, which
needs the most output capacitance (below).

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

After EN rises, the ready flag stays low until a replica of the shift
current has passed 78% of its final value and both mirror gates carry two
thirds of their final current, then a further delay of about 300 ns covers
the comparators' own wake-up. The flag then holds itself, and the replica
and its comparator are switched off until EN falls, so they draw nothing
at rest. The macro takes 0.40 to 0.90 µs from EN to its first valid detection (wake bench, every corner, extracted core), and 0.77 to 0.91 µs in 30 mismatch samples at ss_cold and setting 3. An error of ±60 mV at wake-up fires no source, also in those 30 samples. While EN is low both sources are off, UP and DN are low
and the dividers are open.

Pins
----

The currents are from the supply bench at tt (extracted core) with VCMD
and VSNS at 0.9 V, unless a range over the corners is given.

========  =========  =====================================================  ===============================================
Pin       Direction  Function                                               Current
========  =========  =====================================================  ===============================================
VDD       supply     1.62 to 1.98 V                                         38.8 µA enabled at 1.8 V, at most 0.57 µA powered down (ff_hot)
VSS       supply     ground
EN        input      high: enabled, low: powered down                       gate only
VREF      input      0.6 V from the chip's reference                        gate only
VCMD      input      envelope command, 0.4 to 1.4 V                         19.3 µA (16.5 to 23.1 µA over the corners), none powered down
VSNS      input      sensed modulator output, 0.4 to 1.4 V                  the same as VCMD
IOUT      inout      push and pull current into 0.5 to 1.3 V                10 mA ± 25% while a source is on
UP, DN    output     push or pull source on, CMOS levels                    drives one CMOS gate input
HYS1      input      hysteresis setting, larger step (20 mV), static        gate only
HYS0      input      hysteresis setting, smaller step (10 mV), static       gate only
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
Output capacitance        8.2 to 10.3 nF min   by hysteresis setting, see below
========================  ===================  =====================================

The minimum output capacitance keeps a source from carrying the output to
the opposite trip point after the error has crossed its release point. At
setting S it is C = I × t / (W − S), where I is the current over the first
100 ns after closure at +3σ, t the longest effective release delay in the
buck bench and W the narrowest distance from a release point with no
steered segment to the opposite trip point of a 3σ part. Each side is
taken with its own current, and the larger result is stated.

=======  =====================  ===================================
Setting  Steered hysteresis S   Minimum output capacitance
=======  =====================  ===================================
0        0 mV                   8.2 nF
1        10 mV                  8.8 nF
2        20 mV                  9.5 nF
3        30 mV                  10.3 nF
=======  =====================  ===================================

==================================  ========  ========  ===============================
Input                               Push      Pull      Worst at
==================================  ========  ========  ===============================
I, first 100 ns, mean + 3σ          17.15 mA  13.63 mA  ff_hot, 0.5 V out
Nominal current, first 100 ns       10.47 mA  8.66 mA   ss_cold (used for t)
Swing past zero, 4.7 nF             56.7 mV   71.4 mV   ss_cold (used for t)
Release point, setting 1            89.3 mV   90.2 mV   ss_cold
t                                   65.6 ns   87.7 ns   ss_cold
I × t                               1.125 pC  1.195 pC
==================================  ========  ========  ===============================

W is 146.3 mV: the push release point with no steered segment, 69.7 mV at
mean − 3σ, plus the pull trip point, 76.6 mV at mean − 3σ, each the lowest
over ss_cold and ff_hot and both levels. The pull side's charge is the
larger, so C = 1.195 pC / (146.3 mV − S).

I comes from ``make cmin`` (drive bench at ff_hot, 30 samples, 0.5 and
1.3 V out). t is the excursion past the release point in the buck bench at
4.7 nF (the swing past zero error that ``make cmin`` prints for each
corner, plus the release point of that corner) times 4.7 nF, divided by the
corner's nominal current over the first 100 ns. It counts the ringing of
the buck's LC after the release as if the source had delivered it, so it
overstates the delay. W comes from ``make hysteresis`` (setting 0, ss_cold
and ff_hot, 30 samples) and the trip rows of ``make test``. The buck bench
holds two clean steps at every corner for the nominal part at setting 0:
at 6.8 nF, below the minimum, for a 120 mV step just past the window and a
step back of 120 mV from where the output stands, and at 5.6 nF and at
the 4.7 nF of the bench for the full step. A step back to the command's
old level is not always past the window. After a short firing the output
rings in the buck's LC for tens of µs (Q of 10), and at 8.1 nF and at tt
at 6.8 nF it still stood 21 to 31 mV short of the command when the
command stepped back, so the step back was an error of about 99 mV and
no source fired. At setting 1 the bench's 4.7 nF is
too small: at ff_hot the output rebounds after the pull source releases
and crosses the pull trip again, so the step down fires twice.

Results
-------

Each row of the specification, with its worst figure over the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, low) and its margin, at setting 0 unless a
row names another. Every figure comes from ``make test`` (``signoff run
signoff/arnbb.toml`` and the drawn cells' own configurations), run by
``.ci/run`` on a clean clone of revision 4093791 (exit 0), and again on
revision 13efbd5, with the same circuits and benches and the same
figures. Only the
setting 1 push hysteresis at ff_hot missed its limit, and it stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 10 16 12

   * - Row
     - Limit
     - Result
     - Margin
     - Worst at
     - Source
   * - Detection delay, push, 50 mV beyond the trip, 0.5 and 1.3 V
     - ≤ 50 ns
     - 45.5 ns
     - 9%
     - ss_cold, 1.3 V
     - extracted core
   * - Detection delay, pull
     - ≤ 50 ns
     - 48.5 ns
     - 3%
     - ss_cold, 1.3 V
     - extracted core
   * - Detection delay at 0.4 and 1.4 V, push and pull
     - ≤ 50 ns
     - 48.3 and 49.1 ns
     - 3% and 2%
     - ss_cold, 1.4 V
     - extracted core
   * - Detection delay, comparator alone
     - ≤ 50 ns
     - 39.4 ns
     - 21%
     - ss_cold, 1.3 V
     - extracted comparator
   * - Trip point, push, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 80.1 to 121.0 mV
     - 10.1 and 9.0 mV
     - ff_hot 0.5 V, tt 1.3 V
     - extracted core
   * - Trip point, pull, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 76.6 to 125.7 mV
     - 6.6 and 4.3 mV
     - ff_hot 0.5 V, tt 1.3 V
     - extracted core
   * - Level shifter threshold, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 87.8 to 113.8 mV
     - 16.2 mV
     - ss_cold and ff_hot, 1.3 V
     - extracted level shifter
   * - Quiescent current, enabled
     - ≤ 40 µA
     - 38.8 µA
     - 1.2 µA
     - tt
     - extracted core
   * - Power-down current
     - ≤ 1 µA
     - 0.57 µA
     - 0.43 µA
     - ff_hot
     - extracted core
   * - Wake-up to valid detection
     - ≤ 1 µs
     - 0.90 µs
     - 10%
     - tt
     - extracted core
   * - Misfires during wake-up at 0 and ±60 mV, nominal and 30 samples at setting 3
     - 0
     - 0
     - 
     - every corner, ss_cold
     - extracted core
   * - Push current into 0.5 to 1.3 V
     - 7.5 to 12.5 mA
     - 8.96 to 11.05 mA
     - 1.45 mA
     - ss_cold 0.9 V, ff_hot 1.3 V
     - schematic sources
   * - Pull current into 0.5 to 1.3 V
     - 7.5 to 12.5 mA
     - 9.45 to 10.80 mA
     - 1.70 mA
     - ff_hot 0.5 V
     - schematic sources
   * - Push current, mean ± 3σ of 30 samples
     - 7.5 to 12.5 mA
     - 7.84 to 12.03 mA
     - 0.34 mA
     - ss_cold 0.5 V
     - schematic sources
   * - Pull current, mean ± 3σ of 30 samples
     - 7.5 to 12.5 mA
     - 8.49 to 11.72 mA
     - 0.78 mA
     - ff_hot 1.3 V
     - schematic sources
   * - Clean steps in the buck bench (4.7 nF, 5.6 nF, and with 20 mV of 5 MHz ripple)
     - ≥ 2
     - 2
     - 
     - every corner
     - extracted core
   * - Clean steps at 6.8 nF for a 120 mV step and a 120 mV step back from where the output stands
     - ≥ 2
     - 2
     - 
     - every corner, up and down first
     - extracted core
   * - Hysteresis at settings 1, 2 and 3
     - 10 to 20, 20 to 30, 30 to 40 mV
     - 9.94 to 14.73, 20.17 to 23.57, 30.43 to 33.23 mV
     - setting 1 missed at ff_hot 1.3 V
     - ff_hot
     - extracted core
   * - Bias start-up, resistor voltage over VREF, also at -40 and 85 C
     - 0.95 to 1.05
     - 0.9997 to 0.9998
     - 5.0%
     - ff_hot
     - extracted core
   * - Phase margin, V-to-I loop and the four mirror-gate buffer loops
     - ≥ 45°
     - 68.95°
     - 23.95°
     - ss_cold
     - extracted core
   * - Model detection delay against the transistors
     - ≤ 20%
     - 9.93%
     - 10.07 points
     - ss_cold, pull at 1.3 V
     - model against extracted core
   * - Stretch: detection delay at tt
     - ≤ 25 ns
     - 38.8 ns, missed
     - 
     - tt, pull at 1.3 V
     - extracted core
   * - Stretch: hysteresis at setting 0
     - 10 to 30 mV
     - -0.2 to 4.1 mV, missed
     - 
     - ff_hot and tt
     - extracted core

Mismatch
--------

The trip, hysteresis, delay and current figures of single parts spread as
below (30 fixed-seed samples per corner and level in ``make test``, and
the runs of ``make hysteresis`` and ``make delay3sigma`` named in the
design notes).

==============================================  =====================  ====================================
Quantity                                        Value                  Source
==============================================  =====================  ====================================
Trip point sigma at the input                   5.4 to 7.3 mV          trip bench, 30 samples, extracted core
Comparator's own hysteresis, mean ± 3σ          -13.9 to 25.9 mV       setting 0, ss_cold, 1.3 V, 30 samples
Comparator's own hysteresis, sigma              0.9 to 6.6 mV          setting 0, ff_hot to ss_cold
Total hysteresis at setting 1, mean ± 3σ        -3.9 to 35.4 mV        ss_cold, 1.3 V, 30 samples
Total hysteresis at setting 2, mean ± 3σ        5.7 to 45.4 mV         ss_cold, 1.3 V, 30 samples
Detection delay at ss_cold, mean + 3σ           52.2 to 56.5 ns        1.3 and 1.4 V, 28 to 30 samples
Source and sink current sigma                   3.2 to 4.3%            drive bench, 30 samples, schematic sources
Source current, first 100 ns, mean ± 3σ         13.6 to 17.15 mA       drive bench at ff_hot, 30 samples
Sink current, first 100 ns, mean ± 3σ           10.8 to 13.6 mA        drive bench at ff_hot, 30 samples
==============================================  =====================  ====================================

Other characteristics
---------------------

==============================================  =====================  ====================================
Quantity                                        Value                  Source
==============================================  =====================  ====================================
Source current, mean over the first 100 ns      10.5 to 15.4 mA        drive bench, every corner
Sink current, mean over the first 100 ns        8.7 to 12.4 mA         drive bench, every corner
Release delay, 50 mV step back to zero error    50 to 78 ns            delay bench, every corner, extracted core
Hysteresis step per setting                     9.87 to 10.37 mV       shift bench, extracted level shifter
Window shift per mV of VDD difference           -1.18 to -1.34 mV/mV   shift bench, level shifter VDD 4.8 mV low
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
bistable. The steered hysteresis, the setting on HYS1 and HYS0 times a
step per setting, is added back from the driven source, after the ready
gating and the interlock, as in the circuit. The driver
is a further lag, the interlock holds one source off until the other has
been off for the dead time, and the ready node lags EN. Each source gives
its settled current as a quadratic in the IOUT voltage, plus a surge that
decays after closure, and a soft knee at either rail.

The model bench (``signoff sim signoff/arnbb.toml model``, part of
``make test``) fits every parameter at each corner from block runs through
that corner's netlist, with the drawn cells extracted:

* the level shifter's thresholds and its release step per setting (shift
  bench at 0.5 and 1.3 V, setting 3),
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
tt         33.7 to 38.8           32.9 to 36.7        5.4%, pull at 1.3 V
ss_cold    41.5 to 48.5           39.1 to 43.7        9.9%, pull at 1.3 V
ff_hot     25.4 to 29.4           25.8 to 28.9        2.7%, pull at 0.5 V
=========  =====================  ==================  =========================

These are the figures of ``.ci/run`` on revision 4093791. The pull
comparator's moving tap (CMDD) carries the level shifter's segments and
follows a step with a time constant of about 7 ns at ss_cold, against
about 2 ns for the plain 20 kΩ tap of the comparator runs, so the model
lags each side's error by its tap's extra time constant. The model bench
fits it from a run of the level shifter alone (``benches/model_taps.sp``,
0.6 to 1.1 ns push and 3.8 to 5.4 ns pull). Without that lag the model
missed by 22.3% at ss_cold (revision 3d09c2f).

The envelope record runs on the model in the buck bench of the system
bench with 7.2 nF, the minimum output capacitance that the previous
revision stated (below this revision's 8.2 nF at setting 0), at setting 0.
VCMD rises from 0.5 to
1.3 V at 2 µs, falls back at 17 µs and rises to 0.9 V at 32 µs. Each edge
is a 120 ns raised cosine, the edge of a 5 MHz envelope. The rise time is
the time that VSNS takes from 10% to 90% of the full-range rise. The
overshoot is the highest VSNS above 1.3 V before the fall. The record runs
with the enhancer and with EN held low (the buck alone). Both are printed,
not gated.

=========  =====================  =====================  ======================  ======================
Corner     Rise with (ns)         Rise without (ns)      Overshoot with (mV)     Overshoot without (mV)
=========  =====================  =====================  ======================  ======================
tt         367                    4010                   71                      689
ss_cold    434                    4010                   91                      689
ff_hot     326                    4010                   60                      689
=========  =====================  =====================  ======================  ======================

Without the enhancer the buck's LC (Q of 10) rings and the output takes
microseconds to rise. With it the push source slews the output at about
1.4 V/µs and releases inside the window, and the output overshoots by
less than the window, so the pull source stays off. The figures without the enhancer are the same at every corner,
because the buck in the bench is ideal.

Design review
-------------

The plan, the first circuits, the drawn core and the changed plan were
reviewed case by case, and ``design_review.rst`` keeps the result as a
table (R1 to R33). Each row names the failing case, its severity, the fix,
and the run that covers it with its present result.

The cases of the last two reviews, R22 to R33, with their present results
(``.ci/run`` on revision 13efbd5 unless another run is named):

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - Present result
   * - R22
     - The kit's diffusion-length stress model moved the window from 100.9 to 35.5 mV with the geometry as first drawn
     - Each ratioed family has one unit geometry between dummies, and every drawn device carries its sa and sb; ``make lod`` moves the threshold by 0.03 to 0.04 mV and the delay by 0.26 to 0.68 ns. No extracted run sees the stress model (a 'tool:' row, open)
   * - R23
     - The delay bench read the trip 3 mV late on a ramp and its edges on a 1 ns step
     - Trip from two slow ramps, edges on 0.1 ns or finer: push 45.5 and pull 48.5 ns at 0.5 and 1.3 V, 48.3 and 49.1 ns at 1.4 V (ss_cold); the 45 ns aim is missed (open)
   * - R24
     - No run put mismatch on the delay
     - ``make delay3sigma`` at ss_cold: mean + 3 sigma 52.2 to 56.5 ns against the 50 ns aim (open)
   * - R25
     - The ramp added about 2 mV of hysteresis, and 20 mV of ripple fired the push source two or three times
     - Steered segments: 9.94 to 14.73, 20.17 to 23.57 and 30.43 to 33.23 mV at settings 1 to 3 (setting 1 push at ff_hot and 1.3 V missed, open); ripple row 2 clean steps at every corner
   * - R26
     - The window follows the VDD difference between the bias and the level shifter
     - -1.34 and -1.18 mV per mV at tt and ff_hot (shift bench, 0.3 Ohm strap at 16 mA); the star supply comes with the top cell
   * - R27
     - Two plot tests skipped for want of matplotlib
     - ``.ci/run`` installs matplotlib, and a test fails, never skips, when a tool or package is missing
   * - R28
     - The 5 MHz envelope record was three edges on the model
     - Not built (open)
   * - R29
     - Steering from the raw comparator output would latch a wake-up glitch
     - Steering follows the driver's request; no misfire in 30 samples at setting 3, ss_cold
   * - R30
     - The minimum output capacitance ignored the hysteresis
     - 8.2, 8.8, 9.5 and 10.3 nF at settings 0 to 3; short firings at 6.8 nF and at setting 3 at 10.3 nF (``make shortfiring3``): 2 clean steps at every corner
   * - R31
     - The comparator's own hysteresis spread by about 7 mV sigma
     - 2.3 to 6.0 mV at tt and ss_cold, about zero at ff_hot, sigma 0.9 to 6.6 mV (``make hysteresis``); the ±5 mV at 3 sigma is missed (open)
   * - R32
     - The 45 ns aim cannot be met by resizing
     - Comparator redrawn as one family of units; nine attempts recorded, best 48.3 and 49.1 ns at 1.4 V (open)
   * - R33
     - The CI time left out the new runs
     - 1697 s on a clean clone of revision 13efbd5 here; the CI on record for the previous hand-in printed 3478 s (open)

Known limits
------------

* The detection delay holds the 50 ns limit at every corner and level,
  but at ss_cold and the high command levels with less than the 10%
  margin the design aimed for (48.3 ns push and 49.1 ns pull at ss_cold and 1.4 V, 45.5 and 48.5 ns at 1.3 V). The attempts are recorded in
  ``runs/detection_delay_margin.rst``.
* The comparator's own hysteresis is about zero at ff_hot and spreads by
  about 6 mV sigma between parts, so the total hysteresis of single parts
  overlaps between adjacent settings, and setting 1 reads 9.94 mV at
  ff_hot and 1.3 V (push), just under 10 mV.
* The benches run at setting 0, below the 10 to 30 mV of the hysteresis
  stretch rows, because the buck bench's 4.7 nF is below the minimum
  output capacitance of every setting.
* The push current over the first 100 ns after closure reaches 15.4 mA
  nominal and 17.15 mA at +3σ (ff_hot). No row judges it, and it sets the
  minimum output capacitance.
* The detection delay at tt is above the 25 ns of the stretch row.
* The quiescent current is 39.6 µA at tt, under the 40 µA limit but above
  the 39 µA aimed for.
* The sources and the driver are simulated from their schematics with
  estimated wire loads, because they are not drawn. Their devices carry no
  sa and sb, like the extracted bias master that they copy.
* Extraction writes no diffusion lengths, so no extracted run sees the
  kit's stress model. ``make lod`` runs the level shifter's and the
  comparator's own benches on their schematics with and without them.
* The window moves by about -1.2 to -1.3 mV for each mV that the level
  shifter's VDD lies below the bias's, so the top cell, which is not drawn
  yet, must feed the core from its own supply straps.

Curves
------

The layout picture is from this revision. The other curves were made by
``make plots`` on revision 9fb9566, before this revision's front end, and
were not made again, so their figures are those of the earlier comparator
and level shifter at its fixed hysteresis.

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
