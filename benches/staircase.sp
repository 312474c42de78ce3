* staircase: the whole converter on transistors, 16 DC levels over +-95 % of full scale, with zc_align in Icarus
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.include converter.inc
* 40 MHz clock, 100 ps edges
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
.include ../tests/cases/staircase_pwl.inc

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
* the digital bridges make ngspice cut trtol to 1 for the whole circuit; put back its default for the analog part
set xtrtol=7
save v(vdds) v(vrps) v(vrns) v(vcmss) v(clk) v(vps) v(vns) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) i(vsup) i(vrp) i(vrn) i(vcms) v(ibias)
+ v(xadc.xd1) v(xadc.xd2) v(xadc.xd3) v(xadc.xs1.xcore.p2) v(xadc.xs2.xcore.p2) v(xadc.xs3.xcore.p2)
tran 100p 518n uic
let code = o0 + 2*o1 + 4*o2 + 8*o3 + 16*o4 + 32*o5 + 64*o6 + 128*o7
let vind = v(vps) - v(vns)
.include ../tests/cases/staircase_meas.inc

* power from the supply, the references and the bias source over the 16 conversions
let psup = -i(vsup)*v(vdds)
let pref = -i(vrp)*v(vrps) - i(vrn)*v(vrns) - i(vcms)*v(vcmss)
let pbias = 20u*v(ibias)
let ptot = psup + pref + pbias
meas tran p_w avg ptot from=50n to=450n
let power_mw = p_w*1e3
print power_mw

set wr_singlescale
set wr_vecnames
wrdata crossings.txt v(xadc.xd1) v(xadc.xd2) v(xadc.xd3) v(xadc.xs1.xcore.p2) v(xadc.xs2.xcore.p2) v(xadc.xs3.xcore.p2) v(clk)
quit
.endc
.end
