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

Every figure here names the run that made it. In the whole-macro runs the
bias, the level shifter and both comparators are simulated from their
extracted layouts (capacitance only), and the driver and the sources from
their schematics. The results table of the specification's rows is in the
README.

Operation
---------

The window is set by resistor ratios and VREF. VCMD and VSNS are each
divided by three in res_high_po dividers of 30 kΩ units (20 kΩ at each
tap). PMOS shift sources, stacks of the bias master device, put about
1.67 µA into the pull comparator's command tap and the push comparator's
sense tap, which raises each by about 33 mV. The bias forces VREF across a
150 kΩ res_high_po resistor, so the shift voltage is VREF times a resistor
ratio and tracks the process and temperature of the dividers.

The push comparator's output rises when VCMD is about 100 mV above VSNS,
and the pull comparator's when it is about 100 mV below. The driver gates
both with EN and the ready flag, keeps a dead time of about 3 ns between
the two switch lines, and buffers them to UP and DN. The push source is a
mirror of 3136 PMOS fingers of 1.8/1.5 um and the pull source one of 3280
NMOS fingers of 0.53/2 um, each fed from a single reference finger whose
current is copied in one stage from the bias master gate (pull) or from
the bias's NMOS gate line (push). Each reference
drain follows IOUT through a replica of its switch scaled to the mirror
ratio, so the current holds within a few percent over 0.5 to 1.3 V. A
buffer holds each large mirror gate and charges it at wake-up, and a
capacitor driven from the switch line returns most of the charge that the
switch kicks onto the gate at closure.

After EN rises, the ready flag stays low until a replica of the shift
current has passed 78% of its final value and both mirror gates carry two
thirds of their final current, then a further delay of about 250 ns covers
the comparators' own wake-up. The macro takes 0.44 to 0.81 µs from EN to
its first valid detection (wake bench, every corner), and at most 0.95 µs
in 30 mismatch samples at ss_cold. An error of ±60 mV at wake-up fires no
source, also in those 30 samples.

Operating conditions
--------------------

========================  ===================  =====================================
Quantity                  Range                Note
========================  ===================  =====================================
VDD                       1.62 to 1.98 V
Temperature               -40 to 85 C
VREF                      0.6 V                gates only
VCMD, VSNS                0.4 to 1.4 V         each loaded by two 90 kΩ dividers
IOUT                      0.5 to 1.3 V         specified range of the source current
Output capacitance        at least 7.2 nF      see below
========================  ===================  =====================================

The minimum output capacitance follows from the charge that a source
delivers after the error has crossed its release point, which must not
carry the output to the opposite trip point. In the buck bench the
effective release delay is at most 64 ns. The current over that time is
the mean over the first 100 ns after closure, whose highest value is the
push source at ff_hot, 1.3 V out, at +3σ (15.9 mA, drive bench with 30
samples). With the narrowest window of a 3σ part (142 mV from the push
release point to the pull trip point), the capacitor must be at least
15.9 mA × 64 ns / 142 mV = 7.2 nF. The 64 ns and 142 mV come from the
first macro and were not derived again for this revision. The buck bench
holds two clean steps below that bound at every corner for the nominal
part: at 6.8 nF for a 120 mV step just past the window and back, and at
5.6 nF and at the 4.7 nF of the bench for the full step.

The dividers draw from VCMD and VSNS. At 0.9 V each pin sources
19.3 µA (supply bench, tt), and 1.4 V over 45 kΩ, about 31 µA, at 1.4 V. In power-down the
divider feet are open and both pins draw no measurable current.

Characteristics not in the specification's rows
-----------------------------------------------

These figures come from the same ``signoff run`` as the README's table
unless another source is named.

==============================================  =====================  ==============================
Quantity                                        Value                  Source
==============================================  =====================  ==============================
Source current, mean over the first 100 ns      9.6 to 14.4 mA         drive bench, every corner
Sink current, mean over the first 100 ns        8.7 to 12.4 mA         drive bench, every corner
Source current, first 100 ns, mean ± 3σ         9.2 to 15.9 mA         drive bench, 30 samples
Sink current, first 100 ns, mean ± 3σ           7.2 to 13.9 mA         drive bench, 30 samples
Source current 500 ns after closure             9.2 to 12.3 mA         drive bench, every corner
Sink current 500 ns after closure               8.8 to 10.9 mA         drive bench, every corner
Source and sink current sigma                   3.0 to 4.4%            drive bench, 30 samples
Trip sigma at the input                         6.1 to 8.0 mV          trip bench, 30 samples
Hysteresis, nominal part                        2.0 to 10.6 mV         trip bench, every corner
Release delay, 50 mV step back to zero error    53 to 74 ns            delay bench, every corner
Current from VCMD and from VSNS at 0.9 V        16.5 to 23.1 µA        supply bench, every corner
Wake-up time, 30 samples                        at most 0.95 µs        wake bench, ss_cold
==============================================  =====================  ==============================

Each figure is from the run of ``make test`` on this revision, with the
bias, the level shifter and the comparators extracted and the driver and
the sources from their schematics. The current in the first 100 ns after
closure is high at the fast corner because the switch still kicks charge
onto the mirror gate, which the capacitor of the surge group returns only
in part. At ss_cold and 1.98 V (a crossing) the sink instead starts at
about 7.0 mA and settles within about 1 µs (design notes).

Curves
------

.. figure:: layout.png

   The drawn core, from left to right the bias, the level shifter and the
   comparator, drawn by ``make plots`` from the layouts of ``make layout``.

.. figure:: system_tt.png

   The whole macro in the buck bench at tt, stepping VCMD from 0.4 to 1.4 V
   and back (system bench at tt with the core extracted, from the run of ``make test`` on this revision, drawn by ``arnbb.plots`` as ``make plots`` does). The push source
   fires once on the rising step and the pull source once on the falling
   step. The slow ripple afterwards is the ringing of the bench's LC, whose
   Q is 10.
