# Lane logic

The lane logic (`rtl/`, top module `lane_ctrl`) powers the lane up, tunes the ring to 1 GHz,
picks the CTLE boost and then runs the lane, with a PRBS checker on the received words. It runs
from the 125 MHz reference, except for the word path, which runs on clk250 from the divider. You
start it by setting the enable bit. Most of the training time is spent in the 12 to 15 counting
windows of frequency acquisition, 8.3 us each.

## Ports

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | 125 MHz reference |
| rst_n | in | 1 | async | reset, low active, released through a synchroniser in each domain |
| clk250 | in | 1 | | divider output (ring / 4), may be stopped |
| word64 | in | 64 | clk250 | captured data, bit 16j + k from sampler k in ring period j |
| band | out | 2 | ref_clk | coarse band of the ring stages (band0, band1), 0 fastest and 3 slowest |
| dac | out | 8 | ref_clk | DAC code d0 to d7, ictl = 768 + 3 x code DAC fingers |
| boost | out | 3 | ref_clk | CTLE code b0 to b2 |
| pd | out | 1 | ref_clk | front-end power-down, high = down |
| rst_en | out | 1 | ref_clk | high lets data edges reset the ring |
| clr | out | 1 | ref_clk | high holds the ring static |
| rstb | out | 1 | ref_clk | low holds the divider |
| clk_word | out | 1 | clk250 | clk250 / 2 |
| word128 | out | 128 | clk_word | two word64, the earlier one in bits 63 to 0 |
| addr | in | 8 | ref_clk | register index |
| wdata | in | 32 | ref_clk | write data |
| we | in | 1 | ref_clk | write strobe, taken on the rising edge |
| rdata | out | 32 | ref_clk | read data, combinational from addr |
| ready | out | 1 | ref_clk | trained and running |

word128 changes on the falling edge of clk_word, so you sample it on the rising edge. Bit 0 is
the earliest bit in time. Every output but rdata comes from a flop with an asynchronous reset,
and rdata is decoded from such flops, so every output is 0 or 1 while rst_n is low and after it,
whether clk250 runs or not. A clk250
domain that never sees a clock stays in reset.

## Clock crossings

Four kinds of path cross between ref_clk and clk250, and every one is built from the two-flop
synchroniser `sync2`:

- The reset release and the two configuration bits (PRBS31 select and loopback) pass through
  one `sync2` each.
- The clock monitor (`clock_monitor`) divides clk250 by 16 and passes the top divider bit through
  one `sync2`. The reference side counts its own cycles since that bit last changed.
- The acquisition window is a four-phase handshake. The reference side holds a gate high for
  exactly 1,024 cycles, and clk250 counts its own edges while the synchronised gate is high.
  The count is read as bundled data once the returned gate has fallen, and a new window opens
  only after that.
- The checker's counters reach the reference domain through `handshake`, a two-phase request
  and acknowledge that captures a snapshot of them every few reference cycles. A counter clear
  travels with the request.

The gate meets the same synchroniser delay on its rising and its falling edge, so the counted
window is 1,024 reference cycles within one clk250 period.

## Registers

| index | name | access |
|---|---|---|
| 0 | control | read and write |
| 1 | override | read and write |
| 2 | codes | read |
| 3 | status | read |
| 4 | count | read |
| 5 | errors | read |
| 6 | words | read |
| 7 | clean | read |

Every bit not listed reads 0 and ignores writes.

