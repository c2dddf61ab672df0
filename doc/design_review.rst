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
     - The lane bench prints every rst width (``rst_width_min_ui``, ``rst_width_max_ui``): 0.97 to
       1.09 UI over the four corners. The ring bench's sweep covers +-0.3 UI, not +-0.5 UI.
   * - DR2
     - Sampler data through emitter followers left the clock pair of the sampler no Vce at
       vcc = 2.375 V and -40 C.
     - high
     - ``ddist`` ends in four collector-output buffers that drive the sampler data pins at collector
       level. Only the toggle branch has a follower.
     - The lane bench prints the least Vce of any conducting HBT (``vce_min_v``). At ss_cold it is
       0.239 V in stage 2's load-delay tail (xqdt), and 0.222 to 0.286 V at the other corners in
       the toggle and rxor (lane bench at every corner, schematic), under the 0.4 V floor of the
       HBT model range (review_rst_tail_vce and review_toggle_vce in ``signoff/pending``). No
       sampler clock pair is among them.
   * - DR3
     - With two capture groups and the full chain on the sampler with most margin, the divider's
       delay put the slow-corner capture on the next change of samplers 0 and 8, unseen by the
       bench.
     - high
     - Four capture groups of four samplers, two taps four stages apart, the full chain on sampler
       0.
     - The lane bench prints the capture margin of all 16 chains at their pins
       (``capture_margin_min_ps``). With taps chosen at tt the margin at ss_hot was 17.1 ps of hold
       on chain 0. The divider now sits on phases 2 and 6, and the least margin is 321.9, 205.8,
       283.7 and 195.9 ps at tt, ss_hot, ss_cold and ff_cold (lane bench at every corner,
       schematic).
   * - DR4
     - With data on the line every code within 3.8 % of 1 GHz read 2,048 counts, so acquisition
       ended anywhere in that span. With pd asserted rst floated and half-selected every mux.
     - high
     - ``rxor`` takes ``en`` (rst_en), which holds rst at the delay-path level with its bias on, and
       sits on the always-on bias line. The sequencer (``rtl/seq.sv``) holds it low in FACQ and IDLE.
     - The logic bench (``tb/run.py``, Icarus, case 2) acquires with PRBS7 on the line on the tt and
       ss_hot plant files, and the plant pulls the ring to 1 GHz whenever rst_en is high. Both land
       within 0.3 % (see the README's Logic results for the codes). The fault
       ``tests/faults/logic_rst_en_counting.patch`` raises rst_en while acquisition counts, and the
       bench then fails (codes 3.8 % off that read 2,048 counts).
   * - DR5
     - The corner spread of about 1.6:1 at one code did not fit a 7-bit DAC with steps of at most
       0.4 %, so a healthy lane timed out at some corner.
     - medium
     - An 8-bit DAC on a pedestal of about 250 steps, two bands that overlap.
     - The model bench (``benches/lane.py model``) measures band 1's ends and the ring at the code
       nearest 1 GHz at every corner, and the logic trained on that model prints the band, code and
       count it found (README, Model results). At ff_cold 1 GHz lies beyond band 1 code 255 and
       the logic raises facq_timeout (review_ring_range in ``signoff/pending``).
   * - DR6
     - In power-down the follower sources of ``ddist`` saw 1.7 to 1.8 V with little base drive, and
       the CTLE tail collector floated to 2 V.
     - medium
     - pd pulls ``vbfe`` to vss, which takes the front-end bases to their emitter level, and the
       follower sources have emitter degeneration and a series resistor.
     - ``benches/ratings.py power_down`` (``make ratings``), the whole lane held with pd asserted
       (schematic). At ff_cold and ss_cold every off HBT stays within BVcbo (largest Vcb 2.598 and
       2.340 V, bias xqfe), and the off front-end tails see 1.90 to 2.01 V with their bases at the
       emitter. The replica hold level's tail (xqhold_a in ``lane.sp``) conducts at 2.195 and
       1.877 V of Vce, above the 1.6 V of the model card (review_hold_level_vce in
       ``signoff/pending``).
   * - DR7
     - A divider input on one ring stage alone added about 0.034 UI to that stage.
     - medium
     - Every ring stage carries one ``cml2cmos`` input. Two feed ``div4`` and six are equal loads.
     - The ring bench's phase-spacing figure (``phase_spacing_dev_ui``): 0.022, 0.021, 0.019 and
       0.027 UI at tt, ss_hot, ss_cold and ff_cold with the divider on phases 2 and 6 (ring bench,
       schematic).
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
     - The model bench's jitter tolerance at 100 and 200 MHz (``sj100_uipp``, ``sj200_uipp``) with
       the budget of the worst bit printed beside it (README, Model results).
   * - DR10
     - PRBS31 has rising edges 59 UI apart, past the free-run budget.
     - low
     - The lane is rated for data whose rising edges are at most 13 UI apart. PRBS31 serves the
       logic and the model.
     - The model bench estimates the error rate of a 16,377-bit stretch of PRBS31 that holds the
       59 UI gap, at 0.3 % frequency error (``prbs31_log10_ber``, README, Model results). The
       datasheet's rating is not written yet (pending).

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
     - In IDLE the logic keeps counting clk250 with rst_en low and steps the kept DAC code by one
       towards 2,048 counts after every window more than one count off (``rtl/facq.sv``).
     - The logic bench (case 5) and the model bench's training run raise vcc by 5 % and the
       temperature by 50 C in the plant while idle, with the ring's slopes measured on the
       transistor ring, then wake. The wake time and the code after tracking are in the README's
       Model results.
   * - R2-3
     - An eight-stage ring with one crossing can carry three edges, runs near 3 GHz from such a
       start, and no port clears it.
     - medium
     - Fixed by the ring clear of R3-3.
     - ``benches/ring_clear.sp`` (R3-3).
   * - R2-4
     - At vcc = 2.625 V and 125 C a follower with its base at vcc puts about 1.8 V on its current
       source, above the 1.6 V limit, and no run covers that condition.
     - medium
     - Every follower current source (``ddist``, ``clkbuf``, ``rxor`` and the replica's hold levels
       in ``lane.sp``) has a series resistor between the follower's emitter and the source's
       collector, sized at 2.625 V and 125 C.
     - ``benches/ratings.py running`` (``make ratings``), the whole lane running at 2.625 V and
       125 C with ff and tt models (schematic). The follower sources stay under 1.6 V, and in
       steady state the ring's element tails reach 1.560 to 1.575 V with ff models. The largest
       Vce of a conducting HBT is 2.308 V (ff) and 2.302 V (tt), in rxor's hold source (xqht) as
       rst_en rises, then stage 0's clear device (xqcl) as clr falls (2.21 and 2.26 V), and the
       replica hold level's tail at 2.18 V (review_switch_off_vce and review_hold_level_vce in
       ``signoff/pending``).

