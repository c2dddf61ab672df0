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
| `make lane` | builds the Python environment, then runs the lane bench at the typical corner through `signoff sim`: the logic trained on the corner's recorded plant file, the CTLE and limiter runs for the model's eye width, then the whole lane in transistors with the codes the logic found |
| `make test` | builds the Python environment, runs the unit tests, lints and synthesises the logic, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |
| `make model` | runs the model bench at one corner (`CORNER=tt` by default) and draws its training trace in `doc/training_CORNER.png` |
| `make plants` | runs the model bench at every corner and records its plant files in `tests/cases/`, with the digests of their sources, for the logic bench and for the lane, ring, eye and supply benches |
| `make rtl` | lints the logic with Verilator and synthesises it with Yosys, failing on any warning |
| `make logic` | runs the logic bench (cocotb and Icarus) around the recorded plant files |
| `make blocks` | runs the block deck benches (bias start-up, DAC settling, ring clear, data path against reset path) at every corner through `signoff sim` |
| `make ring-sweep` | runs the ring bench's full edge sweep (every offset at every ring position) at every corner through `signoff sim` and records it in `doc/ring_sweep.md` |
| `make ring-bands` | measures both ends of every ring band at every corner with the ring bench and records them in `doc/ring_sweep.md` |
| `make ratings` | runs the device rating cases on the whole lane (power-down at ff_cold and ss_cold, running at 2.625 V and 125 C) through `signoff sim` |
| `make crossed` | runs the block benches, the ring bench and the supply and eye benches at the crossed corners of `sweeps/crossed.toml` and records them in `doc/corners.md` |

`make lane` prints the lane's figures and ends with 0 when the lane's rows at tt hold. CI runs the
same bench at every corner.

`make lane` takes the ring's band and code and the CTLE code from the real logic trained on the
model's recorded plant file of its corner (`tests/cases/plant_CORNER.json`, `make plants`), as the
eye and supply benches do, and runs only the CTLE and limiter block runs that the model's eye width
needs (125 CPU-s at tt, in a run of those steps by hand on the schematic). The lane's own start
and data take most of its run, on one core. In `make lane` on clean clones of 5747bca and d52cb9c
(schematic, tt, the same figures) they took 213 and 1,002 of the bench's 1,480 CPU-s, and 96 and
468 of 680: the same code ran in less than half the CPU time on the second day.
`signoff sim` prints the bench's lines only when the bench ends; while it runs you can follow
them with `tail -f build/signoff/lane.sim.lane/spec/lane/tt/command.log`. Every command bench
writes its lines to `spec/BENCH/CORNER/command.log` as it runs, under `build/signoff/lane.sim.lane`
in `make lane`, under `build/signoff/lane` in `signoff run`, and under the `--out` folder where one
is given. Each ngspice run keeps its own deck and log in a folder beside it. The lane bench prints
the CPU time of its codes and model eye (`cpu_model_s`), of the lane's start and data
(`cpu_start_s`, `cpu_data_s`) and of the whole bench (`cpu_s`), and the ring and model benches
print theirs too.

`make plants` records, beside the plant files, a digest of every file they are made from
(`tests/cases/plant_sources.json`: the circuits, the ring bench's circuit, the block, ring and model
bench code and the model). A bench that reads a plant file fails once any of these has changed,
and so does a unit test, until `make plants` records them again.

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
the model's recorded plant file of the corner, which the model bench makes from its block runs at
that corner (Model below). For model_agreement it makes the model's front end from its own CTLE
and limiter runs at the corner, as the model bench makes it, and reads the model's eye width there.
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

