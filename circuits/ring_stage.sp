* Gated ring stage
.subckt ring_stage ckip ckin ckop ckon rstp rstn clr vctl vb vcc vdd vss

* delay cell
xqa1 an ckip ea vss npn13G2 Nx=1
xqa2 ap ckin ea vss npn13G2 Nx=1
* 300 ohm above the tail keeps its Vce below 1.6 V at 2.625 V and 125 C
xrat ea tac vss rppd w=1u l=0.9u
xqat tac vb tae vss npn13G2 Nx=1
xrae tae vss vss rppd w=1u l=0.9u
* 350 ohm keeps the swing below 0.3 V at full ictl, so the tuning pair stays out of saturation at 125 C
xrap vcc ap vss rppd w=1u l=1.09u
xran vcc an vss rppd w=1u l=1.09u
* 46 fF sets half the stage delay here
xcap ap vss cap_cmim w=5.54u l=5.54u
xcan an vss cap_cmim w=5.54u l=5.54u

* delay tuning pair
* The tail on vctl carries ictl. Delay grows with it, and the cell latches once it reaches the 0.5 mA main tail.
xqa3 an ap eca vss npn13G2 Nx=1
xqa4 ap an eca vss npn13G2 Nx=1
* A diode above the tail drops a Vbe at any ictl, so the tail stays below 1.6 V Vce at low ictl.
xqdca eca eca tcc vss npn13G2 Nx=2
xqca tcc vctl tce vss npn13G2 Nx=2
xrce tce vss vss rppd w=2u l=0.9u

* reset latch, transparent while rstn is high
xql1 ln ckip el1 vss npn13G2 Nx=1
xql2 lp ckin el1 vss npn13G2 Nx=1
xql3 ln lp el2 vss npn13G2 Nx=1
xql4 lp ln el2 vss npn13G2 Nx=1
xql5 el1 rstn el vss npn13G2 Nx=1
xql6 el2 rstp el vss npn13G2 Nx=1
xqlt el vb tle vss npn13G2 Nx=1
xrle tle vss vss rppd w=1u l=0.9u
xrlp vcc lp vss rppd w=1u l=2.05u
xrln vcc ln vss rppd w=1u l=2.05u

* mux, delay cell while rstn is high and latch while rstp is high
xqm1 mn ap em1 vss npn13G2 Nx=1
xqm2 mp an em1 vss npn13G2 Nx=1
xqm3 mn lp em2 vss npn13G2 Nx=1
xqm4 mp ln em2 vss npn13G2 Nx=1
xqm5 em1 rstn em vss npn13G2 Nx=1
xqm6 em2 rstp em vss npn13G2 Nx=1
* The clear takes this tail's current while clr is high. A clear added on top of it pulled mn low
* enough to saturate qm1 and qm7.
xqmt em vbm tme vss npn13G2 Nx=1
xrme tme vss vss rppd w=1u l=0.9u
* same load as the delay cell
xrmp vcc mp vss rppd w=1u l=1.09u
xrmn vcc mn vss rppd w=1u l=1.09u
* 14 fF, so that with the clear path and its twin the mux and buffer make half the stage delay
xcmp mp vss cap_cmim w=3.06u l=3.06u
xcmn mn vss cap_cmim w=3.06u l=3.06u

* clear, pulls mn low while clr is high
xqcl clc vbc tme vss npn13G2 Nx=1
* 2 kohm drops about 1 V at 0.5 mA, which keeps the clear device within 0.4 to 1.6 V of Vce and
* hides its collector from mn
xrcl mn clc vss rppd w=1u l=7.47u
* off twin with the clear's base network, so that mp carries the same load as mn
* A twin with its base on vss left mp 0.3 ps slower than mn.
xrtw mp twc vss rppd w=1u l=7.47u
xqtw twc vbt tme vss npn13G2 Nx=1
xmdt vbt vdd tme vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnt vb vss vbt vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpt vb vdd vbt vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clr inverter
xmpi clrb clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmni clrb clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* switch the mux tail base
* The 4u pmos holds the base within a few mV while rst moves em. With 1u the tail dipped 15 % at
* each rst edge and the latch path slowed by 2 %.
xmnm vb clrb vbm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpm vb clr vbm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmdm vbm clr tme vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* switch the clear base, held at its emitter while clr is low
xmnc vb clr vbc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpc vb clrb vbc vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdc vbc clrb tme vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* mux tuning pair
* Tuning the mux with the delay cell keeps the latch path near half the stage delay.
xqm7 mn mp ecm vss npn13G2 Nx=1
xqm8 mp mn ecm vss npn13G2 Nx=1
xqdcm ecm ecm tmc vss npn13G2 Nx=2
xqcm tmc vctl tmce vss npn13G2 Nx=2
xrcme tmce vss vss rppd w=2u l=0.9u

* output buffer
xqb1 ckon mp eb vss npn13G2 Nx=1
xqb2 ckop mn eb vss npn13G2 Nx=1
* 150 ohm above the 1 mA tail, as in the delay cell
xrbt eb tbc vss rppd w=2u l=0.9u
xqbt tbc vb tbe vss npn13G2 Nx=2
xrbe tbe vss vss rppd w=2u l=0.9u
* 340 ohm holds 0.3 V of swing under the next stage, clkbuf and tap loads
xrbp vcc ckop vss rppd w=1u l=1.05u
xrbn vcc ckon vss rppd w=1u l=1.05u
.ends ring_stage
