* Data edge toggle
.subckt toggle dp dn tp tn vb vcc vss

* master latch, transparent while dn is high
xqa1 mp tp ea1 vss npn13G2 Nx=1
xqa2 mn tn ea1 vss npn13G2 Nx=1
xqa3 mn mp ea2 vss npn13G2 Nx=1
xqa4 mp mn ea2 vss npn13G2 Nx=1
xqa5 ea1 dn ea vss npn13G2 Nx=1
xqa6 ea2 dp ea vss npn13G2 Nx=1
xqat ea vb eat vss npn13G2 Nx=2
xrat eat vss vss rppd w=2u l=0.9u
xrmp vcc mp vss rppd w=1u l=0.9u
xrmn vcc mn vss rppd w=1u l=0.9u

* slave latch, transparent while dp is high
* The master takes the inverted output, so tp toggles on every rising data edge.
xqb1 tn mp eb1 vss npn13G2 Nx=1
xqb2 tp mn eb1 vss npn13G2 Nx=1
xqb3 tn tp eb2 vss npn13G2 Nx=1
xqb4 tp tn eb2 vss npn13G2 Nx=1
xqb5 eb1 dp eb vss npn13G2 Nx=1
xqb6 eb2 dn eb vss npn13G2 Nx=1
xqbt eb vb ebt vss npn13G2 Nx=2
xrbt ebt vss vss rppd w=2u l=0.9u
xrtp vcc tp vss rppd w=1u l=0.9u
xrtn vcc tn vss rppd w=1u l=0.9u
.ends toggle