The lane is error-free at every corner with the codes that the logic found on the model. The
figures below are from the lane bench under `signoff sim signoff/lane.toml lane --corner CORNER`
(schematic, the four corners side by side on eight cores with other runs, so the CPU times are
high), on the stage with its coarse band, the half stage, the data-path copy in ddist and the
divider on phases 2 and 6. These runs took the codes that the logic found on the model by hand
from the model bench (`make plants`), so they skip the model step, and each sent 192 bits, with
176 compared at the samplers after the preamble and 10 or 11 at the chain. 176 bits say nothing
about a low error rate.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band, code, boost (from the logic on the model) | 1, 193, 4 | 0, 145, 4 | 1, 170, 4 | 2, 171, 4 |
| sampler errors / bits compared | 0 / 176 | 0 / 176 | 0 / 176 | 0 / 176 |
| chain errors / bits compared | 0 / 10 | 0 / 10 | 0 / 10 | 0 / 11 |
| eye at the sampler input d0 over 0.55 UI / eye width | 165.1 mVppd / 0.797 UI | 154.6 mVppd / 0.750 UI | 145.7 mVppd / 0.750 UI | 191.5 mVppd / 0.844 UI |
| model's eye width (model bench) and its difference from the lane's (model_agreement, at most 20 %) | 0.828 UI, 3.92 % | 0.766 UI, 2.08 % | 0.781 UI, 4.17 % | 0.859 UI, 1.85 % |
| least capture margin of the 16 chains | 321.9 ps | 205.8 ps | 283.7 ps | 195.9 ps |
| least Vce of a conducting HBT while running | 0.286 V (toggle xqa4) | 0.222 V (toggle xqa3) | 0.239 V (stage 2 xqdt) | 0.260 V (rxor xq1) |
| largest Vce of a conducting HBT while running | 2.243 V (stage 0 xqcl) | 2.110 V (stage 0 xqcl) | 2.141 V (stage 0 xqcl) | 2.383 V (rxor xqht) |
| energy | 24.08 pJ/bit | 22.65 pJ/bit | 21.98 pJ/bit | 25.70 pJ/bit |
| CPU time of the bench | 1,132 s | 1,031 s | 1,267 s | 1,232 s |

Eye width is the longest run of sampling delays, on a 1/64 UI grid, at which every one lies above
every zero at some level, and that level may differ from one delay to the next. The lane bench takes
it at input d0 alone, and the eye bench at its input of least height. It is never narrower than the
opening about 0 V, where the samplers decide, and is wider wherever the eye's crossings lie off 0 V.
The model bench takes it at the model's one sampler input, and model_agreement compares that width
with the lane's.

The model_agreement figures at ss_hot, ss_cold and ff_cold compare the model bench's eye width
(`make plants`) with these runs' width, because these runs skipped the model step. The tt figure
is from the lane bench with its model step (clean-clone CI of commit 293a861), whose lane gave the
same bits and eye with the divider on its earlier taps. The largest Vce figures were read from the
same raw files afterwards, and the bench now prints them (`vce_max_v`). Energy is a row at tt
only. The eye height at the slow corners is under 150 mVppd there, because ddist's sampler
buffers run 1 mA into 300 ohm to pay for the data-path copies and their edges take about half a
UI (`review_sampler_buffer_edges` in `signoff/pending`, and the eye bench below). The least Vce is
under the 0.4 V floor of the HBT model range, and the largest is above its 1.6 V ceiling, for a
few picoseconds as stage 0's clear and rxor's hold source turn off (`signoff/pending`).

The clean-clone CI run of commit 5ff4f21, in which the lane bench takes its codes from the plant
files and makes the model's eye width from its own CTLE and limiter runs, gave every figure of the
table above but the CPU times again at every corner, with the same model_agreement of 3.92, 2.08,
4.17 and 1.85 %. The bench took 1,477, 1,370, 1,728 and 1,859 CPU-s there, 112 to 135 CPU-s of it
for its codes and the model's eye width (side by side with other runs on eight cores).

Moving the divider from phases 5 and 9 to phases 2 and 6 raised the least capture margin at
ss_hot from 17.1 ps, because the CMOS divider and converters slow down by about 250 ps more than
the sampler path from ff_cold to ss_hot (Design failures, Lane).

![Sampler input eye, lane at tt](doc/lane_eye_tt.png)

The energy meets its 25 pJ/bit row but not the 15 pJ/bit stretch row, which gates nothing and is
therefore not in `signoff/pending` (same run).

### Logic

