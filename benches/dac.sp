* Ring current DAC testbench

* Supplies ramp from zero in 1 ns. Each ramp has twenty segments because a single straight
* segment has stopped stand-in tails on a time step too small at ss_hot. The dc values are zero,
* so the bias and the dac under test are off during the static sweeps at the end.
* Every static sweep point needs gmin stepping, so the first plain Newton attempts are skipped.
.option method=gear noopiter
vvcc vcc 0 dc 0 pwl(0n {vcc*0} 0.05n {vcc*0.05} 0.1n {vcc*0.1} 0.15n {vcc*0.15} 0.2n {vcc*0.2} 0.25n {vcc*0.25} 0.3n {vcc*0.3} 0.35n {vcc*0.35} 0.4n {vcc*0.4} 0.45n {vcc*0.45} 0.5n {vcc*0.5} 0.55n {vcc*0.55} 0.6n {vcc*0.6} 0.65n {vcc*0.65} 0.7n {vcc*0.7} 0.75n {vcc*0.75} 0.8n {vcc*0.8} 0.85n {vcc*0.85} 0.9n {vcc*0.9} 0.95n {vcc*0.95} 1n {vcc*1})
vvdd vdd 0 dc 0 pwl(0n {vdd*0} 0.05n {vdd*0.05} 0.1n {vdd*0.1} 0.15n {vdd*0.15} 0.2n {vdd*0.2} 0.25n {vdd*0.25} 0.3n {vdd*0.3} 0.35n {vdd*0.35} 0.4n {vdd*0.4} 0.45n {vdd*0.45} 0.5n {vdd*0.5} 0.55n {vdd*0.55} 0.6n {vdd*0.6} 0.65n {vdd*0.65} 0.7n {vdd*0.7} 0.75n {vdd*0.75} 0.8n {vdd*0.8} 0.85n {vdd*0.85} 0.9n {vdd*0.9} 0.95n {vdd*0.95} 1n {vdd*1})
vvdd_dac vdd_dac 0 dc 0 pwl(0n {vdd*0} 0.05n {vdd*0.05} 0.1n {vdd*0.1} 0.15n {vdd*0.15} 0.2n {vdd*0.2} 0.25n {vdd*0.25} 0.3n {vdd*0.3} 0.35n {vdd*0.35} 0.4n {vdd*0.4} 0.45n {vdd*0.45} 0.5n {vdd*0.5} 0.55n {vdd*0.55} 0.6n {vdd*0.6} 0.65n {vdd*0.65} 0.7n {vdd*0.7} 0.75n {vdd*0.75} 0.8n {vdd*0.8} 0.85n {vdd*0.85} 0.9n {vdd*0.9} 0.95n {vdd*0.95} 1n {vdd*1})

