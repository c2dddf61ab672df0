# Design failures

Each note gives what a run showed, its cause and the fix. The runs are schematic simulations at the
corner named, from the bench named. The first block benches (frontend.py, sampler.py, ring_char.py,
biasdac.py and capture.py) ran once and were retired after the deck benches and the model bench took
their place; they stay in the repository's history.

## Channel (`model/channel.py`)
- The first ladder put the flat delay in a T line at the line's high-frequency impedance and the rest
  in eight sections. Its loss was 0.4 to 0.9 dB too high at 1 to 4 GHz and it rolled off above
  12 GHz, because the remainder left for the lumped sections was badly balanced. The T line now uses
  the line's own impedance at 8 GHz and every element is refined against S21.
- Refining without bounds emptied whole branches (capacitors of 1e-279 F) to chase the error at
  40 GHz. Each element is now kept within a factor of 3 of its fitted value, with less weight above
  16 GHz.
- The first refined ladder read 15.29 dB at 8 GHz in ngspice. An extra weight on the 8 GHz loss
  brought it to 15.05 dB.

## Front end (first block bench, retired)
- Eight CTLE copies on one bias stand-in pulled its line down, so the CTLE drew 3.15 mA instead of
  4 mA. Each copy now has its own bias line.
- With 150 ohm loads the CTLE reached only 11.4 to 11.7 dB of boost at 8 GHz, limited by the output
  pole. The loads are now 100 ohm and the boost caps 150, 300 and 600 fF, which gives 12.6 dB at tt.
- At ss_cold the eye read -690 mVppd because the 2.1 ns channel delay was beyond the bench's 12 UI
  latency search. The search now covers 48 UI.
- At 2.625 V and 125 C the la and ddist tails reached 1.56 V of Vce. The tail collector resistors
  now drop 0.2 V, which gives 1.48 V.

## Sampler and clock buffer (first block bench, retired)
- With 26 test copies on one vbcml stand-in the line sagged and the swings fell to 0.22 V. Each
  copy now has its own reference.
- At ss_cold the sampler tail dipped to 0.361 V of Vce at each clock crossing. Nx=4 clock pairs and
  followers and a 0.27 V clock swing bring it to 0.409 V, at the cost of slower clock edges.
- The sampler missed a symmetric 10 mV step because the slave's base-collector coupling pushed the
  master back towards the old bit. Cross-coupled dummy devices cancel it, and the sampler now
  resolves 7 mV at tt.
- With 600 ohm in series, the clkbuf follower source reached 1.49 V of Vce at 2.625 V and 125 C.
  750 ohm gives 1.42 V (tt models) and 1.46 V (ff models).

## Gated ring (first block bench, retired, and stage pulse decks)
- A resistor-loaded delay cell with large caps barely tuned. Cross-coupled pairs whose tails carry
  the DAC current now load both the delay cell and the mux, so the latch path stays near half the
  stage delay as the tuning moves.
- The tuning pair ran at 0.38 V of Vce at tt with 600 ohm loads. The loads are now 350 ohm and the
  delay is made up with capacitance, which gives 0.54 V.
- The operating point failed with a strong tuning current, because the cross-coupled pairs give
  several solutions. Every bench now sets initial conditions on each stage's internal nodes.
- A series resistor on the tuning tail dropped almost nothing at low current, which left 1.74 V of
  Vce at ff_cold. A diode now drops one Vbe at any current.
- rxor's hold source saw 2.16 V of Vce at ff_cold. A series 800 ohm brings it to 1.48 V.
- The rst pulse was 0.92 UI wide because the replica stage drove less load than a ring stage. 32 fF
  on rxor's b inputs brings it to 1.04 to 1.06 UI.
- A data edge 0.3 UI late is not corrected at the stage that holds the edge, because that stage's
  latch already holds the new value. The correction starts at the next stage. This is open.

### Stage with load delay and hold loop
These come from scratch pulse decks on the ring of `circuits/ring.sp` (clkbufs, taps, 30 fF
sampler loads, rst from 3 mA followers), schematic, at the corner named.
- The single RC node of the earlier stage had moved 43 to 57 % when rst rose, so the stage fired
  half corrected (e1 = 0.686 - 0.43 p at tt). The stage now holds its output in a loop of a hold
  mux and the output mux, and loads a latched copy of its input one gate after rst.
- A load delay built as a tuned element with 10 fF, behind 600 ohm hold mux loads, put ld 0.29 UI
  and b 0.55 UI after rst, so e1 was 0.70 to 0.79 UI at tt. The load delay is now one untuned gate
  and the hold mux runs at 1 mA into 300 ohm, which gives e1 near 0.49 UI at tt.
- With 46 fF on each delay node the ring ran at 0.84 GHz at ss_hot with band 0 at its lowest
  ictl. 14 fF gives 1.06 GHz there, but at ff_cold the ring then stays above 1.1 GHz at the top of
  band 1 and the tuning pairs latch at 900 uA. This is open.
- Driving the latch, the load delay and the output mux selects from rst with Nx=2 and Nx=4 devices
  loaded rst so much that its differential took about 0.7 UI to settle at ss_hot. The output mux
  then went on passing c for 0.2 to 0.3 UI after rst, so an edge that had started to move was not
  pulled back and e1 fell 0.4 UI for every UI of p at ss_hot. A local rst receiver with followers
  (0.5 mA and 1 mA more a stage) cleaned the edges but added its own delay before the mux switched,
  and e1 went to 0.66 UI at tt with the same slope, so it was dropped. Nx=1 and Nx=2 selects on rst
  let early edges through (p of 0.85 UI fired early at tt). The latch now closes on ld, which
  leaves the load delay and the output mux on rst (6 device units a side a stage).
- A hold mux at 0.5 mA into 600 ohm made e1 fall 0.3 UI for every UI of p at tt, because the hold
  loop was too slow to pull back an output that had started to move. At 1 mA into 300 ohm it falls
  about 0.2 UI.
- With a narrow pulse (0.91 UI) the latch, which then closed on rst, became transparent while the
  hold mux still passed it, and its new value reached the next stage's output through the output
  mux's b side, so s1 fell 0.07 UI short at ss_cold. The latch now closes on ld, which removes that
  path, but s1 is still short (below).
- The load delay pair, on rst at the lower level with its collectors on the loads, reached 1.95 V
  of Vce while switching at ss_cold, and 600 ohm in series did not help. Cascodes with their bases
  on vcc now hold it near one Vbe.
- The pulse decks at ss_cold stopped twice on a time step too small in a select tail (xqlt, then
  xqdt) at 10.36 ns, where those tails dip to 0.30 V of Vce. The tails on rst stay under the 0.4 V
  floor at ss_cold because rst's high level is one 1 mA-per-Nx follower below vcc. This is open.
- Open: e1 still falls with p (0.527 to 0.408 UI for edges 0.25 UI early to 0.27 UI late at tt, 0.78
  to 0.55 UI at ss_hot), and s1 is 0.004 to 0.06 UI short of the free-running delay, because c
  goes on moving through the output mux while rst rises, and the hold loop through the heavily
  loaded output node is too slow to pull it back before ld.