Third review
------------

The first lane in transistors was run on a clean clone and in scratch copies, and its netlists were
read, which gave the cases R3-1 to R3-7. The repairs changed ports and added a leaf, so the changed
plan was read once more by one fresh reviewer before it was built. That reviewer's findings (F1 to
F9) follow the table, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R3-1
     - The bias line loop had no defined start. Powered up over 1 ns with 130 uA of base load on
       each line, vbcml took about 50 ns and overshot to 1.16 V, and in a power-up of the whole
       lane it settled at 1.19 V with 227 mA from vcc. vbfe sat behind a PMOS switch with a
       110 kohm gate that discharged for about 200 ns.
     - high
     - The bias block was rebuilt around a comparator loop. A replica unit tail (collector on vdd,
       so it heats like a running tail) is compared with iref across five unit resistors by a
       cascoded PMOS comparator, whose integrator starts near its working point from a preset
       node. vbcml and vbfe each have their own follower, bleed and decoupling (6.1 and 5.4 pF),
       and vbfe is a mirror copy that draws nothing from the loop. pd pulls the vbfe follower's base
       down through an npn and the line through an NMOS that stays under 1.26 V. A watch on the
       drive mirror clamps the integrator when it winds up during a slow ramp. The 110 kohm gate
       and its switch are gone.
     - ``benches/bias.sp`` at every corner. 1 ns ramp: vbcml within 1 % in 10.05, 19.55, 19.55 and
       12.65 ns (tt, ss_hot, ss_cold, ff_cold), overshoot 0.40, 0.00, 0.05 and 1.14 %. 1 us ramp:
       within 1 % at the end of the ramp, overshoot 0.11 to 0.22 %. Wake: vbfe within 1 % in 4.4
       to 17.0 ns, vbcml moves 0.36 to 0.43 %. A 0.3 V, 1 GHz square wave through 1 pF moves the
       lines by at most 0.02 %. Unit tail error 0.02 to 1.21 %. The ff_cold overshoot is 0.14 %
       over the 1 % target and stands in ``signoff/pending``.
   * - R3-2
     - Each DAC cell gate charged through a minimum transmission gate into tens of pF, so ictl
       settled in 0.1 to 0.5 us and overshot from a cold start.
     - high
     - The DAC drives its cells' common gate line from a 130-finger copy of the reference, with a
       start helper that pulls the line while the cells carry less than 7 % of their current and
       then lets the diode settle it from below. The output is precharged until a scaled copy of
       the ring bias diode trips, and each code line steers its cells between the output and a
       regulated dump, so no code change moves the gate line. The lane bench holds d[7:0] at 0
       until 20 ns and releases the clear at 55 ns.
     - ``benches/dac.sp`` (deck bench, hand runs at every corner): power-up to 1 % in 17.1, 27.9,
       29.6 and 9.7 ns (tt, ss_hot, ss_cold, ff_cold) from below (at most 0.01 steps over);
       full-scale steps in 20.9 to 26.2 ns; one-code steps in 0.47 to 2.49 ns; largest step
       0.388 to 0.389 % (tt, ss_hot, ff_cold). Open in ``signoff/pending`` (review_dac_settling):
       one-code changes kick ictl by 2.1 to 2.9 steps, the step sweep at ss_cold did not
       converge, and the DAC draws 0.71 to 0.80 mA of its own against 0.3 mA.
   * - R3-3
     - Nothing emptied a ring that started with three edges or with its tuning pairs latched, and a
       free-running ring gave the lane no static state.
     - high
     - ``ring_stage`` has a clear port (``clr``, CMOS) in all nine copies. In the active copy (ring
       stage 0) clr high steers the mux tail's 0.5 mA through 2 kohm into mn instead of into the
       mux, which fixes the stage's output, so the other seven stages follow and the ring holds
       no edge. Stages 1 to 7 and the replica tie clr to vss and carry the same devices, and the
       rst net is unchanged. On release exactly one edge starts. The mux capacitors were trimmed
       (3.37 to 3.06 um), so the ring at 300 uA of ictl runs 0.16 % slower than before the clear
       and the latch-and-mux delay is 0.39 % shorter (tt).
     - ``benches/ring_clear.sp`` at every corner starts with three edges and latched tuning pairs
       at 0.6 mA of ictl: held_edges 0 at all four corners, one edge after release (0.989, 0.785,
       0.867 and 1.218 GHz at tt, ss_hot, ss_cold and ff_cold at 300 uA), phase 0 and 8 of the
       cleared stage within 0.6 ps of the other stages' mean spacing.
   * - R3-4
     - Range. 1 GHz lies outside band 0 at ss_hot and ff_cold, and band 1 latches the tuning pairs.
     - high
     - Carried into the fourth review (R3-4 there).
     - ``signoff/pending`` (review_ring_range).
   * - R3-5
     - Recall window. A data edge 0.3 UI late is not corrected at the stage that holds it.
     - high
     - Taken into R4-1 of the fourth review.
     - ``signoff/pending`` (review_recall_window).
   * - R3-6
     - The lane bench started from a first guess built from four parts, two of which timed out, and
       a power-up run stopped on a NaN in an HBT's self-heating. A print step of 4 ps capped every
       step, so a held lane ran only about 2 times faster.
     - medium
     - The lane bench starts as the chip does (Block interfaces, Start sequence): supplies from
       0 V over 1 ns with uic and no ``.ic`` or ``.nodeset``, clr high and the DAC code at 0, the
       code at 20 ns, the clear released at 55 ns, then the preamble. The NaN came from Newton
       iterates that drove an HBT far into reverse, where the kit's VBIC equations take a power of
       a negative number (Design failures, Lane). Steps of 5 and 10 ps failed and 2 and 3 ps held
       through the whole run, so the held lane runs at 3 ps too and the bench prints the CPU time of
       the start apart from the data's. Long held steps followed by short ones failed in the ring
       search. The 3 ps run was checked against a 2 ps run.
     - The lane bench at tt under ``signoff sim`` (band 0 code 212, boost 2) went through with a
       2 ps largest step (3,554 s of CPU) and with 3 ps (1,659 s for the start, 924 s for the data),
       with the same bits and eyes of 367.5 and 366.6 mVppd. The bench now uses 3 ps. Both stand
       against 15 minutes in ``signoff/pending`` (lane_cpu). The start, tried once at ss_cold and
       ff_cold at the ends of band 0 (hand runs), went through with the bias lines and ictl
       settled at the clear release (Design failures, Lane).
   * - R3-7
     - ring_rst_load was defined in a level file that signoff never reads as a cell, three blocks
       carried unused ports, and the sampler output dipped to 46 % of its swing on an unchanged bit.
     - low
     - ``rst_load`` is a leaf of its own and is listed. cml2cmos lost vb, ctle lost vdd and ringbias
       lost vcc. The dip is the master latch being pulled towards a new data value that arrives in
       the tail of the aperture: the 0.27 V clock swing steers the master's tail slowly, so the
       track pair still carries part of the current while the hold pair regenerates, and the slave,
       transparent by then, passes the dip to the output before the master recovers.
     - The lane bench prints the least held share of every sampler output
       (``sampler_held_min_frac``) and the converter output transitions that no bit change explains
       (``converter_glitches``): 0.57 and 0 in the hand run at tt (band 0 code 219, boost 2).
   * - R3-8
     - Found in the lane start. When en (rst_en) rose, rxor's hold source turned off before its xor
       tail turned on, so xp and xn were both high and rstp and rstn level for about 0.1 ns, which
       half-selects every mux in the ring.
     - medium
     - Both tail bases in rxor now turn on through 4 um gates and off through 20 kohm, so the two
       tails overlap for about 0.5 ns and rst never passes through the level state.
     - Lane bench waveforms at the rst_en edge (diagnostic run at tt).
   * - R3-9
     - Found in the lane at tt. The data path from the ddist split held no copy of the reset path
       (13.9 ps to the sampler pins against 25.9 ps to rst), so every sampler clock edge fell within
       0.1 to 0.2 UI of a data transition, and the first sample after a reset came 0.85 to 0.92 UI
       after the rising edge (22 errors in 176 bits, band 0 code 219, boost 2).
     - high
     - ddist copies the toggle's clock-to-output and the rxor's xor stage for stage between its
       predriver and delay buffer, and about 38 fF on the xor copy's load stands for the rst driver
       (Design failures, Lane). ddist draws 2.5 mA more, 17.5 mA against the 14 mA of its first
       sizing target. The change was read by one fresh reviewer before the lane ran with it
       (G1 to G7 below).
     - ``benches/data_path.sp`` (deck bench, hand runs): t_dd - t_rg of 12.45, 14.08, 13.97 and
       10.51 ps (tt, ss_hot, ss_cold, ff_cold) against 12.5 ps at tt from the lane run. The lane
       bench at tt under ``signoff sim`` (band 0 code 212, boost 2): 0 errors in 176 bits, first
       sample after each reset 0.47 to 0.55 UI after the rising data edge, eye 366.6 mVppd.
   * - R3-10
     - Found in the lane at tt. The run ended 2 ns after the last bit reached the pads, before the
       chain had shown the data, and the first capture after rstb held the divider's reset state,
       so the chain compared 7 bits with 3 errors.
     - medium
     - The lane run goes on for 4 ns after the last bit.
     - The same lane run: 0 errors in 10 bits at the chain.

