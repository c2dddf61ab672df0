# Crossed corners

The lane is signed off at four locked corners, which pair the slow process with the slow passive and
HBT corners and the low supplies, and the fast process with the fast ones and the high supplies. The
specification's ranges allow more than that. Both supplies hold to 5 % either way, the temperature
runs from -40 to 125 C, and the PDK gives the resistor, MIM capacitor and HBT corners (bcs, wcs)
separately from the MOS corner. The crossed corners pair the extremes the other way round, so that a
block whose margin rests on two corners moving together is found. They are run outside CI.

## Crossings

Every combination below exists in the PDK, because the MOS corners (cornerMOSlv, cornerMOShv) and the
resistor, capacitor and HBT corners (cornerRES, cornerCAP, cornerHBT) are separate `.lib` sections,
so every crossing could be set. The diode corner follows the MOS process in signoff's header.

| corner | kind | MOS | temperature (C) | vdd (V) | vcc (V) | res | cap | hbt |
|---|---|---|---|---|---|---|---|---|
| tt | locked | tt | 27 | 1.20 | 2.500 | typ | typ | typ |
| ss_hot | locked | ss | 125 | 1.14 | 2.375 | wcs | wcs | wcs |
| ss_cold | locked | ss | -40 | 1.14 | 2.375 | wcs | wcs | wcs |
| ff_cold | locked | ff | -40 | 1.26 | 2.625 | bcs | bcs | bcs |
| slow_cold_high | crossed | ss | -40 | 1.26 | 2.625 | wcs | wcs | wcs |
| fast_hot_low | crossed | ff | 125 | 1.14 | 2.375 | bcs | bcs | bcs |
| slow_mos_fast_passives | crossed | ss | 125 | 1.14 | 2.375 | bcs | bcs | wcs |
| fast_mos_slow_passives | crossed | ff | -40 | 1.26 | 2.625 | wcs | wcs | bcs |

The crossings are corners of `sweeps/crossed.toml`, which includes `signoff/lane.toml` (and through it
the locked limits) and adds nothing but the four corners and a patience of 3, which triples every
bench's time limit. It lies outside `signoff/`, so CI does not run it, and the locked corners stay
as they are.

## Running

`make crossed` runs every bench below at every crossing with
`signoff sim sweeps/crossed.toml BENCH --corner CROSSING --samples 0`, two runs at a time, and then
the supply and eye benches one at a time, because the supply bench runs its two steps side by side.
Each run's folder is `build/crossed/CROSSING/BENCH`, with its log and the md5 of every circuit beside
it. `sweeps/crossed_table.py` then writes the tables at the end of this page from the run logs and
from signoff's own verdicts on the specification's rows. A run that fails is recorded as it failed.
The whole set took about 8,900 CPU-s (the ring bench 1,235 to 2,028 CPU-s a crossing, every deck
bench under 400 CPU-s), about 90 minutes of wall time on two cores of a loaded machine.

| bench | what it runs | rows of the specification |
|---|---|---|
| bias | bias lines, fast and slow power-up, wake from power-down | none |
| dac | DAC steps from a static copy, power-up and code steps | none |
| ring_clear | the ring held by its clear and released | none |
| data_path | ddist, toggle, half stage, rxor and the firing stage | none |
| ring | the model's ring fit, the logic's codes and eight reset cases | phase_min, phase_max, freq |
| supply | a 5 % step of vcc during seven identical bits | drift |
| eye | the eye at the sampler inputs with the boost from the model | eye |

## Results

Every figure in this section is schematic and comes from the run named by its bench and crossing,
`signoff sim sweeps/crossed.toml BENCH --corner CROSSING --samples 0`. The figures at the locked corners
that are given for comparison come from `signoff sim signoff/lane.toml BENCH --corner CORNER --samples 0`
run beside the crossings, from the ring bench's sign-off set (Ring bench, Results) or from Data path
and half stage. The bias, dac, ring_clear and first data_path runs at the crossings ran before the
divider moved from taps 1 and 5 to taps 2 and 6 (`circuits/lane.sp`, tap 1's input polarity in
`circuits/ring.sp`, and the 40 fF tap loads of the ring_clear deck). The ring bench, the second
data_path runs and the deck runs at the locked corners ran after it, and the ring bench's sign-off set
before it. Of the deck runs made before the change, only ring_clear would see it, as 40 fF of tap
load moved from stages 1 and 5 to stages 2 and 6.

