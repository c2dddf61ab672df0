# Design failures

Each note gives what a run showed, its cause and the fix. The runs are schematic simulations at the
corner named, from the bench named.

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

## Front end (`benches/frontend.py`)
- Eight CTLE copies on one bias stand-in pulled its line down, so the CTLE drew 3.15 mA instead of
  4 mA. Each copy now has its own bias line.
- With 150 ohm loads the CTLE reached only 11.4 to 11.7 dB of boost at 8 GHz, limited by the output
  pole. The loads are now 100 ohm and the boost caps 150, 300 and 600 fF, which gives 12.6 dB at tt.
- At ss_cold the eye read -690 mVppd because the 2.1 ns channel delay was beyond the bench's 12 UI
  latency search. The search now covers 48 UI.
- At 2.625 V and 125 C the la and ddist tails reached 1.56 V of Vce. The tail collector resistors
  now drop 0.2 V, which gives 1.48 V.

## Sampler and clock buffer (`benches/sampler.py`)
- With 26 test copies on one vbcml stand-in the line sagged and the swings fell to 0.22 V. Each
  copy now has its own reference.
- At ss_cold the sampler tail dipped to 0.361 V of Vce at each clock crossing. Nx=4 clock pairs and
  followers and a 0.27 V clock swing bring it to 0.409 V, at the cost of slower clock edges.
- The sampler missed a symmetric 10 mV step because the slave's base-collector coupling pushed the
  master back towards the old bit. Cross-coupled dummy devices cancel it, and the sampler now
  resolves 7 mV at tt.
- With 600 ohm in series, the clkbuf follower source reached 1.49 V of Vce at 2.625 V and 125 C.
  750 ohm gives 1.42 V (tt models) and 1.46 V (ff models).

## Gated ring (`benches/ring_char.py`)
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

## Bias and DAC (`benches/biasdac.py`)
- A 100 uA reference sat 41 to 73 mV away from the unit-tail line over the corners (about 8 % of
  tail current). A replica at the full 0.5 mA with a 5:1 fold fixed it.
- The NMOS mirror in weak inversion gave 3.4 % error from a Vds difference. Splitting the gate and
  drain of the input device with 2.6 kohm brings the drains together.
- A fast vbfe switch pulled vbcml down 0.36 V for a few ns at ss_cold on wake. A 110 kohm gate
  resistor and a weak pull-down hold the disturbance to 5.5 mV.
- PMOS fingers wider than about 10 um modelled weak. Every PMOS now uses 5 um fingers.
- The DAC's first step size gave 0.65 to 1.9 mA, while the ring needs about 170 to 430 uA across the
  corners (lane bench at tt: no oscillation at 1 mA, where the tuning pairs latch). The reference
  diode was raised from 26 to 105 units.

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