Findings on the changed plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - What was done
   * - F1
     - A 1 mA clear source with its collector on mn ran at 1.65 to 2.09 V of Vce, where its base
       current reverses, and drove qm1 into saturation while the delay path also pointed at mn.
     - high
     - The clear takes the mux tail's own current through 2 kohm, so nothing is added on top.
       Conducting HBTs of the cleared stage stay within 0.375 to 1.455 V of Vce over the corners
       (the low end is the two-level tail at ss_cold, which stands in ``signoff/pending`` as review_rst_tail_vce).
   * - F2
     - An sg13_lv NMOS pulling the vbfe follower's base, which sits at 1.69 to 1.95 V, would exceed
       its 1.26 V rating.
     - high
     - pd pulls the vbfe follower's base down through an npn, and the NMOS on the line itself stays
       under 1.26 V at every corner (R3-1).
   * - F3
     - A PMOS start-up injector from vdd cannot raise the loop node above vdd and its drain diode
       would make a second operating point.
     - medium
     - The start needs no injector: the comparator's integrator starts near its working point from
       a preset node, and a watch on the drive mirror stops wind-up (R3-1).
   * - F4
     - The bias loop alone has one operating point at every corner, so the 1.19 V lane state needs
       a source outside the block, which a start-up cannot remove.
     - medium
     - The lines now have their own decoupling and bleed, and a 0.3 V, 1 GHz square wave through
       1 pF moves them by at most 0.02 % (R3-1).
   * - F5
     - DAC steps downwards were slow and came from above, and scaled switches fed charge through
       to ictl.
     - medium
     - The rebuilt DAC (R3-2) steers cells between the output and a regulated dump, so steps down
       settle in 0.55 to 2.49 ns for one code, and full-scale steps in 20.9 to 26.2 ns. The switch
       charge still kicks ictl by 2.1 to 2.9 steps on a one-code change, which stands in
       ``signoff/pending`` (review_dac_settling).
   * - F6
     - The bench applied the code from time 0 and released the clear at 32 ns, before the DAC could
       settle.
     - medium
     - The bench holds d[7:0] at 0 until 20 ns and releases the clear at 55 ns.
   * - F7
     - The logic has no clr output.
     - low
     - The logic must set clr while rst_n is low and release it in BIAS after ictl has settled. It
       is part of the logic, which stands in ``signoff/pending``.
   * - F8
     - The off clear devices slowed every stage by 3.7 % (0.038 UI a stage).
     - medium
     - The mux capacitors were trimmed. The stage is now within 0.16 % of its frequency and
       0.39 % of its latch-and-mux delay from before the clear.
   * - F9
     - The port changes did not list every instance.
     - low
     - Every instance in ``ring.sp``, ``lane.sp`` and the block benches was changed. The stand-in
       ``benches/standin/cml2cmos.sp`` still has vb.