| register | bits | field | reset | meaning |
|---|---|---|---|---|
| control | 0 | enable | 0 | run the lane |
| control | 1 | idle | 0 | power the front end down and track the ring |
| control | 2 | prbs31 | 0 | check PRBS31, else PRBS7 |
| control | 3 | loopback | 0 | feed the checker from the generator |
| control | 4 | clear | 0 | clear the counters, reads 0 (a write with this bit set changes no other bit) |
| override | 7:0 | dac | 128 | forced DAC code |
| override | 9:8 | band | 0 | forced coarse band |
| override | 18:16 | boost | 0 | forced boost code |
| override | 30 | boost forced | 0 | drive boost from this register and skip the boost search |
| override | 31 | band and dac forced | 0 | drive band and dac from this register and skip acquisition |
| codes | 7:0 | dac | 128 | DAC code on the pins |
| codes | 9:8 | band | 0 | coarse band on the pins |
| codes | 18:16 | boost | 0 | boost code on the pins |
| status | 2:0 | state | 0 | sequencer state |
| status | 4 | ready | 0 | trained and running |
| status | 5 | facq_timeout | 0 | no code came within 6 counts |
| status | 6 | clk_dead | 0 | clk250 stopped or counted fewer than 16 edges |
| status | 7 | ctle_timeout | 0 | no boost code was clean, or the kept one failed its confirmation |
| status | 8 | seq_timeout | 0 | a state time-out expired |
| status | 9 | aligned | 0 | checker aligned |
| status | 10 | range_end | 0 | idle tracking ran out of the range |
| count | 13:0 | last | 0 | count of the last window |
| count | 29:16 | best | 0 | count at the kept code |
| errors | 31:0 | errors | 0 | bit errors counted while aligned, saturating |
| words | 31:0 | words | 0 | 128-bit words checked while aligned, saturating, so bits checked are 128 times this |
| clean | 7:0 | clean | 0 | bit n set when boost code n was clean in the last search |

The state field reads 0 OFF, 1 BIAS, 2 FACQ, 3 CTLE, 4 READY, 5 IDLE, 6 WAKE and 7 FAIL. Each
status flag is cleared when the step that raises it starts again, and the acquisition flags
(facq_timeout, clk_dead and range_end) are cleared in BIAS when the first codes are loaded, also
when the codes are forced. Clearing enable returns the sequencer to OFF from any state, and
setting it again retrains. When a forced bit is set, its codes are driven from the override
register and their search is skipped.

A write to control with bit 4 set only clears the counters. Its other bits are ignored, so you
can clear the counters without knowing the rest of the register. The aligned bit reads 0 when the checker has sent no snapshot for 63 cycles, so it
clears when clk250 stops.

## Sequence

| state | pd | clr | rst_en | rstb | leaves | time-out |
|---|---|---|---|---|---|---|
| OFF | 1 | 1 | 0 | 0 | enable set | |
| BIAS | 0 | 1 | 0 | 0 | after 96 cycles | fixed length |
| FACQ | 0 | 0 | 0 | 1 | acquisition done | 32,768 cycles |
| CTLE | 0 | 0 | 1 | 1 | boost search done | 32,768 cycles |
| READY | 0 | 0 | 1 | 1 | idle set | |
| IDLE | 1 | 0 | 0 | 1 | idle cleared | |
| WAKE | 0 | 0 | 0 | 1 | after 5 cycles | fixed length |
| FAIL | 1 | 0 | 0 | 1 | enable cleared | |

Reset drives band 0, dac 128 and boost 0. In BIAS the front end and bias come on, and the codes
for the first count (band 0, code 255) are loaded after 32 cycles. They are held 64 more cycles,
so ictl has settled before clr falls in the last BIAS cycle. rstb rises as FACQ is entered, which
starts the divider. An expired state time-out sets seq_timeout and goes to FAIL, and so do the
acquisition and boost-search time-outs. FAIL keeps the codes. In OFF and FAIL the acquisition and
the boost search are halted where they stand, so the boost pins no longer move.

Each state time-out must exceed its search's own worst case. Acquisition takes at most 26 windows
of about 1,038 cycles, 27,000 cycles in all (see the next section). The boost search takes at
most nine codes (eight and the confirmation) of 16 + 512 + 512 + 2,048 cycles, 27,792 cycles in
all.