- The ring bench (eight cases, schematic) gives s1 0.04 to 0.08 UI short of the free-running delay
  at tt and 0.035 to 0.071 UI short at ss_hot, and the lane bench's measure on a CI run's raw file
  at tt 0.058 to 0.100 UI short, so every later sample lands early and the twelfth sample after an
  edge 0.3 UI late reaches 0.312 UI at tt. Widening rst by loading rxor's b inputs with 56, 72
  and 88 fF in place of 32 fF (rst 1.07, 1.12 and 1.16 UI wide at tt) moved s1 - T to -0.072 to
  -0.005, -0.056 to +0.022 and -0.031 to +0.051 UI, and the least phase at tt to 0.364, 0.407
  and 0.442 UI, while the largest went from 0.571 to 0.580 UI. With 72 fF at ss_hot the largest
  phase went from 0.850 to 0.864 UI, and with 88 fF at ss_cold (rst 1.14 to 1.25 UI) s1 - T was
  -0.018 to +0.072 UI and the phase 0.500 to 0.629 UI. The stage after the reset one is then released by rst
  falling, about W - e1 after the firing stage, so s1 follows e1 and its spread grows, and the
  added delay is an untuned RC on the replica's 300 ohm output. A fresh review (Fourth review,
  wider pulse) judged it no fix for R4-2, so the load stays at 32 fF. The steeper edge that the
  firing stage sends through b is still the cause. This is open.
- With the new stage as the replica, `benches/data_path.sp` printed t_rg of -425 ps at ss_hot and
  -162 ps at ff_cold. The replica's operating point there is not the state that its input asks
  for, so it flips about 0.1 ns into the run and rxor sends two start-up rst pulses, and the
  deck's fifth and eighth rst crossings are no longer those of the fifth and eighth data edges. A
  scratch copy of the deck that skips the first 1.5 ns gives t_dd - t_rg = 13.60 ps at ss_hot and
  11.94 ps at ff_cold. The deck needs a time window on its measures. This is open.

### Phase rows: window budget, analysis and attempts
The phase rows allow 0.42 to 0.58 UI, and the architecture's design target is 0.50 +- 0.04 UI.
The first sample after a reset lands at t_rg + e1 + t_cb - t_dd, and ddist's data-path replica
sets t_dd - t_rg to the on-time e1 + t_cb - 0.5 UI at tt. The table sets the target of each part
against the ring bench's sign-off set (schematic, `signoff sim`, tt band 1 code 239, ss_hot band 0
code 216).

| part of the phase | target (UI) | tt (UI) | ss_hot (UI) |
|---|---|---|---|
| on-time first sample less 0.50 (paths over corners) | +-0.02 | +0.012 | +0.249 |
| first sample over edges 0.3 UI early to 0.3 UI late, from on time | +-0.015 | -0.116 to +0.059 | -0.084 to +0.101 |
| later samples, s1 less the free-running delay | not budgeted | -0.082 to -0.043 | -0.071 to -0.036 |
| phase-to-phase spacing | 0.005 | 0.019 | 0.014 |
| drift over the 13 UI run from the frequency error | not budgeted | 0.027 | 0.010 |
| least and largest phase | 0.42 and 0.58 | 0.311 and 0.571 | 0.614 and 0.850 |

The analysis gives three causes. The on-time e1 is 0.450 UI at tt and 0.614 UI at ss_hot, and most
of it is the untuned gates of the load delay, the hold mux and the output mux, which the data-path
replica does not copy, so every phase at ss_hot is 0.25 UI late. e1 falls by 0.23 UI (tt) and
0.29 UI (ss_hot) for every UI that the edge comes later, because c goes on moving through the
loaded output mux while rst rises, so the first sample moves with the edge. s1 is short by 0.04
to 0.08 UI, because the firing stage's edge through b is steeper than a free-running one, so every
later sample lands early, and the twelfth sample after a late edge sets the least phase at tt.

Attempts on these causes, each with its run, are above in this section: a tuned load delay (e1
0.70 to 0.79 UI at tt), a local rst receiver with followers (e1 0.66 UI with the same slope), the
hold mux at 0.5 mA into 600 ohm and then at 1 mA into 300 ohm (slope from 0.3 to 0.2 UI a UI at
tt), the latch closing on ld in place of rst (s1 no longer 0.07 UI short at ss_cold from the
latch path), and a wider rst from 56 to 88 fF on rxor's b inputs (least phase 0.442 UI at tt, but
s1 follows e1 and the largest phase gets worse at tt, ss_hot and ss_cold). The rows stay in
`signoff/pending` with the figures above. Copying the hold and output muxes into the data-path
replica (finding S4 of the fourth review) and a b path whose edge matches a free-running one are
the next steps.

### Coarse band
Runs of a scratch copy of the ring bench's circuit with the band pins set, each band end from its own
held operating point (schematic).
- Band capacitors of 2.3 and 4.6 fF with 68 and 34 um rhigh bleeds made band 0 7.3 % slower than
  the stage without bands and band 3 only 4.4 % slower than band 0 (tt, code 0). A small MIM in
  series with the switch junction and the bleed's own capacitance stays mostly on the node while
  the switch is off. The band MIMs are now 9 and 18 fF with short bleeds and narrow switches, and
  the base MIM went from 14 to 4 fF.
- With the bleeds to vss, an on switch's plates dipped below 0 V and put its gate 26 mV more than
  vdd above the channel at tt. The bleeds now hold the plates at the element tail's emitter
  (0.15 V).
- The rising plates coupled through the on channels onto the shared 500 ohm band lines and lifted
  the switch gates to 1.2752 V in the held start at ff_cold. Each stage now drives its switch
  gates through two local inverters. The gate still rides up to 1.9 mV above 1.26 V at ff_cold
  while the ring runs and after power-down (ring ripple through the on channel). This is open.
- A rating run at ff_cold with a 10 ps largest step stopped 0.16 ns after the clr release on a
  time step too small in rst_load's xqm3. It runs with 5 ps.
- Giving b, the hold mux output, the elements' capacitance (4 fF and the switched 9 and 18 fF) as a
  fix of the short s1 moved s1 - T from -0.078 to -0.046 UI to -0.074 to -0.031 UI at tt and
  lengthened the on-time e1 from 0.456 to 0.530 UI (ring bench cases, tt). It did not land.

### Half stage and data-path copy
Scratch ring decks built from the ring bench's circuit with the half stage, and the data_path deck
(schematic).
- The data-path copies sit on vbfe and the reset path's gates on vbcml. vbfe runs above vbcml by
  8.9 mV at tt and 34.9 mV at ss_hot, so at ss_hot the copies carry about 20 % more current and
  the on-time first sample lands at 0.566 UI against 0.488 UI at tt. Moving ddist and the toggle
  to vbcml in a scratch run brought it 0.043 UI earlier at ss_hot. This is open (a vbfe that
  tracks vbcml, or a vbcml port on ddist).
- Off cascodes in the toggle and load-delay copies drifted for several UI after each edge and gave
  0.065 UIpp of data-dependent jitter. Bleeds of 25 to 40 uA bring it to 0.024 UIpp.
- A one-ninth copy of the rst driver and net was 0.05 UI fast at tt and slowed too little towards
  ss_hot (1.25 against 1.34 times). The copy is now one third, with three select pairs and three
  load-delay pairs on one tail and 42.7 fF.
