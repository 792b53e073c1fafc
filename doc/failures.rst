Design failures
===============

Each entry is a failure met while the slice was designed, with its cause and
the fix that was made. Block runs are the scratch runs of the block benches in
``bench/blocks``; slice runs are the benches in ``bench``.

Front sampler and SAR switches
------------------------------

Late bottom-plate reset overstressed the precharge devices
   The bottom plate of the bootstrap capacitor was first reset after the main
   gate had discharged, to avoid an input glitch at turn-off. The capacitor top
   then sat at vin + vdd with the gate already at 0 V, so 1.5 to 1.8 V stood
   across the precharge devices. The bottom plate and the switched well now
   reset on the same edge as the gate discharge.

Bootstrap capacitor left uncharged by an operating point with the clock high
   A block run that started with the clock high began with an uncharged
   bootstrap capacitor, because the operating point does not charge it, and at
   ss_cold the SAR switch never closed (90 LSB of error). Every bench now
   starts fclk, phi_a and phi_b low and raises them later.

Ron bench pulled the open middle node below ground
   The 100 uA test currents drove the open middle node to -0.38 V while the
   switch was off, which forward-biased junctions and spoiled the stress check.
   The bench now loads that node with 5 kohm to ground.

Bottom plate pulled below vss at turn-on (partly fixed)
   When the gate took its charge from the bootstrap capacitor, the bottom
   plate was pulled to -0.16 V against a plate-reset NMOS only 2 um wide,
   and the reset line, held by a weak 0.3/0.5 um pull-down, was kicked to
   1.43 V by the reset inverter's 4 um PMOS. The plate-reset NMOS then saw
   1.55 V from drain to gate at ff_cold and 1.54 V at ss devices, 1.32 V and
   -40 C. The reset NMOS is now 4 um, the precharge PMOS 2 um so that it
   feeds part of the turn-on charge from vdd, and the reset inverter has a
   1 um pull-down and a 2 um pull-up. The plate-reset NMOS now sees 1.43 V
   at ff_cold, and Ron and turn-off delay moved by at most 0.3 ohm and 3 ps.
   The switch_stress block bench checks every terminal pair of both cells.
   Above vdd it still finds the turn-off cascode's drain to source (1.35 V
   at tt, 1.48 V at ss devices, 1.32 V and -40 C) and Miller overshoot of up
   to 0.13 V on the clock and gate nodes, so the item stays on the pending
   list.

Bootstrap reset drew charge from the floating middle node
   The bottom plate and the well were reset on the same edge as the gate
   discharge, so the input device and the well device joined the floating
   middle node to nodes being pulled to ground while the main switch still
   conducted. They drew 45 fC at tt, 9 fC of it signal dependent, and the
   gain moved 0.3 % with the phase edge rate. The simulator integrated this
   race differently in the two channels at reltol=3e-4 (a 0.7 % gain
   difference). The reset now comes from the phase through two slow stages,
   about 0.1 ns after the gate is below the input and 0.15 ns before the
   conversion starts. The signal-dependent draw fell to 1.0 fC, and the edge
   rate moves the gain by 0.03 %. The remaining common gain error of -0.8 to
   -1.2 % (sar_switches_turnoff) is the gate's own feedthrough and charge
   injection, equal in both channels.

The front sampler's reset was sampled through the source resistance
   The front switch had the same reset order, and its reset charge came from
   the 25 ohm source while the switch was still sampling, costing 2.4 LSB at
   full scale at tt. It now uses the same delayed reset (2.0 LSB).

The later plate reset lowered the boost
   The delayed reset cost 2 mV of boosted gate and 0.5 % of Ron at ss_cold.
   The bootstrap capacitors grew by 2.5 % in the SAR switches and 4.5 % in the
   front sampler.

Common-mode short
-----------------

