Simulator settings
==================

Every slice bench runs with ``reltol=3e-4`` and ``xtrtol=7``. The co-simulated
logic brings XSPICE devices into each deck, and ngspice then lowers the
transient tolerance ``trtol`` from 7 to 1 unless ``xtrtol`` restores it. The
two settings were chosen from one 200 ns run of the whole slice at tt with a
DC input of +0.3 V differential, repeated at four tolerances. The figure
compared is the top-plate difference of each channel at its first comparison,
averaged over its second to fourth samples, and the codes of all nine samples.

.. list-table::
   :header-rows: 1

   * - Options
     - Channel A (mV)
     - Channel B (mV)
     - Codes after start-up
     - CPU-minutes per simulated us
   * - reltol=1e-4 (trtol lowered to 1)
     - 290.5
     - 290.4
     - 220 on both channels
     - about 28
   * - reltol=1e-4 xtrtol=7
     - 290.3
     - 290.3
     - 220 on both channels
     - 14.7
   * - reltol=3e-4 xtrtol=7
     - 290.6
     - 289.5
     - 220 on both channels
     - 8.9
   * - reltol=1e-3 xtrtol=7
     - 305.4
     - 302.2
     - 224 and 225
     - 2.5 to 5

With ``reltol=1e-3`` the sampled difference was 12 to 15 mV (4 to 5 LSB) off,
and unequal between the channels, which showed in a staircase as a 3 to 4 %
gain difference between channels that the circuit does not have. Restoring
``trtol`` moved nothing by more than 0.3 mV. ``reltol=3e-4`` stays within
1 mV (0.3 LSB) of the finest run on channel B and within 0.1 mV on channel A,
at a third of its cost, and it is the setting of every bench. The CPU rates
were read on a machine shared with other runs, so they compare with each
other and are higher than a quiet machine gives.

Every slice bench also ramps the supply from 0 V in 5 ns (the board's
``supply_ramp``), so the operating point is the trivial one with every node at
0 V. Started at full supply, the operating point of the slice failed to
converge at ``reltol=1e-4``, and a failed operating point leaves latches in an
undefined state.

``cshunt=1e-17`` adds 10 aF from every node to ground. Without it, a first
whole CI run stopped twice with a time step that collapsed to 6e-22 s: the
staircase at ss_cold 215 ns into its run, and the second trial of the
test-mode trim search of the sndr bench at ss_cold with mismatch sample 2,
33 ns into its run. That trial run again alone stopped at the same instant
with the same options, and ran to its end both with ``cshunt=1e-17``
(53 CPU-seconds) and with ``method=gear`` (67 CPU-seconds). The added
capacitance is four orders below the smallest wire load of the cells.

Even so, trap integration stopped the staircase at ff_cold 387 ns into its
run, with the same collapsed time step, and ``itl4=100`` did not help. For
a while the staircase, ripple, power and test-mode decks therefore
integrated with gear, and the command benches repeated a collapsed run with
gear or at reltol=1e-4. The two causes of those collapses are now mended
(next section), so every slice run integrates with trap at the sign-off
tolerance and none is repeated at another setting. Each deck prints
``collapsed_runs``, which is 1 when its transient stopped short of its end,
and the offset and sndr benches print it with ``gear_runs``; project rows
hold both at 0.

The logic interface and trap
----------------------------

The slice's logic runs in d_cosim, which in ngspice 45 cannot take a time
step back. When an output truncates a step, d_cosim drops the inputs queued
behind that output, and when two queued inputs in one step each change an
output, one change is lost. That truncation also cut the step to a tenth at
each output until it collapsed. A marker dac_bridge on every logic input
(its output into 1 Meg, nothing else) puts a breakpoint on each input event,
so that every accepted step ends on an input. The input bridges, the
markers, the single d_cosim instance and the output bridges are in
``bench/common/logic_interface.inc``, which every slice deck includes
through ``logic.inc``.

Verilator starts its two-state values at 0, so a reset held low from time
zero gives the logic no falling edge, and its code registers started at 0
instead of 128. A 25 ps pulse ORed into the logic's reset input gives it
that edge, and dout holds 128 in reset (start-up run at tt).

