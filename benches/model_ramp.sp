* model ramp run: ramp rate against output level and detector delay against slope, drawn stage_core on its load
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2

* supplies, references and bias as in the core bench
vsup vdds 0 pwl(0 0 1n {vdd})
rsup vdds vdd 0.2
vrp vrps 0 pwl(0 0 1n 0.85)
rrp vrps vrpl 20
lrp vrpl vrefp 1n
vrn vrns 0 pwl(0 0 1n 0.35)
rrn vrns vrnl 20
lrn vrnl vrefn 1n
iib 0 ibias pwl(0 0 1n 20u)
rib ibias 0 1meg
cib ibias 0 1p

* clock through 50 ohm
* Stage 1 tracks while clk is high, so its phase 2 starts on clk's falling edge and ends on the next rising edge.
* A 2 ns hold at power-up charges the core's boost caps, and the long first track (to 80 ns) lets the bias settle
* and charges the next stage's boost caps without a ramp: the detector's bias line (ibz) is the slowest, within
* 3 mV of its final value after 65 ns at tt and 75 ns at ss_cold. Phase 2 lasts 20 ns for the top conversion and
* 16 ns for the next, tracks last 12.5 ns, and the run stops once the next stage has sampled the third. At 40 MS/s
* the phase's end, not the detector, would take the sample of the top conversion at ss_cold and of the second in
* ss_cold mismatch sample 1, and there would be no delay to measure.
vclk clks 0 pwl(0 0 2n 0 2.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 112.5n {vdd} 112.6n 0 128.5n 0 128.6n {vdd}
+ 141n {vdd} 141.1n 0)
rclk clks clk 50

* input through 50 ohm, stepped at the start of each track
* DAC code fixed at D = 0, so the crossing is near 4 vin less the offset unit's shift (about 0.19 V): +0.68, +0.15
* and -0.45 V, the highest first
vinps vps 0 pwl(0 {0.6+0.2175/2} 100n {0.6+0.2175/2} 100.1n {0.6+0.085/2} 128.5n {0.6+0.085/2} 128.6n {0.6-0.065/2})
vinns vns 0 pwl(0 {0.6-0.2175/2} 100n {0.6-0.2175/2} 100.1n {0.6-0.085/2} 128.5n {0.6-0.085/2} 128.6n {0.6+0.065/2})
rinp vps vinp 50
rinn vns vinn 50
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0

* decoupling, clock buffer, bias and ladder of the converter
xdp vrefp 0 cap_cmim w=40u l=40u m=4
xdn vrefn 0 cap_cmim w=40u l=40u m=4
xdv vdd 0 cap_cmim w=40u l=40u m=40
xcb vdd 0 clk ck ckb clkbuf
xbias 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias
xlad vrefp vrefn 0 tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5 ladder

* the drawn core, with its six comparators' input network
xcore vdd 0 vinp vinn outp outn vrefp vrefn ib1 ib4 ck 0 xd1 t1 t2 t3 t4 t5 t6 p1 p1b p1e stbb stage_core
xci1 vdd 0 vinp vinn tn5 tp5 vrefn p1 p1b p1e bdcin
xci2 vdd 0 vinp vinn tn3 tp3 vrefn p1 p1b p1e bdcin
xci3 vdd 0 vinp vinn tn1 tp1 vrefn p1 p1b p1e bdcin
xci4 vdd 0 vinp vinn tp1 tn1 vrefn p1 p1b p1e bdcin
xci5 vdd 0 vinp vinn tp3 tn3 vrefn p1 p1b p1e bdcin
xci6 vdd 0 vinp vinn tp5 tn5 vrefn p1 p1b p1e bdcin

