# taisamp

taisamp is an 8-bit, 50 MS/s successive-approximation ADC slice for the
baseband of a radio receiver, on IHP SG13G2 with 1.2 V sg13_lv devices. It
samples a 0.8 V peak-to-peak differential input by non-buffered hierarchical
demultiplexing: a bootstrapped front switch sits in series with the
bootstrapped sampling switch of each of two channels, with no buffer between
them. Each channel (A and B) converts every other sample at 25 MS/s. The
front switch opens on the falling clock edge, and that edge alone sets the
sampling instant of both channels. Each channel's capacitor DAC is reset
before every sample, so no charge carries from one sample to the next, and
the only sampling noise is kT/C on the DAC.

```
 inp, inn                     mid_p, mid_n                  top plates
 ---------> front_sampler ---------+-----------> sar_switches ----> cdac A + comparator A --+
               ^ fclk              |  cm_short      ^ phi_a     ----> cdac B + comparator B --+
               |                   +--(test mode)   | phi_b         ^ set, clr   | outp, outn |
 clk --------> phase_gen -----------------------------+---------> SAR logic (SystemVerilog) <--+
 rst_n, test_mode         rst, cnv, tm                               dout[7:0]
```

The analog blocks are xschem schematics in `xschem/`, one cell a file. The
levels above them are hand-written SPICE in `spice/`. The asynchronous
control is SystemVerilog in `rtl/`, co-simulated in ngspice through d_cosim
and Verilator. Each channel's control stores a decision in set registers
clocked by outp and clear registers clocked by outn, each taking its data
from a one-hot pointer that shifts on outp or outn. A done register after
the LSB and an armed register, set by the channel's first sampling window
after reset, stop the comparator.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | analog in | Differential input, 0.8 Vpp, common mode 0.6 V |
| vrefp, vrefn, vcm | analog in | DAC references and common mode |
| clk | in | 50 MHz, 50 % duty; the falling edge is the sampling instant |
| rst_n | in | Asynchronous reset, active low |
| test_mode | in | 1 opens the front switch and ties the DAC inputs to vcm, from the next window on |
| trim_a[4:0], trim_b[4:0] | in | Comparator offset trim, two's complement, 1 mV a step; a higher code raises the output code, and the trim nearest zero offset is the lowest code with which test mode reads 128 or more (15 if none does) |
| dout[7:0] | out | Offset-binary code; raw codes in test mode too |
| vdd, vss | supply | 1.2 V, shared by the analog blocks and the logic |

A code leaves on dout at the rising clk edge 30 ns after its sample. An
input beyond full scale gives code 0 or 255. Each channel's code is taken
when the other channel's sampling window ends, 20 ns after its own sampling
window ended and 0.4 ns before it samples again. If a comparison has not
resolved by then, the code keeps that bit at its pre-installed 1 and the
bits below it at 0.

While rst_n is low, both phases are low, both bootstrap capacitors charge and
dout holds 128. When rst_n rises, channel B opens its first sampling window
at once and channel A follows at the next falling clk edge. Each channel
converts only after its own first sampling window, so the first code that
leaves on dout after reset is a sampled one. Release rst_n at least 1 ns away
from a falling clk edge, or channel B's first window is short.

## Results

Figures come from the transistor schematic. **ci** is the whole `.ci/run`
of commit 7522b82 in a fresh clone on the 8-core machine of this design's
runs; its spec check ended OPEN with 13 of 25 items met and the rest on the
pending list. **sweep** is `bench/sweeps/sweeps.toml` run on the same
commit (the nine sndr records, `signoff sim ... sndr`, each record 2.87 us),
and **scratch** runs are one bench at one
corner (`signoff sim`) on the same cells.