Findings on the data-path replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One fresh reviewer read the change of R3-9 (the ddist netlist, the deck bench and the lane bench's
longer run) against Reset and sampling phase and the ddist row of the plan. It ran no simulation
(its one allowed deck run stopped because the deck was not yet in its copy), so its figures are
hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - What was done
   * - G1
     - The new deck was not in the reviewer's copy of the change.
     - high
     - ``benches/data_path.sp`` is committed with the change.
   * - G2
     - The first version added 0.1 UI to aim at the middle of one run's error-free window, which
       put the first sample after a reset near 0.42 UI, on the phase row's floor. The window's late
       side comes from later samples of a run landing 0.10 to 0.25 UI after the first, a ring
       error that one data delay can't serve.
     - high
     - The extra 0.1 UI was dropped. The replica aims at 0.50 UI for the first sample (t_dd - t_rg
       of 12.45 ps against 12.5 ps at tt). The later samples' spacing stays in ``signoff/pending``
       (review_phase_spacing, review_late_edge).
   * - G3
     - The capacitor on the xor copy's load makes part of the replica an RC, which moves by about
       20 % over the corners, while the rst driver it stands for is a follower into mostly fixed
       wire capacitance. The delay buffer and sampler buffers are not clkbuf copies.
     - high
     - The capacitor went from about 62 to 38 fF when the 0.1 UI was dropped. A follower copy can't
       sit in front of the delay buffer (a third Vbe at 2.375 V and -40 C). t_dd - t_rg spreads
       3.6 ps over the corners (data_path hand runs), and whether that tracks t_lp + t_cb is for
       the ring bench's phase rows, which stand in ``signoff/pending``.
   * - G4
     - The copied two-level stacks leave about 0.31 to 0.33 V on their tails at ss_cold, as the
       toggle and rxor do themselves.
     - medium
     - Open with the other two-level tails in ``signoff/pending`` (review_rst_tail_vce).
   * - G5
     - The off dummy devices of the toggle copy left their emitter nodes floating.
     - medium
     - Their emitters now sit on vcc, so they stay off with no floating node. The deck at ss_hot,
       which had stopped at its operating point with a singular matrix at those nodes, then ran.
   * - G6
     - The deck prints the difference of two delays, not the phase, and leaves out early and late
       edges, mismatch and 1-UI bits. The falling data delay is about 2.2 ps shorter than the
       rising one.
     - medium
     - The phase rows belong to the ring bench, which stands in ``signoff/pending``. The duty-cycle
       difference is listed there (review_data_dcd).
   * - G7
     - ddist now draws 17.5 mA against its 14 mA line, and the 4 ns tail lengthens the lane run.
     - low
     - Recorded under R3-9. The lane at tt now takes 20.96 pJ/bit (20.59 before the change, at
       code 219) and 2,603 s of CPU with a 3 ps largest step (README).

Fourth review
-------------

The lane at tt was run on a clean clone, its netlists were read, and a pulse deck on the project's
own ring (rst from pulse sources through 3 mA followers, 75 resets at the lane's spacings, tt and
ss_cold) gave the cases R4-1 and R4-2. R3-4 and R3-5 are carried here. p is how long the ring's
edge had been at the input of the stage that fires first when rst rises, e1 the time from rst
rising to that stage's output crossing and s1 the spacing from there to the next stage's, all in
UI. The new stage changed the architecture, so its plan and window budget were read
by one fresh reviewer before it was built. That reviewer's findings (S1 to S12) follow the table.
The budget as built, with the ring bench's figures, is in Design failures (Gated ring, Phase
rows).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R4-1
     - The stage that rst resets corrected half of an edge's offset: e1 = 0.686 - 0.43 p at tt
       (slope -0.52 at ss_cold), so an edge 0.3 UI early sampled at 0.60 to 0.63 UI, and past p of
       0.55 nothing was corrected (this takes in R3-5, late edges). The delay cell's single RC node
       had moved 43 to 57 % when rst rose.
     - high
     - A new ring stage (Gated ring stage): two tuned delay elements, an input latch, a load delay
       of one gate behind rst with its own followers, a hold mux and an output mux. While rst is
       high and ld is low the two muxes hold every stage output in a regenerative loop, and at ld
       the stage whose input had changed loads it from the latch. ddist's data-path replica was
       retuned to the new reset delay. At tt the window reaches 0.25 UI early to 0.27 UI late with
       e1 within 0.06 UI of on time, against the target of 0.04 UI over 0.3 UI. At ss_hot it does
       not close, because c goes on moving through the heavily loaded output mux while rst rises
       (S2, S4). Stands in ``signoff/pending`` (review_recall_window).
     - Stage pulse decks on the ring (scratch, schematic): e1 from 0.527 to 0.408 UI for offsets of
       -0.245 to +0.270 UI at tt, 0.780 to 0.547 UI for -0.104 to +0.289 UI at ss_hot. The lane
       bench at tt (band 1 code 239, boost 2): 0 errors in 176 bits, first sample 0.44 to 0.51 UI,
       inputs can move 14.0 ps earlier and 27.5 ps later. Ring bench (``signoff sim``, sign-off
       set): e1 0.503 to 0.366 UI for offsets of -0.3 to +0.3 UI at tt (0.450 on time), 0.712 to
       0.538 UI at ss_hot (0.614 on time); phase 0.311 to 0.571 UI at tt and 0.614 to 0.850 UI at
       ss_hot.
   * - R4-2
     - A pulse wider than one stage delay held the next stage until rst fell: s1 exceeded the
       free-running delay by 0.109 UI at 1.08 to 1.10 UI of pulse, and the lane's 1.025 to 1.09 UI
       pulses put every later sample 0.07 to 0.11 UI late.
     - high
     - With the new stage the next stage runs on its own delay path once rst falls, so a wide
       pulse no longer holds it. s1 is now short by about 0.05 UI at the lane's widths, because the
       edge that the firing stage sends out through b is steeper than a free-running edge. The lane
       bench prints it as later_sample_offset_min_ui and later_sample_offset_max_ui. Stands in
       ``signoff/pending`` (review_later_samples).
     - Stage pulse decks: s1 minus the free-running delay -0.078 to +0.022 UI for pulses of 0.91 to
       1.16 UI at tt, -0.057 to +0.103 UI at ss_cold. Lane at tt: rst pulses 0.979 to 1.040 UI.
       Ring bench (sign-off set): s1 minus the free-running delay -0.082 to -0.043 UI at tt,
       -0.071 to -0.036 UI at ss_hot and -0.078 to -0.046 UI at ss_cold, with pulses of 0.979 to
       1.030, 0.997 to 1.061 and 0.990 to 1.046 UI. The lane bench's spacing measure on the raw
       file of a clean-clone CI run at tt (band 1 code 239): -0.100 to -0.058 UI over 50 resets.
   * - R3-4
     - Frequency range. 1 GHz lay outside band 0 at ss_hot (0.958 to 0.812 GHz) and ff_cold (1.459
       to 1.183 GHz), band 1 latched the tuning pairs, and the stage's whole range (1.63:1 at tt)
       was short of the corner spread.
     - high
     - Not fixed. The stage's delay capacitors went from 46 to 14 fF and ringbias gives each tuning
       tail 1.1 ictl, so 1 GHz lies in band 0 at ss_hot and in band 1 at tt, but neither band
       reaches 1 GHz at ff_cold, and tt, ss_cold and the 27 C crossings have 2 to 5 % to spare at
       the slow end. A coarse band inside the stage (S7) is the next step. Stands in
       ``signoff/pending`` (review_ring_range).
     - Band ends at every corner and at the crossings in Gated ring stage, Frequency range (stage
       decks, ringbias at 150 ohm). The lane's search at tt with 165 ohm: 1.4081 to 1.2048 GHz
       (band 0), 1.3072 to 0.9790 GHz (band 1). The ring bench at every corner (``make
       ring-bands``): 1 GHz lies in band 1 with 2.0 and 3.6 % to spare at the slow end at tt and
       ss_cold, in band 0 with 2.1 % at ss_hot, and in neither band at ff_cold (1.5812 to
       1.0887 GHz for band 1).
   * - R4-3
     - The clear bench's ring ran 1.8 % slower than the lane's own setup at the same ictl, because
       its stand-in bias line sags under the stages' base current, and the code search restarted
       the 55 ns start for every code.
     - medium
     - The ring bench (``benches/ring.sp``) drives the lane's own bias, dac, ringbias, ring with its
       taps, rst_load, rxor with its replica, toggle and ddist, with the samplers' and the divider's
       input capacitance as kit capacitors, from the held operating point. It measures band 1 at
       codes 0 and 255, each from its own operating point, takes the code on the line through them,
       and runs eight cases (every offset and every ring position once) at that code from a third
       operating point, all with a 3 ps largest step. Its figures and run times are in Ring bench.
       The agreement at band 0 code 255 misses 0.1 % (ring_bench in ``signoff/pending``).
     - Ring bench at tt, band ends only (``make ring-bands``), against the lane's code search on
       the same stage: band 0 code 0 1.4074 against 1.4081 GHz (-0.05 %), code 255 1.2016 against
       1.2048 GHz (-0.27 %), band 1 code 0 1.3063 against 1.3072 GHz (-0.07 %), code 255 0.98003
       against 0.9790 GHz (+0.11 %). The start now holds at all four corners (Design failures,
       Ring bench).
   * - R4-4
     - 1,048 of the lane's 1,639 CPU-s at tt stepped a held lane at 3 ps.
     - medium
     - The lane bench finds the held lane's operating point by ngspice's transient op
       (``optran 0 0 0 50p 60n 0``) with the clear held and the codes applied, then releases the
       clear 5 ns into its transient. Bench currents into the channel's far ends give the pads the
       idle driver's wave during the transient op (Design failures, Lane).
     - Hand run of the lane bench at tt on the earlier stage (band 0 code 212): 0 / 176, 0 / 10,
       366.4 mVppd, 20.97 pJ/bit, the same bits and eye as the start from 0 V, with 232 CPU-s for the
       start against 1,659 s. The lane at tt with the new stage: 205 CPU-s for the start and 1,228 s
       for the data on a loaded machine (``signoff sim``). The start failed at the other corners
       (lane_start_corners in ``signoff/pending``).
   * - R4-5
     - ``make lane`` ended with ``Error 1`` because ``signoff sim`` exits non-zero while
       model_agreement has no figure.
     - low
     - The README's Quick start says what ``make lane`` prints and why it exits non-zero until the
       model prints eye_width_err_pct.
     - README, Quick start.

