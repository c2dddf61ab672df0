* Receiver lane
.subckt lane pad_p pad_n iref band0 band1 d0 d1 d2 d3 d4 d5 d6 d7 b0 b1 b2 pd rst_en clr rstb
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ q0 q1 q2 q3 clk250 vcc vdd vdd_chain vdd_load vss

* termination and bias
xterm pad_p pad_n vcc vss term
xbias iref pd idac vbfe vbcml vdd vcc vss bias
xdac idac d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd vss dac
* bias lines, 600 um each
cw_vbfe vbfe vss 120f
cw_vbcml vbcml vss 120f

* data path
xctle pad_p pad_n ctp ctn b0 b1 b2 vbfe vcc vss ctle
xla ctp ctn lap lan vbfe vcc vss la
xddist lap lan d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vbfe vcc vss ddist
* ctle to la 40 um, la to ddist 40 um
cw_ctp ctp vss 8f
cw_ctn ctn vss 8f
cw_lap lap vss 8f
cw_lan lan vss 8f

* reset path
xtoggle rgp rgn tgp tgn vbfe vcc vss toggle
xhalf tgp tgn half_p half_n band0 band1 vctl vbcml vcc vdd vss half_stage
xreplica half_p half_n rep_p rep_n hold_p hold_n vss band0 band1 vctl vbcml vcc vdd vss ring_stage
xrxor half_p half_n rep_p rep_n rst_en rstp rstn vbcml vcc vdd vss rxor
* toggle to half stage 20 um, half stage to rxor and replica 60 um, replica to rxor 40 um
cw_tgp tgp vss 4f
cw_tgn tgn vss 4f
cw_half_p half_p vss 12f
cw_half_n half_n vss 12f
cw_rep_p rep_p vss 8f
cw_rep_n rep_n vss 8f

* replica rst held at the delay-path level
xrhold vcc hold_a vss rppd w=1u l=2.05u
xqhold_a hold_a vbcml hold_ae vss npn13G2 Nx=1
xrhold_ae hold_ae vss vss rppd w=1u l=0.9u
xqhold_p vcc hold_a hold_p vss npn13G2 Nx=1
xqhold_n vcc vcc hold_n vss npn13G2 Nx=1
* 600 ohm keeps the follower sources below 1.5 V Vce at 2.625 V and 125 C
xrhold_ps hold_p hold_pc vss rppd w=1u l=2.05u
xqhold_ps hold_pc vbcml hold_pe vss npn13G2 Nx=1
xrhold_pe hold_pe vss vss rppd w=1u l=0.9u
xrhold_ns hold_n hold_nc vss rppd w=1u l=2.05u
xqhold_ns hold_nc vbcml hold_ne vss npn13G2 Nx=1
xrhold_ne hold_ne vss vss rppd w=1u l=0.9u

* gated ring, clock buffers and taps
xring ictl vctl rstp rstn clr band0 band1 vbcml vcc vdd vss
+ ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ck4p ck4n ck5p ck5n ck6p ck6n ck7p ck7n ck8p ck8n ck9p ck9n ck10p ck10n ck11p ck11n ck12p ck12n ck13p ck13n ck14p ck14n ck15p ck15n
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ring

* samplers, four on each ddist output
xsampler0 d0p d0n ck0p ck0n sq0p sq0n vbcml vcc vss sampler
xsampler1 d0p d0n ck1p ck1n sq1p sq1n vbcml vcc vss sampler
xsampler2 d0p d0n ck2p ck2n sq2p sq2n vbcml vcc vss sampler
xsampler3 d0p d0n ck3p ck3n sq3p sq3n vbcml vcc vss sampler
xsampler4 d1p d1n ck4p ck4n sq4p sq4n vbcml vcc vss sampler
xsampler5 d1p d1n ck5p ck5n sq5p sq5n vbcml vcc vss sampler
xsampler6 d1p d1n ck6p ck6n sq6p sq6n vbcml vcc vss sampler
xsampler7 d1p d1n ck7p ck7n sq7p sq7n vbcml vcc vss sampler
xsampler8 d2p d2n ck8p ck8n sq8p sq8n vbcml vcc vss sampler
xsampler9 d2p d2n ck9p ck9n sq9p sq9n vbcml vcc vss sampler
xsampler10 d2p d2n ck10p ck10n sq10p sq10n vbcml vcc vss sampler
xsampler11 d2p d2n ck11p ck11n sq11p sq11n vbcml vcc vss sampler
xsampler12 d3p d3n ck12p ck12n sq12p sq12n vbcml vcc vss sampler
xsampler13 d3p d3n ck13p ck13n sq13p sq13n vbcml vcc vss sampler
xsampler14 d3p d3n ck14p ck14n sq14p sq14n vbcml vcc vss sampler
xsampler15 d3p d3n ck15p ck15n sq15p sq15n vbcml vcc vss sampler
* ddist outputs 120 um to their four samplers
cw_d0p d0p vss 24f
cw_d0n d0n vss 24f
cw_d1p d1p vss 24f
cw_d1n d1n vss 24f
cw_d2p d2p vss 24f
cw_d2n d2n vss 24f
cw_d3p d3p vss 24f
cw_d3n d3n vss 24f

