* CTLE with switched emitter capacitance

.subckt ctle inp inn outp outn b0 b1 b2 vb vcc vss

* input pair
xqp outn inp ep vss npn13G2 Nx=1 $ 2 mA, inside 3 mA per Nx
xqn outp inn en vss npn13G2 Nx=1 $ 2 mA, inside 3 mA per Nx

* loads
xrlp outp vcc vss rppd w=2u l=0.635u $ 100 ohm, 150 ohm held code 7 to 11.7 dB at 8 GHz
xrln outn vcc vss rppd w=2u l=0.635u $ 100 ohm, 150 ohm held code 7 to 11.7 dB at 8 GHz

* degeneration
xrs ep en vss rppd w=1u l=1.405u $ 400 ohm, linear past 0.8 Vppd and room for 12 dB of boost

* split tail
xqtp tp vb stp vss npn13G2 Nx=4 $ unit tail law, k=4, 2 mA
xrtp stp vss vss rppd w=8u l=2.17u $ 75 ohm
xqtn tn vb stn vss npn13G2 Nx=4 $ unit tail law, k=4, 2 mA
xrtn stn vss vss rppd w=8u l=2.17u $ 75 ohm

* The 100 ohm in each tail collector keeps its Vce under 1.6 V at vcc 2.625 V and 125 C, and it
* hides the tail's collector capacitance from the emitter, which sets the code 0 boost.
xrcp ep tp vss rppd w=2u l=0.635u $ 100 ohm, 0.2 V
xrcn en tn vss rppd w=2u l=0.635u $ 100 ohm, 0.2 V

* boost capacitors
xc0p ep s0p cap_cmim w=10u l=10u $ 150 fF, b0
xc0n en s0n cap_cmim w=10u l=10u $ 150 fF, b0
xc1p ep s1p cap_cmim w=14u l=14u $ 300 fF, b1
xc1n en s1n cap_cmim w=14u l=14u $ 300 fF, b1
xc2p ep s2p cap_cmim w=20u l=20u $ 600 fF, b2
xc2n en s2n cap_cmim w=20u l=20u $ 600 fF, b2

* Each switch returns its capacitor to vss. The emitters sit near 1.4 V, so no lv device may
* touch them, and an off switch only carries the capacitive swing on its drain.
xm0p s0p b0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.88p as=4.32p pd=1.92u ps=8.88u $ 55 ohm on, under half of 150 fF at 8 GHz
xm0n s0n b0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.88p as=4.32p pd=1.92u ps=8.88u $ 55 ohm on, under half of 150 fF at 8 GHz
xm1p s1p b1 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=5.76p as=7.2p pd=3.84u ps=10.8u $ scaled with its capacitor
xm1n s1n b1 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=5.76p as=7.2p pd=3.84u ps=10.8u $ scaled with its capacitor
xm2p s2p b2 vss vss sg13_lv_nmos w=48u l=0.13u ng=16 ad=11.52p as=12.96p pd=7.68u ps=14.64u $ scaled with its capacitor
xm2n s2n b2 vss vss sg13_lv_nmos w=48u l=0.13u ng=16 ad=11.52p as=12.96p pd=7.68u ps=14.64u $ scaled with its capacitor

* wires
cw_outp outp vss 8f $ 40 um to la
cw_outn outn vss 8f $ 40 um to la

.ends ctle
