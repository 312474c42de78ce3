* ramp bench: stage_core on its next stage's input, overshoot and rate over the crossing span, clock-rate check
* corner tt; for ss_cold and ff_hot change the four .lib lines, vdd and .temp
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include ../cells.inc
.include ../../spice/stage_core.spice
.param vdd=1.2
.temp 27

* supply, references and bias as in the converter benches
vsup vdds 0 pwl(0 0 1n {vdd})
rsup vdds vdd 0.2
xdv vdd 0 cap_cmim w=40u l=40u m=40
vrp vrps 0 pwl(0 0 1n 0.85)
rrp vrps vrpl 20
lrp vrpl vrefp 1n
vrn vrns 0 pwl(0 0 1n 0.35)
rrn vrns vrnl 20
lrn vrnl vrefn 1n
xdp vrefp 0 cap_cmim w=40u l=40u m=4
xdn vrefn 0 cap_cmim w=40u l=40u m=4
iib 0 ibias pwl(0 0 1n 20u)
rib ibias 0 1meg
cib ibias 0 1p
xbias 0 ibias ibr ib2 ib3 ibz ib5 ib6 bias
rb2 ib2 vdd 30k
rb3 ib3 vdd 30k
rb5 ib5 vdd 30k
rb6 ib6 vdd 30k

* clock through 50 ohm: two warm-up cycles, seven levels at 40 MS/s, one 200 ns period (5 MS/s), the clock held
* high for 500 ns, then two more 40 MS/s conversions
vclk clks 0 pwl(0 0 0.1n {vdd} 12.5n {vdd} 12.6n 0 25n 0 25.1n {vdd} 37.5n {vdd} 37.6n 0 50n 0 50.1n {vdd} 62.5n {vdd}
+ 62.6n 0 75n 0 75.1n {vdd} 87.5n {vdd} 87.6n 0 100n 0 100.1n {vdd} 112.5n {vdd} 112.6n 0 125n 0 125.1n {vdd}
+ 137.5n {vdd} 137.6n 0 150n 0 150.1n {vdd} 162.5n {vdd} 162.6n 0 175n 0 175.1n {vdd} 187.5n {vdd} 187.6n 0 200n 0
+ 200.1n {vdd} 212.5n {vdd} 212.6n 0 225n 0 225.1n {vdd} 325n {vdd} 325.1n 0 425n 0 425.1n {vdd} 925n {vdd} 925.1n 0
+ 937.5n 0 937.6n {vdd} 950n {vdd} 950.1n 0 962.5n 0)
rclk clks clk 50
xcb vdd 0 clk ck ckb clkbuf

* input through 50 ohm: DAC code fixed at D = 0 (t1..t3 set), so 4 vin + 0.02 V gives final residues of -0.45 ..
* +0.45 V in steps of 0.15 V, converted in the order 3 0 6 1 5 2 4; the slow and idle conversions hold the top one
vinps vps 0 pwl(0 {0.6+(0)/2} 25.00n {0.6+(0.00000)/2} 25.10n {0.6+(0.00000)/2} 50.00n {0.6+(0.00000)/2} 50.10n
+ {0.6+(-0.00500)/2} 75.00n {0.6+(-0.00500)/2} 75.10n {0.6+(-0.11750)/2} 100.00n {0.6+(-0.11750)/2} 100.10n
+ {0.6+(0.10750)/2} 125.00n {0.6+(0.10750)/2} 125.10n {0.6+(-0.08000)/2} 150.00n {0.6+(-0.08000)/2} 150.10n
+ {0.6+(0.07000)/2} 175.00n {0.6+(0.07000)/2} 175.10n {0.6+(-0.04250)/2} 200.00n {0.6+(-0.04250)/2} 200.10n
+ {0.6+(0.03250)/2} 225.00n {0.6+(0.03250)/2} 225.10n {0.6+(0.10750)/2} 912.50n {0.6+(0.10750)/2} 912.60n
+ {0.6+(0.10750)/2} 937.50n {0.6+(0.10750)/2} 937.60n {0.6+(0.10750)/2})
vinns vns 0 pwl(0 {0.6-(0)/2} 25.00n {0.6-(0.00000)/2} 25.10n {0.6-(0.00000)/2} 50.00n {0.6-(0.00000)/2} 50.10n
+ {0.6-(-0.00500)/2} 75.00n {0.6-(-0.00500)/2} 75.10n {0.6-(-0.11750)/2} 100.00n {0.6-(-0.11750)/2} 100.10n
+ {0.6-(0.10750)/2} 125.00n {0.6-(0.10750)/2} 125.10n {0.6-(-0.08000)/2} 150.00n {0.6-(-0.08000)/2} 150.10n
+ {0.6-(0.07000)/2} 175.00n {0.6-(0.07000)/2} 175.10n {0.6-(-0.04250)/2} 200.00n {0.6-(-0.04250)/2} 200.10n
+ {0.6-(0.03250)/2} 225.00n {0.6-(0.03250)/2} 225.10n {0.6-(0.10750)/2} 912.50n {0.6-(0.10750)/2} 912.60n
+ {0.6-(0.10750)/2} 937.50n {0.6-(0.10750)/2} 937.60n {0.6-(0.10750)/2})
rinp vps vinp 50
rinn vns vinn 50
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
xs vdd 0 vinp vinn outp outn vrefp vrefn ibr ibz ck 0 xd t1 t2 t3 t4 t5 t6 p1 p1b p1e stbb stage_core

