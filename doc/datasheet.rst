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
tt (commit 745e912) gives 309 codes a volt, so full scale is 0.829 Vpp and the
0.8 Vpp input lies at -0.31 dBFS. That gain puts the top-plate parasitic at the
sampling instant at about 12.5 % of the array
(0.415 V = 0.47 V x 127/128 x C_array / (C_array + C_top)), inside the 11 to 15 %
the reference span was chosen for.

Curves
------

.. image:: staircase_tt.png

Staircase at tt (commit 745e912): codes of both channels over 32 levels and
one beyond each end, and their error from the best-fit line.

.. image:: sndr_spectrum_tt.png

Spectrum of the 128-point record at bin 61 (23.83 MHz) at tt, after the
test-mode trim search (CI run of commit 74fae92).
