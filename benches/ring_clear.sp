* Gated ring clear

.include $ROOT/circuits/ring.sp

* operating ictl and clr release
* The measurement windows below assume trel = 5 ns and a 9 ns run.
.param irun=300u trel=5n

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* tail bias line, from a reference at the unit-tail density
iref vcc vbref 2m
xqref vbref vbref eref 0 npn13G2 Nx=4
xrref eref 0 0 rppd w=4u l=0.9u
rvb vbref vb 100

* dac stand-in, 0.6 mA falling to the operating value
iictl vdd ictl pwl(0 0.6m 1n 0.6m 2n {irun})
rictl ictl vdd 100k

* rst held at the delay-path level by 3 mA followers, as rxor drives it
vrsp rsp 0 {vcc-0.3}
vrsn rsn 0 {vcc}
xqrp vcc rsp rpe 0 npn13G2 Nx=3
xqrn vcc rsn rne 0 npn13G2 Nx=3
rrpe rpe 0 450
rrne rne 0 550
rrp rpe rstp 100
rrn rne rstn 100

* clr from the logic, released at trel
vclr clrsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rclr clrsrc clr 1k

* coarse band pins of the ring stages
vcband0 sband0 0 0
rcband0 sband0 band0 500
vcband1 sband1 0 0
rcband1 sband1 band1 500

xring ictl vctl rstp rstn clr band0 band1 vb vcc vdd 0
+ ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ck4p ck4n ck5p ck5n ck6p ck6n ck7p ck7n ck8p ck8n ck9p ck9n ck10p ck10n ck11p ck11n ck12p ck12n ck13p ck13n ck14p ck14n ck15p ck15n
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n
+ ring

* two sampler clock inputs on each clock buffer output, 30 fF each
cs0p ck0p 0 30f
cs0n ck0n 0 30f
cs1p ck1p 0 30f
cs1n ck1n 0 30f
cs2p ck2p 0 30f
cs2n ck2n 0 30f
cs3p ck3p 0 30f
cs3n ck3n 0 30f
cs4p ck4p 0 30f
cs4n ck4n 0 30f
cs5p ck5p 0 30f
cs5n ck5n 0 30f
cs6p ck6p 0 30f
cs6n ck6n 0 30f
cs7p ck7p 0 30f
cs7n ck7n 0 30f
cs8p ck8p 0 30f
cs8n ck8n 0 30f
cs9p ck9p 0 30f
cs9n ck9n 0 30f
cs10p ck10p 0 30f
cs10n ck10n 0 30f
cs11p ck11p 0 30f
cs11n ck11n 0 30f
cs12p ck12p 0 30f
cs12n ck12n 0 30f
cs13p ck13p 0 30f
cs13n ck13n 0 30f
cs14p ck14p 0 30f
cs14n ck14n 0 30f
cs15p ck15p 0 30f
cs15n ck15n 0 30f

* divider inputs and their wires on taps 2 and 6
ctap2 tap2 0 40f
ctap6 tap6 0 40f

