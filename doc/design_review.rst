Design review
=============

The taisamp architecture was reviewed before any design work, and then fixed.
The table keeps each finding with its failing case, its severity, the fix and
the test or run that covers it. A second reading of the architecture added R1
and R2. Where the covering run belongs to a part that is not
built yet, the last column says which part brings it, and the case stands on
the pending list.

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
       bit; the margin is positive but only tens of picoseconds, and is
       pending.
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
     - ``tests/faults/phi_a_early.patch`` on convert_corners.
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
