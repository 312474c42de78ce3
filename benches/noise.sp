* noise: input-referred noise of stage 1, an estimate (ngspice has no periodic noise analysis and its devices are
* silent in transient). Two parts, added in power:
*  1. the detector at its crossing: enabled, both inputs at the summing nodes' level (0.35 V), its input-referred
*     noise from .noise integrated over the crossing bandwidth of the architecture's budget, 1 MHz .. 1.25 GHz;
*  2. kT/C: the summing-node switches on, the array's top plates sampled; the integrated noise of the differential
*     summing-node voltage, all frequencies the switch passes (1 kHz .. 100 GHz).
* Both refer to the input by Csum/Cs (a summing-node error e needs an output change e Csum/Cf, i.e. an input
* change e Csum/Cs at gain Cs/Cf = 4), with Csum and Cs measured from the netlist by an ac run at 1 MHz.
* Prints zcd_uv, ktc_uv, csum_over_cs and noise_uv.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../netlist/zcd.spice
.include ../netlist/topsw.spice
.include ../netlist/capdac.spice
.param vdd=1.2

vsup vdd 0 {vdd}
* part 1: detector enabled, inputs on 0.35 V sources (vxa carries the ac input)
vxa xa 0 dc 0.35 ac 1
vxb xb 0 dc 0.35
iza iba 0 20u
xz vdd 0 xa xb vdd iba zca zcd
* its output's load: one nor3 and one nor2 input and wire (~10 fF)
cza zca 0 10f
* part 2: summing-node switches on (p1e high), bottom plates on the input's level; the detector's gate
* capacitance is left off here, which reads the kT/C noise slightly high
vpe pe 0 dc {vdd}
vrn vrefn 0 dc 0.35
vin bot 0 dc 0.6
vtest tstp 0 dc 0 ac 1
xtop 0 vrefn sxp sxn pe topsw
xcap 0 sxp bot bot bot bot bot bot bot vrefn sxn bot bot bot bot bot bot bot vrefn capdac
* part 3 (ac only): summing-node and sampling capacitance of one side, detector gates included
vcs cst 0 dc 0.35 ac 1
vcb cbt 0 dc 0.6 ac 0
xcap3 0 cst cbt cbt cbt cbt cbt cbt cbt vrefn cn3 b3 b3 b3 b3 b3 b3 b3 vrefn capdac
vb3 b3 0 dc 0.6
xzc vdd 0 cst cn3 0 ibc zcc zcd
izc ibc 0 20u
rcn3 cn3 vrefn 1meg
czc zcc 0 10f

.control
set num_threads=1
ac lin 1 1e6 1e6
let csum = mag(i(vcs))/(2*pi*1e6)
let csamp = mag(i(vcb))/(2*pi*1e6)
let ratio = csum/csamp
set ratio = "$&ratio"
echo "csum_f = $&csum"
echo "cs_f = $&csamp"
echo "csum_over_cs = $&ratio"
* part 2: the switches' noise on the array, over all frequencies they pass (log grid, ngspice's integral)
noise v(sxp,sxn) vtest dec 20 1e3 1e11
let ktc_uv = onoise_total*$ratio*1e6
set ktc_uv = "$&ktc_uv"
* part 1: density on a linear 1 MHz grid, integrated as its mean times the span
noise v(xz.po) vxa lin 1250 1e6 1.25e9
setplot previous
let en2 = inoise_spectrum*inoise_spectrum
let zcd_uv = sqrt(mean(en2)*(1.25e9-1e6))*$ratio*1e6
set zcd_uv = "$&zcd_uv"
let noise_uv = sqrt($zcd_uv*$zcd_uv + $ktc_uv*$ktc_uv)
echo "zcd_uv = $zcd_uv"
echo "ktc_uv = $ktc_uv"
echo "noise_uv = $&noise_uv"
quit
.endc
.end