Findings on the stage with a hold loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reviewer made five scratch runs of its own (the planned output mux and hold mux with the real
rxor and the stage's real loads at tt, ss_hot and ff_cold, and operating points at ss_cold and at
2.625 V and 125 C). Its figures marked as estimates were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - What was done
   * - S1
     - The late-edge bound left out the output mux's data delay t_m. With the measured t_m the
       held stage's c crossed 8.2, 3.8 and 0.6 ps before rst (ss_hot, tt, ff_cold) for an edge
       0.3 UI late, and the hold loop left runts of 32, 25 and 19 % of the swing.
     - high
     - Agreed. The late limit was measured on the ring instead: an output that had started to move
       is pulled back only if c had not come within about 0.1 UI of crossing, which puts the limit
       near p = 0.9 at tt and 0.85 at ss_hot (stage pulse decks). The runt is not a bench figure.
   * - S2
     - With measured gate delays (t_m 0.33, t_b 0.15 UI at ss_hot) the window of the budget was
       empty by 0.16 UI at ss_hot and 0.08 UI at tt.
     - high
     - Partly. The separate gate for clkbuf and tap that would have cut t_m was not added, because
       its 1 mA a stage would have taken the energy past its row (S11). The hold mux runs at 1 mA
       into 300 ohm to speed the loop, and e1 was moved to centre the window at tt. At tt edges
       from 0.25 UI early to 0.27 UI late are recalled with e1 within 0.06 UI of on time; at ss_hot
       the window does not close (Gated ring stage, Recall window).
   * - S3
     - e1 = 0.50 UI could not be built (at least 0.77 UI at ss_hot, 0.67 at tt, est.), so the
       sampling phase would move with it.
     - high
     - e1 is what the stage gives (0.485 UI on time at tt), and ddist's data-path replica was
       retuned to e1 + t_cb - 0.5 UI (13.30 ps against 13.25 ps at tt, ``data_path.sp``).
   * - S4
     - Most of e1 is untuned gate delay, so it does not track the UI over corners (0.77 to 0.63 UI,
       est.).
     - high
     - Agreed, not fixed. The load delay is one untuned gate. On-time e1 is 0.485 UI at tt and about
       0.70 UI at ss_hot, so the first sample at ss_hot lands about 0.2 UI late. No copy of the
       hold and output muxes was put into the data-path replica. Stands in ``signoff/pending``
       (phase rows).
   * - S5
     - With an early edge the stage that fired just before rst could revert and fire twice.
     - high
     - Checked on the ring: for p from 0.1 to 0.9 UI no phase crossed more than once in the 3 UI
       after rst (stage pulse decks at tt and ss_hot).
   * - S6
     - At mid-swing the hold loop goes metastable past ld, and the next stage's latch takes the same
       mid-swing value.
     - medium
     - Partly. The input latch closes on ld, not on rst, so it has one more gate delay to resolve,
       and edges with p of 0.03 UI were still recalled at ss_cold. The metastable width was not
       measured; it stands in ``signoff/pending``.
   * - S7
     - The range does not reach 1 GHz with 5 % to spare at every corner without a coarse band.
     - high
     - Confirmed, not fixed (R3-4).
   * - S8
     - The rst-driven tails and the hold mux tail sit under the 0.4 V Vce floor at ss_cold.
     - medium
     - Partly. The latch and hold mux selects take ld from Nx=2 followers at 0.25 mA, which sit
       higher, and their tails stay at or above 0.40 V. The output mux and load delay tails on rst
       dip to 0.34 and 0.30 V at ss_cold, because rst's high level is set by rxor's driver. Stands
       in ``signoff/pending`` (review_rst_tail_vce).
   * - S9
     - ld had no level, and its followers were in neither e1 nor the current count.
     - medium
     - ld has its own followers (2 x 0.25 mA), counted in the stage current and in e1.
   * - S10
     - rst now carries more pairs a stage, its edges are slow (21.8 / 20.1 ps from 20 to 80 % at
       ss_hot), and the dummy no longer matched a stage.
     - medium
     - ``rst_load`` now holds the load delay pair with its cascodes and loads and the output mux
       select pair, the two rst inputs of the new stage. rxor's driver was not resized, and its b
       capacitors were left because the replica's load outside the stage is unchanged. Stands in
       ``signoff/pending`` (review_rst_driver).
   * - S11
     - The stage current rises by about 2.25 mA, which leaves no room for the fix of S2.
     - low
     - Measured: 5.24 mA a stage at tt with 460 uA of ictl, against 3.11 mA for the earlier stage at
       306 uA, about 48 mW more for nine stages.
   * - S12
     - clr had no place, and the earlier clear saturates on the output mux.
     - low
     - The clear takes the output mux's 1 mA tail through 1 kohm on ckon, with a twin on ckop.
       ``ring_clear.sp`` holds the ring with no edge and releases exactly one at all four corners.