* the next stage's input network on the core's output, on its own phases
xpg2 vdd 0 ckb 0 xd1 q1 q1b q1e q2 qpre qstbb qp2d qzen qxd phasegen
xlbp vdd 0 outp q1 l1p l2p l3p l4p l5p l6p lfp bootsw
xlbn vdd 0 outn q1 l1n l2n l3n l4n l5n l6n lfn bootsw
xltop 0 vrefn lxp lxn q1e topsw
xlcap 0 lxp l1p l2p l3p l4p l5p l6p lfp vrefn lxn l1n l2n l3n l4n l5n l6n lfn vrefn capdac
xli1 vdd 0 outp outn tn5 tp5 vrefn q1 q1b q1e bdcin
xli2 vdd 0 outp outn tn3 tp3 vrefn q1 q1b q1e bdcin
xli3 vdd 0 outp outn tn1 tp1 vrefn q1 q1b q1e bdcin
xli4 vdd 0 outp outn tp1 tn1 vrefn q1 q1b q1e bdcin
xli5 vdd 0 outp outn tp3 tn3 vrefn q1 q1b q1e bdcin
xli6 vdd 0 outp outn tp5 tn5 vrefn q1 q1b q1e bdcin

* unused bias outputs: a diode's worth of load each
rb2 ib2 vdd 30k
rb3 ib3 vdd 30k
rb5 ib5 vdd 30k
rb6 ib6 vdd 30k

* step control
* The step may grow to 2 ns, which is enough for the warm-up and the tracks but not for the detector: steps of
* 0.5 ns move its firing and the overshoot by 15 mV. Two pairs of bench capacitors, driven in quadrature and
* touching nothing else, hold the step near 0.3 ns while phase 2 runs and the next stage tracks, and near 0.1 ns
* from 20 mV before the summing-node crossing until the next stage samples.
bsa sa 0 v = u(time-10n)*v(xcore.p2)*v(q1e)*sin(6.2832*time/3.6n)
csa sa 0 1p
bsb sb 0 v = u(time-10n)*v(xcore.p2)*v(q1e)*cos(6.2832*time/3.6n)
csb sb 0 1p
bsc sc 0 v = u(time-10n)*v(xcore.p2)*v(q1e)*(1+tanh((v(xcore.vxp)-v(xcore.vxn)+0.02)/0.005))*sin(6.2832*time/1.2n)
csc sc 0 1p
bsd sd 0 v = u(time-10n)*v(xcore.p2)*v(q1e)*(1+tanh((v(xcore.vxp)-v(xcore.vxn)+0.02)/0.005))*cos(6.2832*time/1.2n)
csd sd 0 1p

* chgtol 0.1 pC, so that the extracted sub-femtofarad couplings no longer set the step on their own. This cuts
* the run's cost by a third. Against a run at a fixed 25 ps step and the default chgtol, at the three corners,
* crossing levels move by 1.5 mV, overshoots by 3.5 mV, rates by 0.35 % (1.5 % at ss_cold) and times by 50 ps at most.
.options method=gear reltol=1e-3 chgtol=1e-13
.options klu
.control
set num_threads=1
save v(vdds) v(clk) v(outp) v(outn) v(xcore.vxp) v(xcore.vxn) v(xcore.p2) v(q1e)
stop when time > 144n when v(q1e) < 0.2
tran 100p 165n 0 2n uic

meas tran vsup find v(vdds) at=75n
let ckn = v(clk)/vsup
let p2n = v(xcore.p2)/vsup
let q1en = v(q1e)/vsup
let vod = v(outp) - v(outn)
let vxd = v(xcore.vxp) - v(xcore.vxn)

