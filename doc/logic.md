# Lane logic

The lane logic (`rtl/`, top module `lane_ctrl`) powers the lane up, tunes the ring to 1 GHz,
picks the CTLE boost and then runs the lane, with a PRBS checker on the received words. It runs
from the 125 MHz reference, except for the word path, which runs on clk250 from the divider. You
start it by setting the enable bit. Most of the training time is spent in the twelve counting
windows of frequency acquisition, 8.2 us each.

## Ports

| port | dir | width | clock | meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | 125 MHz reference |
| rst_n | in | 1 | async | reset, low active, released through a synchroniser in each domain |
| clk250 | in | 1 | | divider output (ring / 4), may be stopped |
| word64 | in | 64 | clk250 | captured data, bit 16j + k from sampler k in ring period j |
| band | out | 1 | ref_clk | DAC band |
| dac | out | 8 | ref_clk | DAC code d0 to d7 |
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

| index | name | access | bits |
|---|---|---|---|
| 0 | control | read and write | 0 enable, 1 idle, 2 PRBS31 (else PRBS7), 3 loopback, 4 clear counters (a write with this bit set changes no other bit, reads 0) |
| 1 | override | read and write | 7:0 dac, 8 band, 18:16 boost, 30 boost forced, 31 band and dac forced |
| 2 | codes | read | 7:0 dac, 8 band, 18:16 boost, as driven on the pins |
| 3 | status | read | 2:0 state, 4 ready, 5 facq_timeout, 6 clk_dead, 7 ctle_timeout, 8 seq_timeout, 9 checker aligned, 10 range_end |
| 4 | count | read | 13:0 last window count, 29:16 count at the chosen code |
| 5 | errors | read | bit errors counted while aligned, saturating |
| 6 | words | read | 128-bit words checked while aligned, saturating, so bits checked are 128 times this |
| 7 | clean | read | bit n set when boost code n was clean in the last search |

The state field reads 0 OFF, 1 BIAS, 2 FACQ, 3 CTLE, 4 READY, 5 IDLE, 6 WAKE and 7 FAIL. Each
status flag is cleared when the step that raises it starts again, and the acquisition flags
(facq_timeout, clk_dead and range_end) are cleared in BIAS when the first codes are loaded, also
when the codes are forced. Clearing enable returns the sequencer to OFF from any state, and
setting it again retrains. When a forced bit is set, its codes are driven from the override
register and their search is skipped.

A write to control with bit 4 set only clears the counters. Its other bits are ignored, so you
can clear the counters without knowing the rest of the register. The aligned bit reads 0 when the checker has sent no snapshot for 63 cycles, so it
clears when clk250 stops. Bit 10 (range_end) was added to the status register for idle tracking.

## Sequence

| state | pd | clr | rst_en | rstb | leaves | time-out |
|---|---|---|---|---|---|---|
| OFF | 1 | 1 | 0 | 0 | enable set | |
| BIAS | 0 | 1 | 0 | 0 | after 96 cycles | fixed length |
| FACQ | 0 | 0 | 0 | 1 | acquisition done | 16,384 cycles |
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

The CTLE time-out must exceed the search's own worst case, which is nine codes (eight and the
confirmation) of 16 + 512 + 512 + 2,048 cycles, 27,792 cycles in all.

While rstb is high the clock monitor expects a change of its synchronised divider bit at least
every 256 cycles, which any clk250 above about 4 MHz gives. When none comes, clk_dead is raised,
ready falls and the sequencer goes to FAIL from any state from FACQ to WAKE. The monitor is
cleared while rstb is low.

## Frequency acquisition

Acquisition counts clk250 edges over 1,024 reference cycles, so 2,048 counts is 1 GHz and one
count is 0.049 %. rst_en stays low while it counts, because data edges would otherwise pull the
ring to 1 GHz and every code within 3.8 % would read 2,048. After every change of band or code it
waits 8 cycles (64 ns at the DAC pins) before the window opens.

The search takes twelve windows:

1. Band 0 at code 255, its slowest. If the ring is still fast there, band 1 is taken.
2. Eight windows of a binary search on the code. A bit is kept while the ring counts more than
   2,048, because the frequency falls as the code rises.
3. The result, one code below it and one code above it (only the codes that exist, so a result
   of 0 or 255 takes two windows). The code with the count nearest 2,048 is kept. Of two equal
   counts the lower code wins when they are slow and the higher code when they are fast, so a ring
   that saturates every window keeps code 255.

facq_timeout is raised when the kept count is more than 6 from 2,048. clk_dead is raised when a
window counts fewer than 16 edges, and a window whose count never returns within 64 cycles of its
end reads as 0, so a stopped clk250 ends in clk_dead rather than a hang.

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

Tracking does not stop at a band end. It steps from band 0 code 255 (1,022 fingers) to band 1
code 85 (1,023 fingers) when the ring needs to run slower, and from band 1 code 0 to band 0
code 128 (both 768 fingers) when it needs to run faster. Because the step across lands well
inside the other band, the ring does not cross back on the next window.

