* Data distribution to samplers and toggle

.subckt ddist inp inn d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vb vcc vss

* predriver
xqap an inp ea vss npn13G2 Nx=1 $ 2 mA a side at full switch
xqan ap inn ea vss npn13G2 Nx=1 $ 2 mA a side at full switch
xrlap ap vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing for the followers
xrlan an vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing for the followers
xqta ta vb sa vss npn13G2 Nx=4 $ unit tail law, k=4, 2 mA
xrta sa vss vss rppd w=8u l=2.17u $ 75 ohm
xrca ea ta vss rppd w=4u l=1.40u $ 100 ohm, 0.2 V off the tail Vce at 125 C

* toggle clock followers
xqfp vcc ap rgp vss npn13G2 Nx=1 $ 1 mA into the toggle clock pair
xqfn vcc an rgn vss npn13G2 Nx=1 $ 1 mA into the toggle clock pair

* The 300 ohm between each follower and its source keeps the source under 1.5 V of Vce at
* vcc 2.625 V and 125 C.
xrfp rgp fp vss rppd w=2u l=2.17u $ 300 ohm, 0.3 V
xrfn rgn fn vss rppd w=2u l=2.17u $ 300 ohm, 0.3 V
xqsp fp vb sfp vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrsp sfp vss vss rppd w=4u l=2.17u $ 150 ohm
xqsn fn vb sfn vss npn13G2 Nx=2 $ unit tail law, k=2, 1 mA
xrsn sfn vss vss rppd w=4u l=2.17u $ 150 ohm

* data-path replica of the reset path
* The toggle's clock-to-output and the rxor's xor are copied stage for stage. The delay buffer and
* the sampler buffers below stand for e1 + t_cb - 0.5 UI.

* toggle replica: the slave latch's clock pair on the toggle followers rg, as in the toggle,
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

* rxor replica: the xor with its second input held, as the rxor sees it at a rising data edge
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
* held lower-pair levels, the rxor's b followers with b steady
xqr2f vcc vcc r2hi vss npn13G2 Nx=1 $ rxor b follower, input high
xrr2f r2hi r2lo vss rppd w=1u l=2.05u $ 600 ohm, 0.3 V below, the low b level
xqr2s r2lo vb r2se vss npn13G2 Nx=1 $ unit tail, 0.5 mA, as the rxor's follower source
xrr2s r2se vss vss rppd w=1u l=0.9u $ 300 ohm
* rst driver and net
* A follower can't sit in front of the delay buffer at ss_cold, so the xor load carries the
* capacitance that gives the rst driver's delay.
xcr2p x2p vss cap_cmim w=6.3u l=6.3u $ about 60 fF, first sample at 0.5 UI at tt
xcr2n x2n vss cap_cmim w=6.3u l=6.3u $ about 60 fF, first sample at 0.5 UI at tt

* data-path delay buffer
xqbp bn x2p eb vss npn13G2 Nx=2 $ 3 mA at full switch
xqbn bp x2n eb vss npn13G2 Nx=2 $ 3 mA at full switch
xrlbp bp vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xrlbn bn vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xqtb tb vb sb vss npn13G2 Nx=6 $ unit tail law, k=6, 3 mA
xrtb sb vss vss rppd w=12u l=2.17u $ 50 ohm
xrcb eb tb vss rppd w=6u l=1.41u $ 67 ohm, 0.2 V off the tail Vce at 125 C

* sampler buffers d0 to d3
xq0p d0n bp e0 vss npn13G2 Nx=1 $ 2 mA at full switch
xq0n d0p bn e0 vss npn13G2 Nx=1 $ 2 mA at full switch
xrl0p d0p vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xrl0n d0n vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xqt0 t0 vb s0 vss npn13G2 Nx=4 $ unit tail law, k=4, 2 mA
xrt0 s0 vss vss rppd w=8u l=2.17u $ 75 ohm
xrc0 e0 t0 vss rppd w=4u l=1.40u $ 100 ohm, 0.2 V off the tail Vce at 125 C

xq1p d1n bp e1 vss npn13G2 Nx=1 $ 2 mA at full switch
xq1n d1p bn e1 vss npn13G2 Nx=1 $ 2 mA at full switch
xrl1p d1p vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xrl1n d1n vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xqt1 t1 vb s1 vss npn13G2 Nx=4 $ unit tail law, k=4, 2 mA
xrt1 s1 vss vss rppd w=8u l=2.17u $ 75 ohm
xrc1 e1 t1 vss rppd w=4u l=1.40u $ 100 ohm, 0.2 V off the tail Vce at 125 C

xq2p d2n bp e2 vss npn13G2 Nx=1 $ 2 mA at full switch
xq2n d2p bn e2 vss npn13G2 Nx=1 $ 2 mA at full switch
xrl2p d2p vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xrl2n d2n vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xqt2 t2 vb s2 vss npn13G2 Nx=4 $ unit tail law, k=4, 2 mA
xrt2 s2 vss vss rppd w=8u l=2.17u $ 75 ohm
xrc2 e2 t2 vss rppd w=4u l=1.40u $ 100 ohm, 0.2 V off the tail Vce at 125 C

xq3p d3n bp e3 vss npn13G2 Nx=1 $ 2 mA at full switch
xq3n d3p bn e3 vss npn13G2 Nx=1 $ 2 mA at full switch
xrl3p d3p vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xrl3n d3n vcc vss rppd w=2u l=1.02u $ 150 ohm, 0.3 V swing at 2 mA
xqt3 t3 vb s3 vss npn13G2 Nx=4 $ unit tail law, k=4, 2 mA
xrt3 s3 vss vss rppd w=8u l=2.17u $ 75 ohm
xrc3 e3 t3 vss rppd w=4u l=1.40u $ 100 ohm, 0.2 V off the tail Vce at 125 C

* wires
cw_ap ap vss 4f $ 20 um
cw_an an vss 4f $ 20 um
cw_bp bp vss 20f $ 100 um along the four sampler buffers
cw_bn bn vss 20f $ 100 um along the four sampler buffers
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
