* adc_core: the analog converter, three stages and the flash, with its ladder, bias, clock buffer and decoupling
.include stage_core.spice
.include stage.spice
.subckt adc_core vdd vss vinp vinn vrefp vrefn vcm ibias clk
+ t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 f1 f2 f3
xcb vdd vss clk ck ckb clkbuf
xbias vss ibias ib1 ib2 ib3 ib4 ib5 ib6 bias
xlad vrefp vrefn vss tp5 tp4 tp3 tp1 t0 tn1 tn3 tn4 tn5 ladder

* stages: stage 2 on the complementary clock; each samples its input a fixed delay after the previous crossing
xs1 vdd vss vinp vinn o1p o1n vrefp vrefn ib1 ib4 ck vss xd1 tp1 tp3 tp5 tn1 tn3 tn5 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 stage
xs2 vdd vss o1p o1n o2p o2n vrefp vrefn ib2 ib5 ckb xd1 xd2 tp1 tp3 tp5 tn1 tn3 tn5 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 stage
xs3 vdd vss o2p o2n o3p o3n vrefp vrefn ib3 ib6 ck xd2 xd3 tp1 tp3 tp5 tn1 tn3 tn5 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 stage

* flash on the phases of a fourth stage, which has no ramp, so its own crossing input is tied low
xpg4 vdd vss ckb vss xd3 fp1 fp1b fp1e fp2 fpre fstbb fp2d fzen fxd phasegen
xf1 vdd vss o3p o3n tn4 tp4 vrefn fp1 fp1b fp1e fstbb f1 bdc
xf2 vdd vss o3p o3n t0 t0 vrefn fp1 fp1b fp1e fstbb f2 bdc
xf3 vdd vss o3p o3n tp4 tn4 vrefn fp1 fp1b fp1e fstbb f3 bdc

* dummy stage input on stage 3: three comparator inputs and a stage's sampling network
xfd1 vdd vss o3p o3n t0 t0 vrefn fp1 fp1b fp1e bdcin
xfd2 vdd vss o3p o3n t0 t0 vrefn fp1 fp1b fp1e bdcin
xfd3 vdd vss o3p o3n t0 t0 vrefn fp1 fp1b fp1e bdcin
xdbp vdd vss o3p fp1 d1p d2p d3p d4p d5p d6p dfp bootsw
xdbn vdd vss o3n fp1 d1n d2n d3n d4n d5n d6n dfn bootsw
xdtop vss vrefn dxp dxn fp1e topsw
xdcap vss dxp d1p d2p d3p d4p d5p d6p dfp vrefn dxn d1n d2n d3n d4n d5n d6n dfn vrefn capdac

* decoupling: 10 pF on each reference, about 100 pF on the supply
xdp vrefp vss cap_cmim w=40u l=40u m=4
xdn vrefn vss cap_cmim w=40u l=40u m=4
xdc vcm vss cap_cmim w=40u l=40u m=4
xdv vdd vss cap_cmim w=40u l=40u m=40

* wire-load estimates: reference and tap lines along three stages (600 um), stage outputs to the next stage
cwrp vrefp vss 60f
cwrn vrefn vss 60f
cw1p o1p vss 10f
cw1n o1n vss 10f
cw2p o2p vss 10f
cw2n o2n vss 10f
cw3p o3p vss 10f
cw3n o3n vss 10f
.ends adc_core