While rstb is high the clock monitor expects a change of its synchronised divider bit at least
every 256 cycles, which any clk250 above about 4 MHz gives. When none comes, clk_dead is raised,
ready falls and the sequencer goes to FAIL from any state from FACQ to WAKE. The monitor is
cleared while rstb is low.

## Frequency acquisition

Acquisition counts clk250 edges over 1,024 reference cycles, so 2,048 counts is 1 GHz and one
count is 0.049 %. rst_en stays low while it counts, because data edges would otherwise pull the
ring to 1 GHz and every code within 3.8 % would read 2,048. After every change of band or code it
waits 8 cycles (64 ns at the pins) before the window opens. A window with its settling and
handshake takes about 1,038 cycles (8.3 us).

The ring gets faster as the band falls and as the code falls. Because the bands differ in delay
capacitance, a code in one band has no fixed relation to a code in another. The search keeps the
band in which 1 GHz has the most room rather than the first band that reaches it:

1. Band search. It counts code 255 of band 0, and moves on to the next band while that count is
   above 1,950 (0.952 GHz). It stops at the first band at or below 1,950, or at band 3. This takes
   one window for each band counted, one to four.
2. Eight windows of a binary search on the code in that band. A bit is kept while the ring counts
   more than 2,048, because the frequency falls as the code rises.
3. The result, one code below it and one code above it (only the codes that exist, so a result of
   0 or 255 takes two windows). The code with the count nearest 2,048 is kept. Of two equal counts
   the lower code wins when they are slow and the higher code when they are fast, so a ring that
   saturates every window keeps code 255.
4. When the kept code is more than 6 counts slow and the band is not band 0, 1 GHz lies above this
   band, so steps 2 and 3 run once more in the band before, which was fast at its code 255. This
   happens only where two bands barely overlap, and costs 10 or 11 windows more.

A normal acquisition takes 12 to 15 windows. The longest, with the fallback, takes 26.

facq_timeout is raised when the kept count is more than 6 from 2,048. Where each band is slower
than the one before at every code, spans more than 2,048:1,950 and steps by at most 12 counts a
code, this happens only when no code of any band comes within 6 counts. clk_dead is
raised when a window counts fewer than 16 edges, and a window whose count never returns within 64
cycles of its end reads as 0, so a stopped clk250 ends in clk_dead rather than a hang.

## CTLE boost search

The search runs with rst_en high and PRBS7 from the line, whatever the PRBS select says. For each
boost code from 0 to 7 it sets the code, waits 16 cycles, waits for the checker to align, clears
the counters and reads them once at least 256 words have been checked. A code is clean when it
aligned and counted no error. The search keeps the centre of the longest run of clean codes. For a
run of even length it keeps the lower of the two middle codes, because less boost amplifies less
noise. Of two runs of equal length the first wins. When no code is clean, ctle_timeout is raised.
A code that does not align within 512 cycles, or does not reach 256 words within 2,048 cycles,
counts as not clean.

The kept code is then confirmed. The search applies it, waits 16 cycles, waits for alignment,
clears the counters and counts 64 words. Only when these are free of errors does it report done,
so ready rises after the CTLE has settled on the kept code. A failed confirmation raises
ctle_timeout.

## Idle and wake

In IDLE the front end is powered down, rst_en is low and the boost code is kept. The ring keeps
running and acquisition keeps counting windows. After each window that is more than one count
from 2,048 it steps the DAC code by one towards the target, so the ring follows supply and
temperature while the lane is idle, and the lane wakes with no retraining.

Where one code step is larger than the dead band, tracking would swing between two codes. To
avoid this it keeps the code it has just left and that code's distance from 2,048, and it holds
the present code instead of stepping back whenever the code it left was no nearer.

### Crossing to the next band

