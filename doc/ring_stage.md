# Gated ring stage

While rst is low the stage passes the ring's edge through two tuned delay elements and the output
mux. When rst rises, the output mux turns to the hold mux, which passes the stage's own output, so
every stage output is held in a regenerative loop. One gate later ld rises, the input latch
closes and the hold mux passes the latch instead. The one stage whose input had changed then fires
e1 after rst, and the others reload the value they already hold. When rst falls, the output mux
returns to the delay path, and the stage after the firing stage runs on its own delay path.

| port | level | use |
|---|---|---|
| ckip, ckin | upper | stage input, from the previous stage |
| ckop, ckon | upper | stage output, to the next stage, the clkbuf and the tap |
| rstp, rstn | lower | rstp low and rstn high select the delay path |
| clr | CMOS | holds ckop high in stage 0 (vss in the other stages and the replica) |
| band0, band1 | CMOS | coarse band, the same bits on every stage and the replica |
| vctl | tuning line | tuning pair tails, ictl each |
| vb | vbcml | every other tail |
| vcc, vdd, vss | supplies | vdd feeds the clear switches and the band buffers only |

## Structure

| part | input | output | current at tt | role |
|---|---|---|---|---|
| delay elements 1 and 2 | stage input, d1 | d1, c | 0.5 mA each, plus ictl in each tuning pair | 350 ohm, 4 fF and the band capacitors, cross-coupled tuning pair on vctl |
| load delay | rst | ld | 0.5 mA, plus 2 x 0.25 mA in its followers | one untuned gate with cascodes, then low-density followers |
| input latch | stage input | l | 0.5 mA | transparent while ld is low |
| hold mux | stage output, l | b | 1 mA | stage output while ld is low, l while ld is high |
| output mux | c, b | stage output | 1 mA | c while rst is low, b while rst is high, takes clr |

