* Clock buffer stand-in
.subckt clkbuf inp inn outp outn vb vcc vss
* input pair and loads
xq1 cn inp e vss npn13G2 Nx=2
xq2 cp inn e vss npn13G2 Nx=2
xqt e vb et vss npn13G2 Nx=2
xrt et vss vss rppd w=2u l=0.9u
xrp vcc cp vss rppd w=1u l=0.9u
xrn vcc cn vss rppd w=1u l=0.9u

* followers to the lower level
xqfp vcc cp outp vss npn13G2 Nx=1
xqfn vcc cn outn vss npn13G2 Nx=1
xrfp outp fp vss rppd w=1u l=1.5u
xrfn outn fn vss rppd w=1u l=1.5u
xqsp fp vb sp vss npn13G2 Nx=1
xqsn fn vb sn vss npn13G2 Nx=1
xrsp sp vss vss rppd w=1u l=0.9u
xrsn sn vss vss rppd w=1u l=0.9u

* two sampler clock inputs
cl1 outp vss 15f
cl2 outn vss 15f
.ends clkbuf
