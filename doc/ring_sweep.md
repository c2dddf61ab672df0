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

## Codes from the model and the logic

The DAC gives ictl of 768 fingers plus 3 a code, and the two band bits switch the stages' delay
capacitance, so band 0 is the fastest and band 3 the slowest. The bench fits the model's
f(band, code) at its own corner and takes its codes from the real logic, as the lane does.

Each fit run starts from its own held operating point at one code, with rst_en held low, and
measures every band in turn by switching the band pins inside the run. A frequency comes from the
periods of every stage in a window that starts 3.5 ns after the clr release, because the period
shortens by about 0.7 % over the first 4 ns, and every frequency transient uses trap with a
1.2 ps largest step. The first run is at code 255, which the logic's band rule needs. The second
is at the code that the fit expects in the chosen band, and that band runs first, because a band
switched in inside a run read up to 0.087 % slow against its own held run. A third run follows only
when the fit's code lies more than 8 codes from both. The fit then goes to the logic as a plant
(`tb/run.py --train`, the RTL in Icarus), and acquisition picks the band and code.

The bench measures the ring at the logic's code from its own held operating point (ring_ghz,
freq_err_pct) and prints the fit's own error there (fit_err_pct).

## Cases

The cases run starts from its own operating point at the logic's code. The ring runs free from
0.2 to 2.9 ns, rst_en then rises, and the cases start at 3.2 ns.

A case is a train of three resets 2 UI apart (a 1010 pattern), a gap of 2 to 9 UI, a rising data
edge moved by the offset, and a 13 UI run with no rising edge. The gap places the ring's edge at
each of the eight stages when the moved edge arrives.

| case set | cases | offsets and positions | how to run |
|---|---|---|---|
| sign-off | 8 | gaps 2 to 9 UI with offsets +0.3, -0.3, +0.2, -0.2, +0.1, -0.1, 0 and -0.3 UI | `signoff sim signoff/lane.toml ring --corner tt --samples 0` |
| full sweep | 56 | every offset from -0.3 to +0.3 UI in steps of 0.1 at every gap | `make ring-sweep`, or add `--at cases=56` for one corner |
| band ends | 0 | no cases, every band at codes 0 and 255 | `make ring-bands`, or add `--at cases=0` for one corner |

The deck parameter `cases` selects the set, and the post script reads the same value from
signoff's environment. The circuit is the same in every set. The sign-off set runs every offset
and every ring position once, but not every offset at every position; that is the full sweep's.

## Figures

| figure | meaning |
|---|---|
| ring_bandB_codeC_ghz | free-running frequency of band B at code C, band ends set only |
| fit_runs, cpu_fit_s | held runs of the fit and their CPU time |
| ring_band, ring_code, acq_count, facq_timeout | band and code that the logic found on the fit, its count and time-out flag |
| fit_err_pct | the fit's frequency at that code against the held run there |
| ring_ghz, freq_err_pct | free-running frequency at the logic's code, and its error from 1 GHz |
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
corner, schematic, on the stage with its coarse band, the half stage and the data-path copy, run
side by side with the lane bench and the model bench at four corners on eight cores.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fit runs, fit_err_pct | 2, -0.001 % | 3, +0.005 % | 3, +0.004 % | 3, -0.003 % |
| ring_band, ring_code from the logic | 1, 193 | 0, 145 | 1, 170 | 2, 171 |
| ring_ghz, freq_err_pct | 0.99948, -0.052 % | 1.0004, +0.038 % | 0.99966, -0.034 % | 1.0008, +0.082 % |
| phase_min_ui (offset, stage) | 0.324 (+0.3, 5) | 0.440 (+0.3, 5) | 0.336 (+0.3, 5) | 0.235 (+0.3, 6) |
| phase_max_ui (offset, stage) | 0.545 (-0.3, 5) | 0.701 (-0.3, 5) | 0.553 (-0.3, 5) | 0.511 (-0.3, 7) |
| first sample at -0.3 / 0 / +0.3 UI | 0.526 to 0.545 / 0.493 / 0.409 | 0.666 to 0.682 / 0.579 / 0.479 | 0.536 to 0.553 / 0.497 / 0.422 | 0.493 to 0.511 / 0.480 / 0.386 |
| e1 at -0.3 / 0 / +0.3 UI | 0.498 to 0.505 / 0.458 / 0.391 | 0.714 to 0.715 / 0.624 / 0.550 | 0.535 to 0.543 / 0.493 / 0.426 | 0.385 to 0.389 / 0.359 / 0.284 |
| s1_excess_min_ui, s1_excess_max_ui | -0.077, -0.047 | -0.077, -0.033 | -0.081, -0.049 | -0.068, -0.027 |
| rst_width_min_ui, rst_width_max_ui | 0.979, 1.054 | 0.997, 1.087 | 0.986, 1.060 | 0.971, 1.044 |
| phase_spacing_dev_ui | 0.022 | 0.021 | 0.019 | 0.027 |
| CPU time: fit / frequency / cases / whole run | 670 / 159 / 248 / 1,074 s | 974 / 157 / 226 / 1,364 s | 1,289 / 240 / 333 / 1,821 s | 1,264 / 223 / 352 / 1,797 s |

The first-sample rows are the `first_sample_*` figures. The least phase is the twelfth sample after
an edge 0.3 UI late at every corner, because s1 is short and e1 falls with a later edge. At
ss_hot every phase is about 0.08 UI late, because the data-path copies run on vbfe, which sits
above vbcml there (Data path and half stage). The earlier deck, with the stage before its band
and ddist's delay buffer, gave 0.311 / 0.571 UI at tt and 0.614 / 0.850 UI at ss_hot, and at
ff_cold the ring ran 9 % fast at the end of its range.

### Band ends

`make ring-bands` writes the table below. It has not been run on the stage with its coarse band.
The band ends of every band at every corner and crossing on the stage as built are in Gated ring
stage (Frequency range), from scratch runs of this bench's circuit, and the table that the target
last wrote (the two-range DAC and the stage before its band capacitors) was removed.

<!-- bands results -->
<!-- end of bands results -->

### Full sweep

`make ring-sweep` writes the table below. It has not been run with the present deck, which
needs seven runs of about ten CPU-minutes at each corner. The last table it wrote came from an
earlier deck whose search read ictl before it had settled, and it was removed.

<!-- sweep results -->
<!-- end of sweep results -->
