* phasegen bench: clock buffer and two phase generators, stage A on ck and stage B on ckb with its zcp on A's xd
* corner tt: mos_tt, cap_typ, res_typ, 1.2 V, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../netlist/clkbuf.spice
.include ../../netlist/phasegen.spice
.param vdd=1.2
.temp 27
.param tper=25n
.csparam vsup={vdd}

* supplies: one per phase generator, one for the clock buffer and the bench's gates
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}

* clock: 100 ps edges through 50 ohm; stage A tracks while clk is high, B while it is low
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clks clk 50
xcb vddc 0 clk ck ckb clkbuf

* crossings: a kit and2 passes the bench's crossing step while zen is high, as the detector output does (low while
* disabled, low again once the latch has turned zen off). Stage A's phase 2 starts 12.5 ns into each cycle:
* cycle 0 crosses 6 ns in, cycle 1 3 ns in (B samples early), cycle 2 never (B samples on its clock), cycle 3 11.8 ns in
vza zas 0 pwl(0 0 18.5n 0 18.6n {vdd} 25.5n {vdd} 25.6n 0 40.5n 0 40.6n {vdd} 50.5n {vdd} 50.6n 0
+ 99.3n 0 99.4n {vdd} 101n {vdd} 101.1n 0)
xza zca zas zena vddc 0 sg13g2_and2_1
* stage B crosses 6 ns into each of its phases 2
vzb zbs 0 pulse(0 {vdd} {tper+6n} 100p 100p 6n {tper})
xzb zcb zbs zenb vddc 0 sg13g2_and2_1

xpa vdda 0 ck zca 0 p1a p1ba p1ea p2a prea stbba p2da zena xda phasegen
xpb vddb 0 ckb zcb xda p1b p1bb p1eb p2b preb stbbb p2db zenb xdb phasegen

* loads of one stage, gates and wire: p1 and p1b two bootstrapped switches and six comparators' input and tap
* switches; p1e the summing-node switches and six comparator top switches; p2 the DAC switch logic and Cf
* switches; p2d the DAC switch logic and the strap to it; stbb six StrongARM tails and resets; pre the ramp presets;
* zen the ramp and detector; xd the next stage's zcp and a probe
cp1a p1a 0 90f
cp1ba p1ba 0 90f
cp1ea p1ea 0 40f
cp2a p2a 0 100f
cstba stbba 0 70f
cprea prea 0 20f
cp2da p2da 0 100f
czena zena 0 15f
cxda xda 0 10f
cp1b p1b 0 90f
cp1bb p1bb 0 90f
cp1eb p1eb 0 40f
cp2b p2b 0 100f
cstbb stbbb 0 70f
cpreb preb 0 20f
cp2db p2db 0 100f
czenb zenb 0 15f
cxdb xdb 0 10f

.options method=gear reltol=1e-4
.options klu
.control
set num_threads=1
save ck ckb zca xda p1a p1ba p1ea p2a p2da prea stbba p1b p1eb p2b i(vdda) i(vddb)
tran 10p 102n
let h = vsup/2

* edge times; each starts at -1, which a failed measurement keeps
foreach t tckf tp1ef tp1f tp1br tp2r tp2dr tstbf tpref tckr tp2f tp2df tstbr tprer tp1er tp1r tp1bf tzcr txdr3 txdr tp1ebf1 tckbf1 tp2br1 tckbr1 tp1ebr1 tp2af2 tp1ebf2 tp2af3 tp1ebf3
  let $t = -1
end

* stage A, cycle 2: ck falls at 62.5 ns and rises at 75 ns
meas tran tckf when v(ck)=h fall=1 td=60n
meas tran tp1ef when v(p1ea)=h fall=1 td=60n
meas tran tp1f when v(p1a)=h fall=1 td=60n
meas tran tp1br when v(p1ba)=h rise=1 td=60n
meas tran tp2r when v(p2a)=h rise=1 td=60n
meas tran tp2dr when v(p2da)=h rise=1 td=60n
meas tran tstbf when v(stbba)=h fall=1 td=60n
meas tran tpref when v(prea)=h fall=1 td=60n
meas tran tckr when v(ck)=h rise=1 td=70n
meas tran tp2f when v(p2a)=h fall=1 td=70n
meas tran tp2df when v(p2da)=h fall=1 td=70n
meas tran tstbr when v(stbba)=h rise=1 td=70n
meas tran tprer when v(prea)=h rise=1 td=70n
meas tran tp1er when v(p1ea)=h rise=1 td=70n
meas tran tp1r when v(p1a)=h rise=1 td=70n
meas tran tp1bf when v(p1ba)=h fall=1 td=70n

