dacsw bench: one MDAC's plates (bootsw x2, capdac, topsw) switched by the DAC drive, bits changing inside phase 2
* corner tt: mos_tt, cap_typ, res_typ, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vsup=1.2
.include sg13g2_stdcell.spice
.include ../../netlist/dacsw.spice
.include ../../netlist/bootsw.spice
.include ../../netlist/capdac.spice
.include ../../netlist/topsw.spice
.options method=gear reltol=1e-4
.options klu
* 1e12 ohm shunts: without them the bootstrap's isolation diode stops the operating point at ss_cold
.options rshunt=1e12

vdd vdd 0 {vsup}
vddt vddt 0 {vsup}
vss vss 0 0
* references: source, 20 ohm and 1 nH, 10 pF on-chip decap (adc_core's)
vrp vrps 0 0.85
rrp vrps vrpl 20
lrp vrpl vrefp 1n
crp vrefp 0 10p
vrn vrns 0 0.35
rrn vrns vrnl 20
lrn vrnl vrefn 1n
crn vrefn 0 10p

* phases, 25 ns cycles; 50 % points: p1e falls 12.05 ns, p1 12.15, p2 rises 12.35 (0.2 ns gap), p2 falls 24.9,
* p1 and p1e rise 25.05 (0.15 ns gap, the shortest at ff_hot)
vp1 p1 0 pulse(0 {vsup} 0 100p 100p 12.1n 25n)
vp1e p1e 0 pulse(0 {vsup} 0 100p 100p 12.0n 25n)
vp2 p2 0 pulse(0 {vsup} 12.3n 100p 100p 12.45n 25n)
* input 0.75 / 0.45 V through 50 ohm per side
vsp sp 0 0.75
vsn sn 0 0.45
rsp sp inp 50
rsn sn inn 50

* bits: the new code 0.5 ns after p2 rises (12.85 ns), through kit inverters as a comparator's output would be;
* codes (t1..t6) per cycle, old -> new: 111000 -> 100000, -> 111111, -> 000000, -> 110000, -> 110000
vb1 b1 0 pwl(0 0 25n 0)
vb2 b2 0 pwl(0 0 12.82n 0 12.88n {vsup} 37.82n {vsup} 37.88n 0 62.82n 0 62.88n {vsup} 87.82n {vsup} 87.88n 0)
vb3 b3 0 pwl(0 0 12.82n 0 12.88n {vsup} 37.82n {vsup} 37.88n 0 62.82n 0 62.88n {vsup})
vb4 b4 0 pwl(0 {vsup} 37.82n {vsup} 37.88n 0 62.82n 0 62.88n {vsup})
vb5 b5 0 pwl(0 {vsup} 37.82n {vsup} 37.88n 0 62.82n 0 62.88n {vsup})
vb6 b6 0 pwl(0 {vsup} 37.82n {vsup} 37.88n 0 62.82n 0 62.88n {vsup})
xi1 t1 b1 vddt vss sg13g2_inv_1
xi2 t2 b2 vddt vss sg13g2_inv_1
xi3 t3 b3 vddt vss sg13g2_inv_1
xi4 t4 b4 vddt vss sg13g2_inv_1
xi5 t5 b5 vddt vss sg13g2_inv_1
xi6 t6 b6 vddt vss sg13g2_inv_1

xbp vdd vss inp p1 h1p h2p h3p h4p h5p h6p bfp bootsw
xbn vdd vss inn p1 h1n h2n h3n h4n h5n h6n bfn bootsw
xcap vss vxp h1p h2p h3p h4p h5p h6p bfp boffp vxn h1n h2n h3n h4n h5n h6n bfn boffn capdac
xtop vss vrefn vxp vxn p1e topsw
xdac vdd vss p1 p2 t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn dacsw
* Cf bottoms: the output preset holds them near a rail through the Cf switch (300 ohm); summing-node load as in the stage
vbf bfs 0 0.6
rbfp bfs bfp 300
rbfn bfs bfn 300
cxp vxp 0 20f
cxn vxn 0 20f

.control
set num_threads=1
save v(vdd) v(vxp) v(p1) v(p2) v(vrefp) v(vrefn) v(t1) v(t4) v(t6) v(h1p) v(h1n) v(h4p) v(h4n) v(h6p) v(h6n) i(vdd)
+ v(xdac.gp1) v(xdac.gpb1) v(xdac.gn6) v(xdac.gnb6)
+ v(xdac.gp1) v(xdac.gp2) v(xdac.gp3) v(xdac.gp4) v(xdac.gp5) v(xdac.gp6)
+ v(xdac.gn1) v(xdac.gn2) v(xdac.gn3) v(xdac.gn4) v(xdac.gn5) v(xdac.gn6)
+ v(xdac.gpb1) v(xdac.gpb2) v(xdac.gpb3) v(xdac.gpb4) v(xdac.gpb5) v(xdac.gpb6)
+ v(xdac.gnb1) v(xdac.gnb2) v(xdac.gnb3) v(xdac.gnb4) v(xdac.gnb5) v(xdac.gnb6)
+ @n.xdac.xmpp4.nsg13_lv_pmos[ids] @n.xdac.xmnp4.nsg13_lv_nmos[ids]
+ @n.xdac.xmpn4.nsg13_lv_pmos[ids] @n.xdac.xmnn4.nsg13_lv_nmos[ids]
+ @n.xdac.xmpp2.nsg13_lv_pmos[ids] @n.xdac.xmnp2.nsg13_lv_nmos[ids]
+ @n.xdac.xmpn2.nsg13_lv_pmos[ids] @n.xdac.xmnn2.nsg13_lv_nmos[ids]
tran 5p 125n
let vsup = mean(v(vdd))
let vh = vsup/2
let nfail = 0
* settling: from the switch gate's 50 % crossing until the plate stays within 1 mV (and 5 mV) of its local reference
* (plates h4p/h4n with t4 rising in cycle 2 and falling in cycle 1; h1p and h6p from the sampled input in cycle 4)
let ep4 = v(h4p) - v(vrefp)
let en4 = v(h4p) - v(vrefn)
let epn4 = v(h4n) - v(vrefp)
let enn4 = v(h4n) - v(vrefn)
let ep1 = v(h1p) - v(vrefp)
let en6 = v(h6p) - v(vrefn)
* t4 rises in cycle 1 at 37.85 ns: h4p to vrefp (PMOS, gate gp4 falling), h4n to vrefn (NMOS, gate gpb4 rising)
* t4 falls in cycle 2 at 62.85 ns: h4p to vrefn (NMOS, gate gn4 rising), h4n to vrefp (PMOS, gate gnb4 falling)
* cycle 4 from p2 (112.35 ns): h1p to vrefp (gate gp1 falling), h6p to vrefn (gate gn6 rising)
set gates = ( gn4 gnb4 gp4 gpb4 gp1 gn6 )
set errs = ( en4 epn4 ep4 enn4 ep1 en6 )
set dirs = ( rise fall fall rise fall rise )
set t0s = ( 62.7n 62.7n 37.7n 37.7n 112.3n 112.3n )
set t1s = ( 65n 65n 40n 40n 115n 115n )
let k = 1
while k le 6
  let tg = -1
  meas tran tg when v(xdac.$gates[$&k])=$&vh $dirs[$&k]=1 td=$t0s[$&k]
  * last time the error is outside 1 mV, and 5 mV, before t1: scan back
  let e = abs($errs[$&k])
  let tv = time
  let ts = -1
  let t5 = -1
  let i = length(tv) - 1
  while i gt 0
    if (tv[i] le $t1s[$&k]) & (ts lt 0) & (e[i] gt 1m)
      let ts = tv[i]
    end
    if (tv[i] le $t1s[$&k]) & (e[i] gt 5m)
      let t5 = tv[i]
      break
    end
    let i = i - 1
  end
  if (tg lt 0) | (ts lt 0) | (t5 lt 0)
    let nfail = nfail + 1
  end
  let st = (ts - tg)*1e12
  let st5 = (t5 - tg)*1e12
  echo "settle_1mv_from_$gates[$&k]_ps = $&st"
  echo "settle_5mv_from_$gates[$&k]_ps = $&st5"
  let k = k + 1
end
* bit to plate (t4 50 % to plate 50 % between the references)
let ta = -1
let tb = -1
let tc = -1
let tdd = -1
meas tran ta when v(t4)=$&vh fall=1 td=62n
meas tran tb when v(h4p)=0.6 fall=1 td=62.5n
meas tran tc when v(t4)=$&vh rise=1 td=37n
meas tran tdd when v(h4p)=0.6 rise=1 td=37.5n
let d1 = (tb - ta)*1e12
let d2 = (tdd - tc)*1e12
echo "bit_to_plate_t_fall_ps = $&d1"
echo "bit_to_plate_t_rise_ps = $&d2"
* shoot-through: charge passed straight from vrefp to vrefn through half-units 2 and 4 (both switches conducting
* the same way at once), over the whole run
let qst = 0
let ipp = @n.xdac.xmpp2.nsg13_lv_pmos[ids]
let inp = @n.xdac.xmnp2.nsg13_lv_nmos[ids]
let ipn = @n.xdac.xmpn2.nsg13_lv_pmos[ids]
let inn = @n.xdac.xmnn2.nsg13_lv_nmos[ids]
let ipp4 = @n.xdac.xmpp4.nsg13_lv_pmos[ids]
let inp4 = @n.xdac.xmnp4.nsg13_lv_nmos[ids]
let ipn4 = @n.xdac.xmpn4.nsg13_lv_pmos[ids]
let inn4 = @n.xdac.xmnn4.nsg13_lv_nmos[ids]
let s2p = (ipp gt 0)*(inp gt 0)*((ipp lt inp)*ipp + (ipp ge inp)*inp)
let s2n = (ipn gt 0)*(inn gt 0)*((ipn lt inn)*ipn + (ipn ge inn)*inn)
let s4p = (ipp4 gt 0)*(inp4 gt 0)*((ipp4 lt inp4)*ipp4 + (ipp4 ge inp4)*inp4)
let s4n = (ipn4 gt 0)*(inn4 gt 0)*((ipn4 lt inn4)*ipn4 + (ipn4 ge inn4)*inn4)
let qst = integ(s2p)[length(s2p)-1] + integ(s2n)[length(s2n)-1] + integ(s4p)[length(s4p)-1] + integ(s4n)[length(s4n)-1]
* sanity: charge the PMOS of h4p delivers into its plate over the run (cycle 2 and 4 flips vrefn -> vrefp)
let qch = integ((ipp4 gt 0)*ipp4)[length(ipp4)-1]*1e15
echo "charge_into_h4p_from_vrefp_fc = $&qch"
let qsf = qst*1e15
echo "shoot_through_fc = $&qsf"
* both switches of a half-unit on (PMOS gate below vrefp - 0.35 V, NMOS gate above vrefn + 0.35 V), summed
let ovl = 0
foreach j 1 2 3 4 5 6
  let bp = (v(xdac.gp$j) lt 0.5) & (v(xdac.gn$j) gt 0.7)
  let bn = (v(xdac.gnb$j) lt 0.5) & (v(xdac.gpb$j) gt 0.7)
  let ovl = ovl + integ(bp)[length(bp)-1] + integ(bn)[length(bn)-1]
end
let ovl = ovl*1e12
echo "both_on_ps = $&ovl"
* any switch on while p1 is above 50 %
let offv = 0
foreach j 1 2 3 4 5 6
  let bp = (v(p1) gt vh) & ((v(xdac.gp$j) lt 0.5) | (v(xdac.gn$j) gt 0.7) | (v(xdac.gnb$j) lt 0.5) | (v(xdac.gpb$j) gt 0.7))
  let offv = offv + integ(bp)[length(bp)-1]
end
let offv = offv*1e12
echo "on_in_p1_ps = $&offv"
* off after p2 falls: p2 50 % to the last switch gate past its threshold (cycle 4)
let tq = -1
meas tran tq when v(p2)=$&vh fall=1 td=95n
let tl = tq
foreach g gp1 gp2 gnb3 gnb4 gnb5 gnb6
  let tx = -1
  meas tran tx when v(xdac.$g)=0.5 rise=1 td=$&tq
  if tx gt tl
    let tl = tx
  end
end
foreach g gpb1 gpb2 gn3 gn4 gn5 gn6
  let tx = -1
  meas tran tx when v(xdac.$g)=0.7 fall=1 td=$&tq
  if tx gt tl
    let tl = tx
  end
end
let toff = (tl - tq)*1e12
echo "off_after_p2_fall_ps = $&toff"
let iav = -1
meas tran iav avg i(vdd) from=25n to=125n
let pw = -iav*vsup*1e6
echo "supply_power_uw = $&pw"
echo "failed_measurements = $&nfail"
.endc
.end