| bench | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| bias | ran, power-up 0.00 % over, 14.9 ns | ran, power-up 4.04 % over, 20.95 ns (miss) | ran, 0.06 % over, 10.0 ns | ran, 0.34 % over, 11.0 ns |
| dac | failed (static sweep's operating point) | ran, kick 13.6 steps (miss) | ran, kick 18.5 steps (miss) | failed (static sweep's operating point) |
| ring_clear | ran, held_edges 0 | ran, held_edges 0, least Vce 0.382 V (miss) | ran, held_edges 0, largest Vce 1.551 V | ran, held_edges 0 |
| data_path | ran, first sample at 1 GHz 0.488 UI | ran, 0.521 UI | ran, 0.531 UI (miss) | ran, 0.473 UI (miss) |
| ring, band and code | band 1, code 123 | band 2, code 153 | band 1, code 193 | band 0, code 230 |
| ring, freq (+-0.5 %) | +0.032 %, met | +0.055 %, met | -0.013 %, met | +0.101 %, met |
| ring, phase_min (>= 0.42 UI) | 0.334 UI, missed | 0.355 UI, missed | 0.407 UI, missed | 0.118 UI, missed |
| ring, phase_max (<= 0.58 UI) | 0.555 UI, met | 0.543 UI, met | 0.652 UI, missed | 0.482 UI, met |
| supply, drift (<= 0.10 UI) | not measured, no plant file | not measured, no plant file | not measured, no plant file | not measured, no plant file |
| eye (>= 150 mVppd) | not measured, no plant file | not measured, no plant file | not measured, no plant file | not measured, no plant file |

A miss in a deck bench is against the block's own design target, because the deck benches carry no
row of the specification. The sections below give the cause of every miss and failure found.

### Bias

The bias block starts at every crossing. At fast_hot_low the 1 ns power-up overshoots by 4.04 % on
vbcml and 4.05 % on vbfe and settles within 1 % in 20.95 ns, against the start-up target of 1 % within
20 ns. The same runs at the locked corners give 1.14 % at ff_cold and 19.55 ns at ss_hot, so the
fast MOS at 125 C with vdd at 1.14 V is the worst case of the loop found so far. The cause has not
been analysed beyond the loop bandwidth, which already spreads 2.8 times over the locked corners
(review_bias_overshoot in the pending list). The unit tail is 1.67 % off its 0.5 mA there (1.21 % at
ss_hot), and the least Vce of a conducting HBT is 0.410 V at slow_mos_fast_passives, just above the
0.4 V floor of the HBT model range.

### DAC

At slow_cold_high and fast_mos_slow_passives the deck fails before its static step sweep. The sweep's
operating point does not converge: a NaN reaches the temperature limiting function, and dynamic gmin
stepping, true gmin stepping, source stepping and the transient operating point all fail, with
ngspice naming xbias.xqref, the reference HBT of the main bias block. That block is unpowered during
the sweep, because every main supply has a dc value of zero. The same run fails the same way at the
locked ss_cold corner, while ff_cold and ss_hot pass, so the failure follows -40 C with the wcs
resistor and capacitor corners, not the crossing's supplies. The deck's power-up and code-step
transient still runs in these runs, but ngspice voids the run, so its figures are given in brackets
below and are not results.

The DAC itself does not fail there. The deck's static copy alone (its step sweep with the main bias,
DAC and loads left out, the same lines and corner, plain ngspice) converges in about 5 CPU-s at both
crossings and gives a largest step of 0.386 % at slow_cold_high and 0.385 % at fast_mos_slow_passives,
both from code 0 to 1. The failure therefore belongs to the deck, whose sweep solves the unpowered
main circuit in the same operating point. A sweep in a run of its own, without the unpowered blocks,
would avoid it.

