bdc bench: four comparators on ladder taps (+62.5, -312.5, +312.5, 0 mV), staircases both ways, +-5 mV toggles
* corner tt: mos_tt, cap_typ, res_typ, 1.2 V, 27 C. A mismatch sample swaps in mos_tt_mismatch and cap_typ_mismatch
* and adds .options seed=N (set rndseed in .spiceinit did not repeat here).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vsup=1.2
.param vcm=0.6
.include sg13g2_stdcell.spice
.include ../../netlist/bdc.spice
.include ../../netlist/dacsw.spice
.include ../../netlist/ladder.spice
.include ../../netlist/capdac.spice
.options method=gear reltol=1e-4
.options klu

* supplies: one per comparator so each one's charge per decision can be read; the drivers and the DAC on their own
Vdd1 vdd1 0 {vsup}
Vdd2 vdd2 0 {vsup}
Vdd3 vdd3 0 {vsup}
Vdd4 vdd4 0 {vsup}
Vddl vddl 0 {vsup}

* references as in the converter benches: 20 ohm and 1 nH from the bench, 10 pF on-chip decap each
Vrp vrp_s 0 0.85
Rrp vrp_s vrp_l 20
Lrp vrp_l vrefp 1n
Cdp vrefp 0 10p
Vrn vrn_s 0 0.35
Rrn vrn_s vrn_l 20
Lrn vrn_l vrefn 1n
Cdn vrefn 0 10p
Xlad vrefp vrefn 0 tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5 ladder

* phases, 40 MS/s, 100 ps edges; 50 % points: p1e falls 12.25 ns (sampling), p1 12.35, p2 rises 12.55 (200 ps gap),
* stb rises 12.65; p2 and stb fall 25.05, p1 and p1e rise 25.30. p1b and stbb come through kit inverters, shared
* by the four cells as the phase generator's are by a stage's six.
Vp1 p1 0 PULSE(0 {vsup} 0.25n 0.1n 0.1n 11.95n 25n)
Vp1e p1e 0 PULSE(0 {vsup} 0.25n 0.1n 0.1n 11.85n 25n)
Vp2 p2 0 PULSE(0 {vsup} 12.5n 0.1n 0.1n 12.4n 25n)
Vstb stb 0 PULSE(0 {vsup} 12.6n 0.1n 0.1n 12.3n 25n)
Xp1b p1b p1 vddl 0 sg13g2_inv_4
Xstbb stbb stb vddl 0 sg13g2_inv_8

* input offset from each threshold (mV), one level a cycle, changed 13 ns into the cycle (in p2, after the decision):
* cycles 0-20 -30..+30 in 3 mV steps, 21-41 back down, 42-49 +-5 mV toggles, 50-52 +-200 mV
Vs s 0 PWL(
+ 0 -30m 13n -30m 13.1n -27m 38n -27m 38.1n -24m 63n -24m 63.1n -21m
+ 88n -21m 88.1n -18m 113n -18m 113.1n -15m 138n -15m 138.1n -12m 163n -12m 163.1n -9m
+ 188n -9m 188.1n -6m 213n -6m 213.1n -3m 238n -3m 238.1n 0m 263n 0m 263.1n 3m
+ 288n 3m 288.1n 6m 313n 6m 313.1n 9m 338n 9m 338.1n 12m 363n 12m 363.1n 15m
+ 388n 15m 388.1n 18m 413n 18m 413.1n 21m 438n 21m 438.1n 24m 463n 24m 463.1n 27m
+ 488n 27m 488.1n 30m 513n 30m 513.1n 30m 538n 30m 538.1n 27m 563n 27m 563.1n 24m
+ 588n 24m 588.1n 21m 613n 21m 613.1n 18m 638n 18m 638.1n 15m 663n 15m 663.1n 12m
+ 688n 12m 688.1n 9m 713n 9m 713.1n 6m 738n 6m 738.1n 3m 763n 3m 763.1n 0m
+ 788n 0m 788.1n -3m 813n -3m 813.1n -6m 838n -6m 838.1n -9m 863n -9m 863.1n -12m
+ 888n -12m 888.1n -15m 913n -15m 913.1n -18m 938n -18m 938.1n -21m 963n -21m 963.1n -24m
+ 988n -24m 988.1n -27m 1013n -27m 1013.1n -30m 1038n -30m 1038.1n 5m 1063n 5m 1063.1n -5m
+ 1088n -5m 1088.1n 5m 1113n 5m 1113.1n -5m 1138n -5m 1138.1n 5m 1163n 5m 1163.1n -5m
+ 1188n -5m 1188.1n 5m 1213n 5m 1213.1n -5m 1238n -5m 1238.1n 200m 1263n 200m 1263.1n -200m
+ 1288n -200m 1288.1n 200m )
* differential input = threshold + s, common mode vcm, each side through 50 ohm
Bp1 ip1s 0 V = vcm + (0.0625 + v(s))/2
Bn1 in1s 0 V = vcm - (0.0625 + v(s))/2
Bp2 ip2s 0 V = vcm + (-0.3125 + v(s))/2
Bn2 in2s 0 V = vcm - (-0.3125 + v(s))/2
Bp3 ip3s 0 V = vcm + (0.3125 + v(s))/2
Bn3 in3s 0 V = vcm - (0.3125 + v(s))/2
Bp4 ip4s 0 V = vcm + v(s)/2
Bn4 in4s 0 V = vcm - v(s)/2
Rp1 ip1s ip1 50
Rn1 in1s in1 50
Rp2 ip2s ip2 50
Rn2 in2s in2 50
Rp3 ip3s ip3 50
Rn3 in3s in3 50
Rp4 ip4s ip4 50
Rn4 in4s in4 50