- Sampler buffers fed from the clkbuf copy's level saw 1.51 V of Vce at ss_hot. They are now
  cascoded, with bleeds.
- The extra load-delay pairs with their collectors on vcc reached 1.57 V of Vce at ss_hot. Their
  collectors now sit on the held level one Vbe down.
- A half-scale sampler buffer in front of the half stage's element slowed the element's input edge
  and drifted 0.066 UI from tt to ss_hot. It was dropped.
- A half mux at Nx=2 was 0.025 UI long at tt, and at Nx=1 alone 0.045 UI short at tt and ss_hot.
  It is Nx=1 with 10 fF on each output.
- A copy of the output mux through b slowed only 1.19 times from tt to ss_hot against 1.36 for the
  gate itself. The sampler buffers stand in for it, and this term is the largest of the budget
  (-0.10 UI at both corners, Data path and half stage).
- The half mux tail reached 1.625 V of Vce at 2.625 V and 125 C. 200 ohm above it gives 1.577 V.
- The data_path deck's window still caught the previous edge at ss_hot, because t_dd now exceeds
  1.5 UI. Its targets count from half a UI after the edge, and the ring bench's data window is
  2.5 UI.

## Ring clear (`benches/ring_clear.sp`)
- A 1 mA clear source on top of the mux, with 800 ohm in series, drove mn 0.70 V below vcc while
  the ring drained with the delay path pointing at mn, and qm1 and qm7 conducted at 0.15 V of Vce
  (tt). The mux tail, the clear and the tuning current all flowed through one 350 ohm load. The clear
  now takes the mux tail's own 0.5 mA through a switched pair of bases on one emitter resistor, so
  nothing is added on top.
- The first clear slowed the ring by 2.5 % (1.63 ps a stage at tt), from the clear path and its twin
  on mn and mp. xcmp and xcmn were trimmed from 3.37 to 3.06 um, which leaves the ring 0.16 % slower
  than before the clear and the latch-and-mux delay 0.39 % faster.
- With a 1 um PMOS passing vb to the mux tail, the latch path was 1.9 % slow, because the rst edge
  moves the tail emitter and pulled the switched base 23 mV low. A 4 um PMOS holds it.
- With the twin's base on vss, the rising and falling stage delays differed by 2.05 ps against
  1.77 ps before. The twin now has the same base network as the clear device.
- The clear bench's operating point from `.ic` took 36 to 90 s of gmin stepping after a thermal NaN
  in an HBT on the first Newton pass, and with a 20 ps maximum step the transient stopped on a time
  step too small. `klu gminfactor=100` and a 2 ps maximum step fix both, and give the same frequency
  as a 1 ps step within 0.01 %.

## Bias and DAC (first block bench, retired)
- A 100 uA reference sat 41 to 73 mV away from the unit-tail line over the corners (about 8 % of
  tail current). A replica at the full 0.5 mA with a 5:1 fold fixed it.
- The NMOS mirror in weak inversion gave 3.4 % error from a Vds difference. Splitting the gate and
  drain of the input device with 2.6 kohm brings the drains together.
- A fast vbfe switch pulled vbcml down 0.36 V for a few ns at ss_cold on wake. A 110 kohm gate
  resistor and a weak pull-down hold the disturbance to 5.5 mV.
- PMOS fingers wider than about 10 um modelled weak. Every PMOS now uses 5 um fingers.
- Rebuilding the bias block for a defined start (R3-1) met these, each now fixed: the old PMOS fold
  had -1.4 to +2.3 % of ratio error from Vds mismatch (replaced by comparing the replica emitter
  with iref across five unit resistors); the old line load stand-in drew only 43 uA of base current,
  not 130 uA; the line drive followed vcc (now set by matched resistors from vcc); single-stage,
  degenerated and Miller comparators had too much offset, too little gain or a right-half-plane
  zero (a cascoded five-transistor comparator has at most 0.5 mV); the integrator had a dead zone
  before its output device conducted (its capacitor now returns to a diode copy of that device);
  a cascode on the vbfe copy forward-biased in power-down and pulled vbcml to 1.3 to 1.7 V
  (collector resistors and 5 kohm base isolation instead); a wide output device saturated the
  loop at 125 C and 2.625 V (narrowed to 12 um); the reference node rose 6 % above its value
  8 to 12 ns after a fast power-up from the comparator's gate charge (a buffer, xqx, now drives
  it); and on a 1 us ramp the integrator wound up while the line could not reach its target, which
  gave 4.8 to 5.6 % of overshoot (a watch on the drive mirror now clamps it). Changing the
  integrator capacitor, the line decoupling, the bleed or the output device did not move the
  trade-off between ss settling (19.55 ns) and ff_cold overshoot (1.14 %).
- The bias bench's stand-in tails stopped on a time step too small after a thermal NaN at ss_hot
  with single-segment ramps. The bench uses gear integration and ramps of 50 points.
- The DAC's first step size gave 0.65 to 1.9 mA, while the ring needs about 170 to 430 uA across the
  corners (lane bench at tt: no oscillation at 1 mA, where the tuning pairs latch). The reference
  diode was raised from 26 to 105 units.

## DAC settling (`benches/dac.sp`)
The DAC was rebuilt for R3-2 around a driven gate line, a start helper on that line, a
precharge of the output and steering switches on complementary lines. Hand runs of the deck bench
at every corner met these, each fixed as stated.
- A follower loop on the reference gate overshot by about 20 mV over 30 ns and pulled the gate line
  low, so ictl overshot by 46 uA at power-up (72 steps at tt). A plain NMOS diode replaced it, and
  the gate-line driver was cut from 150 to 130 fingers to keep the range.
- A PMOS cascode on the reference copy put the driver in triode at ss_cold (ictl 82 uA). Reverted.
- The first start helper's node decayed for about 40 ns and held its pull-down partly on (42 to
  50 uA of overshoot). A cascoded probe that trips at 7 % of the final current replaced it, and the
  supply ramp clears the probe with a 4 ns pulse, because a 1 ns pulse left the helper idle until
  about 14 ns. A PMOS pull-down faded near its threshold at ss_cold, so an NMOS behind an inverter
  pulls the line.
- The output precharge tripped near 0.6 V, which left the output about 0.3 V short at ss_cold
  (power-up in 47 to 55 ns). A scaled copy of the ring bias diode behind a latch now ends the
  precharge, so the trip tracks temperature. The latch's clear beat its set before iref was up at
  ss_cold (a weak pull-up holds the detector while disarmed), a stronger pull-up left the latch half
  way (ictl 468 uA), and opening the detector's emitter stopped the ff_cold run at 12.19 ns (its
  base is switched instead).
- A large trim swing saturated the dump's regulator and coupled about 10 % into the gate line
  (a 100 uA limit on it now), and the trim's new level gave 8 mV between the dump and the output
  (narrower error-amplifier devices, now 1.3 to 1.8 mV).
