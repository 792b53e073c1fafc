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
and Verilator.

## Ports

| Pin | Direction | Function |
|---|---|---|
| inp, inn | analog in | Differential input, 0.8 Vpp, common mode 0.6 V |
| vrefp, vrefn, vcm | analog in | DAC references and common mode |
| clk | in | 50 MHz, 50 % duty; the falling edge is the sampling instant |
| rst_n | in | Asynchronous reset, active low |
| test_mode | in | 1 opens the front switch and ties the DAC inputs to vcm, from the next window on |
| trim_a[4:0], trim_b[4:0] | in | Comparator offset trim, two's complement, 1 mV a step |
| dout[7:0] | out | Offset-binary code; raw codes in test mode too |
| vdd, vss | supply | 1.2 V, shared by the analog blocks and the logic |

A code leaves on dout at the rising clk edge 30 ns after its sample. An
input beyond full scale gives code 0 or 255. If a comparison has not resolved
when its channel samples again, the conversion ends with that bit at its
pre-installed 1 and the bits below it at 0.

While rst_n is low, both phases are low, both bootstrap capacitors charge and
dout holds 128. When rst_n rises, channel B opens its first sampling window
at once and channel A follows at the next falling clk edge. Each channel
converts only after its own first sampling window, so the first code that
leaves on dout after reset is a sampled one. Release rst_n at least 1 ns away
from a falling clk edge, or channel B's first window is short.

## Results

Figures come from the transistor schematic. The runs of this design are
**wave**, the first eight sndr records of a whole `make check` of commit
3438116 in a fresh clone, read from their run folders after that run was
stopped (it could not have finished within CI's limit on that machine, see
Simulation cost); **ver**, `signoff sim signoff/taisamp.toml staircase startup
offset power noise` on commit 61f9373 at the corners and samples that the
rows name; and **accuracy**, the tt pair of `make sndr-accuracy` on commit
9658af9. Earlier figures are from the CI run of commit 74fae92.

| Row | Limit | Figure | Corners and samples | Run |
|---|---|---|---|---|
| convert_typical | at most 1 LSB | 0.52 LSB | tt | ver |
| convert_corners | at most 1.5 LSB | 0.53 LSB worst (ff_cold; 0.52 at tt, 0.44 at ss_hot and ss_cold) | every corner | ver |
| startup | at most 4 samples | 0, and each channel's first code exactly the input's | every corner | ver |
| sndr_typical | at least 45 dB | 51.05 dB | tt | wave |
| sndr_corners | at least 43.5 dB | 49.09 dB worst (ss_hot sample 1); tt 50.05 and 50.54, ss_hot 49.09 and 49.85, ss_cold 50.03 and 49.64 dB | tt, ss_hot, ss_cold with 2 samples; ff_cold not run on this design | wave |
| supply_spur | at most -45 dBFS | -53.8 dBFS (worst, ss_cold), before this design | every corner | CI of 74fae92 |
| thermal_noise | at most 0.9 mV | 0.47 mV (kT/C from the DAC schematic) | ss_hot | ver |
| offset_sigma_a | at most 4 mV | 2.7 mV | tt, 16 samples | ver |
| offset_sigma_b | at most 4 mV | 2.3 mV | tt, 16 samples | ver |
| offset_trimmed | at most 0.6 mV | 0.42 mV (worst sample) | tt, 16 samples | ver |
| testmode_code | at most 1 code | 1 code at ff_cold, 0 elsewhere, before this design | every corner | CI of 74fae92 |
| power | at most 1.5 mW | 0.25 mW analog before this design, not yet rerun; logic not yet measured | tt | CI of 74fae92 |
| model_match, model_noise | | not built yet | | |
| logic_bench, logic_reset, flow rows | | not built yet | | |

The sndr bench prints its error terms. The largest is the fs/2 tone of the
channels' trimmed offsets (-57.2 dBFS at ss_hot sample 1, -59.0 dBFS at tt
sample 1); the third harmonic lies at -63 to -82 dBFS and the channels' gains
agree within 0.11 %. On the tt record the sign-off setting (reltol=3e-4) and
reltol=1e-4 gave 50.36 and 50.34 dB (accuracy). An ideal 8-bit quantizer on
the same record gives 49.1 to 50.5 dB, depending on the sub-LSB phase and
offset, so the records are limited by quantization.

The staircase also prints the conversion time (11.4 ns at tt, 14.8 ns at
ss_hot, 14.1 ns at ss_cold, 9.7 ns at ff_cold, against 18 ns), the top-plate common mode at the
first comparison (529 to 535 mV at tt, 545 to 559 mV at the slow corners, 512 to 520 mV at
ff_cold) and
the settling margin, which the pending list keeps. The full-scale range is
0.810 Vpp at tt (316 codes a volt), so the 0.8 Vpp input sits at -0.1 dBFS,
and the pending list asks for a wider reference span. Rows not yet met, and parts
not yet built, are listed in `signoff/pending`, which CI prints.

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
Simulator settings document shows to agree with reltol=1e-4. The staircase,
ripple and test-mode decks integrate with gear, which costs about 1.6 times
as much as trap; the command benches integrate with trap and repeat with gear
a simulation whose trap time step collapses.