Where the deck runs, a one-code change across 127 and 128 kicks ictl by 13.6 steps at fast_hot_low and
18.5 steps at slow_mos_fast_passives, against one step, and the DAC draws 0.80 and 0.72 mA of its own.
The locked corners give 16.5 steps at ss_hot and 2.5 steps at ff_cold, so the crossings add no new
fault to review_dac_settling and review_dac_power. The largest step is 0.388 %, and every code step
settles within 25.5 ns.

### Ring clear

The clear holds the ring empty (held_edges 0) and one edge starts on release at every crossing. At
fast_hot_low the least Vce of a conducting HBT in the cleared stage falls to 0.382 V while the ring
runs, under the 0.4 V floor of the HBT model range (0.479 V at ss_hot, 0.614 V at ff_cold). This is the
same dip as review_rst_tail_vce, now seen at a fast corner. At slow_mos_fast_passives the held stage
reaches 1.551 V of Vce at vcc 2.375 V, against 1.361 V at ss_hot and 1.486 V at ff_cold (vcc 2.625 V),
which points at the bcs resistors dropping less. The same passives at vcc 2.625 V and 125 C were
not run, and that is the case to check against the 1.6 V vce_max of the npn13G2
(review_stage_hv_vce).

### Data path

With the half stage at half of a 1 UI stage delay, the first sample lands at 0.488 UI at
slow_cold_high, 0.521 UI at fast_hot_low, 0.531 UI at slow_mos_fast_passives and 0.473 UI at
fast_mos_slow_passives, against the design target of 0.50 +- 0.02 UI (0.507, 0.547, 0.487 and 0.501 UI at
the locked corners, Data path and half stage). The half stage tracks its replica at every crossing
(half_stage_ratio 0.510 to 0.527). What moves is the skew between the data-path copies and the gates
they copy (skew_ps 7.6 ps at fast_mos_slow_passives, 18.5 ps at slow_mos_fast_passives, against 9.7
to 18.3 ps at the locked corners). The copies sit on vbfe and the reset path on vbcml
(review_first_sample). The two crossings that move the passives against the MOS and HBT corners
miss in opposite directions, which points at a different share of resistor and capacitor delay in
the copies and in the gates they copy. That has not been traced to a gate. The ring bench agrees in
sign at both of these crossings (on-time first sample 0.547 and 0.441 UI).

The first runs at slow_mos_fast_passives and fast_mos_slow_passives stopped at the bench's
10-minute limit after 561 and 537 CPU-s, while the machine ran about ten simulations on eight cores.
The same decks finished in 218 and 241 CPU-s when run again with a patience of 3, so the limit, not
the circuit, stopped them, and the figures above come from the second runs.

### Ring bench

The logic finds a code at every crossing and the frequency row is met, so the coarse band covers the
crossings. fast_mos_slow_passives is the slowest ring: band 0, the fastest band, runs at 0.946 GHz at
code 255, so 1 GHz sits 5.4 % inside the slow end of band 0 (trap, 1.2 ps), just above the 5 % that
the band plan needs. At slow_cold_high band 0 ends at 0.979 GHz and the logic moves on to band 1,
as its band rule asks.

phase_min is missed at every crossing, as at the locked corners (0.324 UI at tt, 0.235 UI at
ff_cold). At the first three crossings it falls at the twelfth sample after an edge 0.3 UI late
at stage 5, with the same cause as there: s1 is 0.03 to 0.08 UI short of the free-running delay (review_later_samples), and e1 falls with
a later edge (review_recall_window). slow_mos_fast_passives also misses phase_max with 0.652 UI at the
twelfth sample after an edge 0.3 UI early. Its on-time first sample already lands at 0.547 UI and
e1 on time is 0.565 UI, as at ss_hot (0.579 and 0.624 UI, review_first_sample), and the first sample
after an edge 0.3 UI early lands at 0.601 to 0.626 UI. The free-running ring at the cases' 3 ps step
also runs 0.3 % slower than the frequency run (0.9970 against 0.99987 GHz), which adds about 0.03 UI by
the twelfth sample.

