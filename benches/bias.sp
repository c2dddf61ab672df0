Bias block power-up, wake and line disturbance

* The PWL ramps carry fifty breakpoints. With one straight segment the stand-in tails failed on a
* time step too small at ss_hot during the fast ramp.
.option method=gear

* fast power-up, then power-down at 100 ns, wake at 150 ns and a 1 GHz disturbance from 1 us
vccf vccf 0 pwl(0n {vcc*0.00} 0.02n {vcc*0.02} 0.04n {vcc*0.04} 0.06n {vcc*0.06} 0.08n {vcc*0.08} 0.1n {vcc*0.10} 0.12n {vcc*0.12} 0.14n {vcc*0.14} 0.16n {vcc*0.16} 0.18n {vcc*0.18} 0.2n {vcc*0.20} 0.22n {vcc*0.22} 0.24n {vcc*0.24} 0.26n {vcc*0.26} 0.28n {vcc*0.28} 0.3n {vcc*0.30} 0.32n {vcc*0.32} 0.34n {vcc*0.34} 0.36n {vcc*0.36} 0.38n {vcc*0.38} 0.4n {vcc*0.40} 0.42n {vcc*0.42} 0.44n {vcc*0.44} 0.46n {vcc*0.46} 0.48n {vcc*0.48} 0.5n {vcc*0.50} 0.52n {vcc*0.52} 0.54n {vcc*0.54} 0.56n {vcc*0.56} 0.58n {vcc*0.58} 0.6n {vcc*0.60} 0.62n {vcc*0.62} 0.64n {vcc*0.64} 0.66n {vcc*0.66} 0.68n {vcc*0.68} 0.7n {vcc*0.70} 0.72n {vcc*0.72} 0.74n {vcc*0.74} 0.76n {vcc*0.76} 0.78n {vcc*0.78} 0.8n {vcc*0.80} 0.82n {vcc*0.82} 0.84n {vcc*0.84} 0.86n {vcc*0.86} 0.88n {vcc*0.88} 0.9n {vcc*0.90} 0.92n {vcc*0.92} 0.94n {vcc*0.94} 0.96n {vcc*0.96} 0.98n {vcc*0.98} 1n {vcc*1.00})
vddf vddf 0 pwl(0n {vdd*0.00} 0.02n {vdd*0.02} 0.04n {vdd*0.04} 0.06n {vdd*0.06} 0.08n {vdd*0.08} 0.1n {vdd*0.10} 0.12n {vdd*0.12} 0.14n {vdd*0.14} 0.16n {vdd*0.16} 0.18n {vdd*0.18} 0.2n {vdd*0.20} 0.22n {vdd*0.22} 0.24n {vdd*0.24} 0.26n {vdd*0.26} 0.28n {vdd*0.28} 0.3n {vdd*0.30} 0.32n {vdd*0.32} 0.34n {vdd*0.34} 0.36n {vdd*0.36} 0.38n {vdd*0.38} 0.4n {vdd*0.40} 0.42n {vdd*0.42} 0.44n {vdd*0.44} 0.46n {vdd*0.46} 0.48n {vdd*0.48} 0.5n {vdd*0.50} 0.52n {vdd*0.52} 0.54n {vdd*0.54} 0.56n {vdd*0.56} 0.58n {vdd*0.58} 0.6n {vdd*0.60} 0.62n {vdd*0.62} 0.64n {vdd*0.64} 0.66n {vdd*0.66} 0.68n {vdd*0.68} 0.7n {vdd*0.70} 0.72n {vdd*0.72} 0.74n {vdd*0.74} 0.76n {vdd*0.76} 0.78n {vdd*0.78} 0.8n {vdd*0.80} 0.82n {vdd*0.82} 0.84n {vdd*0.84} 0.86n {vdd*0.86} 0.88n {vdd*0.88} 0.9n {vdd*0.90} 0.92n {vdd*0.92} 0.94n {vdd*0.94} 0.96n {vdd*0.96} 0.98n {vdd*0.98} 1n {vdd*1.00})
vreff vreff 0 pwl(0n {vcc*0.00} 0.02n {vcc*0.02} 0.04n {vcc*0.04} 0.06n {vcc*0.06} 0.08n {vcc*0.08} 0.1n {vcc*0.10} 0.12n {vcc*0.12} 0.14n {vcc*0.14} 0.16n {vcc*0.16} 0.18n {vcc*0.18} 0.2n {vcc*0.20} 0.22n {vcc*0.22} 0.24n {vcc*0.24} 0.26n {vcc*0.26} 0.28n {vcc*0.28} 0.3n {vcc*0.30} 0.32n {vcc*0.32} 0.34n {vcc*0.34} 0.36n {vcc*0.36} 0.38n {vcc*0.38} 0.4n {vcc*0.40} 0.42n {vcc*0.42} 0.44n {vcc*0.44} 0.46n {vcc*0.46} 0.48n {vcc*0.48} 0.5n {vcc*0.50} 0.52n {vcc*0.52} 0.54n {vcc*0.54} 0.56n {vcc*0.56} 0.58n {vcc*0.58} 0.6n {vcc*0.60} 0.62n {vcc*0.62} 0.64n {vcc*0.64} 0.66n {vcc*0.66} 0.68n {vcc*0.68} 0.7n {vcc*0.70} 0.72n {vcc*0.72} 0.74n {vcc*0.74} 0.76n {vcc*0.76} 0.78n {vcc*0.78} 0.8n {vcc*0.80} 0.82n {vcc*0.82} 0.84n {vcc*0.84} 0.86n {vcc*0.86} 0.88n {vcc*0.88} 0.9n {vcc*0.90} 0.92n {vcc*0.92} 0.94n {vcc*0.94} 0.96n {vcc*0.96} 0.98n {vcc*0.98} 1n {vcc*1.00})
vdacf vdacf 0 pwl(0n {vdd*0.00} 0.02n {vdd*0.02} 0.04n {vdd*0.04} 0.06n {vdd*0.06} 0.08n {vdd*0.08} 0.1n {vdd*0.10} 0.12n {vdd*0.12} 0.14n {vdd*0.14} 0.16n {vdd*0.16} 0.18n {vdd*0.18} 0.2n {vdd*0.20} 0.22n {vdd*0.22} 0.24n {vdd*0.24} 0.26n {vdd*0.26} 0.28n {vdd*0.28} 0.3n {vdd*0.30} 0.32n {vdd*0.32} 0.34n {vdd*0.34} 0.36n {vdd*0.36} 0.38n {vdd*0.38} 0.4n {vdd*0.40} 0.42n {vdd*0.42} 0.44n {vdd*0.44} 0.46n {vdd*0.46} 0.48n {vdd*0.48} 0.5n {vdd*0.50} 0.52n {vdd*0.52} 0.54n {vdd*0.54} 0.56n {vdd*0.56} 0.58n {vdd*0.58} 0.6n {vdd*0.60} 0.62n {vdd*0.62} 0.64n {vdd*0.64} 0.66n {vdd*0.66} 0.68n {vdd*0.68} 0.7n {vdd*0.70} 0.72n {vdd*0.72} 0.74n {vdd*0.74} 0.76n {vdd*0.76} 0.78n {vdd*0.78} 0.8n {vdd*0.80} 0.82n {vdd*0.82} 0.84n {vdd*0.84} 0.86n {vdd*0.86} 0.88n {vdd*0.88} 0.9n {vdd*0.90} 0.92n {vdd*0.92} 0.94n {vdd*0.94} 0.96n {vdd*0.96} 0.98n {vdd*0.98} 1n {vdd*1.00})
iinf vreff ireff pwl(0 0 1n 100u)
rreff vreff ireff 10Meg
vpdf pdf_in 0 pwl(0 0 100n 0 100.05n {vdd} 150n {vdd} 150.05n 0)
rpdf pdf_in pdf 500
xbf ireff pdf idacf vbfef vbcmlf vddf vccf 0 bias
xdacf idacf idacf vdacf vdacf sg13_lv_pmos w=20u l=1u ng=4 m=105 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vcolf colf 0 pwl(0 0 1n 1.2)
cw_vbcmlf vbcmlf 0 1p
xload_vbcmlf0 colf vbcmlf load_vbcmlf0 0 npn13G2 Nx=5 m=3
xrload_vbcmlf0 load_vbcmlf0 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf1 colf vbcmlf load_vbcmlf1 0 npn13G2 Nx=5 m=3
xrload_vbcmlf1 load_vbcmlf1 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf2 colf vbcmlf load_vbcmlf2 0 npn13G2 Nx=5 m=3
xrload_vbcmlf2 load_vbcmlf2 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf3 colf vbcmlf load_vbcmlf3 0 npn13G2 Nx=5 m=3
xrload_vbcmlf3 load_vbcmlf3 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf4 colf vbcmlf load_vbcmlf4 0 npn13G2 Nx=5 m=3
xrload_vbcmlf4 load_vbcmlf4 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf5 colf vbcmlf load_vbcmlf5 0 npn13G2 Nx=5 m=3
xrload_vbcmlf5 load_vbcmlf5 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf6 colf vbcmlf load_vbcmlf6 0 npn13G2 Nx=5 m=3
xrload_vbcmlf6 load_vbcmlf6 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf7 colf vbcmlf load_vbcmlf7 0 npn13G2 Nx=5 m=3
xrload_vbcmlf7 load_vbcmlf7 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf8 colf vbcmlf load_vbcmlf8 0 npn13G2 Nx=5 m=3
xrload_vbcmlf8 load_vbcmlf8 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf9 colf vbcmlf load_vbcmlf9 0 npn13G2 Nx=5 m=3
xrload_vbcmlf9 load_vbcmlf9 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf10 colf vbcmlf load_vbcmlf10 0 npn13G2 Nx=5 m=3
xrload_vbcmlf10 load_vbcmlf10 0 0 rppd w=5u l=0.9u m=3
xload_vbcmlf11 colf vbcmlf load_vbcmlf11 0 npn13G2 Nx=5 m=3
xrload_vbcmlf11 load_vbcmlf11 0 0 rppd w=5u l=0.9u m=3
vprobe_vbcmlf probe_vbcmlf 0 pwl(0 0 1n 1.2)
xprobe_vbcmlf probe_vbcmlf vbcmlf probe_vbcmlf_e 0 npn13G2 Nx=1
xrprobe_vbcmlf probe_vbcmlf_e 0 0 rppd w=1u l=0.9u
rpump_vbcmlf pumpf pump_vbcmlf 50
cpump_vbcmlf pump_vbcmlf vbcmlf 1p
cw_vbfef vbfef 0 1p
xload_vbfef0 colf vbfef load_vbfef0 0 npn13G2 Nx=5 m=3
xrload_vbfef0 load_vbfef0 0 0 rppd w=5u l=0.9u m=3
xload_vbfef1 colf vbfef load_vbfef1 0 npn13G2 Nx=5 m=3
xrload_vbfef1 load_vbfef1 0 0 rppd w=5u l=0.9u m=3
xload_vbfef2 colf vbfef load_vbfef2 0 npn13G2 Nx=5 m=3
xrload_vbfef2 load_vbfef2 0 0 rppd w=5u l=0.9u m=3
xload_vbfef3 colf vbfef load_vbfef3 0 npn13G2 Nx=5 m=3
xrload_vbfef3 load_vbfef3 0 0 rppd w=5u l=0.9u m=3
xload_vbfef4 colf vbfef load_vbfef4 0 npn13G2 Nx=5 m=3
xrload_vbfef4 load_vbfef4 0 0 rppd w=5u l=0.9u m=3
xload_vbfef5 colf vbfef load_vbfef5 0 npn13G2 Nx=5 m=3
xrload_vbfef5 load_vbfef5 0 0 rppd w=5u l=0.9u m=3
xload_vbfef6 colf vbfef load_vbfef6 0 npn13G2 Nx=5 m=3
xrload_vbfef6 load_vbfef6 0 0 rppd w=5u l=0.9u m=3
xload_vbfef7 colf vbfef load_vbfef7 0 npn13G2 Nx=5 m=3
xrload_vbfef7 load_vbfef7 0 0 rppd w=5u l=0.9u m=3
xload_vbfef8 colf vbfef load_vbfef8 0 npn13G2 Nx=5 m=3
xrload_vbfef8 load_vbfef8 0 0 rppd w=5u l=0.9u m=3
xload_vbfef9 colf vbfef load_vbfef9 0 npn13G2 Nx=5 m=3
xrload_vbfef9 load_vbfef9 0 0 rppd w=5u l=0.9u m=3
xload_vbfef10 colf vbfef load_vbfef10 0 npn13G2 Nx=5 m=3
xrload_vbfef10 load_vbfef10 0 0 rppd w=5u l=0.9u m=3
xload_vbfef11 colf vbfef load_vbfef11 0 npn13G2 Nx=5 m=3
xrload_vbfef11 load_vbfef11 0 0 rppd w=5u l=0.9u m=3
vprobe_vbfef probe_vbfef 0 pwl(0 0 1n 1.2)
xprobe_vbfef probe_vbfef vbfef probe_vbfef_e 0 npn13G2 Nx=1
xrprobe_vbfef probe_vbfef_e 0 0 rppd w=1u l=0.9u
rpump_vbfef pumpf pump_vbfef 50
cpump_vbfef pump_vbfef vbfef 1p
vpumpf pumpf 0 pulse(0 0.3 1000n 30p 30p 470p 1n)

