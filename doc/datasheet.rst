taisamp datasheet
=================

taisamp converts a 0.8 Vpp differential input at 50 MS/s to 8-bit offset-binary
codes. Two channels take alternate samples through one bootstrapped front
switch and their own bootstrapped SAR switches, with no buffer between them.
Every figure here comes from transistor-level simulation with the
co-simulated logic on the bench board, none yet from the model. The run that
made each figure is named beside it, and says whether the front sampler and
the SAR switches were simulated as drawn and extracted or as schematics. The
comparator is its schematic wherever the drawn comparator is not named.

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

The references sit at vcm = 0.6 V and vrefp - vrefn = 0.505 V. The span
was set from the staircase with the drawn front sampler and SAR switches
extracted, whose top-plate parasitic raised the gain, and with the
comparator's schematic: at tt the staircase gives 307.2 codes a volt, so
full scale is 0.833 Vpp and the 0.8 Vpp input lies at -0.35 dBFS, and at
ss_cold 301.7 codes a volt (scratch staircase runs of the commit that drew
the cells). With the drawn comparator, its input capacitance raises the
gain and the 0.8 Vpp input clips: a differential DC step of +-0.3 V gives
323 codes a volt at tt and 328 at ff_cold, full scale 0.79 and 0.78 Vpp
(scratch runs of the slice with all three drawn cells extracted).

Curves
------

.. image:: staircase_tt.png

Staircase at tt (commit 61f9373): codes of both channels over 32 levels and
one beyond each end, and their error from the best-fit line.

.. image:: sndr_spectrum_tt.png

Spectrum of the 128-point record at bin 61 (23.83 MHz) at tt, after the
test-mode trim search (sndr bench of a whole CI run of commit 3438116).

Layout
------

The front sampler, both SAR switches and the comparator are drawn in Magic
Tcl (``layout/``, ``make layout``), and each passes the kit's DRC deck with
zero errors and LVS. The slice benches simulate the front sampler and the
SAR switches as extracted with capacitance only. The comparator's extracted
netlist decides correctly, but a conversion then outlasts the code's take at
tt and ss, where its last decisions come after the code is taken, so the
slice keeps its schematic until the layout is faster.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - front_sampler
     - 93.0 x 46.5
     - 4,324.5
   * - sar_switches
     - 58.6 x 65.2
     - 3,820.7
   * - comparator
     - 51.0 x 119.8
     - 6,111.2

.. image:: layout_front_sampler.png

front_sampler: the p side on the left, its mirror on the right, the boost
capacitors above each side and the clock buffer between them.

.. image:: layout_sar_switches.png

sar_switches: channel A above the shared vss rail and channel B mirrored
below it, each boost capacitor over its own switch.

.. image:: layout_comparator.png

comparator: the trim switches at the bottom, the mirrored trim and
coupling arrays above them, then the input pair, the latch and the
self-timing, with the inputs on the left and outp and outn on the right.