Where one code step is larger than the dead band, tracking would swing between two codes. To
avoid this it keeps the code it has just left and that code's distance from 2,048, and it holds
the present code instead of stepping back whenever the code it left was no nearer.

At band 0 code 0 with the ring still slow, or at band 1 code 255 with it still fast, and the count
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
| seq | FACQ_LIMIT, CTLE_LIMIT | 16,384 and 32,768 cycles |
| facq | WINDOW, SETTLE, ARRIVAL | 1,024, 8 and 64 cycles |
| facq | TARGET, TOLERANCE, DEAD_COUNT | 2,048, 6 and 16 counts |
| ctle_search | WAIT_CYCLES, ALIGN_LIMIT, COUNT_LIMIT | 16, 512 and 2,048 cycles |
| ctle_search | WORDS, CONFIRM | 256 and 64 words |
| clock_monitor | LIMIT | 256 cycles |
| prbs_check | LOSS_ERRORS | 16 errors in a word |

## Testbench

The testbench (`tb/`, cocotb with Icarus) closes the logic's loops around a plant read from a
plant file (`tests/cases/plant_<corner>.json`). The plant turns band and code into a ring
frequency, delays a code change by the file's settle time, pulls the ring to 1 GHz while rst_en is
high and data is on the line within the lock range, keeps the front end invalid for its wake time
after pd falls, and adds bit errors at the rate of its error table. Every case runs in its own
simulation.

| case | what it checks |
|---|---|
| case1_tt, case1_ss_hot, case1_ss_cold, case1_ff_cold | training at each corner with a quiet line during acquisition: count within 6, frequency within 0.3 %, the band rule, the boost map and choice, 64 error-free words. At ff_cold 1 GHz is out of reach, and the case passes only when facq_timeout is raised. |
| case2_tt, case2_ss_hot | the same with PRBS7 on the line during acquisition |
| case3_out_of_range | the tt ring with every frequency 15 % higher: facq_timeout, FAIL, codes kept |
| case3_dead_clock | clk250 never runs: clk_dead and FAIL within 3,000 cycles |
| case4_prbs31 | PRBS31 from the line counted clean over at least 512 words, 219 injected errors counted exactly, realignment, the generator against the reference PRBS31 over 76,800 bits, loopback |
| case5_idle_wake | idle, a 5 % vcc rise, a 50 C rise, tracking to within 0.3 % after each, wake to 64 error-free words within 512 ns, no retraining |
| case6_reset_running, case6_reset_stopped | every output bit known with rst_n low, after its release, and with clk250 running or stopped |
| case7_dead_in_ready, case7_dead_in_ctle | clk250 stopped in READY, or in CTLE at boost 5: FAIL within 1,000 cycles, clk_dead, ready low, aligned cleared, front end down, and in CTLE the boost pins held |
| case7_stale_flags | enable cleared in the second acquisition window, then forced codes: no flag left over, IDLE held for 2,000 cycles, READY after wake |
| case8_band_end, case8_band_end_slow | the tt ring scaled so that band 0 code 255 is 1.000 GHz (0.9998 GHz), trained in band 0, then cooled in idle by 5, 10 and 20 C: tracking crosses to band 1 and leaves the ring within 0.3 % each time, READY after wake |
| case8_range_end | tt trained, then cooled by 40 C in idle, beyond band 1 code 255: range_end, FAIL, ready low |
| case8_coarse_step | a band 1 slope of 8 counts a code with code 229 at 2,050.6 counts: idle tracking holds code 229 |
| case9_far_fast | the tt ring nine times too fast, every window saturated: facq_timeout, band 1 code 255 kept, eleven windows |
| case9_ctle_budget | a quiet line while each boost code counts, so every code runs to its count limit: ctle_timeout rather than seq_timeout after more than 12,000 cycles, boost pins held in FAIL |
| case9_ready_after_confirm | ready rises at least 16 cycles after the last boost change, on the centre of the clean run, with the checker aligned |
| case9_clear_keeps_lane | a write of the clear bit alone keeps READY, the control bits and the codes, and clears the counters |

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

These results come from `tb/run.py` on the plant files in `tests/cases/`.

| corner | band, code | count | ring error | clean boost codes | boost |
|---|---|---|---|---|---|
| tt | 1, 241 | 2,047 | -0.062 % | 1 to 7 | 4 |
| ss_hot | 0, 217 | 2,049 | +0.023 % | 1 to 4 | 2 |
| ss_cold | 1, 221 | 2,049 | +0.039 % | 1 to 7 | 4 |
| ff_cold | facq_timeout, 1, 255 kept | 2,229 | +8.870 % | | |

The same codes came with PRBS7 on the line during acquisition (case2_tt, case2_ss_hot). At ss_hot
codes 216 and 217 both count 2,049, and the fast-side tie rule keeps 217, which is the nearer of
the two (+0.023 % against +0.078 %). At tt the lane reached READY 121.6 us after it was enabled,
the confirmation of the kept boost code included. The idle case (case5_idle_wake) kept code 241
after the vcc rise, with the ring at -0.044 %, and tracked to code 212 after the temperature rise,
which left the ring at -0.009 %. The lane then woke to 64 error-free words in 68.9 ns.
