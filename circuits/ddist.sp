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

* data-path delay buffer
xqbp bn ap eb vss npn13G2 Nx=2 $ 3 mA at full switch
xqbn bp an eb vss npn13G2 Nx=2 $ 3 mA at full switch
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
