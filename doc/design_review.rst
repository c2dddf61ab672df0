Design review
=============

The lane plan was reviewed before any design work, and a second set of cases came from a later
reading of the plan and the specification. Each row gives the failing case, its severity, the fix
as built (or the reason there is none yet) and the test or run that covers it. Where the part
that carries the fix is not built yet, the row says so and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - rst went to all nine stages, so the replica reset itself. rst then fell 0.6 to 0.75 UI after
       it rose, a runt of about 0.1 UI reached two phases with an early input edge, and a missed
       latch held rst high for up to 13 UI.
     - high
     - The replica stage's rst pins are tied to the delay-path level inside ``rxor``'s path, and a
       dummy stage-input load on the rst net keeps the eight ring stages matched.
     - The lane bench prints every rst width (``rst_width_min_ui``, ``rst_width_max_ui``). The ring
       bench's sweep of the edge over +-0.5 UI is not built yet.
   * - DR2
     - Sampler data through emitter followers left the clock pair of the sampler no Vce at
       vcc = 2.375 V and -40 C.
     - high
     - ``ddist`` ends in four collector-output buffers that drive the sampler data pins at collector
       level. Only the toggle branch has a follower.
     - The lane bench prints the least Vce of any conducting HBT (``vce_min_v``). Only the typical
       corner is run so far.
   * - DR3
     - With two capture groups and the full chain on the sampler with most margin, the divider's
       delay put the slow-corner capture on the next change of samplers 0 and 8, unseen by the
       bench.
     - high
     - Four capture groups of four samplers, two taps four stages apart, the full chain on sampler
       0.
     - The lane bench prints the capture margin of all 16 chains at their pins
       (``capture_margin_min_ps``).
   * - DR4
     - With data on the line every code within 3.8 % of 1 GHz read 2,048 counts, so acquisition
       ended anywhere in that span. With pd asserted rst floated and half-selected every mux.
     - high
     - ``rxor`` takes ``en`` (rst_en), which holds rst at the delay-path level with its bias on, and
       sits on the always-on bias line. The sequencer that drives it low in FACQ and IDLE is part of
       the logic, which is not built yet.
     - A logic bench case that acquires with PRBS7 on the line (not built yet, pending).
   * - DR5
     - The corner spread of about 1.6:1 at one code did not fit a 7-bit DAC with steps of at most
       0.4 %, so a healthy lane timed out at some corner.
     - medium
     - An 8-bit DAC on a pedestal of about 250 steps, two bands that overlap.
     - The lane bench measures the ring at both ends of both bands and prints the chosen band, code
       and frequency. The corner table of codes comes with the ring bench (pending).
   * - DR6
     - In power-down the follower sources of ``ddist`` saw 1.7 to 1.8 V with little base drive, and
       the CTLE tail collector floated to 2 V.
     - medium
     - pd pulls ``vbfe`` to vss, which takes the front-end bases to their emitter level, and the
       follower sources have emitter degeneration and a series resistor.
     - An operating point in power-down at ff_cold and ss_cold (not built yet, pending).
   * - DR7
     - A divider input on one ring stage alone added about 0.034 UI to that stage.
     - medium
     - Every ring stage carries one ``cml2cmos`` input. Two feed ``div4`` and six are equal loads.
     - The ring bench's phase-spacing figure (pending).
   * - DR8
     - The rst net (about 300 fF a side) driven from 4 mA settled in 30 to 46 ps and never settled
       in the 1010 preamble.
     - medium
     - ``rxor`` ends in emitter followers of about 3 mA a side.
     - The rst width printed by the lane bench.
   * - DR9
     - The thirteenth bit after a reset used 0.38 UI of the half eye before any data-dependent
       jitter, and duty-cycle distortion was in no budget.
     - medium
     - A design target of +-0.04 UI for the static phase, a duty-cycle line of 0.02 UI and a CTLE
       range of 12 dB.
     - The model's jitter-tolerance rows (the model is not built yet, pending).
   * - DR10
     - PRBS31 has rising edges 59 UI apart, past the free-run budget.
     - low
     - The lane is rated for data whose rising edges are at most 13 UI apart. PRBS31 serves the
       logic and the model.
     - The datasheet's rating and a model run of PRBS31 (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R2-1
     - If each capture group divided on its own tap edge, a release of rstb between group 0's edge
       and group 1's started group 0 a frame late, which scrambled the 64-bit word in about three
       starts of four.
     - high
     - ``div4`` divides once, on group 0's edge, with the release of rstb synchronised to that edge
       through two flops, and the other groups copy group 0's state in order, so every group
       starts in the same frame.
     - ``benches/capture.py`` released rstb at 8 times over 0.875 ns at tt and at 2 times at
       ss_cold, ff_cold and ss_hot. Every run kept all four groups in one frame.
   * - R2-2
     - The ring frequency is never corrected after training, so a later supply rise of 5 % and a
       temperature change move the ring by about 1.4 % on top of the 0.3 % that acquisition leaves.
     - medium
     - Not built yet. The logic must keep counting clk250 while rst_en is low in IDLE and step the
       kept DAC code towards 2,048 counts, so that waking needs no retraining.
     - A run that trains and then moves vcc and temperature (pending with the logic).
   * - R2-3
     - An eight-stage ring with one crossing can carry three edges, runs near 3 GHz from such a
       start, and no port clears it.
     - medium
     - Not fixed. The ring has no clear input. A clear that holds one stage's rst high for more
       than 16 UI would leave exactly one edge, but it needs a separate rst for that stage.
     - ``benches/ring_char.py`` started the ring with three edges at tt. With rst held it ran at
       2.97 GHz, and the data resets of the preamble cleared it to 1.000 GHz within 1.3 ns. One
       case proves nothing in general, so the case stands in ``signoff/pending``.
   * - R2-4
     - At vcc = 2.625 V and 125 C a follower with its base at vcc puts about 1.8 V on its current
       source, above the 1.6 V limit, and no run covers that condition.
     - medium
     - Every follower current source (``ddist``, ``clkbuf``, ``rxor`` and the replica's hold levels
       in ``lane.sp``) has a series resistor between the follower's emitter and the source's
       collector, sized at 2.625 V and 125 C.
     - Operating points of the front end, the sampler and clock buffer, and the ring blocks at
       2.625 V and 125 C stay under 1.5 V (largest 1.48 V, ``la`` and ``ddist`` tails). The
       lane-level run at that condition is not built yet and stands in ``signoff/pending``.