X1 vdd1 0 ip1 in1 tp1 tn1 vrefn p1 p1b p1e stbb t1 bdc
X2 vdd2 0 ip2 in2 tn5 tp5 vrefn p1 p1b p1e stbb t2 bdc
X3 vdd3 0 ip3 in3 tp5 tn5 vrefn p1 p1b p1e stbb t3 bdc
X4 vdd4 0 ip4 in4 t0 t0 vrefn p1 p1b p1e stbb t4 bdc

* load on t: one DAC switch drive (its own references and array, so its kicks stay off the ladder) and 3 fF of logic
Xdac vddl 0 p1 p2 t1 t2 t3 t4 0 0 vrpd vrnd h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn dacsw
Xarr 0 vrnd h1p h2p h3p h4p h5p h6p vrnd boffp vrnd h1n h2n h3n h4n h5n h6n vrnd boffn capdac
Vrpd vrpd 0 0.85
Vrnd vrnd 0 0.35
Ct1 t1 0 3f
Ct2 t2 0 3f
Ct3 t3 0 3f
Ct4 t4 0 3f

.control
set num_threads=1
save v(vddl) v(t1) v(t2) v(t3) v(t4) v(stbb) v(s) v(tp1) v(tp5) v(tn5) v(t0) i(vdd1)
tran 10p 1325.0n 0 50p
let vsup = mean(v(vddl))
let vh = vsup/2
let nc = 53
let bad = 0
* decisions: t read 24 ns into each cycle (in p2, 11.4 ns after the strobe) and again 37.5 ns (in the next p1, just
* before the next strobe): the two must agree; s read at the sampling instant
* trip points: midpoint of the two levels where t first flips going up (cycles 1-20) and going down (cycles 22-41)
let lowmax = -1
let highmin = 2
let holdbad = 0
let k = 1
while k le 4
  let up = 999
  let dn = 999
  let prev = -1
  let sprev = 0
  let n = 0
  while n lt 42
    let ts = 25.0e-9*n + 12.25e-9
    let tm = 25.0e-9*n + 24e-9
    let th = 25.0e-9*n + 37.5e-9
    let dd = -999
    meas tran dd find v(t$&k) at=$&tm
    let dh = -999
    meas tran dh find v(t$&k) at=$&th
    let ss = -1
    meas tran ss find v(s) at=$&ts
    if (dd lt -1) | (dh lt -1)
      let bad = bad + 1
    end
    let cur = dd gt vh
    if cur ne (dh gt vh)
      let holdbad = holdbad + 1
    end
    if (cur = 0) & (dh gt lowmax)
      let lowmax = dh
    end
    if (cur = 1) & (dh lt highmin)
      let highmin = dh
    end
    if (n gt 0) & (n lt 21) & (prev = 0) & (cur = 1) & (up = 999)
      let up = 500*(ss + sprev)
    end
    if (n gt 21) & (prev = 1) & (cur = 0) & (dn = 999)
      let dn = 500*(ss + sprev)
    end
    let prev = cur
    let sprev = ss
    let n = n + 1
  end
  let ofs = (up + dn)/2
  let hys = up - dn
  echo "bdc$&k trip_up_mv = $&up"
  echo "bdc$&k trip_down_mv = $&dn"
  echo "bdc$&k offset_mv = $&ofs"
  echo "bdc$&k hysteresis_mv = $&hys"
  let k = k + 1
