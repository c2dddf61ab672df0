* Ring delay bias
.subckt ringbias ictl vctl vss

* reference diode
* Nx=2 with 150 ohm keeps ictl below 1.0 V at 0.4 mA at ss_cold, and sets the unit tail on vctl to ictl/2.
xqr ictl ictl ere vss npn13G2 Nx=2
xrre ere vss vss rppd w=2u l=0.9u

* line filter
xrf ictl vctl vss rppd w=2u l=0.9u
xcf vctl vss cap_cmim w=36u l=36u
.ends ringbias
