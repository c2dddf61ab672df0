* Data distribution to samplers and toggle

.subckt ddist inp inn d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vb vcc vss

* predriver
xqap an inp ea vss npn13G2 Nx=1 $ 1 mA at full switch
xqan ap inn ea vss npn13G2 Nx=1 $ 1 mA at full switch
xrlap ap vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing for the followers
xrlan an vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing for the followers
xqta ta vb sa vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrta sa vss vss rppd w=2u l=0.9u $ 150 ohm
xrca ea ta vss rppd w=2u l=1.40u $ 200 ohm, 0.2 V off the tail Vce at 125 C

* toggle clock followers
xqfp vcc ap rgp vss npn13G2 Nx=1 $ 0.5 mA into the toggle clock pairs
xqfn vcc an rgn vss npn13G2 Nx=1 $ 0.5 mA into the toggle clock pairs

* The 600 ohm between each follower and its source keeps the source under 1.5 V of Vce at
* vcc 2.625 V and 125 C.
xrfp rgp fp vss rppd w=1u l=2.05u $ 600 ohm, 0.3 V
xrfn rgn fn vss rppd w=1u l=2.05u $ 600 ohm, 0.3 V
xqsp fp vb sfp vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xrsp sfp vss vss rppd w=1u l=0.9u $ 300 ohm
xqsn fn vb sfn vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xrsn sfn vss vss rppd w=1u l=0.9u $ 300 ohm

* data-path copy of the clock path
* Each untuned gate between a data edge and a sampler clock pin (toggle, rxor's xor, rst driver and
* net, load delay, hold mux, clkbuf) has a copy here, so the first clock edge after a reset comes
* the half stage's half UI after the data edge at the sampler pins. The sampler buffers stand for
* the output mux.

* toggle copy: the slave latch's clock pair on the toggle followers rg, as in the toggle,
* switching into a cascode with its base at vcc in place of the track pair
xqr1lp r1cp rgp r1e vss npn13G2 Nx=1 $ toggle clock pair device
xqr1ln r1cn rgn r1e vss npn13G2 Nx=1 $ toggle clock pair device
xqr1cp r1n vcc r1cp vss npn13G2 Nx=1 $ track device of the toggle, fully on
xqr1cn r1p vcc r1cn vss npn13G2 Nx=1 $ track device of the toggle, fully on
xqr1t r1e vb r1et vss npn13G2 Nx=2 $ toggle latch tail, unit tail law, k=2, 1 mA
xrr1t r1et vss vss rppd w=2u l=0.9u $ toggle latch tail resistor, 150 ohm
xrr1p vcc r1p vss rppd w=1u l=0.9u $ toggle load, 300 ohm, 0.3 V swing
xrr1n vcc r1n vss rppd w=1u l=0.9u $ toggle load, 300 ohm, 0.3 V swing
* the slave's hold pair and the master's track inputs on each output
* Their emitters sit on vcc, so they stay off and add the latch's capacitance without a floating node.
xqr1hp r1n r1p vcc vss npn13G2 Nx=1 $ toggle hold pair device
xqr1hn r1p r1n vcc vss npn13G2 Nx=1 $ toggle hold pair device
xqr1mp vcc r1p vcc vss npn13G2 Nx=1 $ toggle master track input
xqr1mn vcc r1n vcc vss npn13G2 Nx=1 $ toggle master track input
* keep the cascodes conducting
* An off cascode's emitter drifts up for several UI after each edge. Without the bleeds the rising
* edges of PRBS7 spread over 0.065 UI at the sampler pins (tt), with them over 0.024 UI.
xrr1bp r1cp vss vss rhigh w=0.5u l=12u $ 39 kohm, 40 uA
xrr1bn r1cn vss vss rhigh w=0.5u l=12u $ 39 kohm, 40 uA
xcr1p r1p vss cap_cmim w=1.5u l=1.5u $ 4 fF, the half stage input and its wire less the xor copy
xcr1n r1n vss cap_cmim w=1.5u l=1.5u $ 4 fF, the half stage input and its wire less the xor copy

