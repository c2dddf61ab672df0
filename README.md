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

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Icarus Verilog 13, Verilator, Yosys with
its slang reader, Python 3.11 (the Python packages, cocotb among them, are installed by `make
setup` from `requirements.txt`) and `signoff`, the project's
sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | builds the Python environment, then runs the lane bench at the typical corner through `signoff sim`: the model's block runs, the logic trained on the model, then the whole lane in transistors with the codes it found |
| `make test` | builds the Python environment, runs the unit tests, lints and synthesises the logic, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |
| `make model` | runs the model bench at one corner (`CORNER=tt` by default) and draws its training trace in `doc/training_CORNER.png` |
| `make plants` | runs the model bench at every corner and records its plant files in `tests/cases/` for the logic bench |
| `make rtl` | lints the logic with Verilator and synthesises it with Yosys, failing on any warning |
| `make logic` | runs the logic bench (cocotb and Icarus) around the recorded plant files |
| `make blocks` | runs the block deck benches (bias start-up, DAC settling, ring clear, data path against reset path) at every corner through `signoff sim` |
| `make ring-sweep` | runs the ring bench's full edge sweep (every offset at every ring position) at every corner through `signoff sim` and records it in `doc/ring_sweep.md` |
| `make ring-bands` | measures both ends of both ring bands at every corner with the ring bench and records them in `doc/ring_sweep.md` |

`make lane` prints the lane's figures and ends with 0 when the lane's rows at tt hold. The lane
bench runs the lane in transistors at tt only, because the lane's held start has stopped on a time
step too small at the other corners (`lane_start_corners` in `signoff/pending`), so at the other
corners it stops with that reason before its model step.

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
on the other 15. It takes the ring's band and code and the CTLE code from the logic, trained on
the model that the same bench builds first from its own block runs at the corner (Model below).
It starts the lane held: supplies up through their filters, the codes applied and the ring
cleared. ngspice finds that operating point by its own transient (`optran`), because Newton, gmin
and source stepping fail on the whole lane. The
transient that follows releases the clear at 5 ns, then sends a 1010 preamble of 16 bits and 176
bits of PRBS7, and the bench compares the bits at every sampler and at the chain.

The transient keeps a 3 ps largest step, and pauses at the clear release so that the CPU time of
the start is printed apart from the data's. Steps of 5 ps and more let a Newton iterate drive an
HBT into a region where the kit's VBIC equations give NaN. The operating point by transient holds
time at 0, so the channel's T line would start with no history and pull the pads to 1.19 V. Two
bench currents into the line's far ends stand in for the idle driver's wave until the first time
point (see Lane in Design failures).

The lane is error-free at tt with the codes that the logic found on the model. The figures below
are from the lane bench under `signoff sim signoff/lane.toml lane --corner tt` (schematic, band 1
code 241 and boost 4 from the logic on the model, 192 bits sent, 176 compared at the samplers
after the preamble and 10 at the chain), the same bench that `make lane` and CI run. It ran beside
three model bench runs on eight cores, so its CPU times are high. 176 bits say nothing about a low
error rate.

| figure | value |
|---|---|
| sampler errors / bits compared | 0 / 176 |
| chain errors / bits compared | 0 / 10 |
| eye at the sampler inputs over 0.55 UI / eye width | 327 mVppd / 0.797 UI |
| eye width of the model against the transistors (model_agreement, at most 20 %) | 0.8125 against 0.7969 UI, 1.96 % |
| sampler inputs moved against their clocks with every bit still right, earlier / later | 18.5 / 20.0 ps |
| first sample after a reset, from the rising data edge at the sampler pins | 0.440 to 0.522 UI |
| energy, vcc / vdd / chain power | 24.24 pJ/bit, 379 / 7.8 / 0.05 mW |
| rst pulses, width | 51, 0.981 to 1.046 UI (mean 0.998) |
| next sample after a reset against the free-running stage delay (s1 - T), free-running delay | -0.098 to -0.057 UI, 1.005 UI (50 resets) |
| least capture margin of the 16 chains | 259.3 ps |
| least Vce of a conducting HBT while running | 0.287 V (toggle xqa3) |
| least held share of a sampler output, converter glitches | 0.58, 0 |
| bias lines at the clear release: vbcml / vbfe / ictl node | 0.9946 / 1.005 / 0.896 V |
| CPU time, start / data / whole bench with its model step | 176 / 1,085 / 2,836 s (248 / 1,450 / 2,793 s in the clean-clone CI run of commit 028df7a, which gave the same bits, eye and energy) |