- Open: a one-code change across 127 and 128 kicks ictl by 2.1 to 2.9 steps, because both switches
  of a cell are nearly off for some tens of ps where their gates cross. Skewing the drivers only
  moved the sign from corner to corner (-24 to +3.1 steps), and a 100 ohm output resistor made it
  worse. The static step sweep at ss_cold did not converge (time step too small in the bias's
  reference transistor), so the step sizes there are not known. Both stand in `signoff/pending`.

- With one range, each bit line drives 768 switch gates. Drivers scaled up by half raised the
  one-code kick across 127 and 128 to 18.1 steps, so they keep their earlier sizes (4, 16 and 48).
- The one-code kick across 127 and 128 is 11.5 to 11.6 steps in the upper range (dac deck, tt),
  which the earlier bench never showed because it measured the kick in band 0 only (2.6 steps).
  The dump sits 40 mV below y at code 128 and 60 mV below at code 255, so its hold loop is out of
  range. A 96 uA sink left the dump 89 mV above y at code 0 and still 39 mV below at code 255.
  The loop needs a redesign. This is open.

## Lane (`benches/lane.py`)
- The first lane run at tt stopped at its operating point: dynamic and true gmin stepping and
  source stepping all failed, ending in NaN at the bias block's line follower. The whole lane holds
  many bistable latches (32 in the samplers, the toggle, the demultiplexers) and the ring's tuning
  pairs, so the solver has several solutions to choose from. Initial conditions on every latch and
  ring stage were not enough. With KLU and a first guess (`.nodeset`) taken from the operating
  points of the lane's parts, each the ring with one group of blocks, the operating point converged
  in about 3.5 minutes. The bench now builds that guess at its own corner before every lane run.
- In the bench's own version of that start, two of the four parts (front end and capture) ran past
  their 300 s limit, although the same parts had converged alone in 28 s and 35 s in hand runs at
  the same code. Without their first guess the lane's operating point failed again (NaN after
  gmin stepping, in a hand run of the bench at tt). A part that gives no operating point now only leaves its
  nodes without a first guess, so the lane run fails at its own operating point, not in the parts.
  This is open: the lane's transient at tt has not yet given a result from the bench.
- A power-up transient from zero in place of the operating point failed differently. The bias
  loop's 2 pF node charges from the 100 uA reference in about 20 ns, which a 2 mA start pulse on the
  bench's reference fixed, but the front-end switch gate in the bias block is pulled up with vbcml
  during the ramp and then discharges through 110 kohm for about 200 ns, so the front end stays
  unbiased. That start was dropped, and the slow switch stands in `signoff/pending`.
- A start from stored node voltages with `uic` failed at the first time point, because the HBT
  model's inner nodes start at 0 V while the terminals do not.
- The ring characterisation took about 7 minutes a point with the default solver and initial
  conditions on every stage. With KLU it takes about 1.5 minutes.

### Start from the supplies
The lane bench now starts the lane from its supplies with the ring cleared. The runs below are hand
runs of `benches/lane.py` at tt with band 0, code 231 and boost 2.
- With the first-cut bias block, vbcml sat near 0.6 V for 28 ns and then climbed, and the run
  stopped at 33 ns on a time step too small. The clear draws its current from vbcml, so while the
  line was low the ring, the clock buffers and every sampler sat at their symmetric point (both
  sides equal). The bias block was reworked for a defined start (R3-1).
- To look past the bias, the lane was run in a scratch copy with the bias lines and ictl from bench
  sources (a diagnostic run, not a lane figure). The held lane was static: 2072 time points and
  118 s of CPU for 55 ns, 126 mA from vcc.
- In that run, rst went level for about 0.1 ns when rst_en rose, because rxor's hold source turned
  off before its xor tail turned on. rxor now turns each tail on fast and off through 20 kohm, so the
  two overlap (R3-8).
- Every run then stopped with a time step too small, 0.3 to 6 ns after the clear release. With the
  kit's HBT self-heating on, the first sign was "The temperature limiting function received NaN",
  named at a cml2cmos input follower. With self-heating off (selft=0, scratch copy only) the runs
  went further and stopped in the CTLE's input and tail devices once the preamble reached the pads.
  None of these changed the outcome: KLU or Sparse, trapezoidal or gear integration, a largest step
  of 50, 10 or 5 ps, rshunt of 1 Gohm, gmin of 1e-10, itl4 of 100 with abstol of 1e-10, a 100 kohm
  pull-down on each CTLE switch drain, boost code 7 (no switch off). Gear with self-heating off
  ran furthest (5.9 ns past the release) but cost about 180 s of CPU a ns.
- The bench then ran in two legs: a held leg from 0 V (gear, uic, 50 ps steps) and a running leg
  from the held leg's last node voltages as a nodeset, with the Sparse solver because KLU refused
  the nodeset ("the needed element doesn't exist in the matrix"). The held legs passed (127 s of
  CPU for the whole lane at tt). The ring part at band 0 code 231 ran through (0.9977 GHz at tt),
  but the ring at code 0 at tt, both end codes at ss_hot, ss_cold and ff_cold, and the whole lane
  at tt (after about 55 minutes) ended with NaN node voltages at the running leg's operating point.

### The NaN in the running lane
Hand runs of the whole lane at tt in one transient from 0 V (band 0, code 231, boost 2, the clear
released at 30 ns, 64 bits) found the cause. Figures are schematic.
- With the data idle and the ring running, the run went through to its end (3,230 time points,
  718 s of CPU, 10 ps largest step). With the ring held and the data on, it stopped on a time step
  too small 0.8 ns after the data reached the pads. Replacing the channel's T line by a short,
  turning self-heating off, Sparse for KLU, trapezoidal for gear, cshunt of 10 aF and all CTLE
  switches on each moved the stop by up to 3 ns and never removed it.
- The device that ngspice names ("trouble with xlane.xconv15.xqfn") is only the first HBT in its
  list, the last one in the netlist. A run under gdb with the floating-point invalid trap enabled
  (a scratch preload, not kept) stopped at the first NaN: the kit's VBIC equations took a
  non-integer power of a negative number inside one HBT during a Newton iteration (the replica
  stage's tuning-pair transistor xreplica.xqm8 in the lane, a sampler's slave track transistor in a
  smaller front-end deck started the same way). Its normalized base charge had fallen to the
  model's floor, which needs a base-emitter junction several volts in reverse, an iterate that no
  accepted time point shows. The model limits forward junction steps but not reverse ones.
- Such iterates follow the step history. A largest step of 5 or 10 ps failed, and the same lane
  under a 2 ps largest step ran to its end (19,446 time points, 1,733 s of CPU). The ring part with
  the first-cut DAC at band 0 code 231 ran through under 2 ps from 0 V (0.9913 GHz, 1,661 s of
  wall time).
- Long steps while held and short ones while running did not hold. From 0.5 ns before the release,
  two sines in quadrature at 900 GHz on RC nodes of their own (1 kohm, 1 fF) held the
  truncation-error step near 1.4 ps (one sine alone let 50 ps steps through where its third
  derivative passes zero). With 50 ps held steps the ring part failed 0.3 ns after the steps fell,
  while still held. With 20 ps held steps it ran at code 231 with the first-cut DAC (0.9919 GHz),
  but with the rebuilt DAC at code 0 it failed 0.5 ns after the release, with accepted steps of up
  to 8.8 ps that the sines did not stop.