The PMOS of a transmission gate does nothing at ss_cold
   At ss and -40 C, the PMOS threshold plus body effect left it off between 0.6
   and 0.8 V, and even a 56 um PMOS did not lower Ron. The short is now one long
   NMOS a side (48 um / 1 um, as the kit's threshold falls with length), with
   no PMOS and no tm inverter.

Fingers raised the short's Ron in the model
   The same 48 um NMOS gave 728 ohm with one finger, 944 ohm with two and
   1290 ohm with four at ss_cold. The device keeps one finger, and a layout must
   keep wide fingers or add width.

Phase generator
---------------

phi_a and phi_b overlapped
   The long-channel delay inverters had equal NMOS and PMOS widths, so a falling
   input was delayed much more than a rising one and the non-overlap went
   negative. Every slow stage now has a PMOS about 2.7 times wider.

Slow divider output
   Clock to output took 0.4 to 0.6 ns, because one minimum-size
   transmission-gate node drove both delay chains and the phase gates. The
   latch devices were widened, and a separate inverter makes qb from qa.

cnv came 0.6 ns after phi fell
   cnv was taken from the non-overlap chain's output. It is now the NOR of the
   divider output and phi delayed by about 0.35 ns in its own long-channel
   chain, so it rises after phi falls and drops early, at the divider edge.

Test mode missed a window at ss_cold
   Clocked by phi_a or phi_b, the re-timing flop's first latch could load only
   in the non-overlap gap of 0.3 ns or less. An AOI22 now makes a clock that is
   low from the divider edge to the window start. A first attempt that opened
   the second latch while that clock was low would have changed tm at the
   divider edge, before the old window closed, and was not kept.

The planted fault's first point was too weak
   Taking the non-overlap chain's input from the clock gave only 0.2 ns of
   overlap. The fault now moves the one label that feeds both devices of the
   OAI's delayed input, and phi_a and rst_a then rise 0.84 ns before phi_b falls
   at tt.

Comparator
----------

Trim carry step of 0.38 mV
   One polarity of each trim bit came straight from the pin and the other
   through a minimum inverter, so the 16-unit sign bit lost part of its
   capacitance and the -1 to 0 step fell to 0.38 mV. Both polarities now come
   from internal inverters whose width scales with the bit weight.

Systematic offset of +0.9 mV
   The unpaired test-mode half-step device still loads its integration node
   with about two half-steps of capacitance when off. A matching device that is
   always off now loads the other integration node.

Offset sigma of 4.1 mV
   The latch NMOS (2 um / 0.13 um) is divided by a gain of only about 4.5 from
   the integration phase. The latch NMOS is now 3 um / 0.3 um and the input pair
   24 um / 0.45 um, which gave 2.9 mV over 8 samples at tt. The longer latch
   channel also made decisions faster.

Decision time of 0.70 ns at ss_cold
   At 1.08 V and -40 C the latch nodes sit near 0.58 V, where neither device
   type has much drive, so regeneration was slow. Larger reset devices on the
   integration nodes, so that they are fully reset before re-arm, the latch
   change above and a 10 um tail brought it to 0.61 ns.

Trim range of -9.0 to +8.4 mV at ss_cold
   The capacitive trim step at ss_cold was 0.55 times its tt value. With an
   ideal 1 fF imbalance in place of the trim devices the ratio was already
   0.72, so a 1.0 mV step at tt could not reach 12 mV at ss_cold even with
   perfect capacitors. Longer trim devices and a weaker tail changed neither.

Trim step fell with the slice's common mode
   The switches' turn-off charge puts the top plates at 0.50 to 0.55 V at the
   first comparison, not 0.6 V. The offset that an integration-node capacitor
   gives scales with the input pair's I/gm, and near weak inversion the step
   fell to 0.83 mV at tt and 0.40 mV at ss_cold (range -6.5/+6.1 mV) at
   0.50 V. Current trim units on the tail or on the integration nodes
   conducted during reset, moved the reset level and gave a step of the wrong
   sign or size, and were not kept. The trim now works in the voltage domain.
   Each input couples through four MIM units to a node that is held at vss
   until start rises, and then binary MIM units (1 to 16) step onto one
   side's node by vdd, so the input shift is a capacitor ratio times vdd. In
   block runs the step is 0.97 to 0.98 mV at tt and 0.94 to 0.95 mV at
   ss_cold, with a range of at least -15.1/+14.2 mV, from 0.45 to 0.60 V.
   The shift is removed when start falls, before the DAC samples, and its
   residue on the top plate is 0.01 mV at most. With the inputs at the
   staircase's common mode (comparator_trim_codes block runs, each code's
   threshold by bisection), every step from code -16 to +15 lies between
   0.973 and 0.979 mV at tt (0.538 V), the -1 to 0 carry among them, and the
   range is -15.6/+14.6 mV at tt, -15.2/+14.2 mV at ss_hot (0.553 V) and
   -16.0/+15.0 mV at ff_cold (0.518 V).

