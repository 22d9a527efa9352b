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

Every figure here is a schematic figure from the run named beside it. The
results table of the specification's rows is in the README.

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
the two switch lines, and buffers them to UP and DN. Each source is a
1:3800 mirror whose reference drain follows IOUT, so the current holds
within ±3% over 0.5 to 1.3 V. A buffer holds each large mirror gate, takes
up the charge that the switch dumps on closure, and charges the gate at
wake-up.

After EN rises, the ready flag stays low until a replica of the shift
current has passed 78% of its final value and both mirror gates are near
their final current, then a further delay of about 170 ns covers the
comparators' settling. The macro takes 0.53 to 0.63 µs from EN to its first
valid detection, and an error of ±60 mV at wake-up fires no source.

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
Output capacitance        at least 5.6 nF      see below
========================  ===================  =====================================

The minimum output capacitance follows from the charge that a source
delivers after the error has crossed its release point, which must not
carry the output to the opposite trip point. In the buck bench the
effective release delay is at most 64 ns (from the swing past zero error at
each corner, ``signoff run``, system bench). With the largest source
current that the specification allows (12.5 mA) and the narrowest window
of a 3σ part (142 mV from the push release point to the pull trip point,
30-sample trip runs at ss_cold, level 1.3 V), the capacitor must be at
least 12.5 mA × 64 ns / 142 mV = 5.6 nF. The buck bench holds 2 clean
steps at 5.6 nF at every corner, and also at the 4.7 nF of the plan for
the nominal part.

Characteristics not in the specification's rows
-----------------------------------------------

These figures come from the same ``signoff run`` as the README's table
unless another source is named.

==============================================  ====================  ==============================
Quantity                                        Value                 Source
==============================================  ====================  ==============================
Source current, mean over the first 100 ns      12.8 to 16.1 mA       drive bench, every corner
Sink current, mean over the first 100 ns        14.8 to 16.7 mA       drive bench, every corner
Source current 500 ns after closure             9.12 to 10.59 mA      drive bench, every corner
Sink current 500 ns after closure               9.26 to 9.85 mA       drive bench, every corner
Trip sigma at the input (30 samples)            6.5 to 8.7 mV         trip bench, every corner
Hysteresis, nominal part                        9.0 to 15.0 mV        trip bench, every corner
Release delay, 50 mV step back to zero error    42.8 to 54.3 ns       delay bench, every corner
Mirror ratio sigma, push and pull               7.4% and 4.9%         hand estimate, no mismatch run
==============================================  ====================  ==============================

The current in the first 100 ns after closure is high because the
closing switch still dumps charge onto the mirror gate faster than the
buffer removes it. The mirror ratio sigma is estimated from the kit's
threshold mismatch and is not yet taken from a mismatch run of the drive
bench. At 3σ the push current could reach about ±22%, which is more than
the aim of 10%.

Curves
------

.. figure:: system_tt.png

   The whole macro in the buck bench at tt, stepping VCMD from 0.4 to 1.4 V
   and back (system bench at tt, schematic, drawn by ``make plots``). The push source
   fires once on the rising step and the pull source once on the falling
   step. The slow ripple afterwards is the ringing of the bench's LC, whose
   Q is 10.