Findings on a wider reset pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loading rxor's b inputs with 88 fF in place of 32 fF widens rst from about 1.0 to 1.16 UI and was
tried as the R4-2 fix of ending rst later. One fresh reviewer read the change, the stage, the ring
bench and its figures at 32, 56, 72 and 88 fF (tt) and 72 fF (ss_hot) before it landed, and ran
no simulation. Its estimates are marked. The change did not land, and rxor keeps 32 fF.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - What was done
   * - W1
     - Not a fix for R4-2. At 88 fF s1 - T runs from -0.031 to +0.051 UI at tt, a spread twice that
       at 32 fF, and e1 + s1 stays near 1.46 to 1.48 UI, so the next stage is released by rst
       falling rather than by its own delay path. The steeper edge through b is still there, and
       s2 may be short in turn (est.).
     - high
     - Agreed. The load stays at 32 fF and R4-2 stays open (review_later_samples). s2 is not a
       bench figure yet.
   * - W2
     - The largest phase gets worse: 0.571 to 0.580 UI at tt against the 0.58 row and the 0.54
       target, and 0.850 to 0.864 UI at ss_hot with 72 fF. The least phase rises only because s1
       then follows e1.
     - high
     - Agreed, so the change did not land.
   * - W3
     - The added delay is an untuned RC of about 10 ps on a 300 ohm node (est.), and the release
       point depends on the untuned e1, so one capacitor set at tt will not hold 0.02 UI over the
       corners; ss_cold may reach +0.05 to +0.15 UI (est., from the stage pulse decks).
     - high
     - Agreed. The ss_cold run of the change is recorded in Design failures, Gated ring.
   * - W4
     - A wider pulse shortens rst's low time to 0.45 to 0.58 UI when an edge comes 0.3 UI early,
       a reset can come before the released stage has fired when two edges move together, the
       pulse width spreads with the pattern (0.05 to 0.084 UI), and start-up pulses grow likelier.
     - medium
     - Noted for any later change of the pulse end. The ring bench has no case with two edges
       moved towards each other.
   * - W5
     - Any such change rewrites the architecture's "1 UI wide" budget and departs from the
       specification's one-UI pulse, which must be recorded as a deviation.
     - medium
     - Not needed while the pulse stays at one stage delay.
   * - W6
     - The rxor comment, S10 and the spacing table would be out of date.
     - low
     - Not needed, the change did not land.
   * - W7
     - Runs before such a change lands: the ring bench at ss_hot and ss_cold with the value chosen,
       a sweep of early edges at every position, a case of two edges 1.4 to 1.7 UI apart at
       ss_hot, the lane at tt, and the clear and data-path decks at every corner.
     - low
     - Taken as the list for the next attempt at R4-2.

Review of the logic
-------------------

