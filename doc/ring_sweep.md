# Ring bench

The ring bench drives the lane's own blocks from the bias line to the sampler clock pins: bias,
dac, ringbias, the gated ring with its clock buffers and taps, rst_load, rxor with its replica
stage, toggle and ddist. Data enters ddist from a bench source at the limiting amplifier's level
and swing (50 ohm a side, 15 ps edges). The samplers and the divider are replaced by their input
capacitance as kit capacitors: 50 fF on every clock pin, 2.9 fF on every data pin and 10 fF on
taps 5 and 1. The sampler values are the charge that a real sampler draws on its ckp and dp pins
over a clock or data edge at tt, divided by the swing, and the divider value is the gate of its
two input inverters.

Every run starts at the held operating point (ring cleared, rst_en low, the code applied), which
ngspice finds with a transient of its own (optran, 50 ps steps over 80 ns), because Newton, gmin
stepping and source stepping all fail on this circuit. In that transient the supplies rise through
1 mohm onto 3 uF, the data stand-in sits below vcc and rises with it, and 3.3 uA out of the toggle's
tgn brings the toggle up with tgp high. The current is gone 10 ps into every run. The largest step
of every transient is 3 ps: with 5 ps the ring ran 1.1 % slow at band 1 code 0 at tt, and with 10 ps
an HBT of rst_load went to NaN after the clr release.

## Code search

The DAC gives a pedestal of 512 fingers, 256 more in band 1, and two fingers a code in band 0 or
three in band 1, so ictl runs from 512 fingers (band 0 code 0) to 1533 (band 1 code 255). The
ring's frequency is close to a straight line in fingers, so the bench measures band 1 code 0
and code 255, each from its own operating point, and takes the code on the line through them.
Band 0 is used wherever it reaches 1 GHz, because its step is the finer. Each point is one
period of stage 0 between 0.8 and 2.9 ns after the clr release at 0.2 ns. A code change inside
one run is not used, because ictl needs 20 to 26 ns to settle after a full-scale step.

When 1 GHz lies beyond either end of the two bands, the bench says so and runs the cases at that
end, so that its figures show how far off the ring is.

## Cases

The cases run starts from its own operating point at the chosen code. The ring runs free from
0.2 to 2.9 ns, which gives ring_ghz from the rise-to-rise and fall-to-fall periods of every stage
between 0.8 and 2.8 ns. rst_en then rises, and the cases start at 3.2 ns.

A case is a train of three resets 2 UI apart (a 1010 pattern), a gap of 2 to 9 UI, a rising data
edge moved by the offset, and a 13 UI run with no rising edge. The gap places the ring's edge at
each of the eight stages when the moved edge arrives.

| case set | cases | offsets and positions | how to run |
|---|---|---|---|
| sign-off | 8 | gaps 2 to 9 UI with offsets +0.3, -0.3, +0.2, -0.2, +0.1, -0.1, 0 and -0.3 UI | `signoff sim signoff/lane.toml ring --corner tt --samples 0` |
| full sweep | 56 | every offset from -0.3 to +0.3 UI in steps of 0.1 at every gap | `make ring-sweep`, or add `--at cases=56` for one corner |
| band ends | 0 | no cases, band 0 and band 1 at codes 0 and 255 | `make ring-bands`, or add `--at cases=0` for one corner |

The deck parameter `cases` selects the set, and the post script reads the same value from
signoff's environment. The circuit is the same in every set. The sign-off set runs every offset
and every ring position once, but not every offset at every position; that is the full sweep's.

## Figures

| figure | meaning |
|---|---|
| ring_band1_code0_ghz, ring_band1_code255_ghz | free-running frequency at both ends of band 1, from the search |
| ring_band0_code0_ghz, ring_band0_code255_ghz | the same for band 0, band ends set only |
| ring_band, ring_code | band and code chosen for 1 GHz |
| ring_ghz, freq_err_pct | free-running frequency at the chosen code, and its error from 1 GHz |
| free_stage_delay_ui | one stage's free-running delay |
| phase_spacing_dev_ui | largest deviation of the 16 clock phases from 1 UI apart |
| rst_pulses, rst_width_min_ui, rst_width_max_ui | count and width of the rst pulses |
| phase_min_ui, phase_max_ui | sampling phase over every sample of every case |
| phase_min_offset_ui, phase_min_stage, phase_max_offset_ui, phase_max_stage | offset and stage of the case that gave each extreme |
| e1_m03_min_ui ... e1_p03_max_ui | rst to the first stage crossing, least and largest over the cases at each offset |
| s1_excess_min_ui, s1_excess_max_ui | spacing of the first two stage crossings less the free-running stage delay |