* start with three edges in the ring and every tuning pair latched
.ic v(ph0p)={vcc} v(ph0n)={vcc-0.3} v(xring.xstage0.d1p)={vcc} v(xring.xstage0.d1n)={vcc-0.3} v(xring.xstage0.cp)={vcc} v(xring.xstage0.cn)={vcc-0.3}
+ v(xring.xstage0.bp)={vcc} v(xring.xstage0.bn)={vcc-0.3} v(xring.xstage0.lp)={vcc-0.3} v(xring.xstage0.ln)={vcc}
.ic v(ph1p)={vcc} v(ph1n)={vcc-0.3} v(xring.xstage1.d1p)={vcc} v(xring.xstage1.d1n)={vcc-0.3} v(xring.xstage1.cp)={vcc} v(xring.xstage1.cn)={vcc-0.3}
+ v(xring.xstage1.bp)={vcc} v(xring.xstage1.bn)={vcc-0.3} v(xring.xstage1.lp)={vcc} v(xring.xstage1.ln)={vcc-0.3}
.ic v(ph2p)={vcc} v(ph2n)={vcc-0.3} v(xring.xstage2.d1p)={vcc} v(xring.xstage2.d1n)={vcc-0.3} v(xring.xstage2.cp)={vcc} v(xring.xstage2.cn)={vcc-0.3}
+ v(xring.xstage2.bp)={vcc} v(xring.xstage2.bn)={vcc-0.3} v(xring.xstage2.lp)={vcc} v(xring.xstage2.ln)={vcc-0.3}
.ic v(ph3p)={vcc-0.3} v(ph3n)={vcc} v(xring.xstage3.d1p)={vcc-0.3} v(xring.xstage3.d1n)={vcc} v(xring.xstage3.cp)={vcc-0.3} v(xring.xstage3.cn)={vcc}
+ v(xring.xstage3.bp)={vcc-0.3} v(xring.xstage3.bn)={vcc} v(xring.xstage3.lp)={vcc} v(xring.xstage3.ln)={vcc-0.3}
.ic v(ph4p)={vcc-0.3} v(ph4n)={vcc} v(xring.xstage4.d1p)={vcc-0.3} v(xring.xstage4.d1n)={vcc} v(xring.xstage4.cp)={vcc-0.3} v(xring.xstage4.cn)={vcc}
+ v(xring.xstage4.bp)={vcc-0.3} v(xring.xstage4.bn)={vcc} v(xring.xstage4.lp)={vcc-0.3} v(xring.xstage4.ln)={vcc}
.ic v(ph5p)={vcc-0.3} v(ph5n)={vcc} v(xring.xstage5.d1p)={vcc-0.3} v(xring.xstage5.d1n)={vcc} v(xring.xstage5.cp)={vcc-0.3} v(xring.xstage5.cn)={vcc}
+ v(xring.xstage5.bp)={vcc-0.3} v(xring.xstage5.bn)={vcc} v(xring.xstage5.lp)={vcc-0.3} v(xring.xstage5.ln)={vcc}
.ic v(ph6p)={vcc} v(ph6n)={vcc-0.3} v(xring.xstage6.d1p)={vcc} v(xring.xstage6.d1n)={vcc-0.3} v(xring.xstage6.cp)={vcc} v(xring.xstage6.cn)={vcc-0.3}
+ v(xring.xstage6.bp)={vcc} v(xring.xstage6.bn)={vcc-0.3} v(xring.xstage6.lp)={vcc-0.3} v(xring.xstage6.ln)={vcc}
.ic v(ph7p)={vcc} v(ph7n)={vcc-0.3} v(xring.xstage7.d1p)={vcc} v(xring.xstage7.d1n)={vcc-0.3} v(xring.xstage7.cp)={vcc} v(xring.xstage7.cn)={vcc-0.3}
+ v(xring.xstage7.bp)={vcc} v(xring.xstage7.bn)={vcc-0.3} v(xring.xstage7.lp)={vcc} v(xring.xstage7.ln)={vcc-0.3}

.save v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) v(ph4p) v(ph4n)
+ v(ph5p) v(ph5n) v(ph6p) v(ph6n) v(ph7p) v(ph7n)
+ v(vbref) v(eref) v(vb) v(vctl) v(rstp) v(rstn) v(clr) v(vdd) v(vcc)
.save v(xring.xstage0.bn) v(xring.xstage0.bp) v(xring.xstage0.clc) v(xring.xstage0.clrb)
+ v(xring.xstage0.cn) v(xring.xstage0.cp) v(xring.xstage0.d1e) v(xring.xstage0.d1k)
+ v(xring.xstage0.d1n) v(xring.xstage0.d1p) v(xring.xstage0.d1s) v(xring.xstage0.d1t)
+ v(xring.xstage0.d1u) v(xring.xstage0.d1v) v(xring.xstage0.d2e) v(xring.xstage0.d2k)
+ v(xring.xstage0.d2s) v(xring.xstage0.d2t) v(xring.xstage0.d2u) v(xring.xstage0.d2v)
+ v(xring.xstage0.eda) v(xring.xstage0.eh) v(xring.xstage0.eh1) v(xring.xstage0.eh2)
+ v(xring.xstage0.el) v(xring.xstage0.el1) v(xring.xstage0.el2) v(xring.xstage0.em)
+ v(xring.xstage0.em1) v(xring.xstage0.em2) v(xring.xstage0.fnc) v(xring.xstage0.fns)
+ v(xring.xstage0.fpc) v(xring.xstage0.fps) v(xring.xstage0.ldan) v(xring.xstage0.ldap)
+ v(xring.xstage0.ldcn) v(xring.xstage0.ldcp) v(xring.xstage0.ldn) v(xring.xstage0.ldp)
+ v(xring.xstage0.ln) v(xring.xstage0.lp) v(xring.xstage0.tde) v(xring.xstage0.the)
+ v(xring.xstage0.tle) v(xring.xstage0.tme) v(xring.xstage0.twc) v(xring.xstage0.vbc)
+ v(xring.xstage0.vbm) v(xring.xstage0.vbt)