The later samples land early because of the short s1 (review R4-2).

![Sampler input eye, lane at tt](doc/lane_eye_tt.png)

The energy meets its 25 pJ/bit row but not the 15 pJ/bit stretch row, which gates nothing and is
therefore not in `signoff/pending` (same run). The new ring stage draws 5.24 mA against 3.11 mA for
the earlier one, which accounts for most of the rise from 20.96 pJ/bit.

The input-shift figures re-decide every compared bit from the sign of its sampler's input at its
clock edge, with the input moved in time. They read the run's own waveforms and include no
sampler aperture or offset. The phase of the first sample comes from the data-path replica in ddist
(R3-9 in the design review), retuned to the new stage's reset delay. The least Vce is under the
0.4 V floor of the HBT model range. The earlier lane runs at tt used band 1 code 239 and boost 2,
from a code search that the model bench has replaced. They gave the same bits, a 315 mVppd eye
0.84 UI wide and 24.25 pJ/bit.

### Logic

The lane logic (`rtl/`, `doc/logic.md`) trains the lane and then checks its words. Its testbench
(`tb/run.py`, bench `logic` in `signoff/lane.toml`, `make logic`) runs the real RTL in Icarus
through cocotb around the plant files that the model bench records in `tests/cases/`. The figures
below are from `make logic` on the plant files of this commit (tt, ss_hot and ss_cold from the
model bench, ff_cold still the provisional file made from the ring bench's band ends, because the
model bench stops at ff_cold, see Model). It made 191 checks in 23 cases and printed
`failures = 0`, `timeout_flagged = 1` and `reset_unknowns = 0`, in 94 s on one core.

| case | result |
|---|---|
| training at tt, ss_hot, ss_cold | band 1 code 241 (count 2,047, -0.062 % on the plant), band 0 code 217 (2,049, +0.023 %), band 1 code 221 (2,049, +0.039 %); boost 4, 2, 4; 64 error-free PRBS7 words after ready |
| training at ff_cold | facq_timeout raised at band 1 code 255, 2,229 counts (+8.87 %), as expected there |
| acquisition with PRBS7 on the line (DR4), tt and ss_hot | the same codes as without data |
| ring range missing 1 GHz, dead clk250 | facq_timeout, clk_dead |
| PRBS31 generator and checker over 2^16 bits and more | generator equal to the reference, 0 errors on the line, injected errors counted exactly |
| idle, vcc + 5 %, then +50 C, wake (R2-2), tt | code 241 kept after the vcc step, tracked to 212 after the heat step, 64 error-free words from 69 ns after leaving idle, no retraining |
| reset, clk250 running and stopped | no unknown output bit |
| review cases L1 to L8 (design review, Review of the logic) | clk250 stopping in READY and in the CTLE search ends in FAIL with clk_dead, stale flags are cleared on a retrain, idle tracking crosses from band 0 code 255 to band 1 code 85 and flags the end of the range, no dithering on a coarse step, the slower code kept on a fast tie, the CTLE search within its time-out, ready only after the kept boost is confirmed, a counter clear that keeps the lane trained |

The planted fault `tests/faults/logic_rst_en_counting.patch` raises rst_en while acquisition
counts. On a copy with it applied the same bench printed `failures = 7`, so the `[[fault]]`
entry in `signoff/lane.toml` holds the bench to catching it. `make rtl` lints the RTL with
Verilator and synthesises it with Yosys (5,417 generic cells, 1,154 of them flops) with no
warning. The logic has not been through the OpenROAD flow yet.

### Model

