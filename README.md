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
| `make ring-bands` | measures both ends of every ring band at every corner with the ring bench and records them in `doc/ring_sweep.md` |

`make lane` prints the lane's figures and ends with 0 when the lane's rows at tt hold. The lane
bench runs the lane in transistors at tt only, because the lane's held start has stopped on a time
step too small at the other corners (`lane_start_corners` in `signoff/pending`), so at the other
corners it stops with that reason before its model step.

`make lane` runs for about 40 minutes. Its model step makes only what the lane's codes and the
eye-width comparison need (the ring fit, the cases, the CTLE, limiter and sampler runs and the
logic), which took 564 CPU-s at tt by hand, and the lane's own start and data take about 30
minutes on one core. `signoff sim` prints the bench's lines only when the bench ends, and while
it runs you can follow them with `tail -f build/signoff/lane/spec/lane/tt/command.log`. Every command bench writes its lines there as it
runs (`spec/BENCH/CORNER/command.log` under the `--out` folder, `build/signoff/lane` by default),
and each ngspice run keeps its own deck and log in a folder beside it. The lane bench prints the
CPU time of its model step (`cpu_model_s`), of the lane's start and data (`cpu_start_s`,
`cpu_data_s`) and of the whole bench (`cpu_s`), and the ring and model benches print theirs too.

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
in Icarus, and prints the model's figures at the codes that the logic found. Its ring tuning is
the ring bench's fit (Ring bench, below), made at its own corner. The lane bench makes the same
steps before its transistor run, without the ring's supply and heat runs, the front end's wake
run and the model's idle, wake, jitter-tolerance and PRBS31 figures, which only the model bench
gives. Every rate is an estimate from the model, with 0.6 ps rms random jitter on every edge, a
ring frequency error of +0.5 % and -0.5 % (the worse kept) and the rate averaged over 16 phases
of the sinusoidal jitter. No error rate here has been simulated. The figures in the table are
from the model bench in the clean-clone CI run of commit 028df7a, with the two-range DAC and the
ring stage before its band capacitors.

On the one-range DAC and the stage with its band capacitors, a run of the model bench's steps at
tt (by hand, one ngspice run at a time) took 764 CPU-s and gave band 1 code 191 and boost 4 from
the logic (+0.021 % on the model), 0.979 UIpp at 100 MHz, 0.507 UIpp at 200 MHz, a wake of
68.7 ns with code 165 after idle, +0.0063 %/% of vcc and -0.070 %/C, and an eye of 349 mVppd and
0.8125 UI at the sampler input.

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
| ring bench on the model's codes: band and code that the logic found on the fit, settled frequency there, the fit's against it | band 1 code 191, 1.00089 GHz (+0.089 %), fit 1.00021 GHz (-0.068 %) | tt | `benches/ring_bench.py` (command bench, `signoff sim`) |
| ring bench on the model's codes: least / largest sampling phase, e1 for edges 0.3 UI early / on time / 0.3 UI late, s1 minus the free-running delay | 0.324 / 0.571 UI, 0.503 / 0.454 / 0.372 UI, -0.078 to -0.046 UI | tt | `benches/ring_bench.py` |
| ring bench's fit runs, settled frequency of bands 0 / 1 / 2 / 3 at code 255 and at code 183 | 1.0532 / 0.9132 / 0.7862 / 0.7049 GHz, 1.1542 / 1.0111 / 0.8768 / 0.7896 GHz | tt | `benches/ring_bench.py` |
| ring bench, five mismatch samples: band and code from the logic, frequency error there, the fit against it, least / largest sampling phase | band 1 codes 159, 213, 178, 144, 187; +0.163, +0.078, +0.086, +0.052, -0.006 %; -0.087 to +0.003 %; 0.256 to 0.346 / 0.545 to 0.627 UI | tt | `signoff sim signoff/lane.toml ring --corner tt -j 2` (samples 1 to 3 with the chosen band switched in, samples 4 and 5 with it first) |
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
| data path against reset path from the ddist input: t_dd - t_rg | 13.30 ps (tt), 14.62 ps (ss_cold); at ss_hot and ff_cold the deck counts two start-up rst pulses and prints no valid figure | tt, ss_cold | `benches/data_path.sp` (deck bench, hand runs) |
| data path, falling against rising delay, before the replica was retuned | 2.1 to 2.4 ps shorter | all four | `benches/data_path.sp` |

