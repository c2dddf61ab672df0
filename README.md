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
| `make blocks` | runs the block deck benches (bias start-up, DAC settling, ring clear, data path against reset path) at every corner through `signoff sim` |
| `make codes` | searches the ring and CTLE codes at one corner (`CORNER=tt` by default) and records them in `benches/lane_codes.txt` |
| `make ring-sweep` | runs the ring bench's full edge sweep (every offset at every ring position) at every corner through `signoff sim` and records it in `doc/ring_sweep.md` |
| `make ring-bands` | measures both ends of both ring bands at every corner with the ring bench and records them in `doc/ring_sweep.md` |

`make lane` prints the lane's figures and then stops with `Error 1`. The lane bench has no
`eye_width_err_pct` yet, because that figure compares the lane with the model, which is not built,
so `signoff sim` reports the model agreement row as unmeasured and exits non-zero. Every other
figure of the run is valid. Once the model prints the comparison, `make lane` ends with 0 when the
lane's rows at tt hold.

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
on the other 15. It takes the ring's band and code and the CTLE code for its corner from
`benches/lane_codes.txt`, which `make codes` writes: a search over short runs of the transistor
ring, and the CTLE's ac run against the channel model's loss. It starts the lane held: supplies
up, the codes applied and the ring cleared. ngspice finds that operating point by its own
transient (`optran`), because Newton, gmin and source stepping fail on the whole lane. The
transient that follows releases the clear at 5 ns, then sends a 1010 preamble of 16 bits and 176
bits of PRBS7, and the bench compares the bits at every sampler and at the chain.

The transient keeps a 3 ps largest step, and pauses at the clear release so that the CPU time of
the start is printed apart from the data's. Steps of 5 ps and more let a Newton iterate drive an
HBT into a region where the kit's VBIC equations give NaN. The operating point by transient holds
time at 0, so the channel's T line would start with no history and pull the pads to 1.19 V. Two
bench currents into the line's far ends stand in for the idle driver's wave until the first time
point (see Lane in Design failures).

The lane is error-free at tt with the ring stage that holds its output while rst is high (Gated
ring stage in `doc/ring_stage.md`). The figures below are from the lane bench under `signoff sim
signoff/lane.toml lane --corner tt` (schematic, band 1 code 239 from `benches/lane_codes.txt`,
boost 2, 192 bits sent, 176 compared at the samplers after the preamble and 10 at the chain), the
same bench that `make lane` and CI run. It ran on a machine loaded with other simulations, so its
CPU times are high. 176 bits say nothing about a low error rate.

| figure | value |
|---|---|
| sampler errors / bits compared | 0 / 176 |
| chain errors / bits compared | 0 / 10 |
| eye at the sampler inputs over 0.55 UI / eye width | 315 mVppd / 0.84 UI |
| sampler inputs moved against their clocks with every bit still right, earlier / later | 14.0 / 27.5 ps |
| first sample after a reset, from the rising data edge at the sampler pins | 0.44 to 0.51 UI |
| energy, vcc / vdd / chain power | 24.25 pJ/bit, 379 / 8.0 / 0.05 mW |
| rst pulses, width | 51, 0.979 to 1.040 UI (mean 0.997) |
| next sample after a reset against the free-running stage delay (s1 - T), free-running delay | -0.100 to -0.058 UI, 1.0022 UI (50 resets) |
| least capture margin of the 16 chains | 257.5 ps |
| least Vce of a conducting HBT while running | 0.287 V (toggle xqa4) |
| least held share of a sampler output, converter glitches | 0.58, 0 |
| bias lines at the clear release: vbcml / vbfe / ictl node | 0.9946 / 1.005 / 0.8955 V |
| CPU time, start / data / whole bench | 205 / 1,228 / 1,581 s (208 / 1,203 / 1,578 s in a clean-clone CI run) |

The s1 figures are the lane bench's own measure (later_sample_offset_min_ui,
later_sample_offset_max_ui, free_stage_delay_ui), applied to the raw file of the clean-clone CI
run of the same lane circuit. The later samples land early because of the short s1 (review R4-2).

![Sampler input eye, lane at tt](doc/lane_eye_tt.png)

The eye plot is from the run of the earlier ring stage (366.6 mVppd, band 0 code 212) and was not
redrawn for this run. `make lane` redraws it.

The energy meets its 25 pJ/bit row but not the 15 pJ/bit stretch row, which gates nothing and is
therefore not in `signoff/pending` (same run). The new ring stage draws 5.24 mA against 3.11 mA for
the earlier one, which accounts for most of the rise from 20.96 pJ/bit.

The input-shift figures re-decide every compared bit from the sign of its sampler's input at its
clock edge, with the input moved in time. They read the run's own waveforms and include no
sampler aperture or offset. The phase of the first sample comes from the data-path replica in ddist
(R3-9 in the design review), retuned to the new stage's reset delay. The least Vce is under the
0.4 V floor of the HBT model range. The search's eight ring points at tt were 1.4081, 1.3420,
1.2728 and 1.2048 GHz at codes 0, 85, 170 and 255 of band 0 and 1.3072, 1.2044, 1.0925 and
0.9790 GHz in band 1 (`make codes`), so 1 GHz lies in band 1 with 2.1 % to spare at its slow end,
and the CTLE code was 2 (3.96 dB of ripple from 1 to 8 GHz).

The same bench on the earlier stage (band 0 code 212), started from the held operating point in a
hand run, gave 0 / 176 and 0 / 10, a 366.4 mVppd eye and 20.97 pJ/bit, the same bits and eye as its
start from 0 V, with 232 CPU-s for the start against 1,659 s.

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
| `benches/` | the lane bench (`lane.py`), unit benches of each block, the channel netlist and the measurement code in `benchlib/` |
| `model/` | the channel model and its netlist generator, and the code pickers for the ring and the CTLE |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the channel and the code pickers |
| `doc/` | block interfaces, design review, failure notes and plots |
