* startup: the bootstrapped switch with its seven plates (a capacitor array's bottom plates, tops on vrefn
* through the summing-node switches) from all-zero nodes, supply and clock starting together. Prints the
* boost (gate minus input) at the end of each of 24 track phases (g_K); the post script (startup_post.py)
* prints settle_cycles, the first cycle from which the boost holds 95 % of its steady level.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../netlist/bootsw.spice
.include ../netlist/topsw.spice
.include ../netlist/capdac.spice
.param vdd=1.2
.param tper=25n

* supply ramps with the clock from 0 V; the input (stage 1's mid-scale, 0.6 V) through 50 ohm
vsup vdds 0 pwl(0 0 100p {vdd})
rsup vdds vdd 0.2
vin ins 0 pwl(0 0 100p 0.6)
rin ins in 50
vrn vrns 0 pwl(0 0 100p 0.35)
rrn vrns vrefn 20
* phase 1 from a kit buffer: high for the first half of each 25 ns period
vck cks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rck cks ckr 50
xbck ck ckr vdd 0 sg13g2_buf_2
* p1e leads p1's fall by ~0.15 ns, as in the phase generator
vpe pes 0 pulse(0 {vdd} 0 100p 100p {tper/2-250p} {tper})
rpe pes pe 50
xbpe p1e pe vdd 0 sg13g2_buf_2
xdut vdd 0 in ck h1 h2 h3 h4 h5 h6 hf bootsw
xcap 0 vx h1 h2 h3 h4 h5 h6 hf vrefn vxn g1 g2 g3 g4 g5 g6 gf vrefn capdac
xtop 0 vrefn vx vxn p1e topsw
* the negative side's plates, held at the input's level by a source through 50 ohm (the other switch's work)
vneg negs 0 pwl(0 0 100p 0.6)
rg1 negs g1 50
rg2 negs g2 50
rg3 negs g3 50
rg4 negs g4 50
rg5 negs g5 50
rg6 negs g6 50
rgf negs gf 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.g) v(in) v(ck)
tran 10p 605n uic
let boost = v(xdut.g) - v(in)
meas tran g_0 find boost at=12.2n
meas tran g_1 find boost at=37.2n
meas tran g_2 find boost at=62.2n
meas tran g_3 find boost at=87.2n
meas tran g_4 find boost at=112.2n
meas tran g_5 find boost at=137.2n
meas tran g_6 find boost at=162.2n
meas tran g_7 find boost at=187.2n
meas tran g_8 find boost at=212.2n
meas tran g_9 find boost at=237.2n
meas tran g_10 find boost at=262.2n
meas tran g_11 find boost at=287.2n
meas tran g_12 find boost at=312.2n
meas tran g_13 find boost at=337.2n
meas tran g_14 find boost at=362.2n
meas tran g_15 find boost at=387.2n
meas tran g_16 find boost at=412.2n
meas tran g_17 find boost at=437.2n
meas tran g_18 find boost at=462.2n
meas tran g_19 find boost at=487.2n
meas tran g_20 find boost at=512.2n
meas tran g_21 find boost at=537.2n
meas tran g_22 find boost at=562.2n
meas tran g_23 find boost at=587.2n
quit
.endc
.end