* The .ic start spends about a minute in gmin stepping with the default solver and gmin ladder.
.option klu gminfactor=100

.control
tran 0.5p 9n 0 2p
rusage time
linearize
let h = time[1] - time[0]
let last = length(time) - 1
let ta = time[0, last - 1]

* windows: the last 2 ns of the hold, the held state, 6 to 9 ns, and the run from 5.5 ns
* The run window leaves out the release itself, where the clear device passes 1 % of its current
* with its collector already near ckon.
let hold2 = (ta ge 3e-9) * (ta lt 5e-9)
let after = (ta ge 6e-9) * (ta lt 9e-9)
let held = (time ge 4.5e-9) * (time lt 4.95e-9)
let running = time ge 5.5e-9

* stage outputs
let d0 = v(ph0p) - v(ph0n)
let d1 = v(ph1p) - v(ph1n)
let d2 = v(ph2p) - v(ph2n)
let d3 = v(ph3p) - v(ph3n)
let d4 = v(ph4p) - v(ph4n)
let d5 = v(ph5p) - v(ph5n)
let d6 = v(ph6p) - v(ph6n)
let d7 = v(ph7p) - v(ph7n)

* crossing times of each stage output, rising in up and falling in dn, 1 s where none
let held_edges = 0
foreach k 0 1 2 3 4 5 6 7
  let s = d$k
  let a = s[0, last - 1]
  let b = s[1, last]
  let rise = (a lt 0) * (b ge 0)
  let fall = (a ge 0) * (b lt 0)
  let slope = b - a + 1e-9 * (abs(b - a) lt 1e-12)
  let cross = ta - a * h / slope
  let up$k = cross * rise + (1 - rise)
  let dn$k = cross * fall + (1 - fall)
  let held_edges = held_edges + mean((rise + fall) * hold2) * length(ta)
end

* phase 0 edges and frequency after release
let rise0 = up0 lt 1
let edges_after = mean(rise0 * after) * length(ta)
let first = vecmin(up0 + 2 * (1 - after))
let final = vecmax(up0 * rise0 * after)
let freq_ghz = 0
if edges_after > 1
  let freq_ghz = (edges_after - 1) / (final - first) / 1e9
end

* phase spacings over whole periods from 6.5 ns, phase 8 and phase 0 are the cleared stage's
let start = vecmin(up0 + 2 * (up0 le 6.5e-9))
let periods = 0
let spacing0 = 0
let spacing8 = 0
let total = 0
repeat 3
  let previous = start
  foreach k 1 2 3 4 5 6 7
    let previous = vecmin(up$k + 2 * (up$k le previous))
  end
  let next = vecmin(dn0 + 2 * (dn0 le previous))
  let step8 = next - previous
  let previous = next
  foreach k 1 2 3 4 5 6 7
    let previous = vecmin(dn$k + 2 * (dn$k le previous))
  end
  let next = vecmin(up0 + 2 * (up0 le previous))
  if next < 9e-9
    let spacing0 = spacing0 + next - previous
    let spacing8 = spacing8 + step8
    let total = total + next - start
    let periods = periods + 1
    let start = next
  end
end
let phase_err_s_ps = 999
let phase_err_s8_ps = 999
if periods > 0
  let others = (total - spacing0 - spacing8) / (14 * periods)
  let phase_err_s_ps = (spacing0 / periods - others) * 1e12
  let phase_err_s8_ps = (spacing8 / periods - others) * 1e12
end

