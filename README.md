# manylanerx

manylanerx is a 16 GBd NRZ burst-mode receiver lane for IHP SG13G2. It takes a packet from the pad,
after idle, behind a 16-bit preamble, and locks on the first data edges: a gated ring oscillator is
phase-reset by every rising data edge and clocks 16 HBT samplers directly, so the lane needs no
phase-locked loop to acquire. The samplers feed CMOS 1:4 demultiplexers that give a 64-bit word at
250 MHz. The clock-recovery technique follows "CMOS Clock and Data Recovery for Gb/s Deserializer"
(2001 SoC Design Conference, Volume I, sections 2 and 3).

```
 pad_p/n -> term -> ctle -> la -> ddist ==> 4 data buffers, 4 samplers each =============+
                    b[2:0]          |                                                   ||
                                    v follower branch                                   ||
                                  toggle --+---------------------------> rxor <- rst_en ||
                                           +-> replica ring_stage ---------^  | rst     ||
                                                                              v         ||
 iref -> bias -> dac (band, d[7:0]) -> ringbias -> 8 ring_stage (wrap crossed)           ||
                                                   | 16 phases through 8 clkbuf          vv
                                                   +------------------> 16 HBT samplers
                                                   | 8 cml2cmos taps        | 16 cml2cmos
                                                   v                        v
                                          div4 -> c500/c250 ------> demux4 on sampler 0,
                                                  per capture group  demux4_load on 1..15
```

The blocks, their ports and the signal levels between them are in `doc/interfaces.md`, and the
design review with the cases that each block answers is in `doc/design_review.rst`.

## Quick start

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Python 3.11 and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, then runs the whole lane at the typical corner through `signoff sim` |
| `make test` | builds the Python environment, runs the unit tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |
| `make blocks` | runs the block deck benches (bias start-up, ring clear) at every corner through `signoff sim` |

`make channel` regenerates the channel netlist `benches/channel.sp` and `doc/channel_loss.png` from
`model/channel.py`.

## Results

Every figure below is from a schematic simulation in ngspice 45 with the IHP SG13G2 models
(no layout exists yet), at the corner named, by the bench named. ngspice's devices add no noise in
transient, so no figure here says anything about a low error rate. The pending list in
`signoff/pending` gives every row of the specification that is not met or not built yet.

### Lane

The lane bench (`benches/lane.py`, run by `make lane` and by `signoff run` at every corner) builds
the whole lane in transistors: bench driver, channel, every block of the data and clock paths, the
16 samplers with their converters, the divider and the full 1:4 chain on sampler 0 with equal loads
on the other 15. It picks the ring's band and code from short runs of the transistor ring, and the
CTLE code from the block's ac run against the channel model's loss. It then starts the lane as the
chip starts (see Start sequence in Block interfaces): supplies from 0 V with the ring
cleared, the DAC code once the bias has settled, the clear released at 55 ns, then a 1010
preamble of 16 bits and 176 bits of PRBS7. It compares the bits at every sampler and at the chain.
The run has two legs: the held lane from 0 V with long time steps, and the running lane from the
held leg's last state, found again as an operating point, with a 2 ps largest step.

The lane has not yet given bits at tt. The held leg starts and holds static (the ring with its bias,
DAC and samplers at every corner, the whole lane at tt), but the running leg has ended in a NaN in
an HBT's self-heating temperature, at its operating point or later as a time step too small, in
most runs so far (see Lane in Design failures). Every lane row therefore stands in
`signoff/pending`, and there is no eye plot from the lane yet. What was measured on the way:

| figure | value | corner | run |
|---|---|---|---|
| held lane: time points and CPU time for 55 ns, vcc current | 2072 points, 118 s, 126 mA | tt | hand run of `benches/lane.py` in a scratch copy with the bias lines and ictl from bench sources (diagnostic, not a lane figure) |
| ring frequency at band 0 code 231, new bias and first-cut DAC | 0.9977 GHz (held and running legs, 640 s of wall time) | tt | hand run of `ring_frequency` of `benches/lane.py` |
| ring band and code for 1 GHz (first-cut bias and DAC) | band 0 code 231 (tt), band 0 code 90 (ss_cold) | tt, ss_cold | lane bench under `signoff run`, before the start repairs |
| CTLE code picked against the channel's loss | 2 (3.85 dB of ripple from 1 to 8 GHz) | tt | `choose_ctle_code` of `benches/lane.py` |