The lane logic (`rtl/`, `doc/logic.md`) trains the lane and then checks its words. Its testbench
(`tb/run.py`, bench `logic` in `signoff/lane.toml`, `make logic`) runs the real RTL in Icarus
through cocotb around the plant files that the model bench records in `tests/cases/`. The figures
below are from `make logic` on the plant files of this commit, which the model bench recorded at
every corner (Model, below). It made 242 checks in 27 cases and printed `failures = 0`,
`timeout_flagged = 1` and `reset_unknowns = 0`. The ring has four coarse bands (band 0 the
fastest) and the DAC one range, so `band` is two bits. Acquisition moves to the next band while
the count at code 255 is still above 1,950, so that 1 GHz keeps room at the band's slow end, and
idle tracking that runs out of a band searches the next band for the code of equal frequency
(`doc/logic.md`).

| case | result |
|---|---|
| training at tt, ss_hot, ss_cold, ff_cold | band 1 code 193 (count 2,047, -0.054 % on the plant), band 0 code 145 (2,049, +0.043 %), band 1 code 170 (2,047, -0.029 %), band 2 code 171 (2,050, +0.079 %); 64 error-free PRBS7 words after ready |
| acquisition with PRBS7 on the line (DR4), tt and ss_hot | the same codes as without data |
| no code of any band within 6 counts (ring 5 % fast at its slowest code, or at 62 %), dead clk250 | facq_timeout, clk_dead |
| PRBS31 generator and checker over 2^16 bits and more | generator equal to the reference, 0 errors on the line, injected errors counted exactly |
| idle, vcc + 5 %, then +50 C, wake (R2-2), tt | tracked within 0.3 % after each step, 64 error-free words 71.6 ns after leaving idle, no retraining |
| crossing a band in idle, then waking (V5) | band 2 code 255 to band 3 code 186 (+0.053 %, equal DAC current would be -10.21 %), woken in 68.3 ns; band 1 code 0 to band 0 code 219 (-0.036 %), woken in 71.4 ns; woken during a crossing, the code it left restored; a band with no code near 1 GHz ends the crossing in FAIL |
| reset, clk250 running and stopped | no unknown output bit |
| review cases L1 to L8 (design review, Review of the logic) | clk250 stopping in READY and in the CTLE search ends in FAIL with clk_dead, stale flags are cleared on a retrain, the end of the whole range is flagged, no dithering on a coarse step, the slower code kept on a fast tie, the CTLE search within its time-out, ready only after the kept boost is confirmed, a counter clear that keeps the lane trained |

The planted fault `tests/faults/logic_rst_en_counting.patch` raises rst_en while acquisition
counts. On a copy with it applied the same bench printed `failures = 10` (case2_tt, case2_ss_hot and case5_idle_wake), so the `[[fault]]`
entry in `signoff/lane.toml` holds the bench to catching it. `make rtl` lints the RTL with
Verilator and synthesises it with Yosys (5,642 generic cells, 1,168 of them flops) with no
warning. The logic has not been through the OpenROAD flow yet.

### Model

