* Input termination

.subckt term pad_p pad_n vcc vss

* 50 ohm to vcc
xrp pad_p vcc vss rppd w=4u l=0.635u $ 50 ohm, w=4u for up to 8 mA of driver current
xrn pad_n vcc vss rppd w=4u l=0.635u $ 50 ohm, w=4u for up to 8 mA of driver current

.ends term
