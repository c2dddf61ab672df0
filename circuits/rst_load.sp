* Ring stage rst load
.subckt rst_load rstp rstn vb vcc vss

* latch clock pair
xql5 el1 rstn el vss npn13G2 Nx=1
xql6 el2 rstp el vss npn13G2 Nx=1
xqlt el vb tle vss npn13G2 Nx=1
xrle tle vss vss rppd w=1u l=0.9u
xql1 vcc vcc el1 vss npn13G2 Nx=2
xql3 vcc vcc el2 vss npn13G2 Nx=2

* mux select pair
xqm5 em1 rstn em vss npn13G2 Nx=1
xqm6 em2 rstp em vss npn13G2 Nx=1
xqmt em vb tme vss npn13G2 Nx=1
xrme tme vss vss rppd w=1u l=0.9u
xqm1 vcc vcc em1 vss npn13G2 Nx=2
xqm3 vcc vcc em2 vss npn13G2 Nx=2
.ends rst_load
