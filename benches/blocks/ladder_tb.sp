ladder bench: tap voltages, static current and the settling of a tap after a comparator-sized kick
* corner tt: mos_tt, cap_typ, res_typ, 27 C (the ladder uses only rppd and cmim)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../netlist/ladder.spice
.options method=gear reltol=1e-4
.temp 27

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
* kick: 10 fC pulled out of tp5 in 0.1 ns at 20 ns (about four bdc bottom plates moving 0.3 V through 8 fF each)
Ik tp5 0 PULSE(0 100u 20n 10p 10p 80p 1)

.control
set num_threads=1
save v(tp5) v(tp4) v(tp3) v(tp1) v(t0) v(tn1) v(tn3) v(tn4) v(tn5) v(vrefp) v(vrefn) i(vrp)
tran 10p 60n 0 100p
let bad = 0
foreach tap tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5
  let v = -1
  meas tran v find v($tap) at=19n
  if v lt 0
    let bad = bad + 1
  end
  let vm = v*1000
  echo "ladder $tap = $&vm mV"
end
let i0 = 0
meas tran i0 avg i(vrp) from=10n to=19n
let iu = -i0*1e6
echo "ladder static_current_ua = $&iu"
let v0 = -1
meas tran v0 find v(tp5) at=19.9n
let vmn = -1
meas tran vmn min v(tp5) from=20n to=25n
let kk = (v0 - vmn)*1000
echo "ladder kick_10fc_tp5_mv = $&kk"
* settling: last time the deviation exceeds 0.1 mV (1/40 LSB) and 0.39 mV (0.1 LSB)
let dv = abs(v(tp5) - v0)
let ts1 = -1
meas tran ts1 when dv=1e-4 fall=last from=20n to=60n
let ts2 = -1
meas tran ts2 when dv=3.9e-4 fall=last from=20n to=60n
if (ts1 lt 0) | (ts2 lt 0)
  let bad = bad + 1
end
let s1 = (ts1 - 20e-9)*1e9
let s2 = (ts2 - 20e-9)*1e9
echo "ladder settle_0p1mv_ns = $&s1"
echo "ladder settle_0p1lsb_ns = $&s2"
echo "failed_measurements = $&bad"
.endc
.end