The model bench (`benches/lane.py model`, bench `model`, `make model`) runs its block decks on the
schematic at its corner, builds the model from them (`doc/model.md`), trains the real logic on it
in Icarus, and prints the model's figures at the codes that the logic found. The lane bench makes
the same steps before its transistor run. Every rate is an estimate from the model, with 0.6 ps
rms random jitter on every edge, a ring frequency error of +0.5 % and -0.5 % (the worse kept) and
the rate averaged over 16 phases of the sinusoidal jitter. No error rate here has been simulated.
The figures are from the model bench in the clean-clone CI run of commit 028df7a, which has the
same circuits, model and logic as this one.

| figure | tt | ss_hot | ss_cold |
|---|---|---|---|
| band, code and boost found by the logic | 1, 241, 4 | 0, 217, 2 | 1, 221, 4 |
| model's frequency error at that code | -0.062 % | +0.023 % | +0.039 % |
| SJ tolerated at 100 MHz (jtol_100mhz, at least 0.4 UIpp) | 1.003 UIpp | 0.440 UIpp | 0.945 UIpp |
| SJ tolerated at 200 MHz (jtol_200mhz, stretch) | 0.517 UIpp | 0.229 UIpp | 0.491 UIpp |
| wake to 64 error-free words, no retraining (wake, at most 512 ns) | 68.9 ns | 68.1 ns | 69.3 ns |
| code after idle with vcc + 5 % and +50 C | 212 | 97 | 180 |
| front-end power-up to a settled d0 (block run) | 10.34 ns | 4.17 ns | 2.72 ns |
| ring slope to vcc, to temperature (transistor ring) | +0.004 %/%, -0.071 %/C | +0.026 %/%, -0.127 %/C | -0.011 %/%, -0.080 %/C |
| sampler aperture, sensitivity (block run) | 2.97 ps, 2 mV | 2.72 ps, 7 mV | 2.97 ps, 2 mV |
| PRBS31 with its 59 UI gap at 0.3 % frequency error (DR10), log10 of the estimate | -30 or less | -19.8 | -30 or less |
| eye at the sampler input at the chosen boost, height over 0.55 UI and width | 349 mVppd, 0.813 UI | 411 mVppd, 0.922 UI | 300 mVppd, 0.766 UI |

At ff_cold the model bench stops on the limiting amplifier's ac run, whose operating point gives a
gain of -134.5 dB (the chain sits saturated), and the logic can't train there in any case,
because 1 GHz lies beyond band 1 code 255. The jitter tolerance at ss_hot is the smallest, because
the first sample there lands late (ring bench, phase_max 0.850 UI).

![Training on the model at tt](doc/training_tt.png)

The training trace above is from the lane bench's model step at tt under `signoff sim` (the logic
before its review repairs, with the same codes): the acquisition counts of the band and binary
search and the neighbour check, then the CTLE search's verdict on each boost code.

### Blocks