### Blocks

| figure | value | corner | run |
|---|---|---|---|
| channel loss at 8 GHz, model / SPICE ladder | 15.00 / 15.05 dB | - | `tests/unit/test_channel.py` |
| channel pulse response, SPICE against the model's S21 | within 1 % of the peak | - | `tests/unit/test_channel.py` |
| CTLE boost at 8 GHz, code 0 to 7 | 1.5 to 12.6 dB | tt | `benches/frontend.py --part ctle` |
| limiting amplifier gain, bandwidth, limited swing | 27.4 dB, 22.6 GHz, 664 mVppd | tt | `benches/frontend.py --part la` |
| eye at the sampler inputs over 0.55 UI, PRBS7 (127 bits) through the channel | 493 mVppd (491 at ss_cold) | tt | `benches/frontend.py --part eye` |
| sampler clock-to-q, aperture, sensitivity | 11 ps, 1.6 ps, 7 mV | tt | `benches/sampler.py` |
| ring frequency over ictl 50 to 430 uA | 1.286 to 0.788 GHz | tt | `benches/ring_char.py` |
| rst width, data edge to rst (t_rg), latch-and-mux path (t_lp) | 1.04 to 1.06 UI, 0.39 UI, 0.47 to 0.52 UI | tt | `benches/ring_char.py` |
| cml2cmos delay, duty cycle | 163 ps, 50.9 % | tt | `benches/capture.py` |
| div4 delay from tap to c500 | 347 ps | tt | `benches/capture.py` |
| tail bias line, unit tail current | 0.996 V, 0.50 mA | tt | `benches/biasdac.py` |
| DAC worst step, both bands | 0.39 % | tt | `benches/biasdac.py`, with the first step size (each step is 1/(256 + code) of the current at any step size) |
| bias start, 1 ns supply ramp: vbcml within 1 % / overshoot | 10.05 ns / 0.40 % (tt), 19.55 ns / 0.00 % (ss_hot), 19.55 ns / 0.05 % (ss_cold), 12.65 ns / 1.14 % (ff_cold) | all four | `benches/bias.sp` (signoff deck bench) |
| bias start, 1 us supply ramp: overshoot | 0.11 to 0.22 %, within 1 % at the end of the ramp | all four | `benches/bias.sp` |
| bias wake: vbfe within 1 % / vbcml moved | 4.4 to 17.0 ns / 0.36 to 0.43 % | all four | `benches/bias.sp` |
| ring clear from three edges and latched tuning pairs: edges while held, edges after release | 0 held, one edge running (0.989, 0.785, 0.867, 1.218 GHz at 300 uA of ictl) | tt, ss_hot, ss_cold, ff_cold | `benches/ring_clear.sp` (signoff deck bench) |
| ring clear: phases 0 and 8 of the cleared stage against the others' mean spacing | within 0.6 ps | all four | `benches/ring_clear.sp` |

The Python block benches (`frontend.py`, `sampler.py`, `ring_char.py`, `capture.py`,
`biasdac.py`) were run once each while the blocks were designed and are not part of CI. The deck
benches `bias.sp` and `ring_clear.sp` are listed in `signoff/lane.toml`, and `make blocks` runs them
at every corner. `signoff run` leaves them out, because no row of the specification uses their
figures, so they are not part of CI either.


## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE on the kit's devices, and the levels above (`ring.sp`, `lane.sp`) |
| `benches/` | the lane bench (`lane.py`), unit benches of each block, the channel netlist and the measurement code in `benchlib/` |
| `model/` | the channel model and its netlist generator, and the code pickers for the ring and the CTLE |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the channel and the code pickers |
| `doc/` | block interfaces, design review, failure notes and plots |
