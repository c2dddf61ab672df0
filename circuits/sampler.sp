* HBT master-slave sampler

.subckt sampler dp dn ckp ckn qp qn vb vcc vss

* master loads
xrmp vcc master_p vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xrmn vcc master_n vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA

* master track and hold pairs
xqmtp master_n dp master_track vss npn13G2 Nx=1 $ smallest device, 1 mA
xqmtn master_p dn master_track vss npn13G2 Nx=1 $ smallest device, 1 mA
xqmhp master_n master_p master_hold vss npn13G2 Nx=1 $ matches the track pair
xqmhn master_p master_n master_hold vss npn13G2 Nx=1 $ matches the track pair

* master clock pair and tail
xqmct master_track ckn master_tail vss npn13G2 Nx=4 $ Nx=4 lowers Vbe, tail Vce >= 0.4 V at ss_cold
xqmch master_hold ckp master_tail vss npn13G2 Nx=4 $ Nx=4 lowers Vbe, tail Vce >= 0.4 V at ss_cold
xqmtail master_tail vb master_emitter vss npn13G2 Nx=2 $ unit tail law, k=2
xrmtail master_emitter vss vss rppd w=2u l=0.9u $ 150 ohm, 1 mA

* slave loads
xrsp vcc qp vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA
xrsn vcc qn vss rppd w=1u l=0.9u $ 300 ohm, 0.3 V swing at 1 mA

* slave track and hold pairs
xqstp qn master_p slave_track vss npn13G2 Nx=1 $ smallest device, 1 mA
xqstn qp master_n slave_track vss npn13G2 Nx=1 $ smallest device, 1 mA
xqshp qn qp slave_hold vss npn13G2 Nx=1 $ matches the track pair
xqshn qp qn slave_hold vss npn13G2 Nx=1 $ matches the track pair

* Cross-coupled dummies cancel the track pair's Cbc, so that the slave output does not kick the
* master toward the old bit while the master regenerates.
xqnp qp master_p master_p vss npn13G2 Nx=1 $ matches the track pair's Cbc
xqnn qn master_n master_n vss npn13G2 Nx=1 $ matches the track pair's Cbc

* slave clock pair and tail
xqsct slave_track ckp slave_tail vss npn13G2 Nx=4 $ Nx=4 lowers Vbe, tail Vce >= 0.4 V at ss_cold
xqsch slave_hold ckn slave_tail vss npn13G2 Nx=4 $ Nx=4 lowers Vbe, tail Vce >= 0.4 V at ss_cold
xqstail slave_tail vb slave_emitter vss npn13G2 Nx=2 $ unit tail law, k=2
xrstail slave_emitter vss vss rppd w=2u l=0.9u $ 150 ohm, 1 mA

.ends sampler