| figure | value | corner | run |
|---|---|---|---|
| channel loss at 8 GHz, model / SPICE ladder | 15.00 / 15.05 dB | - | `tests/unit/test_channel.py` |
| channel pulse response, SPICE against the model's S21 | within 1 % of the peak | - | `tests/unit/test_channel.py` |
| CTLE boost at 8 GHz, code 0 to 7 | 1.5 to 12.6 dB | tt | `benches/frontend.py --part ctle` |
| limiting amplifier gain, bandwidth, limited swing | 27.4 dB, 22.6 GHz, 664 mVppd | tt | `benches/frontend.py --part la` |
| eye at the sampler inputs over 0.55 UI, PRBS7 (127 bits) through the channel | 493 mVppd (491 at ss_cold) | tt | `benches/frontend.py --part eye` |
| sampler clock-to-q, aperture, sensitivity | 11 ps, 1.6 ps, 7 mV | tt | `benches/sampler.py` |
| ring frequency over ictl 50 to 430 uA, earlier ring stage | 1.286 to 0.788 GHz | tt | `benches/ring_char.py` |
| rst width, data edge to rst (t_rg), latch-and-mux path (t_lp), earlier ring stage | 1.04 to 1.06 UI, 0.39 UI, 0.47 to 0.52 UI | tt | `benches/ring_char.py` |
| ring stage: reset delay e1 of an on-time edge, edges recalled, e1 over that range | 0.485 UI, 0.25 UI early to 0.27 UI late, 0.408 to 0.527 UI (tt); about 0.70 UI, window not closed (ss_hot) | tt, ss_hot | stage pulse decks, Gated ring stage in `doc/ring_stage.md` |
| ring stage: next spacing s1 minus the free-running delay, pulses 0.91 to 1.16 UI | -0.078 to +0.022 UI (tt), -0.057 to +0.103 UI (ss_cold) | tt, ss_cold | stage pulse decks, `doc/ring_stage.md` |
| ring stage current | 5.24 mA with 460 uA of ictl | tt | single-stage current deck, `doc/ring_stage.md` |
| ring bench, sign-off set: band and code found, frequency there | band 1 code 239, 1.0021 GHz (tt); band 0 code 216, 1.0008 GHz (ss_hot); band 1 code 220, 1.0014 GHz (ss_cold); band 1 code 255, 1.0895 GHz, 1 GHz out of reach (ff_cold) | all four | `benches/ring.sp` (signoff deck bench, `signoff sim`) |
| ring bench, sign-off set: least / largest sampling phase | 0.311 / 0.571 UI (tt), 0.614 / 0.850 UI (ss_hot), 0.385 / 0.600 UI (ss_cold), -0.779 / 0.433 UI with the ring 9 % fast (ff_cold) | all four | `benches/ring.sp` |
| ring bench, sign-off set: e1 for edges 0.3 UI early / on time / 0.3 UI late | 0.503 / 0.450 / 0.366 UI (tt), 0.712 / 0.614 / 0.538 UI (ss_hot), 0.542 / 0.484 / 0.408 UI (ss_cold) | tt, ss_hot, ss_cold | `benches/ring.sp` |
| ring bench, sign-off set: s1 minus the free-running delay | -0.082 to -0.043 UI (tt), -0.071 to -0.036 UI (ss_hot), -0.078 to -0.046 UI (ss_cold), -0.070 to +0.017 UI (ff_cold) | all four | `benches/ring.sp` |
| ring band ends, band 0 / band 1 (codes 0 to 255) | 1.4074 to 1.2016 / 1.3063 to 0.9800 GHz (tt), 1.1150 to 0.9795 / 1.0483 to 0.8383 GHz (ss_hot), 1.3053 to 1.1414 / 1.2259 to 0.9642 GHz (ss_cold), 1.7288 to 1.4263 / 1.5812 to 1.0887 GHz (ff_cold) | all four | `make ring-bands` (ring bench, `--at cases=0`) |
| cml2cmos delay, duty cycle | 163 ps, 50.9 % | tt | `benches/capture.py` |
| div4 delay from tap to c500 | 347 ps | tt | `benches/capture.py` |
| tail bias line, unit tail current | 0.996 V, 0.50 mA | tt | `benches/biasdac.py` |
| DAC worst step, both bands | 0.388 to 0.389 % (tt, ss_hot, ff_cold), not obtained at ss_cold (the static sweep did not converge) | tt, ss_hot, ff_cold | `benches/dac.sp` (deck bench, hand runs) |
| DAC ictl range, band 0 / band 1 | 168.6 to 334.1 / 252.1 to 498.6 uA (tt), 159.9 to 317.0 / 239.0 to 472.2 uA (ss_hot), 142.2 to 280.9 / 212.2 to 416.5 uA (ss_cold), 183.2 to 362.7 / 273.8 to 540.7 uA (ff_cold) | all four | `benches/dac.sp` |
| DAC power-up to 1 %, code applied at 20 ns / overshoot | 17.1 / 27.9 / 29.6 / 9.7 ns, at most 0.01 steps over | tt, ss_hot, ss_cold, ff_cold | `benches/dac.sp` |
| DAC full-scale step to 1 %, one-code step to one step | 20.9 to 26.2 ns, 0.47 to 2.49 ns | all four | `benches/dac.sp` |
| DAC kick on a one-code change across 127 and 128 | 2.61 / 2.28 / 2.14 / 2.89 steps (one allowed) | tt, ss_hot, ss_cold, ff_cold | `benches/dac.sp` |
| bias start, 1 ns supply ramp: vbcml within 1 % / overshoot | 10.05 ns / 0.40 % (tt), 19.55 ns / 0.00 % (ss_hot), 19.55 ns / 0.05 % (ss_cold), 12.65 ns / 1.14 % (ff_cold) | all four | `benches/bias.sp` (signoff deck bench) |
| bias start, 1 us supply ramp: overshoot | 0.11 to 0.22 %, within 1 % at the end of the ramp | all four | `benches/bias.sp` |
| bias wake: vbfe within 1 % / vbcml moved | 4.4 to 17.0 ns / 0.36 to 0.43 % | all four | `benches/bias.sp` |
| ring clear from three edges and latched tuning pairs: edges while held, edges after release | 0 held, one edge running (1.2354, 0.936, 1.114, 1.561 GHz), ringbias at its earlier 150 ohm | tt, ss_hot, ss_cold, ff_cold | `benches/ring_clear.sp` (signoff deck bench) |
| ring clear: phases 0 and 8 of the cleared stage against the others' mean spacing | within 0.37 ps | all four | `benches/ring_clear.sp` |
| data path against reset path from the ddist input: t_dd - t_rg | 13.30 ps (tt), 14.62 ps (ss_cold); at ss_hot and ff_cold the deck counts two start-up rst pulses and prints no valid figure | tt, ss_cold | `benches/data_path.sp` (deck bench, hand runs) |
| data path, falling against rising delay, before the replica was retuned | 2.1 to 2.4 ps shorter | all four | `benches/data_path.sp` |

