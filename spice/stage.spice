* stage: stage_core and its six comparators, thresholds -5, -3, -1, +1, +3, +5 ladder steps (t1 lowest)
.subckt stage vdd vss inp inn outp outn vrefp vrefn ibr ibz ck zcp xd tp1 tp3 tp5 tn1 tn3 tn5 t1 t2 t3 t4 t5 t6
xcore vdd vss inp inn outp outn vrefp vrefn ibr ibz ck zcp xd t1 t2 t3 t4 t5 t6 p1 p1b p1e stbb stage_core
xb1 vdd vss inp inn tn5 tp5 vrefn p1 p1b p1e stbb t1 bdc
xb2 vdd vss inp inn tn3 tp3 vrefn p1 p1b p1e stbb t2 bdc
xb3 vdd vss inp inn tn1 tp1 vrefn p1 p1b p1e stbb t3 bdc
xb4 vdd vss inp inn tp1 tn1 vrefn p1 p1b p1e stbb t4 bdc
xb5 vdd vss inp inn tp3 tn3 vrefn p1 p1b p1e stbb t5 bdc
xb6 vdd vss inp inn tp5 tn5 vrefn p1 p1b p1e stbb t6 bdc

* wire-load estimates: the input pair runs about 100 um along the comparators
cwip inp vss 10f
cwin inn vss 10f
.ends stage