Trim gates delayed the first comparison by 1 ns at ss_cold
   The start-bar node drove 11 trim drivers through a 1 um inverter, so at
   0.45 V the first decision missed the trim bench's window. A 4/2 um buffer
   and a separate inverter for the clock gate brought the delay to 0.60 ns.
   It still lengthens each conversion once, to about 16.4 ns at ss_cold
   against the 16.3 ns target, and the item is on the pending list.

The re-arm did not wait for the DAC
   The comparator re-armed a fixed two-inverter delay after its outputs
   reset, so the next comparison fired 0.2 to 0.5 ns after the logic's
   control edge, before the MSB step had settled (-0.09 ns of margin at tt in
   the staircase). A timer (precharged node, poly resistor and MOS capacitor,
   with a detector) started by the decision now gates the next comparison,
   and the DAC is within 0.1 LSB 0.07 to 0.35 ns before the comparison at
   every locked corner (comparator_dac_window block runs). At ss devices with
   fast passives at 1.32 V the timer is too short (6.5 mV left), and the
   item is on the pending list.

The re-arm timer too short for the slice at ss_cold
   The block run checks the MSB step alone, from ideal references; in the
   slice the staircase at ss_cold gave -0.168 ns of settling margin (bit 3)
   and, with the 20 ps input bridges, -0.048 ns (bit 4 of channel B): the
   timer re-armed the comparator 0.51 ns after its reset, and a two-bit step
   of 14 LSB, which starts logic_ns after the decision, then had about
   0.44 ns, with a tail of 50 to 70 ps. A longer timer resistor (52 to 76 um,
   re-arm 0.51 to 0.78 ns at ss_cold in the block run, 0.61 ns at 64 um) gives
   +0.248 ns at ss_cold (bit 6) in the slice's staircase, with 15.6 ns
   a conversion against the 16.3 ns target (scratch staircase run at ss_cold
   of the working tree before commit). The longer timer also mends the
   crossed corner of ss devices with fast passives at 1.32 V and -40 C:
   0.06 mV from the level and 0.16 ns of margin in the block run, where the
   shorter timer left 6.5 mV.

Outputs that rose together near a tie
   The outputs were two inverters off the latch nodes. Near metastability at
   ss_cold both latch nodes stay near 0.45 V for about 0.6 ns, where the
   inverters' PMOS conducts and their NMOS barely does, so both outputs rose:
   1 uV from the threshold the losing output reached 0.37 V
   (comparator_metastable block run), enough for the logic's valid to fall
   and rise again. A cross-coupled NOR pair on the latch nodes still let it
   reach 0.26 V for the same reason, and output stages sourced from the other
   latch node held it at 0.02 V but slowed the decision to 0.9 to 1.0 ns.
   Weak NMOS keepers gated by nv now hold both outputs low until one passes
   nv's threshold, and cross-coupled NMOS then hold the other low. The loser
   stays at or below 0.068 V, and the decision for 1/4 LSB at ss_cold went
   from 0.728 to 0.760 ns (block runs), so the decision time stays on the
   pending list.

A slow resistor-loaded timer detector
   The re-arm timer's detector was an NMOS stage loaded by a 38 um poly
   resistor, which crossed its threshold slowly and drew static current.
   With marker bridges on the logic's inputs, trap still stopped the ripple
   deck at ff_cold at 162.83 ns and the staircase at 192.20 ns while the
   comparator that had just decided sat in that transition. An inverter on
   the timer's RC node now drives ready, and a 0.3 um NMOS fed from ready
   pulls that node down, so the edge is regenerative. With the timer
   resistor at 48 um the re-arm matched the old one at ss_cold, but at ss
   devices with fast passives at 1.32 V the DAC was left 1.56 mV from its
   level, because the new detector's delay shrinks more with vdd. At 56 um
   the DAC settles at all eight locked and crossed corners
   (comparator_dac_window block runs), with the re-arm at ss_cold 0.18 ns
   longer than before and the least margins 0.081 ns (ss devices, fast
   passives) and 0.095 ns (ff devices at 1.08 V and 85 C), or 0.076 and
   0.101 ns with the logic's pin load on the outputs, against the 0.1 ns
   that the staircase holds at the locked corners. In the slice the longer
   re-arm and the pin load made a conversion 18.38 ns long at ss_cold
   (15.6 ns before), above the 18 ns deadline, and the item is on the
   pending list. Making the timer track
   vdd as the old one did is still open. The rppd warnings that V(i1,c)
   exceeds vmax came from Newton iterates beyond the model's default vmax of
   9.9e9 V during the collapsed steps, not from the 1.32 V bias.

