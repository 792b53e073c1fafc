taisamp datasheet
=================

taisamp converts a 0.8 Vpp differential input at 50 MS/s to 8-bit offset-binary
codes. Two channels take alternate samples through one bootstrapped front
switch and their own bootstrapped SAR switches, with no buffer between them.
Every figure here comes from transistor-level simulation of the schematic with
its co-simulated logic on the bench board; none comes yet from an extracted
layout or from the model. The run that made each figure is named beside it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - logic_ns (ns)
   * - tt
     - typical
     - 1.20
     - 27
     - 0.40
   * - ss_hot
     - slow
     - 1.08
     - 85
     - 0.60
   * - ss_cold
     - slow
     - 1.08
     - -40
     - 0.60
   * - ff_cold
     - fast
     - 1.32
     - -40
     - 0.25

logic_ns is the delay from a comparator decision to its DAC control that every
bench applies to the co-simulated logic. The bench board feeds the input through
25 ohm a side, the clock through 50 ohm with 50 ps edges, each reference through
20 ohm and vdd through 0.5 ohm and 0.5 nH.

References
----------

The references sit at vcm = 0.6 V and vrefp - vrefn = 0.47 V. The staircase at
tt (commit 61f9373) gives 316 codes a volt, so full scale is 0.810 Vpp and the
0.8 Vpp input lies at -0.1 dBFS, closer to full scale than the -0.3 to
-0.5 dBFS that the reference span was chosen for (309 codes a volt before the
bootstrap turn-off was changed). The sndr records at every corner put the
signal at -0.21 to -0.24 dBFS without clipping.

Curves
------

.. image:: staircase_tt.png

Staircase at tt (commit 61f9373): codes of both channels over 32 levels and
one beyond each end, and their error from the best-fit line.

.. image:: sndr_spectrum_tt.png

Spectrum of the 128-point record at bin 61 (23.83 MHz) at tt, after the
test-mode trim search (sndr bench of a whole CI run of commit 3438116).