When tracking needs to go past a band end (code 255 with the ring still fast, or code 0 with it
still slow), it crosses to the next slower or faster band at the code of equal frequency. The code
of equal DAC current (the same code in the other band) would be 10 % or more off, because the bands
differ in capacitance. The crossing does not estimate the code. It keeps the band and code it
leaves (the home code), switches the band, and runs the acquisition's binary search and
neighbour step there, aimed at 2,048. With the front end powered down the ring may run at any
frequency while it searches.

| crossing | windows | time |
|---|---|---|
| result inside the band | 11 (8 binary, 3 neighbours) | 91.3 us |
| result at code 0 or 255 | 10 | 83.0 us |

Tracking then goes on in the new band from the kept code. The crossing lands well inside the new
band (case8_cross_slower lands at band 3 code 174, case8_cross_faster at band 0 code 218), so the
ring does not cross back on the next window. When the kept count of a crossing is more than 6 from
2,048, the new band does not reach 1 GHz. The home code is restored, range_end is raised and the
sequencer goes to FAIL.

A wake, a halt or a lost clk250 during a crossing ends it at once and restores the home code. The
home code is the code that tracking held until the crossing began, more than one count but
normally only a few tenths of a percent off, so the lane wakes on it within the lock range and tracks on from
there at the next idle period. Tracking stops on the same clock edge that enters WAKE, so the
restored code reaches the pins 8 ns into WAKE and has settled (30 ns) before rst_en rises at
40 ns.

### Range end and wake

At band 0 code 0 with the ring still slow, or at band 3 code 255 with it still fast, and the count
more than 6 from 2,048, range_end is raised and the sequencer goes to FAIL, so ready stays low
after the idle bit is cleared. A tracking window of this idle period that counts fewer than 16
edges raises clk_dead and also goes to FAIL.

When you clear the idle bit, WAKE lowers pd, waits 5 cycles (40 ns) for the front end, then raises
rst_en and enters READY. The checker realigns on the first clean words.

## PRBS generator and checker

PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1, Fibonacci form, and the generator starts
from the all-ones state whenever the pattern is changed. It makes one 128-bit word each clk_word
cycle and runs only in loopback, where it feeds the checker in place of the line.

The checker seeds its state from the last bits of a word and declares alignment when the next
word matches its prediction with no error. An all-zero seed never aligns, because a quiet line
would otherwise pass. While aligned it runs on its own state, so each received bit error is
counted once, and after a word with more than 16 errors it reseeds from the line.

## Parameters

Every count above is a module parameter. The defaults are those of this page.

| module | parameter | default |
|---|---|---|
| seq | BIAS_LOAD, BIAS_HOLD | 32 and 64 cycles |
| seq | WAKE_WAIT | 5 cycles |
| seq | FACQ_LIMIT, CTLE_LIMIT | 32,768 and 32,768 cycles |
| facq | WINDOW, SETTLE, ARRIVAL | 1,024, 8 and 64 cycles |
| facq | TARGET, TOLERANCE, BAND_COUNT, DEAD_COUNT | 2,048, 6, 1,950 and 16 counts |
| ctle_search | WAIT_CYCLES, ALIGN_LIMIT, COUNT_LIMIT | 16, 512 and 2,048 cycles |
| ctle_search | WORDS, CONFIRM | 256 and 64 words |
| clock_monitor | LIMIT | 256 cycles |
| prbs_check | LOSS_ERRORS | 16 errors in a word |

## Testbench

The testbench (`tb/`, cocotb with Icarus) closes the logic's loops around a plant read from a
plant file (`tests/cases/plant_<corner>.json`). The plant turns band and code into a ring
frequency through the model's ring tuning (`RingTuning` in `model/ring.py`, described in the
model's page), delays a band or code change by the file's settle time, pulls the ring to 1 GHz while rst_en is
high and data is on the line within the lock range, keeps the front end invalid for its wake time
after pd falls, and adds bit errors at the rate of its error table. Every case runs in its own
simulation.