Noise rose to 0.46 mV
   Removing the trim's MOS capacitors from the integration nodes shortened
   integration at ss_hot from 0.074 to 0.046 ns, and the input-referred noise
   with kT/C rose from 0.37 to 0.46 mV, within the 0.9 mV limit.

A one-sided trim moved the common mode with the code
   A trim with each bit on one side only (bits 0 to 3 on xn, the sign bit
   on xp, one NOR gate a group, 26 devices) kept the steps, center and
   range, but the charge it put on the inputs ran from 1 unit a side at
   code -1 to 32 at code 0, against 16 at every code before. At tt the
   inputs sat 5.4 to 20.4 mV above their level before start, against
   12.6 mV, and at ss_cold the 1/4 LSB decision took 0.780 ns at code -1
   and 0.741 ns at code 0 (0.760 ns before). With ss devices and fast
   passives the DAC window fell to 0.074 ns at code 0. The trim kept both
   sides' groups and drops only the buffers: the groups that step for a set
   bit pass the trim pin's level through a PMOS and an NMOS, and the pass
   NMOS is sized with the bit's weight, because at 0.15 um the clear bits'
   plates moved with the kickback and one decision at ss_cold took 0.951 ns.

Capacitor DAC
-------------

Common-mode glitch during a step
   The side driven through the local polarity inverter moves about one inverter
   delay after the other, so the common mode jumps by up to 107 mV for a moment
   during an MSB step. It settles to 0.04 mV and lies inside the MSB settling
   time. It is kept, and noted here for the comparator's input range.

MSB controls too slow for the settling window
   The bench's logic driver (a 1/2 um inverter for every control) needed
   about 0.35 ns to swing the MSB input's 80 fF, so the DAC was still
   2 LSB from its level at the next comparison at tt. logic_ns already runs to
   the DAC pin, so the bench's last stage is now sized to each control's
   load (6, 3 and 2 times for bits 6, 5 and 4).

Comparator kickback on the floating top plates
   When the clock rises and when the comparator resets, it moves the
   top-plate difference by up to about 5 mV and the common mode by about
   20 mV, and the charge returns at reset. The settling measure therefore
   takes the settled level from the step's tail before the clock starts to
   rise, not from any level after the edge.

Slice
-----

Channels converting with 3 to 4 % different gains (a simulator setting)
   The first staircase at tt gave 3.4 LSB, with channel A's gain 3 to 4 %
   above channel B's. A block run of the sampling path at reltol=1e-4 showed
   the two channels within 0.06 % of each other. At reltol=1e-3 the
   integration of the SAR switch's turn-off, a race of a few picoseconds
   between the gate discharge and the bootstrap capacitor's bottom-plate
   reset, left 12 to 15 mV of error that differed from edge to edge. Every
   bench now runs at reltol=3e-4, with which the staircase at tt gave
   0.67 LSB. The race itself was real, and a
   later turn-off order removed it (see the front sampler and SAR switches
   above). With it gone, reltol=3e-4 and reltol=1e-4 give the same sampled
   level in both channels within 0.05 mV (see Simulator settings).

The logic silently missing from a command bench
   A command bench inlined slice.inc with $ROOT filled in, but logic.inc,
   which slice.inc includes, kept the literal $ROOT, so d_cosim printed that it
   could not load the logic and ngspice ran on without it. Every command bench
   now inlines the bench includes recursively and fails on an error in the
   ngspice log.