* xor copy, its second input held as the rxor's b is at a rising data edge
xqr2a x2n r1p r2e1 vss npn13G2 Nx=1 $ rxor xor quad device
xqr2b x2p r1n r2e1 vss npn13G2 Nx=1 $ rxor xor quad device
xqr2c x2p r1p r2e2 vss npn13G2 Nx=1 $ rxor xor quad device, its tail side off
xqr2d x2n r1n r2e2 vss npn13G2 Nx=1 $ rxor xor quad device, its tail side off
xqr2l r2e1 r2hi r2x vss npn13G2 Nx=1 $ rxor lower pair, on
xqr2m r2e2 r2lo r2x vss npn13G2 Nx=1 $ rxor lower pair, off
xqr2t r2x vb r2xt vss npn13G2 Nx=2 $ rxor xor tail, unit tail law, k=2, 1 mA
xrr2t r2xt vss vss rppd w=2u l=0.9u $ rxor xor tail resistor, 150 ohm
xrr2p vcc x2p vss rppd w=1u l=0.9u $ rxor load, 300 ohm, 0.3 V swing
xrr2n vcc x2n vss rppd w=1u l=0.9u $ rxor load, 300 ohm, 0.3 V swing
xcr2p x2p vss cap_cmim w=3u l=3u $ 14 fF, the rst driver and hold source less the copy's driver, set at tt
xcr2n x2n vss cap_cmim w=3u l=3u $ 14 fF, the rst driver and hold source less the copy's driver, set at tt
* held lower-pair levels, the rxor's b followers with b steady
xqr2f vcc vcc r2hi vss npn13G2 Nx=1 $ rxor b follower, input high
xrr2f r2hi r2lo vss rppd w=1u l=4.32u $ 1.2 kohm, 0.3 V below, the low b level
xqr2s r2lo vb r2se vss npn13G2 Nx=1 $ 0.25 mA, enough for one held base pair
xrr2s r2se vss vss rppd w=1u l=2.05u $ 600 ohm

* rst driver copy, a third of the rst driver into a third of the rst net
xqr3p vcc x2p r3p vss npn13G2 Nx=1 $ a third of the rst driver, 1 mA
xqr3n vcc x2n r3n vss npn13G2 Nx=1 $ a third of the rst driver, 1 mA
xrr3p r3p r3pc vss rppd w=1u l=0.9u $ 300 ohm, as the driver's 100 ohm at a third of its current
xrr3n r3n r3nc vss rppd w=1u l=0.9u $ 300 ohm, as the driver's 100 ohm at a third of its current
xqr3sp r3pc vb r3pe vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xqr3sn r3nc vb r3ne vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrr3sp r3pe vss vss rppd w=2u l=0.9u $ 150 ohm
xrr3sn r3ne vss vss rppd w=2u l=0.9u $ 150 ohm
* three stages' output mux selects on one output mux tail
* Sharing one tail keeps the base load of three selects at a third of their current.
xqr3m5 r3e1 r3n r3e vss npn13G2 Nx=4 $ output mux select
xqr3m6 r3e2 r3p r3e vss npn13G2 Nx=4 $ output mux select
xqr3m7 r3e1 r3n r3e vss npn13G2 Nx=4 $ output mux select
xqr3m8 r3e2 r3p r3e vss npn13G2 Nx=4 $ output mux select
xqr3m9 r3e1 r3n r3e vss npn13G2 Nx=4 $ output mux select
xqr3ma r3e2 r3p r3e vss npn13G2 Nx=4 $ output mux select
xqr3mt r3e vb r3te vss npn13G2 Nx=1 $ output mux tail, 1 mA
xrr3mt r3te vss vss rppd w=2u l=0.9u $ 150 ohm
xqr3m1 vcc vcc r3e1 vss npn13G2 Nx=4 $ output mux data pairs
xqr3m3 vcc vcc r3e2 vss npn13G2 Nx=4 $ output mux data pairs
* two more stages' load delay pairs, on the same tail
* Their collectors sit one Vbe below vcc, as behind the stage's cascodes, which holds them under 1.6 V.
xqr3da r3e1 r3p r3e vss npn13G2 Nx=2 $ load delay pair
xqr3db r3e2 r3n r3e vss npn13G2 Nx=2 $ load delay pair
xqr3dc r3e1 r3p r3e vss npn13G2 Nx=2 $ load delay pair
xqr3dd r3e2 r3n r3e vss npn13G2 Nx=2 $ load delay pair
* a third of the rst tree
cw_r3p r3p vss 42.7f $ 213 um
cw_r3n r3n vss 42.7f $ 213 um