The stage draws 5.24 mA at tt with 460 uA of ictl, against 3.11 mA for the earlier stage at its
1 GHz ictl of 306 uA (single-stage current deck, tt). Nine stages add about 48 mW, which puts the
lane near 24 pJ/bit at tt (estimate from the lane's 335 mW).

## Coarse band

The band bits switch capacitance onto the output nodes of both delay elements (d1p, d1n, cp, cn).
Each node carries a 4 fF MIM to vss and two band MIMs, 9 fF for band0 and 18 fF for band1. The
band MIMs of a node pair meet at one sg13_lv NMOS between their bottom plates, whose gate takes
the band bit through two inverters in the stage. An on switch carries only the pair's
differential current, so it adds the MIM to both nodes while its own terminals stay near their
dc level. Bleed resistors (rhigh, 83 kohm on
the 9 fF plates and 41 kohm on the 18 fF plates) hold every bottom plate at the element tail's
emitter, about 0.15 V, so an on switch's gate is never more than vdd above its channel. The
local inverters keep the charge that the plates couple onto the gates off the shared band lines,
and let a gate follow vdd while the supplies rise. The band draws no current.

| band | band1 | band0 | band MIM on each node |
|---|---|---|---|
| 0 (fastest) | 0 | 0 | none |
| 1 | 0 | 1 | 9 fF |
| 2 | 1 | 0 | 18 fF |
| 3 (slowest) | 1 | 1 | 27 fF |

An off switch leaves its MIM in series with the plate's junction, overlap and bleed capacitance,
so band 0 still carries a residue of a few fF a node. The residue follows the MOS and resistor
corners rather than the MIM, and the base MIM was cut from 14 fF to 4 fF against it, with band 0
code 0 at ss_hot as the first figure. The bleeds are rhigh rather than rppd, and the switches are
narrow, because both add to the residue.

The DAC gives ictl = 768 + 3 x code fingers (codes 0 to 255), so within one band the ring spans
1.24:1 (band 0 at ss_hot) to 1.58:1 (band 3 at ff_cold) from code 0 to code 255. Neighbouring
bands sit 1.08:1 to 1.16:1 apart at code 0. At every corner and crossing the next band's code 0
runs at least 1.116 times as fast as a band's code 255 (ss_hot, bands 0 and 1), more than the
1.105 (1.05 / 0.95) that 5 % to spare at both ends needs. The windows in which one band holds
1 GHz with 5 % to spare at both ends therefore overlap from band to band.

### Band ends

Each band end is the free-running ring from its own held operating point on the lane's bias,
DAC, ringbias, reset path and loads, at the ring bench's band-end settings: optran over 80 ns,
gear with a 3 ps largest step, and one period of stage 0 between 0.8 and 2.9 ns after the clr
release. The deck (scratch deck `bands_final`) is the ring bench's circuit with the band pins set
through vcband0 and vcband1, one band end a run, on the one-range DAC. Every figure is schematic.
The table was run before the band bits were buffered in the stage. Runs of the stage as built
repeat band 0 at ss_hot, band 1 at tt and band 3 at ff_cold within 0.01 %.

| corner | band 0 (GHz) | band 1 (GHz) | band 2 (GHz) | band 3 (GHz) | bands that hold 1 GHz (spare at the fast / slow end, %) |
|---|---|---|---|---|---|
| tt | 1.3860 to 1.0585 | 1.2442 to 0.9182 | 1.1021 to 0.7902 | 1.0059 to 0.7080 | 1 (24.4 / 8.2), 2 (10.2 / 21.0) |
| ss_hot | 1.1156 to 0.9032 | 1.0077 to 0.7984 | 0.8986 to 0.6985 | 0.8243 to 0.6323 | 0 (11.6 / 9.7) |
| ss_cold | 1.3131 to 1.0539 | 1.1774 to 0.9090 | 1.0361 to 0.7768 | 0.9417 to 0.6925 | 1 (17.7 / 9.1) |
| ff_cold | 1.6675 to 1.1707 | 1.4920 to 0.9994 | 1.3132 to 0.8488 | 1.1954 to 0.7550 | 2 (31.3 / 15.1), 3 (19.5 / 24.5) |
| ff, 125 C, 2.375 / 1.14 V, bcs | 1.4627 to 1.1161 | 1.3282 to 0.9904 | 1.1892 to 0.8675 | 1.0957 to 0.7874 | 2 (18.9 / 13.2), 3 (9.6 / 21.3) |
| tt, 27 C, res/cap wcs, hbt bcs | 1.4081 to 1.0369 | 1.2345 to 0.8670 | 1.0673 to 0.7245 | 0.9577 to 0.6367 | 1 (23.5 / 13.3), 2 (6.7 / 27.5) |
| tt, 27 C, res/cap bcs, hbt wcs | 1.3652 to 1.0783 | 1.2515 to 0.9663 | 1.1324 to 0.8557 | 1.0509 to 0.7824 | 2 (13.2 / 14.4), 3 (5.1 / 21.8) |

1 GHz lies in at least one band with 5 % to spare at both ends at every corner and crossing. In
the best band of each row the least spare is 8.2 %, at the slow end of band 1 at tt. The tuning
pairs did not latch at any band end. Band 3 code 255 ran at 0.7550 GHz at ff_cold and 0.6925 GHz
at ss_cold, with 0.349 V and 0.351 V of peak swing between d1p and d1n.

In the five fixed-seed mismatch samples at tt that signoff draws, band 1 runs 1.1925 to
1.2639 GHz at code 0 and 0.8472 to 0.9497 GHz at code 255, so 1 GHz lies in band 1 in every
sample. The fastest sample (the second) leaves 5.0 % to spare at the slow end, the least of all.
Band 2 code 0 runs 1.0715 to 1.1252 GHz in the same samples, and 1.0957 GHz in the second, so
1 GHz lies in band 2 there as well with 9.6 % to spare at its fast end. Band 2 code 255 was not
run in the samples. The samples are from `bands_final` with `--samples 5`, schematic, and band 2
was run on the stage as built.

Near 1 GHz one code moves the ring by 0.13 % at tt (band 1, 1.0406, 1.0353 and 1.0299 GHz at
codes 161, 165 and 169) and by 0.18 % at ff_cold (band 2, 1.0715, 1.0634 and 1.0559 GHz at codes
134, 138 and 142), where the bands are steepest, and the frequency falls with every code in
these runs (`bands_final`, schematic).

Note that the ring bench now takes its frequencies with trap at a step of about 1 ps, from a
window that starts once the ring has settled after the clr release (Ring bench). The figures
above keep the gear step of 3 ps and the early window of the band-end set. On the stage as built
at tt the ring bench's own fit runs read code 255 at 1.0533, 0.9131, 0.7861 and 0.7049 GHz in
bands 0 to 3, 0.4 to 0.6 % below the table, which moves every spare by less than 0.6 %.

### Switch ratings

The terminals of every switch in stage 0, stage 4 and the replica were watched over one run
(scratch deck `rating_final`, code 255, schematic). It starts from 0 V with the supplies rising
through their 3 ns filters and the ring cleared (held start, to 80 ns), releases clr at 80.2 ns
(running ring) and raises pd at 86 ns (power-down), with a 5 ps largest step. The pairs are a
switch's source, drain and bulk, and its gate against source and drain. Gate to bulk is given
apart, because it is the band buffer's output and sits at vdd while the bit is high.

| run | pairs, held start (V) | pairs, running (V) | pairs, power-down (V) | gate to bulk, held / running / power-down (V) |
|---|---|---|---|---|
| ss_cold, band 0 | 0.520 | 0.529 | 0.319 | 0.489 / 0.005 / 0.004 |
| ss_cold, band 3 | 1.067 | 0.995 | 0.995 | 1.140 / 1.142 / 1.141 |
| ff_cold, band 0 | 0.362 | 0.500 | 0.314 | 0.356 / 0.004 / 0.003 |
| ff_cold, band 3 | 1.126 | 1.131 | 1.130 | 1.260 / 1.262 / 1.261 |

Over the 56 band-end runs of the table, no pair of a switch in stage 0 exceeded 1.135 V (ff_cold).
An off switch's plates swing from -0.11 V to 0.53 V, the top during the held start, and an on
switch's plates stay between 0 and 0.38 V. Every pair therefore stays within 1.26 V in every
state. The gate of an on switch follows vdd through the held start, but while the ring runs and
after power-down it rides up to 1.9 mV above vdd (1.2619 V at ff_cold), which is the ring's
ripple coupled through the on channel onto the buffer's output. Gate to bulk thus exceeds 1.26 V
by up to 1.9 mV at ff_cold. Before the band bits were buffered in the stage, the rising plates
lifted the shared band lines to 1.2752 V during the held start at ff_cold.

## Timing

All times are in UI of 62.5 ps. T is the free-running stage delay, p the time that the edge had
been at the input of the stage that fires first, e1 the time from the rst crossing at the stage's
rst pins to that stage's output crossing, and s1 the spacing from that crossing to the next
stage's. With resets 2 UI apart, the on-time edge has p_on = T - e1, and the offset of a data edge
is p - p_on, so a positive offset is a late data edge.

The figures below were taken on the stage before the coarse band, with 14 fF on each element
node and 300 ohm above each element tail, and have not been run again since. They come from
scratch pulse decks on the ring of `circuits/ring.sp` with its clkbufs, taps and 30 fF on every
clock output. rst is driven through 3 mA followers with 15 ps
edges, as rxor drives it, and each deck sends a train of single pulses whose positions step the
offset. Every figure is schematic. The pulse decks are scratch decks and are not kept in the
repository. The ring bench (`benches/ring.sp`) measures e1, s1 and the sampling phase on the
lane's own rst path at every corner, and its figures are in Ring bench (`doc/ring_sweep.md`). It
gives e1 of 0.503, 0.450 and 0.366 UI at tt and 0.712, 0.614 and 0.538 UI at ss_hot for edges
0.3 UI early, on time and 0.3 UI late, and s1 0.04 to 0.08 UI short of the free-running delay.
With the banded stage at tt (band 1 code 192, one run of the ring bench's eight cases, schematic)
it gives e1 of 0.497 to 0.504, 0.456 and 0.374 UI for the same edges and s1 0.046 to 0.078 UI
short, so the band leaves these figures within 0.01 UI.

### Gate delays

| delay | tt | ss_hot |
|---|---|---|
| rst to ld | 0.19 to 0.21 | 0.29 to 0.31 |
| ld to b (hold mux select) | 0.12 to 0.13 | 0.23 |
| b to stage output, on-time edge | 0.13 to 0.19 | 0.24 to 0.25 |
| c to stage output, free running (t_m) | 0.21 to 0.23 | 0.30 to 0.32 |
| stage output to b, ld low (t_b) | 0.10 | 0.10 |
| stage input to l, latch open | 0.17 | 0.22 |
| each delay element, free running | 0.37 to 0.39 | 0.32 to 0.33 |
| stage output to sampler clock pins (t_cb) | 0.227 (14.2 ps) | not run |

The tt figures are from the deck `f6d_tt` (ictl 460 uA, T = 0.98 UI), the ss_hot figures from
`f6d_sh` (ictl 200 uA, T = 0.98 UI). t_cb is from `f6a` at tt.

### Recall window

An edge is recalled when the stage that held it fires e1 after rst with no extra crossing on any
phase in the 3 UI that follow. e1 of the on-time edge (e1') is 0.485 UI at tt and about 0.70 UI
at ss_hot.

| offset (tt) | e1 (tt) | offset (ss_hot) | e1 (ss_hot) |
|---|---|---|---|
| -0.245 | 0.527 | -0.104 | 0.780 |
| -0.127 | 0.512 | -0.016 | 0.711 |
| -0.093 | 0.510 | +0.020 | 0.684 |
| +0.046 | 0.477 | +0.034 | 0.678 |
| +0.105 | 0.468 | +0.125 | 0.646 |
| +0.166 | 0.449 | +0.218 | 0.598 |
| +0.221 | 0.429 | +0.289 | 0.547 |
| +0.270 | 0.408 | +0.283 (p = 0.91) | fires at 0.36, not held |

The tt column is from `f6a` (ictl 460 uA, T = 0.98 UI), the ss_hot column from `f6c` (ictl
200 uA, T = 0.98 UI). At tt every edge from 0.25 UI early to 0.27 UI late is recalled, with e1
within 0.06 UI of its on-time value. At ss_hot e1' is so long that an edge more than about 0.2 UI
early finds the ring's edge still in the previous stage (p would be negative), and an edge whose p
exceeds about 0.85 UI is not held. Note that e1 falls with p at both corners, because c goes on moving through
the output mux while rst rises and the hold loop, which runs through the loaded stage output, is
too slow to pull it back before ld.

In terms of p the window runs from below 0.21 UI (the latest edge tried at tt) to above 0.84 UI at
tt, and from below 0.10 UI to between 0.72 and 0.91 UI at ss_hot. The latch closes on ld, so an
edge with a small p has the load delay (0.20 UI at tt, 0.30 UI at ss_hot) to pass the latch, and edges with
p of 0.03 UI were still recalled at ss_cold (scratch deck `f4w`, the same stage before the load
delay cascodes). At tt p_on is 0.50 UI and the window is centred. At ss_hot p_on is 0.28 UI and
the window is not.

The first sample after a reset lands at e1' + t_cb after rst, so ddist's data-path replica was
retuned (about 60 fF on its xor copy's load) until `benches/data_path.sp` gave t_dd - t_rg =
13.30 ps at tt, against e1' + t_cb - 0.5 UI = 30.3 + 14.2 - 31.25 = 13.25 ps.

### Spacing after the reset

| pulse width (tt) | s1 - T (tt) | pulse width (ss_cold) | s1 - T (ss_cold) |
|---|---|---|---|
| 0.906 | -0.051 | 0.908 | -0.057 |
| 0.957 | -0.078 | 0.956 | -0.044 |
| 1.006 | -0.057 | 1.006 | -0.028 |
| 1.056 | -0.050 | 1.058 | -0.031 |
| 1.110 | -0.023 | 1.106 | +0.103 (p = 0.92) |
| 1.158 | +0.022 | 1.144 | +0.048 |

The tt column is from `f6w` (ictl 460 uA, edges within 0.08 UI of on time), the ss_cold column
from `f6v_sc` (ictl 360 uA, T = 0.97 UI, edges 0.27 to 0.35 UI late). The earlier stage gave
+0.109 UI at 1.08 to 1.10 UI pulses. The new stage stays within 0.06 UI over the lane's pulses,
but it is short, not exact, because the edge that the firing stage sends out through b is steeper
than a free-running edge.

## Device limits

| figure | ss_cold | tt models, 2.625 V, 125 C |
|---|---|---|
| least Vce of a conducting HBT | 0.300 V (load delay tail, dip at the rst edge) | 0.341 V (latch input pair) |
| largest Vce of a conducting HBT | 1.382 V (load delay pair) | 1.603 V (delay element tail) |

Both are from stage 4 of the pulse decks (`f6v_sc` at 360 uA, `f6v_hv` at 460 uA), over the
whole run from 2.5 ns, with an HBT taken as conducting within 120 mV of the unit tail's Vbe. The
tails on rst (load delay and output mux, 0.30 and 0.34 V at their dips, 0.41 and 0.44 V at
most) dip under the 0.4 V floor at ss_cold, because rst's high level sits one 1 mA-per-Nx
follower below vcc. The latch and hold mux selects take ld from Nx=2 followers at 0.25 mA, which
sit higher, and their tails stay at or above 0.40 V.

The element tails now drop 360 ohm above them, where the figures above had 300 ohm, which lowers
their Vce by about 30 mV. In the band-end deck at tt models, 2.625 V and 125 C the largest tail
Vce of stage 0 is 1.531 V, against 1.561 V for the stage before the change in the same deck
(band 0, codes 0 and 255, scratch deck `bands_final`, schematic). The pulse deck that gave
1.603 V was not run again, so the tail there sits near 1.57 V (estimate).