The comparator free-running during reset
   cnv_a is high while reset holds the divider, so channel A's comparator
   decided about 16 times on an unsampled input before reset was released.
   At ff_cold one of those decisions stopped the transient with a time step
   too small. The logic now holds stop high while rst_n is low.

Reset held phi_b high
   Reset held phi_b high, so channel B's bootstrap capacitor was never charged
   before its first window ended, and that first sample did not track. Each
   phase's gate now has a series NMOS and a keeper PMOS on rst_n, so both
   phases are low in reset. phi_b rises at release (0.21 ns at tt) and
   channel B takes the first sample. A release less than about 1 ns before a
   falling clock edge gives channel B a short first window.

The first codes after reset were unsampled
   stop followed rst_n and cnv_a was already high, so channel A converted a
   DAC that had never sampled, and that code left first (128, 126 and 0 at
   tt, ss_cold and ff_cold against 189). The SAR logic now holds stop until an
   armed register, set by the channel's own phi and cleared by rst_n, shows a
   sampled conversion, and no code is taken before it. The start-up bench
   prints each channel's first code against the input's code (0 codes off at
   every corner).

The logic's code registers started at 0
   Verilator keeps two-state values and starts them at 0, and every slice
   bench holds rst_n low from time zero, so the co-simulated logic saw no
   falling reset edge. Registers without a clock during reset kept 0, and
   the first dout after reset showed code 0 instead of 128 (a logic-only
   ngspice deck). The logic interface now ORs a 25 ps pulse into the logic's
   reset input, and dout holds 128 in reset (start-up run at tt).

The code taken on the edge that cleared it
   Each channel's code register was clocked by its own phi, the same edge
   that cleared the bits, a race that only a zero-delay simulation resolves
   the same way each time, and Yosys could not read the register with two
   asynchronous controls. The code is now taken when the other channel's
   window ends, 0.4 ns before the clear, so a decision that arrives in that
   gap no longer reaches the code.

An offset bench too slow for CI
   The first offset bench ran the channels alone, from reset, for every
   comparison of its bisections: about 50 simulations of 44 to 64 ns a sample,
   40 to 90 CPU-minutes a sample and 11 to 24 CPU-hours for the 16 samples.
   It now runs both channels' DAC and comparator from a held top-plate level,
   one comparison each in a 4 ns run. The SAR switch's share of the offset
   (0.5 mV in the offset budget) is left out, and the pending list says so.

Time steps that collapse with trap integration
   The first whole CI run with ``cshunt=1e-17`` still lost two runs to a time
   step that collapsed to 6e-22 s: the staircase at ff_cold 387 ns into its
   run, and the 128-point record of the sndr bench at ff_cold with mismatch
   sample 2, 1.37 us into its run. Without a value at ff_cold, convert_corners
   failed without the planted fault too, so the faults check could not use
   it. ``itl4=100`` did not help. The staircase deck now integrates with gear,
   which gave 0.55 to 0.58 LSB at every corner, and every command bench runs a
   simulation whose trap time step collapses once more with gear. The lost
   record, simulated again with gear, gave 43.7 dB.

Measures that could not fail
   The settling margin took the level just before each comparison as the
   settled one, so a DAC still moving gave a small positive margin (a step
   with a 2 ns time constant passed). The start-up figure compared each
   channel with its own median, so a stuck channel gave 0. A mirror-image
   transfer passed every staircase row. Each measure now fails its broken
   case, and a test shows it: the margin is taken against the fitted settled
   level, start-up against the code that the input gives with both channels
   checked, and the staircase fails unless the fitted gain is positive,
   within 25 % of nominal and both end codes appear.

Codes read during reset
   With both phases low in reset, the post scripts met a clock edge at which
   neither channel owned dout and stopped. Codes are now read from reset
   release on.

