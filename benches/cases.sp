* cases: the whole converter on over-range inputs. Levels 0, -130 %, -40 %, +130 %, +40 %, -130 %, +130 %, 0 of
* full scale, one conversion each: an input below -1.24 FS must read 0 and one above +FS 255 (saturating, never
* wrapping), and each step back into range must convert normally (the crossing latch holds its preset when a stage
* has already crossed). Prints c_K and vin_K. Run by `make cases`; not a sign-off row (the finding it covers is
* in the design review table).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.include converter.inc
* 40 MHz clock, 100 ps edges
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
.include ../tests/cases/cases_pwl.inc

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
* the digital bridges make ngspice cut trtol to 1 for the whole circuit; put back its default for the analog part
set xtrtol=7
save v(vps) v(vns) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
tran 100p 318n uic
let code = o0 + 2*o1 + 4*o2 + 8*o3 + 16*o4 + 32*o5 + 64*o6 + 128*o7
let vind = v(vps) - v(vns)
.include ../tests/cases/cases_meas.inc
quit
.endc
.end