* sampler outputs to CMOS, 20 um each
xconv0 sq0p sq0n s0 vcc vdd vss cml2cmos
xconv1 sq1p sq1n s1 vcc vdd vss cml2cmos
xconv2 sq2p sq2n s2 vcc vdd vss cml2cmos
xconv3 sq3p sq3n s3 vcc vdd vss cml2cmos
xconv4 sq4p sq4n s4 vcc vdd vss cml2cmos
xconv5 sq5p sq5n s5 vcc vdd vss cml2cmos
xconv6 sq6p sq6n s6 vcc vdd vss cml2cmos
xconv7 sq7p sq7n s7 vcc vdd vss cml2cmos
xconv8 sq8p sq8n s8 vcc vdd vss cml2cmos
xconv9 sq9p sq9n s9 vcc vdd vss cml2cmos
xconv10 sq10p sq10n s10 vcc vdd vss cml2cmos
xconv11 sq11p sq11n s11 vcc vdd vss cml2cmos
xconv12 sq12p sq12n s12 vcc vdd vss cml2cmos
xconv13 sq13p sq13n s13 vcc vdd vss cml2cmos
xconv14 sq14p sq14n s14 vcc vdd vss cml2cmos
xconv15 sq15p sq15n s15 vcc vdd vss cml2cmos
cw_sq0p sq0p vss 4f
cw_sq0n sq0n vss 4f
cw_sq1p sq1p vss 4f
cw_sq1n sq1n vss 4f
cw_sq2p sq2p vss 4f
cw_sq2n sq2n vss 4f
cw_sq3p sq3p vss 4f
cw_sq3n sq3n vss 4f
cw_sq4p sq4p vss 4f
cw_sq4n sq4n vss 4f
cw_sq5p sq5p vss 4f
cw_sq5n sq5n vss 4f
cw_sq6p sq6p vss 4f
cw_sq6n sq6n vss 4f
cw_sq7p sq7p vss 4f
cw_sq7n sq7n vss 4f
cw_sq8p sq8p vss 4f
cw_sq8n sq8n vss 4f
cw_sq9p sq9p vss 4f
cw_sq9n sq9n vss 4f
cw_sq10p sq10p vss 4f
cw_sq10n sq10n vss 4f
cw_sq11p sq11p vss 4f
cw_sq11n sq11n vss 4f
cw_sq12p sq12p vss 4f
cw_sq12n sq12n vss 4f
cw_sq13p sq13p vss 4f
cw_sq13n sq13n vss 4f
cw_sq14p sq14p vss 4f
cw_sq14n sq14n vss 4f
cw_sq15p sq15p vss 4f
cw_sq15n sq15n vss 4f

* divider on phases 2 and 6
* The taps sit three phases earlier than the typical-corner choice, because the capture clocks ran
* late at ss_hot and left chain 0 a hold margin of 17 ps (lane bench at every corner).
xdiv4 tap2 tap6 rstb c500_0 c250_0 c500_1 c250_1 c500_2 c250_2 c500_3 c250_3 clk250 vdd vss div4
* taps 150 um to the divider
cw_tapa tap2 vss 30f
cw_tapb tap6 vss 30f

* full chain on sampler 0, loads on the rest
xdemux0 s0 c500_0 c250_0 q0 q1 q2 q3 vdd_chain vss demux4
xload1 s1 c500_0 c250_0 vdd_load vss demux4_load
xload2 s2 c500_0 c250_0 vdd_load vss demux4_load
xload3 s3 c500_0 c250_0 vdd_load vss demux4_load
xload4 s4 c500_1 c250_1 vdd_load vss demux4_load
xload5 s5 c500_1 c250_1 vdd_load vss demux4_load
xload6 s6 c500_1 c250_1 vdd_load vss demux4_load
xload7 s7 c500_1 c250_1 vdd_load vss demux4_load
xload8 s8 c500_2 c250_2 vdd_load vss demux4_load
xload9 s9 c500_2 c250_2 vdd_load vss demux4_load
xload10 s10 c500_2 c250_2 vdd_load vss demux4_load
xload11 s11 c500_2 c250_2 vdd_load vss demux4_load
xload12 s12 c500_3 c250_3 vdd_load vss demux4_load
xload13 s13 c500_3 c250_3 vdd_load vss demux4_load
xload14 s14 c500_3 c250_3 vdd_load vss demux4_load
xload15 s15 c500_3 c250_3 vdd_load vss demux4_load
* sampler CMOS outputs 80 um to their demultiplexers
cw_s0 s0 vss 16f
cw_s1 s1 vss 16f
cw_s2 s2 vss 16f
cw_s3 s3 vss 16f
cw_s4 s4 vss 16f
cw_s5 s5 vss 16f
cw_s6 s6 vss 16f
cw_s7 s7 vss 16f
cw_s8 s8 vss 16f
cw_s9 s9 vss 16f
cw_s10 s10 vss 16f
cw_s11 s11 vss 16f
cw_s12 s12 vss 16f
cw_s13 s13 vss 16f
cw_s14 s14 vss 16f
cw_s15 s15 vss 16f
* group clocks 200 um to four demultiplexers
cw_c500_0 c500_0 vss 40f
cw_c250_0 c250_0 vss 40f
cw_c500_1 c500_1 vss 40f
cw_c250_1 c250_1 vss 40f
cw_c500_2 c500_2 vss 40f
cw_c250_2 c250_2 vss 40f
cw_c500_3 c500_3 vss 40f
cw_c250_3 c250_3 vss 40f
.ends lane