Time steps that collapse during slow decisions
   With the comparator that trims in the voltage domain and re-arms on a
   timer, trap stopped the test-mode run at tt 90.7 ns into its run and at
   ff_cold 168.6 ns into it, and the sndr record at ff_cold with mismatch
   sample 2 86.1 ns into it; gear then stopped that record too, 568.5 ns into
   it, each with a time step of 6e-22 s. In the run at tt, saved whole up to
   the stop, channel A's comparator was resolving slowly late in a
   conversion: both latch nodes near 0.5 V, both outputs between 0.35 and
   0.55 V, and the re-arm timer's node rising 0.2 V over the last three time
   points, with the outputs at the 0.6 V threshold of the logic's input
   bridges. The same run went on to 200 ns with either of two changes to
   those bridges: a 20 ps delay in place of 1 ps, or an unknown band from
   0.45 to 0.55 vdd in place of one threshold. With the 20 ps delay the
   ripple run at ff_cold, which gear had stopped 106 ns into it, went on to
   250 ns, where that trial ended. The ripple and test-mode decks
   now integrate with gear, as the staircase does, but gear stopped the
   ripple run at ff_cold and the record at ff_cold sample 2 too. The
   logic's input bridges now switch 20 ps after the threshold, and the
   logic's delay is 20 ps shorter, so a decision still reaches the DAC
   logic_ns after it. With that change alone the ripple run at ff_cold ran
   to its end (-53.1 dBFS, 1819 CPU-seconds), and so did the test mode at tt
   (1 code). After the re-arm timer was lengthened, gear stopped the ripple
   run at ff_cold 404 ns into it and trap the power run at tt 374 ns into it
   (CI run of commit 426902a), so the 20 ps delay moves the stops rather than
   removing them. On the ripple deck cut to 420 ns the stop recurs at the
   same instant; an unknown band from 0.45 to 0.55 vdd stops it at 64 ns,
   and a 100 ps bridge delay with the logic 100 ps shorter (825
   CPU-seconds) and reltol=1e-4 (1224) both run it through. With the
   100 ps delay the whole ripple run at ff_cold ran through (-52.7 dBFS),
   but gear stopped the power run at tt 185 ns into it, so a longer delay
   is no cure either. The power deck now integrates with gear and runs
   through with the 20 ps bridges; trap stopped the start-up run at ff_cold
   with the planted phase fault 348 ns into it (CI run of commit 9a05483).
   A review of the interface later found two causes. d_cosim in ngspice 45
   truncates the step after each logic output and drops the inputs queued
   behind it, and each truncation cut the step to a tenth until it
   collapsed; a marker dac_bridge on every logic input ends that (Simulator
   settings). With the markers, trap still stopped the ripple deck at
   ff_cold at 162.83 ns and the staircase at 192.20 ns inside the re-arm
   timer's slow detector, which is now regenerative (Comparator, above).
   With both changes, and a largest step of 0.5 ns, trap stopped the ripple
   run at ff_cold once more, 605 ns into it. A run of the same deck to the
   stop with the comparators' nodes saved shows channel A's comparator
   0.36 ns after a decision, its timer node falling through 0.61 V and ready
   at 0.45 V and rising: the new detector's regenerative edge was starting
   after the step had grown to 86 ps over the slow RC ramp before it. With
   a largest step of 50 ps the run went through (-52.9 dBFS,
   1879 CPU-seconds). The staircase at ff_cold ran through with either step
   (1886 and 1922 CPU-seconds, side by side), and its 34 codes agree but for
   one level, 221 against 220, which sits near a code edge (0.51 and
   0.53 LSB of error). Every slice deck now integrates with trap and a 50 ps
   largest step (scratch runs of the working tree).

A skipped 4-LSB DAC step at ss_cold
   The sndr record at ss_cold with mismatch sample 1 gave 44.33 dB, below
   the 44.5 dB that leaves 1 dB for the extracted core (sweep of commit
   98ef876). Two of channel A's 64 codes, at 1120 and 1520 ns near the two
   ends of the range, came out 4 high (15 for 11, 254 for 250); with those
   two 4 lower the record gives 50.05 dB. A run of the same record to
   1560 ns with the top plates saved gave the same codes: the sampled level
   was right, and after the fifth decision (outp, at +3.9 LSB) the DAC did
   not take its 4-LSB step, so the last three decisions all came out outp.
   In the conversions around it the same step came 0.7 to 0.9 ns after the
   decision. A second run to 1135 ns with the DAC controls saved gave the
   same code at 1120 ns. There the logic took the decision, since the
   DAC's next two steps (2 and 1 LSB) came after the next two decisions,
   but its set control for the 4-LSB step never changed at the output
   bridge, while in the conversion before, an outn at the same decision
   changed the clear control 0.66 ns later. So the logic's output change
   was lost between the co-simulated logic and the circuit. A review of
   ngspice 45's XSPICE source found why: when two queued inputs in one step
   each change an output, d_cosim's second pass clears the change flag that
   the first set, and that change is never sent. The marker bridges on the
   logic's inputs end one step on each input (Simulator settings). The same
   record with this design, cut to 1560 ns, ran through with trap at the
   sign-off setting (3386 CPU-seconds): every one of its 76 conversions
   took one DAC step for each of bits 7 to 1 and gave the code that those
   steps spell, channel A's code at 1120 ns is 11, and no code of the
   record lies more than 0.55 LSB from a sine fit of its channel (scratch
   run of the sndr bench from a copy cut at 1560 ns, with the DAC controls
   saved).

