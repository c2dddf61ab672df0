* Ring current DAC

.subckt dac iref d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd vss

* take the reference
xra iref iref vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=100 $ 1 uA a finger, short so the pin settles within a few ns, and near 0.6 V or more for the bias's collector
xrb fold_g iref vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=100 $ copy of xra
xfn fold_g fold_g vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=50 $ 2 uA a finger, a plain diode, so the sinks never overshoot at power-up
cw_fold_g fold_g vss 10f $ 50 um

* drive the gate line
* Three times iref in a diode of 945 fingers gives each finger iref/315, so a step of three
* fingers is iref/105. The 3:1 gain makes the line about three times faster than a 100 uA diode.
xgc gate vdd gate_s vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=3 $ cascode at vdd
xgn gate_s fold_g vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=130 $ 300 uA, twenty fingers short of 3:1 because its Vds is about 0.5 V above xfn's
xgd gate gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=945 $ the cell finger
cw_gate gate vss 60f $ 300 um across the array

* start the gate line
* The probe copies the cell current 96 times against a sink of 7 % of that. While the cells
* carry less than 7 % of their current, probe sits low and xhd pulls the line down. Probe
* then rises and turns xhd off well above the line's final value, and the diode settles the rest
* from below. The cascode keeps the probe fingers' drains off probe, so probe moves within a
* nanosecond of the trip.
xhp probe_c gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=96 $ 30 uA at the final current
xhc probe fold_g probe_c vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small, so probe carries little of its own capacitance
xhs probe fold_g vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA, the trip at 7 % of the current
xhip hold probe vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, so the inverter trips low in probe's swing
xhin hold probe vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhd gate hold vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 mA at any line voltage, slews the 31 pF line in some 10 ns

* clear the probe at power-up
* The supply ramp lifts probe and the probe fingers' drains, and xhs alone would take some 20 ns
* to pull them back, so a pulse of about 4 ns on the ramp clears them. The line never reaches the
* trip within the pulse.
xhk vdd ramp cap_cmim w=12u l=12u $ 0.22 pF
xhq ramp vss vss rppd w=0.5u l=38u $ 20 kohm, about 4 ns with xhk
xhr probe ramp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears probe and the probe fingers' drains, about 0.1 pF

* precharge the output
* The output filter holds about 10 pF, which the pedestal alone would charge in some 50 ns. xpc
* lifts y until the detector's npn, a smaller copy of the ring bias diode at 2 uA, takes its load.
* That trips 50 to 100 mV below the diode's level at code 0 at every corner. The ramp sets the
* latch and the detector clears it. The cleared latch parts the detector's base from y and grounds
* it, because a saturated detector would take base current from y for good. Opening the emitter
* instead leaves it floating, which stops the transient at ff_cold.
xpq detect detect_base vss vss npn13G2 Nx=1 $ half the ring bias diode's area at about a fortieth of its current
xpg detect_base armed_b y vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, carries only base current while armed
xpk detect_base armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, holds the base at vss once cleared
xpl detect iref vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=2 $ 2 uA load
xpu detect armed vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, holds detect high while disarmed, so the clear cannot beat the set before iref is up, and loses to the npn once tripped
xpip detect_b detect vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xpin detect_b detect vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpap armed armed_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak latch, so set and clear win
xpan armed armed_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbp armed_b armed vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbn armed_b armed vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpt armed_b ramp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ set, stronger than the clear while both are on
xpr armed detect_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clear, a quarter of the set
xpc y armed_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 1 mA, fills the filter in some 10 ns

* pedestal
xpf cell_pf gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=768 $ 256 steps of three fingers
xps y vss cell_pf vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=768 $ always on, same drop as a steering switch

* Each line steers its cells between y (sw low) and the dump (sd low), three fingers a step.
* Every line has the same gates and drives 768 switch gates on each of sw and sd, so all lines
* switch within a few ps and a bit turning on and bits turning off cross together. sw and sd come
* out of an inverter and a transmission gate, so they are complementary and cross near mid swing.
* A copy of each switch on y and on the dump, driven the other way, takes back its gate charge.
* The pads carry the rest of the load on the dump.
* Under the kit's mismatch models an instance draws its threshold and mobility errors scaled by
* 1/sqrt(m w l), as many fingers would, but one width and one length error for all its fingers
* (0.2 % each on a cell finger). The cells of a bit are therefore written as instances of at most
* 192 fingers. Those two errors then spread the step at the 127/128 carry by 0.33 of a step
* (sigma) in the mismatch samples, against 0.42 with bit 7 as one instance and 0.31 with the cells
* split by range as they were.

