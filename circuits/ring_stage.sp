* Gated ring stage
.subckt ring_stage ckip ckin ckop ckon rstp rstn clr band0 band1 vctl vb vcc vdd vss

* first delay element
xqd1a d1n ckip d1e vss npn13G2 Nx=1
xqd1b d1p ckin d1e vss npn13G2 Nx=1
* 360 ohm above the tail keeps its Vce below 1.6 V at 2.625 V and 125 C
xrd1e d1e d1t vss rppd w=1u l=1.13u
xqd1t d1t vb d1s vss npn13G2 Nx=1
xrd1s d1s vss vss rppd w=1u l=0.9u
* 350 ohm keeps the tuning pair out of saturation at full ictl
xrd1p vcc d1p vss rppd w=1u l=1.09u
xrd1n vcc d1n vss rppd w=1u l=1.09u
* 4 fF, so that band 0 with the off band capacitors' residue still reaches 1.1 GHz at ss_hot
xcd1p d1p vss cap_cmim w=1.6u l=1.6u
xcd1n d1n vss cap_cmim w=1.6u l=1.6u

* first band capacitors
* Each MIM pair meets at a switch between its bottom plates. An on switch then carries only the
* differential current and both its terminals stay at the bleed level. The bleeds hold the plates at
* the tail emitter's 0.15 V, so the gate never sits more than vdd above the channel, and their
* 0.75 ns with the MIM keeps an off plate under 0.6 V while vcc rises.
* 9 fF and 18 fF, one and two band steps of about 1.11:1 at ss_hot
xca1p d1p a1p cap_cmim w=2.4u l=2.4u
xca1n d1n a1n cap_cmim w=2.4u l=2.4u
xcb1p d1p b1p cap_cmim w=3.4u l=3.4u
xcb1n d1n b1n cap_cmim w=3.4u l=3.4u
* narrow switches, because their junctions add to band 0
xma1 a1p gate0 a1n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb1 b1p gate1 b1n vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 83 and 41 kohm
xra1p a1p d1s vss rhigh w=0.5u l=28u
xra1n a1n d1s vss rhigh w=0.5u l=28u
xrb1p b1p d1s vss rhigh w=0.5u l=14u
xrb1n b1n d1s vss rhigh w=0.5u l=14u
* plate links, 3 um each
cw_a1p a1p vss 0.6f
cw_a1n a1n vss 0.6f
cw_b1p b1p vss 0.6f
cw_b1n b1n vss 0.6f

* first tuning pair
* The tail on vctl carries ictl. A diode above it drops one Vbe at any ictl.
xqd1x d1n d1p d1k vss npn13G2 Nx=1
xqd1y d1p d1n d1k vss npn13G2 Nx=1
xqd1z d1k d1k d1u vss npn13G2 Nx=2
xqd1u d1u vctl d1v vss npn13G2 Nx=2
xrd1v d1v vss vss rppd w=2u l=0.9u

* second delay element, same as the first
xqd2a cn d1p d2e vss npn13G2 Nx=1
xqd2b cp d1n d2e vss npn13G2 Nx=1
xrd2e d2e d2t vss rppd w=1u l=1.13u
xqd2t d2t vb d2s vss npn13G2 Nx=1
xrd2s d2s vss vss rppd w=1u l=0.9u
xrd2p vcc cp vss rppd w=1u l=1.09u
xrd2n vcc cn vss rppd w=1u l=1.09u
xcd2p cp vss cap_cmim w=1.6u l=1.6u
xcd2n cn vss cap_cmim w=1.6u l=1.6u

* second band capacitors, same as the first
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

* second tuning pair
xqd2x cn cp d2k vss npn13G2 Nx=1
xqd2y cp cn d2k vss npn13G2 Nx=1
xqd2z d2k d2k d2u vss npn13G2 Nx=2
xqd2u d2u vctl d2v vss npn13G2 Nx=2
xrd2v d2v vss vss rppd w=2u l=0.9u

* input latch, transparent while ld is low
xql1 ln ckip el1 vss npn13G2 Nx=1
xql2 lp ckin el1 vss npn13G2 Nx=1
xql3 ln lp el2 vss npn13G2 Nx=1
xql4 lp ln el2 vss npn13G2 Nx=1
* The latch closes on ld, not rst, so that it keeps the old value until the hold mux has left it
* when rst falls. On rst a narrow pulse let the latch's new value through the output mux's b side.
xql5 el1 ldn el vss npn13G2 Nx=2
xql6 el2 ldp el vss npn13G2 Nx=2
xqlt el vb tle vss npn13G2 Nx=1
xrle tle vss vss rppd w=1u l=0.9u
* 600 ohm, 0.3 V of swing into the hold mux
xrlp vcc lp vss rppd w=1u l=2.05u
xrln vcc ln vss rppd w=1u l=2.05u