* per conversion m, from the 50 % point of its clock fall (tf)
* cross: the output at the summing nodes' rising zero crossing tc, searched from 0.5 ns after p2 rises, once the
* DAC has pulled the summing nodes apart. slope: the summing nodes' slope over tc +-50 ps. final: the output at
* the 50 % point of the next stage's p1e fall (ts). rcross: the rate over cross +-25 mV on the same ramp (the ramp
* runs on at full rate until the detector stops it). delay: (final - cross)/rcross. tcross: tc from the clock
* edge. A sample that the phase's end takes (ts after the clock rise) gives no delay, so the conversion prints
* nothing. Every meas starts from a value it cannot return, so a failed one is caught.
compose tnom values 79n 111.5n 140n
let m = 0
let rcross = vector(3)*0 - 1
while m < 3
  let mm = m + 1
  let tq = tnom[m]
  let tf = -1
  let tr = 1
  let tc = -1
  let vc = -10
  let ts = -1
  let vs = -10
  let ta = -1
  let tb = -1
  meas tran tf when ckn=0.5 fall=1 td=$&tq
  if tf > 0
    * the last conversion has no phase end in the run
    if m < 2
      let tr = -1
      meas tran tr when ckn=0.5 rise=1 td=$&tf
    end
    let tp2 = -1
    meas tran tp2 when p2n=0.5 rise=1 td=$&tf
    if tp2 > 0
      let tq = tp2 + 0.5n
      meas tran tc when vxd=0 rise=1 td=$&tq
    end
  end
  if tc > 0 & tr > 0
    meas tran vc find vod at=$&tc
    let tq = tc - 50p
    meas tran xa find vxd at=$&tq
    let tq = tc + 50p
    meas tran xb find vxd at=$&tq
    meas tran ts when q1en=0.5 fall=1 td=$&tc
    let la = vc - 0.025
    let lb = vc + 0.025
    meas tran ta when vod=$&la rise=1 td=$&tf
    meas tran tb when vod=$&lb rise=1 td=$&tf
  end
  if ts > 0 & ts < tr
    meas tran vs find vod at=$&ts
  end
  if vc > -10 & vs > -10 & ta > 0 & tb > ta
    let rcross[m] = 0.05/(tb - ta)*1e-9
    let rc = rcross[m]
    let slope = (xb - xa)/100p*1e-9
    let delay = (vs - vc)/rc
    let tcn = (tc - tf)*1e9
    echo "cross_$&mm = $&vc"
    echo "slope_$&mm = $&slope"
    echo "final_$&mm = $&vs"
    echo "delay_$&mm = $&delay"
    echo "tcross_$&mm = $&tcn"
    echo "rcross_$&mm = $&rc"
  end
  if m = 0
    let tf1 = tf
    let tr1 = tr
    let tc1 = tc
  end
  let m = m + 1
end

* rate table on the top conversion: the rate over each level +-25 mV, which must lie below its crossing
* rate_top: the rate at the highest crossing
let k = 0
while k < 16
  let kk = k + 1
  let lev = -0.9 + 0.1*k
  let la = lev - 0.025
  let lb = lev + 0.025
  let ta = -1
  let tb = -1
  if tf1 > 0 & tc1 > 0
    meas tran ta when vod=$&la rise=1 td=$&tf1
    meas tran tb when vod=$&lb rise=1 td=$&tf1
  end
  if ta > 0 & tb > ta & tb < tc1
    let rate = 0.05/(tb - ta)*1e-9
    echo "level_$&kk = $&lev"
    echo "rate_$&kk = $&rate"
  end
  let k = k + 1
end
let rate_top = rcross[0]
if rate_top > 0
  echo "rate_top = $&rate_top"
end

* phase timing on the top conversion
* t0: from the clock fall to the ramp passing -0.9 V, the table's first level. t_end: from the clock rise that ends phase 2 to p2's fall.
let tpass = -1
let tp = -1
if tf1 > 0 & tc1 > 0
  meas tran tpass when vod=-0.9 rise=1 td=$&tf1
end
if tr1 > 0
  meas tran tp when p2n=0.5 fall=1 td=$&tr1
end
if tpass > 0 & tpass < tc1
  let t0n = (tpass - tf1)*1e9
  echo "t0 = $&t0n"
end
if tp > 0
  let tendn = (tp - tr1)*1e9
  echo "t_end = $&tendn"
end
quit
.endc
.end
