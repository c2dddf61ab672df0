Data path and reset path delays

.option method=gear

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias lines from references at the unit-tail density, as the bias block makes them
ifeb vcc vbfe_r 2m
xqfeb vbfe_r vbfe_r efeb 0 npn13G2 Nx=4
xrfeb efeb 0 0 rppd w=4u l=0.9u
rvbfe vbfe_r vbfe 100
icmb vcc vbcml_r 2m
xqcmb vbcml_r vbcml_r ecmb 0 npn13G2 Nx=4
xrcmb ecmb 0 0 rppd w=4u l=0.9u
rvbcml vbcml_r vbcml 100
cw_vbfe vbfe 0 120f
cw_vbcml vbcml 0 120f

* ring control current of band 1 code 191, which runs the ring at 1 GHz at tt
iictl vdd ictl 426u
xringbias ictl vctl 0 ringbias

* la output stand-in: 0.3 V of swing at the collector level behind 150 ohm, 15 ps edges,
* a pattern of isolated rising edges (0011) with one 0001 and one 0111
vsp sp 0 pwl(0 {vcc-0.3} 2117.50p {vcc-0.3} 2132.50p {vcc} 2242.50p {vcc} 2257.50p {vcc-0.3} 2367.50p {vcc-0.3} 2382.50p {vcc} 2492.50p {vcc} 2507.50p {vcc-0.3} 2617.50p {vcc-0.3} 2632.50p {vcc} 2742.50p {vcc} 2757.50p {vcc-0.3} 2867.50p {vcc-0.3} 2882.50p {vcc} 2992.50p {vcc} 3007.50p {vcc-0.3} 3117.50p {vcc-0.3} 3132.50p {vcc} 3242.50p {vcc} 3257.50p {vcc-0.3} 3367.50p {vcc-0.3} 3382.50p {vcc} 3492.50p {vcc} 3507.50p {vcc-0.3} 3680.00p {vcc-0.3} 3695.00p {vcc} 3742.50p {vcc} 3757.50p {vcc-0.3} 3805.00p {vcc-0.3} 3820.00p {vcc} 3992.50p {vcc} 4007.50p {vcc-0.3} 4117.50p {vcc-0.3} 4132.50p {vcc} 4242.50p {vcc} 4257.50p {vcc-0.3} 4367.50p {vcc-0.3} 4382.50p {vcc} 4492.50p {vcc} 4507.50p {vcc-0.3} 4617.50p {vcc-0.3} 4632.50p {vcc})
vsn sn 0 pwl(0 {vcc} 2117.50p {vcc} 2132.50p {vcc-0.3} 2242.50p {vcc-0.3} 2257.50p {vcc} 2367.50p {vcc} 2382.50p {vcc-0.3} 2492.50p {vcc-0.3} 2507.50p {vcc} 2617.50p {vcc} 2632.50p {vcc-0.3} 2742.50p {vcc-0.3} 2757.50p {vcc} 2867.50p {vcc} 2882.50p {vcc-0.3} 2992.50p {vcc-0.3} 3007.50p {vcc} 3117.50p {vcc} 3132.50p {vcc-0.3} 3242.50p {vcc-0.3} 3257.50p {vcc} 3367.50p {vcc} 3382.50p {vcc-0.3} 3492.50p {vcc-0.3} 3507.50p {vcc} 3680.00p {vcc} 3695.00p {vcc-0.3} 3742.50p {vcc-0.3} 3757.50p {vcc} 3805.00p {vcc} 3820.00p {vcc-0.3} 3992.50p {vcc-0.3} 4007.50p {vcc} 4117.50p {vcc} 4132.50p {vcc-0.3} 4242.50p {vcc-0.3} 4257.50p {vcc} 4367.50p {vcc} 4382.50p {vcc-0.3} 4492.50p {vcc-0.3} 4507.50p {vcc} 4617.50p {vcc} 4632.50p {vcc-0.3})
rsp sp inp 150
rsn sn inn 150
cw_inp inp 0 8f
cw_inn inn 0 8f

xddist inp inn d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vbfe vcc 0 ddist
xtoggle rgp rgn tgp tgn vbfe vcc 0 toggle
* coarse band pins of the ring stages, band 1 as at tt
vcband0 sband0 0 {vdd}
rcband0 sband0 band0 500
vcband1 sband1 0 0
rcband1 sband1 band1 500

xhalf tgp tgn half_p half_n band0 band1 vctl vbcml vcc vdd 0 half_stage
xreplica half_p half_n rep_p rep_n hold_p hold_n 0 band0 band1 vctl vbcml vcc vdd 0 ring_stage
xrxor half_p half_n rep_p rep_n en rstp rstn vbcml vcc vdd 0 rxor
* toggle to half stage 20 um, half stage to rxor and replica 60 um
cw_tgp tgp 0 4f
cw_tgn tgn 0 4f
cw_half_p half_p 0 12f
cw_half_n half_n 0 12f
cw_rep_p rep_p 0 8f
cw_rep_n rep_n 0 8f
ven ensrc 0 {vdd}
ren ensrc en 500

