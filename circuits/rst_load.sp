* Ring stage rst load
.subckt rst_load rstp rstn vb vcc vss

* load delay pair with its cascodes and loads
xqda ldan rstp eda vss npn13G2 Nx=2
xqdb ldap rstn eda vss npn13G2 Nx=2
xqdt eda vb tde vss npn13G2 Nx=1
xrde tde vss vss rppd w=1u l=0.9u
xqca ldcn vcc ldan vss npn13G2 Nx=1
xqcb ldcp vcc ldap vss npn13G2 Nx=1
xrdp vcc ldcp vss rppd w=1u l=1.09u
xrdn vcc ldcn vss rppd w=1u l=1.09u

* output mux select pair
xqm5 em1 rstn em vss npn13G2 Nx=4
xqm6 em2 rstp em vss npn13G2 Nx=4
xqmt em vb tme vss npn13G2 Nx=1
xrme tme vss vss rppd w=2u l=0.9u
xqm1 vcc vcc em1 vss npn13G2 Nx=4
xqm3 vcc vcc em2 vss npn13G2 Nx=4
.ends rst_load
