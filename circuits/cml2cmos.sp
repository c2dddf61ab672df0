* CML to CMOS converter
.subckt cml2cmos inp inn out vcc vdd vss

* Input followers
* Nx=1 at 0.15 mA keeps the load on the CML node to a few fF
xqfp vcc inp ep vss npn13G2 Nx=1
xqfn vcc inn en vss npn13G2 Nx=1

* Level-shift dividers
* 3.5k over 6.5k keeps the top of the swing under 1.2 V at every corner and sets 0.15 mA a side
xr1p ep xp vss rppd w=0.5u l=6.56u
xr2p xp vss vss rppd w=0.5u l=12.4u
xr1n en xn vss rppd w=0.5u l=6.56u
xr2n xn vss vss rppd w=0.5u l=12.4u
* 40 fF over 18 fF matches the divider time constants once the comparator gates are added
xc1p ep xp cap_cmim w=5.2u l=5.2u
xc2p xp vss cap_cmim w=3.5u l=3.5u
xc1n en xn cap_cmim w=5.2u l=5.2u
xc2n xn vss cap_cmim w=3.5u l=3.5u

* Tail reference
* About 20 uA from a 30k rhigh, mirrored eight times into the tail
xrref vdd nref vss rhigh w=0.5u l=11u
xmref nref nref vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Comparator
* A 1.5u pair at 80 uA each switches fully on the 0.2 V a side from the dividers
xmt tail nref vss vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn1 mir xp tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmn2 cmp xn tail vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp1 mir mir vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmp2 cmp mir vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Output inverters
* The first has equal widths to lower its threshold, which evens out the mirror's slower rising edge
xmn3 cmpb cmp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp3 cmpb cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The second drives a demux4 or div4 input and about 50 um of wire
xmn4 out cmpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp4 out cmpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends cml2cmos