Records that stopped, cut where they stopped
   With this design, the sndr records that had stopped or lost a step ran
   with trap at the sign-off setting and a 0.5 ns largest step, each cut
   to where it had failed, with every DAC control saved (scratch runs of the
   working tree before the 50 ps step, from a copy of the sndr bench with a
   shorter end): the tt record to 1.0 us (it had stopped at 845.21 ns with
   the markers alone), 2304 CPU-seconds, 48 conversions; tt sample 1 to
   0.3 us (stopped at 143.65 ns before), 619 CPU-seconds, 13 conversions;
   and ss_cold sample 1 to 1.56 us (above). None collapsed, and in each
   every conversion took one DAC step a bit and gave the code that its
   steps spell.

Test mode trims a different offset than conversion sees
   With the offset bench holding the top plates through 1 Gohm and running
   each channel's own sampling path in both modes, the trim found in test
   mode missed the nearest code in many samples, and the trimmed residual
   reached 1.06 mV at tt (16 samples) against 0.42 mV with the old bench.
   In conversion the front switch opens 1.2 ns before the SAR switch, so the
   middle nodes float when the SAR switch opens, and its charge splits
   between them and the top plates. In test mode cm_short holds the middle
   nodes, so the SAR switch leaves a different difference (0.37 against
   0.83 mV in one sample) and the top plates sit 41 mV higher (573 against
   532 mV at tt in the testmode bench). The fix is to release cm_short
   with the front clock's falling edge in test mode, so that the middle
   nodes float in both modes. Until then offset_trimmed is on the pending
   list.

Layout
------

The kit's MIM unit of the comparator was below the minimum area
   The comparator's trim and coupling units were drawn as 1.14 x 1.14 um
   cap_cmim, as in the schematic, and the kit's DRC deck flagged every unit
   under MIM.f, which asks for at least 1.30 um2 a device (1.14 um gives
   1.2996 um2). The comparator's unit is now 1.15 x 1.15 um in the schematic
   and the layout. The capacitor DAC uses the same 1.14 um unit and must
   grow the same way when it is drawn.

A bent rppd extracted with both ends on one node
   The kit's Magic generator, asked for a snaked rppd, drew a resistor that
   Magic extracted with its two terminals shorted. The re-arm timer's 56 um
   resistor is drawn as four straight 14 um segments joined on Metal2,
   which LVS merges into one resistor of the schematic's length. Magic also
   writes no EXTBlock layer over an rppd, and the kit's LVS deck only sees
   it in the cell that holds the resistor body, so the build adds EXTBlock
   to that cell of the GDS after Magic.

Gate vias of the kit's transistor cells broke the metal spacing rules
   With their default gate via, the kit's Magic transistor cells put the
   gate's Via1 pad within the Metal2 spacing of the source and drain strips
   (M2.b, V1.b), and devices 0.3 um wide missed the Metal1 area rule (M1.d).
   Every device is now placed without the generator's gate via and its gate
   is contacted on one side, with the Via1 moved 0.17 um out on a larger
   Metal1 pad.

Tap contacts without their own implant
   Contacts painted as psc or nsc alone left too little Activ and implant
   around them (Cnt.c, Cnt.g2), and the taps of two mirrored rails came
   closer than the Activ spacing (Act.b). Taps are painted on a psd or nsd
   area 0.1 um larger than the contacts, and mirrored rails share one tap.