- Fix: one transient from 0 V with a 2 ps largest step throughout, paused at the clear release
  to print the start's CPU time apart from the data's. The ring search measures four codes of a
  band at once and takes the code between them from the curve through them.
- Once the lane was error-free (next section), a 3 ps largest step ran through at tt too, in a hand
  run and under `signoff sim`, with the same bits as the 2 ps runs and an eye within 1 mV. It cut
  the lane's CPU time from 3,554 to 2,583 s, so the bench now uses 3 ps. It has been run at tt
  only.

### Sampling at the data transitions
The first lane run at tt that went through (band 0 code 219, boost 2, 176 bits compared) had 22
sampler errors with an open eye at the sampler inputs (393 mVppd over 0.55 UI). Its waveforms
showed why. Every sampler clock edge fell within 0.1 to 0.2 UI of a data transition at the sampler
pins. The first sample after a reset came 0.85 to 0.92 UI after the rising data edge, against the
0.50 UI of Reset and sampling phase (architecture), and the later ones just after the next
transition.
- From the ddist split, the reset path took 25.9 ps to rst (toggle follower 2.1, toggle
  clock-to-output 12.4, rxor xor 6.1, rst driver and net 5.4 ps), and rst to the first sampler clock
  took 43.75 ps (t_lp + t_cb). The data path took 13.9 ps to the sampler pins (delay buffer 5.1,
  sampler buffer 8.8 ps). It held no copy of the reset path, so the data reached the samplers about
  0.4 UI too early.
- Re-deciding every sample of that run from its saved sampler-input waveform, shifted later in
  time, gave no error for shifts of 15 to 52.5 ps and the largest least input (302 mV) at 25 ps.
  This is an analysis of one run's waveforms, not a simulation.
- Fix: ddist copies the toggle's clock-to-output and the rxor's xor stage for stage between its
  predriver and its delay buffer. A follower copy of the rst driver would put a third Vbe in front
  of the delay buffer, which does not fit 2.375 V at -40 C, so about 38 fF on the xor copy's load
  stands for the rst driver. The deck bench `benches/data_path.sp` prints t_rg, t_dd and their
  difference, which must equal t_lp + t_cb - 0.5 UI (12.5 ps at tt from the lane run). A first
  try with 0.1 UI more than that, aimed at the middle of the error-free window, was dropped. It put
  the first sample after each reset near 0.42 UI, the phase row's floor, and the window is wide on
  its late side only because the later samples of a run land 0.10 to 0.25 UI after the first
  (review_phase_spacing in `signoff/pending`).
- The first version of the toggle copy left its off dummy devices' emitters floating, and
  `data_path.sp` at ss_hot stopped at its operating point with a singular matrix at those nodes.
  Their emitters now sit on vcc, and the deck runs at every corner.

### The chain read the divider's reset state
The same run gave 3 chain errors in 7 bits. The chain's align flops put a sampler-0 bit on q0 to q3
4 to 8 ns after its decision, and the run ended 2 ns after the last bit reached the pads, so only
three c250 captures were read. The first held the divider's state from before rstb, and only about
four data bits reached the chain. The run now goes on for 4 ns after the last bit.

With the replica and the longer run, the lane at tt is error-free (lane bench under `signoff sim`,
band 0 code 212, boost 2, schematic): 0 errors in 176 bits at the samplers and 0 in 10 at the
chain, with the first sample after each reset 0.47 to 0.55 UI after the rising data edge. A hand
run at code 219 and a run with a 2 ps largest step gave the same bits.

### Start at ss_cold and ff_cold
The lane bench's start was tried once at ss_cold and once at ff_cold (hand runs, 3 ps largest
step, boost 2). These corners have no searched codes yet, so the codes were the ends of band 0
(code 0 at ss_cold, code 255 at ff_cold), and their bits say nothing about the lane there. Both
runs went through from 0 V to the end with no NaN. At the clear release vbcml was 1.0715 and
1.0295 V, vbfe 1.0786 and 1.0309 V, and the ictl node 0.8744 and 0.9123 V, each within 0.3 mV of
its value at the end. They took 1,597 and 1,625 s of CPU for the start and 1,305 and 1,354 s for
the data. With those codes the samplers had 23 errors in 176 bits at ss_cold and 61 in 132 at
ff_cold, where band 0 runs too fast for 1 GHz (review_ring_range). At ss_cold the toggle's latch
tails and ddist's copy of them dipped to 0.20 V of Vce while the data ran (review_rst_tail_vce).
- The lane bench's first-sample phase took the first sampler clock edge after rst rose. In these
  runs, with the ring off 1 GHz, a free-running edge sometimes fell just after rst, and the figure
  read up to 13 UI. The bench now takes the data edge nearest each reset and the first clock edge a
  quarter UI or more after rst, since the stage that holds the edge fires about half a UI after rst.
  The tt figures did not change.

### Start from the held operating point
The held start from 0 V cost 1,048 of the lane's 1,639 CPU-s at tt, because ngspice keeps one
largest step (3 ps) for the whole run. The lane bench now finds the held lane's operating point
with ngspice's operating point by transient and runs the data from it. The runs below are hand
runs of `benches/lane.py` at tt (band 0 code 212, boost 2, schematic), on a machine loaded with
six other simulations, so their CPU times are high.
- Newton, gmin and source stepping in front of the transient op (`optran 1 1 1`, `0 0 1` and
  `0 1 0`) failed with singular matrices, NaN and a time step too small at the bias block's
  reference device. `optran 0 0 0 50p 60n 0` skips them and runs its own 60 ns transient at 50 ps
  steps with every source at its held value. Its last field is a ramp time in seconds, not a flag,
  so `optran 0 0 0 50p 60n 1` is rejected (ramp longer than the span), and no source is ramped by
  it during the transient op.
- The transient op holds time at 0, so the channel's T line kept its 0 V history and looked like
  its own impedance to ground at both ends. The pads started at 1.19 V instead of 2.08 and 2.51 V,
  jumped in the first 0.1 ns and were still creeping after 10 ns, and the eye followed the length
  of the held lead-in (395.4 mVppd with the clear released at 8 ns, 379.3 at 12 ns). A bench
  current of 2 Vdrv / (Rdrv + z0) into each line's far end, falling to zero at the first time
  point, now gives the pads the wave that the idle driver launches. The pads are then within 1 mV
  of their final value from 4.5 ns, and the clear is released at 5 ns.
- An `op` before the `tran` in one session did not help: the `tran` found its operating point
  again from scratch.
- The held lane's operating point and the 5 ns lead-in now take 232 CPU-s against 1,659 s, and a
  ring point of the code search 159 CPU-s against 1,084 s. The data of the full run gave the same
  bits and eye as the run from 0 V (0 / 176, 0 / 10, 366.4 mVppd against 366.6 mVppd).
- With the new ring stage the lane's code search at tt found 1 GHz in neither band (band 1 code 255
  at 1.0206 GHz, `make codes`), because the stage's delay capacitors were cut to 14 fF to reach
  1 GHz at ss_hot. The ringbias reference resistor went from 150 to 165 ohm, which gives each
  tuning tail about 1.1 ictl, and the search then chose band 1 code 239. The lane at tt is
  error-free there (README, Lane).