* load delay copy, as in the ring stage
xqr4a r4an r3p r4e vss npn13G2 Nx=2 $ load delay pair
xqr4b r4ap r3n r4e vss npn13G2 Nx=2 $ load delay pair
xqr4t r4e vb r4te vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xrr4t r4te vss vss rppd w=1u l=0.9u $ 300 ohm
xqr4ca r4cn vcc r4an vss npn13G2 Nx=1 $ load delay cascode
xqr4cb r4cp vcc r4ap vss npn13G2 Nx=1 $ load delay cascode
xrr4p vcc r4cp vss rppd w=1u l=1.09u $ 350 ohm, as the load delay
xrr4n vcc r4cn vss rppd w=1u l=1.09u $ 350 ohm, as the load delay
xrr4bp r4an vss vss rhigh w=0.5u l=12u $ 39 kohm, keeps the cascode conducting
xrr4bn r4ap vss vss rhigh w=0.5u l=12u $ 39 kohm, keeps the cascode conducting
xqr4fp vcc r4cp r4p vss npn13G2 Nx=2 $ ld follower
xqr4fn vcc r4cn r4n vss npn13G2 Nx=2 $ ld follower
xrr4fp r4p r4pc vss rppd w=1u l=5.5u $ 1.5 kohm, as the ld follower
xrr4fn r4n r4nc vss rppd w=1u l=5.5u $ 1.5 kohm, as the ld follower
xqr4sp r4pc vb r4ps vss npn13G2 Nx=1 $ 0.25 mA source
xqr4sn r4nc vb r4ns vss npn13G2 Nx=1 $ 0.25 mA source
xrr4sp r4ps vss vss rppd w=1u l=2.33u $ 670 ohm
xrr4sn r4ns vss vss rppd w=1u l=2.33u $ 670 ohm
* the input latch's select on ld, off
xqr4lp vcc r4p vcc vss npn13G2 Nx=2 $ input latch select
xqr4ln vcc r4n vcc vss npn13G2 Nx=2 $ input latch select

* hold mux copy, switched by its select between a held high and a held low input
* The pairs are crossed so that d0 to d3 rise on a rising data edge.
xqr5a r5n r5lo r5e1 vss npn13G2 Nx=1 $ hold mux pair on the stage output, low
xqr5b r5p vcc r5e1 vss npn13G2 Nx=1 $ hold mux pair on the stage output, high
xqr5c r5n vcc r5e2 vss npn13G2 Nx=1 $ hold mux pair on the latch, high
xqr5d r5p r5lo r5e2 vss npn13G2 Nx=1 $ hold mux pair on the latch, low
xqr5s r5e1 r4n r5e vss npn13G2 Nx=2 $ hold mux select
xqr5l r5e2 r4p r5e vss npn13G2 Nx=2 $ hold mux select
xqr5t r5e vb r5te vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrr5t r5te vss vss rppd w=2u l=0.9u $ 150 ohm
xrr5p vcc r5p vss rppd w=1u l=0.9u $ 300 ohm, as the hold mux
xrr5n vcc r5n vss rppd w=1u l=0.9u $ 300 ohm, as the hold mux
* held low input, 0.3 V below vcc
xrr5h vcc r5lo vss rppd w=1u l=11.2u $ 3 kohm
xrr5l r5lo vss vss rhigh w=0.5u l=6.1u $ 20 kohm, 0.1 mA through the divider

* clock buffer copy
xrr6bp vcc r6bp vss rppd w=1u l=1.8u $ 530 ohm, as the clock buffer
xrr6bn vcc r6bn vss rppd w=1u l=1.8u $ 530 ohm, as the clock buffer
xqr6a r6bn r5p r6pr vss npn13G2 Nx=1 $ clock buffer pair, 0.5 mA
xqr6b r6bp r5n r6pr vss npn13G2 Nx=1 $ clock buffer pair, 0.5 mA
xrr6pr r6pr r6t vss rppd w=1u l=1.3u $ 400 ohm, as the clock buffer
xqr6t r6t vb r6te vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xrr6te r6te vss vss rppd w=1u l=0.9u $ 300 ohm
xqr6fp vcc r6bp r6p vss npn13G2 Nx=4 $ clock buffer follower
xqr6fn vcc r6bn r6n vss npn13G2 Nx=4 $ clock buffer follower
xrr6fp r6p r6sp vss rppd w=1u l=2.65u $ 750 ohm, as the clock buffer
xrr6fn r6n r6sn vss rppd w=1u l=2.65u $ 750 ohm, as the clock buffer
xqr6sp r6sp vb r6spe vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xqr6sn r6sn vb r6sne vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xrr6sp r6spe vss vss rppd w=1u l=0.9u $ 300 ohm
xrr6sn r6sne vss vss rppd w=1u l=0.9u $ 300 ohm