fast_mos_slow_passives misses phase_min by far the most, with 0.118 UI at the thirteenth sample after
an edge 0.2 UI late at stage 2. Two things add up there. The on-time first sample lands early, at
0.441 UI (e1 on time 0.374 UI), and the first sample after an edge 0.3 UI late at 0.360 UI. The
free-running ring before the cases also reads 1.0142 GHz (stage delay 0.986 UI) at the cases' gear
step of 3 ps, against 1.0010 GHz from the frequency run at the logic's code (trap, 1.2 ps, its own
held operating point), so each later sample lands about 0.014 UI earlier than the one before. At
the other crossings the two runs agree within 0.3 %. Which of the two frequencies is right has not been checked
at a smaller step, and the early first sample has not been traced to a gate. The phase spacings
deviate by up to 0.040 UI from 1 UI here, against 0.019 to 0.024 UI at the other crossings.

### Supply and eye

Both benches take their codes from the real logic trained on the model's plant file of
the corner (`tests/cases/plant_CORNER.json`), which `make plants` records from the model bench. No
plant file exists for a crossing, so both benches stop before their first simulation at every
crossing, and drift and eye are not measured there. A plant file for each crossing needs the model
bench at that crossing (1,285 to 1,968 CPU-s a corner at the locked corners).

### Not run at the crossings

The lane bench and the model bench were not run at any crossing, so neither were the PRBS, energy,
jitter-tolerance and wake rows. Every run is one sample without mismatch (`--samples 0`), and the
ring bench ran its sign-off set of eight cases only, not the full sweep or the band ends.

## Figures of every run

<!-- crossed results -->

### bias

`signoff sim sweeps/crossed.toml bias --corner CROSSING --samples 0`, schematic. A figure in brackets comes from a run that failed, so it is not a result.

| crossing | result | CPU time |
|---|---|---|
| slow_cold_high | ran | 28 s |
| fast_hot_low | ran | 30 s |
| slow_mos_fast_passives | ran | 47 s |
| fast_mos_slow_passives | ran | 31 s |

| figure | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| vbcml_v | 1.0714 | 0.88706 | 0.90877 | 1.0524 |
| vbfe_v | 1.0714 | 0.88714 | 0.90899 | 1.0524 |
| tail_err_pct | 0.17062 | 1.6687 | 0.99914 | 0.20958 |
| tail_fe_err_pct | 0.13636 | 1.7129 | 0.88377 | 0.22051 |
| idac_ua | 99.579 | 99.806 | 98.686 | 99.97 |
| power_mw | 3.9498 | 4.1222 | 5.2412 | 3.5677 |
| settle_fast_vbcml_ns | 14.862 | 20.95 | 10.047 | 10.959 |
| settle_fast_vbfe_ns | 14.862 | 20.75 | 9.9469 | 10.959 |
| overshoot_fast_vbcml_pct | 2.3584e-05 | 4.0413 | 0.061796 | 0.33856 |
| overshoot_fast_vbfe_pct | 2.6501e-05 | 4.0485 | 0.05331 | 0.32656 |
| settle_slow_vbcml_ns | 0 | 0 | 0 | 0 |
| settle_slow_vbfe_ns | 0 | 0 | 0 | 0 |
| overshoot_slow_vbcml_pct | 0.099875 | 0.23525 | 0.22305 | 0.10055 |
| overshoot_slow_vbfe_pct | 0.10067 | 0.23637 | 0.22392 | 0.10142 |
| wake_vbfe_ns | 13.35 | 11.55 | 8.3246 | 16.05 |
| wake_vbcml_dip_pct | 0.43818 | 0.33872 | 0.37743 | 0.40908 |
| pump_vbcml_pct | 0.0095501 | 0.027453 | 0.026834 | 0.01131 |
| pump_vbfe_pct | 0.0010604 | 0.006531 | 0.023743 | 0.0091823 |
| vce_max_v | 1.2095 | 1.2015 | 1.0031 | 1.3209 |
| vce_min_v | 0.59542 | 0.51174 | 0.40987 | 0.68896 |

### dac

`signoff sim sweeps/crossed.toml dac --corner CROSSING --samples 0`, schematic. A figure in brackets comes from a run that failed, so it is not a result.

| crossing | result | CPU time |
|---|---|---|
| slow_cold_high | failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more | 202 s |
| fast_hot_low | ran | 37 s |
| slow_mos_fast_passives | ran | 57 s |
| fast_mos_slow_passives | failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 20 more | 198 s |

