# Gated ring stage

While rst is low the stage passes the ring's edge through two tuned delay elements and the output
mux. When rst rises, the output mux turns to the hold mux, which passes the stage's own output, so
every stage output is held in a regenerative loop. One gate later ld rises, the input latch
closes and the hold mux passes the latch instead. The one stage whose input had changed then fires
e1 after rst, and the others reload the value they already hold. When rst falls, the output mux
returns to the delay path, and the stage after the firing stage runs on its own delay path.

The ports are those of the earlier stage.

| port | level | use |
|---|---|---|
| ckip, ckin | upper | stage input, from the previous stage |
| ckop, ckon | upper | stage output, to the next stage, the clkbuf and the tap |
| rstp, rstn | lower | rstp low and rstn high select the delay path |
| clr | CMOS | holds ckop high in stage 0 (vss in the other stages and the replica) |
| vctl | tuning line | tuning pair tails, ictl each |
| vb | vbcml | every other tail |
| vcc, vdd, vss | supplies | vdd feeds the clear switches only |

## Structure

| part | input | output | current at tt | role |
|---|---|---|---|---|
| delay elements 1 and 2 | stage input, d1 | d1, c | 0.5 mA each, plus ictl in each tuning pair | 350 ohm, 14 fF, cross-coupled tuning pair on vctl |
| load delay | rst | ld | 0.5 mA, plus 2 x 0.25 mA in its followers | one untuned gate with cascodes, then low-density followers |
| input latch | stage input | l | 0.5 mA | transparent while ld is low |
| hold mux | stage output, l | b | 1 mA | stage output while ld is low, l while ld is high |
| output mux | c, b | stage output | 1 mA | c while rst is low, b while rst is high, takes clr |

The stage draws 5.24 mA at tt with 460 uA of ictl, against 3.11 mA for the earlier stage at its
1 GHz ictl of 306 uA (single-stage current deck, tt). Nine stages add about 48 mW, which puts the
lane near 24 pJ/bit at tt (estimate from the lane's 335 mW).

## Timing

All times are in UI of 62.5 ps. T is the free-running stage delay, p the time that the edge had
been at the input of the stage that fires first, e1 the time from the rst crossing at the stage's
rst pins to that stage's output crossing, and s1 the spacing from that crossing to the next
stage's. With resets 2 UI apart, the on-time edge has p_on = T - e1, and the offset of a data edge
is p - p_on, so a positive offset is a late data edge.

The figures below come from scratch pulse decks on the ring of `circuits/ring.sp` with its
clkbufs, taps and 30 fF on every clock output. rst is driven through 3 mA followers with 15 ps
edges, as rxor drives it, and each deck sends a train of single pulses whose positions step the
offset. Every figure is schematic. The pulse decks are scratch decks and are not kept in the
repository. The ring bench (`benches/ring.sp`) measures e1, s1 and the sampling phase on the
lane's own rst path at every corner, and its figures are in Ring bench (`doc/ring_sweep.md`). It
gives e1 of 0.503, 0.450 and 0.366 UI at tt and 0.712, 0.614 and 0.538 UI at ss_hot for edges
0.3 UI early, on time and 0.3 UI late, and s1 0.04 to 0.08 UI short of the free-running delay.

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

## Frequency range

The band ends below are the free-running ring at the DAC's end currents for each band (scratch
deck `rg_<corner>_<band end>`, ringbias unchanged, so the tuning pairs carry ictl). The crossing
corners use the DAC range of the locked corner named in the last column, because the DAC was not
run there.

