* Ring bench on the lane's bias, DAC and reset path

.include $ROOT/circuits/ring.sp

* reference current, la swing, clr release and rst_en rise
* ring_post.py assumes the clr and rst_en times and the schedule of the data pattern below.
.param iref=100u swing=0.33 tclr=0.2n ten=2.9n

* case set, resets before each moved edge and largest time step
* cases=8 with sweep=0 runs each offset from -0.3 to +0.3 UI and each ring position once, sweep=1
* to 7 runs one offset (-0.3 to +0.3 UI) at every position, and cases=0 only measures the ends of
* both bands. signoff's --at overrides them, and ring_post.py reads the same values from its
* environment.
.param cases=8 sweep=0 train=3 tmax=3p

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
vcband sband 0 0
rcband sband band 500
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
xdac idac band d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd 0 dac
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

xreplica tgp tgn rep_p rep_n hold_p hold_n 0 band0 band1 vctl vbcml vcc vdd 0 ring_stage
xrxor tgp tgn rep_p rep_n rst_en rstp rstn vbcml vcc vdd 0 rxor
cw_tgp tgp 0 12f
cw_tgn tgn 0 12f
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

* divider input load on taps 5 and 1
* Each tap drives the divider's two input inverters (4.8 um of gate at 0.13 um), about 10 fF with
* their Miller charge, in place of the divider itself to keep the bench within its CPU time.
xcs_tapa tap5 0 cap_cmim w=2.6u l=2.6u
xcs_tapb tap1 0 cap_cmim w=2.6u l=2.6u
cw_tapa tap5 0 30f
cw_tapb tap1 0 30f

.option klu method=gear
.csparam vlogic={vdd} vhigh=0 vlow={swing} cases={cases} sweep={sweep} train={train} tmax={tmax}

.control
set filetype=binary

* start every run at the held operating point
* Newton, gmin and source stepping all fail on this circuit, so the operating point is the end of
* a transient of its own (optran) from 0 V with every source at its held value: ring cleared,
* rst_en low and the code applied. The supplies rise through their own filters, and the ramp
* argument stays 0, because ngspice's ramp scales only the current sources and goes on cycling
* past the ramp time. The span is 80 ns, because ictl settles last and the 3 ns rise delays it,
* so 60 ns left the ring 0.14 % fast at band 1 code 239 (tt). Steps of 10 ps and more in the
* transient proper drive an HBT of rst_load into NaN, and 5 ps steps put the ring 1.1 % slow at
* band 1 code 0 (tt), so the largest step is 3 ps.
optran 0 0 0 50p 80n 0

let ui = 62.5e-12
let target = 1e9
let opened = 0.8e-9
let closed = 2.9e-9
if (cases <> 0) * (cases <> 8)
  echo "[ring] cases must be 0 or 8, not $&cases"
  quit 1
end

* pick the search points
* ictl is a pedestal of 512 DAC fingers, 256 more in band 1, and two fingers a code in band 0 or
* three in band 1. The frequency runs close to a straight line in fingers, so band 1's two ends
* place 1 GHz in either band, and cases=0 adds both ends of band 0.
if cases = 0
  compose point_bands values 1 1 0 0
  compose point_codes values 0 255 0 255
else
  compose point_bands values 1 1
  compose point_codes values 0 255
end
let points = length(point_codes)
let point_ghz = vector(points)
save v(ph0p) v(ph0n)

* measure the ring at each point from its own operating point
* The ring runs free from the clr release at 0.2 ns, and one period of stage 0 between 0.8 and
* 2.9 ns gives its frequency down to 0.7 GHz. A DAC step inside one run would need 20 to 26 ns
* to settle.
let point = 0
while point < points
  let band = point_bands[point]
  let code = point_codes[point]
  let level = vlogic * band
  alter @vcband[dc] = $&level
  * alter takes each source by name, because ngspice reads @$source[dc] as an index.
  let bit = 0
  while bit < 8
    let level = vlogic * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    set source = vcd$&bit
    alter $source dc = $&level
    let bit = bit + 1
  end
  tran 4p 2.95n 0 $&tmax
  rusage time

  * find three crossings of stage 0 in the window
  let stage = v(ph0p) - v(ph0n)
  let last = length(stage) - 1
  let before = stage[0, last - 1]
  let after = stage[1, last]
  let t1 = time[0, last - 1]
  let t2 = time[1, last]
  let slope = after - before + (before eq after)
  let when = t1 - before * (t2 - t1) / slope
  let crossing = (before lt 0) * (after ge 0) + (before ge 0) * (after lt 0)
  let inside = crossing * (t1 ge opened) * (t2 le closed)
  let count = mean(inside) * length(inside)
  let ghz = 0
  if count > 2
    let first = vecmin(when * inside + 1 * (inside eq 0))
    let later = inside * (when gt first)
    let second = vecmin(when * later + 1 * (later eq 0))
    let later = inside * (when gt second)
    let third = vecmin(when * later + 1 * (later eq 0))
    let ghz = 1e-9 / (third - first)
  end
  set ghz_text = "$&ghz"
  set band_text = "$&band"
  set code_text = "$&code"
  destroy all
  setplot const
  let point_ghz[point] = $ghz_text
  echo "[ring] search: band $band_text code $code_text runs at $ghz_text GHz"
  if point_ghz[point] = 0
    echo "[ring] search: the ring does not run at band $band_text code $code_text"
    quit 1
  end
  let point = point + 1
