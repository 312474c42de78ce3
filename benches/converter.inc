* The converter bench around adc_core, shared by the converter decks: power-up sources, references, bias, the
* input's and the clock's 50 ohm, adc_core, and the alignment logic zc_align in Icarus through d_cosim.
.include ../spice/adc_core.spice
.param vdd=1.2
.param tper=25n
.param t0=50n
.param vcm=0.6
.param step=0.95/15

* power-up from all-zero nodes (uic, no operating point), every source ramped over 3 ns (design notes, 'A 1 ns
* power-up stopped the residue run at ff_hot'), two cycles of warm-up; the supply is the die's rail through 0.2 ohm
* onto the macro's own decoupling
vsup vdds 0 pwl(0 0 3n {vdd})
rsup vdds vdd 0.2
vrp vrps 0 pwl(0 0 3n 0.85)
rrp vrps vrpl 20
lrp vrpl vrefp 1n
vrn vrns 0 pwl(0 0 3n 0.35)
rrn vrns vrnl 20
lrn vrnl vrefn 1n
vcms vcmss 0 pwl(0 0 3n {vcm})
rcm vcmss vcml 20
lcm vcml vcm 1n
iib 0 ibias pwl(0 0 3n 20u)
rib ibias 0 1meg
cib ibias 0 1p
* clock from the deck's own source vclk on clks, through 50 ohm; stage 1 tracks while clk is high and samples on
* its falling edge
rclk clks clk 50
* input: level K = -0.475 V + K*step differential around vcm, set at t0 + K*tper (clk rising edge), sampled half a
* period later; each side through 50 ohm
* (the bench that includes this file gives the input sources vinps on vps and vinns on vns)
rinp vps vinp 50
rinn vns vinn 50

xadc vdd 0 vinp vinn vrefp vrefn vcm ibias clk
+ t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 f1 f2 f3 adc_core

* alignment logic: reset released before the first sample's first register edge; bridges with 10 ps delays
vrst rsts 0 pwl(0 0 20n 0 20.1n {vdd})
abin [f3 f2 f1 t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 rsts clk]
+ [d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] inbridge
* one threshold: a band between in_low and in_high reads as unknown, and 0-x-1 would clock the logic twice
.model inbridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
* d_cosim maps a vector port's bits most significant first
alog [d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q7 q6 q5 q4 q3 q2 q1 q0] zcalign
.model zcalign d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zc_align_cosim.vvp"]
about [q0 q1 q2 q3 q4 q5 q6 q7] [o0 o1 o2 o3 o4 o5 o6 o7] outbridge
.model outbridge dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
* each comparator output's load in the logic: a flip-flop input and its wire
ct11 t1_1 0 3f
ct12 t1_2 0 3f
ct13 t1_3 0 3f
ct14 t1_4 0 3f
ct15 t1_5 0 3f
ct16 t1_6 0 3f
ct21 t2_1 0 3f
ct22 t2_2 0 3f
ct23 t2_3 0 3f
ct24 t2_4 0 3f
ct25 t2_5 0 3f
ct26 t2_6 0 3f
ct31 t3_1 0 3f
ct32 t3_2 0 3f
ct33 t3_3 0 3f
ct34 t3_4 0 3f
ct35 t3_5 0 3f
ct36 t3_6 0 3f
cf1 f1 0 3f
cf2 f2 0 3f
cf3 f3 0 3f
* the output bits' pad-side loads
co0 o0 0 5f
co1 o1 0 5f
co2 o2 0 5f
co3 o3 0 5f
co4 o4 0 5f
co5 o5 0 5f
co6 o6 0 5f
co7 o7 0 5f

