* Gated ring stage
.subckt ring_stage ckip ckin ckop ckon rstp rstn vctl vb vcc vss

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
xqmt em vb tme vss npn13G2 Nx=1
xrme tme vss vss rppd w=1u l=0.9u
* same load as the delay cell, with 17 fF so that the mux and buffer make half the stage delay
xrmp vcc mp vss rppd w=1u l=1.09u
xrmn vcc mn vss rppd w=1u l=1.09u
xcmp mp vss cap_cmim w=3.37u l=3.37u
xcmn mn vss cap_cmim w=3.37u l=3.37u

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