The model bench (`benches/lane.py model`, bench `model`, `make model`) runs its block decks on the
schematic at its corner, builds the model from them (`doc/model.md`), trains the real logic on it
in Icarus, and prints the model's figures at the codes that the logic found. Its ring tuning is
fitted from held runs at its own corner as the ring bench fits a mismatch sample (Ring bench,
below). `make plants` records what it makes as each corner's plant file, and the lane, ring, eye
and supply benches take the logic's codes from those files. The lane bench also makes the model's
front end from its own CTLE and limiter runs at its corner for the model's eye width. Every rate is an estimate from the model, with 0.6 ps rms random jitter on every edge, a
ring frequency error of +0.5 % and -0.5 % (the worse kept) and the rate averaged over 16 phases
of the sinusoidal jitter. No error rate here has been simulated. The figures in the table are
from the model bench under `signoff sim` with its plant files recorded (`make plants`), on the
stage with its coarse band, the half stage, the data-path copy and the one-range DAC, the four
corners run side by side with the ring bench and the lane bench on eight cores.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band, code and boost found by the logic | 1, 193, 4 | 0, 145, 4 | 1, 170, 4 | 2, 171, 4 |
| model's frequency error at that code | -0.054 % | +0.043 % | -0.029 % | +0.079 % |
| SJ tolerated at 100 MHz (jtol_100mhz, at least 0.4 UIpp) | 1.006 UIpp | 0.785 UIpp | 1.117 UIpp | 1.349 UIpp |
| SJ tolerated at 200 MHz (jtol_200mhz, stretch) | 0.518 UIpp | 0.408 UIpp | 0.579 UIpp | 0.696 UIpp |
| wake to 64 error-free words, no retraining (wake, at most 512 ns) | 71.6 ns | 73.7 ns | 72.2 ns | 68.4 ns |
| code after idle with vcc + 5 % and +50 C | 167 | 64 | 133 | 163 |
| front-end power-up to a settled d0 (block run) | 12.50 ns | 8.66 ns | 7.51 ns | 15.48 ns |
| ring slope to vcc, to temperature (transistor ring) | +0.006 %/%, -0.069 %/C | +0.024 %/%, -0.134 %/C | -0.006 %/%, -0.077 %/C | -0.001 %/%, -0.031 %/C |
| sampler aperture, sensitivity (block run) | 2.97 ps, 2 mV | 2.72 ps, 7 mV | 2.97 ps, 2 mV | 3.22 ps, 2 mV |
| PRBS31 with its 59 UI gap at 0.3 % frequency error (DR10), log10 of the estimate | -30 or less | -30 or less | -30 or less | -30 or less |
| eye at the sampler input at the chosen boost, height over 0.55 UI and width (Lane, above) | 331 mVppd, 0.828 UI | 229 mVppd, 0.766 UI | 283 mVppd, 0.781 UI | 427 mVppd, 0.859 UI |
| CPU time of the bench's ngspice runs | 1,285 s | 1,630 s | 1,968 s | 1,962 s |

The model now trains at ff_cold, where 1 GHz lies in band 2. The jitter tolerance at ss_hot is the
smallest, because the first sample there lands late (ring bench, on-time first sample 0.579 UI).
The model's eye height at tt (331 mVppd over 0.55 UI) is twice the transistors' in the lane
(165 mVppd). The agreement row compares eye widths only (Lane, above), and the cause of the
difference in height has not been analysed yet.

![Training on the model at tt](doc/training_tt.png)

