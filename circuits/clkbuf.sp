* Sampler clock buffer

.subckt clkbuf inp inn outp outn vb vcc vss

* input pair
xrbp vcc buffer_p vss rppd w=1u l=1.8u $ 530 ohm, 0.27 V swing eases the sampler tail dip at the clock crossing
xrbn vcc buffer_n vss rppd w=1u l=1.8u $ 530 ohm, 0.27 V swing eases the sampler tail dip at the clock crossing
xqip buffer_n inp pair vss npn13G2 Nx=1 $ 0.5 mA
xqin buffer_p inn pair vss npn13G2 Nx=1 $ 0.5 mA

* Drop 0.2 V between the pair and its tail, because with the input high at vcc the tail would
* otherwise see 1.6 V of Vce at ff_cold.
xrpair pair tail vss rppd w=1u l=1.3u $ 400 ohm
xqtail tail vb tail_emitter vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xrtail tail_emitter vss vss rppd w=1u l=0.9u $ 300 ohm

* output followers
xqfp vcc buffer_p outp vss npn13G2 Nx=4 $ Nx=4 lowers Vbe, sampler tail Vce >= 0.4 V at ss_cold
xqfn vcc buffer_n outn vss npn13G2 Nx=4 $ Nx=4 lowers Vbe, sampler tail Vce >= 0.4 V at ss_cold

* follower sources
xrfp outp source_p vss rppd w=1u l=2.65u $ 750 ohm, source Vce under 1.5 V at 2.625 V, 125 C
xrfn outn source_n vss rppd w=1u l=2.65u $ 750 ohm, source Vce under 1.5 V at 2.625 V, 125 C
xqsp source_p vb source_p_emitter vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xqsn source_n vb source_n_emitter vss npn13G2 Nx=1 $ unit tail, 0.5 mA
xrsp source_p_emitter vss vss rppd w=1u l=0.9u $ 300 ohm
xrsn source_n_emitter vss vss rppd w=1u l=0.9u $ 300 ohm

* output wires to samplers k and k+8
cw_outp outp vss 12f $ 60 um
cw_outn outn vss 12f $ 60 um

.ends clkbuf