A sample's phase is the time from the data transition at its sampler's data pins to its clock's
rising crossing at the clock pins, less the whole UIs.

## Results

### Sign-off set

These come from `signoff sim signoff/lane.toml ring --corner CORNER --samples 0`, one run a
corner, schematic, run side by side with the band-end runs below (eight runs on eight cores).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ring_band, ring_code | 1, 239 | 0, 216 | 1, 220 | 1, 255 (1 GHz out of reach) |
| ring_ghz, freq_err_pct | 1.0021, +0.21 % | 1.0008, +0.08 % | 1.0014, +0.14 % | 1.0895, +8.95 % |
| phase_min_ui (offset, stage) | 0.311 (+0.3, 5) | 0.614 (+0.3, 4) | 0.385 (+0.3, 4) | -0.779 (-0.2, 1) |
| phase_max_ui (offset, stage) | 0.571 (-0.3, 5) | 0.850 (-0.3, 1) | 0.600 (-0.3, 4) | 0.433 (-0.1, 7) |
| e1 at -0.3 / 0 / +0.3 UI | 0.497 to 0.503 / 0.450 / 0.366 | 0.702 to 0.712 / 0.614 / 0.538 | 0.534 to 0.542 / 0.484 / 0.408 | 0.353 to 0.401 / 0.388 / 0.399 |
| s1_excess_min_ui, s1_excess_max_ui | -0.082, -0.043 | -0.071, -0.036 | -0.078, -0.046 | -0.070, +0.017 |
| rst_width_min_ui, rst_width_max_ui | 0.979, 1.030 | 0.997, 1.061 | 0.990, 1.046 | 0.880, 0.957 |
| phase_spacing_dev_ui | 0.019 | 0.014 | 0.016 | 0.106 |
| CPU time of the run | 675 s | 642 s | 799 s | 804 s |

At ff_cold the ring runs 9 % fast at the slow end of band 1, so its phases drift through every
13 UI run and say nothing about the stage. At tt the largest phase is met and the least is not,
because s1 is short and the twelfth sample of a late edge lands 0.31 UI after its data edge. At
ss_hot every phase is late, because the on-time e1 is 0.61 UI and the data-path replica does not
copy it (Gated ring stage, Recall window).

### Band ends

The table below is written by `make ring-bands`.

<!-- bands results -->

Bench ring, band ends only (cases=0), schematic.

| corner | ring_stage netlist md5 at the start | result | ngspice analysis time |
|---|---|---|---|
| tt | eab137416d173dea664a8f6f12446389 | ran, 1 run(s) | 526 s |
| ss_hot | eab137416d173dea664a8f6f12446389 | ran, 1 run(s) | 499 s |
| ss_cold | eab137416d173dea664a8f6f12446389 | ran, 1 run(s) | 594 s |
| ff_cold | eab137416d173dea664a8f6f12446389 | ran, 1 run(s) | 612 s |

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ring_band1_code0_ghz | 1.3063 | 1.0483 | 1.2259 | 1.5812 |
| ring_band1_code255_ghz | 0.98003 | 0.83829 | 0.9642 | 1.0887 |
| ring_band0_code0_ghz | 1.4074 | 1.115 | 1.3053 | 1.7288 |
| ring_band0_code255_ghz | 1.2016 | 0.97953 | 1.1414 | 1.4263 |

<!-- end of bands results -->

### Full sweep

`make ring-sweep` writes the table below. It has not been run with the present deck, which
needs seven runs of about ten CPU-minutes at each corner. The last table it wrote came from an
earlier deck whose search read ictl before it had settled, and it was removed.

<!-- sweep results -->
<!-- end of sweep results -->