The training trace above is from the model step that the lane bench ran at tt under `signoff sim`
before it took its codes from the plant files: band 0 is still fast at code 255 (2,160 counts), band 1 at code 255 is
below 1,950, so the search stays in band 1, then the binary search and the neighbour check, then
the CTLE search's verdict on each boost code.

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
| ring stage current, stage before its band capacitors | 5.24 mA with 460 uA of ictl | tt | single-stage current deck, `doc/ring_stage.md` |
| ring bench on the model's codes: band and code that the logic found on the fit, settled frequency there, the fit's against it | band 1 code 193, 0.99948 GHz (-0.052 %), fit -0.001 % (tt); band 0 code 145, +0.038 % (ss_hot); band 1 code 170, -0.034 % (ss_cold); band 2 code 171, +0.082 % (ff_cold) | all four | `benches/ring_bench.py` (command bench, `signoff sim`) |
| ring bench on the model's codes: least / largest sampling phase, on-time first sample, s1 minus the free-running delay | 0.324 / 0.545, 0.493, -0.077 to -0.047 UI (tt); 0.440 / 0.701, 0.579, -0.077 to -0.033 UI (ss_hot); 0.336 / 0.553, 0.497, -0.081 to -0.049 UI (ss_cold); 0.235 / 0.511, 0.480, -0.068 to -0.027 UI (ff_cold) | all four | `benches/ring_bench.py`, Ring bench in `doc/ring_sweep.md` |
| ring bench's fit run at code 255, settled frequency of bands 0 / 1 / 2 / 3 | 1.0548 / 0.9146 / 0.7874 / 0.7062 GHz (tt), 0.9047 / 0.8000 / 0.6998 / 0.6334 GHz (ss_hot), 1.0512 / 0.9067 / 0.7743 / 0.6905 GHz (ss_cold), 1.1546 / 0.9846 / 0.8380 / 0.7471 GHz (ff_cold) | all four | `benches/ring_bench.py` |
| ring bench, five mismatch samples: band and code from the logic, frequency error there, least / largest sampling phase | band 1 codes 178, 193, 145, 175, 197; -0.022 to +0.061 %; on-time first sample 0.545, 0.275, 0.434, 0.518, 0.463 UI; least / largest phase 0.072 to 0.380 / 0.337 to 0.624 UI | tt | `signoff sim signoff/lane.toml ring --corner tt --samples 5` |
| earlier ring deck, sign-off set: band and code from its own search, frequency there (gear, 3 ps, 0.8 to 2.8 ns after the clr release) | band 1 code 239, 1.0021 GHz (tt); band 0 code 216, 1.0008 GHz (ss_hot); band 1 code 220, 1.0014 GHz (ss_cold); band 1 code 255, 1.0895 GHz, 1 GHz out of reach (ff_cold) | all four | earlier `benches/ring.sp` (signoff deck bench, `signoff sim`) |
| earlier ring deck, sign-off set: least / largest sampling phase | 0.311 / 0.571 UI (tt), 0.614 / 0.850 UI (ss_hot), 0.385 / 0.600 UI (ss_cold), -0.779 / 0.433 UI with the ring 9 % fast (ff_cold) | all four | `benches/ring.sp` |
| earlier ring deck, sign-off set: e1 for edges 0.3 UI early / on time / 0.3 UI late | 0.503 / 0.450 / 0.366 UI (tt), 0.712 / 0.614 / 0.538 UI (ss_hot), 0.542 / 0.484 / 0.408 UI (ss_cold) | tt, ss_hot, ss_cold | `benches/ring.sp` |
| earlier ring deck, sign-off set: s1 minus the free-running delay | -0.082 to -0.043 UI (tt), -0.071 to -0.036 UI (ss_hot), -0.078 to -0.046 UI (ss_cold), -0.070 to +0.017 UI (ff_cold) | all four | `benches/ring.sp` |
| ring band ends of the two-range DAC, band 0 / band 1 (codes 0 to 255), earlier ring deck | 1.4074 to 1.2016 / 1.3063 to 0.9800 GHz (tt), 1.1150 to 0.9795 / 1.0483 to 0.8383 GHz (ss_hot), 1.3053 to 1.1414 / 1.2259 to 0.9642 GHz (ss_cold), 1.7288 to 1.4263 / 1.5812 to 1.0887 GHz (ff_cold) | all four | `make ring-bands` (ring bench, `--at cases=0`) |
| cml2cmos delay, duty cycle | 163 ps, 50.9 % | tt | `benches/capture.py` |
| div4 delay from tap to c500 | 347 ps | tt | `benches/capture.py` |
| tail bias line, unit tail current | 0.996 V, 0.50 mA | tt | `benches/biasdac.py` |
| DAC ictl at codes 0 / 128 / 255 (one range, 768 + 3 x code fingers) | 252.3 / 376.3 / 497.9 uA | tt | `benches/dac.sp` (deck bench, `signoff sim`) |
| DAC step, largest / least of 0/1, 63/64, 127/128, 191/192, 240/241, 254/255; step at 240/241 | 0.387 / 0.192 %; 0.198 % | tt | `benches/dac.sp` |
| DAC power-up to 1 %, code 128 applied at 20 ns / overshoot | 21.1 ns / 0.012 steps | tt | `benches/dac.sp` |
| DAC full-scale step to 1 %, up / down; one-code step across 127 and 128 to one step, up / down | 24.7 / 23.3 ns; 6.7 / 5.8 ns | tt | `benches/dac.sp` |
| DAC kick on a one-code change across 127 and 128 | 11.5 steps (one allowed) | tt | `benches/dac.sp` |
| DAC headroom at code 255, own current besides ictl | 301 mV, 0.755 mA | tt | `benches/dac.sp` |
| bias start, 1 ns supply ramp: vbcml within 1 % / overshoot | 10.05 ns / 0.40 % (tt), 19.55 ns / 0.00 % (ss_hot), 19.55 ns / 0.05 % (ss_cold), 12.65 ns / 1.14 % (ff_cold) | all four | `benches/bias.sp` (signoff deck bench) |
| bias start, 1 us supply ramp: overshoot | 0.11 to 0.22 %, within 1 % at the end of the ramp | all four | `benches/bias.sp` |
| bias wake: vbfe within 1 % / vbcml moved | 4.4 to 17.0 ns / 0.36 to 0.43 % | all four | `benches/bias.sp` |
| ring clear from three edges and latched tuning pairs: edges while held, edges after release | 0 held, one edge running (1.2354, 0.936, 1.114, 1.561 GHz), ringbias at its earlier 150 ohm | tt, ss_hot, ss_cold, ff_cold | `benches/ring_clear.sp` (signoff deck bench) |
| ring clear: phases 0 and 8 of the cleared stage against the others' mean spacing | within 0.37 ps | all four | `benches/ring_clear.sp` |
| first sample from the data path against a firing ring stage on the rst net, in UI of a 1 GHz ring | 0.507 (tt), 0.547 (ss_hot), 0.487 (ss_cold), 0.501 (ff_cold) | all four | `benches/data_path.sp` (deck bench, `signoff sim` of a scratch configuration), Data path and half stage in `doc/data_path.md` |
| data path with the copy, PRBS7 at the sampler pins: spread of rising / falling edges, rise-fall offset | 0.016 / 0.013 UIpp, 0.016 UI (tt); 0.022 / 0.023 UIpp (ss_hot); 0.016 / 0.011 UIpp (ss_cold); 0.018 / 0.018 UIpp (ff_cold) | all four | scratch data-path decks with real samplers, `doc/data_path.md` |