Late plate reset of the extracted SAR switches moved the held value
   The first drawn sar_switches ran the delayed reset chain over
   full-width tracks and 28 um Metal4 links, which put 25 fF on the
   delayed clock nets that the deliberately weak MP4 and MN5 drive. At
   ss_hot the plate and well reset then came 2.6 ns after the switch
   opened, and the well's step to ground coupled through the main
   device's drain junction into the held plates inside the hold bench's
   window (0.42 LSB of droop against 0.25). Each stage of the chain is now
   wired to the next over about a micron (3.5 fF a net), and the droop is
   0.0006 LSB.

Middle-node feedthrough into a held channel after extraction
   The first drawn sar_switches coupled 10.1 fF from each middle node to
   its own top plate but only 0 to 3.7 fF from the other middle node, so a
   full-scale differential step on the middle nodes moved a held channel
   by 3 LSB (the schematic shows none). Of the 10.1 fF, 4.8 fF sits between
   the kit device's own drain and source strips, so separating the wires
   could not reach 0.1 LSB (about 0.5 fF of imbalance). Each main switch
   now has a mirrored Metal1 and Metal2 copy of its strips under its top
   plate bar, whose middle strips belong to the other middle node, so each
   top plate sees 6.5 to 6.6 fF from both. The feedthrough is 0.013 LSB.

Wiring on the boosted gate raised the front switch's on-resistance
   After extraction, the front switch's on-resistance at ss_hot first read
   61.8 ohm against the 60 ohm of its row (schematic 55.8), then 59.95 ohm
   after the boost devices moved next to the switch. The cause was 18.6 fF
   of wiring on the boosted gate, which divides the boost: the gate track
   was the highest track above the row, reached from the drains of MD and
   MG through the channel below the row and a Metal4 riser. The gate now
   runs on the lowest track above the row, and MD and MG bring their drains
   straight up to it. Gate wiring fell to 9.7 fF a side and the on-resistance
   at ss_hot to 58.2 ohm.

A tall comparator floor plan coupled the switching nets into the inputs
   The comparator's first floor plan put the trim arrays above ten rows of
   devices, so inp and inn ran Metal4 columns the full 145 um height. inp
   coupled 16.8 fF to s1b and 15.9 fF to trim1, inn 16.7 fF to tmr and
   10.5 fF to dly1, unequal and switching during the cycle, and the
   extracted comparator decided a quarter LSB wrongly at every corner with
   44 to 57 mV of kickback. The second floor plan puts the mirrored MIM
   arrays right above the input pair, runs inp and inn on one Metal3 track
   each between vss guards, and keeps every trunk 2.5 um from xp and xn;
   a five-finger tail coupled 0.39 fF to la against 0.02 fF to lb, enough
   to flip the decision, so the tail is drawn as ten mirrored fingers.

Wiring on the latch nodes slowed the drawn comparator
   The second comparator layout decided correctly but took 1.35 ns for a
   quarter LSB at ss_cold against the schematic's 0.74, with 16.5 fF of
   wiring on la and lb, 27.5 fF on dp and dn and 22 fF on the outputs, all
   routed through shared Metal3 channels and Metal4 trunks. Each kit device
   now has one Via1 at the end of each stripe where its wire leaves, in
   place of Metal2 along the stripe, and the tail, the latch NMOS and the
   output pull-downs share one row whose drains join one track a latch
   node. la and lb fell to 11 fF, dp and dn to 17 fF, and the decision time
   at ss_cold to 0.995 ns. Scaling the extracted capacitors showed that
   reaching 0.9 ns needs about 5 fF a latch node, which this row and channel
   plan cannot give: each latch node needs a trunk through both the NMOS
   and the PMOS rows. A hand-drawn latch with the devices turned so that
   gate and drain meet on one side is the next step.

A few tenths of a femtofarad set the drawn comparator's offset
   With the la and lb tracks side by side and no guards, the track nearer a
   ck or tail track, or the node with the longer stubs, took a few tenths
   of a femtofarad more, which offset the comparator by more than a quarter
   LSB, and at ss_cold one sign decided wrongly. Crossing latch-node tracks
   now have an empty track between them and vss guards beyond, and a second
   tail track lies above dn in the pair's drain channel.
