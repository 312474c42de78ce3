bootsw bench: start-up from all-zero nodes, Ron versus input, input hold at hold start, turn-off, terminal pairs
* One transient of 22 clock cycles (40 MHz). Supply and clock rise together at t = 0 from all-zero nodes (uic).
* Cycles 0-5: in = 0.6 V (start-up); cycles 6-18: DC staircase 0 .. vdd (Ron); cycles 19-20: in jumps to vdd
* and to 0 early in track and ramps back, as a stage-2/3 input after the previous stage's rail preset.
* In cycles 6-18 the input is a 1 pF node whose driver opens 2 ns before the hold, as the previous stage's
* output is once its ramp has stopped, and the plate tops open on p1e, so nothing but the cell moves it.
* Corner block: the corner runs replace these six lines (ss_cold: mos_ss cap_wcs res_wcs dio_ss 1.08 0;
* ff_hot: mos_ff cap_bcs res_bcs dio_ff 1.32 105).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.param vsup=1.2
.temp 27

.include sg13g2_stdcell.spice
.include ../../netlist/bootsw.spice

* supply and ground; supply ramps with the clock
vdd vdd 0 pwl(0 0 100p {vsup})
vss vss 0 0
* ck = p1 from a kit cell (buffer on the same rail), 100 ps edges, 12.2 ns high in each 25 ns
vckr ckr 0 pulse(0 {vsup} 0 100p 100p 12.2n 25n)
xbuf ck ckr vdd vss sg13g2_buf_2
* input through 50 ohm and a driver switch onto 1 pF
vins ins 0 pwl(0 0.6 144n 0.6 144.1n 0 169n 0 169.1n 0.1 194n 0.1 194.1n 0.25 219n 0.25 219.1n 0.35 244n 0.35 
+ 244.1n 0.45 269n 0.45 269.1n 0.55 294n 0.55 294.1n 0.65 319n 0.65 319.1n 0.75 344n 0.75 344.1n 0.85 
+ 369n 0.85 369.1n 0.9 394n 0.9 394.1n 1.0 419n 1.0 419.1n 1.1 444n 1.1 444.1n {vsup} 469n {vsup} 469.1n 0.35 
+ 475.3n 0.35 475.4n {vsup} 476.4n {vsup} 481n 0.6 500.3n 0.6 500.4n 0 501.4n 0 506n 0.6 550n 0.6)
rin ins ind 50
cin in 0 1p
xdn in dr ind vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xdp in drb ind vdb sg13_lv_pmos w=8u l=0.13u ng=1 m=1

* driver and p1e buffers on their own supply, out of the power figure
vdb vdb 0 pwl(0 0 100p {vsup})
vdr drs 0 pwl(0 {vsup} 160.3n {vsup} 160.4n 0 175.5n 0 175.6n {vsup}
+ 185.3n {vsup} 185.4n 0 200.5n 0 200.6n {vsup} 210.3n {vsup} 210.4n 0 225.5n 0 225.6n {vsup}
+ 235.3n {vsup} 235.4n 0 250.5n 0 250.6n {vsup} 260.3n {vsup} 260.4n 0 275.5n 0 275.6n {vsup}
+ 285.3n {vsup} 285.4n 0 300.5n 0 300.6n {vsup} 310.3n {vsup} 310.4n 0 325.5n 0 325.6n {vsup}
+ 335.3n {vsup} 335.4n 0 350.5n 0 350.6n {vsup} 360.3n {vsup} 360.4n 0 375.5n 0 375.6n {vsup}
+ 385.3n {vsup} 385.4n 0 400.5n 0 400.6n {vsup} 410.3n {vsup} 410.4n 0 425.5n 0 425.6n {vsup}
+ 435.3n {vsup} 435.4n 0 450.5n 0 450.6n {vsup} 460.3n {vsup} 460.4n 0 475.5n 0 475.6n {vsup})
xbdr dr drs vdb vss sg13g2_buf_2
xidr drb dr vdb vss sg13g2_inv_1
vpes pes 0 pulse(0 {vsup} 0 100p 100p 12.05n 25n)
xbpe pe pes vdb vss sg13g2_buf_2