The Python block benches that were run once while the blocks were designed (`frontend.py`,
`sampler.py`, `ring_char.py`, `capture.py`, `biasdac.py`) have been retired, because the model
bench's block runs, the ring bench and the deck benches replace them. The figures above that name
them stand as those scripts gave them, and the scripts are in the history up to commit a3cc67b.
The deck benches `bias.sp`, `dac.sp`, `ring_clear.sp` and `data_path.sp` are listed in
`signoff/lane.toml`, and `make blocks` runs them at every corner. The DAC figures above come from
`signoff sim signoff/lane.toml dac --corner tt` on the one-range DAC, which took 19 CPU-s (the
two-range DAC and its bench took 61 CPU-s). `data_path.sp` measures the data path with its copies
against the reset path with the half stage, up to a firing ring stage on the rst net.
`signoff run` leaves these decks out, because no row of the specification uses their figures, so
they are not part of CI either.

### Ring bench

The ring bench (`benches/ring_bench.py`, bench `ring`) carries the phase and frequency rows and
runs in CI at every corner and for the mismatch samples. It drives the lane's own bias, DAC,
ringbias, ring with its clock buffers and taps, rst_load, rxor with its replica stage, toggle and
ddist, the circuit in `benches/ring.sp` (`doc/ring_sweep.md`). Every run starts at its own held
operating point. At a locked corner the bench takes the model's f(band, code) from the corner's
recorded plant file, which the model bench fits from the same held runs (`make plants`). For a
mismatch sample, or at a corner with no plant file (the crossed corners), it fits f(band, code) on
its own ring from held runs, each of which measures every band at one code by switching the band
pins after each band's window:

1. code 255, which picks the band as the logic does (the first band whose code 255 runs at most
   1,950/2,048 of 1 GHz, else the slowest),
2. the code where the ring should reach 1 GHz in that band, taking its frequency to go as the DAC
   current to the power -0.67,
3. only when the fit of the first two places 1 GHz more than 8 codes from both, that code.

The band that holds 1 GHz runs first in the second and third run, from the held operating point,
because a band switched in during a run read up to 0.09 % slow against its own held run (tt,
mismatch sample 1).

The bench then trains the real logic in Icarus (`tb/run.py --train`) on a plant made of that
f(band, code) alone, measures the frequency at the band and code that the logic found from a held
run of its own, and runs the eight sign-off cases there. It prints the model's frequency against
the measured one (`fit_err_pct`), the number of fit runs (0 where the plant file gave the tuning)
and the CPU time of each part. No bench reads another's results while CI runs: the model bench
and each mismatch sample make their own fit, and the lane, ring, eye and supply benches at a
locked corner take theirs from the committed plant file that the model bench recorded, which the
digests above tie to the sources.

