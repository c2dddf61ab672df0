* Half ring stage
.subckt half_stage inp inn outp outn band0 band1 vctl vb vcc vdd vss

* delay element, the ring stage's second element line for line
xqd2a cn inp d2e vss npn13G2 Nx=1
xqd2b cp inn d2e vss npn13G2 Nx=1
xrd2e d2e d2t vss rppd w=1u l=1.13u
xqd2t d2t vb d2s vss npn13G2 Nx=1
xrd2s d2s vss vss rppd w=1u l=0.9u
xrd2p vcc cp vss rppd w=1u l=1.09u
xrd2n vcc cn vss rppd w=1u l=1.09u
xcd2p cp vss cap_cmim w=1.6u l=1.6u
xcd2n cn vss cap_cmim w=1.6u l=1.6u

* band capacitors
xca2p cp a2p cap_cmim w=2.4u l=2.4u
xca2n cn a2n cap_cmim w=2.4u l=2.4u
xcb2p cp b2p cap_cmim w=3.4u l=3.4u
xcb2n cn b2n cap_cmim w=3.4u l=3.4u
xma2 a2p gate0 a2n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb2 b2p gate1 b2n vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xra2p a2p d2s vss rhigh w=0.5u l=28u
xra2n a2n d2s vss rhigh w=0.5u l=28u
xrb2p b2p d2s vss rhigh w=0.5u l=14u
xrb2n b2n d2s vss rhigh w=0.5u l=14u
cw_a2p a2p vss 0.6f
cw_a2n a2n vss 0.6f
cw_b2p b2p vss 0.6f
cw_b2n b2n vss 0.6f

* tuning pair
xqd2x cn cp d2k vss npn13G2 Nx=1
xqd2y cp cn d2k vss npn13G2 Nx=1
xqd2z d2k d2k d2u vss npn13G2 Nx=2
xqd2u d2u vctl d2v vss npn13G2 Nx=2
xrd2v d2v vss vss rppd w=2u l=0.9u

* band bit buffers
* The switch gates take the band bits through local inverters on vdd. A gate then follows vdd while
* the supplies rise, and the charge that the rising plates couple onto it stays on this stage's short
* net. Through the shared band lines that charge lifted the gates 15 mV above 1.26 V at ff_cold.
xmpb0 band0b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb0 band0b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpb1 band1b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb1 band1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 4 um pmos, so a gate sits within a fraction of a mV of vdd while the ring runs
xmpg0 gate0 band0b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmng0 gate0 band0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpg1 gate1 band1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmng1 gate1 band1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* half mux, the output mux's data pair and load without its select
* Nx=1 and 10 fF put the element and this gate at half the stage delay at every corner run.
xqm1 outn cp em vss npn13G2 Nx=1
xqm2 outp cn em vss npn13G2 Nx=1
* 200 ohm above the tail keeps its Vce below 1.6 V at 2.625 V and 125 C, where 150 ohm gave 1.625 V
xrme em mt vss rppd w=2u l=1.40u
xqmt mt vb tme vss npn13G2 Nx=1
xrte tme vss vss rppd w=2u l=0.9u
xrmp vcc outp vss rppd w=1u l=0.9u
xrmn vcc outn vss rppd w=1u l=0.9u
xcmp outp vss cap_cmim w=2.6u l=2.6u
xcmn outn vss cap_cmim w=2.6u l=2.6u
.ends half_stage
