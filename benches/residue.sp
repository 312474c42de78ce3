* residue: stage 1 converts 24 DC levels (4 mV either side of each sub-range edge and twelve more) while loaded
* by stage 2; prints stage 1's differential residue when stage 2 samples it (r_K), its comparator count (n_K),
* the reference difference at the pins then (ref_K) and the input (vin_K). The post script (residue_post.py) prints residue_err_pct after a best-fit offset.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include cells.inc
.include ../spice/stage_core.spice
.include ../spice/stage.spice
.param vdd=1.2
.param tper=25n
.param vcm=0.6

* power-up from all-zero nodes (uic, no operating point), four cycles of warm-up, as in the staircase bench
vsup vdds 0 pwl(0 0 1n {vdd})
rsup vdds vdd 0.2
vrp vrps 0 pwl(0 0 1n 0.85)
rrp vrps vrpl 20
lrp vrpl vrefp 1n
vrn vrns 0 pwl(0 0 1n 0.35)
rrn vrns vrnl 20
lrn vrnl vrefn 1n
iib 0 ibias pwl(0 0 1n 20u)
rib ibias 0 1meg
cib ibias 0 1p
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clks clk 50
.include ../tests/cases/residue_pwl.inc
rinp vps vinp 50
rinn vns vinn 50

* the converter's own reference decoupling and clock buffer, bias and ladder, as in adc_core
xdp vrefp 0 cap_cmim w=40u l=40u m=4
xdn vrefn 0 cap_cmim w=40u l=40u m=4
xcb vdd 0 clk ck ckb clkbuf
xbias 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias
xlad vrefp vrefn 0 tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5 ladder
xs1 vdd 0 vinp vinn o1p o1n vrefp vrefn ib1 ib4 ck tp1 tp3 tp5 tn1 tn3 tn5 a1 a2 a3 a4 a5 a6 stage
xs2 vdd 0 o1p o1n o2p o2n vrefp vrefn ib2 ib5 ckb tp1 tp3 tp5 tn1 tn3 tn5 b1 b2 b3 b4 b5 b6 stage
* stage 2's own load: stage 3's input (0.5 pF sampling, 0.12 pF comparators, 20 fF wire per side)
cl2p o2p 0 0.64p
cl2n o2n 0 0.64p
* ibias outputs of the third stage's mirrors, unused here: a PMOS diode's worth of load each
rb3 ib3 vdd 30k
rb6 ib6 vdd 30k
* each comparator output's load in the converter: the DAC switch logic and a digital bridge input
ca1 a1 0 5f
ca2 a2 0 5f
ca3 a3 0 5f
ca4 a4 0 5f
ca5 a5 0 5f
ca6 a6 0 5f

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(vdds) v(vps) v(vns) v(vrefp) v(vrefn) v(o1p) v(o1n) v(xs2.p1e) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6)
tran 50p 705n uic
let vres = v(o1p) - v(o1n)
let vref = v(vrefp) - v(vrefn)
let vind = v(vps) - v(vns)
let p1e2n = v(xs2.p1e)/v(vdds)
let hv = v(vdds)/2
let nbits = (v(a1) gt hv) + (v(a2) gt hv) + (v(a3) gt hv) + (v(a4) gt hv) + (v(a5) gt hv) + (v(a6) gt hv)
.include ../tests/cases/residue_meas.inc
quit
.endc
.end
