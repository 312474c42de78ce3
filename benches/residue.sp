* residue: stage 1 loaded by stage 2 (and stage 2 by stage 3's input network), 24 DC levels
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.include ../spice/stage_core.spice
.include ../spice/stage.spice
.param vdd=1.2
.param tper=25n
.param vcm=0.6

* power-up from all-zero nodes as in the converter bench
vsup vdds 0 pwl(0 0 3n {vdd})
rsup vdds vdd 0.2
vrp vrps 0 pwl(0 0 3n 0.85)
rrp vrps vrpl 20
lrp vrpl vrefp 1n
vrn vrns 0 pwl(0 0 3n 0.35)
rrn vrns vrnl 20
lrn vrnl vrefn 1n
iib 0 ibias pwl(0 0 3n 20u)
rib ibias 0 1meg
cib ibias 0 1p
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clks clk 50
.include ../tests/cases/residue_pwl.inc
rinp vps vinp 50
rinn vns vinn 50

* the converter's own decoupling, clock buffer, bias and ladder, as in adc_core
xdp vrefp 0 cap_cmim w=40u l=40u m=4
xdn vrefn 0 cap_cmim w=40u l=40u m=4
xdv vdd 0 cap_cmim w=40u l=40u m=40
xcb vdd 0 clk ck ckb clkbuf
xbias 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias
xlad vrefp vrefn 0 tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5 ladder
xs1 vdd 0 vinp vinn o1p o1n vrefp vrefn ib1 ib4 ck 0 xd1 tp1 tp3 tp5 tn1 tn3 tn5 a1 a2 a3 a4 a5 a6 stage
xs2 vdd 0 o1p o1n o2p o2n vrefp vrefn ib2 ib5 ckb xd1 xd2 tp1 tp3 tp5 tn1 tn3 tn5 b1 b2 b3 b4 b5 b6 stage

* stage 3's input network on stage 2's output, on stage 3's own phases
xpg3 vdd 0 ck 0 xd2 q1 q1b q1e q2 qpre qstbb qp2d qzen qxd phasegen
xlbp vdd 0 o2p q1 l1p l2p l3p l4p l5p l6p lfp bootsw
xlbn vdd 0 o2n q1 l1n l2n l3n l4n l5n l6n lfn bootsw
xltop 0 vrefn lxp lxn q1e topsw
xlcap 0 lxp l1p l2p l3p l4p l5p l6p lfp vrefn lxn l1n l2n l3n l4n l5n l6n lfn vrefn capdac
xli1 vdd 0 o2p o2n tn5 tp5 vrefn q1 q1b q1e bdcin
xli2 vdd 0 o2p o2n tn3 tp3 vrefn q1 q1b q1e bdcin
xli3 vdd 0 o2p o2n tn1 tp1 vrefn q1 q1b q1e bdcin
xli4 vdd 0 o2p o2n tp1 tn1 vrefn q1 q1b q1e bdcin
xli5 vdd 0 o2p o2n tp3 tn3 vrefn q1 q1b q1e bdcin
xli6 vdd 0 o2p o2n tp5 tn5 vrefn q1 q1b q1e bdcin

* bias outputs of stage 3's mirrors, unused here: a diode's worth of load each
rb3 ib3 vdd 30k
rb6 ib6 vdd 30k

* each comparator output's load: a flip-flop input and its wire (the DAC switch logic is in the stage)
ca1 a1 0 3f
ca2 a2 0 3f
ca3 a3 0 3f
ca4 a4 0 3f
ca5 a5 0 3f
ca6 a6 0 3f
cb1 b1 0 3f
cb2 b2 0 3f
cb3 b3 0 3f
cb4 b4 0 3f
cb5 b5 0 3f
cb6 b6 0 3f

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
save v(vdds) v(vps) v(vns) v(vrefp) v(vrefn) v(o1p) v(o1n) v(xs2.p1e) v(xd1) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6)
tran 100p 655n uic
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
