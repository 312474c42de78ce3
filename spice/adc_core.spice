* adc_core: the whole analog converter. Three identical stages (stage 2 on the complementary clock), the 2-bit
* flash on "stage 4" phases with a dummy stage input so that stage 3 drives the same load as stages 1 and 2,
* the threshold ladder, the bias mirrors, the clock buffer, and 10 pF of on-chip decoupling on each reference.
* The comparator outputs leave as logic levels for the alignment logic (zc_align), which runs in the bench.
.include stage_core.spice
.include stage.spice
.subckt adc_core vdd vss vinp vinn vrefp vrefn vcm ibias clk
+ t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 f1 f2 f3
xcb vdd vss clk ck ckb clkbuf
xbias vss ibias ib1 ib2 ib3 ib4 ib5 ib6 bias
xlad vrefp vrefn vss tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5 ladder
xs1 vdd vss vinp vinn o1p o1n vrefp vrefn ib1 ib4 ck tp1 tp3 tp5 tn1 tn3 tn5 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 stage
xs2 vdd vss o1p o1n o2p o2n vrefp vrefn ib2 ib5 ckb tp1 tp3 tp5 tn1 tn3 tn5 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 stage
xs3 vdd vss o2p o2n o3p o3n vrefp vrefn ib3 ib6 ck tp1 tp3 tp5 tn1 tn3 tn5 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 stage
* flash: phases of a fourth stage (complementary clock); its crossing input is held low, as it has no ramp
xpg4 vdd vss ckb vss fp1 fp1e fp2 fpre fstb fren fzen phasegen
xf1 vdd vss o3p o3n tn4 tp4 vrefn fp1 fp1e fp2 fstb f1 bdc
xf2 vdd vss o3p o3n t0 t0 vrefn fp1 fp1e fp2 fstb f2 bdc
xf3 vdd vss o3p o3n tp4 tn4 vrefn fp1 fp1e fp2 fstb f3 bdc
* dummy stage input on stage 3's output: three more comparators and a stage's sampling network
xfd1 vdd vss o3p o3n t0 t0 vrefn fp1 fp1e fp2 fstb fd1 bdc
xfd2 vdd vss o3p o3n t0 t0 vrefn fp1 fp1e fp2 fstb fd2 bdc
xfd3 vdd vss o3p o3n t0 t0 vrefn fp1 fp1e fp2 fstb fd3 bdc
xdbp vdd vss o3p fp1 d1p d2p d3p d4p d5p d6p dfp bootsw
xdbn vdd vss o3n fp1 d1n d2n d3n d4n d5n d6n dfn bootsw
xdtop vss vrefn dxp dxn fp1e topsw
xdcap vss dxp d1p d2p d3p d4p d5p d6p dfp vrefn dxn d1n d2n d3n d4n d5n d6n dfn vrefn capdac
* on-chip reference decoupling, 10 pF each (4 x 40 um square MIM)
xdp vrefp vss cap_cmim w=40u l=40u m=4
xdn vrefn vss cap_cmim w=40u l=40u m=4
xdc vcm vss cap_cmim w=40u l=40u m=4
* wire-load estimates: reference and tap lines along three stages (~600 um, 60 fF), stage outputs to the next stage
cwrp vrefp vss 60f
cwrn vrefn vss 60f
cw1p o1p vss 10f
cw1n o1n vss 10f
cw2p o2p vss 10f
cw2n o2n vss 10f
cw3p o3p vss 10f
cw3n o3n vss 10f
.ends adc_core
