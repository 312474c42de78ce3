* staircase: the whole converter on transistors converts 16 DC levels over +-95 % of full scale, one conversion
* each, with the alignment logic (zc_align, Icarus through d_cosim) acting during the run.
* Prints the 16 corrected codes and input levels (c_K, vin_K), the supply/reference/bias power over the
* conversions, and writes the crossing-latch and sampling-phase waveforms for the post script (staircase_post.py),
* which prints max_err_lsb, offset_lsb and crossing_margin_ns.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include cells.inc
.include converter.inc
.include ../tests/cases/staircase_pwl.inc

.options method=gear reltol=1e-3
.control
set num_threads=1
save v(vdds) v(vrps) v(vrns) v(vcmss) v(clk) v(vps) v(vns) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) i(vsup) i(vrp) i(vrn) i(vcms) v(ibias)
+ v(xadc.xs1.xcore.xpg.q) v(xadc.xs2.xcore.xpg.q) v(xadc.xs3.xcore.xpg.q)
+ v(xadc.xs2.p1e) v(xadc.xs3.p1e) v(xadc.fp1e) v(xadc.xs1.p2) v(xadc.xs2.p2) v(xadc.xs3.p2)
tran 50p 605n uic
let code = o0 + 2*o1 + 4*o2 + 8*o3 + 16*o4 + 32*o5 + 64*o6 + 128*o7
let vind = v(vps) - v(vns)
* codes of level K read at t0 + (K+4)*tper, mid-way between output updates; levels at their sampling instant
.include ../tests/cases/staircase_meas.inc
* power delivered by the supply, the references and the bias source over the 16 conversions
let psup = -i(vsup)*v(vdds)
let pref = -i(vrp)*v(vrps) - i(vrn)*v(vrns) - i(vcms)*v(vcmss)
let pbias = 20u*v(ibias)
let ptot = psup + pref + pbias
meas tran p_w avg ptot from=100n to=500n
let power_mw = p_w*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata crossings.txt v(xadc.xs1.xcore.xpg.q) v(xadc.xs2.xcore.xpg.q) v(xadc.xs3.xcore.xpg.q) v(xadc.xs1.p2) v(xadc.xs2.p2) v(xadc.xs3.p2) v(xadc.xs2.p1e) v(xadc.xs3.p1e) v(xadc.fp1e)
quit
.endc
.end
