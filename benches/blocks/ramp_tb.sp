ramp bench: ramp currents, rate over the crossing span, turn-off, hold droop, preset, supply current and charge
* Corner: tt (1.2 V, 27 C). Other corners: change the three .lib lines, vddv, vhi and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../../netlist/ramp.spice
.options method=gear reltol=1e-4
.temp 27
.param vddv=1.2 cl=0.76p
* timing (ns), as the phase generator gives it: pre high through phase 1 and the first 1.1 ns of phase 2
* (phase 2 from 12.5), ren from 13.65 to 20.1 (outp passes VDD/2+0.28 before that), then a 11.5 ns hold (a
* crossing early in phase 2 holds that long), pre again from 31.6 (next phase 1: preset from the held levels)
.param tpreoff=13.6n tren=13.65n troff=20.1n tpre2=31.6n tend=35n tr=0.1n
* crossing span per side: outp from VDD/2-0.35 to vhi, outn its mirror about VDD/2: vhi = 0.85 V at tt (1.2 V),
* 0.82 V at ss_cold (1.08 V), 0.94 V at ff_hot (1.32 V)
.param vlo={vddv/2-0.35} vhi=0.85
.csparam vddv={vddv} cl={cl} vlo={vlo} vhi={vhi}

Vdd vdd 0 {vddv}
Vss vss 0 0
Vdr vddr vdd 0
* ibias: the bias block's 20 uA sink, with 1 Mohm and 1 pF beside it
Ib ib 0 20u
Rb ib 0 1meg
Cb ib 0 1p
* pre and ren from kit inverters, driven by 100 ps edges
Vpre preb_src 0 PWL(0 0 {tpreoff} 0 {tpreoff+tr} {vddv} {tpre2} {vddv} {tpre2+tr} 0)
Xpre pre preb_src vdd vss sg13g2_inv_1
Vren renb_src 0 PWL(0 {vddv} {tren} {vddv} {tren+tr} 0 {troff} 0 {troff+tr} {vddv})
Xren ren renb_src vdd vss sg13g2_inv_1
Xr vddr vss outp outn ib ren pre ramp
* load per side: next stage sampling caps, comparator caps, feedback branch and wires (0.76 pF, 0.83 pF at wcs)
Cp outp 0 {cl}
Cn outn 0 {cl}
.ic v(outp)={vddv/2} v(outn)={vddv/2}

.control
set num_threads=1
save v(outp) v(outn) v(ren) v(pre) i(vdr)
tran 2p 35n
* preset at the next phase 1: outp from its held level to 30 mV, outn to VDD-30 mV, from pre rising through
* VDD/2 (while pre is high the ramp current runs into the preset devices, so the rails are held ~10 mV off)
let vh = vddv/2
meas tran t_pre when v(pre)=vh rise=1
meas tran t_p30 when v(outp)=0.03 fall=1 from=30n
let vn30 = vddv - 0.03
meas tran t_n30 when v(outn)=vn30 rise=1 from=30n
meas tran vp_pre find v(outp) at=13.5n
meas tran vn_pre find v(outn) at=13.5n
let vn_pre_off = vddv - vn_pre
* mean rate over the span from the span crossing times
meas tran t_p_lo when v(outp)=vlo rise=1
meas tran t_p_hi when v(outp)=vhi rise=1
let vnlo = vddv - vlo
let vnhi = vddv - vhi
meas tran t_n_lo when v(outn)=vnlo fall=1
meas tran t_n_hi when v(outn)=vnhi fall=1
let rate_p = (vhi-vlo)/(t_p_hi-t_p_lo)
let rate_n = (vhi-vlo)/(t_n_hi-t_n_lo)
* local rate over 40 mV windows centred on seven levels across the span, each side
let k = 0
let rp = vector(7)
let rn = vector(7)
while k < 7
  let lv = vlo + k*(vhi-vlo)/6
  let wa = lv - 0.02
  let wb = lv + 0.02
  meas tran ta when v(outp)=wa rise=1
  meas tran tb when v(outp)=wb rise=1
  let rp[k] = 0.04/(tb-ta)
  let wan = vddv - wa
  let wbn = vddv - wb
  meas tran tc when v(outn)=wan fall=1
  meas tran td when v(outn)=wbn fall=1
  let rn[k] = 0.04/(td-tc)
  let k = k + 1
end
let lin_p = 100*(vecmax(rp)-vecmin(rp))/rate_p
let lin_n = 100*(vecmax(rn)-vecmin(rn))/rate_n
let ip = rate_p*cl
let in = rate_n*cl
let mism = 200*(ip-in)/(ip+in)
* turn-off: output move in the 1 ns after ren fell through VDD/2, as an equivalent time at the ramp rate
meas tran t_off when v(ren)=vh fall=1 from=15n
meas tran vp_off find v(outp) at=t_off
meas tran vn_off find v(outn) at=t_off
let t_h1 = t_off + 1n
let t_h11 = t_off + 11n
meas tran vp_h1 find v(outp) at=t_h1
meas tran vn_h1 find v(outn) at=t_h1
meas tran vp_h11 find v(outp) at=t_h11
meas tran vn_h11 find v(outn) at=t_h11
let toff_p = (vp_h1 - vp_off)/rate_p
let toff_n = (vn_off - vn_h1)/rate_n
let droop_p = vp_h11 - vp_h1
let droop_n = vn_h11 - vn_h1
* supply: current in phase 1 (pre high: the ramp currents run through the preset devices), in the hold (pre and
* ren low: the currents meet in the dump node), mean while ren is high, and charge over one 25 ns cycle
* (phase 1 from 0 to 12.5 ns, the first ns of it replaced by the settled phase-1 current)
meas tran i_ph1 avg i(vdr) from=2n to=12n
meas tran i_hold avg i(vdr) from=24n to=31n
meas tran i_ramp avg i(vdr) from=14n to=20n
meas tran q_a integ i(vdr) from=1n to=25n
let iph1 = -i_ph1
let ihold = -i_hold
let iramp = -i_ramp
let qc = -q_a + iph1*1n
let tpre_p = t_p30 - t_pre
let tpre_n = t_n30 - t_pre
echo "ip = $&ip"
echo "in = $&in"
echo "mismatch_pct = $&mism"
echo "rate_p = $&rate_p"
echo "rate_n = $&rate_n"
echo "lin_p_pct = $&lin_p"
echo "lin_n_pct = $&lin_n"
echo "rate_p_levels = $&rp"
echo "rate_n_levels = $&rn"
echo "toff_p = $&toff_p"
echo "toff_n = $&toff_n"
echo "droop_p = $&droop_p"
echo "droop_n = $&droop_n"
echo "preset_p = $&tpre_p"
echo "preset_n = $&tpre_n"
echo "phase1_current = $&iph1"
echo "hold_current = $&ihold"
echo "rail_offset_p = $&vp_pre"
echo "rail_offset_n = $&vn_pre_off"
echo "ramp_current = $&iramp"
echo "charge_per_cycle = $&qc"
.endc
.end