* bias with its reference and line loads
iref vcc iref dc 0 pwl(0 0 1n 100u)
rref vcc iref 10Meg
vpd pd 0 0
xbias iref pd idac vbfe vbcml vdd vcc 0 bias
vline line_c 0 dc 0 pwl(0n {1.2*0} 0.05n {1.2*0.05} 0.1n {1.2*0.1} 0.15n {1.2*0.15} 0.2n {1.2*0.2} 0.25n {1.2*0.25} 0.3n {1.2*0.3} 0.35n {1.2*0.35} 0.4n {1.2*0.4} 0.45n {1.2*0.45} 0.5n {1.2*0.5} 0.55n {1.2*0.55} 0.6n {1.2*0.6} 0.65n {1.2*0.65} 0.7n {1.2*0.7} 0.75n {1.2*0.75} 0.8n {1.2*0.8} 0.85n {1.2*0.85} 0.9n {1.2*0.9} 0.95n {1.2*0.95} 1n {1.2*1})
* sixty unit tails on vbcml as twelve Nx=5 tails, about 130 uA of base current
cw_vbcml vbcml 0 1p
xload_vbcml0 line_c vbcml load_vbcml_e0 0 npn13G2 Nx=5
xrload_vbcml0 load_vbcml_e0 0 0 rppd w=5u l=0.9u
xload_vbcml1 line_c vbcml load_vbcml_e1 0 npn13G2 Nx=5
xrload_vbcml1 load_vbcml_e1 0 0 rppd w=5u l=0.9u
xload_vbcml2 line_c vbcml load_vbcml_e2 0 npn13G2 Nx=5
xrload_vbcml2 load_vbcml_e2 0 0 rppd w=5u l=0.9u
xload_vbcml3 line_c vbcml load_vbcml_e3 0 npn13G2 Nx=5
xrload_vbcml3 load_vbcml_e3 0 0 rppd w=5u l=0.9u
xload_vbcml4 line_c vbcml load_vbcml_e4 0 npn13G2 Nx=5
xrload_vbcml4 load_vbcml_e4 0 0 rppd w=5u l=0.9u
xload_vbcml5 line_c vbcml load_vbcml_e5 0 npn13G2 Nx=5
xrload_vbcml5 load_vbcml_e5 0 0 rppd w=5u l=0.9u
xload_vbcml6 line_c vbcml load_vbcml_e6 0 npn13G2 Nx=5
xrload_vbcml6 load_vbcml_e6 0 0 rppd w=5u l=0.9u
xload_vbcml7 line_c vbcml load_vbcml_e7 0 npn13G2 Nx=5
xrload_vbcml7 load_vbcml_e7 0 0 rppd w=5u l=0.9u
xload_vbcml8 line_c vbcml load_vbcml_e8 0 npn13G2 Nx=5
xrload_vbcml8 load_vbcml_e8 0 0 rppd w=5u l=0.9u
xload_vbcml9 line_c vbcml load_vbcml_e9 0 npn13G2 Nx=5
xrload_vbcml9 load_vbcml_e9 0 0 rppd w=5u l=0.9u
xload_vbcml10 line_c vbcml load_vbcml_e10 0 npn13G2 Nx=5
xrload_vbcml10 load_vbcml_e10 0 0 rppd w=5u l=0.9u
xload_vbcml11 line_c vbcml load_vbcml_e11 0 npn13G2 Nx=5
xrload_vbcml11 load_vbcml_e11 0 0 rppd w=5u l=0.9u
* sixty unit tails on vbfe as twelve Nx=5 tails, about 130 uA of base current
cw_vbfe vbfe 0 1p
xload_vbfe0 line_c vbfe load_vbfe_e0 0 npn13G2 Nx=5
xrload_vbfe0 load_vbfe_e0 0 0 rppd w=5u l=0.9u
xload_vbfe1 line_c vbfe load_vbfe_e1 0 npn13G2 Nx=5
xrload_vbfe1 load_vbfe_e1 0 0 rppd w=5u l=0.9u
xload_vbfe2 line_c vbfe load_vbfe_e2 0 npn13G2 Nx=5
xrload_vbfe2 load_vbfe_e2 0 0 rppd w=5u l=0.9u
xload_vbfe3 line_c vbfe load_vbfe_e3 0 npn13G2 Nx=5
xrload_vbfe3 load_vbfe_e3 0 0 rppd w=5u l=0.9u
xload_vbfe4 line_c vbfe load_vbfe_e4 0 npn13G2 Nx=5
xrload_vbfe4 load_vbfe_e4 0 0 rppd w=5u l=0.9u
xload_vbfe5 line_c vbfe load_vbfe_e5 0 npn13G2 Nx=5
xrload_vbfe5 load_vbfe_e5 0 0 rppd w=5u l=0.9u
xload_vbfe6 line_c vbfe load_vbfe_e6 0 npn13G2 Nx=5
xrload_vbfe6 load_vbfe_e6 0 0 rppd w=5u l=0.9u
xload_vbfe7 line_c vbfe load_vbfe_e7 0 npn13G2 Nx=5
xrload_vbfe7 load_vbfe_e7 0 0 rppd w=5u l=0.9u
xload_vbfe8 line_c vbfe load_vbfe_e8 0 npn13G2 Nx=5
xrload_vbfe8 load_vbfe_e8 0 0 rppd w=5u l=0.9u
xload_vbfe9 line_c vbfe load_vbfe_e9 0 npn13G2 Nx=5
xrload_vbfe9 load_vbfe_e9 0 0 rppd w=5u l=0.9u
xload_vbfe10 line_c vbfe load_vbfe_e10 0 npn13G2 Nx=5
xrload_vbfe10 load_vbfe_e10 0 0 rppd w=5u l=0.9u
xload_vbfe11 line_c vbfe load_vbfe_e11 0 npn13G2 Nx=5
xrload_vbfe11 load_vbfe_e11 0 0 rppd w=5u l=0.9u

