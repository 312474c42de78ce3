* noise: input-referred noise of stage 1 at the run's corner, each term from the circuit
* Writes the spectra and capacitances; noise_post.py integrates them and prints each term and noise_uv.
* Under the sign-off command, benches/noise_run.py runs it with the wiring of the drawn core (c_sum, c_out, c_in, c_zc).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include cells.inc
.param vdd=1.2
.param vmid={vdd/2}

* wiring of one side of stage_core: the schematic's estimates, replaced by the extracted core's under sign-off
.param c_sum=6f c_out=15f c_in=10f c_zc=5f

vsup vdd 0 {vdd}
vrp vrefp 0 0.85
vrn vrefn 0 0.35
vmd mid 0 {vmid}

* ---- ramp: instance and controls (source on: pre = 0, zen = vdd, zc = 0, zcb = vdd) ----
* outputs held at mid-span; hp and hn read the differential current (A into np as V)
vzen zen 0 {vdd}
vzc zc 0 0
vzcb zcb 0 {vdd}
vpre pre 0 0
irb ibr 0 20u
rrb ibr 0 1meg
crb ibr 0 1p
xramp vdd 0 rop ron ibr pre zen zc zcb ramp
* ---- end of the ramp's place ----
vhp rop 0 {vmid} ac 1
vhn ron 0 {vmid}
hp np nq vhp 1
hn nq 0 vhn -1

* detector at its crossing bias: enabled, both inputs on the summing nodes' level
vxa xa 0 0.35 ac 1
vxb xb 0 0.35
iza iza 0 20u
rza iza 0 1meg
cza iza 0 1p
xz vdd 0 xa xb vdd iza zca zcba zcd
* zc's load: the ramp's stop switch and the crossing latch
xsa sda zca vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
cwa zca 0 {c_zc}

* summing-node and sampling capacitance of one side, detector gates included
vcs cst 0 0.35 ac 1
vcb cbt 0 {vmid} ac 0
xcs 0 cst cbt cbt cbt cbt cbt cbt cbt vrefn cns cbn cbn cbn cbn cbn cbn cbn vrefn capdac
vcbn cbn 0 {vmid}
rcns cns vrefn 1meg
izc izc 0 20u
xzc vdd 0 cst cns 0 izc zcc zcbc zcd
cwsum cst 0 {c_sum}

* output load of one side in phase 2 (vl carries the ac input): this stage's Cf in series with its summing
* node, the Cf switch, the next stage's input (bootstrapped switch, array, six comparators) and the wiring of
* the output and of the next stage's input
vl lo 0 {vmid} ac 1
vp2 p2on 0 {vdd}
xcl 0 sl vrefn vrefn vrefn vrefn vrefn vrefn bfl vrefn sln vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn capdac
rsl sl vrefn 1g
rsln sln vrefn 1g
xzl vdd 0 sl sln 0 izl zcl zcbl zcd
izl izl 0 20u
xcfl vdd 0 bfl lo p2on cfsw
xbl vdd 0 lo p2on lo lo lo lo lo lo lo bootsw
xal 0 tl lo lo lo lo lo lo lo vrefn tln mid mid mid mid mid mid mid vrefn capdac
xtl 0 vrefn tl tln p2on topsw
xb1 vdd 0 lo mid vrefn vrefn vrefn p2on 0 p2on bdcin
xb2 vdd 0 lo mid vrefn vrefn vrefn p2on 0 p2on bdcin
xb3 vdd 0 lo mid vrefn vrefn vrefn p2on 0 p2on bdcin
xb4 vdd 0 lo mid vrefn vrefn vrefn p2on 0 p2on bdcin
xb5 vdd 0 lo mid vrefn vrefn vrefn p2on 0 p2on bdcin
xb6 vdd 0 lo mid vrefn vrefn vrefn p2on 0 p2on bdcin
cwo lo 0 {c_out}
cwi lo 0 {c_in}