``make lossless`` drives the interface alone with 2,339 slice-like input
edges over 2.44 us (reset, clk, the phi windows and decision pulses,
including time-outs and a reset in mid-conversion), 299 successive pairs
1 to 30 ps apart and 1,899 pairs 0.2 to 2 ns apart, while a 1 ps pulse into
an RC forces about 5,300 rejected time points. It compares every dout and
control edge with the same vectors run through Verilator alone, within
500 fs. With the markers, 0 of 2,318 edges differ. A copy without them,
made by a patch in ``tests/faults``, loses 74, and the target fails unless
both results hold.

The markers cost about 6 % CPU: a 135 ns deck of the whole slice at tt with
trap took 220 CPU-seconds with them and 207 without, with the same codes,
side by side (working tree before the comparator change). The same deck
run to 225 ns stopped at 143.5 ns without the markers and ran through with
them in 422 CPU-seconds.

The second cause was the comparator's re-arm timer. Its detector, a ratioed
NMOS stage loaded by a poly resistor, crossed its threshold slowly. In the
review of the corner work, with the markers in place, trap still stopped the
ripple deck at ff_cold at 162.83 ns and the staircase at 192.20 ns, each
time while the comparator that had just decided sat in that transition. The timer now ends in an
inverter whose output pulls its own input down, so the edge is
regenerative (Design review).

With both changes in, the largest time step was compared side by side,
0.5 ns against 50 ps, with trap at the sign-off tolerance (scratch runs of
the working tree, eight to eleven runs at once on the 8-core machine, so
the CPU seconds compare within a row only):

.. list-table::
   :header-rows: 1

   * - Deck
     - Largest step 0.5 ns
     - Largest step 50 ps
   * - whole slice at tt, 225 ns (previous comparator)
     - 358 CPU-s
     - 370 CPU-s
   * - staircase at ff_cold, 830 ns
     - 1886 CPU-s
     - 1922 CPU-s
   * - ripple at ff_cold, 810 ns
     - collapsed at 605 ns after 1433 CPU-s
     - 1879 CPU-s

50 ps costs 2 to 3 % more where both run through and is the only one of the
two that ran every deck through, so every slice deck and the sndr bench use
it.

The turn-off race and the tolerance
-----------------------------------