| figure | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| hold_c0 | [0.00023548] | 0.0002751 | 0.00023951 | [0.00027357] |
| hold_c128 | [0.00035078] | 0.00041066 | 0.00035777 | [0.00040726] |
| hold_c255 | [0.00046358] | 0.00054334 | 0.00047294 | [0.00053786] |
| start_1 | [0.00010812] | 0.00019187 | 0.00010491 | [0.00019785] |
| final_1 | [0.00035075] | 0.00041029 | 0.00035742 | [0.00040725] |
| start_2 | [0.00035075] | 0.00041029 | 0.00035742 | [0.00040725] |
| final_2 | [0.00034988] | 0.00040961 | 0.00035684 | [0.00040623] |
| start_3 | [0.00034988] | 0.00040961 | 0.00035684 | [0.00040623] |
| final_3 | [0.00035078] | 0.00041066 | 0.00035777 | [0.00040726] |
| start_4 | [0.00035078] | 0.00041066 | 0.00035777 | [0.00040726] |
| final_4 | [0.00023548] | 0.0002751 | 0.00023951 | [0.00027357] |
| start_5 | [0.00023548] | 0.0002751 | 0.00023951 | [0.00027357] |
| final_5 | [0.00046358] | 0.00054334 | 0.00047294 | [0.00053786] |
| start_6 | [0.00046358] | 0.00054334 | 0.00047294 | [0.00053786] |
| final_6 | [0.00023557] | 0.00027538 | 0.00023984 | [0.00027366] |
| pin_c255 | [0.96438] | 0.80075 | 0.80129 | [0.96854] |
| supply_c255 | [1.26] | 1.14 | 1.14 | [1.26] |
| power_c255 | [0.0014929] | 0.0015331 | 0.0013643 | [0.0016824] |
| current_c255 | [0.0011848] | 0.0013448 | 0.0011968 | [0.0013352] |
| settle_power_ns | [29.04] | 22.255 | 21.134 | [25.476] |
| settle_largest_ns | [23.725] | 25.545 | 23.937 | [22.609] |
| settle_up_ns | [3.0122] | 6.3765 | 8.1322 | [0.29544] |
| settle_down_ns | [3.6813] | 6.3689 | 8.3552 | [1.104] |
| settle_half_down_ns | [19.935] | 16.664 | 16.392 | [18.991] |
| settle_full_up_ns | [22.985] | 25.545 | 22.03 | [22.021] |
| settle_full_down_ns | [23.725] | 23.614 | 23.937 | [22.609] |
| power_overshoot_steps | [0.0042078] | 0.027392 | 0.020152 | [0.0020839] |
| overshoot_steps | [0.89019] | 0.50247 | 0.85746 | [1.4526] |
| kick_steps | [6.0214] | 13.633 | 18.47 | [2.7101] |
| ictl_c0_ua | [235.48] | 275.1 | 239.51 | [273.57] |
| ictl_c128_ua | [350.78] | 410.66 | 357.77 | [407.26] |
| ictl_c255_ua | [463.58] | 543.34 | 472.94 | [537.86] |
| headroom_mv | [295.62] | 339.25 | 338.71 | [291.45] |
| dac_power_uw | [1492.9] | 1533.1 | 1364.3 | [1682.4] |
| dac_current_ua | [1184.8] | 1344.8 | 1196.8 | [1335.2] |
| dac_own_ua | [721.25] | 801.47 | 723.86 | [797.38] |
| step_max_pct | none | 0.38788 | 0.38805 | [0.38549] |
| step_min_pct | none | 0.19324 | 0.19342 | [0] |
| step_240_pct | none | 0.1988 | 0.19897 | [0] |

### ring_clear

`signoff sim sweeps/crossed.toml ring_clear --corner CROSSING --samples 0`, schematic. A figure in brackets comes from a run that failed, so it is not a result.

| crossing | result | CPU time |
|---|---|---|
| slow_cold_high | ran | 93 s |
| fast_hot_low | ran | 111 s |
| slow_mos_fast_passives | ran | 97 s |
| fast_mos_slow_passives | ran | 111 s |

