* Reset pulse XOR
.subckt rxor ap an bp bn en rstp rstn vb vcc vdd vss

* load b like a ring stage output
* The replica then runs as slow as a ring stage, which keeps the pulse as wide as one stage delay.
xcbp bp vss cap_cmim w=4.6u l=4.6u
xcbn bn vss cap_cmim w=4.6u l=4.6u

* followers to the lower level for b
xqfp vcc bp blp vss npn13G2 Nx=1
xqfn vcc bn bln vss npn13G2 Nx=1
* 600 ohm keeps the 0.5 mA sources below 1.5 V Vce at 2.625 V and 125 C
xrfp blp fpc vss rppd w=1u l=2.05u
xrfn bln fnc vss rppd w=1u l=2.05u
xqsp fpc vb fpe vss npn13G2 Nx=1
xqsn fnc vb fne vss npn13G2 Nx=1
xrsp fpe vss vss rppd w=1u l=0.9u
xrsn fne vss vss rppd w=1u l=0.9u

* xor, xp high while a and b differ
xq1 xp ap e1 vss npn13G2 Nx=1
xq2 xn an e1 vss npn13G2 Nx=1
xq3 xn ap e2 vss npn13G2 Nx=1
xq4 xp an e2 vss npn13G2 Nx=1
xq5 e1 blp ex vss npn13G2 Nx=1
xq6 e2 bln ex vss npn13G2 Nx=1
xqxt ex vbx ext vss npn13G2 Nx=2
xrxt ext vss vss rppd w=2u l=0.9u
xrxp vcc xp vss rppd w=1u l=0.9u
xrxn vcc xn vss rppd w=1u l=0.9u

* hold source, takes over the xor current while en is low
* 800 ohm drops the collector node so the source stays below 1.5 V Vce at 2.625 V
xrhc xp hc vss rppd w=1u l=2.82u
xqht hc vbh eht vss npn13G2 Nx=2
xrht eht vss vss rppd w=2u l=0.9u

* enable logic
xmpi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmni enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* switch the xor tail base
* Each tail turns on through a wide gate and off through 20 kohm, so the xor tail and the hold
* source overlap for about 0.5 ns when en moves. A gap would leave rstp and rstn level and
* half-select every mux in the ring.
xmnx vb en vbx vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.06p pd=4.68u ps=7.06u $ on in about 30 ps
xmpx vb enb vbx vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.06p pd=4.68u ps=7.06u
xmdx vbx_d enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrdx vbx vbx_d vss rppd w=0.5u l=37.2u $ 20 kohm, slow turn-off

* switch the hold source base
xmnh vb enb vbh vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.06p pd=4.68u ps=7.06u $ on in about 30 ps
xmph vb en vbh vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.06p pd=4.68u ps=7.06u
xmdh vbh_d en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrdh vbh vbh_d vss rppd w=0.5u l=37.2u $ 20 kohm, slow turn-off

* rst drivers, 3 mA a side into about 300 fF
xqdp vcc xp rstp vss npn13G2 Nx=3
xqdn vcc xn rstn vss npn13G2 Nx=3
* 100 ohm keeps the 3 mA sources below 1.5 V Vce at 2.625 V and 125 C
xrdp rstp dpc vss rppd w=3u l=0.9u
xrdn rstn dnc vss rppd w=3u l=0.9u
xqdsp dpc vb dpe vss npn13G2 Nx=6
xqdsn dnc vb dne vss npn13G2 Nx=6
xrdsp dpe vss vss rppd w=6u l=0.9u
xrdsn dne vss vss rppd w=6u l=0.9u
.ends rxor