The SAR switch's turn-off used to reset its bootstrap capacitor's bottom
plate while the main switch still conducted. ngspice integrated that race
differently in the two channels unless the tolerance was tight, which showed
as a gain difference between the channels. The same 200 ns run of the slice
at tt (+0.3 V differential DC, the top-plate difference just before each
channel's first comparison, settled value) was repeated at several settings,
side by side on one machine, on commit cdd1d13 (race present) and on commit
9658af9 (bottom-plate reset delayed until the gate is off).

.. list-table::
   :header-rows: 1

   * - Options
     - Race present: A / B (mV)
     - Race removed: A / B (mV)
     - CPU seconds, race present
   * - reltol=1e-4 xtrtol=7
     - 290.31 / 290.31
     - 292.28 / 292.23
     - 388
   * - reltol=3e-4 xtrtol=7
     - 290.56 / 288.45
     - 292.25 / 292.26
     - 208
   * - reltol=2e-4 xtrtol=7
     - 290.38 / 290.61
     -
     - 303
   * - reltol=3e-4 xtrtol=7 method=gear
     - 290.04 / 290.04
     -
     - 365
   * - reltol=3e-4 (trtol lowered to 1)
     - 290.40 / 290.40
     -
     - 513

With the race present, reltol=3e-4 put channel B 2.1 mV (0.7 %) below
channel A, an image at fs/2 - fin about 49 dB below the signal. With it
removed, reltol=3e-4 and reltol=1e-4 agree within 0.05 mV on both channels,
so the benches keep reltol=3e-4. ``make sndr-accuracy`` holds this setting to
reltol=1e-4 on the sndr records themselves (next section).

The sndr records at two tolerances
----------------------------------

``make sndr-accuracy`` runs the sndr bench at tt and at one more corner with
the sign-off setting and with reltol=1e-4, and ``bench/accuracy/compare.py``
fails unless every record agrees within 0.3 dB. Its tt pair was run on
commit 9658af9, beside other runs on an 8-core machine:

.. list-table::
   :header-rows: 1

   * - Setting
     - SNDR (dB)
     - Gain difference A to B (%)
     - CPU seconds
   * - reltol=3e-4 xtrtol=7
     - 50.361
     - -0.066
     - 3425
   * - reltol=1e-4 xtrtol=7
     - 50.344
     - -0.066
     - 5697

The two agree within 0.02 dB, against 3.2 dB on the same pair before the
turn-off race was removed. The worst corner record has not been compared
yet, and neither pair has been repeated on the comparator with the
voltage-domain trim; the pending list keeps both.

On the present design (the sweep of commit bfa0416, all nine records of
``make sweeps``), the time step collapsed to 6e-22 s at reltol=3e-4 in four
of the nine records: tt without mismatch 1.61 us into its run, tt with
mismatch sample 1 0.54 us, ff_cold sample 1 1.10 us and ff_cold sample 2
0.41 us. So the sign-off tolerance does not carry a record through on its
own, not even at tt, and the tt pair cannot be compared at it. The sndr
bench now runs such a record again at reltol=1e-4 (above). None of that
sweep's records gave a figure: it ran twelve records, the tt and ss_hot
reference runs among them, beside a whole CI run on the 8-core machine, so
each record had about half a core, and signoff stopped every one at the
sndr bench's 180 minutes, the records at reltol=3e-4 after about 88
CPU-minutes each. A record needs about 90 CPU-minutes at reltol=3e-4 and
1.5 times that at reltol=1e-4, so run ``make sweeps`` with one record a
core and nothing else on the machine (the Makefile does not enforce the
latter), and the sweep and reference configurations now allow 360
and 300 minutes a record.

The sweep of commit 98ef876 ran that way, one record a core: the records
that collapsed at reltol=3e-4 in the sweep of commit bfa0416 (the circuits
have not changed since) ran from ``bench/accuracy/fine.toml`` at
reltol=1e-4, which is the sndr bench's second setting, and the others from
``bench/sweeps/sweeps.toml``. A record took 6300 to 6500 seconds of
analysis at reltol=3e-4 and 10200 to 10800 at reltol=1e-4, with nine or ten
records on the 8 cores. Figures in dB:

.. list-table::
   :header-rows: 1

   * - Record
     - Setting
     - SNDR
     - Largest error term
   * - tt
     - 1e-4
     - 51.11
     - spur, -60.5 dBFS
   * - tt sample 1
     - 1e-4
     - 49.91
     - fs/2 tone, -58.4 dBFS
   * - ss_hot sample 1
     - 3e-4
     - 49.22
     - fs/2 tone, -59.0 dBFS
   * - ss_hot sample 2
     - 3e-4
     - 49.84
     - spur, -61.0 dBFS
   * - ss_cold sample 1
     - 3e-4
     - 44.33
     - two codes of channel A 4 high (Design failures)
   * - ss_cold sample 2
     - 3e-4
     - 49.71
     - spur, -59.4 dBFS
   * - ff_cold sample 1
     - 1e-4
     - 49.76
     - fs/2 tone, -59.7 dBFS
   * - ff_cold sample 2
     - 1e-4
     - 50.17
     - spur, -60.8 dBFS

tt sample 2 collapsed at reltol=3e-4 too, 2.81 us into its record; its
rerun at reltol=1e-4 was stopped before its end, so it has no figure
(pending list). No record of the present comparator
has been run at both settings, so the sign-off setting's agreement with
reltol=1e-4 rests on the earlier comparator's tt pair above.

Looser settings were tried on the 200 ns run above with the new comparator
(commit 3438116). reltol=5e-4 moved both channels by 1.2 to 1.8 mV against
reltol=3e-4 and cost 0.77 times as much, reltol=1e-3 put the channels 16 mV
apart, and reltol=1e-3 with gear left them 0.6 mV apart at 0.67 times the
cost. None of them is used.

Where a slice run's time goes
-----------------------------

On the 8-core machine of commit 12927a7's runs (2.0 GHz), a slice run costs
27 to 31 CPU-minutes a simulated microsecond with six to eight runs at once,
against 8.1 in the CI of commit 74fae92 on its session's machine, which
simulated an older comparator and fewer capacitor instances. To find a cheaper setting, the staircase deck of that commit at tt
was cut to 160, 200 or 300 ns and run with one change at a time, each
variant one ngspice run, up to eight at once (build/scratch, not kept).
CPU seconds are ngspice's own; accepted and rejected time points and Newton
iterations are from ``rusage all``.

.. list-table::
   :header-rows: 1

   * - 300 ns, options
     - CPU (s)
     - Accepted / rejected points
     - Iterations
   * - reltol=3e-4 xtrtol=7 (sign-off)
     - 552
     - 9438 / 4003
     - 54098
   * - reltol=3e-4 method=gear
     - 789
     - 14015 / 6354
     - 77875
   * - reltol=3e-4 option klu
     - 558
     - 9467 / 4032
     - 56285
   * - reltol=3e-4 abstol=1e-10 vntol=1e-5
     - 534
     - 9455 / 4047
     - 51995
   * - reltol=5e-4
     - 443
     - 7419 / 2877
     - 43084
   * - reltol=1e-3
     - 313
     - 5049 / 1544
     - 30362

Device evaluation is 87 % of the time, at about 4 Newton iterations a time
point, and the step falls to 10 to 30 ps through each conversion (45 points
a nanosecond) against about 125 ps between conversions. itl4 at 5 or 30
changed no count, so no point fails for iterations; the rejected points are
truncation-error rejections. On 160 ns, the comparator of commit 9658af9 (65
devices instead of 127, trim by MOS loads) took 167 s against 258 s, with
3989 time points against 4750; the same run alone on the machine took 153 s,
so eight runs at once cost only about 9 % more each.

Raising the charge tolerance ``chgtol`` from its default 1e-14 C cut the time
points most (chgtol=1e-13: 131 s against 258 s), so it was held to
reltol=1e-4 on a 200 ns piece: the top-plate difference of each channel
200 ps before the reference's first comparison of each conversion, nine
conversions in all, and the codes.

.. list-table::
   :header-rows: 1

   * - 200 ns, options
     - CPU (s)
     - Largest sampled difference from reltol=1e-4 (mV)
     - Codes
   * - reltol=1e-4 (reference)
     - 463
     - 0
     - 
   * - reltol=3e-4 (sign-off)
     - 300
     - 0.49
     - equal
   * - reltol=3e-4 chgtol=3e-14
     - 232
     - 3.99
     - equal
   * - reltol=3e-4 chgtol=5e-14
     - 188
     - 3.47
     - two differ by 1
   * - reltol=3e-4 chgtol=1e-13
     - 163
     - 13.73
     - two differ by 1
   * - reltol=1e-4 chgtol=1e-13
     - 224
     - 2.54
     - one differs by 1

The charge tolerance sets the truncation error of the small device and node
charges, and those carry the sampled value: every looser setting moved it by
0.8 to 4.3 LSB, so none is used. The benches keep reltol=3e-4 with the default
charge tolerance, and fewer devices and events in the slice are the lever
that is left.

The cost deck
-------------

``make cost`` runs one fixed deck of the whole slice with its logic at tt
(``bench/cost/cost.sp``: reset released at 25 ns, a 0.8 Vpp sine at
23.828125 MHz, 225 ns, trap at the sign-off setting) on this design and, side
by side in the same run, on the tree of commit 136bef8 with its own cells and
logic. That reference integrates with gear, because trap collapses there
143.51 ns into the deck. ``bench/cost/report.py`` prints the CPU seconds,
time points, rejected points and Newton iterations of both, and
``cost_ratio``, this design's CPU over the reference's.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (s)
     - Time points
     - Rejected
     - Iterations
   * - commit 136bef8, gear
     - 549
     - 14405
     - 3751
     - 54642
   * - this design
     - 346
     - 10417
     - 2073
     - 39087

That is a ratio of 0.629, from ``make cost`` on the cells of commit
3698e78, with about eight ngspice runs on the 8-core machine (the two cost
runs, four offset runs and two block runs). The design's 346 CPU-s for
225 ns are 1.54 CPU-s a simulated nanosecond.

What moves the cost was found on the same deck, seven variants at once on
the cells of commit b30d71c, with block runs beside them:

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU (s)
     - Time points
     - Iterations
   * - sign-off setting, trap
     - 416
     - 10593
     - 39682
   * - commit 136bef8, gear
     - 545
     - 14405
     - 54642
   * - without the comparators' 128 trim devices (a diagnosis)
     - 354
     - 10583
     - 39743
   * - the bench's 60 driver transistors as controlled sources (a diagnosis)
     - 382
     - 10354
     - 39153
   * - the DAC's unit capacitors merged a plate (a diagnosis)
     - 394
     - 10645
     - 39954
   * - abstol=1e-10 vntol=1e-5
     - 400
     - 10522
     - 38029
   * - reltol=1e-3
     - 284
     - 6805
     - 25161

The iterations stay within 1 % when devices go, so the cost of a run is
the device count times the iterations: about 0.48 CPU-s a MOS device over
the deck, and 57 CPU-s besides. The capacitor instances and the absolute
tolerances move little. Between conversions the 50 ps largest step sets
the time points (100 in 5 ns), and through a conversion the step is 20 ps
on average.

Three attempts were made to reach the rate that CI needs for the sndr and
testmode benches (README, Simulation cost), each measured on this deck:

#. Fewer devices with every function kept. The comparator's trim passes
   the trim pin's level to the plates of a set bit and drops its ten
   buffers (104 devices instead of 129, the same trim map, decision time and
   DAC window in block runs), and the logic's output cells on the controls
   are conductances on vdd that follow the bridge's edge (60 transistors of
   the bench fewer). The ratio went from 0.764 to 0.629. phase_gen keeps its
   140 devices: dropping a redundant input of the phase gates shortened the
   non-overlap from 0.451 to 0.443 ns at tt.
