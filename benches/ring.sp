* Ring bench on the lane's bias, DAC and reset path

.include $ROOT/circuits/ring.sp

* reference current, la swing, clr release and rst_en rise
* ring_post.py assumes the clr and rst_en times and the schedule of the data pattern below.
.param iref=100u swing=0.33 tclr=0.2n ten=4.9n

* case set, resets before each moved edge and largest time step
* cases=24 runs offsets -0.3, 0 and +0.3 UI, cases=56 all seven and cases=8 offset 0 alone.
* signoff's --at overrides them, and ring_post.py reads the same values from its environment.
.param cases=24 train=4 tmax=3p

* supplies and reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref {iref}
rirefpar vcc iref 10meg

* control pins from the logic
* The control section writes the code pins' levels before each operating point.
vcband sband 0 pwl(0 0 1n 0)
rcband sband band 500
vcpd spd 0 0
rcpd spd pd 500
vcd0 sd0 0 pwl(0 0 1n 0)
rcd0 sd0 d0 500
vcd1 sd1 0 pwl(0 0 1n 0)
rcd1 sd1 d1 500
vcd2 sd2 0 pwl(0 0 1n 0)
rcd2 sd2 d2 500
vcd3 sd3 0 pwl(0 0 1n 0)
rcd3 sd3 d3 500
vcd4 sd4 0 pwl(0 0 1n 0)
rcd4 sd4 d4 500
vcd5 sd5 0 pwl(0 0 1n 0)
rcd5 sd5 d5 500
vcd6 sd6 0 pwl(0 0 1n 0)
rcd6 sd6 d6 500
vcd7 sd7 0 pwl(0 0 1n 0)
rcd7 sd7 d7 500
vcclr sclr 0 pwl(0 {vdd} {tclr} {vdd} {tclr+50p} 0)
rcclr sclr clr 500
vcen sen 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
rcen sen rst_en 500

* la output stand-in, 50 ohm a side
* swing is the la's limited swing of 664 mVppd at tt, a side. The control section writes the pattern.
vdp sdp 0 pwl(0 {vcc-swing} 1n {vcc-swing})
vdn sdn 0 pwl(0 {vcc} 1n {vcc})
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
xreplica tgp tgn rep_p rep_n hold_p hold_n 0 vctl vbcml vcc vdd 0 ring_stage
xrxor tgp tgn rep_p rep_n rst_en rstp rstn vbcml vcc vdd 0 rxor
cw_tgp tgp 0 12f
cw_tgn tgn 0 12f
cw_rep_p rep_p 0 8f
cw_rep_n rep_n 0 8f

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
xring ictl vctl rstp rstn clr vbcml vcc vdd 0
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

* divider on taps 5 and 1, held in reset
xdiv4 tap5 tap1 0 c500_0 c250_0 c500_1 c250_1 c500_2 c250_2 c500_3 c250_3 clk250 vdd 0 div4
cw_tapa tap5 0 30f
cw_tapb tap1 0 30f

.option klu method=gear
.csparam vlogic={vdd} vhigh={vcc} vlow={vcc-swing} cases={cases} train={train} tmax={tmax}

.control
set filetype=binary

* start every run at the held operating point
* Newton, gmin and source stepping all fail on this circuit, so the operating point is the end of
* a transient of its own (optran) from 0 V with every source at its held value: ring cleared,
* rst_en low and the code applied. The ramp argument stays 0 because it is in seconds. Steps of 5 ps
* and more in the transient proper can drive an HBT into reverse, where the model gives NaN.
optran 0 0 0 50p 60n 0

let ui = 62.5e-12
let target = 1e9