- The code search from the held operating point stopped at ss_hot, ss_cold and ff_cold with the
  new ring stage: the transient operating point failed on a time step too small at a sampler tail
  (ss_hot, ss_cold) and at stage 0's tuning tail (ff_cold). Only tt has been run from the held
  operating point. The ring bench, with kit capacitors in place of the samplers, started at tt,
  ss_hot and ss_cold and needed 10 ps steps at ff_cold. The lane later ran at every corner
  (Every corner below).
- With the codes that the logic found on the model (band 1 code 241, boost 4) the held start at tt
  failed: the transient op hit NaN in the temperature limiting of a converter HBT
  (xlane.xconv15.xqfn) and stopped on a time step too small. Start-only runs with 50 ps steps
  converged at band 1 code 241 with boost 2, at code 239 with boost 4, and at code 241 with boost 4
  with 40 ps steps, so the start depended on where its fixed steps happened to fall. The lane bench
  now starts as the ring bench does: vcc and vdd rise through 1 mohm onto 3 uF over an 80 ns
  transient op, and the line-hold currents fall over 10 ps rather than 1 fs. Start-only runs of
  that start converged at tt (code 241, boost 4) and at ss_hot (band 0 code 216, boost 2), and the
  whole lane at tt ran error-free from it with 176 CPU-s for the start (README, Lane).
- The same filtered supplies broke the sampler deck of the model bench at tt and ff_cold (NaN at
  the bias block's reference device in the first operating point), while its stepped supplies
  found the operating point by Newton. That deck keeps stepped supplies, and the limiter and wake
  decks, whose held start failed at ff_cold with stepped supplies, take the filter.

### Every corner
The lane ran through its data at ss_hot, ss_cold and ff_cold for the first time with the codes
that the logic found on the model (band 0 code 145, band 1 code 170 and band 2 code 171, boost 4),
error-free at each (`signoff sim` of a scratch copy whose lane bench took those codes by hand).
- The capture margins of the 16 chains showed the divider's clocks late at the slow corners. At
  ss_hot chain 0 kept 17.1 ps of hold against 934.9 ps of setup, and 101.7 ps at ss_cold, while
  ff_cold was balanced at 381.9 and 384.4 ps. The divider taps had been chosen from div4's delay at
  tt, and the CMOS divider and converters slow down by about 250 ps more than the sampler path from
  ff_cold to ss_hot. The divider now sits on phases 2 and 6, three phases (187.5 ps) earlier, and
  the least margin over the 16 chains is 321.9 ps at tt, 205.8 at ss_hot, 283.7 at ss_cold and
  195.9 at ff_cold (README, Lane).
- With the divider on its new taps the held start at ff_cold failed again in the transient op (NaN
  in the temperature limiting of xlane.xconv15.xqfn, time step too small), while runs with 40 ps
  steps, and with 50 ps steps and stage 1's tap on its earlier swapped inputs, both converged. The
  lane bench now runs a start that fails in the transient op once more with 40 ps steps.

## Ring bench (`benches/ring_bench.py`, `benches/ring.sp`)
Hand runs and `signoff sim` runs of the deck at the corners named, schematic.
- The operating point with the ring cleared did not converge at any corner by Newton, gmin or
  source stepping, with KLU or Sparse, nodesets or rshunt; the first Newton iterate gave "The
  temperature limiting function received NaN". Bias, dac and ringbias converge alone, and so do
  ddist, toggle and rxor, but not together. The deck now starts from the transient op as the lane
  bench does.
- That start failed at ff_cold with 50 ps steps and passed there with 10 ps steps, at about
  390 CPU-s. The same span run as `tran 50p 60n 0 50p uic` (hand run of the generated deck, band
  1 code 0) showed why. The transient op steps every supply to its full value at time 0, and the
  step after the first time point (0.5 ps) did not converge down to 6e-23 s, with 100 iterations
  too. ddist's replica cascode xqr1cp, whose base is on vcc, was 1.35 V forward at its emitter and
  1.21 V at its collector, the xor copy xqr2a to xqr2d were 1.25 V forward from base to collector
  into their 60 fF loads, and every ring stage's cascode was 1.44 V forward. The last two Newton
  iterates drew 994 A and 189 A from vcc and lifted the thermal nodes of xqr2a to xqr2d from
  0.015 K to 23 K. With 10 ps steps the first step is 0.1 ps instead of 0.5 ps. On the chip
  every node follows its supply within tens of ps, so this is the bench's start and no fault of a
  block.
- The ramp argument of optran does not help. In ngspice 45 it scales only the current sources, by a
  raised cosine that does not stop at the ramp time, so with a 10 ns ramp over 60 ns iref ran
  through three cycles and ended at zero while the supplies still stepped (checked on an RC deck).
  The supplies now reach their nets through 1 mohm onto 3 uF, and the la stand-in is set as its
  drop below vcc, so both rise with a 3 ns time constant. With 1 uF (1 ns) the start still failed
  at ff_cold, because the tails then came up within a few 50 ps steps (the output mux tail
  emitters fell 0.55 V in 150 ps at 1.9 ns).
- The toggle comes up balanced to about 1e-11 V, because its two latches are matched and the data
  stand-in is still. Rounding then picks its state once vbfe has lifted its loop gain well above
  one, and it snaps within one 50 ps step. In a uic run of the held start at tt, tgp - tgn went
  from 0.1 uV to 10 mV over the three steps to 8.46 ns, and the next step failed. With 1 uF at tt
  the transient op ended in NaN between 5.30 and 5.45 ns, where the toggle left its balance, and
  its state differed between corners (tgp low at tt, high at ff_cold). A current of 3.3 uA out of
  tgn (1 mV) stands for the toggle's mismatch during the transient op. The toggle then leaves the
  balance early and slowly (1 mV at 4 ns, 63 mV at 8 ns at tt) and comes up with tgp high. The
  current falls to zero over the transient's first 10 ps. A fall within 1 fs forces a first step
  of 1e-17 s, and at ss_hot that step did not converge, in the earlier deck with its stepped
  supplies too.
- The 3 ns rise delays ictl, which settles last, by about 10 ns. From the new start the ring at
  band 1 code 239 (tt, five periods after the clr release, rst_en low) ran at 1.00513, 1.00368
  and 1.00361 GHz for spans of 60, 80 and 100 ns, so the span is now 80 ns, within 0.007 % of
  100 ns. The earlier start gave 1.00372 GHz from 60 ns.
- With `optran 0 0 0 50p 80n 0` the held start passed at tt, ss_hot, ss_cold and ff_cold at band 1
  code 239, in 72 to 75 CPU-s a run including the deck's load (hand runs of decks built from the
  bench). With a 60 ns span it also passed there at codes 0 and 255 and with 40 and 60 ps steps,
  and under `signoff sim` every operating point of the bench passed at tt, ss_hot and ff_cold.
  With 80 ns the whole bench ran through at ss_cold under `signoff sim`, in 692 CPU-s of analysis.
- With 16 real samplers the ring ran at about 28 CPU-s a ns, so the 56 cases took about 65
  CPU-minutes a corner. Kit capacitors of the samplers' measured input charge (50 fF on each clock
  pin, 2.9 fF on each data pin) and four resets a case in place of eight brought the 24 cases to
  about 31 CPU-minutes at tt, still twice the bench's limit.