#. A looser truncation tolerance, ``xtrtol=15`` in place of 7. It cut the
   iterations to 0.76 times, but the top-plate difference before channel
   A's first comparison moved by up to 0.80 mV from reltol=1e-4 over five
   conversions, against 0.50 mV at the sign-off setting, and one code
   differed. It is not used: no whole record was compared at both settings,
   and with it the rate would still be about 1.1 CPU-s a nanosecond.
#. A largest step of 100 ps in place of 50 ps. It saved 1 % of the
   iterations (38106 against 38567); with ``xtrtol=15`` as well, 0.72 times
   the iterations, and the sampled difference moved by up to 1.02 mV. Not
   used.

The sampled differences of attempts 2 and 3 come from the cost deck with
the top plates saved, against the same deck at reltol=1e-4 (15720 time
points, 1.73 times the CPU of the sign-off setting), the five conversions
of channel A in 225 ns.

The extracted core
------------------

The slice configurations simulate front_sampler and sar_switches as
extracted with capacitance only (``layout/drawn.toml``). Magic gives each
finger of a multi-finger device its own instance, so the extracted cells
hold 48 and 88 MOS instances against the schematics' 34 and 68, and 129 and
about 400 wiring capacitors. ``make cost`` runs the cost deck on the
schematic and on the extracted cells side by side: 283 against 275 CPU
seconds, an extraction_ratio of 1.030, with 37851 against 38928 iterations
(the run of the commit that drew the cells, beside commit 136bef8 at 437).
Per iteration the extracted cells cost 6 % more.

Merging each group of parallel fingers back into one instance, with the
widths, junction areas and perimeters added and ng set to the finger
count, was tried on the front sampler and not used: its on-resistance at
ss_hot read 56.26 ohm merged against 58.21 ohm finger by finger (scratch
runs of the front_sampler_ron bench), a larger change than the merge
should make.

With the comparator extracted as well (its first layout), the cost deck
took 299 against 314 CPU seconds, but its conversions ran to the time-out,
so that figure says little; the comparator stays a schematic in the slice
(pending list).