* measure both ends of a band in one run
* The run starts at code 0, clr falls at 0.2 ns and the code pins step to 255 at 4.8 ns with
* 50 ps edges. Each code settles for 2 ns, and its frequency comes from the crossings of stage 0
* over the next 2.6 ns. One run for both codes saves an operating point.
* Band 1 is tried first because band 0 runs above 1 GHz even at code 255 on the present stage (tt).
save v(ph0p) v(ph0n)
let band = 1
let searching = 1
while searching > 0
  let level = vlogic * band
  alter @vcband[pwl] = [ 0 $&level 1e-9 $&level ]
  let level = vlogic
  alter @vcd0[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  alter @vcd1[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  alter @vcd2[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  alter @vcd3[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  alter @vcd4[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  alter @vcd5[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  alter @vcd6[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  alter @vcd7[pwl] = [ 0 0 4.8e-9 0 4.85e-9 $&level ]
  tran 4p 9.6n 0 $&tmax
  rusage trantime
  let stage = v(ph0p) - v(ph0n)
  let last = length(stage) - 1
  let before = stage[0, last - 1]
  let after = stage[1, last]
  let t1 = time[0, last - 1]
  let t2 = time[1, last]
  let slope = after - before + (before eq after)
  let when = t1 - before * (t2 - t1) / slope
  let crossing = (before lt 0) * (after ge 0) + (before ge 0) * (after lt 0)
  let frequencies = vector(2)
  let window = 0
  while window < 2
    let opened = 2.2e-9 + 4.8e-9 * window
    let inside = crossing * (t1 ge opened) * (t2 le opened + 2.6e-9)
    let count = mean(inside) * length(inside)
    if count > 3
      let frequencies[window] = (count - 1) / (2 * (vecmax(when * inside) - vecmin(when * inside + 1 * (inside eq 0))))
    end
    let window = window + 1
  end

  * keep the search state in the const plot
  let low_found = frequencies[0]
  let high_found = frequencies[1]
  set low_found = $&low_found
  set high_found = $&high_found
  destroy all
  setplot const
  let low_code_frequency = $low_found
  let high_code_frequency = $high_found
  let low_ghz = low_code_frequency / 1e9
  let high_ghz = high_code_frequency / 1e9
  echo "[ring] search: band $&band code 0 gives $&low_ghz GHz, code 255 gives $&high_ghz GHz"
  if (low_code_frequency = 0) + (high_code_frequency = 0)
    echo "[ring] search: the ring does not run at both ends of band $&band"
    quit 1
  end

  * try band 0 when band 1 runs below 1 GHz at code 0
  let searching = (low_code_frequency lt target) * (band eq 1)
  let band = band - searching
end

* pick the code on the line through both ends
if low_code_frequency <= high_code_frequency
  echo "[ring] search: code 255 does not slow the ring at band $&band"
  quit 1
end
let chosen = floor(255 * (low_code_frequency - target) / (low_code_frequency - high_code_frequency) + 0.5)
if chosen < 0
  let chosen = 0
end
if chosen > 255
  let chosen = 255
end
echo "[ring] search: band $&band code $&chosen lies on the line through both ends"
echo "ring_band = $&band"
echo "ring_code = $&chosen"
echo "ring_code0_ghz = $&low_ghz"
echo "ring_code255_ghz = $&high_ghz"

* build the data pattern
* Every case is a train of rising edges 2 UI apart, a gap, the moved rising edge and a 13 UI run.
* Gaps of 2 to 9 UI after the last reset put the ring's edge at each of the eight stages.
if cases = 56
  compose offsets values -0.3 -0.2 -0.1 0 0.1 0.2 0.3
else
  if cases = 24
    compose offsets values -0.3 0 0.3
  else
    if cases = 8
      compose offsets values 0
    else
      echo "[ring] cases must be 8, 24 or 56, not $&cases"
      quit 1
    end
  end
end
let edges = 2 * train + 2
let points = 2 + 4 * cases * edges
let pattern_p = vector(points)
let pattern_n = vector(points)
let pattern_p[1] = vlow
let pattern_n[1] = vhigh
let index = 2
let start = 5.2e-9
let edge = 15e-12
let case = 0
while case < cases
  let offset = offsets[floor(case / 8)]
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
echo "[ring] cases: $&cases with $&train resets each, from 5.2 ns to $&stop s at band $&band code $&chosen"

* run the cases at the chosen code
let level = vlogic * band
alter @vcband[pwl] = [ 0 $&level 1e-9 $&level ]
* The source names are written out because ngspice reads $bit[pwl] as an index into bit.
let code = chosen
let level = vlogic * (floor(code / 1) - 2 * floor(code / 2))
alter @vcd0[pwl] = [ 0 $&level 1e-9 $&level ]
let level = vlogic * (floor(code / 2) - 2 * floor(code / 4))
alter @vcd1[pwl] = [ 0 $&level 1e-9 $&level ]
let level = vlogic * (floor(code / 4) - 2 * floor(code / 8))
alter @vcd2[pwl] = [ 0 $&level 1e-9 $&level ]
let level = vlogic * (floor(code / 8) - 2 * floor(code / 16))
alter @vcd3[pwl] = [ 0 $&level 1e-9 $&level ]
let level = vlogic * (floor(code / 16) - 2 * floor(code / 32))
alter @vcd4[pwl] = [ 0 $&level 1e-9 $&level ]
let level = vlogic * (floor(code / 32) - 2 * floor(code / 64))
alter @vcd5[pwl] = [ 0 $&level 1e-9 $&level ]
let level = vlogic * (floor(code / 64) - 2 * floor(code / 128))
alter @vcd6[pwl] = [ 0 $&level 1e-9 $&level ]
let level = vlogic * (floor(code / 128) - 2 * floor(code / 256))
alter @vcd7[pwl] = [ 0 $&level 1e-9 $&level ]
save v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(ph4p) v(ph4n) v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
save v(ck0p) v(ck0n) v(ck1p) v(ck1n) v(ck2p) v(ck2n) v(ck3p) v(ck3n) v(ck4p) v(ck4n) v(ck5p) v(ck5n) v(ck6p) v(ck6n) v(ck7p) v(ck7n)
save v(ck8p) v(ck8n) v(ck9p) v(ck9n) v(ck10p) v(ck10n) v(ck11p) v(ck11n) v(ck12p) v(ck12n) v(ck13p) v(ck13n) v(ck14p) v(ck14n) v(ck15p) v(ck15n)
save v(d0p) v(d0n) v(d1p) v(d1n) v(d2p) v(d2n) v(d3p) v(d3n) v(rstp) v(rstn) v(lap) v(lan)
tran 4p $&stop 0 $&tmax
rusage trantime
write cases.raw
.endc
.end