- A profile of the held start and 3 ns of running ring at tt (hand runs of the generated deck) put
  about 80 % of the CPU time in device evaluation, of which the DAC took about 30 % and the divider
  about 15 %, and each held operating point cost about 80 CPU-s. The divider is now its input
  capacitance (10 fF on each tap), the sign-off set is eight cases of three resets that run every
  offset and every ring position once, and the full cross is `make ring-sweep`. The bench then
  took 571 CPU-s at tt and 541 CPU-s at ss_hot with about five runs on the machine, on the
  earlier 60 ns start.
- With every core busy the same deck took 823 to 835 CPU-s at tt, and ss_cold ran out of its 15
  minutes in its cases run (about 150 CPU-s for each search point against 110 at tt). CPU time
  here grows by about 45 % under full load, so the bench's limit is now 25 minutes. With the 80 ns
  start and eight runs on eight cores it took 675, 642, 799 and 804 CPU-s at tt, ss_hot, ss_cold
  and ff_cold. The ten-minute aim is not met. This is open.
- The search measured both ends of a band in one run, stepping the DAC code 2 ns before the second
  measurement. ictl needs 20 to 26 ns to settle after a full-scale step, so code 255 read
  1.1725 GHz at tt where a run from its own operating point read 1.0234 GHz. Each search point now
  has its own operating point.
- A 5 ps largest step ran the ring 1.1 % slow at band 1 code 0 at tt (1.2915 against 1.3062 GHz
  with 3 ps) and 0.2 % slow at code 255, which moved the chosen code by one. With 10 and 20 ps an
  HBT of rst_load (xring.xdummy.xqm3) went to NaN 0.17 ns after the clr release. The bench keeps
  3 ps.
- `compose v values 0.3 -0.3` gives one value, 0, because the minus is read as a subtraction, and
  the eight cases then ran at the wrong offsets. Negative values are now written in parentheses.
  signoff voids a run on the warnings that the short vector then gave, which is how it showed.
- In ngspice's control language `>` in a `let` is taken as an output redirect, so a comparison wrote
  a file and gave no value; the deck uses `gt` and `lt`. `alter @vcd$bit[pwl]` failed silently,
  because `$bit[pwl]` is read as an index, so the deck sets each code pin with `alter NAME dc =
  VALUE`, the name built in a `set`. Environment variables could not be read from the deck, so the
  case set is a deck parameter.

- Gear at a 3 ps step read the ring 0.5 % fast against trap at 0.6 ps (1.00070 against
  0.99573 GHz, tt). Every frequency is now measured with trap at 1.2 ps, which agrees with 0.6 ps
  within 0.020 % at band 1 code 191 and 0.012 % at band 3 code 238 (tt).
- The period shortens by about 0.7 % over the 4 ns after the clr release, and rst_en rising adds
  one long period. Every frequency window now starts 3.5 ns after the release, with rst_en low.
- A fit run that measures every band at one code, switching the band pins inside the run, read
  identical bands at 0.9724 to 0.9788 GHz while rst_en rose inside the sweep. rst_en is held low
  there, and identical bands then agree within 0.05 %.
- A band switched inside a run read up to 0.087 % slow against its own held run, so the chosen
  band now runs first in the fit's second and third runs. The fit then agrees with the held
  frequency run within 0.01 % (tt).

- Under full load (the lane bench, the model bench at four corners and the ring bench at four
  corners and five mismatch samples on eight cores) the ring bench at ss_cold and ff_cold ran past
  its 25-minute limit in its cases, at about 1,800 CPU-s a run with three fit runs. Its limit is
  now 60 minutes, and the model bench's 45.

## Model bench and logic (`benches/lane.py model`, `benches/blocks.py`, `tb/`)

- The dc transfer of the limiting amplifier and ddist was first taken with ngspice's `dc` sweep.
  The chain needs the transient operating point (Newton fails with bias, ddist and the toggle
  together), and `dc` runs one at every point, so 83 points took 601 CPU-s at tt. The deck now
  ramps the input up and down at 0.2 V/ns from one operating point in about 75 CPU-s.
- The ramped transfer switches at +24.5 mV rising and -14.3 mV falling at tt, because of the ramp's
  lag and the HBTs' self-heating (about 5 ns), so it is flat at zero input. The limiter fit first
  took the slope at zero input and rejected the curve. It now takes the steepest point as the
  switching point and uses only the saturated ends for the limit.
- 20 ps steps in the ramp and 4 ps steps in the wake run drove the toggle's slave tail to NaN. The
  ramp uses 5 ps and the wake run 2 ps.
- The sampler's offset from static input levels was history-dependent below about 1 mV, because
  kickback onto the data net depends on the last decision. The offset is now a quarter of the
  difference between the least rising and least falling steps resolved.
- The logic's training run stopped at once on the first model plant file, because cocotb rejects a
  Timer of 10.278459 ns at Icarus's 1 fs precision. The testbench rounds the front-end wake and the
  DAC settling times to the precision.
- The model bench wrote the training run's output to the file in which the testbench keeps its
  own simulation log, so a failed run left only a one-line message. The bench's copy is now
  `logic.log`.
- A stretch of PRBS31 taken from its all-ones seed has rising edges at most 30 UI apart, so it
  missed the 59 UI gap that DR10 is about. The model's stretch starts with the 31 ones and the zero
  before them that made the seed, and ends on a zero.
- The sampler deck's aperture sweep placed its fine offsets from the clock buffer's delay at tt. At
  ff_cold the buffer is about 10 ps faster, so no point fell between -240 and +3.7 ps and the
  window start read -240.7 ps (an aperture of 244 ps). The fine offsets now reach 15 ps early, and
  the window measure fails when the last capture in time and the next point are more than 5 ps
  apart. A hand run at ff_cold then gave 3.22 ps.
- At ss_hot the words never ran error-free after the wake. A 50 C rise moves the ring by 6.3 %
  there (-0.127 %/C), which band 0's fine steps take about 120 windows to track, and the
  testbench waited at most 40 windows. It now waits up to 160, and the wake at ss_hot is 68.1 ns.
- Four bands made the tt plant times 1.15 reach 1 GHz in band 3, so the time-out case no longer
  timed out. It runs at times 1.30, and the bench checks that no code of any band is within 6
  counts.
- case9_far_fast at tt times 9 put band 2 code 255 at 8.006 GHz, where clk250 divided by 16 equals
  the reference rate, so the clock monitor saw no change and raised clk_dead. A real ring never
  runs near 8 GHz. The case now uses times 12, where every window saturates.
- A signal named cross is a SystemVerilog keyword and stopped Verilator. It is band_edge.
- Acquisition with the fallback search in the band before can take 26 windows (25,952 cycles
  measured), past the 16,384-cycle FACQ time-out. The time-out is now 32,768 cycles.
- A code restored when tracking stopped on the IDLE state alone would settle 46 ns after the wake
  request, after rst_en rises at 40 ns. Tracking now also stops with the idle request, which gives
  38 ns.