The plant file needs all four bands, because the logic can drive any of them. The model bench
records the files at each corner (`make plants`).

| case | what it checks |
|---|---|
| case1_tt, case1_ss_hot, case1_ss_cold, case1_ff_cold | training at each corner with a quiet line during acquisition: count within 6, frequency within 0.3 %, the band and code of the model's `code_for` (within one code), the boost map and choice, 64 error-free words. Where no code of any band comes within 6 counts, the case passes only when facq_timeout is raised. |
| case2_tt, case2_ss_hot | the same with PRBS7 on the line during acquisition |
| case3_out_of_range | the tt ring scaled so that band 3 code 255 runs 5 % fast, so that no code of any band comes within 6 counts: facq_timeout, FAIL, band 3 code 255 kept |
| case3_out_of_range_slow | the tt ring with every frequency at 62 %: facq_timeout, FAIL, band 0 code 0 kept |
| case3_dead_clock | clk250 never runs: clk_dead and FAIL within 3,000 cycles |
| case4_prbs31 | PRBS31 from the line counted clean over at least 512 words, 219 injected errors counted exactly, realignment, the generator against the reference PRBS31 over 76,800 bits, loopback |
| case5_idle_wake | idle, a 5 % vcc rise, a 50 C rise, tracking to within 0.3 % after each, boost kept, wake to 64 error-free words within 512 ns, no retraining |
| case6_reset_running, case6_reset_stopped | every output bit known with rst_n low, after its release, and with clk250 running or stopped |
| case7_dead_in_ready, case7_dead_in_ctle | clk250 stopped in READY, or in CTLE at boost 5: FAIL within 1,000 cycles, clk_dead, ready low, aligned cleared, front end down, and in CTLE the boost pins held |
| case7_stale_flags | enable cleared in the second acquisition window, then forced codes: no flag left over, IDLE held for 2,000 cycles, READY after wake |
| case8_cross_slower | the tt ring scaled so that band 2 code 255 is 0.950 GHz, trained in band 2, then cooled by 78 C in idle: one crossing to band 3 within 11 windows, at the code of equal frequency (within one code of the nearest), the first window after it within 6 counts, the ring within 0.3 %, then wake to 64 error-free words within 512 ns, no retraining |
| case8_cross_faster | bands with band 1 code 0 at 1.006 GHz, trained at band 1 code 6, then warmed by 12 C in idle: the same checks for a crossing to band 0 |
| case8_wake_in_crossing | the ring of case8_cross_slower, woken while the third window of the crossing counts in band 3: band 2 code 255 restored, the ring within the lock range, 64 error-free words within 512 ns, no retraining, READY |
| case8_cross_gap | the ring of case8_cross_slower with band 3 below 1 GHz at every code: the crossing ends with range_end and FAIL, band 2 code 255 kept, ready low after the idle bit clears |
| case8_range_end | the tt ring scaled so that band 3 code 255 is 0.950 GHz, trained in band 3, then cooled by 100 C in idle: range_end, FAIL, band 3 code 255 held, ready low |
| case8_coarse_step | a band 0 slope of 7.6 counts a code with code 229 at 2,050.6 counts: idle tracking holds code 229 |
| case9_far_fast | the tt ring twelve times too fast, every window saturated: facq_timeout, band 3 code 255 kept, fourteen windows |
| case9_ctle_budget | a quiet line while each boost code counts, so every code runs to its count limit: ctle_timeout rather than seq_timeout after more than 12,000 cycles, boost pins held in FAIL |
| case9_ready_after_confirm | ready rises at least 16 cycles after the last boost change, on the centre of the clean run, with the checker aligned |
| case9_clear_keeps_lane | a write of the clear bit alone keeps READY, the control bits and the codes, and clears the counters |
| case10_band_gap | bands 0 to 2 fast at code 255 (band 2 at 1,987 counts) and band 3 slow at code 0: the search falls back to band 2 and keeps code 232, the model's code, in 25 windows and 25,952 cycles, within the FACQ time-out |

