* Ring bench circuit on the lane's bias, DAC and reset path

* reference current and la swing
* benches/ring_runs.py assumes the clr and rst_en times below and writes the control section and
* the data pattern.
.param iref=100u swing=0.33 tclr=0.2n ten=2.9n

* supplies and reference
* Each supply reaches its net through 1 mohm onto 3 uF, so it rises with a 3 ns time constant from
* the transient op's 0 V start. A supply stepped to its full value drove every HBT with its base on
* vcc more than a volt forward, and a 1 ns rise brought the tails up within three of the transient
* op's 50 ps steps at ff_cold (Design failures, Ring bench).
vcc vcc_source 0 {vcc}
rvcc vcc_source vcc 1m
cvcc vcc 0 3u
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1m
cvdd vdd 0 3u
iref vcc iref {iref}
rirefpar vcc iref 10meg

* control pins from the logic
* The control section sets the band and code pins before each operating point.
vcpd spd 0 0
rcpd spd pd 500
vcd0 sd0 0 0
rcd0 sd0 d0 500
vcd1 sd1 0 0
rcd1 sd1 d1 500
vcd2 sd2 0 0
rcd2 sd2 d2 500
vcd3 sd3 0 0
rcd3 sd3 d3 500
vcd4 sd4 0 0
rcd4 sd4 d4 500
vcd5 sd5 0 0
rcd5 sd5 d5 500
vcd6 sd6 0 0
rcd6 sd6 d6 500
vcd7 sd7 0 0
rcd7 sd7 d7 500
vcclr sclr 0 pwl(0 {vdd} {tclr} {vdd} {tclr+50p} 0)
rcclr sclr clr 500
vcen sen 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
rcen sen rst_en 500

* la output stand-in, 50 ohm a side
* swing is the la's limited swing of 664 mVppd at tt, a side. The control section writes the pattern.
* Each side is set as its drop below vcc, so it rises with vcc like the la's collector loads.
vdp vcc sdp pwl(0 {swing} 1n {swing})
vdn vcc sdn pwl(0 0 1n 0)
rdp sdp lap 50
rdn sdn lan 50

* bias lines and ring current
xbias iref pd idac vbfe vbcml vdd vcc 0 bias
xdac idac d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd 0 dac
cw_vbfe vbfe 0 120f
cw_vbcml vbcml 0 120f

* data split
xddist lap lan d0p d0n d1p d1n d2p d2n d3p d3n rgp rgn vbfe vcc 0 ddist
cw_lap lap 0 8f
cw_lan lan 0 8f

* reset path
xtoggle rgp rgn tgp tgn vbfe vcc 0 toggle
* coarse band pins of the ring stages
vcband0 sband0 0 0
rcband0 sband0 band0 500
vcband1 sband1 0 0
rcband1 sband1 band1 500

xhalf tgp tgn half_p half_n band0 band1 vctl vbcml vcc vdd 0 half_stage
xreplica half_p half_n rep_p rep_n hold_p hold_n 0 band0 band1 vctl vbcml vcc vdd 0 ring_stage
xrxor half_p half_n rep_p rep_n rst_en rstp rstn vbcml vcc vdd 0 rxor
cw_tgp tgp 0 4f
cw_tgn tgn 0 4f
cw_half_p half_p 0 12f
cw_half_n half_n 0 12f
cw_rep_p rep_p 0 8f
cw_rep_n rep_n 0 8f

* toggle offset for the start
* The matched toggle comes up balanced to a few nV, and rounding would pick its state once vbfe has
* lifted its loop gain well above one, within a few ps and inside one 50 ps step of the transient
* op. 3.3 uA out of tgn (1 mV) stands for the toggle's mismatch during the transient op, so it
* leaves the balance while its gain is still near one and holds tgp high. The current falls to zero
* over the transient's first 10 ps, because a fall within 1 fs forced a first time step of 1e-17 s
* that did not converge at ss_hot.
ioffset tgn 0 pwl(0 3.3u 10p 0)

* replica rst held at the delay-path level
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

* ring, clock buffers and taps
xring ictl vctl rstp rstn clr band0 band1 vbcml vcc vdd 0
+ ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ck4p ck4n ck5p ck5n ck6p ck6n ck7p ck7n ck8p ck8n ck9p ck9n ck10p ck10n ck11p ck11n ck12p ck12n ck13p ck13n ck14p ck14n ck15p ck15n
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ring