* sampled summing nodes: switches on, bottom plates on the input's level
vtest tstp 0 0 ac 1
xts 0 vrefn sxp sxn p2on topsw
xks 0 sxp mid mid mid mid mid mid mid vrefn sxn mid mid mid mid mid mid mid vrefn capdac
cwksp sxp 0 {c_sum}
cwksn sxn 0 {c_sum}

* detector delay: the summing nodes as in phase 2 (array sampled on vrefn, Cf bottom plates on the outputs),
* the outputs step 0.3 V below mid-span after the tops are released, then ramp through it at the stage's rate
* (vslope, V/s a side, set from the ramp current and the load above), driven through 100 ohm
.param tp1e=1n tr=0.1n ten=1.3n tstep=1.3n tramp=2.4n
vslope slope 0 1.5e8
bop ods 0 v = {vmid} - 0.3*u(time - {tstep}) + v(slope)*(time - {tramp})*u(time - {tramp})
bon ons 0 v = {vmid} + 0.3*u(time - {tstep}) - v(slope)*(time - {tramp})*u(time - {tramp})
rop ods otp 100
ron ons otn 100
vpe pes 0 pwl(0 {vdd} {tp1e} {vdd} {tp1e+tr} 0)
ven ens 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})
xtd 0 vrefn dxp dxn pes topsw
xkd 0 dxp mid mid mid mid mid mid otp vrefn dxn mid mid mid mid mid mid otn vrefn capdac
itd itd 0 20u
rtd itd 0 1meg
ctd itd 0 1p
xzd vdd 0 dxp dxn ens itd zcd_out zcbd zcd
xsd sdd zcd_out vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
cwd zcd_out 0 {c_zc}
cwdsum dxp 0 {c_sum}
cwdsumn dxn 0 {c_sum}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* capacitances at 1 MHz
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let csum_f = abs(imag(i(vcs)))/w
let cs_f = abs(imag(i(vcb)))/w
let cl_f = abs(imag(i(vl)))/w + abs(imag(i(vhp)))/w
echo "csum_f = $&csum_f"
echo "cs_f = $&cs_f"
echo "cl_f = $&cl_f"
set cl = "$&cl_f"
* ramp current at mid-span, and the output rate it gives on that load
op
let iramp = (i(vhp) - i(vhn))/2
let rate = iramp/$cl
echo "ramp_current_a = $&iramp"
echo "rate_v_per_s = $&rate"
set rate = "$&rate"
* detector transfer, then its output noise on the same grid
ac dec 50 1e4 1e11
let hmag = mag(v(xz.po))
wrdata noise_zcd_gain.txt hmag
noise v(xz.po) vxa dec 50 1e4 1e11
setplot previous
wrdata noise_zcd.txt onoise_spectrum inoise_spectrum
* ramp: differential output current noise
noise v(np) vhp dec 50 1e4 1e11
setplot previous
wrdata noise_ramp.txt onoise_spectrum
* kT/C: differential noise of the sampled summing nodes
noise v(sxp,sxn) vtest dec 50 1e3 1e11
setplot previous
wrdata noise_ktc.txt onoise_spectrum
* detector delay at the stage's summing-node slope (no KLU: the deck runs .noise)
alter vslope dc = $rate
tran 2p 7n
let vd = v(dxp) - v(dxn)
let half = vecmax(v(vdd))/2
meas tran t_node when vd=0 rise=1 from=2.4n
meas tran t_zc when v(zcd_out)=$&half rise=1 from=2.4n
let ta = t_node - 50p
let tb = t_node + 50p
meas tran vd_a find vd at=$&ta
meas tran vd_b find vd at=$&tb
let td_s = t_zc - t_node
let slope_node = (vd_b - vd_a)/100p
echo "td_s = $&td_s"
echo "node_slope_v_per_s = $&slope_node"
quit
.endc
.end