* next stage's input network, sampling a fixed delay after this stage's crossing
xpgl vdd 0 ckb 0 xd l1 l1b l1e l2 lpre lstbb lren lzen lxd phasegen
xlbp vdd 0 outp l1 h1p h2p h3p h4p h5p h6p hfp bootsw
xlbn vdd 0 outn l1 h1n h2n h3n h4n h5n h6n hfn bootsw
xltop 0 vrefn lxp lxn l1e topsw
xlcap 0 lxp h1p h2p h3p h4p h5p h6p hfp vrefn lxn h1n h2n h3n h4n h5n h6n hfn vrefn capdac
xli1 vdd 0 outp outn vrefn vrefn vrefn l1 l1b l1e bdcin
xli2 vdd 0 outp outn vrefn vrefn vrefn l1 l1b l1e bdcin
xli3 vdd 0 outp outn vrefn vrefn vrefn l1 l1b l1e bdcin
xli4 vdd 0 outp outn vrefn vrefn vrefn l1 l1b l1e bdcin
xli5 vdd 0 outp outn vrefn vrefn vrefn l1 l1b l1e bdcin
xli6 vdd 0 outp outn vrefn vrefn vrefn l1 l1b l1e bdcin
cwop outp 0 10f
cwon outn 0 10f

.options method=gear reltol=1e-3
.options klu
.control
set num_threads=1
save v(outp) v(outn) v(xs.vxp) v(xs.vxn) v(l1e) v(vdds)
tran 100p 962n uic
let vod = v(outp) - v(outn)
let vxd = v(xs.vxp) - v(xs.vxn)
let l1en = v(l1e)/v(vdds)