* stage A, cycle 3: crossing to the crossing latch
meas tran tzcr when v(zca)=h rise=1 td=95n
meas tran txdr3 when v(xda)=h rise=1 td=95n

* stage B, cycle 1: A's early crossing ends B's track phase before B's clock edge at 50 ns
meas tran txdr when v(xda)=h rise=1 td=40n
meas tran tp1ebf1 when v(p1eb)=h fall=1 td=40n
meas tran tckbf1 when v(ckb)=h fall=1 td=45n
meas tran tp2br1 when v(p2b)=h rise=1 td=45n
meas tran tckbr1 when v(ckb)=h rise=1 td=55n
meas tran tp1ebr1 when v(p1eb)=h rise=1 td=45n
meas tran p1e_early_peak max v(p1eb) from={tp1ebf1+0.5n} to=62n

* stage B, cycles 2 and 3: A crosses never, then late; B samples on its clock edge
meas tran tp2af2 when v(p2a)=h fall=1 td=70n
meas tran tp1ebf2 when v(p1eb)=h fall=1 td=70n
meas tran tp2af3 when v(p2a)=h fall=1 td=95n
meas tran tp1ebf3 when v(p1eb)=h fall=1 td=95n

meas tran ia avg i(vdda) from=25n to=100n
meas tran ib avg i(vddb) from=25n to=100n

let failed_measures = 0
foreach t tckf tp1ef tp1f tp1br tp2r tp2dr tstbf tpref tckr tp2f tp2df tstbr tprer tp1er tp1r tp1bf tzcr txdr3 txdr tp1ebf1 tckbf1 tp2br1 tckbr1 tp1ebr1 tp2af2 tp1ebf2 tp2af3 tp1ebf3
  let failed_measures = failed_measures + ($t lt 0)
end

* figures in ns, currents in uA
let sample_delay = (tp1ef - tckf)*1e9
let p1_after_p1e = (tp1f - tp1ef)*1e9
let p1b_after_p1 = (tp1br - tp1f)*1e9
let gap_p1_p2 = (tp2r - tp1f)*1e9
let stbb_after_p2 = (tstbf - tp2r)*1e9
let stbb_rise_after_p2 = (tstbr - tp2f)*1e9
let pre_len = (tpref - tp2r)*1e9
let p2d_after_p2 = (tp2dr - tp2r)*1e9
let pre_after_p2d = (tpref - tp2dr)*1e9
let p2d_fall_after_p2 = (tp2df - tp2f)*1e9
let pre_rise_after_p2 = (tprer - tp2f)*1e9
let phase2_ext = (tp2f - tckr)*1e9
let gap_p2_p1e = (tp1er - tp2f)*1e9
let gap_p2_p1 = (tp1r - tp2f)*1e9
let gap_p2_p1b = (tp1bf - tp2f)*1e9
let xd_after_zc = (txdr3 - tzcr)*1e9
let dz = (tp1ebf1 - txdr)*1e9
let early_sample_lead = (tckbf1 - tp1ebf1)*1e9
let early_p2_after_ck = (tp2br1 - tckbf1)*1e9
let early_p1e_rise_after_ck = (tp1ebr1 - tckbr1)*1e9
let next_sample_lead_never = (tp2af2 - tp1ebf2)*1e9
let next_sample_lead_late = (tp2af3 - tp1ebf3)*1e9
let next_sample_lead = next_sample_lead_never
if next_sample_lead_late lt next_sample_lead_never
  let next_sample_lead = next_sample_lead_late
end
let idd_a = -ia*1e6
let idd_b = -ib*1e6
print failed_measures
print sample_delay dz gap_p1_p2 p1_after_p1e p1b_after_p1 stbb_after_p2 stbb_rise_after_p2 pre_len pre_rise_after_p2
print p2d_after_p2 pre_after_p2d p2d_fall_after_p2
print phase2_ext gap_p2_p1e gap_p2_p1 gap_p2_p1b next_sample_lead next_sample_lead_never next_sample_lead_late xd_after_zc
print early_sample_lead early_p2_after_ck early_p1e_rise_after_ck p1e_early_peak idd_a idd_b
quit
.endc
.end
