* CML to CMOS stand-in
.subckt cml2cmos inp inn out vb vcc vdd vss
* input pair only
xq1 cn inp e vss npn13G2 Nx=1
xq2 cp inn e vss npn13G2 Nx=1
xqt e vb et vss npn13G2 Nx=1
xrt et vss vss rppd w=1u l=0.9u
xrp vcc cp vss rppd w=1u l=2u
xrn vcc cn vss rppd w=1u l=2u
xro out vss vss rppd w=1u l=20u
.ends cml2cmos