* plate loads: what capdac presents (MIM bottom plates, common top sampled on vrefn until p1e falls)
vrefn vrefn 0 0.35
xtop vx pe vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
cvx vx 0 30f
xc1 vx o1 cap_cmim w=6.4u l=6.4u
xc2 vx o2 cap_cmim w=6.4u l=6.4u
xc3 vx o3 cap_cmim w=6.4u l=6.4u
xc4 vx o4 cap_cmim w=6.4u l=6.4u
xc5 vx o5 cap_cmim w=6.4u l=6.4u
xc6 vx o6 cap_cmim w=6.4u l=6.4u
xc7a vx o7 cap_cmim w=6.4u l=6.4u
xc7b vx o7 cap_cmim w=6.4u l=6.4u
* Ron probes: 20 uA out of o1 and 40 uA out of o7 from 4 ns to 10 ns of each track phase
ip1 o1 vss pulse(0 20u 4n 100p 100p 6n 25n)
ip7 o7 vss pulse(0 40u 4n 100p 100p 6n 25n)

x1 vdd vss in ck o1 o2 o3 o4 o5 o6 o7 bootsw

.options method=gear reltol=1e-4 klu
.control
set num_threads=1
tran 5p 550n uic
let nfail = 0
* --- start-up: boosted gate level v(g)-v(in) 1 ns before ck falls, cycles 0..5 at in = 0.6 V
let lvl = vector(6)
let c = 0
while c < 6
  let tm = c*25n + 11.3n
  let lv = -999
  meas tran lv find v(x1.g) at=$&tm
  let li = -999
  meas tran li find v(in) at=$&tm
  if lv = -999
    let nfail = nfail + 1
  end
  if li = -999
    let nfail = nfail + 1
  end
  let lvl[c] = lv - li
  let lc = lv - li
  echo "boost_cycle_$&c = $&lc"
  let c = c + 1
end
let boost_steady = lvl[5]
let settle_cycles = 1
let c = 0
while c < 6
  if lvl[c] < 0.95*boost_steady
    let settle_cycles = c + 2
  end
  let c = c + 1
end
echo "boost_steady = $&boost_steady"
echo "settle_cycles = $&settle_cycles"
* --- Ron of MS1 (o1) and MS7 (o7): voltage step across the switch when the probe current starts
let d1 = v(in) - v(o1)
let d7 = v(in) - v(o7)
set lvls = ( 0 0.1 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.9 1.0 1.1 vdd )
let ronmax = 0
let ronmin = 1e9
let c = 6
while c < 19
  let t1 = c*25n + 3.5n
  let t2 = c*25n + 9.5n
  let a1 = -999
  let a2 = -999
  let b1 = -999
  let b2 = -999
  let bi = -999
  meas tran a1 find d1 at=$&t1
  meas tran a2 find d1 at=$&t2
  meas tran b1 find d7 at=$&t1
  meas tran b2 find d7 at=$&t2
  meas tran bi find v(in) at=$&t2
  if a1 = -999 | a2 = -999 | b1 = -999 | b2 = -999 | bi = -999
    let nfail = nfail + 1
  end
  let ron1 = (a2 - a1)/20u
  let ron7 = (b2 - b1)/40u
  let k = c - 5
  echo "ron_o1_at_$lvls[$&k] = $&ron1"
  echo "ron_o7_at_$lvls[$&k] = $&ron7"
  if bi > 0.24 & bi < 0.91
    if ron1 > ronmax
      let ronmax = ron1
    end
    if ron1 < ronmin
      let ronmin = ron1
    end
  end
  let c = c + 1
