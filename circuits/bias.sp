* Tail bias lines

.subckt bias iref pd idac vbfe vbcml vdd vcc vss

* drive the lines
xqf follow_c iref vbcml vss npn13G2 Nx=1 $ up to about 0.4 mA of base current and bleed
xrf vcc follow_c vss rppd w=1u l=3.6u $ 1 kohm, keeps Vce under 1.5 V at ff_cold and out of saturation at ss_cold
xch iref vss cap_cmim w=36u l=36u $ 2 pF, dominant pole of the line loop
cw_iref iref vss 10f $ 50 um

* bleed the line
xqb vbcml vbcml bleed_e vss npn13G2 Nx=1 $ about 60 uA, keeps the follower on with no load
xrb bleed_e vss vss rppd w=0.5u l=5.6u $ 3 kohm

* replicate a unit tail
* The replica runs at the full unit density, so the line follows Vbe, re and self-heating of a
* real tail. A 100 uA reference would leave the line 40 to 75 mV low over the corners.
xqr replica_c vbcml replica_e vss npn13G2 Nx=1 $ the unit tail
xrr replica_e vss vss rppd w=1u l=0.9u $ 300 ohm, as in every unit tail

* fold to one fifth
xp0 replica_c replica_c vdd vdd sg13_lv_pmos w=2000u l=1u ng=400 as=381.5p ad=380p ps=2163u pd=2152u $ 0.5 mA at Vsg under 0.5 V, replica Vce 0.5 V at ss_cold
xp1 fold_top replica_c vdd vdd sg13_lv_pmos w=400u l=1u ng=80 as=77.5p ad=76p ps=441u pd=430.4u $ one fifth of p0
xrx fold_top fold_g vss rppd w=0.5u l=4.62u $ 2.5 kohm, lifts p1 drain near p0 drain
cw_replica_c replica_c vss 30f $ 150 um

* mirror into n
* Gate and drain of n0 are split by 2.6 kohm so that its Vds sits near the 0.2 V of n1 and n2.
xrg fold_g fold_d vss rppd w=0.5u l=4.81u $ 2.6 kohm
xn0 fold_d fold_g vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ wide and long, saturated at 0.2 V
xn1 cascode_e fold_g vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xn2 dac_e fold_g vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
cw_fold_g fold_g vss 10f $ 50 um

* feed back into iref
xqk cascode_c vbcml cascode_e vss npn13G2 Nx=1 $ keeps n1 drain near 0.2 V
xrs iref cascode_c vss rppd w=0.5u l=7.55u $ 4 kohm, keeps qk Vce under 1.5 V at ss_cold

* sink the dac reference
xqi idac vbcml dac_e vss npn13G2 Nx=1 $ isolates n2 from the dac pin

* switch the front-end line
* The front-end line is a switched copy of vbcml. Pd high opens the switch and grounds vbfe.
* The switch gate is slowed to about 100 ns so that vbfe charges from vbcml gently on wake.
* A fast switch pulled vbcml down 0.36 V for a few ns at ss_cold.
xps vbfe switch_g vbcml vdd sg13_lv_pmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u $ about 10 ohm, 1.3 mV at 130 uA of base current
xrsw pd switch_g vss rhigh w=0.5u l=33.7u $ 110 kohm with the switch gate
xnd vbfe pd vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, limits the crowbar while the switch opens

.ends bias
