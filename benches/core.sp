* core: stage_core alone, its thermometer driven by the bench, loaded by the next stage's input, 24 DC levels
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.include ../spice/stage_core.spice
.param vdd=1.2
.param tper=25n
.param vcm=0.6

* supplies, references and clock as in the residue bench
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
.include ../tests/cases/residue_therm.inc
rinp vps vinp 50
rinn vns vinn 50

* decoupling, clock buffer, bias and ladder of the converter
xdp vrefp 0 cap_cmim w=40u l=40u m=4
xdn vrefn 0 cap_cmim w=40u l=40u m=4
xdv vdd 0 cap_cmim w=40u l=40u m=40
xcb vdd 0 clk ck ckb clkbuf
xbias 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias
xlad vrefp vrefn 0 tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5 ladder

* the drawn core, with its six comparators' input network
xcore vdd 0 vinp vinn o1p o1n vrefp vrefn ib1 ib4 ck 0 xd1 t1 t2 t3 t4 t5 t6 p1 p1b p1e stbb stage_core
xci1 vdd 0 vinp vinn tn5 tp5 vrefn p1 p1b p1e bdcin
xci2 vdd 0 vinp vinn tn3 tp3 vrefn p1 p1b p1e bdcin
xci3 vdd 0 vinp vinn tn1 tp1 vrefn p1 p1b p1e bdcin
xci4 vdd 0 vinp vinn tp1 tn1 vrefn p1 p1b p1e bdcin
xci5 vdd 0 vinp vinn tp3 tn3 vrefn p1 p1b p1e bdcin
xci6 vdd 0 vinp vinn tp5 tn5 vrefn p1 p1b p1e bdcin

* the next stage's input network on the core's output, on its own phases
xpg2 vdd 0 ckb 0 xd1 q1 q1b q1e q2 qpre qstbb qp2d qzen qxd phasegen
xlbp vdd 0 o1p q1 l1p l2p l3p l4p l5p l6p lfp bootsw
xlbn vdd 0 o1n q1 l1n l2n l3n l4n l5n l6n lfn bootsw
xltop 0 vrefn lxp lxn q1e topsw
xlcap 0 lxp l1p l2p l3p l4p l5p l6p lfp vrefn lxn l1n l2n l3n l4n l5n l6n lfn vrefn capdac
xli1 vdd 0 o1p o1n tn5 tp5 vrefn q1 q1b q1e bdcin
xli2 vdd 0 o1p o1n tn3 tp3 vrefn q1 q1b q1e bdcin
xli3 vdd 0 o1p o1n tn1 tp1 vrefn q1 q1b q1e bdcin
xli4 vdd 0 o1p o1n tp1 tn1 vrefn q1 q1b q1e bdcin
xli5 vdd 0 o1p o1n tp3 tn3 vrefn q1 q1b q1e bdcin
xli6 vdd 0 o1p o1n tp5 tn5 vrefn q1 q1b q1e bdcin

* unused bias outputs: a diode's worth of load each
rb2 ib2 vdd 30k
rb3 ib3 vdd 30k
rb5 ib5 vdd 30k
rb6 ib6 vdd 30k

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
save v(vdds) v(vps) v(vns) v(vrefp) v(vrefn) v(o1p) v(o1n) v(q1e) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p 655n uic
let vres = v(o1p) - v(o1n)
let vref = v(vrefp) - v(vrefn)
let vind = v(vps) - v(vns)
let p1e2n = v(q1e)/v(vdds)
let hv = v(vdds)/2
let nbits = (v(t1) gt hv) + (v(t2) gt hv) + (v(t3) gt hv) + (v(t4) gt hv) + (v(t5) gt hv) + (v(t6) gt hv)
.include ../tests/cases/residue_meas.inc
quit
.endc
.end