* slow power-up over 1 us
vccs vccs 0 pwl(0n {vcc*0.00} 20n {vcc*0.02} 40n {vcc*0.04} 60n {vcc*0.06} 80n {vcc*0.08} 100n {vcc*0.10} 120n {vcc*0.12} 140n {vcc*0.14} 160n {vcc*0.16} 180n {vcc*0.18} 200n {vcc*0.20} 220n {vcc*0.22} 240n {vcc*0.24} 260n {vcc*0.26} 280n {vcc*0.28} 300n {vcc*0.30} 320n {vcc*0.32} 340n {vcc*0.34} 360n {vcc*0.36} 380n {vcc*0.38} 400n {vcc*0.40} 420n {vcc*0.42} 440n {vcc*0.44} 460n {vcc*0.46} 480n {vcc*0.48} 500n {vcc*0.50} 520n {vcc*0.52} 540n {vcc*0.54} 560n {vcc*0.56} 580n {vcc*0.58} 600n {vcc*0.60} 620n {vcc*0.62} 640n {vcc*0.64} 660n {vcc*0.66} 680n {vcc*0.68} 700n {vcc*0.70} 720n {vcc*0.72} 740n {vcc*0.74} 760n {vcc*0.76} 780n {vcc*0.78} 800n {vcc*0.80} 820n {vcc*0.82} 840n {vcc*0.84} 860n {vcc*0.86} 880n {vcc*0.88} 900n {vcc*0.90} 920n {vcc*0.92} 940n {vcc*0.94} 960n {vcc*0.96} 980n {vcc*0.98} 1000n {vcc*1.00})
vdds vdds 0 pwl(0n {vdd*0.00} 20n {vdd*0.02} 40n {vdd*0.04} 60n {vdd*0.06} 80n {vdd*0.08} 100n {vdd*0.10} 120n {vdd*0.12} 140n {vdd*0.14} 160n {vdd*0.16} 180n {vdd*0.18} 200n {vdd*0.20} 220n {vdd*0.22} 240n {vdd*0.24} 260n {vdd*0.26} 280n {vdd*0.28} 300n {vdd*0.30} 320n {vdd*0.32} 340n {vdd*0.34} 360n {vdd*0.36} 380n {vdd*0.38} 400n {vdd*0.40} 420n {vdd*0.42} 440n {vdd*0.44} 460n {vdd*0.46} 480n {vdd*0.48} 500n {vdd*0.50} 520n {vdd*0.52} 540n {vdd*0.54} 560n {vdd*0.56} 580n {vdd*0.58} 600n {vdd*0.60} 620n {vdd*0.62} 640n {vdd*0.64} 660n {vdd*0.66} 680n {vdd*0.68} 700n {vdd*0.70} 720n {vdd*0.72} 740n {vdd*0.74} 760n {vdd*0.76} 780n {vdd*0.78} 800n {vdd*0.80} 820n {vdd*0.82} 840n {vdd*0.84} 860n {vdd*0.86} 880n {vdd*0.88} 900n {vdd*0.90} 920n {vdd*0.92} 940n {vdd*0.94} 960n {vdd*0.96} 980n {vdd*0.98} 1000n {vdd*1.00})
vrefs vrefs 0 pwl(0n {vcc*0.00} 20n {vcc*0.02} 40n {vcc*0.04} 60n {vcc*0.06} 80n {vcc*0.08} 100n {vcc*0.10} 120n {vcc*0.12} 140n {vcc*0.14} 160n {vcc*0.16} 180n {vcc*0.18} 200n {vcc*0.20} 220n {vcc*0.22} 240n {vcc*0.24} 260n {vcc*0.26} 280n {vcc*0.28} 300n {vcc*0.30} 320n {vcc*0.32} 340n {vcc*0.34} 360n {vcc*0.36} 380n {vcc*0.38} 400n {vcc*0.40} 420n {vcc*0.42} 440n {vcc*0.44} 460n {vcc*0.46} 480n {vcc*0.48} 500n {vcc*0.50} 520n {vcc*0.52} 540n {vcc*0.54} 560n {vcc*0.56} 580n {vcc*0.58} 600n {vcc*0.60} 620n {vcc*0.62} 640n {vcc*0.64} 660n {vcc*0.66} 680n {vcc*0.68} 700n {vcc*0.70} 720n {vcc*0.72} 740n {vcc*0.74} 760n {vcc*0.76} 780n {vcc*0.78} 800n {vcc*0.80} 820n {vcc*0.82} 840n {vcc*0.84} 860n {vcc*0.86} 880n {vcc*0.88} 900n {vcc*0.90} 920n {vcc*0.92} 940n {vcc*0.94} 960n {vcc*0.96} 980n {vcc*0.98} 1000n {vcc*1.00})
vdacs vdacs 0 pwl(0n {vdd*0.00} 20n {vdd*0.02} 40n {vdd*0.04} 60n {vdd*0.06} 80n {vdd*0.08} 100n {vdd*0.10} 120n {vdd*0.12} 140n {vdd*0.14} 160n {vdd*0.16} 180n {vdd*0.18} 200n {vdd*0.20} 220n {vdd*0.22} 240n {vdd*0.24} 260n {vdd*0.26} 280n {vdd*0.28} 300n {vdd*0.30} 320n {vdd*0.32} 340n {vdd*0.34} 360n {vdd*0.36} 380n {vdd*0.38} 400n {vdd*0.40} 420n {vdd*0.42} 440n {vdd*0.44} 460n {vdd*0.46} 480n {vdd*0.48} 500n {vdd*0.50} 520n {vdd*0.52} 540n {vdd*0.54} 560n {vdd*0.56} 580n {vdd*0.58} 600n {vdd*0.60} 620n {vdd*0.62} 640n {vdd*0.64} 660n {vdd*0.66} 680n {vdd*0.68} 700n {vdd*0.70} 720n {vdd*0.72} 740n {vdd*0.74} 760n {vdd*0.76} 780n {vdd*0.78} 800n {vdd*0.80} 820n {vdd*0.82} 840n {vdd*0.84} 860n {vdd*0.86} 880n {vdd*0.88} 900n {vdd*0.90} 920n {vdd*0.92} 940n {vdd*0.94} 960n {vdd*0.96} 980n {vdd*0.98} 1000n {vdd*1.00})
iins vrefs irefs pwl(0 0 1000n 100u)
rrefs vrefs irefs 10Meg
vpds pds_in 0 0
rpds pds_in pds 500
xbs irefs pds idacs vbfes vbcmls vdds vccs 0 bias
xdacs idacs idacs vdacs vdacs sg13_lv_pmos w=20u l=1u ng=4 m=105 as=5.3p ad=3.8p ps=32.12u pd=21.52u
vcols cols 0 pwl(0 0 1000n 1.2)
cw_vbcmls vbcmls 0 1p
xload_vbcmls0 cols vbcmls load_vbcmls0 0 npn13G2 Nx=5 m=3
xrload_vbcmls0 load_vbcmls0 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls1 cols vbcmls load_vbcmls1 0 npn13G2 Nx=5 m=3
xrload_vbcmls1 load_vbcmls1 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls2 cols vbcmls load_vbcmls2 0 npn13G2 Nx=5 m=3
xrload_vbcmls2 load_vbcmls2 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls3 cols vbcmls load_vbcmls3 0 npn13G2 Nx=5 m=3
xrload_vbcmls3 load_vbcmls3 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls4 cols vbcmls load_vbcmls4 0 npn13G2 Nx=5 m=3
xrload_vbcmls4 load_vbcmls4 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls5 cols vbcmls load_vbcmls5 0 npn13G2 Nx=5 m=3
xrload_vbcmls5 load_vbcmls5 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls6 cols vbcmls load_vbcmls6 0 npn13G2 Nx=5 m=3
xrload_vbcmls6 load_vbcmls6 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls7 cols vbcmls load_vbcmls7 0 npn13G2 Nx=5 m=3
xrload_vbcmls7 load_vbcmls7 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls8 cols vbcmls load_vbcmls8 0 npn13G2 Nx=5 m=3
xrload_vbcmls8 load_vbcmls8 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls9 cols vbcmls load_vbcmls9 0 npn13G2 Nx=5 m=3
xrload_vbcmls9 load_vbcmls9 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls10 cols vbcmls load_vbcmls10 0 npn13G2 Nx=5 m=3
xrload_vbcmls10 load_vbcmls10 0 0 rppd w=5u l=0.9u m=3
xload_vbcmls11 cols vbcmls load_vbcmls11 0 npn13G2 Nx=5 m=3
xrload_vbcmls11 load_vbcmls11 0 0 rppd w=5u l=0.9u m=3
vprobe_vbcmls probe_vbcmls 0 pwl(0 0 1000n 1.2)
xprobe_vbcmls probe_vbcmls vbcmls probe_vbcmls_e 0 npn13G2 Nx=1
xrprobe_vbcmls probe_vbcmls_e 0 0 rppd w=1u l=0.9u
cw_vbfes vbfes 0 1p
xload_vbfes0 cols vbfes load_vbfes0 0 npn13G2 Nx=5 m=3
xrload_vbfes0 load_vbfes0 0 0 rppd w=5u l=0.9u m=3
xload_vbfes1 cols vbfes load_vbfes1 0 npn13G2 Nx=5 m=3
xrload_vbfes1 load_vbfes1 0 0 rppd w=5u l=0.9u m=3
xload_vbfes2 cols vbfes load_vbfes2 0 npn13G2 Nx=5 m=3
xrload_vbfes2 load_vbfes2 0 0 rppd w=5u l=0.9u m=3
xload_vbfes3 cols vbfes load_vbfes3 0 npn13G2 Nx=5 m=3
xrload_vbfes3 load_vbfes3 0 0 rppd w=5u l=0.9u m=3
xload_vbfes4 cols vbfes load_vbfes4 0 npn13G2 Nx=5 m=3
xrload_vbfes4 load_vbfes4 0 0 rppd w=5u l=0.9u m=3
xload_vbfes5 cols vbfes load_vbfes5 0 npn13G2 Nx=5 m=3
xrload_vbfes5 load_vbfes5 0 0 rppd w=5u l=0.9u m=3
xload_vbfes6 cols vbfes load_vbfes6 0 npn13G2 Nx=5 m=3
xrload_vbfes6 load_vbfes6 0 0 rppd w=5u l=0.9u m=3
xload_vbfes7 cols vbfes load_vbfes7 0 npn13G2 Nx=5 m=3
xrload_vbfes7 load_vbfes7 0 0 rppd w=5u l=0.9u m=3
xload_vbfes8 cols vbfes load_vbfes8 0 npn13G2 Nx=5 m=3
xrload_vbfes8 load_vbfes8 0 0 rppd w=5u l=0.9u m=3
xload_vbfes9 cols vbfes load_vbfes9 0 npn13G2 Nx=5 m=3
xrload_vbfes9 load_vbfes9 0 0 rppd w=5u l=0.9u m=3
xload_vbfes10 cols vbfes load_vbfes10 0 npn13G2 Nx=5 m=3
xrload_vbfes10 load_vbfes10 0 0 rppd w=5u l=0.9u m=3
xload_vbfes11 cols vbfes load_vbfes11 0 npn13G2 Nx=5 m=3
xrload_vbfes11 load_vbfes11 0 0 rppd w=5u l=0.9u m=3
vprobe_vbfes probe_vbfes 0 pwl(0 0 1000n 1.2)
xprobe_vbfes probe_vbfes vbfes probe_vbfes_e 0 npn13G2 Nx=1
xrprobe_vbfes probe_vbfes_e 0 0 rppd w=1u l=0.9u

