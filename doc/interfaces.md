# Block interfaces

Every leaf block of the lane is built to the levels and bias lines below, so that any block can be
swapped for another that meets this page. Voltages are at the typical corner (vcc = 2.5 V,
vdd = 1.2 V, 27 C) unless a corner is named. The slow cold corner (vcc = 2.375 V, -40 C, hbt wcs) and
the high supply at 125 C (vcc = 2.625 V) bound every stack.

## Supplies
| net | value | feeds |
|---|---|---|
| vcc | 2.5 V +-5% | npn13G2 CML, followers, ringbias, the HBT side of bias and cml2cmos |
| vdd | 1.2 V +-5% | sg13_lv CMOS: dac, div4, demux4, the CMOS side of bias and cml2cmos |
| vss | 0 V | one ground |

## Tail bias
Every CML tail is an npn13G2 current source whose base sits on a bias line and whose emitter has a
kit resistor to vss. The bias block holds each line at the base voltage of the unit tail below.

| item | value |
|---|---|
| unit tail | npn13G2 Nx=1 with 300 ohm (rppd) from emitter to vss |
| unit current | 0.5 mA, so the emitter resistor drops 0.15 V |
| larger tail | Nx=k with 300/k ohm carries k x 0.5 mA (k up to 6; beyond that, parallel devices) |
| vbcml | always-on line: rxor, ring_stage (vb pin), clkbuf, sampler, cml2cmos |
| vbfe | front-end line: ctle, la, ddist, toggle; pd pulls it to vss |
| vctl | ring delay-path line from ringbias, same unit-tail law, current set by the dac |

A line drives only bases. Its base-current load is at most 100 uA.

## CML levels
Two levels are used. Data enters the upper level of a gate at collector level, and the lower level
of a two-level gate (clock, select) is one emitter follower below collector level.

| level | high | low | made by |
|---|---|---|---|
| upper (collector) | vcc | vcc - 0.3 V | resistor loads (rppd) to vcc, 0.25 to 0.35 V single-ended swing |
| lower (follower) | vcc - Vbe | vcc - Vbe - 0.3 V | an npn follower from an upper-level node |

The lower level leaves the tail of a two-level gate about 0.35 V of Vce at the slow cold corner
(vcc - 2 Vbe - 0.15 V), so a lower-level input may never come from two followers in series.

Every follower current source has a resistor between the follower's emitter and the source's
collector, sized so that the source sees at most 1.5 V of Vce at vcc = 2.625 V and 125 C
(Vbe about 0.74 V there).

## Signals between blocks
| net | from | to | level |
|---|---|---|---|
| pad_p, pad_n | channel | term, ctle | upper, about vcc - 0.2 V common mode |
| ctle out | ctle | la | upper |
| la out | la | ddist | upper |
| d0..d3 (p, n) | ddist | 4 samplers each | upper, at least 150 mVppd eye at 0.55 UI |
| rgp, rgn | ddist | toggle (data as clock) | lower |
| tp, tn | toggle | half_stage input | upper |
| half_p, half_n | half_stage | rxor a, replica stage input | upper |
| replica out | replica ring_stage | rxor b | upper |
| rstp, rstn | rxor | 8 ring stages, 1 rst_load | lower, rstp low and rstn high selects the delay path |
| ring stage out | ring_stage | next stage, clkbuf, cml2cmos | upper |
| ckp, ckn | clkbuf | 2 samplers (phases k and k+8, swapped) | lower |
| qp, qn | sampler | cml2cmos | upper |
| cml2cmos out | cml2cmos | div4, demux4, demux4_load, the logic | CMOS 0 to vdd |
| en | logic | rxor | CMOS, high lets data edges reset the ring |
| pd | logic | bias | CMOS, high powers the front end down |
| clr | logic | ring stage 0 (tied to vss in stages 1 to 7 and the replica) | CMOS, high holds the ring static with no edge |
| d0..d7 | logic | dac | CMOS |
| band0, band1 | logic | 8 ring stages, the replica, half_stage | CMOS, band 0 (both low) fastest, band 3 slowest |
| b0..b2 | logic | ctle | CMOS |
| rstb | logic | div4 | CMOS, low holds the divider |

## Currents between bias blocks
| net | direction | value at typical |
|---|---|---|
| iref | the bench sources it from vcc into bias | 100 uA |
| idac | bias sinks it from the dac's iref pin through an npn collector | 100 uA |
| ictl | the dac sources it from vdd into ringbias, at a node below 1.0 V | 768 + 3 x code DAC fingers |

## Ports that differ from the plan
| cell | ports |
|---|---|
| ring_stage | ckip ckin ckop ckon rstp rstn clr band0 band1 vctl vb vcc vdd vss |
| half_stage | inp inn outp outn band0 band1 vctl vb vcc vdd vss (new: one delay element and a half mux on tgl, ahead of rxor and the replica) |
| dac | iref d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd vss (one range, no band pin) |
| rst_load | rstp rstn vb vcc vss (the rst input of one stage, in place of the replica's) |
| ctle | inp inn outp outn b0 b1 b2 vb vcc vss |
| cml2cmos | inp inn out vcc vdd vss |
| ringbias | ictl vctl vss |
| ring (level) | ictl vctl rstp rstn clr band0 band1 vb vcc vdd vss, then ck0p to ck15n, tap0 to tap7, ph0p to ph7n |
| lane (level) | pad_p pad_n iref band0 band1 d0 to d7 b0 b1 b2 pd rst_en clr rstb s0 to s15 q0 to q3 clk250 vcc vdd vdd_chain vdd_load vss |

## Start sequence
The lane starts from its supplies in this order, and the logic will follow it. The lane bench
starts from the held state that the first four rows reach (codes applied, ictl settled, clr high),
found as an operating point, releases clr 5 ns later and keeps the spacing of the last row.

| step | time after the supplies | what holds |
|---|---|---|
| supplies and iref rise | 0 to 1 ns | clr high, rst_en low, rstb low, pd low, d[7:0] at 0 |
| bias lines settle | by 20 ns | vbcml and vbfe within 1 % |
| DAC code applied | 20 ns | band[1:0] and d[7:0] take the trained code |
| ictl settles | by 50 ns | within 1 % and from below |
| clr released | 55 ns | the ring starts with exactly one edge |
| rst_en high, rstb released | 55.2 ns, 56 ns | data edges reset the ring, div4 starts |

While clr is high the ring, the samplers and the divider are static, so the held lane draws steady
currents only.

## Clock phases
Phase k (0 to 15) is ring stage k's output for k < 8 and its complement for k >= 8. Sampler k
takes phase k and captures on its rising edge (ckp rising). Each sampler output holds one bit for
16 UI (1 ns).

## Wire loads
Each net longer than about 20 um carries a capacitor named cw_NAME of 0.2 fF per um of estimated
length to vss, with the length in a comment beside it.