The Python block benches that were run once while the blocks were designed (`frontend.py`,
`sampler.py`, `ring_char.py`, `capture.py`, `biasdac.py`) have been retired, because the model
bench's block runs, the ring bench and the deck benches replace them. The figures above that name
them stand as those scripts gave them, and the scripts are in the history up to commit a3cc67b.
The deck benches `bias.sp`, `dac.sp`, `ring_clear.sp` and `data_path.sp` are listed in
`signoff/lane.toml`, and `make blocks` runs them at every corner. The DAC figures above come from
`signoff sim signoff/lane.toml dac --corner tt` on the one-range DAC, which took 19 CPU-s (the
two-range DAC and its bench took 61 CPU-s), and the data path figures from hand runs of
`data_path.sp` with the same cells. `data_path.sp` must show t_dd - t_rg equal to e1 + t_cb -
0.5 UI, which is 13.25 ps at tt (30.3 ps of e1 and 14.2 ps of clkbuf delay, stage pulse decks).
`signoff run` leaves these decks out, because no row of the specification uses their figures, so
they are not part of CI either.

### Ring bench

The ring bench (`benches/ring_bench.py`, bench `ring`) carries the phase and frequency rows and
runs in CI at every corner and for the mismatch samples. It drives the lane's own bias, DAC,
ringbias, ring with its clock buffers and taps, rst_load, rxor with its replica stage, toggle and
ddist, the circuit in `benches/ring.sp` (`doc/ring_sweep.md`). Every run starts at its own held
operating point. At its corner the bench first fits the model's f(band, code) from its own held
runs, each of which measures every band at one code by switching the band pins after each band's
window:

1. code 255, which picks the band as the logic does (the first band whose code 255 runs at most
   1,950/2,048 of 1 GHz, else the slowest),
2. the code where the ring should reach 1 GHz in that band, taking its frequency to go as the DAC
   current to the power -0.67,
3. only when the fit of the first two places 1 GHz more than 8 codes from both, that code.

The band that holds 1 GHz runs first in the second and third run, from the held operating point,
because a band switched in during a run read up to 0.09 % slow against its own held run (tt,
mismatch sample 1).

The bench then trains the real logic in Icarus (`tb/run.py --train`) on a plant made of that fit,
measures the frequency at the band and code that the logic found from a held run of its own, and
runs the eight sign-off cases there. It prints the fit's frequency against the measured one
(`fit_err_pct`), the number of fit runs and the CPU time of each part. Benches share no results,
so the model bench and the lane bench's model step make the same fit at their own corner.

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

The ring bench figures above come from `signoff sim signoff/lane.toml ring --corner tt --samples
0` on the stage with its band capacitors. Its two fit runs, frequency run, cases and logic took
425, 100, 149 and about 9 CPU-s (683 CPU-s), beside a model bench run and other work on eight
cores. Most of it is the four held operating points (about 27 CPU-s each) and the settled
windows, the first fit run's being long enough for a band down to 0.52 GHz. With windows of
2.0 ns in the first fit run the same figures took 614 CPU-s. On the stage before its band
capacitors (bands held as they are) the logic chose band 3 code 238 on the fit, which agreed
with the ring bench within 0.035 %, and that run took 631 CPU-s with the frequencies at 1 ps. The
earlier deck took 795 to 935 CPU-s a corner in a clean-clone CI run.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE on the kit's devices, and the levels above (`ring.sp`, `lane.sp`) |
| `benches/` | the lane and model bench (`lane.py`, with the model's block runs in `model_bench.py`, `blocks.py` and `ring_runs.py`), the ring bench (`ring_bench.py` on the circuit in `ring.sp`, with `ring_post.py`), the block deck benches, the channel netlist, and the measurement, deck and logic-training code in `benchlib/` |
| `model/` | the lane's model: channel, CTLE, limiting amplifier, sampler, gated ring, front end and the statistical error rate (`doc/model.md`) |
| `rtl/` | the lane logic in SystemVerilog, top module `lane_ctrl` (`doc/logic.md`) |
| `tb/` | the logic testbench (cocotb and Icarus), its plant and its runner `tb/run.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests (`tests/unit/`), the model's recorded plant files (`tests/cases/`), the planted logic fault (`tests/faults/`) |
| `doc/` | block interfaces, design review, failure notes and plots |
