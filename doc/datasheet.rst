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
tap). PMOS shift sources, stacks of the bias master device, put about
1.67 µA into the pull comparator's command tap and the push comparator's
sense tap, which raises each by about 33 mV. The bias forces VREF across a
150 kΩ res_high_po resistor, so the shift voltage is VREF times a resistor
ratio and tracks the process and temperature of the dividers. The window
is VREF / 6, 100 mV at the nominal 0.6 V.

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
thirds of their final current, then a further delay of about 250 ns covers
the comparators' own wake-up. The macro takes 0.44 to 0.80 µs from EN to
its first valid detection (wake bench, every corner, extracted core), and
at most 0.95 µs in 30 mismatch samples at ss_cold. An error of ±60 mV at
wake-up fires no source, also in those 30 samples. While EN is low both
sources are off, UP and DN are low and the dividers are open.

Pins
----

The currents are from the supply bench at tt (extracted core) with VCMD
and VSNS at 0.9 V, unless a range over the corners is given.

========  =========  =====================================================  ===============================================
Pin       Direction  Function                                               Current
========  =========  =====================================================  ===============================================
VDD       supply     1.62 to 1.98 V                                         38.9 µA enabled at 1.8 V, at most 0.50 µA powered down (ff_hot)
VSS       supply     ground
EN        input      high: enabled, low: powered down                       gate only
VREF      input      0.6 V from the chip's reference                        gate only
VCMD      input      envelope command, 0.4 to 1.4 V                         19.3 µA (16.5 to 23.1 µA over the corners), none powered down
VSNS      input      sensed modulator output, 0.4 to 1.4 V                  the same as VCMD
IOUT      inout      push and pull current into 0.5 to 1.3 V                10 mA ± 25% while a source is on
UP, DN    output     push or pull source on, CMOS levels                    drives one CMOS gate input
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
Output capacitance        at least 7.2 nF      see below
========================  ===================  =====================================

The minimum output capacitance follows from the charge that a source
delivers after the error has crossed its release point, which must not
carry the output to the opposite trip point. In the buck bench the
effective release delay is at most 64 ns. The current over that time is
the mean over the first 100 ns after closure, whose highest value is the
push source at ff_hot, 1.3 V out, at +3σ (15.9 mA, drive bench with 30
samples, schematic sources). With the narrowest window of a 3σ part
(142 mV from the push release point to the pull trip point), the capacitor
must be at least 15.9 mA × 64 ns / 142 mV = 7.2 nF. The 64 ns and 142 mV
come from the first macro and were not derived again for this revision.
The buck bench holds two clean steps below that bound at every corner for
the nominal part: at 6.8 nF for a 120 mV step just past the window and
back, and at 5.6 nF and at the 4.7 nF of the bench for the full step.

Results
-------

Each row of the specification, with its worst figure over the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, low) and its margin. Every figure comes from
``make test`` (``signoff run signoff/arnbb.toml`` and the drawn cells' own
configurations), run by ``.ci/run`` on a clean clone of revision 5b23399.
The commits after it change only the documents and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 10 16 12

   * - Row
     - Limit
     - Result
     - Margin
     - Worst at
     - Source
   * - Detection delay, push, 50 mV beyond the trip
     - ≤ 50 ns
     - 47.0 ns
     - 6%
     - ss_cold, 1.3 V
     - extracted core
   * - Detection delay, pull
     - ≤ 50 ns
     - 45.0 ns
     - 10%
     - ss_cold, 1.3 V
     - extracted core
   * - Detection delay at 0.4 and 1.4 V, push and pull
     - ≤ 50 ns
     - 49.0 and 45.0 ns
     - 2% and 10%
     - ss_cold, 1.4 V
     - extracted core
   * - Detection delay, comparator alone
     - ≤ 50 ns
     - 41.5 ns
     - 17%
     - ss_cold, 1.3 V
     - extracted comparator
   * - Trip point, push, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 73.3 to 127.5 mV
     - 3.3 and 2.5 mV
     - ff_hot 0.5 V, ss_cold 1.3 V
     - extracted core
   * - Trip point, pull, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 77.2 to 126.2 mV
     - 7.2 and 3.8 mV
     - ff_hot 0.5 V, ss_cold 1.3 V
     - extracted core
   * - Level shifter threshold, mean ± 3σ of 30 samples
     - 70 to 130 mV
     - 84.8 to 112.3 mV
     - 14.8 mV
     - ss_cold, 1.3 V
     - extracted level shifter
   * - Quiescent current, enabled
     - ≤ 40 µA
     - 38.9 µA
     - 1.1 µA
     - tt
     - extracted core
   * - Power-down current
     - ≤ 1 µA
     - 0.50 µA
     - 0.50 µA
     - ff_hot
     - extracted core
   * - Wake-up to valid detection
     - ≤ 1 µs
     - 0.80 µs
     - 20%
     - ss_cold
     - extracted core
   * - Misfires during wake-up at 0 and ±60 mV, nominal and 30 samples
     - 0
     - 0
     -
     - every corner, ss_cold
     - extracted core
   * - Push current into 0.5 to 1.3 V
     - 7.5 to 12.5 mA
     - 8.88 to 11.02 mA
     - 1.38 mA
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
     - 7.91 to 12.07 mA
     - 0.41 mA
     - ss_cold 0.5 V
     - schematic sources
   * - Pull current, mean ± 3σ of 30 samples
     - 7.5 to 12.5 mA
     - 8.23 to 11.91 mA
     - 0.59 mA
     - ff_hot 1.3 V
     - schematic sources
   * - Clean steps in the buck bench (4.7 nF, 5.6 nF, and 6.8 nF for a step just past the window)
     - ≥ 2
     - 2
     -
     - every corner
     - extracted core
   * - Bias start-up, resistor voltage over VREF, also at -40 and 85 C
     - 0.95 to 1.05
     - 0.9994 to 1.0002
     - 4.9%
     - ff_hot
     - extracted core
   * - Phase margin, V-to-I loop and the four mirror-gate buffer loops
     - ≥ 45°
     - 64.3°
     - 19.3°
     - ss_cold, V-to-I loop
     - extracted core
   * - Model detection delay against the transistors
     - ≤ 20%
     - 9.3%
     - 10.7 points
     - ss_cold, pull at 0.5 V
     - model against extracted core
   * - Stretch: detection delay at tt
     - ≤ 25 ns
     - 36.0 ns, missed
     -
     - tt, 1.3 V
     - extracted core
   * - Stretch: hysteresis
     - 10 to 30 mV
     - 2.0 to 10.6 mV, missed
     -
     - ff_hot, 0.5 V
     - extracted core