The logic as built (``rtl/``, ``doc/logic.md``) and its testbench were read by one fresh reviewer,
who ran the testbench and nine cases of its own in Icarus. Its port list adds clr, rstb and a
ready pin to the architecture's table. The reviewer found clr and rstb sound, and ready sound only
after L2 and L6. Every case below failed on the logic before its fix and passes after it, and each
is now a case of the logic bench (``tb/run.py``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - With band 0 code 255 at 1 GHz the band rule keeps band 0, and a die that cools in idle
       drives the ring past what code 255 can correct. Tracking stopped at the band end with no
       flag, and the lane woke with ready high and the ring 0.7 % fast at -10 C.
     - high
     - Idle tracking crosses bands at the code with the same DAC current (band 0 code 255 to
       band 1 code 85, band 1 code 0 to band 0 code 128). At the ends of the whole range a
       ``range_end`` status bit is raised and IDLE goes to FAIL. Choosing the band by its headroom
       at training was not done, because the range that a 50 C change needs (66 to 120 codes at
       ss_hot) is wider than any headroom one band can keep (review_ring_range).
     - ``case8_band_end``, ``case8_band_end_slow``, ``case8_range_end``
   * - L2
     - clk250 stopping in READY, in the CTLE search, in WAKE or in IDLE was never seen. ready stayed
       high and the checker still showed aligned.
     - medium
     - ``rtl/clock_monitor.sv`` divides clk250 by 16 and carries the top bit through ``sync2``. No
       change within 256 reference cycles while rstb is high raises clk_dead and sends the sequencer
       to FAIL. The checker's snapshot ages out after 63 cycles.
     - ``case7_dead_in_ready``, ``case7_dead_in_ctle``
   * - L3
     - Flags left by an aborted training survived a retrain with forced codes, and IDLE then went
       to FAIL at once.
     - medium
     - Acquisition's flags are cleared when BIAS loads the first codes. IDLE fails only on a dead
       window counted in the current idle period.
     - ``case7_stale_flags``
   * - L4
     - Idle tracking dithered between two codes when one step (up to 0.4 %, about 8 counts) was
       wider than its dead band of one count.
     - low
     - Tracking holds the present code when the code it just left was no nearer 2,048.
     - ``case8_coarse_step``
   * - L5
     - The sequencer's CTLE time-out (8,192 cycles) was shorter than the search's own worst case,
       and the search went on stepping the boost pins in FAIL.
     - low
     - The CTLE time-out is 32,768 cycles against a worst case of 27,792, and an abort input
       freezes the search and acquisition in OFF and FAIL.
     - ``case9_ctle_budget``, ``case7_dead_in_ctle``
   * - L6
     - ready rose in the same cycle as the boost pins moved to the kept code.
     - low
     - After choosing, the search applies the kept code, waits 16 cycles, realigns and counts 64
       error-free words before it reports done, and raises ctle_timeout if that fails.
     - ``case9_ready_after_confirm``
   * - L7
     - Writing the counter-clear bit also cleared enable, so the lane dropped to OFF and lost its
       codes.
     - low
     - A control write with bit 4 set only clears the counters.
     - ``case9_clear_keeps_lane``
   * - L8
     - With the ring far too fast every window saturated, the neighbour check tied and kept code
       254 rather than the slowest code 255.
     - low
     - On a tie of fast counts the slower code is kept, and no code is measured twice. On the
       ss_hot plant this moves the trained code from 216 to 217 (both 2,049 counts).
     - ``case9_far_fast``

Fifth review
------------

The ring bench on the lane's own bias, DAC and reset path measured the stage at every corner and
gave the cases R5-1 to R5-4. One fresh reviewer read the changed plan and found V1 to V5, which
were folded into the plan before any design. The design that answers them (a coarse band in the
stage, a half stage on tgl, the data-path copy in ddist, the DAC in one range and the ring bench on
the model's codes) was read by one more fresh reviewer before it was built. That reviewer's
findings (W1 to W8) follow the table. Every figure is schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R5-1
     - The on-time first sample landed at 0.51 UI at tt and 0.75 UI at ss_hot, because e1 (0.450
       and 0.614 UI) and ddist's replica with its 60 fF RC were both untuned gate delay.
     - high
     - A half stage on tgl, ahead of rxor and the replica (one delay element of the stage, band
       network included, and a half mux), adds T/2 to the whole reset path. ddist carries the data
       through a copy of each untuned gate of the clock path (toggle, xor, a one-third rst driver
       and net, load delay, hold mux select, clock buffer, with the sampler buffers standing for
       the output mux) in place of its delay buffer and RC. The first sample now follows the
       ring within 0.02 UI at tt, ss_cold and ff_cold. At ss_hot it lands 0.066 UI late, because
       the copies sit on vbfe, which runs 34.9 mV above vbcml there. In five mismatch samples at tt
       it spreads from 0.275 to 0.545 UI. Stands in ``signoff/pending`` (review_first_sample,
       review_copy_mismatch).
     - Ring bench (eight cases at the logic's code, ``signoff sim``): on-time first sample
       0.493, 0.579, 0.497 and 0.480 UI at tt, ss_hot, ss_cold and ff_cold, against 0.51 and
       0.75 UI at tt and ss_hot before. Lane bench at tt: 0 errors in 176 bits, first samples
       0.403 to 0.478 UI
   * - R5-2
     - Band 1 ended at 1.0887 GHz at ff_cold, no corner had 5 % to spare at both ends, and one of
       five mismatch samples at tt needed more than band 1 code 255.
     - high
     - Two band bits switch 9 and 18 fF MIM pairs on both delay elements (band 0 fastest, band 3
       slowest) over a 4 fF base MIM. The switches sit between the bottom plates of each MIM
       pair, with rhigh bleeds to the element tail's emitter and local gate inverters. The DAC has
       one range (768 + 3 fingers a code). At tt, ss_hot, ss_cold, ff_cold and the three crossings
       1 GHz lies in one band with at least 5 % to spare at both ends, and in all five mismatch
       samples at tt (sample 2 at 5.0 % in band 1, and 9.6 % at band 2's fast end).
     - Band-end runs of every band at every corner and crossing (Gated ring stage, Frequency
       range); Ring bench: the logic on the fit chose band 1 code 193, band 0 code 145, band 1 code 170
       and band 2 code 171 at tt, ss_hot, ss_cold and ff_cold, where the ring runs -0.052,
       +0.038, -0.034 and +0.082 % from 1 GHz
   * - R5-3
     - s1 - T was -0.082 to -0.043 UI at tt and -0.071 to -0.036 UI at ss_hot, so the twelfth
       sample after an edge 0.3 UI late landed at 0.311 UI at tt.
     - high
     - Not fixed. Giving b the elements' capacitance moved s1 - T at tt from -0.078 to -0.046 UI
       to -0.074 to -0.031 UI and lengthened e1 by 0.074 UI, so it did not land (Design failures,
       Coarse band). Stands in ``signoff/pending`` (review_later_samples).
     - Ring bench: s1 - T of -0.077 to -0.047, -0.077 to -0.033, -0.081 to -0.049 and -0.068
       to -0.027 UI at tt, ss_hot, ss_cold and ff_cold; lane bench at tt: -0.090 to -0.040 UI
   * - R5-4
     - CI took about 47 minutes with the lane at tt only, and the lane bench 2,793 CPU-s with its
       model step.
     - medium
     - The DAC has one range and 261 MOS instances in place of 560, with no cell instance above
       192 fingers. The ring bench fits f(band, code) from two held runs (a third only when the
       fit's code lies more than 8 codes from both), trains the real logic on that fit and runs
       its cases at the logic's code. The lane bench's model step keeps only what its codes and
       the eye-width agreement need. Every bench prints its CPU time, and CI its total.
     - Ring bench: 1,074, 1,364, 1,821 and 1,797 CPU-s at tt, ss_hot, ss_cold and ff_cold
       (against the aim of 600, ``signoff/pending``, ring_bench); lane bench at tt: 1,871 CPU-s
       (959 for its model step, 138 for the start, 670 for the data); all run side by side on
       eight cores
   * - V1
     - One element on vctl is (T - t_m)/2, 0.38 UI at tt and 0.325 UI at ss_hot, because the output
       mux delay t_m is untuned.
     - high
     - The half stage is one element and a half mux (the output mux's data pair at Nx=1 with
       10 fF), which stands for t_m/2.
     - Scratch ring decks: half stage less T/2 of -0.005, -0.004, +0.011 and +0.003 UI at tt,
       ss_hot, ss_cold and ff_cold (Data path and half stage)
   * - V2
     - A half UI inside the stage's reset path would put e1 near 1 UI and the on-time edge at the
       last moment that the latch accepts it.
     - high
     - The half stage delays both rxor inputs, so rst moves as a whole and the ring's edge position
       at rst, e1 and the recall window stay as they were.
     - Ring bench: on-time e1 0.458 UI at tt and 0.624 UI at ss_hot, against 0.450 and
       0.614 UI before the half stage
   * - V3
     - Shares of 300, 1,200 and 600 CPU-s a corner were each below the measured cost, and the
       mismatch samples were not counted.
     - medium
     - The budget is from measured costs (R5-4). Each held operating point now costs about 27 to
       50 CPU-s with the smaller DAC.
     - Ring bench and lane bench CPU times (R5-4)
   * - V4
     - The copies were estimated at about 5.5 mA, which would put the lane at 25.10 pJ/bit.
     - medium
     - ddist went from 16.67 to 14.83 mA and the half stage adds 1.71 mA, so the lane draws 0.13 mA
       less (hand runs at tt of the old and new ddist with real samplers). The per-block energy
       table from the lane run is not built yet (``signoff/pending``, energy_table).
     - Lane bench at tt: 24.08 pJ/bit (376.4 mW from vcc, 7.8 mW from vdd), against 24.24
       pJ/bit before
   * - V5
     - Acquisition kept the first band that reached 1 GHz (2.0 % to spare), and idle tracking
       crossed bands at equal DAC current, about 10 % off across a capacitance band.
     - medium
     - Acquisition moves on while the count at code 255 is above 1,950 and searches the band before
       once more when the kept code is more than 6 counts slow. Idle tracking that runs out of a
       band searches the next band for the code nearest 2,048 counts (11 windows), and restores
       the code it left when the lane wakes during the search.
     - Logic bench: ``case8_cross_slower`` (band 2 code 255 to band 3 code 174, -0.022 %, against
       -9.65 % at equal current), ``case8_cross_faster``, ``case8_wake_in_crossing`` (woken in
       71.2 ns), ``case8_cross_gap``, ``case10_band_gap``

Findings on the coarse band and the half stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reviewer ran scratch decks of one stage with tgl-like edges and PRBS7 through a clock buffer,
the planned copy chain at tt, ss_hot and ss_cold, and the stage with switched MIMs at tt and
ss_hot. It did not run the ring or lane bench. Its estimates are marked.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - What was done
   * - W1
     - Switches sized for 1.5 ps of R_on x 2Cu left about 14 fF a node while off, as much as the 14 fF
       base MIM, so band 0 without the base MIM was only 2.7 to 2.8 % faster than the stage without
       bands, which leaves 2.7 % for crossings and mismatch at ss_hot (estimate).
     - medium
     - Sized from runs with the plates' parasitics: 9 and 18 fF band MIMs, one narrow switch
       between the plates of each pair, short rhigh bleeds and a 4 fF base MIM. Band 0 code 0 runs
       at 1.1156 GHz at ss_hot.
   * - W2
     - The rst driver copy alone was two 3 mA followers, so the copies and the half stage added
       9.5 to 10.5 mA and put the lane at 25.7 to 25.9 pJ/bit (estimate).
     - high
     - Every copy counted from its netlist. The rst copy is one third scale, and the delay buffer,
       the sampler buffers (8 to 4 mA), the predriver and the toggle followers gave up current.
       The lane draws 0.13 mA less than before (V4).
   * - W3
     - The chain's delay moved 0.020 UI over corners against 0.016 allotted to all copies, the
       per-gate split matched only by cancellation, a half mux trimmed at tt was 0.02 UI short to
       0.04 UI long at ss_hot (estimate), and tgl's alternating polarity was in no budget.
     - high
     - The half stage was run against T/2 at all four corners (V1), the budget was written per gate
       from runs at tt and ss_hot, and the polarity term was measured at +0.01 UI at tt and +0.007
       UI at ss_hot (Data path and half stage). The ss_hot residual of about 0.07 UI is not fixed
       (R5-1).
   * - W4
     - The load-delay copy's tail dipped to 0.311 V and the hold mux copy's to 0.390 V of Vce at
       ss_cold at every data edge, where the stage dips once per reset.
     - medium
     - Not fixed. The copies repeat the stage's own dip, and a copy with a raised tail would no
       longer track. The least Vce in ddist at ss_cold is 0.276 V (load-delay copy) and 0.277 V
       (toggle copy). Stands in ``signoff/pending`` (review_rst_tail_vce).
   * - W5
     - With 5 % to spare at both ends a band of span S holds 1 GHz over only 0.905 S, so the band
       steps must be at most about 1.13:1, and the crossings' earlier rows used another ringbias.
     - medium
     - Every band was run at every corner and crossing on the present ringbias and the one-range
       DAC. The next band's code 0 runs at least 1.116 times as fast as a band's code 255, against
       the 1.105 that 5 % at both ends needs.
   * - W6
     - The copy chain's data-dependent jitter met 0.03 UIpp only by a cancellation between gates.
     - low
     - Measured with PRBS7 through the new ddist and real samplers at all four corners: 0.011 to
       0.023 UIpp on each edge direction, 0.032 to 0.040 UIpp over all edges with the rise-fall
       offset, against 0.058 to 0.142 UIpp for the earlier ddist (Data path and half stage).
   * - W7
     - A 0.1 % fit needs at least three points a band, so twelve held operating points a corner
       (estimate).
     - low
     - Each fit run measures every band at one code, and the fit takes two runs. It agreed with the
       held run at the logic's code within 0.01 % at tt.
   * - W8
     - The half stage copies the element whose tail reached 1.603 V of Vce at 2.625 V and 125 C.
     - low
     - The element tail resistor is 360 ohm in the stage and the half stage: 1.531 V in the stage
       deck and 1.596 V in the half stage (tt models, 2.625 V, 125 C). The half mux tail has
       200 ohm above it (1.577 V).