.control
set num_threads=1
tran 5p 1.1u 0 100p
rusage time

* step weights for time averages
let n = length(time)
let t0 = time[0,n-2]
let t1 = time[1,n-1]
let dt = t1 - t0

* fast power-up
let fin_vbcml = mean((v(vbcmlf)[0,n-2] + v(vbcmlf)[1,n-1]) * dt * (t0 ge 95n) * (t1 le 100n)) / (2 * mean(dt * (t0 ge 95n) * (t1 le 100n)))
let late_vbcml = vecmax((abs(v(vbcmlf) / fin_vbcml - 1) gt 0.01) * (time le 100n) * time)
let settle_fast_vbcml_ns = 1e9 * (late_vbcml - 1n + abs(late_vbcml - 1n)) / 2
let rise_vbcml = 100 * (vecmax(v(vbcmlf) * (time le 100n)) / fin_vbcml - 1)
let overshoot_fast_vbcml_pct = (rise_vbcml + abs(rise_vbcml)) / 2
let fin_vbfe = mean((v(vbfef)[0,n-2] + v(vbfef)[1,n-1]) * dt * (t0 ge 95n) * (t1 le 100n)) / (2 * mean(dt * (t0 ge 95n) * (t1 le 100n)))
let late_vbfe = vecmax((abs(v(vbfef) / fin_vbfe - 1) gt 0.01) * (time le 100n) * time)
let settle_fast_vbfe_ns = 1e9 * (late_vbfe - 1n + abs(late_vbfe - 1n)) / 2
let rise_vbfe = 100 * (vecmax(v(vbfef) * (time le 100n)) / fin_vbfe - 1)
let overshoot_fast_vbfe_pct = (rise_vbfe + abs(rise_vbfe)) / 2

