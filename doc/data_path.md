# Data path and half stage

The first sample after a rising data edge lands at t_rg + e1 + t_cb - t_dd, measured at the
sampler pins. t_rg runs from the data edge to rst at the ring (ddist's predriver and toggle
followers, the toggle, rxor's xor, its rst drivers and the rst net), e1 from rst to the firing
stage's output (load delay, hold mux select, output mux through b), t_cb through the clock buffer,
and t_dd from the data edge to the sampler data pins. Training sets only the stage delay T, and
every other term is untuned gate delay.

Two changes make the first sample follow the ring. The half stage sits on tgl ahead of rxor and
the replica, so it delays both rxor inputs and adds T/2 to t_rg without moving the ring's edge
position at rst (p_on = T - e1 and e1 stay as they are). ddist carries the data through a copy of
each untuned gate of the clock path, so t_dd holds the same gates as t_rg + e1 + t_cb less the half
stage, and the first sample lands at T/2 plus the difference between the gates and their copies.

## Half stage

| port | level | use |
|---|---|---|
| inp, inn | upper | tgl, from the toggle |
| outp, outn | upper | to rxor's a input and the replica's input |
| band0, band1 | CMOS | coarse band, the ring stages' own bits |
| vctl | tuning line | tuning pair tail |
| vb | vbcml | every other tail |
| vcc, vdd, vss | supplies | vdd feeds the band bit buffers only |

The half stage is the ring stage's second delay element line for line, with its band capacitors,
band switches, band bit buffers and tuning pair, followed by a half mux. The half mux is the output mux's data pair
and load without the select (Nx=1, 1 mA into 300 ohm, 10 fF on each output), which stands for
t_m/2, because one element alone is (T - t_m)/2. The element must stay an exact copy of the
stage's, so when you change the stage's element, copy it into the half stage line for line. It draws 1.71 mA at
tt with 426 uA of ictl.

tgl edges are at least 2 UI apart, so the element passes them cleanly.

## Data-path copy

ddist's predriver and toggle followers are common to both paths. Behind them the data pass these
copies, in this order, before the sampler buffers.

| clock gate | copy in ddist | scale |
|---|---|---|
| toggle, slave clock pair to tgl | clock pair into a cascode, with the toggle's output loads | 1 |
| rxor's xor with b held | xor quad with its lower pair held | 1 |
| rst drivers, rst tree and nine rst inputs | follower into 42.7 fF, three output mux selects and three load delay pairs | 1/3 |
| load delay with its followers | load delay, cascodes and followers, latch select load | 1 |
| hold mux select | select pair between a held high and a held low input | 1 |
| clock buffer | clock buffer into four sampler buffer pairs and 24 fF | 1 |
| output mux through b | sampler buffers, 1 mA into 300 ohm | 1 |

The copy replaces ddist's 3 mA delay buffer and its 60 fF RC. The cascodes in the toggle and load
delay copies and in the sampler buffers carry a bleed of 25 to 40 uA, because an off cascode's
emitter drifts for several UI and moved later data edges.

## Tracking budget

The figures are the on-time case (offset 0, gap 8 UI) of scratch ring decks built from the ring
bench's circuit with the half stage lines of the lane, schematic, tt at band 1 code 191 and
ss_hot at band 0 code 139. Each delay runs from one crossing to the next along its path, in UI.

| clock gate | tt | ss_hot | copy | tt | ss_hot | residual tt | residual ss_hot |
|---|---|---|---|---|---|---|---|
| data edge to tgl | 0.252 | 0.320 | data edge to the toggle copy | 0.246 | 0.314 | +0.006 | +0.006 |
| half stage less T/2 | 0.494 - 0.499 | 0.495 - 0.499 | none | | | -0.005 | -0.004 |
| xor, rst driver and tree | 0.245 | 0.329 | xor and rst driver copies | 0.246 | 0.309 | -0.001 | +0.020 |
| load delay | 0.174 | 0.247 | load delay copy | 0.137 | 0.183 | +0.037 | +0.064 |
| hold mux select | 0.124 | 0.160 | hold mux copy | 0.097 | 0.126 | +0.027 | +0.034 |
| clock buffer | 0.266 | 0.360 | clock buffer copy | 0.240 | 0.309 | +0.026 | +0.051 |
| output mux through b | 0.156 | 0.207 | sampler buffers | 0.259 | 0.311 | -0.103 | -0.104 |
| sum, the first sample less T/2 | | | | | | -0.012 | +0.067 |

The clock gates are measured in the firing stage (rst at the ring to ld, ld to b, b to the stage
output, stage output to its sampler clock pins) and the copies from node to node inside ddist.
The decks are `rb13_tt` and `rb13_sh`. The half stage tracks the ring: it lies 0.005 UI under T/2
at tt, 0.004 UI under at ss_hot, 0.011 UI over at ss_cold and 0.003 UI over at ff_cold.

The residuals do not cancel gate by gate. At tt the sampler buffers, which stand for the output
mux, are 0.10 UI slower than it, and the other copies together are 0.09 UI faster than their
gates. From tt to ss_hot the clock gates slow by 1.33 times and their copies by 1.27 times, so the
first sample lands 0.08 UI later at ss_hot than at tt.

Two causes are known. ddist's copies run on vbfe and the gates they copy on vbcml, and in the ring
bench vbfe stands 8.9 mV above vbcml at tt, 8.0 mV at ss_cold, 1.5 mV at ff_cold but 34.9 mV at
ss_hot, so every copy tail carries about a fifth more current there. With ddist and the toggle on
vbcml (`rb15b_tt`, `rb15b_sh`, three on-time cases at gaps of 2 to 4 UI), the first sample came
0.010 UI earlier at tt and 0.043 UI earlier at ss_hot, so the bias lines account for about half
of the excess at ss_hot. The copies that slow least are the ones with followers (rst driver, load
delay, clock buffer), whose delay goes as their current. The rest is probably the loads: the
copies' loads hold more wire and MIM capacitance than the gates' loads, which are mostly HBT
junction and diffusion capacitance that grows faster at ss_hot.

## First sample at each corner

Scratch ring decks built from the ring bench's circuit with the half stage lines of the lane, its
held start and its eight sign-off cases (offsets +0.3, -0.3, +0.2, -0.2, +0.1, -0.1, 0 and -0.3 UI
at gaps of 2 to 9 UI), schematic. The band and code are those for 1 GHz in the logic's band order,
with the DAC in its single range. T is the free-running stage delay of each run. The decks are
`rb13_tt`, `rb13_sh`, `rb13_sc` and `rb13_fc`. They ran with 150 ohm above the half mux tail,
which is now 200 ohm for its Vce at 2.625 V, and before the stage and the half stage took their
band bit buffers. Three on-time cases at tt gave the same first samples, within 0.001 UI, in all
three forms (`rb12_tt`, `rb14_tt`, `rb16_tt`).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band, code | 1, 191 | 0, 139 | 1, 170 | 2, 183 |
| ring_ghz | 1.0027 | 1.0023 | 0.9997 | 0.9823 |
| on-time first sample, UI | 0.488 | 0.566 | 0.498 | 0.510 |
| on-time first sample, in T | 0.489 | 0.567 | 0.497 | 0.501 |
| first sample over the offsets, UI | 0.403 to 0.541 | 0.469 to 0.659 | 0.422 to 0.553 | 0.436 to 0.535 |
| phase_min_ui, phase_max_ui | 0.292, 0.541 | 0.379, 0.659 | 0.337, 0.553 | 0.407, 0.724 |
| on-time e1, UI | 0.454 | 0.614 | 0.493 | 0.380 |
| half stage less T/2, UI | -0.005 | -0.004 | +0.011 | +0.003 |

The on-time first sample meets 0.50 +- 0.02 UI at tt, ss_cold and ff_cold and lands 0.066 UI
late at ss_hot. The spread over the offsets comes from e1, which still falls by 0.2 to 0.3 UI
for each UI that the edge comes later, and the least phase comes from the twelfth sample of a late
edge, because s1 is short (Gated ring stage, Spacing after the reset). At ff_cold band 2 code 183
runs 1.8 % slow, so the later samples drift and the largest phase there says nothing about the
half stage. In the ring bench before these changes the on-time first sample was 0.51 UI at tt and
0.75 UI at ss_hot (Ring bench, Sign-off set).

tgl turns over on every rising data edge, and each of these cases meets the same tgl polarity.
With one more data edge ahead of the cases, three on-time cases at gaps of 2 to 4 UI moved from
0.477, 0.475 and 0.477 UI to 0.493, 0.486 and 0.485 UI at tt, and from 0.548, 0.556 and 0.555 UI
to 0.556, 0.563 and 0.560 UI at ss_hot (decks `rb12_tt`, `rb12_sh`, `rb13f_tt` and `rb13f_sh`,
same codes). The first sample therefore
alternates by about 0.01 UI from one rising data edge to the next, because the half stage and the
xor pass rising and falling tgl edges with slightly different delays while the copies always pass
the same data edge.

## Data-dependent jitter

A PRBS7 pattern of 140 bits drives ddist through 50 ohm with 15 ps edges in the data path
deck's circuit (scratch decks `hr2_<corner>`, schematic, four real samplers on every output, ictl
of each corner's 1 GHz code). Each crossing at d0 is timed from its crossing at ddist's input.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rising edges, UIpp | 0.016 | 0.022 | 0.016 | 0.018 |
| falling edges, UIpp | 0.013 | 0.023 | 0.011 | 0.018 |
| all edges with the rise-fall offset, UIpp | 0.032 | 0.040 | 0.033 | 0.035 |
| mean delay, rising, UI | 1.25 | 1.65 | 1.36 | 0.97 |

Each edge direction stays within 0.03 UIpp at every corner. The rising and falling delays differ
by 0.016 to 0.018 UI, which the eye sees and the first sample, which follows a rising edge, does not.
The same deck with ddist as it was (delay buffer and 60 fF RC) gave 0.058, 0.057 and 0.103 UIpp at
tt (`ddj_old_tt`) and 0.091, 0.089 and 0.142 UIpp at ss_cold (`hr_old_sc`).

## Energy

The copies are paid for inside ddist and the half stage. The table gives each current from vcc by
the netlist, and the totals come from PRBS7 runs of the data path deck at tt (`ddj_old_tt` and
`hr2_tt`, schematic, 426 uA of ictl), old ddist against new ddist and half stage.

| change | current |
|---|---|
| delay buffer and its 60 fF RC removed | -3.0 mA |
| sampler buffers, 2 mA into 150 ohm to 1 mA into 300 ohm, four of them | -4.0 mA |
| predriver, 2 mA to 1 mA into 300 ohm (common to both paths) | -1.0 mA |
| toggle followers, 1 mA to 0.5 mA each (common to both paths) | -1.0 mA |
| xor copy's held-level follower, 0.5 mA to 0.25 mA | -0.25 mA |
| rst driver copy, two 1 mA followers | +2.0 mA |
| output mux tail under the rst copy's select and load delay pairs | +1.0 mA |
| load delay copy with its followers | +1.0 mA |
| hold mux copy | +1.0 mA |
| clock buffer copy | +1.5 mA |
| held low divider and cascode bleeds | +0.45 mA |
| half stage (measured) | +1.71 mA |

ddist draws 14.83 mA where it drew 16.67 mA, and with the half stage's 1.71 mA the lane draws
0.13 mA less from vcc than before. The predriver and the toggle followers drive both paths, so
their delay cancels and their lower current moves no phase.

## Device limits

The figures come from the PRBS7 runs above (`hr2_sc` and `hr3_hv`, schematic, from 2.3 ns to the
end of each run), with an HBT taken as conducting within 120 mV of the unit tail's Vbe.

| figure | ss_cold | tt models, 2.625 V, 125 C |
|---|---|---|
| half stage, least Vce | 0.372 V (element tuning tail) | 0.417 V (element pair) |
| half stage, largest Vce | 1.193 V (half mux tail, 150 ohm above it) | 1.596 V (element tail) |
| ddist, least Vce | 0.276 V (load delay copy tail) | 0.479 V (clock buffer copy pair) |
| ddist, largest Vce | 1.259 V (rst driver copy) | 1.521 V (clock buffer copy tail) |

Every largest Vce is within 1.6 V. At ss_cold these tails dip under the 0.4 V floor at each data
edge: the load delay copy (0.276 V), the toggle copy (0.277 V), the rst copy's output mux tail
(0.357 V), the xor copy (0.375 V), the hold mux copy (0.376 V) and the sampler buffers (0.385 V),
and in the half stage the element's tuning tail (0.372 V). Each is a pair switching on a follower
level, as in the stage, where the load delay tail dips to 0.300 V once a reset (Gated ring stage,
Device limits). The copies repeat the dip at every data edge. A copy with a raised tail would no
longer be a copy, so the repair belongs in the stage's rst level and follower density, and the
copies and the half stage's element take it from there. ddist as it was dipped further, to
0.211 V in its toggle copy and 0.351 V in its xor copy (same deck, ss_cold).

## Testbench

`benches/data_path.sp` drives ddist from 150 ohm with 15 ps edges and a 0011 pattern with one 0001
and one 0111, runs the toggle, the half stage, the replica and rxor into the rst net of eight
rst inputs and one whole ring stage, and loads every ddist output with four samplers. The ring
stage on the rst net takes tgl through a 1 mA gate, so that its edge is about as old at rst as
the ring's on-time edge, and it fires into a clock buffer that clocks two of d0's samplers. ictl
is 426 uA (band 1 code 191, 1 GHz at tt). You run it with
`signoff sim signoff/lane.toml data_path --corner tt`. Each measure counts from just before its own
data edge, because the replica can send rst pulses of its own in the first nanosecond at ss_hot and
ff_cold.

| figure | meaning |
|---|---|
| t_rg_ps | data edge to the rising rst crossing, half stage included, mean of rising edges 5 and 8 |
| t_dd_ps, t_dd_fall_ps | data edge to the d0 crossing, rising (mean of edges 5 and 8) and falling |
| skew_ps | t_dd_ps - t_rg_ps |
| t_half_ps, t_replica_ps | tgl to the half stage's output, and from there to the replica's output |
| half_stage_ratio | t_half_ps / t_replica_ps, 0.5 for a half stage that tracks |
| p_ui, e1_ui | age of the firing stage's input edge at rst, and rst to its output |
| first_sample_ui | d0 rising to the firing stage's sampler clock |
| first_sample_1ghz_ui | the same with the half stage at half of a 1 UI stage delay |

e1 falls by about 0.2 UI for each UI of p, so the deck's first sample is the on-time figure only
where p_ui is near T - e1 (0.55 UI at tt). The deck's bias lines come from ideal references, so
vbfe equals vbcml there. The ring bench gives the on-time figure.

`signoff sim` runs of this deck with half_stage added to the library, schematic:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| t_rg_ps, t_dd_ps, skew_ps | 64.9, 78.4, 13.5 | 85.3, 103.6, 18.3 | 73.9, 85.4, 11.4 | 51.4, 61.1, 9.7 |
| t_half_ps, t_replica_ps | 33.3, 63.0 | 43.0, 84.3 | 38.5, 73.1 | 26.9, 50.2 |
| half_stage_ratio | 0.529 | 0.511 | 0.526 | 0.536 |
| p_ui, e1_ui | 0.633, 0.457 | 0.846, 0.610 | 0.722, 0.492 | 0.500, 0.357 |
| first_sample_ui | 0.511 | 0.725 | 0.576 | 0.395 |
| first_sample_1ghz_ui | 0.507 | 0.547 | 0.487 | 0.501 |

At 426 uA the replica runs 1.35 UI at ss_hot and 0.80 UI at ff_cold, so only
first_sample_1ghz_ui compares with the ring bench across corners. The half stage reads about
0.03 UI over half the replica's delay here, against 0.005 UI under T/2 in the ring, because the
gate ahead of the firing stage also loads tgl and the replica drives rxor's loaded b inputs.