* replica rst held at the delay-path level, as in the lane
xrhold vcc hold_a 0 rppd w=1u l=2.05u
xqhold_a hold_a vbcml hold_ae 0 npn13G2 Nx=1
xrhold_ae hold_ae 0 0 rppd w=1u l=0.9u
xqhold_p vcc hold_a hold_p 0 npn13G2 Nx=1
xqhold_n vcc vcc hold_n 0 npn13G2 Nx=1
xrhold_ps hold_p hold_pc 0 rppd w=1u l=2.05u
xqhold_ps hold_pc vbcml hold_pe 0 npn13G2 Nx=1
xrhold_pe hold_pe 0 0 rppd w=1u l=0.9u
xrhold_ns hold_n hold_nc 0 rppd w=1u l=2.05u
xqhold_ns hold_nc vbcml hold_ne 0 npn13G2 Nx=1
xrhold_ne hold_ne 0 0 rppd w=1u l=0.9u

* rst net: eight ring stages and the dummy are nine equal rst inputs, 640 um a side
* One input is a whole stage, which fires on each reset. A 1 mA gate on tgl gives its input edge
* about the on-time age at rst (p_on = T - e1, 0.55 UI at tt).
xfire fire_in_p fire_in_n fire_p fire_n rstp rstn 0 band0 band1 vctl vbcml vcc vdd 0 ring_stage
xrl1 rstp rstn vbcml vcc 0 rst_load
xrl2 rstp rstn vbcml vcc 0 rst_load
xrl3 rstp rstn vbcml vcc 0 rst_load
xrl4 rstp rstn vbcml vcc 0 rst_load
xrl5 rstp rstn vbcml vcc 0 rst_load
xrl6 rstp rstn vbcml vcc 0 rst_load
xrl7 rstp rstn vbcml vcc 0 rst_load
xrl8 rstp rstn vbcml vcc 0 rst_load
cw_rstp rstp 0 128f
cw_rstn rstn 0 128f

* gate ahead of the firing stage
xqgp fire_in_n tgp fire_ge 0 npn13G2 Nx=1
xqgn fire_in_p tgn fire_ge 0 npn13G2 Nx=1
xrgt fire_ge fire_gt 0 rppd w=2u l=1.40u
xqgt fire_gt vbcml fire_gte 0 npn13G2 Nx=2
xrgte fire_gte 0 0 rppd w=2u l=0.9u
xrgp vcc fire_in_p 0 rppd w=1u l=0.9u
xrgn vcc fire_in_n 0 rppd w=1u l=0.9u
xcgp fire_in_p 0 cap_cmim w=4u l=4u
xcgn fire_in_n 0 cap_cmim w=4u l=4u

* the firing stage's loads: the next stage, its clock buffer into samplers s00 and s01, and its tap
xnext fire_p fire_n next_p next_n hold_p hold_n 0 band0 band1 vctl vbcml vcc vdd 0 ring_stage
xclkbuf fire_p fire_n fck_p fck_n vbcml vcc 0 clkbuf
xtap fire_p fire_n fire_tap vcc vdd 0 cml2cmos
cw_fire_p fire_p 0 26f
cw_fire_n fire_n 0 26f
cw_next_p next_p 0 12f
cw_next_n next_n 0 12f
cw_fck_p fck_p 0 12f
cw_fck_n fck_n 0 12f

* samplers, four on each ddist output, their clocks held at the clock buffers' levels but for s00
* and s01
vckp ckps 0 {vcc-0.85}
vckn ckns 0 {vcc-1.12}
rckp ckps ckp 100
rckn ckns ckn 100
xs00 d0p d0n fck_p fck_n q00p q00n vbcml vcc 0 sampler
xs01 d0p d0n fck_n fck_p q01p q01n vbcml vcc 0 sampler
xs02 d0p d0n ckp ckn q02p q02n vbcml vcc 0 sampler
xs03 d0p d0n ckp ckn q03p q03n vbcml vcc 0 sampler
xs10 d1p d1n ckp ckn q10p q10n vbcml vcc 0 sampler
xs11 d1p d1n ckp ckn q11p q11n vbcml vcc 0 sampler
xs12 d1p d1n ckp ckn q12p q12n vbcml vcc 0 sampler
xs13 d1p d1n ckp ckn q13p q13n vbcml vcc 0 sampler
xs20 d2p d2n ckp ckn q20p q20n vbcml vcc 0 sampler
xs21 d2p d2n ckp ckn q21p q21n vbcml vcc 0 sampler
xs22 d2p d2n ckp ckn q22p q22n vbcml vcc 0 sampler
xs23 d2p d2n ckp ckn q23p q23n vbcml vcc 0 sampler
xs30 d3p d3n ckp ckn q30p q30n vbcml vcc 0 sampler
xs31 d3p d3n ckp ckn q31p q31n vbcml vcc 0 sampler
xs32 d3p d3n ckp ckn q32p q32n vbcml vcc 0 sampler
xs33 d3p d3n ckp ckn q33p q33n vbcml vcc 0 sampler
cw_d0p d0p 0 24f
cw_d0n d0n 0 24f
cw_d1p d1p 0 24f
cw_d1n d1n 0 24f
cw_d2p d2p 0 24f
cw_d2n d2n 0 24f
cw_d3p d3p 0 24f
cw_d3n d3n 0 24f

