* stage: stage_core and its six bit-decision comparators. Comparator k sees the threshold (tp - tn) of the
* ladder: -5, -3, -1, +1, +3, +5 steps of 31.25 mV on each side, i.e. -312.5 .. +312.5 mV differential, so the
* thermometer t1..t6 counts the thresholds below the input, lowest first.
.subckt stage vdd vss inp inn outp outn vrefp vrefn ibr ibz ck tp1 tp3 tp5 tn1 tn3 tn5 t1 t2 t3 t4 t5 t6
xcore vdd vss inp inn outp outn vrefp vrefn ibr ibz ck t1 t2 t3 t4 t5 t6 p1 p1e p2 stb stage_core
xb1 vdd vss inp inn tn5 tp5 vrefn p1 p1e p2 stb t1 bdc
xb2 vdd vss inp inn tn3 tp3 vrefn p1 p1e p2 stb t2 bdc
xb3 vdd vss inp inn tn1 tp1 vrefn p1 p1e p2 stb t3 bdc
xb4 vdd vss inp inn tp1 tn1 vrefn p1 p1e p2 stb t4 bdc
xb5 vdd vss inp inn tp3 tn3 vrefn p1 p1e p2 stb t5 bdc
xb6 vdd vss inp inn tp5 tn5 vrefn p1 p1e p2 stb t6 bdc
* wire-load estimates: the input pair runs ~100 um along the comparators, the phases ~100 um
cwip inp vss 10f
cwin inn vss 10f
.ends stage
