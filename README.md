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

## Results

RESULTS_TABLE

Every figure comes from the schematic (transistors with junction areas and
estimated wire loads, the co-simulated logic and the bench board of
`bench/common/board.inc`), none yet from an extracted layout or the model. Rows not yet
met, and parts not yet built, are listed in `signoff/pending`, which CI
prints.

## Sign-off

The project needs the `signoff` tool, installed on the machine. It runs every
bench at the corners and mismatch samples that the specification's rows name,
and holds each figure to its limit. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## Simulation cost

The slice simulates at about 9 CPU-minutes for each microsecond of simulated
time at reltol=3e-4 (the bench table below gives each bench's own rate), with
one ngspice thread a run. A whole CI run holds about 75 us of slice
simulation; it takes CI_WALL on the 8 cores of the machine it ran on. The
sndr bench dominates: nine runs of 3 us each, at tt and at every corner with
two mismatch samples.

## Use

On a fresh machine, two commands set you up:

```
make sndr     # the main job: SNDR of the slice at typical, with its spectrum as a PNG
make check    # every check that CI runs: build, signoff run, the tests, the pending list
```

`make test` runs the unit tests of the measurement code alone, and
`make build` netlists the cells and builds the co-simulated logic. While you
design, `signoff sim signoff/taisamp.toml BENCH --corner tt` runs one bench at
one corner.

## Benches

BENCH_TABLE

## Documents

- `doc/design_review.rst`: the review of the architecture, with the run that covers each finding
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/simulation.rst`: the simulator settings and why
