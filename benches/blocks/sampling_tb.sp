sampling bench: bootsw x2 + capdac + topsw + dacsw + cfsw x2, one MDAC's sampling path, both sides
* Five 25 ns cycles at 40 MS/s. Each cycle: p1 and p1e rise at 0; p1e falls at 12.0 ns (sampling instant),
* p1 at 12.1 ns; p2 rises at 12.4 ns (0.2 ns gap) and falls at 24.7 ns; 100 ps edges. The thermometer bits
* show the previous code until 12.9 ns (decision 0.4 ns after p2), then this cycle's code D. The input
* steps in p2 (18 ns) through 50 ohm; cfsw's out is a fixed source. A second cfsw with a 15 uA probe
* reads its Ron at out = 0.25, 0.40, 0.55, 0.70, 0.85 V, one level a cycle.
* Corner block (the corner runs replace these five lines)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vsup=1.2
.temp 27

.include sg13g2_stdcell.spice
.include ../../netlist/bootsw.spice
.include ../../netlist/capdac.spice
.include ../../netlist/topsw.spice
.include ../../netlist/dacsw.spice
.include ../../netlist/cfsw.spice

vdd vdd 0 {vsup}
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
* phases (phasegen's kit-cell outputs)
vp1 p1 0 pulse(0 {vsup} 0 100p 100p 12.0n 25n)
vp1e p1e 0 pulse(0 {vsup} 0 100p 100p 11.9n 25n)
vp2 p2 0 pulse(0 {vsup} 12.4n 100p 100p 12.2n 25n)
* input, differential about 0.6 V, through 50 ohm per side; cycle levels vd = 0.3 -0.45 0.95 -0.95 0.05 V
vsp sp 0 pwl(0n 0.75 18.0n 0.75 18.1n 0.375 43.0n 0.375 43.1n 1.075 68.0n 1.075 68.1n 0.125 93.0n 0.125
+ 93.1n 0.625 125n 0.625)
vsn sn 0 pwl(0n 0.45 18.0n 0.45 18.1n 0.825 43.0n 0.825 43.1n 0.125 68.0n 0.125 68.1n 1.075 93.0n 1.075
+ 93.1n 0.575 125n 0.575)
rsp sp inp 50
rsn sn inn 50
* thermometer bits from the comparators; codes D = 1 -2 3 -3 0
vt1 t1 0 pwl(0n 1.2 12.9n 1.2 13.0n 1.2 37.9n 1.2 38.0n 1.2 62.9n 1.2 63.0n 1.2 87.9n 1.2 88.0n 0 112.9n 0
+ 113.0n 1.2 125n 1.2)
vt2 t2 0 pwl(0n 1.2 12.9n 1.2 13.0n 1.2 37.9n 1.2 38.0n 0 62.9n 0 63.0n 1.2 87.9n 1.2 88.0n 0 112.9n 0
+ 113.0n 1.2 125n 1.2)
vt3 t3 0 pwl(0n 1.2 12.9n 1.2 13.0n 1.2 37.9n 1.2 38.0n 0 62.9n 0 63.0n 1.2 87.9n 1.2 88.0n 0 112.9n 0
+ 113.0n 1.2 125n 1.2)
vt4 t4 0 pwl(0n 0 12.9n 0 13.0n 1.2 37.9n 1.2 38.0n 0 62.9n 0 63.0n 1.2 87.9n 1.2 88.0n 0 112.9n 0 113.0n 0
+ 125n 0)
vt5 t5 0 pwl(0n 0 12.9n 0 13.0n 0 37.9n 0 38.0n 0 62.9n 0 63.0n 1.2 87.9n 1.2 88.0n 0 112.9n 0 113.0n 0 125n 0)
vt6 t6 0 pwl(0n 0 12.9n 0 13.0n 0 37.9n 0 38.0n 0 62.9n 0 63.0n 1.2 87.9n 1.2 88.0n 0 112.9n 0 113.0n 0 125n 0)
* stage output held by a fixed source: outp = 0.7 V, outn = 0.5 V
vop outp 0 0.7
von outn 0 0.5
* summing-node load: ZCD input gates and wiring (wire-load estimate)
cxp vxp 0 20f
cxn vxn 0 20f

xbp vdd vss inp p1 h1p h2p h3p h4p h5p h6p bfp bootsw
xbn vdd vss inn p1 h1n h2n h3n h4n h5n h6n bfn bootsw
xcap vss vxp h1p h2p h3p h4p h5p h6p bfp boffp vxn h1n h2n h3n h4n h5n h6n bfn boffn capdac
xtop vss vrefn vxp vxn p1e topsw
xdac vdd vss p1 p2 t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn dacsw
xcfp vdd vss bfp outp p2 cfsw
xcfn vdd vss bfn outn p2 cfsw

* cfsw Ron probe: out levels step in p1; 15 uA out of bf from 15.5 to 22.5 ns; Cf (two 6.4u units) on bf
vcfo cfo 0 pwl(0n 0.25 30.0n 0.25 30.1n 0.4 55.0n 0.4 55.1n 0.55 80.0n 0.55 80.1n 0.7 105.0n 0.7 105.1n 0.85
+ 125n 0.85)
xcft vdd vss bft cfo p2 cfsw
xcfa vrefn bft cap_cmim w=6.4u l=6.4u
xcfb vrefn bft cap_cmim w=6.4u l=6.4u
ipr bft vss pulse(0 15u 15.5n 100p 100p 7n 25n)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 5p 125n
let nfail = 0
* nominal capacitances (cap_cmim: 1.5 fF/um2 + 0.04 fF/um): Ch, Cf, Coff; summing-node bench load
let ch = 1.5f*6.4*6.4 + 0.04f*4*6.4
let cf = 2*ch
let coff = 1.5f*3.36*3.36 + 0.04f*4*3.36
let cp = 20f
let ctot = 6*ch + cf + coff + cp
echo "ctot_ff = $&ctot"
set vdl = ( 0.3 -0.45 0.95 -0.95 0.05 )
set dl = ( 1 -2 3 -3 0 )
let errmax = 0
let derrmax = 0
let cerrmax = 0
let sxy = 0
let sxx = 0
let k = 0
while k < 5
  let kk = k + 1
  let ts = k*25n + 12.0n
  let t0 = k*25n + 12.1n
  let te = k*25n + 24.5n
  let vd = $vdl[$&kk]
  let dd = $dl[$&kk]
  let vip = 0.6 + vd/2
  let vin = 0.6 - vd/2
  let np = dd + 3
  * ideal prediction: tops sampled at vrefn, plates at the input, then flipped
  let qp = 6*ch*(0.35 - vip) + cf*(0.35 - vip) + coff*(0.35 - 0.35) + cp*0.35
  let qn = 6*ch*(0.35 - vin) + cf*(0.35 - vin) + coff*(0.35 - 0.85) + cp*0.35
  let sump = np*ch*0.85 + (6 - np)*ch*0.35
  let sumn = np*ch*0.35 + (6 - np)*ch*0.85
  let prp = (qp + sump + cf*0.7 + coff*0.85)/ctot
  let prn = (qn + sumn + cf*0.5 + coff*0.35)/ctot
  let mxp = -999
  let mxn = -999
  let m0p = -999
  let m0n = -999
  meas tran mxp find v(vxp) at=$&te
  meas tran mxn find v(vxn) at=$&te
  meas tran m0p find v(vxp) at=$&t0
  meas tran m0n find v(vxn) at=$&t0
  if mxp = -999 | mxn = -999 | m0p = -999 | m0n = -999
    let nfail = nfail + 1
  end
  let ep = (mxp - prp)*1000
  let en = (mxn - prn)*1000
  let ed = ((mxp - mxn) - (prp - prn))*1000
  * pedestal: the tops just after p1e fell (12.1 ns), before p1 falls
  let ped = (m0p - 0.35)*1000
  let pedn = (m0n - 0.35)*1000
  let ecp = ep - ped
  let ecn = en - pedn
  * least-squares gain term: differential error against the differential swing of the prediction
  let pd = (prp - prn)
  let sxy = sxy + ed*pd
  let sxx = sxx + pd*pd
  echo "cycle_$&k vd = $&vd D = $&dd"
  echo "vx_pred_p_$&k = $&prp"
  echo "vx_meas_p_$&k = $&mxp"
  echo "vx_pred_n_$&k = $&prn"
  echo "vx_meas_n_$&k = $&mxn"
  echo "vx_err_p_mv_$&k = $&ep"
  echo "vx_err_n_mv_$&k = $&en"
  echo "vx_err_diff_mv_$&k = $&ed"
  echo "pedestal_p_mv_$&k = $&ped"
  echo "pedestal_n_mv_$&k = $&pedn"
  echo "vx_err_p_after_pedestal_mv_$&k = $&ecp"
  echo "vx_err_n_after_pedestal_mv_$&k = $&ecn"
  if abs(ed) > derrmax
    let derrmax = abs(ed)
  end
  if abs(ep) > errmax
    let errmax = abs(ep)
  end
  if abs(en) > errmax
    let errmax = abs(en)
  end
  if abs(ecp) > cerrmax
    let cerrmax = abs(ecp)
  end
  if abs(ecn) > cerrmax
    let cerrmax = abs(ecn)
  end
  let k = k + 1
end
echo "vx_err_diff_max_mv = $&derrmax"
echo "vx_err_single_max_mv = $&errmax"
echo "vx_err_after_pedestal_max_mv = $&cerrmax"
* a gain error g in vx_err_diff = g * swing means extra top-plate capacitance cx = -g * ctot per side
let gfit = sxy/sxx/1000
let cxfit = -gfit*ctot*1e15
let gpct = gfit*100
echo "vx_gain_err_pct = $&gpct"
echo "top_parasitic_fit_ff = $&cxfit"
* --- dacsw: plate settling after p2 rises, against the local reference node (the reference's own kick from
* all plates switching at once is left out); cycle 0: h1p from the sampled 0.75 V to vrefp, h6p to vrefn
let e1p = v(h1p) - v(vrefp)
let e6n = v(h6p) - v(vrefn)
let e1 = -999
let e2 = -999
let g1 = -999
let g2 = -999
meas tran e1 find e1p at=12.8n
meas tran e2 find e1p at=13.0n
meas tran g1 find e6n at=12.8n
meas tran g2 find e6n at=13.0n
if e1 = -999 | e2 = -999 | g1 = -999 | g2 = -999
  let nfail = nfail + 1
end
let s1 = e1*1000
let s2 = e2*1000
let s3 = g1*1000
let s4 = g2*1000
echo "dac_settle_err_vrefp_at_p2_plus_0p35ns_mv = $&s1"
echo "dac_settle_err_vrefp_at_p2_plus_0p55ns_mv = $&s2"
echo "dac_settle_err_vrefn_at_p2_plus_0p35ns_mv = $&s3"
echo "dac_settle_err_vrefn_at_p2_plus_0p55ns_mv = $&s4"
* time from p2 at 50 % until each plate is within 1 mV of its reference node (cycle 0)
let tp2 = -999
let tsp = -999
let tsn = -999
meas tran tp2 when v(p2)=0.6 rise=1
meas tran tsp when e1p=-1m rise=1 td=12.4n
meas tran tsn when e6n=1m fall=1 td=12.4n
if tp2 = -999 | tsp = -999 | tsn = -999
  let nfail = nfail + 1
end
let tsp = (tsp - tp2)*1e12
let tsn = (tsn - tp2)*1e12
echo "dac_settle_1mv_vrefp_ps = $&tsp"
echo "dac_settle_1mv_vrefn_ps = $&tsn"
* --- dacsw: bit-to-plate delay, 50 % to the plate's mid-level 0.6 V
* t4 falling in cycle 1 (D +1 -> -2): h4p vrefp -> vrefn, h4n vrefn -> vrefp; t1 rising in cycle 4 (D -3 -> 0)
let ta = -999
let tb = -999
let tc = -999
let tdd = -999
let te = -999
meas tran ta when v(t4)=0.6 fall=1 td=37n
meas tran tb when v(h4p)=0.6 fall=1 td=37.9n
meas tran tc when v(h4n)=0.6 rise=1 td=37.9n
meas tran tdd when v(t1)=0.6 rise=1 td=112n
meas tran te when v(h1p)=0.6 rise=1 td=112.9n
if ta = -999 | tb = -999 | tc = -999 | tdd = -999 | te = -999
  let nfail = nfail + 1
end
let dl1 = (tb - ta)*1e12
let dl2 = (tc - ta)*1e12
let dl3 = (te - tdd)*1e12
echo "dac_delay_t_to_plate_p_fall_ps = $&dl1"
echo "dac_delay_t_to_plate_n_rise_ps = $&dl2"
echo "dac_delay_t_to_plate_p_rise_ps = $&dl3"
* --- dacsw break-before-make: time with both switches of a half-unit on (PMOS gate below vrefp - 0.35 V,
* NMOS gate above vrefn + 0.35 V), summed over the twelve half-units and the run
let ovl = 0
foreach j 1 2 3 4 5 6
  let bp = (v(xdac.gp$j) lt 0.5) & (v(xdac.gn$j) gt 0.7)
  let bn = (v(xdac.gnb$j) lt 0.5) & (v(xdac.gpb$j) gt 0.7)
  let ovl = ovl + integ(bp)[length(bp)-1] + integ(bn)[length(bn)-1]
end
let ovl = ovl*1e12
echo "dac_both_on_ps = $&ovl"
* any DAC switch on while p1 is above 50 % (PMOS gate below 0.5 V or NMOS gate above 0.7 V)
let offv = 0
foreach j 1 2 3 4 5 6
  let bp = (v(p1) gt 0.6) & ((v(xdac.gp$j) lt 0.5) | (v(xdac.gn$j) gt 0.7) | (v(xdac.gnb$j) lt 0.5) | (v(xdac.gpb$j) gt 0.7))
  let offv = offv + integ(bp)[length(bp)-1]
end
let offv = offv*1e12
echo "dac_on_in_p1_ps = $&offv"
* --- cfsw Ron: step across the switch when the 15 uA probe starts
let rmax = 0
let rmin = 1e9
set lv = ( 0.25 0.40 0.55 0.70 0.85 )
let dcf = v(cfo) - v(bft)
let k = 0
while k < 5
  let kk = k + 1
  let t1 = k*25n + 15.3n
  let t2 = k*25n + 22.3n
  let a1 = -999
  let a2 = -999
  meas tran a1 find dcf at=$&t1
  meas tran a2 find dcf at=$&t2
  if a1 = -999 | a2 = -999
    let nfail = nfail + 1
  end
  let r = (a2 - a1)/15u
  echo "cfsw_ron_at_$lv[$&kk] = $&r"
  if r > rmax
    let rmax = r
  end
  if r < rmin
    let rmin = r
  end
  let k = k + 1
end
let rvar = rmax - rmin
echo "cfsw_ron_max = $&rmax"
echo "cfsw_ron_var_ohm = $&rvar"
* --- supply current of the whole path
let iav = -999
meas tran iav avg i(vdd) from=25n to=125n
if iav = -999
  let nfail = nfail + 1
end
let pw = -iav*vecmax(v(vdd))*1e6
echo "supply_power_uw = $&pw"
echo "meas_failures = $&nfail"
.endc
.end