| figure | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| held_edges | 0 | 0 | 0 | 0 |
| edges_after | 3 | 4 | 3 | 4 |
| freq_ghz | 1.1743 | 1.3916 | 1.1069 | 1.3891 |
| phase_err_s_ps | 0.3544 | 0.27674 | 0.34995 | 0.35746 |
| phase_err_s8_ps | -0.44151 | -0.34285 | -0.43298 | -0.37672 |
| held_vce_min_v | 0.59141 | 0.47397 | 0.52039 | 0.56421 |
| held_vce_max_v | 1.3757 | 1.3542 | 1.5512 | 1.3778 |
| run_vce_min_v | 0.59478 | 0.38191 | 0.43514 | 0.56776 |
| run_vce_max_v | 1.3801 | 1.3395 | 1.3534 | 1.3817 |
| lv_v_max_v | 1.2606 | 1.1407 | 1.1406 | 1.2606 |

### data_path

`signoff sim sweeps/crossed.toml data_path --corner CROSSING --samples 0`, schematic. A figure in brackets comes from a run that failed, so it is not a result.

| crossing | result | CPU time |
|---|---|---|
| slow_cold_high | ran | 235 s |
| fast_hot_low | ran | 375 s |
| slow_mos_fast_passives | ran | 218 s |
| fast_mos_slow_passives | ran | 241 s |

| figure | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| t_rg_a | 7.3685e-11 | 5.9618e-11 | 7.6672e-11 | 6.0681e-11 |
| t_rg_b | 7.4301e-11 | 5.7717e-11 | 7.6407e-11 | 5.9822e-11 |
| t_dd_a | 8.5077e-11 | 7.432e-11 | 9.4833e-11 | 6.8167e-11 |
| t_dd_b | 8.5172e-11 | 7.3945e-11 | 9.5296e-11 | 6.759e-11 |
| t_dd_f | 8.3807e-11 | 7.2926e-11 | 9.3065e-11 | 6.7033e-11 |
| t_toggle | 1.7924e-11 | 1.5641e-11 | 2.0192e-11 | 1.4152e-11 |
| t_half | 3.8647e-11 | 2.9241e-11 | 3.5599e-11 | 3.3902e-11 |
| t_replica | 7.3336e-11 | 5.5537e-11 | 6.9864e-11 | 6.4429e-11 |
| t_p | 4.5235e-11 | 3.5858e-11 | 4.6936e-11 | 3.7262e-11 |
| t_e1 | 3.0767e-11 | 2.6539e-11 | 3.2606e-11 | 2.5074e-11 |
| t_first | 3.6237e-11 | 2.8908e-11 | 3.6914e-11 | 3.058e-11 |
| t_rg_ps | 73.993 | 58.667 | 76.539 | 60.252 |
| t_dd_ps | 85.124 | 74.132 | 95.064 | 67.878 |
| t_dd_fall_ps | 83.807 | 72.926 | 93.065 | 67.033 |
| skew_ps | 11.131 | 15.465 | 18.525 | 7.6267 |
| t_half_ps | 38.647 | 29.241 | 35.599 | 33.902 |
| t_replica_ps | 73.336 | 55.537 | 69.864 | 64.429 |
| half_stage_ratio | 0.52698 | 0.52651 | 0.50955 | 0.52619 |
| p_ui | 0.72376 | 0.57373 | 0.75098 | 0.5962 |
| e1_ui | 0.49227 | 0.42462 | 0.52169 | 0.40119 |
| first_sample_ui | 0.57979 | 0.46252 | 0.59062 | 0.48929 |
| first_sample_1ghz_ui | 0.48842 | 0.52118 | 0.53058 | 0.47304 |

### ring

`signoff sim sweeps/crossed.toml ring --corner CROSSING --samples 0`, schematic. A figure in brackets comes from a run that failed, so it is not a result.

| crossing | result | CPU time |
|---|---|---|
| slow_cold_high | ran, missed phase_min | 2,028 s |
| fast_hot_low | ran, missed phase_min | 1,235 s |
| slow_mos_fast_passives | ran, missed phase_min, phase_max | 1,571 s |
| fast_mos_slow_passives | ran, missed phase_min | 1,882 s |

