* Tail bias lines

.subckt bias iref pd idac vbfe vbcml vdd vcc vss

* take the reference
xqref iref iref ref_d vss npn13G2 Nx=1 $ carries all of iref, so ref_d is iref times five unit-tail resistors
xrref0 ref_d ref_1 vss rppd w=1u l=0.9u $ five 300 ohm units, so the replica carries exactly five times iref
xrref1 ref_1 ref_2 vss rppd w=1u l=0.9u
xrref2 ref_2 ref_3 vss rppd w=1u l=0.9u
xrref3 ref_3 ref_4 vss rppd w=1u l=0.9u
xrref4 ref_4 vss vss rppd w=1u l=0.9u

* buffer the reference
* The comparator's gate charge kicked the 1.5 kohm reference node by up to 6 % at power-up and the
* loop copied it onto the lines. xqx repeats ref_d at about 110 ohm.
xqx vdd iref ref_e vss npn13G2 Nx=2 $ twice xqref at the same density and resistance per emitter
xrxa0 ref_e refa_1 vss rppd w=1u l=0.9u
xrxa1 refa_1 refa_2 vss rppd w=1u l=0.9u
xrxa2 refa_2 refa_3 vss rppd w=1u l=0.9u
xrxa3 refa_3 refa_4 vss rppd w=1u l=0.9u
xrxa4 refa_4 vss vss rppd w=1u l=0.9u
xrxb0 ref_e refb_1 vss rppd w=1u l=0.9u
xrxb1 refb_1 refb_2 vss rppd w=1u l=0.9u
xrxb2 refb_2 refb_3 vss rppd w=1u l=0.9u
xrxb3 refb_3 refb_4 vss rppd w=1u l=0.9u
xrxb4 refb_4 vss vss rppd w=1u l=0.9u
xcref ref_e vss cap_cmim w=30u l=30u $ 1.35 pF against the comparator kickback
cw_ref_e ref_e vss 8f $ 40 um

* copy the reference for the dac
xqdac idac iref dac_e vss npn13G2 Nx=1 $ same density and emitter resistor as xqref
xrdac0 dac_e dac_1 vss rppd w=1u l=0.9u
xrdac1 dac_1 dac_2 vss rppd w=1u l=0.9u
xrdac2 dac_2 dac_3 vss rppd w=1u l=0.9u
xrdac3 dac_3 dac_4 vss rppd w=1u l=0.9u
xrdac4 dac_4 vss vss rppd w=1u l=0.9u

* replicate a unit tail
* The replica's collector sits on vdd, so its Vce is about 1 V like a running tail and it heats
* like one. The comparator holds its emitter at ref_e.
xqr vdd vbcml replica_e vss npn13G2 Nx=1 $ the unit tail
xrr replica_e vss vss rppd w=1u l=0.9u $ 300 ohm, as in every unit tail
cw_replica_e replica_e vss 8f $ 40 um

* bias the comparator
* The delta-Vbe current rises with temperature and keeps the weakly inverted pair's gain nearly flat.
xra vdd ptat_a vss rppd w=0.5u l=38u $ 19 kohm, about 20 uA into the reference diode
xqpa ptat_a ptat_a vss vss npn13G2 Nx=1
xqpb bias_p ptat_a ptat_e vss npn13G2 Nx=8 $ eight times the area of xqpa
xrp ptat_e vss vss rppd w=0.5u l=3.4u $ 1.9 kohm, about 30 uA at tt
xpbias bias_p bias_p vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide enough to keep xqpb at 0.44 V of Vce at ss_hot
xpt tail bias_p vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ comparator tail, one unit
xpcb cascode_g bias_p vdd vdd sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xncb cascode_g cascode_g vss vss sg13_lv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ puts the mirror sources near 0.15 V
cw_bias_p bias_p vss 6f $ 30 um

* compare the replica with the reference
xpa diode ref_e tail vdd sg13_lv_pmos w=40u l=2u ng=4 as=16.4p ad=9.6p ps=62.88u pd=41.92u $ PMOS pair, inputs at 0.15 V
xpb steer replica_e tail vdd sg13_lv_pmos w=40u l=2u ng=4 as=16.4p ad=9.6p ps=62.88u pd=41.92u
xndc diode cascode_g diode_s vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ cascodes give both mirror halves one Vds
xnd diode_s diode vss vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnoc steer cascode_g out_s vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xno out_s diode vss vss sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* integrate
* The capacitor returns to the steering reference, not to vss, so steer rises with it at power-up
* and starts near its operating point instead of crossing the steering device's dead zone.
xck steer steer_ref cap_cmim w=36u l=36u $ 1.9 pF, 13 to 36 MHz of loop bandwidth, the balance of ss_hot settling against ff_cold overshoot
cw_steer steer vss 6f $ 30 um
xpref steer_ref bias_p vdd vdd sg13_lv_pmos w=6u l=0.5u m=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ eight bias units, a low-impedance return
xnref steer_ref steer_ref vss vss sg13_lv_nmos w=60u l=1u as=20.4p ad=20.4p ps=120.7u pd=120.7u $ scaled copy of xnk, sized so steer_ref is just below steer

