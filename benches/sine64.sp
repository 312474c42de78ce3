* sine64: the whole converter on transistors converts a 64-sample coherent sine (bin 29 of 64 at 40 MS/s, so
* 18.125 MHz, near Nyquist; 0.45 V differential peak, -0.9 dBFS, phase 17 degrees), with the alignment logic acting
* during the run. Prints the 64 codes c_K. The sine64 command bench (sine64_run.py) runs it beside the model.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.include converter.inc
* 40 MHz clock, 100 ps edges
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
.param fin={29/64*40e6}
vinps vps 0 sin({vcm} 0.225 {fin} 0 0 17)
vinns vns 0 sin({vcm} -0.225 {fin} 0 0 17)

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
* the digital bridges make ngspice cut trtol to 1 for the whole circuit; put back its default for the analog part
set xtrtol=7
save v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
tran 100p 1718n uic
let code = o0 + 2*o1 + 4*o2 + 8*o3 + 16*o4 + 32*o5 + 64*o6 + 128*o7
.include ../tests/cases/sine64_meas.inc
quit
.endc
.end
