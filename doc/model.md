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
| ring tuning | `ring.py` (`RingTuning`) | f(band, code) linear in code between the points of each band, times (1 + kv dvcc / 100)(1 + kt dT / 100) | free-running ring at points of every band, at vcc + 5 % and at +50 C (the recorded plant files are still scaled, see Ring tuning) |
| sampling phase | `ring.py` (`PhaseLaw`, `GatedRing`) | phase of the first sample after a reset against the edge's offset from the ring's own expectation, straight between the measured offsets; later samples at phase_1 + delta1 + (n - 1) d | ring bench circuit at the chosen code, five resets with the edge 0.3 and 0.15 UI early, on time, 0.15 and 0.3 UI late |
| front end | `frontend.py` | driver with 15 ps raised-cosine edges, channel and CTLE by FFT over one pattern period, limiter in time | from the parts above |
| error rate | `ber.py` | per bit Q(m_left / s_left) + Q(m_right / s_right), averaged over the pattern and over 16 SJ phases | from the parts above |

The phase law is measured on the lane's own bias, DAC, reset path and ring, which is the circuit
of the ring bench. Its five cases each put the edge at another ring position (gaps of 2 to 6 UI),
so a position where a late edge is no longer recalled shows up in the law at that offset.

## Ring tuning

The ring stage has a coarse band of two bits that switches its delay capacitance (band 0 fastest,
band 3 slowest), and the DAC has a single range, ictl = 768 + 3 x code DAC fingers for codes 0 to
255. Because the bands differ in capacitance, the model keeps one curve of frequency against code
for each band and relates no code of one band to a code of another.

`RingTuning(band_points, vcc_pct_per_pct=0.0, temp_pct_per_c=0.0)` takes a map from band (0 to 3)
to two or more (code, hz) points. The frequency is linear in code between the points and goes on
as a line beyond the end points. It must fall as the code rises, and a point set that runs out to
zero before code 255 is refused, as are unknown bands, codes outside 0 to 255 and any value that
is not a finite number.

| name | what it gives |
|---|---|
| `BANDS`, `CODES` | (0, 1, 2, 3) and 256 |
| `frequency(band, code, vcc_pct=0.0, temp_c=0.0)` | free-running frequency in Hz, with vcc moved by vcc_pct % and the temperature by temp_c degrees |
| `code_for(target_hz)` | (band, code) that the logic's search keeps for target_hz |
| `nearest_code(band, target_hz)` | the code of one band nearest target_hz |
| `bands()` | the bands present, in order |
| `to_plant()`, `from_plant(ring)` | the plant file's ring entries, and the tuning from a ring section |

`code_for` follows the logic's search. It takes the first band whose code 255 is at or below
1,950/2,048 of the target (0.952 GHz for 1 GHz), else the slowest band, and its nearest code. When
that code is more than 6 counts (0.29 %) slow and a faster band is present, it takes the nearest
code of the band before, as the logic's fallback does. The logic decides on whole counts, so
within a count of the 1,950 limit the two may pick different bands.

The plant file's ring section holds the tuning and the plant's own two entries:

```json
"ring": {
  "band_code_hz": {"0": [[0, 1.464e9], [240, 1.121e9], [255, 1.098e9]], "1": [...], "2": [...], "3": [...]},
  "vcc_pct_per_pct": 0.0036,
  "temp_pct_per_c": -0.0709,
  "settle_ns": 30.0,
  "lock_pct": 3.846
}
```

Every band's points are listed in rising code order. The logic testbench's plant reads this
section with `from_plant` and refuses a file that lacks any of the four bands.

The plant files in `tests/cases/` are recorded by the model bench at each corner (`make plants`)
from its own held ring runs of the schematic. Each band's curve holds the codes that the fit ran
(code 255 and one or two codes near 1 GHz in the chosen band) and each band's line through them.
The table gives each band from code 0 to code 255 and the band and code that `code_for` keeps for
1 GHz, read from those files (model).

| corner | band 0 | band 1 | band 2 | band 3 | 1 GHz at |
|---|---|---|---|---|---|
| tt | 1.417 to 1.055 GHz | 1.264 to 0.915 GHz | 1.105 to 0.787 GHz | 1.004 to 0.706 GHz | band 1 code 193 |
| ss_hot | 1.126 to 0.905 GHz | 1.016 to 0.800 GHz | 0.904 to 0.700 GHz | 0.827 to 0.633 GHz | band 0 code 146 |
| ss_cold | 1.332 to 1.051 GHz | 1.186 to 0.907 GHz | 1.042 to 0.774 GHz | 0.940 to 0.691 GHz | band 1 code 170 |
| ff_cold | 1.702 to 1.155 GHz | 1.509 to 0.985 GHz | 1.321 to 0.838 GHz | 1.194 to 0.747 GHz | band 2 code 171 |

The code-0 ends are the fit's extrapolation, not runs. The stage's band ends run from their own
held operating points are in Gated ring stage (Frequency range).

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
with the ring tuning of every band, its supply and temperature slopes, the front end's wake time
and a table of the estimated error rate for each boost code against the ring's frequency error.
The logic testbench (`tb/`) reads it: clk250 runs at the plant's frequency for the band and code
on the pins, data edges pull the ring to 1 GHz while rst_en is high and the error is within
3.8 %, and the words carry PRBS7 or PRBS31 with bit errors drawn at the table's rate. `make plants`
records the plant files of all four corners, and `make logic` runs the logic bench on them.

## Limits of the model

- The limiter is symmetric, so the model has almost no duty-cycle distortion. The transistor data
  path has 2.1 to 2.4 ps between its falling and rising edges (review_data_dcd).
- Past the measured offsets (+-0.3 UI) the phase law goes on as a line.
- The ramped transfer of the limiting amplifier switches a few mV off zero because of lag and
  self-heating, so only its saturated ends are used.
- The DAC's 30 ns settling in the plant is the DAC's design target, and the 3.8 % lock range is
  0.5 UI over PRBS7's longest gap of 13 UI. No block run of the model bench measures either.