end
let ron_flat_pct = 100*(ronmax - ronmin)/ronmin
echo "ron_max_025_090 = $&ronmax"
echo "ron_min_025_090 = $&ronmin"
echo "ron_flat_pct = $&ron_flat_pct"
* --- input hold: change of the undriven input from ck falling 50 % to 2 ns later, cycles 6..18
let vh = 0.5*vecmax(v(vdd))
let holdmax = 0
let c = 6
while c < 19
  let t0 = c*25n + 5n
  let tf = -999
  meas tran tf when v(ck)=$&vh fall=1 td=$&t0
  let tf2 = tf + 2n
  let va = -999
  let vb = -999
  meas tran va find v(in) at=$&tf
  meas tran vb find v(in) at=$&tf2
  if tf = -999 | va = -999 | vb = -999
    let nfail = nfail + 1
  end
  let dmv = 1000*(vb - va)
  let k = c - 5
  echo "in_hold_mv_at_$lvls[$&k] = $&dmv"
  if abs(dmv) > holdmax
    let holdmax = abs(dmv)
  end
  let c = c + 1
end
echo "in_hold_max_mv = $&holdmax"
* --- turn-off: ck falling 50 % to the boosted gate below 0.3 V (cycle 14, in = 0.85 V)
let toff = -999
meas tran toff trig v(ck) val=$&vh fall=1 td=360n targ v(x1.g) val=0.3 fall=1 td=360n
if toff = -999
  let nfail = nfail + 1
end
let toff_ps = toff*1e12
echo "toff_ps = $&toff_ps"
* --- turn-on: ck rising 50 % to the boosted gate at 1.0 V (cycle 5, in = 0.6 V)
let ton = -999
meas tran ton trig v(ck) val=$&vh rise=1 td=120n targ v(x1.g) val=1.0 rise=1 td=120n
if ton = -999
  let nfail = nfail + 1
end
let ton_ps = ton*1e12
echo "ton_g_1v_ps = $&ton_ps"
* --- supply current, steady cycles 16..18
let iavg = -999
meas tran iavg avg i(vdd) from=400n to=475n
if iavg = -999
  let nfail = nfail + 1
end
let p_uw = -iavg*2*vh*1e6
echo "supply_power_uw = $&p_uw"
* --- largest voltage across each terminal pair over the whole run (start-up included)
* gate-source, gate-drain, drain-source and gate-bulk of every MOSFET in the cell (the kit inverters excepted:
* rail to rail), then the junctions (drain-bulk, source-bulk) apart
set na = ( in o1 in x1.g o2 in o3 in o4 in o5 in o6 in o7 in in vss x1.ckdb vss x1.cb in vdd x1.ct vdd x1.ct x1.g vss x1.cb vss x1.cb ck ck vdd x1.ckd x1.ckd x1.pg vdd ck ck x1.cb ck x1.cb vss x1.ckdb vdd vdd x1.g vdd x1.ckdb x1.ckdb x1.md vss x1.md vss )
set nb = ( x1.g x1.g o1 x1.wl x1.g o2 x1.g o3 x1.g o4 x1.g o5 x1.g o6 x1.g o7 x1.wl x1.ckdb x1.wl x1.wl x1.g x1.cb x1.g x1.g x1.ct x1.pg x1.pg x1.ckb x1.ckb x1.cb x1.ckdb vdd x1.pu x1.pu x1.pu x1.pg x1.pu x1.ckd x1.cb x1.pg x1.pg vss x1.ckd x1.ckd x1.pg x1.ckdb x1.mid x1.mid vss x1.md x1.mid x1.mid x1.pg x1.pg x1.md )
set pa = ( o1 o2 o3 o4 o5 o6 o7 x1.cb vdd vdd vss vss )
set pb = ( x1.wl x1.wl x1.wl x1.wl x1.wl x1.wl x1.wl x1.wl x1.pg x1.cb x1.g x1.mid )
let chmax = 0
let i = 1
while i <= 55
  set x = $na[$&i]
  set y = $nb[$&i]
  let m = vecmax(abs(v($x)-v($y)))
  echo "pair_ch $x $y $&m"
  if m > chmax
    let chmax = m
  end
  let i = i + 1
end
let bdmax = 0
let i = 1
while i <= 12
  set x = $pa[$&i]
  set y = $pb[$&i]
  let m = vecmax(abs(v($x)-v($y)))
  echo "pair_body $x $y $&m"
  if m > bdmax
    let bdmax = m
  end
  let i = i + 1
end
echo "stress_v = $&chmax"
echo "vpair_junction_max = $&bdmax"
echo "meas_failures = $&nfail"
.endc
.end