* slow power-up, counted from the end of the ramp
let end_vbcml = mean((v(vbcmls)[0,n-2] + v(vbcmls)[1,n-1]) * dt * (t0 ge 1090n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1090n) * (t1 le 1100n)))
let slow_vbcml = vecmax((abs(v(vbcmls) / end_vbcml - 1) gt 0.01) * time)
let settle_slow_vbcml_ns = 1e9 * (slow_vbcml - 1u + abs(slow_vbcml - 1u)) / 2
let rise_slow_vbcml = 100 * (vecmax(v(vbcmls)) / end_vbcml - 1)
let overshoot_slow_vbcml_pct = (rise_slow_vbcml + abs(rise_slow_vbcml)) / 2
let end_vbfe = mean((v(vbfes)[0,n-2] + v(vbfes)[1,n-1]) * dt * (t0 ge 1090n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1090n) * (t1 le 1100n)))
let slow_vbfe = vecmax((abs(v(vbfes) / end_vbfe - 1) gt 0.01) * time)
let settle_slow_vbfe_ns = 1e9 * (slow_vbfe - 1u + abs(slow_vbfe - 1u)) / 2
let rise_slow_vbfe = 100 * (vecmax(v(vbfes)) / end_vbfe - 1)
let overshoot_slow_vbfe_pct = (rise_slow_vbfe + abs(rise_slow_vbfe)) / 2

