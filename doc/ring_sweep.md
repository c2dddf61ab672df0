# Ring edge sweep

The ring bench drives the lane's own blocks from the bias line to the sampler clock pins: bias,
dac, ringbias, the gated ring with its clock buffers and taps, rst_load, rxor with its replica
stage, toggle and ddist, with div4 held in reset on taps 5 and 1. Data enters ddist from a bench
source at the limiting amplifier's level and swing (50 ohm a side, 15 ps edges). Each sampler is
replaced by its input capacitance as kit capacitors, 50 fF on every clock pin and 2.9 fF on every
data pin. These values are the charge that a real sampler draws on its ckp and dp pins over a
clock or data edge at tt, divided by the swing.

Every run starts at the held operating point (ring cleared, rst_en low, the code applied), which
ngspice finds with a transient of its own (optran, 50 ps steps over 60 ns), because Newton, gmin
stepping and source stepping all fail on this circuit. The bench then measures both ends of a band
in one run (band 1 first, band 0 when band 1 runs below 1 GHz at code 0), takes the code on the
line through them, and runs the cases at that code from a new operating point.

## Cases

A case is a train of four resets 2 UI apart (a 1010 pattern), a gap of 2 to 9 UI, a rising data
edge moved by the offset, and a 13 UI run with no rising edge. The gap places the ring's edge at
each of the eight stages when the moved edge arrives. The sign-off run covers three offsets, and
the full sweep covers seven.

| case set | offsets (UI) | cases | how to run |
|---|---|---|---|
| sign-off | -0.3, 0, +0.3 | 24 | `signoff sim signoff/lane.toml ring --corner tt --samples 0` |
| full sweep | -0.3 to +0.3 in steps of 0.1 | 56 | `make ring-sweep`, or add `--at cases=56` for one corner |

The deck parameter `cases` selects the set (8, 24 or 56), and the post script reads the same value
from signoff's environment. The circuit is the same in every set.

## Figures

| figure | meaning |
|---|---|
| ring_band, ring_code | band and code chosen for 1 GHz |
| ring_code0_ghz, ring_code255_ghz | free-running frequency at both ends of that band |
| ring_ghz, freq_err_pct | free-running frequency at the chosen code, and its error from 1 GHz |
| free_stage_delay_ui | one stage's free-running delay |
| phase_spacing_dev_ui | largest deviation of the 16 clock phases from 1 UI apart |
| rst_pulses, rst_width_min_ui, rst_width_max_ui | count and width of the rst pulses |
| phase_min_ui, phase_max_ui | sampling phase over every sample of every case |
| phase_min_offset_ui, phase_min_stage, phase_max_offset_ui, phase_max_stage | offset and stage of the case that gave each extreme |
| e1_m03_min_ui ... e1_p03_max_ui | rst to the first stage crossing, least and largest over the eight positions at each offset |
| s1_excess_min_ui, s1_excess_max_ui | spacing of the first two stage crossings less the free-running stage delay |

A sample's phase is the time from the data transition at its sampler's data pins to its clock's
rising crossing at the clock pins, less the whole UIs.

## Run time

The bench does not yet fit its limit of 15 minutes a corner. Each operating point takes about 100
CPU-s, the search run's 9.6 ns take 266 to 338 CPU-s (tt, ss_hot and ss_cold), and every nanosecond
of the cases run takes about 33 CPU-s at the 3 ps largest step. The 24 cases (43 ns) so need about
32 CPU-minutes at tt and run out of time under signoff, and the 56 cases (95 ns) need about an hour.
At ff_cold the operating point fails with 50 ps optran steps (timestep too small in the ddist
replica's xqr1cp), and a hand run of the search at ff_cold (schematic, ring_stage md5
f30f2f8c9cec1c4719d1a3f242d18ab3) found it with 10 ps steps.

## Results

The table below is written by `make ring-sweep`. A corner that failed is listed with its first
error line. In the run below the search measured code 255 2 ns after stepping the DAC code, before
ictl had settled, so its ring_code255_ghz and the code it chose are not the ring's own (a run from
its own operating point at code 255 gave 1.0234 GHz). That run was on an earlier state of the new
ring stage.

<!-- sweep results -->

Bench ring, 56 cases, schematic.

| corner | ring_stage netlist md5 at the start | result | CPU time, search + cases |
|---|---|---|---|
| tt | f30f2f8c9cec1c4719d1a3f242d18ab3 | failed: ring tt cases=56.0: ngspice had not finished after 15 minutes (patience = 3 triples every time-out) | 296 s |

| figure | tt |
|---|---|
| ring_band | 1 |
| ring_code | 255 |
| ring_code0_ghz | 1.32504 |
| ring_code255_ghz | 1.17253 |

<!-- end of sweep results -->