| row | limit | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| phase_min | at least 0.42 | 0.33447, missed on the schematic | 0.35464, missed on the schematic | 0.40733, missed on the schematic | 0.11771, missed on the schematic |
| phase_max | at most 0.58 | 0.55517, met on the schematic | 0.54272, met on the schematic | 0.65182, missed on the schematic | 0.48211, met on the schematic |
| freq | at least -0.5, at most 0.5 | 0.032037, met on the schematic | 0.054625, met on the schematic | -0.013235, met on the schematic | 0.10144, met on the schematic |

| figure | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|
| fit_runs | 3 | 2 | 3 | 3 |
| cpu_fit_s | 1560 | 820.37 | 1145.3 | 1295.8 |
| ring_band | 1 | 2 | 1 | 0 |
| ring_code | 123 | 153 | 193 | 230 |
| acq_count | 2049 | 2049 | 2047 | 2050 |
| facq_timeout | 0 | 0 | 0 | 0 |
| ring_ghz | 1.0003 | 1.0005 | 0.99987 | 1.001 |
| freq_err_pct | 0.032037 | 0.054625 | -0.013235 | 0.10144 |
| model_freq_err_pct | 0.034487 | 0.062142 | -0.010997 | 0.10764 |
| fit_err_pct | 0.0024496 | 0.0075125 | 0.0022387 | 0.0061916 |
| free_stage_delay_ui | 1 | 1.0019 | 1.003 | 0.98596 |
| phase_spacing_dev_ui | 0.019234 | 0.022946 | 0.02417 | 0.040466 |
| rst_pulses | 32 | 32 | 32 | 32 |
| rst_width_min_ui | 0.98747 | 0.98303 | 0.98025 | 0.9629 |
| rst_width_max_ui | 1.0631 | 1.0396 | 1.0565 | 1.0499 |
| phase_min_ui | 0.33447 | 0.35464 | 0.40733 | 0.11771 |
| phase_max_ui | 0.55517 | 0.54272 | 0.65182 | 0.48211 |
| phase_min_offset_ui | 0.3 | 0.3 | 0.3 | 0.2 |
| phase_min_stage | 5 | 5 | 5 | 2 |
| phase_max_offset_ui | -0.3 | -0.3 | -0.3 | -0.3 |
| phase_max_stage | 5 | 5 | 5 | 3 |
| e1_m03_min_ui | 0.5339 | 0.47251 | 0.62534 | 0.41385 |
| e1_m03_max_ui | 0.54195 | 0.47491 | 0.63307 | 0.42604 |
| e1_m02_min_ui | 0.53254 | 0.47058 | 0.61486 | 0.41824 |
| e1_m02_max_ui | 0.53254 | 0.47058 | 0.61486 | 0.41824 |
| e1_m01_min_ui | 0.51975 | 0.46326 | 0.59908 | 0.39622 |
| e1_m01_max_ui | 0.51975 | 0.46326 | 0.59908 | 0.39622 |
| e1_p00_min_ui | 0.49226 | 0.43737 | 0.56516 | 0.37399 |
| e1_p00_max_ui | 0.49226 | 0.43737 | 0.56516 | 0.37399 |
| e1_p01_min_ui | 0.46556 | 0.40524 | 0.53089 | 0.3385 |
| e1_p01_max_ui | 0.46556 | 0.40524 | 0.53089 | 0.3385 |
| e1_p02_min_ui | 0.44298 | 0.36024 | 0.49472 | 0.31664 |
| e1_p02_max_ui | 0.44298 | 0.36024 | 0.49472 | 0.31664 |
| e1_p03_min_ui | 0.42498 | 0.36039 | 0.4988 | 0.30619 |
| e1_p03_max_ui | 0.42498 | 0.36039 | 0.4988 | 0.30619 |
| first_sample_m03_min_ui | 0.53785 | 0.52453 | 0.60097 | 0.4799 |
| first_sample_m03_max_ui | 0.55517 | 0.54272 | 0.62569 | 0.48211 |
| first_sample_m02_min_ui | 0.54219 | 0.53283 | 0.60229 | 0.47281 |
| first_sample_m02_max_ui | 0.54219 | 0.53283 | 0.60229 | 0.47281 |
| first_sample_m01_min_ui | 0.52451 | 0.52193 | 0.5819 | 0.45441 |
| first_sample_m01_max_ui | 0.52451 | 0.52193 | 0.5819 | 0.45441 |
| first_sample_p00_min_ui | 0.50004 | 0.49782 | 0.5473 | 0.44108 |
| first_sample_p00_max_ui | 0.50004 | 0.49782 | 0.5473 | 0.44108 |
| first_sample_p01_min_ui | 0.46832 | 0.45146 | 0.49814 | 0.40094 |
| first_sample_p01_max_ui | 0.46832 | 0.45146 | 0.49814 | 0.40094 |
| first_sample_p02_min_ui | 0.44612 | 0.38918 | 0.44922 | 0.36601 |
| first_sample_p02_max_ui | 0.44612 | 0.38918 | 0.44922 | 0.36601 |
| first_sample_p03_min_ui | 0.42367 | 0.38782 | 0.45065 | 0.36027 |
| first_sample_p03_max_ui | 0.42367 | 0.38782 | 0.45065 | 0.36027 |
| s1_excess_min_ui | -0.079264 | -0.060569 | -0.069724 | -0.084243 |
| s1_excess_max_ui | -0.047881 | -0.031405 | -0.029165 | -0.026528 |
| cpu_frequency_s | 258.39 | 197.92 | 177.35 | 223.04 |
| cpu_cases_s | 369.68 | 301.64 | 278.11 | 341.31 |
| cpu_s | 2022.7 | 1232.2 | 1567.1 | 1877.7 |