* wake from power-down at 150 ns
let awake_vbfe = mean((v(vbfef)[0,n-2] + v(vbfef)[1,n-1]) * dt * (t0 ge 240n) * (t1 le 250n)) / (2 * mean(dt * (t0 ge 240n) * (t1 le 250n)))
let late_wake = vecmax((abs(v(vbfef) / awake_vbfe - 1) gt 0.01) * (time ge 150n) * (time le 250n) * time)
let wake_vbfe_ns = 1e9 * (late_wake - 150n + abs(late_wake - 150n)) / 2
let asleep_vbcml = mean((v(vbcmlf)[0,n-2] + v(vbcmlf)[1,n-1]) * dt * (t0 ge 140n) * (t1 le 150n)) / (2 * mean(dt * (t0 ge 140n) * (t1 le 150n)))
let wake_vbcml_dip_pct = 100 * vecmax(abs(v(vbcmlf) - asleep_vbcml) * (time ge 150n) * (time le 250n)) / asleep_vbcml

* line means before and during the 1 GHz disturbance
let quiet_vbcml = mean((v(vbcmlf)[0,n-2] + v(vbcmlf)[1,n-1]) * dt * (t0 ge 950n) * (t1 le 1000n)) / (2 * mean(dt * (t0 ge 950n) * (t1 le 1000n)))
let busy_vbcml = mean((v(vbcmlf)[0,n-2] + v(vbcmlf)[1,n-1]) * dt * (t0 ge 1050n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1050n) * (t1 le 1100n)))
let pump_vbcml_pct = 100 * abs(busy_vbcml / quiet_vbcml - 1)
let quiet_vbfe = mean((v(vbfef)[0,n-2] + v(vbfef)[1,n-1]) * dt * (t0 ge 950n) * (t1 le 1000n)) / (2 * mean(dt * (t0 ge 950n) * (t1 le 1000n)))
let busy_vbfe = mean((v(vbfef)[0,n-2] + v(vbfef)[1,n-1]) * dt * (t0 ge 1050n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1050n) * (t1 le 1100n)))
let pump_vbfe_pct = 100 * abs(busy_vbfe / quiet_vbfe - 1)