| corner | band 0 ends (GHz) | band 1 ends (GHz) | where 1 GHz lies, spare at each end | DAC range from |
|---|---|---|---|---|
| tt | 1.393 to 1.187 | 1.291 to 0.968 | band 1, 29.1 % fast / 3.2 % slow (short) | own corner |
| ss_hot | 1.055 to 0.912 | 0.984 to 0.767 | band 0, 5.5 % fast / 8.8 % slow (met) | own corner |
| ss_cold | 1.299 to 1.134 | 1.219 to 0.958 | band 1, 21.9 % fast / 4.2 % slow (short) | own corner |
| ff_cold | 1.750 to 1.450 | 1.603 to 1.125 | in neither band (ring too fast) | own corner |
| ff, 125 C, 2.375 / 1.14 V, bcs | 1.509 to 1.322 | 1.416 to 1.128 | in neither band (ring too fast) | ss_hot |
| tt, 27 C, res/cap wcs, hbt bcs | 1.414 to 1.190 | 1.304 to 0.952 | band 1, 30.4 % fast / 4.8 % slow (short) | tt |
| tt, 27 C, res/cap bcs, hbt wcs | 1.361 to 1.169 | 1.266 to 0.969 | band 1, 26.6 % fast / 3.1 % slow (short) | tt |

Only ss_hot meets the 5 % at both ends. At tt, ss_cold and the two 27 C crossings 1 GHz lies in
band 1 with 3.1 to 4.8 % to spare at its slow end, and at ff_cold and the ff crossing at 125 C the
ring runs faster than 1.1 GHz at the top of band 1. The fast corners need far more tuning current
than the slow ones, and the DAC's 3.4:1 span from the bottom of band 0 at ss_hot to the top of
band 1 at ff_cold is not enough for this element. The tuning pairs did not latch at any band end,
and near 1 GHz at tt one DAC step (0.97 uA in band 1) moves the frequency by 0.13 % (1.0472,
1.0203 and 0.9932 GHz at 440, 460 and 480 uA, decks `rg_tt_440` to `rg_tt_480`), monotonic.
Because the stage has no band port, a switched delay element was not added, and ringbias was left
at its ratio.

### Ring bias after the band table

The band table above was run with ringbias at its earlier 150 ohm, where each tuning tail carries
ictl, and the lane's own setup runs about 2 % faster than these decks at the same code. With that
ratio 1 GHz lay outside both bands at tt in the lane's code search (band 1 code 255 at 1.0206 GHz,
`make codes`). The reference resistor in ringbias is now 165 ohm, so each tuning tail carries about
1.1 ictl. The lane's search at tt then gave 1.4081 to 1.2048 GHz over band 0 and 1.3072 to
0.9790 GHz over band 1 (codes 0 and 255), so 1 GHz lies in band 1 with 2.1 % to spare at its slow
end, and one code step there is 0.133 %. The other corners were not run at 165 ohm: the lane's
code search from the held operating point stopped at ss_hot, ss_cold and ff_cold on a time step
too small in its transient operating point (Design failures, Lane).

### Band ends on the lane's own setup

The ring bench measures every band end from its own held operating point on the lane's bias,
DAC, ringbias and loads (`make ring-bands`, Ring bench in `doc/ring_sweep.md`, schematic). Its
figures at tt agree with the lane's own code search above within 0.05 to 0.27 %.

| corner | band 0 ends (GHz) | band 1 ends (GHz) | where 1 GHz lies, spare at the fast / slow end |
|---|---|---|---|
| tt | 1.4074 to 1.2016 | 1.3063 to 0.9800 | band 1, 30.6 % / 2.0 % (short) |
| ss_hot | 1.1150 to 0.9795 | 1.0483 to 0.8383 | band 0, 11.5 % / 2.1 % (short), or band 1, 4.8 % (short) / 16.2 % |
| ss_cold | 1.3053 to 1.1414 | 1.2259 to 0.9642 | band 1, 22.6 % / 3.6 % (short) |
| ff_cold | 1.7288 to 1.4263 | 1.5812 to 1.0887 | in neither band, 8.9 % fast at band 1 code 255 |

No corner meets 5 % at both ends. The spread from the slow end of band 1 at ss_hot to the fast end
of band 0 at ff_cold is 2.06:1, and the fast corners need far more tuning current than the slow
ones, so the stage still needs a coarse band.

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