end

* print the band ends
let ghz = point_ghz[0]
echo "ring_band1_code0_ghz = $&ghz"
let ghz = point_ghz[1]
echo "ring_band1_code255_ghz = $&ghz"
if cases = 0
  let ghz = point_ghz[2]
  echo "ring_band0_code0_ghz = $&ghz"
  let ghz = point_ghz[3]
  echo "ring_band0_code255_ghz = $&ghz"
  quit 0
end

* pick the code on the line through band 1's ends
* Band 0 is taken wherever it reaches, because its step is the finer.
let f0 = point_ghz[0] * 1e9
let f1 = point_ghz[1] * 1e9
if f0 <= f1
  echo "[ring] search: code 255 does not slow the ring in band 1"
  quit 1
end
let fingers = 768 + 765 * (f0 - target) / (f0 - f1)
let clamped = (fingers lt 512) + (fingers gt 1533)
if fingers < 512
  echo "[ring] search: 1 GHz lies beyond band 0 code 0, so the cases run there"
  let fingers = 512
end
if fingers > 1533
  echo "[ring] search: 1 GHz lies beyond band 1 code 255, so the cases run there"
  let fingers = 1533
end
if fingers <= 1022
  let band = 0
  let chosen = floor((fingers - 512) / 2 + 0.5)
else
  let band = 1
  let chosen = floor((fingers - 768) / 3 + 0.5)
end
if clamped = 0
  echo "[ring] search: band $&band code $&chosen lies on the line through band 1's ends"
end
echo "ring_band = $&band"
echo "ring_code = $&chosen"

* build the data pattern
* Every case is a train of rising edges 2 UI apart, a gap, the moved rising edge and a 13 UI run.
* Gaps of 2 to 9 UI after the last reset put the ring's edge at each of the eight stages.
* compose reads a minus between two values as a subtraction, so the negative offsets are
* written in parentheses.
compose offsets values (-0.3) (-0.2) (-0.1) 0 0.1 0.2 0.3
if sweep = 0
  compose case_offsets values 0.3 (-0.3) 0.2 (-0.2) 0.1 (-0.1) 0 (-0.3)
else
  if (sweep lt 1) + (sweep gt 7)
    echo "[ring] sweep must be 0 to 7, not $&sweep"
    quit 1
  end
  let case_offsets = vector(8) * 0 + offsets[sweep - 1]
end
let edges = 2 * train + 2
let points = 2 + 4 * cases * edges
let pattern_p = vector(points)
let pattern_n = vector(points)
let pattern_p[1] = vlow
let pattern_n[1] = vhigh
let index = 2
let start = 3.2e-9
let edge = 15e-12
let case = 0
while case < cases
  let offset = case_offsets[case]
  let gap = 2 + case - 8 * floor(case / 8)
  let bit = 0
  while bit < edges
    let level = 1 - (bit - 2 * floor(bit / 2))
    let at = start + bit * ui
    if bit = edges - 2
      let at = start + (2 * train - 2 + gap + offset) * ui
    end
    if bit = edges - 1
      let at = start + (2 * train + 11 + gap) * ui
      let level = 0
    end
    let high = vlow + level * (vhigh - vlow)
    let low = vhigh + vlow - high
    let pattern_p[index] = at - edge / 2
    let pattern_p[index + 1] = low
    let pattern_p[index + 2] = at + edge / 2
    let pattern_p[index + 3] = high
    let pattern_n[index] = at - edge / 2
    let pattern_n[index + 1] = high
    let pattern_n[index + 2] = at + edge / 2
    let pattern_n[index + 3] = low
    let index = index + 4
    let bit = bit + 1
  end
  let start = start + (2 * train + 12 + gap) * ui
  let case = case + 1
end
alter @vdp[pwl] = pattern_p
alter @vdn[pwl] = pattern_n
let stop = start + 2 * ui
echo "[ring] cases: $&cases with $&train resets each, from 3.2 ns to $&stop s at band $&band code $&chosen"

* run the cases at the chosen code
let level = vlogic * band
alter @vcband[dc] = $&level
let code = chosen
let bit = 0
while bit < 8
  let level = vlogic * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
  set source = vcd$&bit
  alter $source dc = $&level
  let bit = bit + 1
end
save v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
save v(ck0p) v(ck0n) v(ck1p) v(ck1n) v(ck2p) v(ck2n) v(ck3p) v(ck3n) v(ck4p) v(ck4n) v(ck5p) v(ck5n) v(ck6p) v(ck6n) v(ck7p) v(ck7n)
save v(ck8p) v(ck8n) v(ck9p) v(ck9n) v(ck10p) v(ck10n) v(ck11p) v(ck11n) v(ck12p) v(ck12n) v(ck13p) v(ck13n) v(ck14p) v(ck14n) v(ck15p) v(ck15n)
save v(d0p) v(d0n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) v(rstp) v(rstn) v(lap) v(lan)
tran 4p $&stop 0 $&tmax
rusage time
write cases.raw
.endc
.end