The Python block benches (`frontend.py`, `sampler.py`, `ring_char.py`, `capture.py`,
`biasdac.py`) were run once each while the blocks were designed and are not part of CI. The deck
benches `bias.sp`, `dac.sp`, `ring_clear.sp` and `data_path.sp` are listed in `signoff/lane.toml`,
and `make blocks` runs them at every corner. The DAC and data path figures above come from hand
runs of `dac.sp` and `data_path.sp` (`signoff sim`) with the same cells. `data_path.sp` must show
t_dd - t_rg equal to e1 + t_cb - 0.5 UI, which is 13.25 ps at tt (30.3 ps of e1 and 14.2 ps of
clkbuf delay, stage pulse decks). `signoff run` leaves them out, because no row of the
specification uses their figures, so they are not part of CI either. The ring bench
(`benches/ring.sp`, `doc/ring_sweep.md`) carries the phase and frequency rows and runs in CI at
every corner and for the mismatch samples. Its ring figures above come from `signoff sim` runs of
it at each corner, run side by side with the band-end runs (eight runs on eight cores), in 675,
642, 799 and 804 CPU-s at tt, ss_hot, ss_cold and ff_cold. In a clean-clone CI run, beside the
lane and the mismatch samples, the same runs took 795, 788, 920 and 935 CPU-s and gave the same
figures.


## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE on the kit's devices, and the levels above (`ring.sp`, `lane.sp`) |
| `benches/` | the lane and model bench (`lane.py`, with the model's block runs in `model_bench.py`, `blocks.py` and `ring_runs.py`), the ring bench, unit benches of each block, the channel netlist and the measurement code in `benchlib/` |
| `model/` | the lane's model: channel, CTLE, limiting amplifier, sampler, gated ring, front end and the statistical error rate (`doc/model.md`) |
| `rtl/` | the lane logic in SystemVerilog, top module `lane_ctrl` (`doc/logic.md`) |
| `tb/` | the logic testbench (cocotb and Icarus), its plant and its runner `tb/run.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests (`tests/unit/`), the model's recorded plant files (`tests/cases/`), the planted logic fault (`tests/faults/`) |
| `doc/` | block interfaces, design review, failure notes and plots |
