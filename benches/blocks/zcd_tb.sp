zcd bench: delay from the differential zero crossing, recovery, supply charge, gm and input-referred noise
* Corner: tt (1.2 V, 27 C). Other corners: change the three .lib lines, vddv and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../netlist/zcd.spice
.options method=gear reltol=1e-4
.temp 27
.param vddv=1.2 vcm=0.35 rate=0.16
* timing (ns): p1e falls at 1.0 (summing nodes sampled on vcm), p2 and en rise at 1.3 (outputs preset to
* the rails, summing nodes step to -0.27 V differential), pre ends at 2.4 and the ramp starts, en falls at 7.3
.param tp1e=1.0n tp2=1.3n tramp=2.4n toff=7.3n tr=0.1n
.param tend=tramp+1.2/(rate*1e9)

Vdd vdd 0 {vddv}
Vss vss 0 0
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc vcm 20
* stage outputs as ramp sources through 100 ohm: 0.6 V while sampling, preset to 0 / VDD, then 0.16 V/ns
Vop opsrc 0 PWL(0 0.6 {tp2} 0.6 {tp2+tr} 0 {tramp} 0 {tend} 1.2)
Von onsrc 0 PWL(0 0.6 {tp2} 0.6 {tp2+tr} 1.2 {tramp} 1.2 {tend} 0)
Rop opsrc outp 100
Ron onsrc outn 100
* sampling switch gate (p1e) and the ZCD enable, each from a kit inverter
Vp1e p1eb 0 PWL(0 0 {tp1e} 0 {tp1e+tr} {vddv})
Xp1e p1e p1eb vdd vss sg13g2_inv_1
Ven enb_src 0 PWL(0 {vddv} {tp2} {vddv} {tp2+tr} 0 {toff} 0 {toff+tr} {vddv})
Xen en enb_src vdd vss sg13g2_inv_1

* summing-node networks: 0.43 pF to vcm (other array caps), 125 fF feedback cap to the output, kit switch to vcm
* a: the detector under test; b: a second detector with swapped inputs (over-range case: already crossed at
* enable, measures recovery); i: the same network with no detector (ideal crossing, no kickback)
.subckt sumnet vx out vcm p1e vss
C1 vx vcm 0.43p
C2 vx out 125f
XS vx p1e vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
Xsap vxpa outp vcm p1e vss sumnet
Xsan vxna outn vcm p1e vss sumnet
Xsbp vxpb outp vcm p1e vss sumnet
Xsbn vxnb outn vcm p1e vss sumnet
Xsip vxpi outp vcm p1e vss sumnet
Xsin vxni outn vcm p1e vss sumnet

* detector under test, its own supply source for the charge figure
Vdda vdda vdd 0
Iba iba 0 20u
Rba iba 0 1meg
Cba iba 0 1p
Xza vdda vss vxpa vxna en iba zca zca_b zcd
* zc load: one nor3 input, one nor2 input, 5 fF wire-load estimate
Xla1 la1 zca vss vss vdd vss sg13g2_nor3_1
Xla2 la2 zca vss vdd vss sg13g2_nor2_1
Cwa zca 0 5f

Ibb ibb 0 20u
Rbb ibb 0 1meg
Cbb ibb 0 1p
Xzb vdd vss vxnb vxpb en ibb zcb zcb_b zcd
Xlb1 lb1 zcb vss vss vdd vss sg13g2_nor3_1
Xlb2 lb2 zcb vss vdd vss sg13g2_nor2_1
Cwb zcb 0 5f

* noise and gm instance: enabled, inputs on vcm from sources (Vnp carries the ac input)
Vnp vnp 0 dc {vcm} ac 1
Vnn vnn 0 dc {vcm}
Ibn ibn 0 20u
Xzn vdd vss vnp vnn vdd ibn zcn zcn_b zcd
* each zcb on the gate of one ramp N stop switch
Xlza 0 zca_b 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xlzb 0 zcb_b 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Xlzn 0 zcn_b 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
Cwn zcn 0 10f

Evd vd 0 vxpa vxna 1
Evi vdi 0 vxpi vxni 1

.control
set num_threads=1
op
let gm1 = @n.xzn.xm1.nsg13_lv_pmos[gm]
let gm2 = @n.xzn.xm2.nsg13_lv_pmos[gm]
let itail = @n.xzn.xmt.nsg13_lv_pmos[ids]
echo "gm_m1 = $&gm1"
echo "gm_m2 = $&gm2"
echo "tail_current = $&itail"
print v(xzn.po) v(xzn.cs) v(xzn.st)
* linear sweep, 1 MHz steps: density at points by index, the mean times the span is the integral
noise v(xzn.po) Vnp lin 1250 1e6 1.25e9
setplot noise1
let en = inoise_spectrum
let av = onoise_spectrum/inoise_spectrum
let en_10meg = en[9]
let en_100meg = en[99]
let en_1g = en[999]
let gain_lf = av[0]
let vn_int = sqrt(mean(en*en)*(1.25e9-1e6))
echo "en_10meg = $&en_10meg"
echo "en_100meg = $&en_100meg"
echo "en_1g = $&en_1g"
echo "gain_lf = $&gain_lf"
echo "vn_1m_1g25 = $&vn_int"
setplot noise2
print inoise_total onoise_total
save v(vd) v(vdi) v(zca) v(zcb) v(en) v(outp) v(vxpa) v(vxna) v(xza.po) v(xza.s2) i(vdda)
tran 2p 26.3n
meas tran t_cross when v(vd)=0 rise=1 from=2.4n
meas tran t_cross_ideal when v(vdi)=0 rise=1 from=2.4n
meas tran t_zc when v(zca)=0.6 rise=1 from=2.4n
meas tran vd_at_zc find v(vd) at=t_zc
meas tran t_en when v(en)=0.6 rise=1
meas tran t_zcb when v(zcb)=0.6 rise=1
meas tran zca_max_before max v(zca) from=1.4n to=5n
meas tran q_cycle integ i(vdda) from=1.3n to=26.3n
meas tran vxp_at_cross find v(vxpa) at=t_cross
meas tran vxn_at_cross find v(vxna) at=t_cross
let delay = t_zc - t_cross
let delay_ideal = t_zc - t_cross_ideal
let recovery = t_zcb - t_en
let cm_at_cross = (vxp_at_cross + vxn_at_cross)/2
let qc = -q_cycle
echo "RESULT corner figures (delay from the node crossing; delay_ideal from the crossing with no detector):"
print delay delay_ideal recovery zca_max_before cm_at_cross qc
echo "delay = $&delay"
echo "delay_ideal = $&delay_ideal"
echo "recovery = $&recovery"
echo "zc_max_before_crossing = $&zca_max_before"
echo "cm_at_cross = $&cm_at_cross"
echo "charge_per_cycle = $&qc"
.endc
.end
