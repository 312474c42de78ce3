* phasegen bench: clock buffer and two phase generators (one stage on ck, the next on ckb), loaded as in a stage
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../netlist/clkbuf.spice
.include ../../netlist/phasegen.spice
.param vdd=1.2
.param tper=25n

vdd vdd 0 {vdd}
* clock: 100 ps edges through 50 ohm
vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clks clk 50
xcb vdd 0 clk ck ckb clkbuf
* crossing signals from kit inverters, 6 ns into each stage's phase 2 (stage A: phase 2 while clk is low)
vza zas 0 pulse({vdd} 0 {tper/2+6n} 100p 100p 6n {tper})
xza zca zas vdd 0 sg13g2_inv_1
vzb zbs 0 pulse({vdd} 0 6n 100p 100p 6n {tper})
xzb zcb zbs vdd 0 sg13g2_inv_1
xpa vdd 0 ck zca p1a p1ea p2a prea stba rena zena phasegen
xpb vdd 0 ckb zcb p1b p1eb p2b preb stbb renb zenb phasegen
* loads: gate and wire estimates of one stage (bootstrapped switches and comparators on p1, p1e; DAC, Cf switch
* and comparator tap gates on p2; six StrongARM clocks on stb; ramp switches on pre, ren; detector tail on zen)
cl1a p1a 0 60f
cl2a p1ea 0 40f
cl3a p2a 0 100f
cl4a stba 0 60f
cl5a prea 0 20f
cl6a rena 0 10f
cl7a zena 0 10f
cl1b p1b 0 60f
cl2b p1eb 0 40f
cl3b p2b 0 100f
cl4b stbb 0 60f
cl5b preb 0 20f
cl6b renb 0 10f
cl7b zenb 0 10f
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 5p 75n
let h = {vdd}/2
* second cycle of stage A: phase 1 ends at clk falling edge 37.5 ns, phase 2 ends at the rising edge at 50 ns
meas tran tck_fall when v(clk)=h fall=2
meas tran tck_rise when v(clk)=h rise=1 td=49n
meas tran tp1e_fall when v(p1ea)=h fall=2
meas tran tp1_fall when v(p1a)=h fall=2
meas tran tp2_rise when v(p2a)=h rise=2
meas tran tstb_rise when v(stba)=h rise=2
meas tran tpre_fall when v(prea)=h fall=2
meas tran tren_rise when v(rena)=h rise=2
meas tran tzc_rise when v(zca)=h rise=1 td=37.5n
meas tran tren_fall when v(rena)=h fall=1 td=37.5n
meas tran tp2_fall when v(p2a)=h fall=1 td=49n
meas tran tp1e_rise when v(p1ea)=h rise=1 td=49n
meas tran tp1eb_fall when v(p1eb)=h fall=1 td=49n
let sample_delay = tp1e_fall - tck_fall
let gap_p1_p2 = tp2_rise - tp1_fall
let p1_after_p1e = tp1_fall - tp1e_fall
let stb_after_p2 = tstb_rise - tp2_rise
let pre_len = tpre_fall - tp2_rise
let phase2_ext = tp2_fall - tck_rise
let next_sample_lead = tp2_fall - tp1eb_fall
let gap_p2_p1e = tp1e_rise - tp2_fall
let ren_stop = tren_fall - tzc_rise
print sample_delay*1e9 gap_p1_p2*1e9 p1_after_p1e*1e9 stb_after_p2*1e9 pre_len*1e9 phase2_ext*1e9 next_sample_lead*1e9 gap_p2_p1e*1e9 ren_stop*1e9
meas tran iavg avg i(vdd) from=25n to=75n
quit
.endc
.end
