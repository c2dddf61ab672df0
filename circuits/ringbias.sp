* Ring delay bias
.subckt ringbias ictl vctl vss

* reference diode
* Nx=2 keeps ictl below 1.0 V at 0.4 mA at ss_cold. 165 ohm against the tuning tails' 150 ohm gives
* each tuning tail about 1.1 ictl, which brings 1 GHz inside band 1 at tt.
xqr ictl ictl ere vss npn13G2 Nx=2
xrre ere vss vss rppd w=2u l=1.02u

* line filter
xrf ictl vctl vss rppd w=2u l=0.9u
xcf vctl vss cap_cmim w=36u l=36u
.ends ringbias