Every frequency is a settled one. After the clr release the ring's period shortens by about 0.7 %
over some 4 ns (tt), so the bench measures from 3.5 ns on, with rst_en held low, with trap at a
largest step of 1.2 ps. The cases keep gear at 3 ps, because steps of 5 ps and more drive an HBT
of rst_load into NaN. The frequency figures are converged in time step (tt, schematic, trap):

| ring stage, band and code | at the bench's step | at half of it |
|---|---|---|
| with band capacitors, band 1 code 191 (the ring bench's own figure) | 1.000895 GHz (1.2 ps) | 1.000694 GHz (0.6 ps), 0.020 % below |
| with band capacitors, band 3 code 238 | 0.726324 GHz (1.2 ps) | 0.726236 GHz (0.6 ps), 0.012 % below |
| without band capacitors, code 240 | 0.998160 GHz (1 ps) | 0.997943 GHz (0.5 ps), 0.022 % below |

The earlier ring deck took its frequency with gear at 3 ps from 0.8 to 2.8 ns after the release.
Over that window the stage without band capacitors at code 240 read 1.00070 GHz with gear at 3 ps
and 0.99573 GHz with trap at 0.75 ps, so the step alone put the earlier frequency figures 0.5 %
high, and the early window a further 0.22 % low against the settled ring.

The ring bench figures above come from `signoff sim signoff/lane.toml ring --corner CORNER
--samples 0` on the stage with its coarse band, the half stage and the data-path copy, the four
corners side by side with the lane bench and the model bench at four corners on eight cores. At
tt its two fit runs, frequency run and cases took 670, 159 and 248 CPU-s (1,074 CPU-s with the
logic), and at ss_hot, ss_cold and ff_cold, with three fit runs each, 1,364, 1,821 and 1,797 CPU-s.
Most of it is the held operating points and the settled windows of the fit, against the aim of
600 CPU-s a run (`ring_bench` in `signoff/pending`). The earlier deck took 795 to 935 CPU-s a
corner in a clean-clone CI run, with a frequency figure that was 0.5 % off.

The ring bench was run again at every corner after the divider moved to phases 2 and 6, which
moves its 40 fF of input and wire load from stages 1 and 5 to stages 2 and 6. It found the same
codes, and the same frequency error, phases, s1 and phase spacing within 0.001 UI (1,271, 1,597,
1,833 and 1,814 CPU-s at tt, ss_hot, ss_cold and ff_cold, beside other runs).

With its ring tuning from the plant files, the bench gave the same codes, frequency errors and
phases at every corner in the clean-clone CI run of commit 5ff4f21, in 694, 678, 805 and 793 CPU-s
at tt, ss_hot, ss_cold and ff_cold. The five mismatch samples, which fit their own ring, took 1,725
to 1,800 CPU-s each, 1,099 to 1,322 of them in the fit.

### Supply step

The supply bench (`benches/supply.py`, bench `supply`) carries the drift row. It runs the ring
bench's circuit (`benches/ring.sp`) at the band and code that the real logic finds on the corner's
recorded plant file (`tests/cases/plant_CORNER.json`), resets the ring with a rising data edge
after three training edges, and follows it with nine identical bits. During those bits vcc steps
by 5 % of the corner's own vcc with a 1 ns edge, up in one run and down in the other, with the
ramp starting at one reset edge and ending at the next. The source leads the vcc net by the
supply filter's time constant, so the net itself moves linearly, and the bench fails when the
step on the net is not 5 % with a 1 ns edge. drift_ui is the largest change of the sampling
phase from the first bit over the seven bits after a reset, over the four step cases, and
drift_nostep_ui the same with no step. Every run uses trap at a largest step of 1.2 ps.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band, code from the logic on the plant file | 1, 193 | 0, 145 | 1, 170 | 2, 171 |
| drift over seven bits, worst step case (drift, at most 0.10 UI) | 0.227 UI | 0.167 UI | 0.198 UI | 0.298 UI |
| drift without a step | 0.038 UI | 0.045 UI | 0.044 UI | 0.051 UI |
| CPU time of the bench | 441 s | 403 s | 568 s | 492 s |

The figures are from `signoff sim` of the bench at each corner (schematic, two corners at a time
beside other runs). The drift row is missed at every corner. A step up lifts vbcml by about 12 mV
within 0.5 ns of the ramp's end, and the bias loop takes it back over about 7 ns, so the ring runs
3.2 to 3.9 % fast for the bits that follow (Design failures, Supply bench).

### Eye at the sampler inputs

The eye bench (`benches/eye.py`, bench `eye`) carries the eye row. It drives the bench CML driver
and the channel into term, ctle, la and ddist with the boost that the real logic finds on the
corner's plant file, and loads ddist with 16 real samplers and their converters. The samplers are
clocked through real clock buffers from eight bench sources that stand for the ring's stage
outputs (300 ohm, 15 ps edges), placed 0.5 UI after the rising data crossing that a short
preamble run measures first. It sends a 1010 preamble of 16 bits and 127 bits of PRBS7, and
height_mv is the opening held over 0.55 UI at the worst of the four sampler inputs.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| eye over 0.55 UI at the worst sampler input (eye, at least 150 mVppd) | 160.4 mVppd | 133.5 mVppd | 140.3 mVppd | 189.3 mVppd |
| eye width at that input (Lane, above) | 0.813 UI | 0.766 UI | 0.766 UI | 0.844 UI |
| CPU time of the bench | 417 s | 413 s | 439 s | 443 s |

The figures are from `signoff sim` of the bench at each corner (schematic, boost 4 at every corner,
beside other runs). The row is missed at ss_hot and ss_cold. The la output's eye is 569 to 652 mVppd
over 0.55 UI at every corner, and ddist's sampler buffers bring it down (Design failures, Eye
bench).