* line 0: bit 0
x0lp line0_b d0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x0ln line0_b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x0ip line0 line0_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x0in line0 line0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x0ap split0 line0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x0an split0 line0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x0bp sw1_0 split0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x0bn sw1_0 split0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x0tn split0 vdd sd1_0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x0tp split0 vss sd1_0 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x0cp sw2_0 sw1_0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x0cn sw2_0 sw1_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x0dp sd2_0 sd1_0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x0dn sd2_0 sd1_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x0ep sw3_0 sw2_0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x0en sw3_0 sw2_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x0fp sd3_0 sd2_0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x0fn sd3_0 sd2_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x0gp sw_0 sw3_0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48 $ kept small: half as wide again kicked ictl by 18 steps instead of 12 at 127/128 (tt)
x0gn sw_0 sw3_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x0hp sd_0 sd3_0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x0hn sd_0 sd3_0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x0c cell_0 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=3
x0w y sw_0 cell_0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=3
x0d dump sd_0 cell_0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=3
x0x y sd_0 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=3
x0y dump sw_0 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=765
x0r dump sd_0 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=762

* line 1: bit 1
x1lp line1_b d1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x1ln line1_b d1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1ip line1 line1_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x1in line1 line1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1ap split1 line1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x1an split1 line1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1bp sw1_1 split1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x1bn sw1_1 split1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x1tn split1 vdd sd1_1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x1tp split1 vss sd1_1 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x1cp sw2_1 sw1_1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x1cn sw2_1 sw1_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x1dp sd2_1 sd1_1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x1dn sd2_1 sd1_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x1ep sw3_1 sw2_1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x1en sw3_1 sw2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x1fp sd3_1 sd2_1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x1fn sd3_1 sd2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x1gp sw_1 sw3_1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x1gn sw_1 sw3_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x1hp sd_1 sd3_1 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x1hn sd_1 sd3_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x1c cell_1 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=6
x1w y sw_1 cell_1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=6
x1d dump sd_1 cell_1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=6
x1x y sd_1 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=6
x1y dump sw_1 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=762
x1r dump sd_1 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=756

* line 2: bit 2
x2lp line2_b d2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x2ln line2_b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2ip line2 line2_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x2in line2 line2_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2ap split2 line2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x2an split2 line2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2bp sw1_2 split2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x2bn sw1_2 split2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x2tn split2 vdd sd1_2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x2tp split2 vss sd1_2 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x2cp sw2_2 sw1_2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x2cn sw2_2 sw1_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x2dp sd2_2 sd1_2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x2dn sd2_2 sd1_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x2ep sw3_2 sw2_2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x2en sw3_2 sw2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x2fp sd3_2 sd2_2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x2fn sd3_2 sd2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x2gp sw_2 sw3_2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x2gn sw_2 sw3_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x2hp sd_2 sd3_2 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x2hn sd_2 sd3_2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x2c cell_2 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=12
x2w y sw_2 cell_2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=12
x2d dump sd_2 cell_2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=12
x2x y sd_2 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=12
x2y dump sw_2 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=756
x2r dump sd_2 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=744

* line 3: bit 3
x3lp line3_b d3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x3ln line3_b d3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x3ip line3 line3_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x3in line3 line3_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x3ap split3 line3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x3an split3 line3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x3bp sw1_3 split3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x3bn sw1_3 split3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x3tn split3 vdd sd1_3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x3tp split3 vss sd1_3 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x3cp sw2_3 sw1_3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x3cn sw2_3 sw1_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x3dp sd2_3 sd1_3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x3dn sd2_3 sd1_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x3ep sw3_3 sw2_3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x3en sw3_3 sw2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x3fp sd3_3 sd2_3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x3fn sd3_3 sd2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x3gp sw_3 sw3_3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x3gn sw_3 sw3_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x3hp sd_3 sd3_3 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x3hn sd_3 sd3_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x3c cell_3 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=24
x3w y sw_3 cell_3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=24
x3d dump sd_3 cell_3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=24
x3x y sd_3 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=24
x3y dump sw_3 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=744
x3r dump sd_3 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=720

* line 4: bit 4
x4lp line4_b d4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x4ln line4_b d4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x4ip line4 line4_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x4in line4 line4_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x4ap split4 line4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x4an split4 line4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x4bp sw1_4 split4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x4bn sw1_4 split4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x4tn split4 vdd sd1_4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x4tp split4 vss sd1_4 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x4cp sw2_4 sw1_4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x4cn sw2_4 sw1_4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x4dp sd2_4 sd1_4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x4dn sd2_4 sd1_4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x4ep sw3_4 sw2_4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x4en sw3_4 sw2_4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x4fp sd3_4 sd2_4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x4fn sd3_4 sd2_4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x4gp sw_4 sw3_4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x4gn sw_4 sw3_4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x4hp sd_4 sd3_4 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x4hn sd_4 sd3_4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x4c cell_4 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=48
x4w y sw_4 cell_4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=48
x4d dump sd_4 cell_4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=48
x4x y sd_4 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=48
x4y dump sw_4 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=720
x4r dump sd_4 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=672