- With the plant files that the model bench recorded on the stage with its band, case3_out_of_range
  (the tt ring times 1.30) reached 1 GHz in band 3 and raised no time-out, and case8_cross_faster
  checked its crossing while the crossing's own search was still running, because three of the
  search's windows fell within 3 counts of the target. The time-out case now scales the plant so
  that band 3 code 255 runs 5 % fast, and the crossing cases settle again once the crossing has
  ended.
- The lane's model step on the stage with its band but with ddist's earlier delay buffer (no half
  stage) gave ctle_timeout at tt, because every boost code of the model made errors with the
  first sample that far off, so the lane did not run. The earlier data path does not fit the new
  stage.

## Supply bench (`benches/supply.py`)
- A 5 % step of vcc with a 1 ns edge lifts vbcml by 11.6 mV at tt and 11.9 mV at ff_cold within
  about 0.5 ns of the ramp's end, and the bias loop takes it back with a time constant of about
  7 ns. The ring then runs 3.2 % fast at tt and 3.9 % at ff_cold, so the drift over seven bits is
  0.17 to 0.30 UI against 0.10 UI, worst where the ramp of a step up ends at the reset edge. The
  model's dc sensitivity of the ring is only 0.0063 %/% of vcc at tt, so the bias line's
  rejection of vcc holds at dc only. With vbcml and vbfe held by ideal sources (a diagnostic run,
  not a bench) the same step moved the ring by -1.0 % at tt, so the ring's own transient
  sensitivity is also above the architecture's 0.14 %/%. Neither is fixed (review_vbcml_supply_step).
- Two steps in one transient disturbed each other, because the ring takes about 20 ns to recover
  from a step, and a step down after a step up partly cancelled it. Each direction now has its own
  run and held start.
- The held start needs the 3 ns supply filter, which rounds off a 1 ns step. The source now leads
  its net by the filter's time constant times the ramp's slope, so the vcc net itself moves
  linearly, and the bench fails when the step on the net is not 5 % with a 1 ns edge.
- gear at 3 ps read the free-running ring 0.27 % fast at tt against trap at 1.2 ps, about
  0.016 UI of false drift over six bits. The bench uses trap at 1.2 ps, which agrees with 0.6 ps
  within 0.0014 UI.

## Eye bench (`benches/eye.py`)
- The eye over 0.55 UI at the worst sampler input is 133.5 mVppd at ss_hot and 140.3 mVppd at
  ss_cold, while the la output's eye is 569 to 652 mVppd at every corner. ddist's sampler buffers
  (about 300 ohm into about 80 fF a side, 44 fF of it wire) give 20 to 80 % edges of 37 to 40 ps
  at ss_hot. Faster buffers move the first sample later, so the fix needs the data-path copies'
  tracking budget rebalanced (review_sampler_buffer_edges).
- Sampler buffers of 1.5 mA into 200 ohm (the same 0.3 V swing, 5 mW more at tt) were tried in a
  scratch copy. The eye bench then gave 208.8, 166.0 and 194.2 mVppd at tt, ss_hot and ss_cold, but
  the ring bench at ss_hot put the on-time first sample at 0.639 UI (0.579 before) and phase_max at
  0.761 UI (0.701 before), because the data now reaches the samplers earlier against the copied
  clock path. The change was not kept. It needs the data-path copies' delay raised by the same
  amount, and the lane and ring benches at every corner, before it can be.
- With the bench clocks placed for tt's front-end delay, the clocks landed 0.39 UI early at ss_hot
  and 0.29 UI late at ff_cold, because the front end's delay moves about 51 ps over the corners,
  and sampler kickback moved the height by up to 6 mV. A preamble-only run now measures the delay
  and places every clock 0.5 UI after the rising crossing.

## Device ratings (`benches/ratings.py`)
- The replica hold level's tail (xqhold_a in `lane.sp`) conducts at 1.88 to 2.20 V of Vce in
  power-down, held and running states, above the model card's 1.6 V and the 1.4 V minimum BVceo,
  because its collector is the hold level itself, one 600 ohm drop below vcc. The R2-4 repair put
  series resistors in the hold followers' sources only. A series resistor of about 1.4 kohm in its
  collector is the planned fix, not simulated yet (review_hold_level_vce).
- rxor's hold source (xqht) turns off through 20 kohm as rst_en rises, and its Vce passes 2.1 to
  2.4 V while its Vbe is still 0.70 to 0.83 V. Stage 0's clear device (xqcl) does the same as clr
  falls (2.2 to 2.3 V). No fix has been tried (review_switch_off_vce).
- ddist's off dummy selects (xqr4lp, xqr4ln) have their emitters on vcc and their bases on the load
  delay's followers, so their reverse Vbe is one Vbe plus the swing, 1.05 V at ff_cold and 1.10 V
  at ss_cold while the lane runs, over the 1.0 V minimum BVebo (review_dummy_vbe_reverse).
- The power-down transient op depended on its step: at ff_cold 50 ps steps hit NaN in the
  temperature limiting and then ran on without ending, and 40 ps passed, while at ss_cold it was
  the other way round. The bench tries 50, 40 and 25 ps, each under a CPU limit.
- A `tran` from a converged power-down transient op failed at its first time point (at the bias
  block's xqm2, which sits saturated with pd asserted), so the power-down case reads the operating
  point with `op`.

## Crossed corners (`sweeps/crossed.toml`)
- The bias block overshoots 4.04 % on a 1 ns power-up at fast_hot_low (ff MOS, 125 C, low
  supplies) and settles in 20.95 ns, against 1.14 % at ff_cold, the worst locked corner. Not fixed
  (review_bias_overshoot).
- The DAC deck fails at -40 C with the wcs passives (ss_cold, slow_cold_high and
  fast_mos_slow_passives), because its static step sweep solves the unpowered main bias in the same
  operating point. The static copy alone converges there. The sweep needs a run of its own
  (review_dac_deck_cold).
- At fast_mos_slow_passives the ring bench's phase_min is 0.118 UI, with the on-time first sample at
  0.441 UI, and at slow_mos_fast_passives the first sample lands at 0.547 UI and phase_max is
  0.652 UI. The data-path copies and the gates they copy split their delay differently between
  resistors and capacitors, and the data_path deck's first sample moves to 0.531 and 0.473 UI at
  these crossings against 0.488 to 0.521 UI at the others. Not traced to a gate yet.

## CI time (`.ci/run`, `signoff run`)
- CI's clean-clone run of the design after the eye-width wording took 8,094 s of wall time and
  55,102 CPU-s on eight cores (the run before it, on the same benches, 4,442 s and 30,471 CPU-s),
  and a later CI run of the same design ran past the 7,200 s that a CI run is given. Cause: every lane
  bench ran the model step (ring fit, cases, CTLE, limiter and sampler runs, the logic) only to
  get its codes, and every ring bench at a locked corner fitted the ring again, though the model
  bench records the same fit in the plant files. Fix: at a locked corner the lane and ring benches
  take the logic's codes and the ring tuning from the recorded plant files, as the eye and supply
  benches already did, and the lane runs only the CTLE and limiter runs that the model's eye width
  needs. The plant files now carry a digest of their sources, and a bench or unit test that reads
  them fails once a source has changed.