* dac under test, code inputs through 500 ohm with 50 ps edges
xdac idac d0 d1 d2 d3 d4 d5 d6 d7 ictl vdd_dac 0 dac
vd0 d0_s 0 pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 120n {vdd*1} 120.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd0 d0_s d0 500
vd1 d1_s 0 pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 120n {vdd*1} 120.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd1 d1_s d1 500
vd2 d2_s 0 pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 120n {vdd*1} 120.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd2 d2_s d2 500
vd3 d3_s 0 pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 120n {vdd*1} 120.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd3 d3_s d3 500
vd4 d4_s 0 pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 120n {vdd*1} 120.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd4 d4_s d4 500
vd5 d5_s 0 pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 120n {vdd*1} 120.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd5 d5_s d5 500
vd6 d6_s 0 pwl(0 {vdd*0} 80n {vdd*0} 80.05n {vdd*1} 120n {vdd*1} 120.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd6 d6_s d6 500
vd7 d7_s 0 pwl(0 {vdd*0} 20n {vdd*0} 20.05n {vdd*1} 80n {vdd*1} 80.05n {vdd*0} 120n {vdd*0} 120.05n {vdd*1} 160n {vdd*1} 160.05n {vdd*0} 200n {vdd*0} 200.05n {vdd*1} 240n {vdd*1} 240.05n {vdd*0})
rd7 d7_s d7 500

* ring bias and 18 tuning tails
victl ictl ictl_r 0
xringbias ictl_r vctl 0 ringbias
vtail tail_c 0 dc 0 pwl(0n {(vcc-1)*0} 0.05n {(vcc-1)*0.05} 0.1n {(vcc-1)*0.1} 0.15n {(vcc-1)*0.15} 0.2n {(vcc-1)*0.2} 0.25n {(vcc-1)*0.25} 0.3n {(vcc-1)*0.3} 0.35n {(vcc-1)*0.35} 0.4n {(vcc-1)*0.4} 0.45n {(vcc-1)*0.45} 0.5n {(vcc-1)*0.5} 0.55n {(vcc-1)*0.55} 0.6n {(vcc-1)*0.6} 0.65n {(vcc-1)*0.65} 0.7n {(vcc-1)*0.7} 0.75n {(vcc-1)*0.75} 0.8n {(vcc-1)*0.8} 0.85n {(vcc-1)*0.85} 0.9n {(vcc-1)*0.9} 0.95n {(vcc-1)*0.95} 1n {(vcc-1)*1})
xtail0 tail_c vctl tail_e0 0 npn13G2 Nx=2
xrtail0 tail_e0 0 0 rppd w=2u l=0.9u
xtail1 tail_c vctl tail_e1 0 npn13G2 Nx=2
xrtail1 tail_e1 0 0 rppd w=2u l=0.9u
xtail2 tail_c vctl tail_e2 0 npn13G2 Nx=2
xrtail2 tail_e2 0 0 rppd w=2u l=0.9u
xtail3 tail_c vctl tail_e3 0 npn13G2 Nx=2
xrtail3 tail_e3 0 0 rppd w=2u l=0.9u
xtail4 tail_c vctl tail_e4 0 npn13G2 Nx=2
xrtail4 tail_e4 0 0 rppd w=2u l=0.9u
xtail5 tail_c vctl tail_e5 0 npn13G2 Nx=2
xrtail5 tail_e5 0 0 rppd w=2u l=0.9u
xtail6 tail_c vctl tail_e6 0 npn13G2 Nx=2
xrtail6 tail_e6 0 0 rppd w=2u l=0.9u
xtail7 tail_c vctl tail_e7 0 npn13G2 Nx=2
xrtail7 tail_e7 0 0 rppd w=2u l=0.9u
xtail8 tail_c vctl tail_e8 0 npn13G2 Nx=2
xrtail8 tail_e8 0 0 rppd w=2u l=0.9u
xtail9 tail_c vctl tail_e9 0 npn13G2 Nx=2
xrtail9 tail_e9 0 0 rppd w=2u l=0.9u
xtail10 tail_c vctl tail_e10 0 npn13G2 Nx=2
xrtail10 tail_e10 0 0 rppd w=2u l=0.9u
xtail11 tail_c vctl tail_e11 0 npn13G2 Nx=2
xrtail11 tail_e11 0 0 rppd w=2u l=0.9u
xtail12 tail_c vctl tail_e12 0 npn13G2 Nx=2
xrtail12 tail_e12 0 0 rppd w=2u l=0.9u
xtail13 tail_c vctl tail_e13 0 npn13G2 Nx=2
xrtail13 tail_e13 0 0 rppd w=2u l=0.9u
xtail14 tail_c vctl tail_e14 0 npn13G2 Nx=2
xrtail14 tail_e14 0 0 rppd w=2u l=0.9u
xtail15 tail_c vctl tail_e15 0 npn13G2 Nx=2
xrtail15 tail_e15 0 0 rppd w=2u l=0.9u
xtail16 tail_c vctl tail_e16 0 npn13G2 Nx=2
xrtail16 tail_e16 0 0 rppd w=2u l=0.9u
xtail17 tail_c vctl tail_e17 0 npn13G2 Nx=2
xrtail17 tail_e17 0 0 rppd w=2u l=0.9u

* static copy for the step sweeps
* The bias has no operating point that ngspice finds from scratch, so the sweeps run a second dac
* on a 100 uA bench reference with its own ring bias. It is off during the transient.
vsdd sdd 0 dc {vdd} pwl(0 0 1n 0)
iss sref 0 dc 100u pwl(0 0 1n 0)
* the checked codes in pairs, one a sweep point, 240/241 next to 1 GHz at tt
vindex index 0 0
bcode code 0 v=pwl(v(index), 0, 0, 1, 1, 2, 63, 3, 64, 4, 127, 5, 128, 6, 191, 7, 192, 8, 240, 9, 241, 10, 254, 11, 255)
xdacs sref s0 s1 s2 s3 s4 s5 s6 s7 sictl sdd 0 dac
bs0 s0_s 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
rs0 s0_s s0 500
bs1 s1_s 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
rs1 s1_s s1 500
bs2 s2_s 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
rs2 s2_s s2 500
bs3 s3_s 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
rs3 s3_s s3 500
bs4 s4_s 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
rs4 s4_s s4 500
bs5 s5_s 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
rs5 s5_s s5 500
bs6 s6_s 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
rs6 s6_s s6 500
bs7 s7_s 0 v={vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
rs7 s7_s s7 500
vsictl sictl sictl_r 0
xsringbias sictl_r svctl 0 ringbias

.control
* steps at 0/1, 63/64, 127/128, 191/192, 240/241 and 254/255 from the static copy
* The sweep runs first, from a fresh start: after the transient the solver has found another
* operating point of the static copy with the start helper half on.
dc vindex 0 11 1
rusage time
let istat = i(vsictl)
let step0 = (istat[1] - istat[0]) / istat[0] * 100
let step1 = (istat[3] - istat[2]) / istat[2] * 100
let step2 = (istat[5] - istat[4]) / istat[4] * 100
let step3 = (istat[7] - istat[6]) / istat[6] * 100
let step4 = (istat[9] - istat[8]) / istat[8] * 100
let step5 = (istat[11] - istat[10]) / istat[10] * 100
let largest = step0
let smallest = step0
let largest = (largest + step1 + abs(largest - step1)) / 2
let smallest = (smallest + step1 - abs(smallest - step1)) / 2
let largest = (largest + step2 + abs(largest - step2)) / 2
let smallest = (smallest + step2 - abs(smallest - step2)) / 2
let largest = (largest + step3 + abs(largest - step3)) / 2
let smallest = (smallest + step3 - abs(smallest - step3)) / 2
let largest = (largest + step4 + abs(largest - step4)) / 2
let smallest = (smallest + step4 - abs(smallest - step4)) / 2
let largest = (largest + step5 + abs(largest - step5)) / 2
let smallest = (smallest + step5 - abs(smallest - step5)) / 2
let step_max_pct = largest
let step_min_pct = smallest
let step_240_pct = step4
print step_max_pct step_min_pct step_240_pct

* power-up and code steps
tran 10p 280n 0 250p uic
rusage time
let itran = i(victl)

* hold values
meas tran hold_c0 avg itran from=198n to=200n
meas tran hold_c128 avg itran from=158n to=160n
meas tran hold_c255 avg itran from=238n to=240n
meas tran start_1 avg itran from=18n to=20n
meas tran final_1 avg itran from=78n to=80n
meas tran start_2 avg itran from=78n to=80n
meas tran final_2 avg itran from=118n to=120n
meas tran start_3 avg itran from=118n to=120n
meas tran final_3 avg itran from=158n to=160n
meas tran start_4 avg itran from=158n to=160n
meas tran final_4 avg itran from=198n to=200n
meas tran start_5 avg itran from=198n to=200n
meas tran final_5 avg itran from=238n to=240n
meas tran start_6 avg itran from=238n to=240n
meas tran final_6 avg itran from=278n to=280n
meas tran pin_c255 avg v(ictl) from=238n to=240n
meas tran supply_c255 avg v(vdd_dac) from=238n to=240n
let supply_power = -i(vvdd_dac) * v(vdd_dac)
let supply_current = -i(vvdd_dac)
meas tran power_c255 avg supply_power from=238n to=240n
meas tran current_c255 avg supply_current from=238n to=240n
let ictl_c0_ua = hold_c0 * 1e6
let ictl_c128_ua = hold_c128 * 1e6
let ictl_c255_ua = hold_c255 * 1e6
let step = (hold_c255 - hold_c0) / 255

* Settling is the last time ictl lies outside its tolerance after the change: one step for a
* one-code change, 1 % of the final value otherwise. Overshoot is the largest distance above
* the larger of the start and final values, in steps. At power-up it counts from the supply
* ramp, because ictl starts from zero. Kick is the largest distance beyond either value at the
* one-code changes, where only the switches' charge can move ictl.
let overshoot = 0
let kick = 0

* power up, then 0 to 128 at 20 ns
let window = time lt 80n
let late = (abs(itran - final_1) gt 0.01 * final_1) * (time gt 20n) * window * (time - 20n)
let settle_power_ns = vecmax(late) * 1e9
let power_overshoot_steps = vecmax(window * (itran - final_1)) / step
let overshoot = power_overshoot_steps

* 128 to 127 at 80 ns
let window = (time gt 80n) * (time lt 120n)
let late = (abs(itran - final_2) gt step) * window * (time - 80n)
let settle_down_ns = vecmax(late) * 1e9
let upper = (start_2 + final_2 + abs(start_2 - final_2)) / 2
let lower = (start_2 + final_2 - abs(start_2 - final_2)) / 2
let above = vecmax(window * (itran - upper)) / step
let overshoot = (overshoot + above + abs(overshoot - above)) / 2
let below = vecmax(window * (lower - itran)) / step
let kick = (kick + above + abs(kick - above)) / 2
let kick = (kick + below + abs(kick - below)) / 2

* 127 to 128 at 120 ns
let window = (time gt 120n) * (time lt 160n)
let late = (abs(itran - final_3) gt step) * window * (time - 120n)
let settle_up_ns = vecmax(late) * 1e9
let upper = (start_3 + final_3 + abs(start_3 - final_3)) / 2
let lower = (start_3 + final_3 - abs(start_3 - final_3)) / 2
let above = vecmax(window * (itran - upper)) / step
let overshoot = (overshoot + above + abs(overshoot - above)) / 2
let below = vecmax(window * (lower - itran)) / step
let kick = (kick + above + abs(kick - above)) / 2
let kick = (kick + below + abs(kick - below)) / 2

* 128 to 0 at 160 ns
let window = (time gt 160n) * (time lt 200n)
let late = (abs(itran - final_4) gt 0.01 * final_4) * window * (time - 160n)
let settle_half_down_ns = vecmax(late) * 1e9
let upper = (start_4 + final_4 + abs(start_4 - final_4)) / 2
let above = vecmax(window * (itran - upper)) / step
let overshoot = (overshoot + above + abs(overshoot - above)) / 2

* 0 to 255 at 200 ns
let window = (time gt 200n) * (time lt 240n)
let late = (abs(itran - final_5) gt 0.01 * final_5) * window * (time - 200n)
let settle_full_up_ns = vecmax(late) * 1e9
let upper = (start_5 + final_5 + abs(start_5 - final_5)) / 2
let above = vecmax(window * (itran - upper)) / step
let overshoot = (overshoot + above + abs(overshoot - above)) / 2

* 255 to 0 at 240 ns
let window = (time gt 240n) * (time lt 280n)
let late = (abs(itran - final_6) gt 0.01 * final_6) * window * (time - 240n)
let settle_full_down_ns = vecmax(late) * 1e9
let upper = (start_6 + final_6 + abs(start_6 - final_6)) / 2
let above = vecmax(window * (itran - upper)) / step
let overshoot = (overshoot + above + abs(overshoot - above)) / 2

* summary
let settle_largest_ns = (settle_full_up_ns + settle_full_down_ns + abs(settle_full_up_ns - settle_full_down_ns)) / 2
let overshoot_steps = overshoot
let kick_steps = kick
let headroom_mv = (supply_c255 - pin_c255) * 1000
let dac_power_uw = power_c255 * 1e6
let dac_current_ua = current_c255 * 1e6
let dac_own_ua = (current_c255 - hold_c255) * 1e6
print settle_power_ns settle_largest_ns settle_up_ns settle_down_ns settle_half_down_ns
print settle_full_up_ns settle_full_down_ns
print power_overshoot_steps overshoot_steps kick_steps
print ictl_c0_ua ictl_c128_ua ictl_c255_ua headroom_mv
print dac_power_uw dac_current_ua dac_own_ua

.endc
.end