| Row | Limit | Figure | Corners and samples | Run |
|---|---|---|---|---|
| convert_typical | at most 1 LSB | 0.83 LSB | tt | ci |
| convert_corners | at most 1.5 LSB | 0.83 LSB worst (tt; 0.51 at ff_cold, 0.44 at ss_hot and ss_cold) | every corner | ci |
| startup | at most 4 samples | 0, and each channel's first code exactly the input's | every corner | ci |
| sndr_typical | at least 45 dB | 50.54 dB | tt | sweep |
| sndr_corners | at least 43.5 dB | 46.66 dB worst (ff_cold sample 2, its fs/2 tone of the channels' offset difference at -49.9 dBFS); 49.43 at ff_cold sample 1, 49.58 to 49.79 at ss_hot and ss_cold, 50.39 and 50.87 at tt; every record ran through with trap | tt, ss_hot, ss_cold, ff_cold with 2 samples | sweep |
| supply_spur | at most -45 dBFS | -52.1 dBFS worst (ff_cold; -56.0 at tt, -57.1 at ss_hot, -56.6 at ss_cold) | every corner | ci |
| thermal_noise | at most 0.9 mV | 0.47 mV (kT/C from the DAC schematic) | ss_hot | ci |
| offset_sigma_a, offset_sigma_b | 4 mV each | 2.80 mV (A) and 2.26 mV (B), with the SAR switch's share (sigma 0.53 and 0.77 mV) | tt, 16 samples | ci |
| offset_trimmed | at most 0.6 mV | 1.10 mV worst, 7 of 16 samples above 0.6 (0.15 to 1.10): the test-mode search misses the nearest code (pending list) | tt, 16 samples | ci |
| testmode_code | at most 1 code | not run whole on this design | | |
| power | at most 1.5 mW | 0.349 mW analog (0.336 supply, with the logic's output cells on the controls, 0.013 references); logic not yet measured | tt | ci |
| model_match, model_noise | | not built yet | | |
| logic_bench, logic_reset, flow rows | | not built yet | | |

Every slice figure here is on the comparator's schematic; with the drawn
comparator, the SNDR rows fail: conversions lose their last decisions at tt
and ss, and the 0.8 Vpp input clips at ff_cold (pending list).

The staircase also prints the conversion time (13.0 ns at tt, 17.5 ns at
ss_hot, 18.4 ns at ss_cold, 10.1 ns at ff_cold, against 18 ns), from ci. At
ss_cold a conversion runs past the 18 ns deadline, but the code is taken
20 ns after phi falls, so every code is the converted one; the pending list
keeps the item. The least settling margin against the settled level is
0.29 ns at tt, 0.54 ns at ss_cold and 0.05 ns at ff_cold; at ss_hot the
measure reports one comparison as unsettled where the waves have shown the
step settled (pending list). The full-scale range is 0.810 Vpp at tt
(316 codes a volt), so the 0.8 Vpp input sits at -0.1 dBFS, and the pending
list asks for a wider reference span.

The testmode bench, cut to its first 500 ns (scratch, every corner, commit
7522b82), prints the top-plate common mode at the first comparison in
conversion and in test mode. Test mode sits higher at every corner, because
cm_short holds the middle nodes that float in conversion:

| Corner | Conversion (mV) | Test mode (mV) | Shift (mV) |
|---|---|---|---|
| tt | 537.0 | 575.2 | 38.2 |
| ss_hot | 550.7 | 579.6 | 28.9 |
| ss_cold | 555.4 | 580.4 | 25.1 |
| ff_cold | 515.1 | 566.7 | 51.7 |

Rows not yet
met, and parts not yet built, are listed in `signoff/pending`, which CI
prints.

## Layout

The sampling core is drawn: the front sampler, both channels' SAR switches
and the comparator, each by its own short Magic script in `layout/` that
places the kit's devices and wires them with straight metal. `make layout`
builds each cell's GDS in `build/layout/`, and `make layout-png` renders the
pictures in `doc/`. Each drawn cell has its own configuration,
`signoff/CELL.toml`, which holds it to zero DRC errors in the kit's deck, an
LVS match and one row of its own at the four corners, on its netlist
extracted with capacitance only. `layout/drawn.toml` gives the front
sampler's and the SAR switches' layouts to every slice configuration, so
every slice bench simulates those two cells extracted, with the schematics
of the comparator (comparator_slice on the pending list), phase_gen, cdac,
cm_short and decap. The wires
between cells, which are not drawn yet, keep estimated loads in
`spice/taisamp_analog.spice` and `spice/sar_channel.spice`.

| Cell | Size (um) | Area (um2) | Wiring (fF) | Row | Extracted | Schematic |
|---|---|---|---|---|---|---|
| front_sampler | 93.0 x 46.5 | 4,324.5 | 239 | ron_max at most 60 ohm | 40.6, 58.2, 52.5, 31.5 ohm | 39.3, 55.8, 49.7, 30.8 ohm |
| sar_switches | 58.6 x 65.2 | 3,820.7 | 649 | hold_droop at most 0.25 LSB; feedthrough at most 0.1 LSB | 0.0006 LSB worst; 0.013 LSB | 0.0002 LSB worst; 0.0001 LSB |
| comparator | 51.0 x 119.8 | 6,111.2 | 847 | decision_time at most 0.7 ns | 0.561, 0.910, 0.995, 0.368 ns | 0.403, 0.653, 0.737, 0.264 ns |

Extracted and schematic figures are at tt, ss_hot, ss_cold and ff_cold
(sar_switches also at ff_hot_high: ff devices, 1.32 V, 85 C), from
`signoff run signoff/CELL.toml` and `signoff sim ... --schematic` on the
layouts of this commit. Every cell passes DRC with zero errors and LVS.
The comparator's decision time misses its row at ss_hot and ss_cold (pending
list).

## Sign-off

The project needs the `signoff` tool, installed on the machine. It runs every
bench at the corners and mismatch samples that the specification's rows name,
and holds each figure to its limit. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list. The sndr and testmode benches are not in CI's
configuration (see Simulation cost), so their rows fail there as unmeasured
and stay on the pending list.

## Simulation cost

Every run is one ngspice thread at reltol=3e-4, the setting that the
Simulator settings document shows to agree with reltol=1e-4, and every
slice run integrates with trap. A run whose time step collapses is never
run again at another setting: each deck prints `collapsed_runs`, the command
benches print it with `gear_runs`, and project rows in
`signoff/taisamp.toml` and `bench/sweeps/sweeps.toml` hold both at 0.

A slice run costs about its MOS device count times its Newton iterations,
because ngspice evaluates every device at every iteration. `make cost` runs
one fixed 225 ns deck of the whole slice at tt on this design and on commit
136bef8 side by side, and prints the ratio of their CPU: 0.629 for commit
3698e78, with 346 CPU-seconds for the deck, or 1.54 CPU-seconds a
simulated nanosecond with about eight runs at once on the 8-core 2.0 GHz
machine of this design's runs (Simulator settings, The cost deck). The
drawn front sampler and SAR switches, extracted, cost 1.030 times their
schematics on the same deck (Simulator settings, The extracted core).

The budget below is runs times simulated time times that rate. A CI run of
100 minutes on 8 cores has 800 CPU-minutes.

| Bench | Runs | Simulated a run | CPU-minutes |
|---|---|---|---|
| sndr | 9 | 2.87 us | 663 |
| testmode | 4 | 3.11 us | 319 |
| staircase | 4 | 0.83 us | 85 |
| ripple | 4 | 0.81 us | 83 |
| startup | 4 | 0.50 us | 51 |
| planted fault (start-up) | 4 | 0.50 us | 51 |
| power | 1 | 0.38 us | 10 |
| offset (16 samples of about 50 block decks, CI run of commit 7522b82) | 16 | | 156 |
| all | | 49.2 us of slice | 1,418 |

The sndr and testmode benches alone need 982 CPU-minutes, so CI leaves
them out. For them to fit, the slice rate must fall to 0.79 CPU-seconds a
nanosecond, 0.51 times this design's. Three attempts are recorded in the
Simulator settings document. CI runs every other bench, one run a core
(SIGNOFF_JOBS is the machine's core count), about 436 CPU-minutes. The
sndr and testmode benches run from `bench/sweeps/sweeps.toml`, with the
same cells and setting: `make sweeps` runs them at the corners and samples
that their rows name, and `make sndr` runs the tt record alone. Their rows
stand on the pending list with the figures of their last runs.

## Use

On a fresh machine, two commands set you up:

```
make sndr     # the main job: SNDR of the slice at typical, with its spectrum as a PNG
make check    # every check that CI runs: build, signoff run, the tests, the pending list
```

`make sweeps` runs the sndr and testmode rows, which CI leaves out (see
Simulation cost): thirteen runs, about 980 CPU-minutes on an 8-core
machine like the one of this design's runs. `make cost` runs the cost deck
on commit 136bef8, on this design's schematic and on its extracted core
side by side, in about ten minutes. Give `make check` and
`make sweeps` the machine to themselves, one run a core: signoff's
time-outs count wall time, so runs that share cores stop unfinished.

`make test` runs the unit tests of the measurement code alone, and
`make build` netlists the cells, draws the layouts and builds the
co-simulated logic. `make layout` draws the three cells alone, and
`signoff run signoff/front_sampler.toml` (or sar_switches, comparator)
checks one of them: DRC, LVS, extraction and its row at every corner, in
about two minutes.
`make synth` maps the logic onto the kit's typical standard cells with
Yosys and fails on a latch or an unmapped cell. `make lossless` drives the
logic interface of the slice benches (bridges, marker bridges and d_cosim,
no transistors) with input edges 1 ps to 2 ns apart and forced rejected
time steps, compares every logic output edge with Verilator alone, and fails
unless it prints `mismatches = 0` and a copy without the marker bridges
loses edges. `make check` runs both. While you
design, `signoff sim signoff/taisamp.toml BENCH --corner tt` runs one slice
bench at one corner (`bench/sweeps/sweeps.toml` for sndr and testmode), and
`make block BENCH=comparator_trim CORNER=ss_cold` runs one block bench of
`bench/blocks` at one corner. Besides the locked corners, the block configuration has four crossed corners: ss devices at
1.32 V and -40 C (ss_cold_high), ff devices at 1.08 V and 85 C (ff_hot_low),
and each of those with the passives of the opposite corner
(ff_slow_passives, ss_fast_passives); each block's shortest bench meets its
budget there (Design review, Crossed corners). `make sndr-accuracy` runs the sndr
bench at tt and at one more corner (ACCURACY_CORNER, ss_cold by default) at
the sign-off setting and at reltol=1e-4, and compares the two.

## Benches

Each bench is a plain ngspice deck in `bench/` (with a post script where it
needs one) or a Python command bench. The table gives the runs, the
simulated time that they ran and the seconds of analysis that ngspice
reports for them (`rusage`), from the whole CI run of commit 7522b82 on the
8-core machine of this design's runs, read with `bench/bench_times.py` from
its run folders. That run shared the machine with the sndr sweep's nine
records and four short test-mode runs at a lower priority, so its rates are
higher than the machine gives alone. The noise bench runs three short decks
in a few CPU-seconds, and the planted fault reruns the four start-up runs.

| Bench | Runs | Simulated (us) | Analysis (s) | CPU-min per us | Run |
|---|---|---|---|---|---|
| offset | 16 | 3.71 | 9356 | 42.1 | ci |
| power | 1 | 0.38 | 667 | 29.2 | ci |
| ripple | 4 | 3.24 | 6791 | 34.9 | ci |
| staircase | 4 | 3.32 | 6933 | 34.8 | ci |
| startup | 4 | 2.00 | 2847 | 23.7 | ci |
| all | 29 | 12.65 | 26593 | 35.0 | |

The offset bench's runs now include one sampling-path deck a sample
(sar_switches and cm_short with both channels' DACs), so they cost more
than before.

| Bench | Rows | What it does |
|---|---|---|
| staircase | convert_typical, convert_corners | 32 DC levels and one beyond each end, alternating channels; prints max_error_lsb (failed when the fitted gain is not within 25 % of nominal or an end code is missing), conversion_ns, the top-plate common mode at the first comparison and the least settling margin |
| startup | startup | supply ramp over 100 ns, reset released at 150 ns, fixed input; prints the first sample from which every code of both channels lies within 2 codes of the input's code, and each channel's first code against it |
| sndr | sndr_typical, sndr_corners | one transient: the test-mode trim search, paused between trials to set the trim pins, then a coherent 128-point record at bin 61 from two samples after test mode is left; prints each channel's gain and offset from a sine fit, gear_runs and collapsed_runs |
| ripple | supply_spur | 30 mVpp at 3.125 MHz on vdd with a full-range input at 20.3 MHz, 32-point record (two ripple periods) |
| noise | thermal_noise | .noise on the comparator in its integration phase, T_int from a transient, kT/C of the DAC |
| offset | offset_sigma_a, offset_sigma_b, offset_trimmed | one sampling-path run through sar_switches and cm_short for each channel's switch share in conversion and in test mode, then DC bisection of each channel's offset with the top plates held through 1 Gohm, the test-mode trim search at test mode's common mode, and bisection of the residual and of both neighbouring codes |
| testmode | testmode_code | DC sweep for the offset with non-zero trims, then 64 test-mode conversions a channel over three entries at different phases; prints the top-plate common mode at the first comparison in test mode and in conversion |
| power | power | analog power averaged over 16 periods of a 0.38 us transient at tt; the logic's share needs the routed netlist |

## Documents

- `doc/design_review.rst`: the review of the architecture, with the run that covers each finding
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/simulation.rst`: the simulator settings and why
