Design review
=============

The taisamp architecture was reviewed before any design work, and then fixed.
The table keeps each finding with its failing case, its severity, the fix and
the test or run that covers it. A second reading of the architecture added R1
and R2, and a review of the first slice, with its cases run on block decks,
slice waveforms, Icarus and a Python SAR model, added DR12 to DR23. A
review of the corner work, which reproduced the lost DAC step and the
collapsed time steps on small decks, added DR24 to DR30. Where the
covering run belongs to a part that is not built yet, the last column says
which part brings it, and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the range near 0.85 Vpp the 0.8 Vpp input sits at -0.5 dBFS, and
       an ideal quantizer on the 128-point record at bin 61 gives 48.3 to
       50.9 dB, which leaves 1.17 mV rms for every other error. The fs/2 tone
       of the channels' offset difference was not counted.
     - blocks sndr_typical
     - Non-quantization error capped at 1.1 mV rms (fs/2 tone 0.5, DAC
       mismatch 0.25, gain and bandwidth 0.2, settling and distortion 0.9).
       The reference span is set from the measured top-plate parasitic.
     - ``tests/test_spectrum.py`` (ideal quantizer on the bench's record);
       the sndr bench prints the fs/2 tone and the harmonics.
   * - DR2
     - A sign search stops on one side of the crossing, so the residual lies
       anywhere in one step (offset 3.7 mV leaves 0.7 mV).
     - blocks offset_trimmed
     - The comparator adds a half step only in test mode, so the search lands
       on the nearest code. Step 1.0 mV +-10 % at tt, range at least
       +-12 mV at every corner.
     - ``tests/test_search.py`` (known offsets of both signs, the 3.7 mV
       case, clipping); the offset bench at tt with 16 samples; the
       comparator's trim block bench. The range at ss_cold is not met and is
       pending.
   * - DR3
     - With no mismatch the test-mode input is exactly zero and a symmetric
       comparator can stay metastable, so a measure on it fails.
     - CI gap
     - An undecided comparison keeps its pre-installed 1 at the time-out. The
       testmode bench runs with non-zero trims.
     - testmode at every corner; the logic's pre-installed bits in
       ``rtl/sar_ctrl.sv``.
   * - DR4
     - A test_mode edge just before a falling clock edge cuts a window or lets
       cm_short pull a fresh sample toward vcm.
     - blocks testmode_code
     - phase_gen re-times test_mode at the start of each phi window and drives
       the front gate and cm_short from the re-timed flop.
     - testmode enters test mode at three phases (between pulses, at the
       re-timing edge, inside a front pulse) and counts codes from two
       samples after each change.
   * - DR5
     - cm_short and the top-plate reset switches pass 0.6 V with gates at 0
       and vdd, and at ss_cold neither device conducts well.
     - blocks testmode_code at ss_cold
     - cm_short is one long NMOS a side (728 ohm at ss_cold); the reset
       switches measure 469 ohm at ss_cold (block runs).
     - testmode enters test mode right after a full-scale level at every
       corner; staircase at ss_cold.
   * - DR6
     - The first comparison fires while the SAR switch still conducts and
       draws gate charge from the floating middle node.
     - degrades SNDR
     - cnv rises at least 0.3 ns after phi falls (0.46 ns at tt, 0.31 ns at
       ff_cold in the phase_gen block run), after the switch's turn-off of
       0.12 to 0.17 ns.
     - sndr and staircase at every corner.
   * - DR7
     - The comparator re-arms before the MSB step of the DAC has settled.
     - degrades margin at ss_cold
     - The comparator's re-arm waits for its outputs to reset and for a
       long-channel delay that covers logic_ns and DAC settling.
     - staircase prints conversion_ns and the least settling margin of any
       bit, measured as DR13 says.
   * - DR8
     - The logic cannot store a decision in 0.3 ns and nothing checks its
       delay.
     - verification gap
     - Valid detection and re-arm are transistors in the comparator. Every
       slice bench applies logic_ns to the co-simulated logic's outputs.
     - staircase prints conversion_ns at every corner; the flow's bound comes
       with the flow (see R1).
   * - DR9
     - With n = 0 the planted non-overlap fault leaves 44 ps of dead time and
       is not caught.
     - CI gap
     - The planted fault takes phi_a's rising edge from the divider before the
       d delay, so rst_a pulls channel B's held sample toward vcm.
     - ``tests/faults/phi_a_early.patch`` on convert_typical.
   * - DR10
     - The slice simulation in CI exceeds the 30-minute aim.
     - CI gap
     - Four corners, model_match at tt with 2 samples, the offset bench on the
       channels alone, faults aimed at the staircase. Benches save only what
       they measure.
     - The README's bench table and each landing's closing note.
   * - DR11
     - Row 4 needs the extracted DAC, which the architecture never drew.
     - verification gap
     - cdac is drawn by its own layout script and extracted with capacitance
       only.
     - thermal_noise once cdac has its layout; pending until then.
   * - DR12
     - Each half-bit of the DAC was one cap_cmim with m=64 to 1, and the kit
       draws one mismatch factor an instance, so the MSB half varied by
       0.9 % instead of 0.1 %.
     - sndr_corners meant little
     - Every DAC unit is its own instance (an xschem instance array with
       m=1), 512 a channel.
     - The offset rows at their samples in CI; sndr_corners by ``make
       sweeps``: 44.33 dB worst (ss_cold sample 1), 49.22 to 51.11 dB at
       the other records (sweep of commit 98ef876; pending).
   * - DR13
     - The settling margin took the level just before a comparison as the
       settled one, so a still-moving DAC gave a positive margin.
     - risks the convert and sndr rows at the slow and fast corners
     - The margin is taken against the settled level fitted to the step's
       tail. The bench's control drivers are sized to each control's load,
       and the comparator's re-arm waits on a timer started by its decision,
       0.78 ns at ss_cold, long enough for the slice's two-bit steps.
     - ``tests/test_settling.py`` (a 2 ns step must give a negative margin);
       staircase at every corner (0.14 ns least, at ss_hot and ff_cold);
       comparator_dac_window block runs, the crossed corners among them.
   * - DR14
     - The comparator decides at a top-plate common mode of 0.50 to 0.55 V,
       where its capacitive trim reached only -6.5/+6.1 mV at ss_cold and
       0.83 mV a step at tt.
     - risks offset_trimmed and sndr at ss_cold
     - The staircase prints the common mode at the first comparison. The
       trim works in the voltage domain (capacitor ratio times vdd), and the
       offset and noise benches run at each corner's common mode from the
       staircase (0.518 to 0.553 V).
     - comparator_trim block runs from 0.45 to 0.60 V at every locked corner;
       comparator_trim_codes block runs: 0.973 to 0.979 mV a step at every
       code at tt, ranges of at least -15.2/+14.2 mV at tt, ss_hot and
       ff_cold.
   * - DR15
     - Each channel's start-up codes were compared with its own median, so a
       stuck channel gave a first good sample of 0.
     - startup row blind
     - Codes are compared with the code that the input gives, from both
       channels' settled codes, which must agree with each other and with
       the nominal transfer.
     - ``tests/test_startup.py`` (one channel stuck, both stuck, late start).
   * - DR16
     - A mirror-image transfer passed every convert row.
     - convert rows blind to sign
     - The staircase fails unless the fitted gain is positive and within 25 %
       of nominal, with both end codes.
     - ``tests/test_staircase_match.py``; the planted phase fault now fails
       the transfer check at tt.
   * - DR17
     - Five planted slips in the measures passed all 109 tests.
     - the specification's test rule
     - Known-answer and garbled-input tests for every measure, and each slip
       tried by hand on a scratch copy.
     - pytest in CI (216 tests).
   * - DR18
     - The first codes after reset came from a DAC that had never sampled,
       and reset held phi_b high so channel B's first sample did not track.
     - quality; startup row blind
     - An armed register in the SAR logic, set by phi and cleared by rst_n,
       holds stop and the code until a sampled conversion. Reset holds both
       phases low.
     - startup prints each channel's first code against the input's code
       (0 codes off at every corner); phase_gen_timing block runs.
   * - DR19
     - The SNDR figures moved by up to 3 dB with the simulator's tolerance,
       because the SAR switch's turn-off race was integrated differently in
       the two channels.
     - every SNDR row
     - The bottom-plate reset now waits until the gate is off. reltol=3e-4
       then matches reltol=1e-4 within 0.05 mV on both channels' sampled
       levels. The sndr bench prints each channel's gain and offset,
       gear_runs and collapsed_runs. At reltol=3e-4 five of the nine records
       of the previous comparator and logic collapsed and gave their figures
       at 1e-4; with DR24 and DR30 mended a record integrates with trap at
       the sign-off setting, and one that collapses fails.
     - ``make sndr-accuracy`` and the Simulator settings document.
   * - DR20
     - Yosys cannot read the SAR control's register with two asynchronous
       controls.
     - blocks every flow row
     - One clear signal, or the structure of DR21.
     - ``make synth`` reads the RTL with read_slang and maps it onto the
       kit's typical standard cells in every ``make check``, failing on a
       latch, an unmapped cell or an undefined net.
   * - DR21
     - Each decision is the clock and the data of its own register, so the
       flow's hold repair would store every 1 as a 0.
     - breaks the converter after synthesis
     - Set registers on outp and clear registers on outn, each taking its
       data from the one-hot pointer, which shifts on valid; a done register
       and the armed register give stop; the code is the set bits or the
       pointer.
     - OpenSTA on the synthesised netlist at typical, before layout: 0.48 ns
       of hold slack from the pointer to the set registers (scratch run).
       The logic bench on the routed netlist with SDF is not built yet
       (pending).
   * - DR22
     - valid drives 30 clock pins, so the decision-to-control delay exceeds
       logic_ns at every flow corner.
     - flow slack rows; DAC settling
     - The structure of DR21 with one buffer.
     - flow_slow_slack and flow_fast_slack, not built yet (pending).
   * - DR23
     - Five leaf schematics have no wire and two only stubs, so a reader
       cannot follow the topology.
     - a design review cannot follow the circuits
     - Redraw each leaf as a wired diagram with its netlist unchanged.
     - netgen against the netlist before the redraw, not done yet (pending).
   * - DR24
     - ngspice 45's d_cosim discards its queued inputs when it truncates a
       step after an output, and two output changes in one step cancel each
       other's change flag. In the slice the ss_cold sample 1 record lost a
       4-LSB DAC step twice (44.33 dB), and the ripple deck at ff_cold (gear),
       the power deck at tt (trap) and a 225 ns deck at tt (trap) stopped
       with a collapsed time step.
     - every slice row can lose a bit; runs stop
     - A marker dac_bridge on every d_cosim input net (its output into
       1 Meg), so that each accepted step ends on a logic input event, and
       one d_cosim instance a deck. A 25 ps pulse ORed into the logic's reset
       gives Verilator, which starts its values at 0, the reset edge that a
       reset held from time zero lacks.
     - ``make lossless`` in every ``make check``: 0 of 2,318 output edges
       differ from Verilator alone with the markers, 74 without them. The
       225 ns deck at tt with trap runs through (Simulator settings).
   * - DR25
     - The comparator's outputs were two inverters off the latch nodes,
       which fall together before they regenerate. 1 uV from the threshold
       at ss_cold the losing output rose to 0.37 V, and the logic's
       valid = outp or outn could fall and rise again.
     - risks every row at some corner and load
     - Weak NMOS keepers gated by nv hold both outputs low until one passes
       nv's threshold, and cross-coupled NMOS then hold the other low. A
       cross-coupled NOR pair on the latch nodes still let the loser reach
       0.26 V, because at 0.45 V on both latch nodes the PMOS conducts and
       the NMOS barely does. outp and outn carry the logic's pin load from
       the typical Liberty in every slice bench (24.6 and 21.7 fF).
     - comparator_metastable block run at ss_cold, 1 uV either side of the
       threshold found by bisection: the loser stays at or below 0.068 V
       (0.371 V with the previous cell).
   * - DR26
     - sar_ctrl.sv was still the structure that Yosys refuses, with stop
       decoded from the pointer and the code sampled on the phi edge that
       clears the bits.
     - every flow row; every slice figure
     - The structure of DR21, with the code taken when the other channel's
       window ends, the non-overlap time before this channel's clear.
     - ``make synth`` in CI; every slice bench converts with this logic at
       every corner.
   * - DR27
     - The offset bench held the top plates through 10 kohm, about 6.5 ns on
       0.65 pF, so 5 to 10 % of each trim step leaked before the decision,
       and its test-mode search ran at conversion's top-plate common mode,
       which test mode does not give.
     - offset_trimmed; the sndr bench's trim
     - The top plates are held through 1 Gohm from an initial condition at
       their levels, which restores the full trim step (0.86 to 0.90 to
       0.92 mV at tt) and leaves the untrimmed offsets within 0.01 mV. Each
       sample runs both channels through sar_switches and cm_short once, in
       conversion and in test mode, and each mode's top-plate difference
       adds to that mode's levels, so the SAR switch's share is in the
       offset rows. The test-mode search runs at test mode's common mode,
       40.9 mV above conversion's at tt.
     - The offset rows at 16 samples in CI; the testmode bench prints
       ``testmode_cm_v`` beside ``conversion_cm_v`` at every corner.
   * - DR28
     - 739 MOS devices are evaluated at every Newton iteration (each
       comparator 127, 64 of them for its trim, phase_gen 140), 3.3 CPU-s a
       simulated ns at tt with gear. The 13 sndr and testmode runs need
       about 1,280 CPU-minutes beside about 400 for the rest, against 960 in
       a 120-minute CI run, so the main rows run outside CI.
     - sndr and testmode on no landing
     - Trap everywhere (DR24, DR30), the comparator's trim in 41 devices
       instead of 66, and the logic's output cells as conductances on vdd:
       ``make cost`` gives 0.629 times the CPU of commit 136bef8. CI needs
       0.51 times this design's rate for the two benches, so they still run
       outside CI (``make sweeps``), with the budget, the rate reached and
       three attempts in the README and the Simulator settings document.
     - ``make cost``; the README's CI budget; the pending list.
   * - DR29
     - CI set SIGNOFF_JOBS to 8, so on a machine with fewer cores the runs
       share cores and pass their time-outs.
     - a landing on a smaller machine
     - SIGNOFF_JOBS and SWEEP_JOBS default to the machine's core count
       (``nproc``).
     - ``make check`` in ``.ci/run``.
   * - DR30
     - The re-arm timer's detector, a ratioed NMOS stage loaded by a poly
       resistor, crossed its threshold slowly. With marker bridges and trap,
       the ripple deck at ff_cold stopped at 162.83 ns and the staircase at
       192.20 ns, each with the comparator that had just decided inside that
       transition after steps of about 100 ps.
     - runs stop; forced gear (1.35 to 1.5 times trap's CPU)
     - An inverter on the timer's RC node drives ready and pulls that node
       down through a feedback NMOS, so the edge is regenerative. The
       timer's resistor is 56 um so that the DAC settles at every corner.
     - Every slice deck integrates with trap and prints collapsed_runs,
       which project rows hold at 0; comparator_dac_window at the locked and
       crossed corners.
   * - DR31
     - Slice figures, all on the comparator's schematic, read as the drawn
       core's; drawn, conversions lose late decisions and the input clips.
     - sndr_typical, sndr_corners
     - The documents name the comparator's schematic.
     - comparator_slice and full_scale (pending).
   * - R1
     - The flow's set_max_delay from outp and outn to the DAC controls matches
       no path, because the logic stores decisions on registers clocked by
       outp and outn: a routed delay of 0.9 ns at slow would pass while the
       benches still apply 0.6 ns.
     - verification gap
     - The flow defines outp and outn as propagated clocks and checks the
       whole delay from each port through the register to each DAC control
       against logic_ns at each flow corner, and fails when a DAC control has
       no reported path.
     - The flow script, which is not built yet (pending).
   * - R2
     - A trim search on single noisy signs can leave 0.8 mV, and the
       64-conversion accumulators have no output, so synthesis would remove
       them.
     - blocks offset_trimmed on silicon
     - dout keeps raw codes in test mode. Each channel's accumulator counts
       first decisions over 64 test-mode conversions and is read on dout while
       a readout pin is asserted; the search takes the sign of the count less
       32 and ends on the code whose count lies nearer 32. The model tests it
       with comparator noise.
     - The accumulators, their readout and the model, which are not built yet
       (pending).

Crossed corners
---------------

Besides the locked corners, each block's shortest bench ran once at the four
crossed corners of the block configuration (``bench/blocks/blocks.toml``):
ss devices at 1.32 V and -40 C (ss_cold_high), ff devices at 1.08 V and
85 C (ff_hot_low), and each with the passives of the opposite corner
(ss_fast_passives, ff_slow_passives). These are scratch runs on the
circuits of commit e53a4ed (unchanged since 61ef5dd) at reltol=1e-4 (``signoff sim bench/blocks/blocks.toml BENCH
--corner ...``); the table gives the worst crossed corner of each figure
against the block's budget in the architecture plan.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Budget
     - Worst crossed corner
   * - cdac_settle
     - MSB step within 0.1 LSB; reset switch Ron
     - 0.4 ns; 500 ohm
     - 0.341 ns (ss_cold_high); 191 ohm (ff_hot_low)
   * - comparator_decision
     - decision for 1/4 LSB
     - 0.7 ns
     - 0.503 ns (ss_fast_passives)
   * - comparator_dac_window
     - DAC within 0.1 LSB before the next comparison
     - 0.1 ns
     - 0.185 ns, 0.05 mV from its level (ss_fast_passives)
   * - cm_short_ron
     - Ron over 0.4 to 0.8 V; leakage in normal mode
     - 1 kohm
     - 376 ohm, 77 pA (ff_hot_low)
   * - decap_droop
     - reference droop a conversion; vdd decoupling
     - 0.25 LSB; 100 pF
     - 0.221 LSB (ss_fast_passives); 110.6 pF
   * - front_sampler_ron
     - Ron over 0.4 to 0.8 V and its variation
     - 60 ohm, 10 %
     - 49.6 ohm, 1.4 % (ff_hot_low)
   * - sar_switches_ron
     - Ron over 0.4 to 0.8 V
     - 80 ohm
     - 67.1 ohm (ff_hot_low)
   * - phase_gen_timing
     - both phases low in reset; d; non-overlap n
     - low; at least 0.6 ns; positive
     - 33 uV; 1.07 to 1.31 ns; 0.34 to 0.64 ns

Every budget holds at the crossed corners. The one figure beyond the
plan is the one the locked corners show too: the bootstrap helper devices
of both switches see up to 1.51 V at ss_cold_high (sar_switches_ron) and
1.47 V (front_sampler_ron), above that corner's 1.32 V supply, while the
main switches stay within it; it stays pending as switch_overstress. The
comparator_dac_window case at ss devices with fast passives, which missed
with the shorter re-arm timer, is the failure that the crossed corners
found (Design failures).

The comparator then changed (DR25, DR30), and comparator_dac_window ran
again at all eight corners on the new cell (block runs with the bench's
2 fF output loads, and again with the logic's pin load). The DAC is within
0.1 LSB before every comparison at every crossed corner, with at least
0.23 ns to spare at ss_cold_high and ff_slow_passives, but only 0.081 ns at
ss_fast_passives and 0.095 ns at ff_hot_low (0.076 and 0.101 ns with the
pin load), under the 0.1 ns margin that the staircase keeps at the locked
corners. That case is listed (crossed_dac_window on the pending list); no
other block was changed, and comparator_decision was not run again at the
crossed corners. With that the crossed corners are closed.

Layout of the sampling core
---------------------------

DR11 asked for the sampling core and the DAC's unit array to be drawn with
their matching. The front sampler, both SAR switches and one comparator are
drawn, each by its own Magic script in ``layout/``. Every slice bench
simulates the front sampler and the SAR switches as extracted with
capacitance only and keeps the comparator's schematic (comparator_slice on
the pending list). The table
records the matching that each cell's layout carries and the extracted
figure that checks it (``signoff run signoff/CELL.toml``, on the layouts of
the commit that added them). The DAC's array is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Cell
     - Matching
     - Extracted check
   * - front_sampler
     - The n side is the exact mirror of the p side about the cell's
       vertical axis, so inp to mid_p and inn to mid_n are mirror-image
       tracks of equal length. Each main switch is one 8-finger device with
       the input on the five even strips and the middle node on the four
       odd ones. The boosted gate runs on the lowest track above the device
       row, and the devices that drive it bring their drains straight up to
       it. Each boost capacitor sits above its own side, clear of the gate
       wiring. The shared clock buffer sits between the sides.
     - Every p and n figure of the extraction is equal (gate 9.74 fF a side,
       middle node 21.43 fF). ron_max 40.6, 58.2, 52.5 and 31.5 ohm at tt,
       ss_hot, ss_cold and ff_cold against 60 (schematic 39.3, 55.8, 49.7
       and 30.8).
   * - sar_switches
     - Channel B is channel A mirrored about a shared vss rail, so mid_p
       reaches top_ap and top_bp by mirrored paths, and the same for mid_n.
       The p and n switches are one tile placed twice. Each main switch has
       a Metal1 and Metal2 copy of its strips under its top-plate bar whose
       middle strips belong to the other middle node, so each top plate sees
       the same coupling from mid_p and mid_n and a differential step on the
       middle nodes cancels on a held channel. The delayed plate-reset chain
       is wired stage to stage.
     - top_ap and top_bp carry the same load (17.90 fF). Each top plate sees
       6.5 to 6.6 fF from each middle node, 0.07 fF apart. hold_droop at most
       0.0006 LSB and feedthrough 0.013 LSB at the four locked corners and
       ff_hot_high, against 0.25 and 0.1.
   * - comparator
     - The input pair is 12 units of two 2/0.45 um fingers in the order
       B A A B three times, common-centroid, with a shorted dummy at each
       end. The tail (ten 1 um fingers), the latch NMOS M3/M4 and the output
       pull-downs share one row mirrored device by device, stripe order
       included, and the latch loads and resets share the mirrored row above.
       dp and dn run in the pair's drain channel between a vss track and a
       second tail track with an empty track beside each, and where la and
       lb cross they have an empty track between them and vss guards beyond.
       The xp and xn trim and coupling arrays are mirrored about the vertical
       axis with each bit spread over its array, and inp and inn run on one
       Metal3 track each between vss guards, crossed by no trunk.
     - dp and dn within 0.2 fF, la and lb within 0.5 fF; both signs of a
       quarter LSB decide correctly at every corner, the two signs 0.01 to
       0.08 ns apart. decision_time 0.561, 0.910, 0.995 and 0.368 ns at tt,
       ss_hot, ss_cold and ff_cold against 0.7 (schematic 0.403, 0.653,
       0.737 and 0.264): the latch nodes' 11 fF of wiring and the outputs'
       14 fF hold it there (pending list).