* unit tails, dac reference and power at the end of the slow power-up
let tail_vbcml = -mean((i(vprobe_vbcmls)[0,n-2] + i(vprobe_vbcmls)[1,n-1]) * dt * (t0 ge 1090n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1090n) * (t1 le 1100n)))
let tail_err_pct = 100 * abs(tail_vbcml / 0.5m - 1)
let tail_vbfe = -mean((i(vprobe_vbfes)[0,n-2] + i(vprobe_vbfes)[1,n-1]) * dt * (t0 ge 1090n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1090n) * (t1 le 1100n)))
let tail_fe_err_pct = 100 * abs(tail_vbfe / 0.5m - 1)
let idac_ua = -1e6 * mean((i(vdacs)[0,n-2] + i(vdacs)[1,n-1]) * dt * (t0 ge 1090n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1090n) * (t1 le 1100n)))
let power_mw = -1e3 * (v(vccs)[n-1] * mean((i(vccs)[0,n-2] + i(vccs)[1,n-1]) * dt * (t0 ge 1090n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1090n) * (t1 le 1100n))) + v(vdds)[n-1] * mean((i(vdds)[0,n-2] + i(vdds)[1,n-1]) * dt * (t0 ge 1090n) * (t1 le 1100n)) / (2 * mean(dt * (t0 ge 1090n) * (t1 le 1100n))))
let vbcml_v = end_vbcml
let vbfe_v = end_vbfe