* steer the stack
xnk stack_mid steer vss vss sg13_lv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ takes 40 to 55 uA from the stack, which raises both drive nodes

* stop windup
* While vcc is too low for the line to reach its target, the comparator drives steer up until xnk
* takes the whole stack current and the drive nodes sit at vcc. Without this section the line
* overshoots by about 5 % when vcc catches up during a 1 us ramp. It watches the mirror current and
* pulls steer down once that falls to a few microamps. It is off in operation (clamp_g at vss).
xqwatch watch_c stack_mid watch_e vss npn13G2 Nx=1 $ copies the drive mirrors' current, degenerated to about 20 uA
xrwatch watch_e vss vss rppd w=1u l=10.3u $ 2.5 kohm
xpwatch watch_c watch_c vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, so xqwatch keeps 0.5 V of Vce at ss_hot
xpflag watch watch_c vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnflag watch cascode_g vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 5 uA, well under the 13 to 21 uA copy in operation
xpclamp clamp_g watch vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnclamp_off clamp_g cascode_g vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds clamp_g at vss in operation
xnclamp steer clamp_g vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ outpulls the comparator, which cannot sink at low vdd

* diode stack
* xrf equals xru, so the stack current rises with vcc as much as the drive resistor's current and
* the drive nodes do not follow vcc.
xrf vcc stack_top vss rppd w=1u l=19.4u $ 5 kohm
xqs1 stack_top stack_top stack_mid vss npn13G2 Nx=1
xqs2 stack_mid stack_mid vss vss npn13G2 Nx=1 $ input of both drive mirrors
cw_stack_mid stack_mid vss 10f $ 50 um

* drive vbcml
xqm mirror_cml stack_mid vss vss npn13G2 Nx=1
xrc drive mirror_cml vss rppd w=1u l=22.4u $ 5.8 kohm, keeps xqm under 1.5 V of Vce at ss_cold
xru vcc drive vss rppd w=1u l=19.4u $ 5 kohm
cw_drive drive vss 6f $ 30 um
xriso drive base_cml vss rppd w=1u l=19.4u $ 5 kohm, the twin of xriso2, so both lines lose the same base-current drop
xqf collector_cml base_cml vbcml vss npn13G2 Nx=1 $ line follower
xrcf vcc collector_cml vss rppd w=1u l=3.6u $ 1 kohm, holds the follower under 1.4 V of Vce at ff_cold
xqcf vcc vcc collector_cml vss npn13G2 Nx=1 $ clamps the collector drop near one Vbe while the line charges, below 0.45 V of Vbe at rest
xrb vbcml vss vss rppd w=0.5u l=9.4u $ 4.9 kohm, about 200 uA of bleed, so the follower never runs near zero current
xcd vbcml vss cap_cmim w=64u l=64u $ 6.1 pF, keeps the 1 GHz ripple from the tails small and speeds the settling at ss

* drive vbfe
* This is a copy of the vbcml drive from the shared stack. It takes nothing from the loop, so
* power-down and wake do not disturb vbcml.
xqm2 mirror_fe stack_mid vss vss npn13G2 Nx=1
xrc2 drive_fe mirror_fe vss rppd w=1u l=22.4u $ 5.8 kohm, as xrc
xru2 vcc drive_fe vss rppd w=1u l=19.4u $ 5 kohm, as xru
cw_drive_fe drive_fe vss 6f $ 30 um
xriso2 drive_fe base_fe vss rppd w=1u l=19.4u $ 5 kohm, keeps drive_fe and xqm2 up while base_fe is held low
xqfe collector_fe base_fe vbfe vss npn13G2 Nx=1 $ line follower
xrcf2 vcc collector_fe vss rppd w=1u l=3.6u $ 1 kohm, as xrcf
xqcf2 vcc vcc collector_fe vss npn13G2 Nx=1 $ as xqcf, speeds the wake
xrb2 vbfe vss vss rppd w=0.5u l=9.4u $ 4.9 kohm, as xrb
xcd2 vbfe vss cap_cmim w=60u l=60u $ 5.4 pF, so a disturbance on vbfe alone moves it less than 0.5 %

* power down
* xqp saturates with about 0.35 mA from xriso2 while pd is high. That puts the follower's base within
* 40 mV of its emitter. No lv device can sit on base_fe, which is near 1.9 V when awake.
xqp base_fe pd_base vss vss npn13G2 Nx=1 $ pulls the follower's base down
xrbpd pd pd_base vss rhigh w=0.5u l=15u $ 49 kohm, about 8 uA of base drive
xnpd vbfe pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the front-end bases at vss

.ends bias