![Sampler input eye at ss_hot](doc/eye_ss_hot.png)

### Device ratings

`make ratings` runs `benches/ratings.py` on the whole lane outside CI: the held operating point
with pd asserted at ff_cold and ss_cold, and a short running lane at 2.625 V and 125 C with ff and
tt models. It compares each HBT with the npn13G2 ratings of the SG13G2 process specification
(section 3.1: BVceo 1.4 V, BVcbo 3.8 V and BVebo 1.0 V minimum) and the model card's 1.6 V Vce
limit. Its four runs (schematic, `signoff sim sweeps/ratings.toml`, one at a time beside other runs)
gave these results. Every off HBT stays within BVcbo in power-down, and the follower sources stay
under 1.6 V.
Three devices do not (`signoff/pending`): the replica hold level's tail conducts at up to
2.20 V, rxor's hold source and stage 0's clear device pass 2.1 to 2.4 V for a few picoseconds as
they turn off, and ddist's off dummy selects see 1.05 to 1.10 V of reverse Vbe at the cold corners.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE on the kit's devices, and the levels above (`ring.sp`, `lane.sp`) |
| `benches/` | the lane and model bench (`lane.py`, with the model's block runs in `model_bench.py`, `blocks.py` and `ring_runs.py`), the ring bench (`ring_bench.py` on the circuit in `ring.sp`, with `ring_post.py`), the supply, eye and rating benches (`supply.py`, `eye.py`, `ratings.py`), the block deck benches, the channel netlist, and the measurement, deck and logic-training code in `benchlib/` |
| `model/` | the lane's model: channel, CTLE, limiting amplifier, sampler, gated ring, front end and the statistical error rate (`doc/model.md`) |
| `rtl/` | the lane logic in SystemVerilog, top module `lane_ctrl` (`doc/logic.md`) |
| `tb/` | the logic testbench (cocotb and Icarus), its plant and its runner `tb/run.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | configurations for runs outside CI: the crossed corners (`make crossed`) and the device ratings (`make ratings`) |
| `tests/` | unit tests (`tests/unit/`), the model's recorded plant files (`tests/cases/`), the planted logic fault (`tests/faults/`) |
| `doc/` | block interfaces, design review, failure notes and plots |
