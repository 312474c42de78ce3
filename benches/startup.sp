* startup: the bootstrapped switch with its seven plates (a capacitor array's bottom plates, tops on vrefn
* through the summing-node switches) from all-zero nodes, supply and clock starting together. Prints the
* boost (gate minus input) at the end of each of 24 track phases (g_K); the post script (startup_post.py)
* prints settle_cycles, the first cycle from which the boost holds 95 % of its steady level. Four more cycles
* then take the input to 0 V and to VDD, the second pair early in track as a rail preset does, and stress_v is
* the largest gate-source, gate-drain, drain-source or gate-bulk voltage of any device in the cell over the run.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_stdcell.spice
.include ../netlist/bootsw.spice
.include ../netlist/topsw.spice
.include ../netlist/capdac.spice
.param vdd=1.2
.param tper=25n

* supply ramps with the clock from 0 V; the input (stage 1's mid-scale, 0.6 V) through 50 ohm
vsup vdds 0 pwl(0 0 100p {vdd})
rsup vdds vdd 0.2
vin ins 0 pwl(0 0 100p 0.6 600n 0.6 600.1n 0 625n 0 625.1n {vdd} 650.3n {vdd} 650.4n 0.35 651.4n 0.35
+ 656n 0.6 675.3n 0.6 675.4n {vdd} 676.4n {vdd} 681n 0.6)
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
vss vss 0 0
xdut vdd vss in ck h1 h2 h3 h4 h5 h6 hf bootsw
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
save v(in) v(ck) v(h1) v(xdut.g) v(h2) v(h3) v(h4) v(h5) v(h6) v(hf) v(vss) v(xdut.ckdb) v(xdut.cb) v(vdd) v(xdut.ct) v(xdut.ckd) v(xdut.pg) v(xdut.md) v(xdut.wl) v(xdut.ckb) v(xdut.pu) v(xdut.mid)
tran 10p 700n uic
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
* terminal pairs of the cell's own devices (the kit inverters are rail to rail)
set pa = ( in h1 h1 xdut.g h2 h2 h3 h3 h4 h4 h5 h5 h6 h6 hf hf in vss xdut.ckdb vss xdut.cb in vdd xdut.ct vdd xdut.ct xdut.g vss xdut.cb vss xdut.cb ck ck vdd xdut.ckd xdut.ckd xdut.pg vdd ck ck xdut.cb ck xdut.cb vss xdut.ckdb vdd vdd xdut.g vdd xdut.ckdb xdut.ckdb xdut.md vss xdut.md vss )
set pb = ( xdut.g xdut.g in xdut.wl xdut.g in xdut.g in xdut.g in xdut.g in xdut.g in xdut.g in xdut.wl xdut.ckdb xdut.wl xdut.wl xdut.g xdut.cb xdut.g xdut.g xdut.ct xdut.pg xdut.pg xdut.ckb xdut.ckb xdut.cb xdut.ckdb vdd xdut.pu xdut.pu xdut.pu xdut.pg xdut.pu xdut.ckd xdut.cb xdut.pg xdut.pg vss xdut.ckd xdut.ckd xdut.pg xdut.ckdb xdut.mid xdut.mid vss xdut.md xdut.mid xdut.mid xdut.pg xdut.pg xdut.md )
let stress = 0
let k = 1
while k <= 55
  set x = $pa[$&k]
  set y = $pb[$&k]
  let m = vecmax(abs(v($x) - v($y)))
  if m > stress
    let stress = m
  end
  let k = k + 1
end
echo "stress_v = $&stress"
quit
.endc
.end