* sampler buffers d0 to d3
* Each buffer's pair is a sampler clock pair on the clock buffer copy's level, and its 1 mA into
* 300 ohm stands for the output mux. The cascodes hold the pair near one Vbe, because from the
* clock buffer's level its Vce reached 1.51 V at ss_hot and more at 2.625 V.
xq0p c0n r6p t0 vss npn13G2 Nx=4 $ Nx=4 holds the tail above 0.4 V at ss_cold, as in the sampler
xq0n c0p r6n t0 vss npn13G2 Nx=4 $ Nx=4 holds the tail above 0.4 V at ss_cold, as in the sampler
xq0cp d0n vcc c0n vss npn13G2 Nx=1 $ cascode, Vce one Vbe less the swing
xq0cn d0p vcc c0p vss npn13G2 Nx=1 $ cascode
xrb0p c0n vss vss rhigh w=0.5u l=18u $ 59 kohm, keeps the cascode conducting
xrb0n c0p vss vss rhigh w=0.5u l=18u $ 59 kohm, keeps the cascode conducting
xrl0p d0p vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xrl0n d0n vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xqt0 t0 vb s0 vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrt0 s0 vss vss rppd w=2u l=0.9u $ 150 ohm

xq1p c1n r6p t1 vss npn13G2 Nx=4 $ as xq0p
xq1n c1p r6n t1 vss npn13G2 Nx=4 $ as xq0n
xq1cp d1n vcc c1n vss npn13G2 Nx=1 $ cascode
xq1cn d1p vcc c1p vss npn13G2 Nx=1 $ cascode
xrb1p c1n vss vss rhigh w=0.5u l=18u $ as xrb0p
xrb1n c1p vss vss rhigh w=0.5u l=18u $ as xrb0p
xrl1p d1p vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xrl1n d1n vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xqt1 t1 vb s1 vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrt1 s1 vss vss rppd w=2u l=0.9u $ 150 ohm

xq2p c2n r6p t2 vss npn13G2 Nx=4 $ as xq0p
xq2n c2p r6n t2 vss npn13G2 Nx=4 $ as xq0n
xq2cp d2n vcc c2n vss npn13G2 Nx=1 $ cascode
xq2cn d2p vcc c2p vss npn13G2 Nx=1 $ cascode
xrb2p c2n vss vss rhigh w=0.5u l=18u $ as xrb0p
xrb2n c2p vss vss rhigh w=0.5u l=18u $ as xrb0p
xrl2p d2p vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xrl2n d2n vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xqt2 t2 vb s2 vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrt2 s2 vss vss rppd w=2u l=0.9u $ 150 ohm

xq3p c3n r6p t3 vss npn13G2 Nx=4 $ as xq0p
xq3n c3p r6n t3 vss npn13G2 Nx=4 $ as xq0n
xq3cp d3n vcc c3n vss npn13G2 Nx=1 $ cascode
xq3cn d3p vcc c3p vss npn13G2 Nx=1 $ cascode
xrb3p c3n vss vss rhigh w=0.5u l=18u $ as xrb0p
xrb3n c3p vss vss rhigh w=0.5u l=18u $ as xrb0p
xrl3p d3p vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xrl3n d3n vcc vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xqt3 t3 vb s3 vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrt3 s3 vss vss rppd w=2u l=0.9u $ 150 ohm

* wires
cw_ap ap vss 4f $ 20 um
cw_an an vss 4f $ 20 um
cw_r6p r6p vss 24f $ 120 um to and along the buffers, as a clock net to two samplers
cw_r6n r6n vss 24f $ 120 um to and along the buffers, as a clock net to two samplers
cw_rgp rgp vss 10f $ 50 um to toggle
cw_rgn rgn vss 10f $ 50 um to toggle
cw_d0p d0p vss 20f $ 100 um along four samplers
cw_d0n d0n vss 20f $ 100 um along four samplers
cw_d1p d1p vss 20f $ 100 um along four samplers
cw_d1n d1n vss 20f $ 100 um along four samplers
cw_d2p d2p vss 20f $ 100 um along four samplers
cw_d2n d2n vss 20f $ 100 um along four samplers
cw_d3p d3p vss 20f $ 100 um along four samplers
cw_d3n d3n vss 20f $ 100 um along four samplers

.ends ddist