The cost of a slice run depends on the machine. On the 8-core, 2.0 GHz
machine of this design's runs, a slice run takes 27 to 31 CPU-minutes a
simulated microsecond with six to eight runs at once; the CI run of commit
74fae92 took 8.1 on the machine of its session, with an older comparator and
fewer capacitor instances. At this rate the locked runs need about 1,500
CPU-minutes, and the sndr bench's nine 2.87 us records (about 750) and the
test mode's four 3.11 us runs (about 350) alone need more than the 960
CPU-minutes that a 120-minute CI run has on 8 cores. None of the looser
settings in the Simulator settings document kept the sampled value within
1 mV of reltol=1e-4, so the lever left is a slice with fewer devices and
events.

CI therefore runs every bench but those two, one run a core
(SIGNOFF_JOBS=8). The sndr and testmode benches run from
`bench/sweeps/sweeps.toml`, with the same cells and setting: `make sweeps`
runs them at the corners and samples that their rows name, and `make sndr`
runs the tt record alone. Their rows stand on the pending list with the
figures of their last runs.

## Use

On a fresh machine, two commands set you up:

```
make sndr     # the main job: SNDR of the slice at typical, with its spectrum as a PNG
make check    # every check that CI runs: build, signoff run, the tests, the pending list
```

`make sweeps` runs the sndr and testmode rows, which CI leaves out (see
Simulation cost): thirteen runs, about 1,100 CPU-minutes on an 8-core
machine like the one of this design's runs.

`make test` runs the unit tests of the measurement code alone, and
`make build` netlists the cells and builds the co-simulated logic. While you
design, `signoff sim signoff/taisamp.toml BENCH --corner tt` runs one slice
bench at one corner (`bench/sweeps/sweeps.toml` for sndr and testmode), and
`make block BENCH=comparator_trim CORNER=ss_cold` runs one block bench of
`bench/blocks` at one corner. Besides the locked corners, the block configuration has four crossed corners: ss devices at
1.32 V and -40 C (ss_cold_high), ff devices at 1.08 V and 85 C (ff_hot_low),
and each of those with the passives of the opposite corner
(ff_slow_passives, ss_fast_passives). `make sndr-accuracy` runs the sndr
bench at tt and at one more corner (ACCURACY_CORNER, ss_cold by default) at
the sign-off setting and at reltol=1e-4, and compares the two.

## Benches

Each bench is a plain ngspice deck in `bench/` (with a post script where it
needs one) or a Python command bench. The table gives the runs, simulated time
and CPU seconds (ngspice's own analysis time) of each bench in the CI run of
commit 74fae92, made by `bench/bench_times.py` from its run folder. Since
then the staircase integrates with gear, about 1.6 times its CPU time. The
noise bench runs three short .noise and transient decks in a few seconds. No
whole CI run of the current design has finished yet. On the 8-core machine
that made this design's runs, each run took more than twice as long (see
Simulation cost).

| Bench | Runs | Simulated (us) | CPU (s) | CPU-min per us |
|---|---|---|---|---|
| noise | 1 | 0.00 | 0 | - |
| offset | 16 | 3.14 | 1653 | 8.8 |
| power | 1 | 1.00 | 426 | 7.1 |
| ripple | 4 | 5.80 | 2871 | 8.2 |
| sndr | 9 | 27.54 | 13592 | 8.2 |
| staircase | 4 | 3.32 | 1277 | 6.4 |
| startup | 4 | 2.00 | 702 | 5.9 |
| testmode | 4 | 12.44 | 6316 | 8.5 |
| all | 43 | 55.24 | 26837 | 8.1 |

| Bench | Rows | What it does |
|---|---|---|
| staircase | convert_typical, convert_corners | 32 DC levels and one beyond each end, alternating channels; prints max_error_lsb (failed when the fitted gain is not within 25 % of nominal or an end code is missing), conversion_ns, the top-plate common mode at the first comparison and the least settling margin |
| startup | startup | supply ramp over 100 ns, reset released at 150 ns, fixed input; prints the first sample from which every code of both channels lies within 2 codes of the input's code, and each channel's first code against it |
| sndr | sndr_typical, sndr_corners | one transient: the test-mode trim search, paused between trials to set the trim pins, then a coherent 128-point record at bin 61 from two samples after test mode is left; prints each channel's gain and offset from a sine fit, and gear_runs |
| ripple | supply_spur | 30 mVpp at 3.125 MHz on vdd with a full-range input at 20.3 MHz, 32-point record (two ripple periods) |
| noise | thermal_noise | .noise on the comparator in its integration phase, T_int from a transient, kT/C of the DAC |
| offset | offset_sigma_a, offset_sigma_b, offset_trimmed | DC bisection of each channel's offset, the test-mode trim search, bisection of the residual and of both neighbouring codes |
| testmode | testmode_code | DC sweep for the offset with non-zero trims, then 64 test-mode conversions a channel over three entries at different phases |
| power | power | analog power averaged over 32 periods of a 0.7 us transient at tt; the logic's share needs the routed netlist |

## Documents

- `doc/design_review.rst`: the review of the architecture, with the run that covers each finding
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/simulation.rst`: the simulator settings and why