* Vce of the cleared stage's HBTs, conducting within 120 mV of the unit tail's Vbe
let vth = mean(v(vbref) - v(eref)) - 0.12
set collectors = ( xring.xstage0.d1n xring.xstage0.d1p xring.xstage0.d1t xring.xstage0.d1n xring.xstage0.d1p xring.xstage0.d1k xring.xstage0.d1u xring.xstage0.cn xring.xstage0.cp xring.xstage0.d2t xring.xstage0.cn xring.xstage0.cp xring.xstage0.d2k xring.xstage0.d2u xring.xstage0.ln xring.xstage0.lp xring.xstage0.ln xring.xstage0.lp xring.xstage0.el1 xring.xstage0.el2 xring.xstage0.el xring.xstage0.ldan xring.xstage0.ldap xring.xstage0.eda xring.xstage0.ldcn xring.xstage0.ldcp vcc vcc xring.xstage0.fpc xring.xstage0.fnc xring.xstage0.bn xring.xstage0.bp xring.xstage0.bn xring.xstage0.bp xring.xstage0.eh1 xring.xstage0.eh2 xring.xstage0.eh ph0n ph0p ph0n ph0p xring.xstage0.em1 xring.xstage0.em2 xring.xstage0.em xring.xstage0.clc xring.xstage0.twc )
set bases = ( ph7n ph7p vb xring.xstage0.d1p xring.xstage0.d1n xring.xstage0.d1k vctl xring.xstage0.d1p xring.xstage0.d1n vb xring.xstage0.cp xring.xstage0.cn xring.xstage0.d2k vctl ph7n ph7p xring.xstage0.lp xring.xstage0.ln xring.xstage0.ldn xring.xstage0.ldp vb rstp rstn vb vcc vcc xring.xstage0.ldcp xring.xstage0.ldcn vb vb ph0p ph0n xring.xstage0.lp xring.xstage0.ln xring.xstage0.ldn xring.xstage0.ldp vb xring.xstage0.cp xring.xstage0.cn xring.xstage0.bp xring.xstage0.bn rstn rstp xring.xstage0.vbm xring.xstage0.vbc xring.xstage0.vbt )
set emitters = ( xring.xstage0.d1e xring.xstage0.d1e xring.xstage0.d1s xring.xstage0.d1k xring.xstage0.d1k xring.xstage0.d1u xring.xstage0.d1v xring.xstage0.d2e xring.xstage0.d2e xring.xstage0.d2s xring.xstage0.d2k xring.xstage0.d2k xring.xstage0.d2u xring.xstage0.d2v xring.xstage0.el1 xring.xstage0.el1 xring.xstage0.el2 xring.xstage0.el2 xring.xstage0.el xring.xstage0.el xring.xstage0.tle xring.xstage0.eda xring.xstage0.eda xring.xstage0.tde xring.xstage0.ldan xring.xstage0.ldap xring.xstage0.ldp xring.xstage0.ldn xring.xstage0.fps xring.xstage0.fns xring.xstage0.eh1 xring.xstage0.eh1 xring.xstage0.eh2 xring.xstage0.eh2 xring.xstage0.eh xring.xstage0.eh xring.xstage0.the xring.xstage0.em1 xring.xstage0.em1 xring.xstage0.em2 xring.xstage0.em2 xring.xstage0.em xring.xstage0.em xring.xstage0.tme xring.xstage0.tme xring.xstage0.tme )
let held_vce_min_v = 9
let held_vce_max_v = 0
let run_vce_min_v = 9
let run_vce_max_v = 0
foreach d 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45
  let vce = v($collectors[$d]) - v($emitters[$d])
  let on = (v($bases[$d]) - v($emitters[$d])) gt vth
  let mask = on * held
  if vecmax(mask) > 0
    let low = vecmin(vce * mask + 9 * (1 - mask))
    let high = vecmax(vce * mask)
    if low < held_vce_min_v
      let held_vce_min_v = low
    end
    if high > held_vce_max_v
      let held_vce_max_v = high
    end
  end
  let mask = on * running
  if vecmax(mask) > 0
    let low = vecmin(vce * mask + 9 * (1 - mask))
    let high = vecmax(vce * mask)
    if low < run_vce_min_v
      let run_vce_min_v = low
    end
    if high > run_vce_max_v
      let run_vce_max_v = high
    end
  end
end

* highest CMOS node of the cleared stage, whose lv devices all have a terminal on vss
let lv_v_max_v = 0
foreach n vdd clr xring.xstage0.clrb vb xring.xstage0.vbm xring.xstage0.vbc xring.xstage0.tme
  let high = vecmax(v($n))
  if high > lv_v_max_v
    let lv_v_max_v = high
  end
end

echo "held_edges = $&held_edges"
echo "edges_after = $&edges_after"
echo "freq_ghz = $&freq_ghz"
echo "phase_err_s_ps = $&phase_err_s_ps"
echo "phase_err_s8_ps = $&phase_err_s8_ps"
echo "held_vce_min_v = $&held_vce_min_v"
echo "held_vce_max_v = $&held_vce_max_v"
echo "run_vce_min_v = $&run_vce_min_v"
echo "run_vce_max_v = $&run_vce_max_v"
echo "lv_v_max_v = $&lv_v_max_v"
.endc
.end
