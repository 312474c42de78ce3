* steps: the whole converter on transistors, a staircase reaching +0.49 V, then full-scale levels of alternating sign
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.include converter.inc
* 40 MHz clock, 100 ps edges
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
.include ../tests/cases/steps_pwl.inc

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
* the digital bridges make ngspice cut trtol to 1 for the whole circuit; put back its default for the analog part
set xtrtol=7
save v(vps) v(vns) v(clk) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
+ v(xadc.xd1) v(xadc.xd2) v(xadc.xd3) v(xadc.xs1.xcore.p2) v(xadc.xs2.xcore.p2) v(xadc.xs3.xcore.p2)
+ v(xadc.xs1.xcore.pre) v(xadc.xs2.xcore.pre) v(xadc.xs3.xcore.pre)
+ v(xadc.xs1.xcore.zc) v(xadc.xs2.xcore.zc) v(xadc.xs3.xcore.zc) v(xadc.o1p) v(xadc.o1n)
tran 100p 768n uic
let code = o0 + 2*o1 + 4*o2 + 8*o3 + 16*o4 + 32*o5 + 64*o6 + 128*o7
let vind = v(vps) - v(vns)
.include ../tests/cases/steps_meas.inc

set wr_singlescale
set wr_vecnames
wrdata crossings.txt v(xadc.xd1) v(xadc.xd2) v(xadc.xd3) v(xadc.xs1.xcore.p2) v(xadc.xs2.xcore.p2) v(xadc.xs3.xcore.p2) v(clk)
+ v(xadc.xs1.xcore.pre) v(xadc.xs2.xcore.pre) v(xadc.xs3.xcore.pre) v(xadc.xs1.xcore.zc) v(xadc.xs2.xcore.zc) v(xadc.xs3.xcore.zc)
+ v(xadc.o1p) v(xadc.o1n)
quit
.endc
.end
