# Lane model

The model (`model/`) stands for the lane wherever a transistor run would be too long: training,
jitter tolerance, error-rate estimates and the wake from idle. Every parameter comes from block
runs of the schematic that the model bench (`benches/lane.py model`) makes at its own corner, so
you get a model of that corner and of the circuits as they are now. The lane bench
(`benches/lane.py lane`) makes the same block runs and the same model, trains the real logic on
it, and then runs the whole lane in transistors with the codes that the logic found.

## Parts

| part | file | equations | block run behind it |
|---|---|---|---|
| channel | `channel.py` | RLGC line with skin (sqrt f) and dielectric loss, 200 fF at each end, S21 between 50 ohm ports | none (the model is the channel's definition) |
| CTLE | `ctle.py` | H(s) = A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), one fit per boost code | ac run from the pads to the CTLE output, 50 ohm source, pad capacitance, term, la as load |
| limiting amplifier and ddist | `limiter.py` | four equal stages, dy/dt = wp (L tanh(g x / L) - y) | ac run and a ramped transfer from the CTLE output to a ddist output with its sampler loads |
| sampler | `sampler.py` | threshold band offset +- sensitivity / 2, aperture | one deck of ten clock buffers with two samplers each, converters on their outputs |
| ring tuning | `ring.py` (`RingTuning`) | f linear in DAC fingers (512 + 256 band + 2 or 3 per code) between the measured points, times (1 + kv dvcc)(1 + kt dT) | free-running ring at band 1 codes 0 and 255, then at the code nearest 1 GHz, at vcc + 5 % and at +50 C |
| sampling phase | `ring.py` (`PhaseLaw`, `GatedRing`) | phase of the first sample after a reset against the edge's offset from the ring's own expectation, straight between the measured offsets; later samples at phase_1 + delta1 + (n - 1) d | ring bench circuit at the chosen code, five resets with the edge 0.3 and 0.15 UI early, on time, 0.15 and 0.3 UI late |
| front end | `frontend.py` | driver with 15 ps raised-cosine edges, channel and CTLE by FFT over one pattern period, limiter in time | from the parts above |
| error rate | `ber.py` | per bit Q(m_left / s_left) + Q(m_right / s_right), averaged over the pattern and over 16 SJ phases | from the parts above |

The phase law is measured on the lane's own bias, DAC, reset path and ring, which is the circuit
of the ring bench. Its five cases each put the edge at another ring position (gaps of 2 to 6 UI),
so a position where a late edge is no longer recalled shows up in the law at that offset.

## Error rate and jitter tolerance

For every bit of the repeated pattern the model takes the sampling instant from the gated ring,
driven by the jittered rising edges at the sampler inputs, and the margins to the data changes on
either side of the bit's run. The margins are shrunk by half the sampler aperture and moved by the
threshold band through the waveform's slope at each crossing. The random jitter of the crossing and
of the resetting edge (0.6 ps rms each, the specification's figure) gives the rms s of each
margin, including the part of the reset's jitter that the phase law passes on. Sinusoidal jitter
moves every edge by (A/2) sin(2 pi f t + theta), and the rate is averaged over theta. The ring's
frequency error is +0.5 % and -0.5 % in turn, and the worse rate is kept.

The jitter tolerance is the largest A that keeps the estimated rate at or below 1e-12, found by 20
bisection steps up to 2 UIpp. Every rate and tolerance is an estimate, and the bench prints the
assumptions beside it. No rate has been shown in simulation: a transistor run of a few hundred bits
says nothing about 1e-12.

## Training on the model

The model bench writes a plant file (`tests/cases/plant_<corner>.json` holds the recorded ones)
with the ring tuning, its supply and temperature slopes, the front end's wake time and a table of
the estimated error rate for each boost code against the ring's frequency error. The logic
testbench (`tb/`) reads it: clk250 runs at the plant's frequency for the codes on the pins, data
edges pull the ring to 1 GHz while rst_en is high and the error is within 3.8 %, and the words
carry PRBS7 or PRBS31 with bit errors drawn at the table's rate. `make plants` records the plant
files of all four corners, and `make logic` runs the logic bench on them.

## Limits of the model

- The limiter is symmetric, so the model has almost no duty-cycle distortion. The transistor data
  path has 2.1 to 2.4 ps between its falling and rising edges (review_data_dcd).
- Past the measured offsets (+-0.3 UI) the phase law goes on as a line.
- The ramped transfer of the limiting amplifier switches a few mV off zero because of lag and
  self-heating, so only its saturated ends are used.
- The DAC's 30 ns settling in the plant is the DAC's design target, and the 3.8 % lock range is
  0.5 UI over PRBS7's longest gap of 13 UI. No block run of the model bench measures either.
