bootsw bench: start-up from all-zero nodes, Ron versus input, turn-off time, terminal-pair voltages
* One transient of 22 clock cycles (40 MHz). Supply and clock rise together at t = 0 from all-zero nodes (uic).
* Cycles 0-5: in = 0.6 V (start-up); cycles 6-18: DC staircase 0 .. vdd (Ron); cycles 19-20: in jumps to vdd
* and to 0 early in track and ramps back, as a stage-2/3 input after the previous stage's rail preset.
* Corner block: the corner runs replace these five lines (ss_cold: mos_ss cap_wcs res_wcs 1.08 0;
* ff_hot: mos_ff cap_bcs res_bcs 1.32 105).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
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
* input through 50 ohm
vins ins 0 pwl(0 0.6 144n 0.6 144.1n 0 169n 0 169.1n 0.1 194n 0.1 194.1n 0.25 219n 0.25 219.1n 0.35 244n 0.35 
+ 244.1n 0.45 269n 0.45 269.1n 0.55 294n 0.55 294.1n 0.65 319n 0.65 319.1n 0.75 344n 0.75 344.1n 0.85 
+ 369n 0.85 369.1n 0.9 394n 0.9 394.1n 1.0 419n 1.0 419.1n 1.1 444n 1.1 444.1n {vsup} 469n {vsup} 469.1n 0.35 
+ 475.3n 0.35 475.4n {vsup} 476.4n {vsup} 481n 0.6 500.3n 0.6 500.4n 0 501.4n 0 506n 0.6 550n 0.6)
rin ins in 50
* plate loads: what capdac presents (MIM bottom plates, tops on vrefn)
vrefn vrefn 0 0.35
xc1 vrefn o1 cap_cmim w=6.4u l=6.4u
xc2 vrefn o2 cap_cmim w=6.4u l=6.4u
xc3 vrefn o3 cap_cmim w=6.4u l=6.4u
xc4 vrefn o4 cap_cmim w=6.4u l=6.4u
xc5 vrefn o5 cap_cmim w=6.4u l=6.4u
xc6 vrefn o6 cap_cmim w=6.4u l=6.4u
xc7a vrefn o7 cap_cmim w=6.4u l=6.4u
xc7b vrefn o7 cap_cmim w=6.4u l=6.4u
* Ron probes: 20 uA out of o1 and 40 uA out of o7 from 4 ns to 10 ns of each track phase
ip1 o1 vss pulse(0 20u 4n 100p 100p 6n 25n)
ip7 o7 vss pulse(0 40u 4n 100p 100p 6n 25n)

x1 vdd vss in ck o1 o2 o3 o4 o5 o6 o7 bootsw

.options method=gear reltol=1e-4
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
* --- turn-off: ck falling 50 % to the boosted gate below 0.3 V (cycle 14, in = 0.85 V)
let vh = 0.5*vecmax(v(vdd))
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
* channel pairs (gate-source, gate-drain, drain-source) of every MOSFET in the cell (the kit inverters excepted:
* rail to rail), then the pairs that involve a bulk only (junctions, gate-bulk)
set na = ( ck ck ck in in in in in in in in in in o1 o1 o2 o2 o3 o3 o4 o4 o5 o5 o6 o6 o7 o7 vdd vdd vdd vdd vdd vss vss vss vss vss x1.cb x1.cb x1.cb x1.cb x1.ckb x1.ckdb x1.ckdb x1.ct x1.ct x1.g x1.g x1.md x1.md )
set nb = ( vdd x1.cb x1.pg o1 o2 o3 o4 o5 o6 o7 x1.cb x1.ckb x1.g x1.ckb x1.g x1.ckb x1.g x1.ckb x1.g x1.ckb x1.g x1.ckb x1.g x1.ckb x1.g x1.ckb x1.g x1.ckdb x1.ct x1.g x1.mid x1.pg x1.cb x1.ckb x1.ckdb x1.md x1.pg x1.ckb x1.ckdb x1.g x1.pg x1.pg x1.md x1.mid x1.g x1.pg x1.mid x1.pg x1.mid x1.pg )
set pa = ( ck in in o1 o1 o2 o2 o3 o3 o4 o4 o5 o5 o6 o6 o7 o7 vdd vdd vdd vss vss )
set pb = ( vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vss vss x1.cb x1.ckb x1.g x1.mid )
let chmax = 0
let i = 1
while i <= 50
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
while i <= 22
  set x = $pa[$&i]
  set y = $pb[$&i]
  let m = vecmax(abs(v($x)-v($y)))
  echo "pair_body $x $y $&m"
  if m > bdmax
    let bdmax = m
  end
  let i = i + 1
end
echo "vpair_channel_max = $&chmax"
echo "vpair_body_max = $&bdmax"
echo "meas_failures = $&nfail"
.endc
.end