### supply

`signoff sim sweeps/crossed.toml supply --corner CROSSING --samples 0`, schematic. A figure in brackets comes from a run that failed, so it is not a result.

| crossing | result | CPU time |
|---|---|---|
| slow_cold_high | failed: the command of bench supply exited with 1: [supply] failed: RuntimeError: no plant file tests/cases/plant_slow_cold_high.json; make plants records it | 1 s |
| fast_hot_low | failed: the command of bench supply exited with 1: [supply] failed: RuntimeError: no plant file tests/cases/plant_fast_hot_low.json; make plants records it | 1 s |
| slow_mos_fast_passives | failed: the command of bench supply exited with 1: [supply] failed: RuntimeError: no plant file tests/cases/plant_slow_mos_fast_passives.json; make plants records it | 1 s |
| fast_mos_slow_passives | failed: the command of bench supply exited with 1: [supply] failed: RuntimeError: no plant file tests/cases/plant_fast_mos_slow_passives.json; make plants records it | 1 s |

| row | limit | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| drift | at most 0.1 | none, not measured | none, not measured | none, not measured | none, not measured |

| figure | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|

### eye

`signoff sim sweeps/crossed.toml eye --corner CROSSING --samples 0`, schematic. A figure in brackets comes from a run that failed, so it is not a result.

| crossing | result | CPU time |
|---|---|---|
| slow_cold_high | failed: the command of bench eye exited with 1: [eye] failed: FileNotFoundError: no plant file tests/cases/plant_slow_cold_high.json for slow_cold_high (make plants) | 2 s |
| fast_hot_low | failed: the command of bench eye exited with 1: [eye] failed: FileNotFoundError: no plant file tests/cases/plant_fast_hot_low.json for fast_hot_low (make plants) | 2 s |
| slow_mos_fast_passives | failed: the command of bench eye exited with 1: [eye] failed: FileNotFoundError: no plant file tests/cases/plant_slow_mos_fast_passives.json for slow_mos_fast_passives (make plants) | 2 s |
| fast_mos_slow_passives | failed: the command of bench eye exited with 1: [eye] failed: FileNotFoundError: no plant file tests/cases/plant_fast_mos_slow_passives.json for fast_mos_slow_passives (make plants) | 2 s |

| row | limit | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| eye | at least 150 | none, not measured | none, not measured | none, not measured | none, not measured |

| figure | slow_cold_high | fast_hot_low | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|

<!-- end of crossed results -->