* per conversion k: once the ramp has passed -0.9 V (tr), the summing nodes crossing (tc), the output then (vc) and
* when the next stage samples (vs),
* the slope at the crossing, and (top level) the rate over the span from -0.6 V to +0.1 V; a failed meas leaves its
* name unset, so the lines that use it fail too
let dvod = deriv(vod)
meas tran tr0 when vod=-0.9 rise=1 td=62.5n
meas tran tc0 when vxd=0 rise=1 td=$&tr0
meas tran vc0 find vod when vxd=0 rise=1 td=$&tr0
meas tran vs0 find vod when l1en=0.5 fall=1 td=$&tc0
meas tran sl0 find dvod when vxd=0 rise=1 td=$&tr0
let ovs0 = (vs0 - vc0)*1e3
meas tran tr1 when vod=-0.9 rise=1 td=87.5n
meas tran tc1 when vxd=0 rise=1 td=$&tr1
meas tran vc1 find vod when vxd=0 rise=1 td=$&tr1
meas tran vs1 find vod when l1en=0.5 fall=1 td=$&tc1
meas tran sl1 find dvod when vxd=0 rise=1 td=$&tr1
let ovs1 = (vs1 - vc1)*1e3
meas tran tr2 when vod=-0.9 rise=1 td=112.5n
meas tran tc2 when vxd=0 rise=1 td=$&tr2
meas tran vc2 find vod when vxd=0 rise=1 td=$&tr2
meas tran vs2 find vod when l1en=0.5 fall=1 td=$&tc2
meas tran sl2 find dvod when vxd=0 rise=1 td=$&tr2
meas tran ta2 when vod=-0.6 rise=1 td=112.5n
meas tran tb2 when vod=0.1 rise=1 td=112.5n
let ovs2 = (vs2 - vc2)*1e3
let span2 = 0.7/(tb2 - ta2)*1e-9
meas tran tr3 when vod=-0.9 rise=1 td=137.5n
meas tran tc3 when vxd=0 rise=1 td=$&tr3
meas tran vc3 find vod when vxd=0 rise=1 td=$&tr3
meas tran vs3 find vod when l1en=0.5 fall=1 td=$&tc3
meas tran sl3 find dvod when vxd=0 rise=1 td=$&tr3
let ovs3 = (vs3 - vc3)*1e3
meas tran tr4 when vod=-0.9 rise=1 td=162.5n
meas tran tc4 when vxd=0 rise=1 td=$&tr4
meas tran vc4 find vod when vxd=0 rise=1 td=$&tr4
meas tran vs4 find vod when l1en=0.5 fall=1 td=$&tc4
meas tran sl4 find dvod when vxd=0 rise=1 td=$&tr4
let ovs4 = (vs4 - vc4)*1e3
meas tran tr5 when vod=-0.9 rise=1 td=187.5n
meas tran tc5 when vxd=0 rise=1 td=$&tr5
meas tran vc5 find vod when vxd=0 rise=1 td=$&tr5
meas tran vs5 find vod when l1en=0.5 fall=1 td=$&tc5
meas tran sl5 find dvod when vxd=0 rise=1 td=$&tr5
let ovs5 = (vs5 - vc5)*1e3
meas tran tr6 when vod=-0.9 rise=1 td=212.5n
meas tran tc6 when vxd=0 rise=1 td=$&tr6
meas tran vc6 find vod when vxd=0 rise=1 td=$&tr6
meas tran vs6 find vod when l1en=0.5 fall=1 td=$&tc6
meas tran sl6 find dvod when vxd=0 rise=1 td=$&tr6
let ovs6 = (vs6 - vc6)*1e3
meas tran tr7 when vod=-0.9 rise=1 td=325n
meas tran tc7 when vxd=0 rise=1 td=$&tr7
meas tran vc7 find vod when vxd=0 rise=1 td=$&tr7
meas tran vs7 find vod when l1en=0.5 fall=1 td=$&tc7
meas tran sl7 find dvod when vxd=0 rise=1 td=$&tr7
meas tran ta7 when vod=-0.6 rise=1 td=325n
meas tran tb7 when vod=0.1 rise=1 td=325n
let ovs7 = (vs7 - vc7)*1e3
let span7 = 0.7/(tb7 - ta7)*1e-9
meas tran tr8 when vod=-0.9 rise=1 td=925n
meas tran tc8 when vxd=0 rise=1 td=$&tr8
meas tran vc8 find vod when vxd=0 rise=1 td=$&tr8
meas tran vs8 find vod when l1en=0.5 fall=1 td=$&tc8
meas tran sl8 find dvod when vxd=0 rise=1 td=$&tr8
meas tran ta8 when vod=-0.6 rise=1 td=925n
meas tran tb8 when vod=0.1 rise=1 td=925n
let ovs8 = (vs8 - vc8)*1e3
let span8 = 0.7/(tb8 - ta8)*1e-9
meas tran tr9 when vod=-0.9 rise=1 td=950n
meas tran tc9 when vxd=0 rise=1 td=$&tr9
meas tran vc9 find vod when vxd=0 rise=1 td=$&tr9
meas tran vs9 find vod when l1en=0.5 fall=1 td=$&tc9
meas tran sl9 find dvod when vxd=0 rise=1 td=$&tr9
meas tran ta9 when vod=-0.6 rise=1 td=950n
meas tran tb9 when vod=0.1 rise=1 td=950n
let ovs9 = (vs9 - vc9)*1e3
let span9 = 0.7/(tb9 - ta9)*1e-9

* the seven levels at 40 MS/s: overshoot in mV, slope at the crossing in V/ns
compose ovs values $&ovs0 $&ovs1 $&ovs2 $&ovs3 $&ovs4 $&ovs5 $&ovs6
compose slope values $&sl0 $&sl1 $&sl2 $&sl3 $&sl4 $&sl5 $&sl6
let slope = slope*1e-9
let overshoot_pp_mv = vecmax(ovs) - vecmin(ovs)
let rate_spread_pct = (vecmax(slope) - vecmin(slope))/mean(slope)*100
print ovs slope

* rate over the span: 40 MS/s (the top level), 5 MS/s, first conversion after the idle clock, and the next one
let rate_5_pct = (span7/span2 - 1)*100
let rate_idle_pct = (span8/span2 - 1)*100
let rate_after_idle_pct = (span9/span2 - 1)*100

* at 5 MS/s: how far the held residue would droop by the clock edge that ends its phase
meas tran vend find vod at=424.5n
let droop_5msps_mv = (vend - vs7)*1e3
echo "overshoot_pp_mv = $&overshoot_pp_mv"
echo "rate_spread_pct = $&rate_spread_pct"
echo "rate_40 = $&span2"
echo "rate_5 = $&span7"
echo "rate_idle = $&span8"
echo "rate_5_pct = $&rate_5_pct"
echo "rate_idle_pct = $&rate_idle_pct"
echo "rate_after_idle_pct = $&rate_after_idle_pct"
echo "droop_5msps_mv = $&droop_5msps_mv"
quit
.endc
.end
