* rates: the whole converter on transistors at one clock rate (run RATE), four levels, power and codes
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.include converter.inc
.include ../tests/cases/rates_RATE_pwl.inc

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
* the digital bridges make ngspice cut trtol to 1 for the whole circuit; put back its default for the analog part
set xtrtol=7
save v(vdds) v(vrps) v(vrns) v(vcmss) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) i(vsup) i(vrp) i(vrn) i(vcms) v(ibias)
* the transient: its step and stop follow the run's clock period
.include ../tests/cases/rates_RATE_tran.inc
let code = o0 + 2*o1 + 4*o2 + 8*o3 + 16*o4 + 32*o5 + 64*o6 + 128*o7
let psup = -i(vsup)*v(vdds)
let pref = -i(vrp)*v(vrps) - i(vrn)*v(vrns) - i(vcms)*v(vcmss)
let pbias = 20u*v(ibias)
let ptot = psup + pref + pbias
.include ../tests/cases/rates_RATE_meas.inc
echo "period_s = $&period_s"
quit
.endc
.end