Mismatch
--------

The trip, hysteresis and current figures of single parts spread as below
(30 fixed-seed samples per corner and level in ``make test``, and 300 at
tt and 1.3 V from ``make trip300``).

==============================================  =====================  ==============================
Quantity                                        Value                  Source
==============================================  =====================  ==============================
Trip point sigma at the input                   6.1 to 8.0 mV          trip bench, 30 samples, extracted core
Trip point, push, 300 samples at tt and 1.3 V   81.9 to 122.6 mV       mean ± 3σ, extracted core
Trip point, pull, 300 samples at tt and 1.3 V   82.1 to 122.9 mV       mean ± 3σ, extracted core
Hysteresis, nominal part                        2.0 to 10.6 mV         trip bench, every corner, extracted core
Hysteresis, 300 samples at tt and 1.3 V         2.1 to 40.7 mV         lowest and highest sample, sigma 6.9 to 7.6 mV
Source and sink current sigma                   3.0 to 4.4%            drive bench, 30 samples, schematic sources
Source current, first 100 ns, mean ± 3σ         9.2 to 15.9 mA         drive bench, 30 samples, schematic sources
Sink current, first 100 ns, mean ± 3σ           7.2 to 13.9 mA         drive bench, 30 samples, schematic sources
==============================================  =====================  ==============================

Other characteristics
---------------------

==============================================  =====================  ==============================
Quantity                                        Value                  Source
==============================================  =====================  ==============================
Source current, mean over the first 100 ns      9.6 to 14.4 mA         drive bench, every corner
Sink current, mean over the first 100 ns        8.7 to 12.4 mA         drive bench, every corner
Source current 500 ns after closure             9.2 to 12.3 mA         drive bench, every corner
Sink current 500 ns after closure               8.8 to 10.9 mA         drive bench, every corner
Release delay, 50 mV step back to zero error    53 to 74 ns            delay bench, every corner, extracted core
==============================================  =====================  ==============================

The current in the first 100 ns after closure is high at the fast corner
because the switch still kicks charge onto the mirror gate, which the
capacitor of the surge group returns only in part. At ss, -40 C and 1.98 V
(a crossing) the sink instead starts at about 7.0 mA and settles within
about 1 µs.

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once at the crossings
that the ranges allow (revision 66a299f, extracted core, outside CI). No
figure that a row judges leaves its limit.

=====================================================  ==========  ==============  ===============  ===============  ==============
Crossing                                               Start-up    Threshold (mV)  Comparator (ns)  Source (mA)      Sink (mA)
=====================================================  ==========  ==============  ===============  ===============  ==============
ss, 85 C, 1.62 V                                       0.9998      103.8           35.3 to 36.1     8.66 to 8.67     9.25 to 9.26
ff, -40 C, 1.98 V                                      0.9998      95.8            28.7 to 29.6     11.12 to 11.24   10.75 to 10.78
ff, 85 C, 1.62 V                                       0.9997      101.5           28.4 to 29.1     10.70 to 10.96   10.87 to 10.92
ss, -40 C, 1.98 V                                      0.9998      97.8            35.0 to 36.0     8.64 to 8.72     8.76 to 9.28
ss, -40 C, 1.62 V, resistors and capacitors low        0.9998      95.1            35.9 to 39.0     11.61 to 11.74   12.24 to 12.33
ff, 85 C, 1.98 V, resistors and capacitors high        0.9997      104.5           28.4 to 28.9     8.36 to 8.46     8.19 to 8.27
=====================================================  ==========  ==============  ===============  ===============  ==============