You run the whole bench with `make logic` (or `.venv/bin/python tb/run.py`). It prints its
progress and three figures: failures (failed checks, a case that crashed counting as one more),
timeout_flagged (1 when case3_out_of_range raised facq_timeout) and reset_unknowns. It exits
non-zero when a build or a simulation could not run. `make rtl` lints every file with Verilator
(`-Wall`) and synthesises the logic with Yosys, and fails on any warning.

The model bench trains once on a plant file with
`.venv/bin/python tb/run.py --plant FILE --train --out RESULT.json`. The result holds the codes,
the count at the chosen code (acq_count), the flags, ready, the wake time (wake_ns, from the
register write that leaves idle to the first of 64 error-free words), the code after idle
tracking (wake_code), whether any training state was entered again (retrained) and a trace.
Each trace event carries t_ns, band, code, boost, count and errors, and its what is count for an
acquisition window, ctle for a boost code measured, or state for a state change (with the state
name in state). Fields that do not apply after a failed training are null.

## Results on the recorded plant files

These results come from `make logic` on the plant files in `tests/cases/`, which the model bench
recorded at every corner from its own block runs of the schematic (`make plants`). The figures are
the model's. The last column is the count of code 255 in bands 0 to 3, which the band search
compares with 1,950.

| corner | band, code | count | ring error | clean boost codes | boost | code 255 counts |
|---|---|---|---|---|---|---|
| tt | 1, 193 | 2,047 | -0.054 % | 1 to 7 | 4 | 2,160, 1,873, 1,613, 1,446 |
| ss_hot | 0, 145 | 2,049 | +0.043 % | 1 to 7 | 4 | 1,853, 1,638, 1,433, 1,297 |
| ss_cold | 1, 170 | 2,047 | -0.029 % | 1 to 7 | 4 | 2,153, 1,857, 1,586, 1,414 |
| ff_cold | 2, 171 | 2,050 | +0.079 % | 1 to 7 | 4 | 2,365, 2,017, 1,716, 1,530 |

Every kept band and code equals the model's `code_for` within one code (ss_hot: code 145 against
the model's 146, both within one count). The same codes came with PRBS7 on the line during
acquisition (case2_tt, case2_ss_hot). The idle case (case5_idle_wake) kept code 193 after the vcc
rise, with the ring at -0.022 %, and tracked to code 167 in 29 windows after the temperature rise,
which left the ring at -0.043 %. The lane then woke to 64 error-free words in 71.6 ns.

The time-out case (case3_out_of_range) scales the tt plant so that band 3 code 255 runs 5 % fast,
because a fixed scale stopped being out of range when the recorded plant changed. The crossing
cases settle their tracking again once the crossing has ended, because the crossing's own search
can pass three windows near the target while it still runs.

On the provisional plant files that stood before these, training once on each file with `tb/run.py --plant tests/cases/plant_<corner>.json --train`
(PRBS7 on the line throughout) gave the codes of the training cases on those files. At tt acquisition took 14 windows (116.3 us)
and the lane reached READY 138.2 us after it was enabled, the confirmation of the kept boost code
included. At ff_cold, where the search counts all four bands, acquisition took 15 windows
(124.6 us).

In the crossing cases the crossing took 11 windows (91.3 us). case8_cross_slower crossed from band
2 code 255 to band 3 code 186 with the ring at +0.053 %, where band 3 code 255, the code of equal
DAC current, would have been -10.21 % off, and woke in 68.3 ns. case8_cross_faster crossed from band
1 code 0 to band 0 code 219 (-0.036 %, against +28.9 % at band 0 code 0) and woke in 71.4 ns.
case8_wake_in_crossing woke at band 3 code 160 during the crossing, restored band 2 code 255 with
the ring at +0.255 %, and woke in 71.2 ns.
