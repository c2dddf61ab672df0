* Gated ring
.subckt ring ictl vctl rstp rstn clr band0 band1 vb vcc vdd vss
+ ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ck4p ck4n ck5p ck5n ck6p ck6n ck7p ck7n ck8p ck8n ck9p ck9n ck10p ck10n ck11p ck11n ck12p ck12n ck13p ck13n ck14p ck14n ck15p ck15n
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n

* delay bias
xbias ictl vctl vss ringbias
* vctl line, 400 um along the nine stages
cw_vctl vctl vss 80f
* clr line to stage 0, 100 um
cw_clr clr vss 20f

* stages, wrap crossed
* Only stage 0 takes clr. Holding one stage leaves exactly one edge in the ring on release.
xstage0 ph7n ph7p ph0p ph0n rstp rstn clr band0 band1 vctl vb vcc vdd vss ring_stage
xstage1 ph0p ph0n ph1p ph1n rstp rstn vss band0 band1 vctl vb vcc vdd vss ring_stage
xstage2 ph1p ph1n ph2p ph2n rstp rstn vss band0 band1 vctl vb vcc vdd vss ring_stage
xstage3 ph2p ph2n ph3p ph3n rstp rstn vss band0 band1 vctl vb vcc vdd vss ring_stage
xstage4 ph3p ph3n ph4p ph4n rstp rstn vss band0 band1 vctl vb vcc vdd vss ring_stage
xstage5 ph4p ph4n ph5p ph5n rstp rstn vss band0 band1 vctl vb vcc vdd vss ring_stage
xstage6 ph5p ph5n ph6p ph6n rstp rstn vss band0 band1 vctl vb vcc vdd vss ring_stage
xstage7 ph6p ph6n ph7p ph7n rstp rstn vss band0 band1 vctl vb vcc vdd vss ring_stage

* clock buffers and taps, one of each on every stage
xclkbuf0 ph0p ph0n ck0p ck0n vb vcc vss clkbuf
xtap0 ph0p ph0n tap0 vcc vdd vss cml2cmos
xclkbuf1 ph1p ph1n ck1p ck1n vb vcc vss clkbuf
xtap1 ph1p ph1n tap1 vcc vdd vss cml2cmos
xclkbuf2 ph2p ph2n ck2p ck2n vb vcc vss clkbuf
xtap2 ph2p ph2n tap2 vcc vdd vss cml2cmos
xclkbuf3 ph3p ph3n ck3p ck3n vb vcc vss clkbuf
xtap3 ph3p ph3n tap3 vcc vdd vss cml2cmos
xclkbuf4 ph4p ph4n ck4p ck4n vb vcc vss clkbuf
xtap4 ph4p ph4n tap4 vcc vdd vss cml2cmos
xclkbuf5 ph5p ph5n ck5p ck5n vb vcc vss clkbuf
xtap5 ph5p ph5n tap5 vcc vdd vss cml2cmos
xclkbuf6 ph6p ph6n ck6p ck6n vb vcc vss clkbuf
xtap6 ph6p ph6n tap6 vcc vdd vss cml2cmos
xclkbuf7 ph7p ph7n ck7p ck7n vb vcc vss clkbuf
xtap7 ph7p ph7n tap7 vcc vdd vss cml2cmos

* phase k+8 is the swapped clock buffer output
* The second sampler sits on its own branch of the clock net, so each pair is joined by its metal.
rw_ck0p ck0p ck8n 2
rw_ck0n ck0n ck8p 2
rw_ck1p ck1p ck9n 2
rw_ck1n ck1n ck9p 2
rw_ck2p ck2p ck10n 2
rw_ck2n ck2n ck10p 2
rw_ck3p ck3p ck11n 2
rw_ck3n ck3n ck11p 2
rw_ck4p ck4p ck12n 2
rw_ck4n ck4n ck12p 2
rw_ck5p ck5p ck13n 2
rw_ck5n ck5n ck13p 2
rw_ck6p ck6p ck14n 2
rw_ck6n ck6n ck14p 2
rw_ck7p ck7p ck15n 2
rw_ck7n ck7n ck15p 2

* stage output wires: link 60 um, clock buffer 30 um, tap 40 um
cw_link0p ph0p vss 12f
cw_clkbuf0p ph0p vss 6f
cw_tap0p ph0p vss 8f
cw_link0n ph0n vss 12f
cw_clkbuf0n ph0n vss 6f
cw_tap0n ph0n vss 8f
cw_link1p ph1p vss 12f
cw_clkbuf1p ph1p vss 6f
cw_tap1p ph1p vss 8f
cw_link1n ph1n vss 12f
cw_clkbuf1n ph1n vss 6f
cw_tap1n ph1n vss 8f
cw_link2p ph2p vss 12f
cw_clkbuf2p ph2p vss 6f
cw_tap2p ph2p vss 8f
cw_link2n ph2n vss 12f
cw_clkbuf2n ph2n vss 6f
cw_tap2n ph2n vss 8f
cw_link3p ph3p vss 12f
cw_clkbuf3p ph3p vss 6f
cw_tap3p ph3p vss 8f
cw_link3n ph3n vss 12f
cw_clkbuf3n ph3n vss 6f
cw_tap3n ph3n vss 8f
cw_link4p ph4p vss 12f
cw_clkbuf4p ph4p vss 6f
cw_tap4p ph4p vss 8f
cw_link4n ph4n vss 12f
cw_clkbuf4n ph4n vss 6f
cw_tap4n ph4n vss 8f
cw_link5p ph5p vss 12f
cw_clkbuf5p ph5p vss 6f
cw_tap5p ph5p vss 8f
cw_link5n ph5n vss 12f
cw_clkbuf5n ph5n vss 6f
cw_tap5n ph5n vss 8f
cw_link6p ph6p vss 12f
cw_clkbuf6p ph6p vss 6f
cw_tap6p ph6p vss 8f
cw_link6n ph6n vss 12f
cw_clkbuf6n ph6n vss 6f
cw_tap6n ph6n vss 8f
cw_link7p ph7p vss 12f
cw_clkbuf7p ph7p vss 6f
cw_tap7p ph7p vss 8f
cw_link7n ph7n vss 12f
cw_clkbuf7n ph7n vss 6f
cw_tap7n ph7n vss 8f

* rst tree, 640 um a side matched to nine leaves
cw_rstp rstp vss 128f
cw_rstn rstn vss 128f

* dummy rst load in place of the replica stage
xdummy rstp rstn vb vcc vss rst_load
.ends ring