* load delay, ld follows rst one gate later
* Its pair sits on rst at the lower level, so its tail has no resistor above it.
xqda ldan rstp eda vss npn13G2 Nx=2
xqdb ldap rstn eda vss npn13G2 Nx=2
xqdt eda vb tde vss npn13G2 Nx=1
xrde tde vss vss rppd w=1u l=0.9u
* Cascodes with their bases on vcc hold the pair near one Vbe of Vce. With its collectors on
* the loads, a pair on the lower level saw 1.95 V while switching at ss_cold.
xqca ldcn vcc ldan vss npn13G2 Nx=1
xqcb ldcp vcc ldap vss npn13G2 Nx=1
* 350 ohm, 0.18 V of swing is enough for the selects and settles fast
xrdp vcc ldcp vss rppd w=1u l=1.09u
xrdn vcc ldcn vss rppd w=1u l=1.09u

* ld followers
* Nx=2 at 0.25 mA sits about 30 mV higher than a unit follower, which lifts the hold mux tail.
xqfp vcc ldcp ldp vss npn13G2 Nx=2
xqfn vcc ldcn ldn vss npn13G2 Nx=2
* 1.5 kohm keeps the 0.25 mA sources within 0.4 to 1.5 V of Vce at every corner
xrfp ldp fpc vss rppd w=1u l=5.5u
xrfn ldn fnc vss rppd w=1u l=5.5u
xqsp fpc vb fps vss npn13G2 Nx=1
xqsn fnc vb fns vss npn13G2 Nx=1
* 670 ohm, half the unit current
xrsp fps vss vss rppd w=1u l=2.33u
xrsn fns vss vss rppd w=1u l=2.33u

* hold mux, the stage output while ld is low and the latch while ld is high
xqh1 bn ckop eh1 vss npn13G2 Nx=1
xqh2 bp ckon eh1 vss npn13G2 Nx=1
xqh3 bn lp eh2 vss npn13G2 Nx=1
xqh4 bp ln eh2 vss npn13G2 Nx=1
xqh5 eh1 ldn eh vss npn13G2 Nx=2
xqh6 eh2 ldp eh vss npn13G2 Nx=2
* 1 mA and 300 ohm loads keep the hold loop fast enough to pull back an output that has started to move
xqht eh vb the vss npn13G2 Nx=2
xrhe the vss vss rppd w=2u l=0.9u
xrhp vcc bp vss rppd w=1u l=0.9u
xrhn vcc bn vss rppd w=1u l=0.9u

* output mux, c while rstn is high and b while rstp is high
* Nx=2 data pairs carry the 1 mA at the unit density.
xqm1 ckon cp em1 vss npn13G2 Nx=2
xqm2 ckop cn em1 vss npn13G2 Nx=2
xqm3 ckon bp em2 vss npn13G2 Nx=2
xqm4 ckop bn em2 vss npn13G2 Nx=2
* Nx=4 selects on rst and a Nx=1 tail at 1 mA lift the tail's Vce at ss_cold by about 30 mV.
xqm5 em1 rstn em vss npn13G2 Nx=4
xqm6 em2 rstp em vss npn13G2 Nx=4
xqmt em vbm tme vss npn13G2 Nx=1
xrme tme vss vss rppd w=2u l=0.9u
* 300 ohm, 0.3 V of swing under the next stage, the hold mux, clkbuf and tap
xrmp vcc ckop vss rppd w=1u l=0.9u
xrmn vcc ckon vss rppd w=1u l=0.9u

* clear, pulls ckon low while clr is high
* The clear takes the output mux tail's current. 1 kohm keeps its Vce within 0.4 to 1.6 V at 1 mA.
xqcl clc vbc tme vss npn13G2 Nx=1
xrcl ckon clc vss rppd w=1u l=3.58u
* off twin with the clear's base network, so that ckop carries the same load as ckon
xrtw ckop twc vss rppd w=1u l=3.58u
xqtw twc vbt tme vss npn13G2 Nx=1
xmdt vbt vdd tme vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnt vb vss vbt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpt vb vdd vbt vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* band bit buffers
* The switch gates take the band bits through local inverters on vdd. A gate then follows vdd while
* the supplies rise, and the charge that the rising plates couple onto it stays on this stage's short
* net. Through the shared band lines that charge lifted the gates 15 mV above 1.26 V at ff_cold.
xmpb0 band0b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb0 band0b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpb1 band1b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnb1 band1b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 4 um pmos, which holds an on gate within 2 mV of vdd while the ring runs
xmpg0 gate0 band0b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmng0 gate0 band0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpg1 gate1 band1b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmng1 gate1 band1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clr inverter
xmpi clrb clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmni clrb clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* switch the output mux tail base
* The 4u pmos holds the base within a few mV while rst moves em.
xmnm vb clrb vbm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpm vb clr vbm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdm vbm clr tme vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* switch the clear base, held at its emitter while clr is low
xmnc vb clr vbc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpc vb clrb vbc vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdc vbc clrb tme vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends ring_stage