* sampler input capacitance
* Each sampler clock pin is loaded by 50 fF and each ddist output by four data pins of 2.9 fF, in
* place of the 16 real samplers, to keep the bench within its CPU time. The values are the charge
* drawn by one real sampler's ckp and dp pins over their edges at tt divided by the swing.
xcs_ck0p ck0p 0 cap_cmim w=5.75u l=5.75u
xcs_ck0n ck0n 0 cap_cmim w=5.75u l=5.75u
xcs_ck1p ck1p 0 cap_cmim w=5.75u l=5.75u
xcs_ck1n ck1n 0 cap_cmim w=5.75u l=5.75u
xcs_ck2p ck2p 0 cap_cmim w=5.75u l=5.75u
xcs_ck2n ck2n 0 cap_cmim w=5.75u l=5.75u
xcs_ck3p ck3p 0 cap_cmim w=5.75u l=5.75u
xcs_ck3n ck3n 0 cap_cmim w=5.75u l=5.75u
xcs_ck4p ck4p 0 cap_cmim w=5.75u l=5.75u
xcs_ck4n ck4n 0 cap_cmim w=5.75u l=5.75u
xcs_ck5p ck5p 0 cap_cmim w=5.75u l=5.75u
xcs_ck5n ck5n 0 cap_cmim w=5.75u l=5.75u
xcs_ck6p ck6p 0 cap_cmim w=5.75u l=5.75u
xcs_ck6n ck6n 0 cap_cmim w=5.75u l=5.75u
xcs_ck7p ck7p 0 cap_cmim w=5.75u l=5.75u
xcs_ck7n ck7n 0 cap_cmim w=5.75u l=5.75u
xcs_ck8p ck8p 0 cap_cmim w=5.75u l=5.75u
xcs_ck8n ck8n 0 cap_cmim w=5.75u l=5.75u
xcs_ck9p ck9p 0 cap_cmim w=5.75u l=5.75u
xcs_ck9n ck9n 0 cap_cmim w=5.75u l=5.75u
xcs_ck10p ck10p 0 cap_cmim w=5.75u l=5.75u
xcs_ck10n ck10n 0 cap_cmim w=5.75u l=5.75u
xcs_ck11p ck11p 0 cap_cmim w=5.75u l=5.75u
xcs_ck11n ck11n 0 cap_cmim w=5.75u l=5.75u
xcs_ck12p ck12p 0 cap_cmim w=5.75u l=5.75u
xcs_ck12n ck12n 0 cap_cmim w=5.75u l=5.75u
xcs_ck13p ck13p 0 cap_cmim w=5.75u l=5.75u
xcs_ck13n ck13n 0 cap_cmim w=5.75u l=5.75u
xcs_ck14p ck14p 0 cap_cmim w=5.75u l=5.75u
xcs_ck14n ck14n 0 cap_cmim w=5.75u l=5.75u
xcs_ck15p ck15p 0 cap_cmim w=5.75u l=5.75u
xcs_ck15n ck15n 0 cap_cmim w=5.75u l=5.75u
xcs_d0p d0p 0 cap_cmim w=2.8u l=2.8u
xcs_d0n d0n 0 cap_cmim w=2.8u l=2.8u
xcs_d1p d1p 0 cap_cmim w=2.8u l=2.8u
xcs_d1n d1n 0 cap_cmim w=2.8u l=2.8u
xcs_d2p d2p 0 cap_cmim w=2.8u l=2.8u
xcs_d2n d2n 0 cap_cmim w=2.8u l=2.8u
xcs_d3p d3p 0 cap_cmim w=2.8u l=2.8u
xcs_d3n d3n 0 cap_cmim w=2.8u l=2.8u
cw_d0p d0p 0 24f
cw_d0n d0n 0 24f
cw_d1p d1p 0 24f
cw_d1n d1n 0 24f
cw_d2p d2p 0 24f
cw_d2n d2n 0 24f
cw_d3p d3p 0 24f
cw_d3n d3n 0 24f

* divider input load on taps 2 and 6
* Each tap drives the divider's two input inverters (4.8 um of gate at 0.13 um), about 10 fF with
* their Miller charge, in place of the divider itself to keep the bench within its CPU time.
xcs_tapa tap2 0 cap_cmim w=2.6u l=2.6u
xcs_tapb tap6 0 cap_cmim w=2.6u l=2.6u
cw_tapa tap2 0 30f
cw_tapb tap6 0 30f

.option klu method=gear
.end
