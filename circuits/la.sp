* Limiting amplifier

.subckt la inp inn outp outn vb vcc vss

* stage 1
xq1p m1n inp e1 vss npn13G2 Nx=2 $ 1.5 mA a side, Nx=2 halves the base resistance
xq1n m1p inn e1 vss npn13G2 Nx=2 $ 1.5 mA a side, Nx=2 halves the base resistance
xrl1p m1p vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xrl1n m1n vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xqt1 t1 vb s1 vss npn13G2 Nx=6 $ unit tail law, k=6, 3 mA
xrt1 s1 vss vss rppd w=12u l=2.17u $ 50 ohm
xrc1 e1 t1 vss rppd w=6u l=1.41u $ 67 ohm, 0.2 V off the tail Vce at 125 C

* stage 2
xq2p m2n m1p e2 vss npn13G2 Nx=2 $ 1.5 mA a side, Nx=2 halves the base resistance
xq2n m2p m1n e2 vss npn13G2 Nx=2 $ 1.5 mA a side, Nx=2 halves the base resistance
xrl2p m2p vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xrl2n m2n vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xqt2 t2 vb s2 vss npn13G2 Nx=6 $ unit tail law, k=6, 3 mA
xrt2 s2 vss vss rppd w=12u l=2.17u $ 50 ohm
xrc2 e2 t2 vss rppd w=6u l=1.41u $ 67 ohm, 0.2 V off the tail Vce at 125 C

* stage 3
xq3p outn m2p e3 vss npn13G2 Nx=2 $ 1.5 mA a side, Nx=2 halves the base resistance
xq3n outp m2n e3 vss npn13G2 Nx=2 $ 1.5 mA a side, Nx=2 halves the base resistance
xrl3p outp vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xrl3n outn vcc vss rppd w=2u l=0.635u $ 100 ohm, 0.3 V swing at 3 mA
xqt3 t3 vb s3 vss npn13G2 Nx=6 $ unit tail law, k=6, 3 mA
xrt3 s3 vss vss rppd w=12u l=2.17u $ 50 ohm
xrc3 e3 t3 vss rppd w=6u l=1.41u $ 67 ohm, 0.2 V off the tail Vce at 125 C

* wires
cw_m1p m1p vss 4f $ 20 um
cw_m1n m1n vss 4f $ 20 um
cw_m2p m2p vss 4f $ 20 um
cw_m2n m2n vss 4f $ 20 um
cw_outp outp vss 8f $ 40 um to ddist
cw_outn outn vss 8f $ 40 um to ddist

.ends la