* line 5: bit 5
x5lp line5_b d5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x5ln line5_b d5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x5ip line5 line5_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x5in line5 line5_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x5ap split5 line5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x5an split5 line5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x5bp sw1_5 split5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x5bn sw1_5 split5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x5tn split5 vdd sd1_5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x5tp split5 vss sd1_5 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x5cp sw2_5 sw1_5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x5cn sw2_5 sw1_5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x5dp sd2_5 sd1_5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x5dn sd2_5 sd1_5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x5ep sw3_5 sw2_5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x5en sw3_5 sw2_5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x5fp sd3_5 sd2_5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x5fn sd3_5 sd2_5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x5gp sw_5 sw3_5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x5gn sw_5 sw3_5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x5hp sd_5 sd3_5 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x5hn sd_5 sd3_5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x5c cell_5 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=96
x5w y sw_5 cell_5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=96
x5d dump sd_5 cell_5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=96
x5x y sd_5 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=96
x5y dump sw_5 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=672
x5r dump sd_5 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=576

* line 6: bit 6
x6lp line6_b d6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x6ln line6_b d6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x6ip line6 line6_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x6in line6 line6_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x6ap split6 line6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x6an split6 line6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x6bp sw1_6 split6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x6bn sw1_6 split6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x6tn split6 vdd sd1_6 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x6tp split6 vss sd1_6 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x6cp sw2_6 sw1_6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x6cn sw2_6 sw1_6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x6dp sd2_6 sd1_6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x6dn sd2_6 sd1_6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x6ep sw3_6 sw2_6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x6en sw3_6 sw2_6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x6fp sd3_6 sd2_6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x6fn sd3_6 sd2_6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x6gp sw_6 sw3_6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x6gn sw_6 sw3_6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x6hp sd_6 sd3_6 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x6hn sd_6 sd3_6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x6c cell_6 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=192
x6w y sw_6 cell_6 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=192
x6d dump sd_6 cell_6 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=192
x6x y sd_6 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=192
x6y dump sw_6 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=576
x6r dump sd_6 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=384

* line 7: bit 7
x7lp line7_b d7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x7ln line7_b d7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x7ip line7 line7_b vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x7in line7 line7_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x7ap split7 line7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
x7an split7 line7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
x7bp sw1_7 split7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=2
x7bn sw1_7 split7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
x7tn split7 vdd sd1_7 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=3 $ sized to match the inverter's delay
x7tp split7 vss sd1_7 vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=3
x7cp sw2_7 sw1_7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x7cn sw2_7 sw1_7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x7dp sd2_7 sd1_7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=4
x7dn sd2_7 sd1_7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
x7ep sw3_7 sw2_7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x7en sw3_7 sw2_7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x7fp sd3_7 sd2_7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=16
x7fn sd3_7 sd2_7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
x7gp sw_7 sw3_7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x7gn sw_7 sw3_7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x7hp sd_7 sd3_7 vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u m=48
x7hn sd_7 sd3_7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=48
x7ca cell_7 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=192
x7cb cell_7 gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=192
x7w y sw_7 cell_7 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=384
x7d dump sd_7 cell_7 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=384
x7x y sd_7 y vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=384
x7y dump sw_7 dump vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=384

* hold the dump at the output's voltage
* A cell that turns on brings its drain charge from the dump into y, so the dump must sit within
* a few mV of y. An npn diode takes the dump current at once, and a slow loop moves its level
* through xdb: the sink lifts the dump by about 150 mV and xdt pulls it back down to y.
xdl dump gate vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=384 $ 120 uA, keeps the diode on above the sink at code 255
xdq dump dump_b dump_e vss npn13G2 Nx=1 $ Vce near 0.85 V
xde dump_e vss vss rppd w=6u l=0.9u $ 50 ohm
xdb dump dump_b vss rppd w=1u l=9u $ 2.4 kohm
xds dump_b fold_g vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=32 $ 64 uA, lifts the dump about 150 mV
xdm trim_s iref vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=100 $ 100 uA at most, so a slewing trim cannot saturate xdq
xdt dump_b trim trim_s vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=20 $ wide, so its gate moves little over the dump's range of current
xat amp_t fold_g vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u m=24 $ 48 uA, slews the trim at about 0.2 V/ns
xay amp_d y amp_t vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xaz trim dump amp_t vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xal amp_d amp_d vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2 $ narrow, puts amp_d near the trim's level below xdm, so the offset stays within about 2 mV
xam trim amp_d vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=2
xac trim vdd cap_cmim w=13u l=13u $ 0.25 pF, the loop's dominant pole, small enough that the dump settles with y
cw_dump dump vss 40f $ 200 um

* filter the output
* Two poles keep the few-ps charge of the switches off the pin. The 39 ohm costs 19 mV at 0.5 mA.
xcy y vss cap_cmim w=55u l=55u $ 4.5 pF
xry y ictl vss rppd w=20u l=3u $ 39 ohm
xco ictl vss cap_cmim w=55u l=55u $ 4.5 pF
cw_y y vss 40f $ 200 um
cw_ictl ictl vss 20f $ 100 um

.ends dac