end
let lowmv = lowmax*1000
let highmv = highmin*1000
echo "hold_changed_count = $&holdbad"
echo "hold_low_max_mv = $&lowmv"
echo "hold_high_min_mv = $&highmv"
* decision time from stbb (50 %, falling) to t (50 %) in the +-5 mV toggles (cycles 42-49), rising and falling t
let k = 1
while k le 4
  let tr = 0
  let tf = 0
  let n = 42
  while n lt 50
    let tw = 25.0e-9*n + 12.5e-9
    let dt = -1
    meas tran dt trig v(stbb) val=$&vh fall=1 td=$&tw targ v(t$&k) val=$&vh cross=1 td=$&tw
    if (dt lt 0) | (dt gt 2e-9)
      let bad = bad + 1
    end
    if n = 42
      let tr = dt
    end
    if n = 43
      let tf = dt
    end
    if (n gt 43) & (dt gt tr) & (floor(n/2)*2 = n)
      let tr = dt
    end
    if (n gt 43) & (dt gt tf) & (floor(n/2)*2 ne n)
      let tf = dt
    end
    let n = n + 1
  end
  let trp = tr*1e12
  let tfp = tf*1e12
  echo "bdc$&k decision_rise_5mv_ps = $&trp"
  echo "bdc$&k decision_fall_5mv_ps = $&tfp"
  let k = k + 1
end
* large overdrive (+200 mV after -5 mV), cycle 50
let k = 1
while k le 4
  let tw = 25.0e-9*50 + 12.5e-9
  let dt = -1
  meas tran dt trig v(stbb) val=$&vh fall=1 td=$&tw targ v(t$&k) val=$&vh cross=1 td=$&tw
  if dt lt 0
    let bad = bad + 1
  end
  let dtp = dt*1e12
  echo "bdc$&k decision_rise_200mv_ps = $&dtp"
  let k = k + 1
end
* kick on the taps: deviation from the value just before p1 falls (bottoms flip to the taps), at the strobe + 0.3 ns,
* and its extremes over the next 2 ns (cycle 20, input 30 mV above each threshold)
let tw0 = 25.0e-9*20 + 12.3e-9
let tw1 = 25.0e-9*20 + 12.95e-9
let tw2 = 25.0e-9*20 + 14.5e-9
foreach tap tp1 tp5 tn5 t0
  let v0 = -1
  meas tran v0 find v($tap) at=$&tw0
  let v1 = -1
  meas tran v1 find v($tap) at=$&tw1
  let vmx = -1
  meas tran vmx max v($tap) from=$&tw0 to=$&tw2
  let vmn = -1
  meas tran vmn min v($tap) from=$&tw0 to=$&tw2
  let kd = (v1 - v0)*1000
  let kp = (vmx - v0)*1000
  let kn = (vmn - v0)*1000
  echo "kick_$tap at_decision_mv = $&kd"
  echo "kick_$tap max_mv = $&kp min_mv = $&kn"
end
* supply charge per decision, one cycle (20) of comparator 1
let q0 = 0
let tq0 = 25.0e-9*20
let tq1 = 25.0e-9*21
meas tran q0 integ i(vdd1) from=$&tq0 to=$&tq1
let qf = -q0*1e15
echo "bdc1 supply_charge_fc = $&qf"
let ie = 0
meas tran ie avg i(vdd1) from=$&tq0 to=$&tq1
let pw = -ie*vsup*1e6
echo "bdc1 supply_power_uw = $&pw"
echo "failed_measurements = $&bad"
.endc
.end