.control
tran 0.5p 5.050n 0 1p
let ui = 62.5e-12
let din = v(inp) - v(inn)
let dout = v(d0p) - v(d0n)
let drst = v(rstp) - v(rstn)
let dtoggle = v(tgp) - v(tgn)
let dhalf = v(half_p) - v(half_n)
let dfire_in = v(fire_in_p) - v(fire_in_n)
let drep = v(rep_p) - v(rep_n)
let dfire = v(fire_p) - v(fire_n)
let dclock = v(fck_p) - v(fck_n)

* time rising edges 5 (in 0011) and 8 (in 0111), and falling edge 5
* Each measure counts from just before its own data edge, because the replica's start can send
* rst pulses of its own in the first nanosecond. A target counts from half a UI after the edge,
* because at ss_hot the data reach d0 more than 1.5 UI after their edge and the previous edge's
* arrival would come first.
meas tran t_rg_a trig din val=0 rise=1 td=3.1n targ drst val=0 rise=1 td=3.16n
meas tran t_rg_b trig din val=0 rise=1 td=3.79n targ drst val=0 rise=1 td=3.845n
meas tran t_dd_a trig din val=0 rise=1 td=3.1n targ dout val=0 rise=1 td=3.16n
meas tran t_dd_b trig din val=0 rise=1 td=3.79n targ dout val=0 rise=1 td=3.845n
meas tran t_dd_f trig din val=0 fall=1 td=3.1n targ dout val=0 fall=1 td=3.285n

* half stage against the replica stage on the same edge
meas tran t_toggle trig din val=0 rise=1 td=3.1n targ dtoggle val=0 cross=1 td=3.1n
meas tran t_half trig dtoggle val=0 cross=1 td=3.1n targ dhalf val=0 cross=1 td=3.1n
meas tran t_replica trig dhalf val=0 cross=1 td=3.1n targ drep val=0 cross=1 td=3.16n

* first sample of the firing stage
* Its input edge is p_ui old at rst, near the ring's on-time T - e1 at tt. e1 falls about 0.2 UI
* for each UI of p. first_sample_1ghz_ui puts the half stage at half of a 1 UI stage delay in
* place of half the replica's delay at this ictl.
meas tran t_p trig dfire_in val=0 cross=1 td=3.1n targ drst val=0 rise=1 td=3.1n
meas tran t_e1 trig drst val=0 rise=1 td=3.1n targ dfire val=0 cross=1 td=3.1n
meas tran t_first trig dout val=0 rise=1 td=3.16n targ dclock val=0 cross=1 td=3.16n

let t_rg_ps = 0.5e12 * (t_rg_a + t_rg_b)
let t_dd_ps = 0.5e12 * (t_dd_a + t_dd_b)
let t_dd_fall_ps = 1e12 * t_dd_f
let skew_ps = t_dd_ps - t_rg_ps
let t_half_ps = 1e12 * t_half
let t_replica_ps = 1e12 * t_replica
let half_stage_ratio = t_half / t_replica
let p_ui = t_p / ui
let e1_ui = t_e1 / ui
let first_sample_ui = t_first / ui
let first_sample_1ghz_ui = first_sample_ui - t_half / ui + half_stage_ratio
echo "t_rg_ps = $&t_rg_ps"
echo "t_dd_ps = $&t_dd_ps"
echo "t_dd_fall_ps = $&t_dd_fall_ps"
echo "skew_ps = $&skew_ps"
echo "t_half_ps = $&t_half_ps"
echo "t_replica_ps = $&t_replica_ps"
echo "half_stage_ratio = $&half_stage_ratio"
echo "p_ui = $&p_ui"
echo "e1_ui = $&e1_ui"
echo "first_sample_ui = $&first_sample_ui"
echo "first_sample_1ghz_ui = $&first_sample_1ghz_ui"
.endc