* largest Vce of a conducting HBT, awake at the end and powered down at 145 ns
let late = n - 1
let asleep = vecmax((time le 145n) * vector(n))
let vbe_qref_on = v(irefs)[late] - v(xbs.ref_e)[late]
let vce_qref_on = v(irefs)[late] - v(xbs.ref_e)[late]
let vbe_qdac_on = v(irefs)[late] - v(xbs.dac_e)[late]
let vce_qdac_on = v(idacs)[late] - v(xbs.dac_e)[late]
let vbe_qr_on = v(vbcmls)[late] - v(xbs.replica_e)[late]
let vce_qr_on = v(vdds)[late] - v(xbs.replica_e)[late]
let vbe_qpa_on = v(xbs.ptat_a)[late] - 0
let vce_qpa_on = v(xbs.ptat_a)[late] - 0
let vbe_qpb_on = v(xbs.ptat_a)[late] - v(xbs.ptat_e)[late]
let vce_qpb_on = v(xbs.bias_p)[late] - v(xbs.ptat_e)[late]
let vbe_qs1_on = v(xbs.stack_top)[late] - v(xbs.stack_mid)[late]
let vce_qs1_on = v(xbs.stack_top)[late] - v(xbs.stack_mid)[late]
let vbe_qs2_on = v(xbs.stack_mid)[late] - 0
let vce_qs2_on = v(xbs.stack_mid)[late] - 0
let vbe_qm_on = v(xbs.stack_mid)[late] - 0
let vce_qm_on = v(xbs.mirror_cml)[late] - 0
let vbe_qf_on = v(xbs.base_cml)[late] - v(vbcmls)[late]
let vce_qf_on = v(xbs.collector_cml)[late] - v(vbcmls)[late]
let vbe_qcf_on = v(vccs)[late] - v(xbs.collector_cml)[late]
let vce_qcf_on = v(vccs)[late] - v(xbs.collector_cml)[late]
let vbe_qm2_on = v(xbs.stack_mid)[late] - 0
let vce_qm2_on = v(xbs.mirror_fe)[late] - 0
let vbe_qfe_on = v(xbs.base_fe)[late] - v(vbfes)[late]
let vce_qfe_on = v(xbs.collector_fe)[late] - v(vbfes)[late]
let vbe_qcf2_on = v(vccs)[late] - v(xbs.collector_fe)[late]
let vce_qcf2_on = v(vccs)[late] - v(xbs.collector_fe)[late]
let vbe_qp_on = v(xbs.pd_base)[late] - 0
let vce_qp_on = v(xbs.base_fe)[late] - 0
let vbe_qref_pd = v(ireff)[asleep] - v(xbf.ref_e)[asleep]
let vce_qref_pd = v(ireff)[asleep] - v(xbf.ref_e)[asleep]
let vbe_qdac_pd = v(ireff)[asleep] - v(xbf.dac_e)[asleep]
let vce_qdac_pd = v(idacf)[asleep] - v(xbf.dac_e)[asleep]
let vbe_qr_pd = v(vbcmlf)[asleep] - v(xbf.replica_e)[asleep]
let vce_qr_pd = v(vddf)[asleep] - v(xbf.replica_e)[asleep]
let vbe_qpa_pd = v(xbf.ptat_a)[asleep] - 0
let vce_qpa_pd = v(xbf.ptat_a)[asleep] - 0
let vbe_qpb_pd = v(xbf.ptat_a)[asleep] - v(xbf.ptat_e)[asleep]
let vce_qpb_pd = v(xbf.bias_p)[asleep] - v(xbf.ptat_e)[asleep]
let vbe_qs1_pd = v(xbf.stack_top)[asleep] - v(xbf.stack_mid)[asleep]
let vce_qs1_pd = v(xbf.stack_top)[asleep] - v(xbf.stack_mid)[asleep]
let vbe_qs2_pd = v(xbf.stack_mid)[asleep] - 0
let vce_qs2_pd = v(xbf.stack_mid)[asleep] - 0
let vbe_qm_pd = v(xbf.stack_mid)[asleep] - 0
let vce_qm_pd = v(xbf.mirror_cml)[asleep] - 0
let vbe_qf_pd = v(xbf.base_cml)[asleep] - v(vbcmlf)[asleep]
let vce_qf_pd = v(xbf.collector_cml)[asleep] - v(vbcmlf)[asleep]
let vbe_qcf_pd = v(vccf)[asleep] - v(xbf.collector_cml)[asleep]
let vce_qcf_pd = v(vccf)[asleep] - v(xbf.collector_cml)[asleep]
let vbe_qm2_pd = v(xbf.stack_mid)[asleep] - 0
let vce_qm2_pd = v(xbf.mirror_fe)[asleep] - 0
let vbe_qfe_pd = v(xbf.base_fe)[asleep] - v(vbfef)[asleep]
let vce_qfe_pd = v(xbf.collector_fe)[asleep] - v(vbfef)[asleep]
let vbe_qcf2_pd = v(vccf)[asleep] - v(xbf.collector_fe)[asleep]
let vce_qcf2_pd = v(vccf)[asleep] - v(xbf.collector_fe)[asleep]
let vbe_qp_pd = v(xbf.pd_base)[asleep] - 0
let vce_qp_pd = v(xbf.base_fe)[asleep] - 0
let vce_max_v = 0
let vce_min_v = 10
let v = (vbe_qref_on gt 0.55) * vce_qref_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qref_pd gt 0.55) * vce_qref_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qref_on + 10 * (vbe_qref_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qdac_on gt 0.55) * vce_qdac_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qdac_pd gt 0.55) * vce_qdac_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qdac_on + 10 * (vbe_qdac_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qr_on gt 0.55) * vce_qr_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qr_pd gt 0.55) * vce_qr_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qr_on + 10 * (vbe_qr_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qpa_on gt 0.55) * vce_qpa_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qpa_pd gt 0.55) * vce_qpa_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qpa_on + 10 * (vbe_qpa_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qpb_on gt 0.55) * vce_qpb_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qpb_pd gt 0.55) * vce_qpb_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qpb_on + 10 * (vbe_qpb_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qs1_on gt 0.55) * vce_qs1_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qs1_pd gt 0.55) * vce_qs1_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qs1_on + 10 * (vbe_qs1_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qs2_on gt 0.55) * vce_qs2_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qs2_pd gt 0.55) * vce_qs2_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qs2_on + 10 * (vbe_qs2_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qm_on gt 0.55) * vce_qm_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qm_pd gt 0.55) * vce_qm_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qm_on + 10 * (vbe_qm_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qf_on gt 0.55) * vce_qf_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qf_pd gt 0.55) * vce_qf_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qf_on + 10 * (vbe_qf_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qcf_on gt 0.55) * vce_qcf_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qcf_pd gt 0.55) * vce_qcf_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qcf_on + 10 * (vbe_qcf_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qm2_on gt 0.55) * vce_qm2_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qm2_pd gt 0.55) * vce_qm2_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qm2_on + 10 * (vbe_qm2_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qfe_on gt 0.55) * vce_qfe_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qfe_pd gt 0.55) * vce_qfe_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qfe_on + 10 * (vbe_qfe_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qcf2_on gt 0.55) * vce_qcf2_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qcf2_pd gt 0.55) * vce_qcf2_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qcf2_on + 10 * (vbe_qcf2_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2
let v = (vbe_qp_on gt 0.55) * vce_qp_on
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = (vbe_qp_pd gt 0.55) * vce_qp_pd
let vce_max_v = (vce_max_v + v + abs(vce_max_v - v)) / 2
let v = vce_qp_on + 10 * (vbe_qp_on le 0.55)
let vce_min_v = (vce_min_v + v - abs(vce_min_v - v)) / 2

print vbcml_v vbfe_v tail_err_pct tail_fe_err_pct idac_ua power_mw
print settle_fast_vbcml_ns settle_fast_vbfe_ns overshoot_fast_vbcml_pct overshoot_fast_vbfe_pct
print settle_slow_vbcml_ns settle_slow_vbfe_ns overshoot_slow_vbcml_pct overshoot_slow_vbfe_pct
print wake_vbfe_ns wake_vbcml_dip_pct pump_vbcml_pct pump_vbfe_pct vce_max_v vce_min_v
.endc

.end