Start-up is the bias alone, the threshold the level shifter alone at
0.9 V, the delay the comparator alone at 0.5 and 1.3 V, and the currents
the drive bench at 0.5 and 1.3 V out, settled.

Behavioural model
-----------------

``model/arnbb.va`` is a continuous-time Verilog-A model of the whole macro
with its pins (VDD, VSS, EN, VREF, VCMD, VSNS, IOUT, UP, DN), compiled by
OpenVAF (``make model``) and loaded into ngspice as an OSDI device. It has
no events. The window edges are ``VREF / 6`` plus an offset for each side
that varies linearly with the VSNS level. Each side has a normalised
preamp node that lags, with one time constant while firing and another
while releasing, toward ``tanh`` of the overdrive over a fitted width. The
comparator state is a narrow decision on that node, and it adds the
hysteresis back into the overdrive, so the state is bistable. The driver
is a further lag, the interlock holds one source off until the other has
been off for the dead time, and the ready node lags EN. Each source gives
its settled current as a quadratic in the IOUT voltage, plus a surge that
decays after closure, and a soft knee at either rail.

The model bench (``signoff sim signoff/arnbb.toml model``, part of
``make test``) fits every parameter at each corner from block runs through
that corner's netlist, with the drawn cells extracted:

* the level shifter's thresholds (shift bench at 0.5 and 1.3 V),
* the comparator alone, with its taps raised by the shifter's offset: trip
  point, release point, and delay at 20, 50 and 100 mV of overdrive at the
  input (``benches/model_comparator.sp``),
* the driver in place with the bias and the sources: flag delays, dead
  time and the ready delay (``benches/model_driver.sp``),
* the sources (drive bench at 0.5, 0.9 and 1.3 V), and the pin currents
  (supply bench).

The macro's own delay is never a parameter. The bench then runs the delay
bench at 0.5 and 1.3 V on the transistors and on the model, and prints the
larger error of push and pull in percent of the transistor figure.

=========  =====================  ==================  ==================
Corner     Transistors (ns)       Model (ns)          Largest error
=========  =====================  ==================  ==================
tt         34.0 to 36.0           33.0 to 35.0        5.7%, pull at 1.3 V
ss_cold    43.0 to 47.0           39.0 to 44.0        9.3%, pull at 0.5 V
ff_hot     26.0 to 27.0           26.0 to 28.0        3.8%, push at 0.5 V
=========  =====================  ==================  ==================

The envelope record runs on the model in the buck bench of the system
bench with 7.2 nF, the minimum output capacitance. VCMD rises from 0.5 to
1.3 V at 2 µs, falls back at 17 µs and rises to 0.9 V at 32 µs. Each edge
is a 120 ns raised cosine, the edge of a 5 MHz envelope. The rise time is
the time that VSNS takes from 10% to 90% of the full-range rise. The
overshoot is the highest VSNS above 1.3 V before the fall. The record runs
with the enhancer and with EN held low (the buck alone). Both are printed,
not gated.

=========  =====================  =====================  ======================  ======================
Corner     Rise with (ns)         Rise without (ns)      Overshoot with (mV)     Overshoot without (mV)
=========  =====================  =====================  ======================  ======================
tt         400                    4010                   51                      689
ss_cold    472                    4010                   57                      689
ff_hot     347                    4010                   65                      689
=========  =====================  =====================  ======================  ======================

Without the enhancer the buck's LC (Q of 10) rings and the output takes
microseconds to rise. With it the push source slews the output at about
1.4 V/µs and releases inside the window, and the output overshoots by
less than the window, so the pull source stays off. The figures without the enhancer are the same at every corner,
because the buck in the bench is ideal.

Design review
-------------

The plan and the first circuits were reviewed case by case, and
``design_review.rst`` keeps the result as a table (R1 to R21). Each row
names the failing case, its severity, the fix, and the run that covers it
with its present result.

Known limits
------------

* The detection delay at ss_cold holds the 50 ns limit with less than the
  10% margin the design aimed for (47.0 ns at 1.3 V and 49.0 ns at 1.4 V,
  push).
* The trip rows hold with 2.5 to 3.3 mV to spare at the worst corner and
  level, short of the 5 mV aimed for.
* The push current over the first 100 ns after closure reaches 14.4 mA
  nominal and 15.9 mA at +3σ (ff_hot, 1.3 V). No row judges it, and it
  sets the minimum output capacitance of 7.2 nF.
* The hysteresis is 2 to 11 mV on a nominal part, below the 10 to 30 mV
  of the stretch row, and spreads from 2 to 41 mV between parts.
* The detection delay at tt is 36 ns, above the 25 ns of the stretch row.
* The sources and the driver are simulated from their schematics with
  estimated wire loads, because they are not drawn.

Curves
------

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
   comparator, drawn by ``make plots`` from the layouts of ``make layout``.
