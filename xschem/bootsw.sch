v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MS1: plate switch, 4u in the isolated well wl: Ron 200-275 ohm over 0.25..0.9 V into 62.5 fF, no body effect} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=g}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=wl}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=o1}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=in}
T {MS2: as MS1} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=g}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=wl}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=o2}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=in}
T {MS3: as MS1} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=g}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=wl}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=o3}
C {lab_pin.sym} 540 30 0 0 {name=l12 lab=in}
T {MS4: as MS1} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=g}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=wl}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=o4}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=in}
T {MS5: as MS1} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=g}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=wl}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=o5}
C {lab_pin.sym} 1060 30 0 0 {name=l20 lab=in}
T {MS6: as MS1} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MS6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=g}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=wl}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=o6}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=in}
T {MS7: Cf switch, twice MS1: same RC into 125 fF} 1500 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MS7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=g}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=wl}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=o7}
C {lab_pin.sym} 1580 30 0 0 {name=l28 lab=in}
T {MWI: well on in while tracking, so gate-bulk is the boost and Ron is flat} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MWI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l29 lab=g}
C {lab_pin.sym} 20 260 0 0 {name=l30 lab=wl}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=wl}
C {lab_pin.sym} 20 290 0 0 {name=l32 lab=in}
T {MWZ: well to vss in hold, once the gate is down near vdd; a plate below in would forward-bias a well left on in} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MWZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 260 0 0 {name=l33 lab=ckdb}
C {lab_pin.sym} 280 260 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 280 230 0 0 {name=l35 lab=wl}
C {lab_pin.sym} 280 290 0 0 {name=l36 lab=vss}
T {DW: isolated p-well (nBuLay) of MS1..MS7, MB and MWI, n-ring on vdd; size as drawn (ring outline 18.7 x 7.85 um)} 460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 520 260 0 0 {name=DW model=isolbox l=18.7u w=7.85u spiceprefix=X}
C {lab_pin.sym} 520 200 0 0 {name=l37 lab=wl}
C {lab_pin.sym} 520 260 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 520 320 0 0 {name=l39 lab=vss}
T {CB: boot cap 600 fF, ~5x the gate load: boost 0.93 V at ss_cold, 1.10 V at ff_hot; PLUS on the boosted node} -60 610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 560 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l40 lab=ct}
C {lab_pin.sym} 0 590 0 0 {name=l41 lab=cb}
T {MB: lifts the cap bottom to in while tracking; 2u holds it near vss while the gates draw their charge at track start} 200 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 560 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 560 0 0 {name=l42 lab=g}
C {lab_pin.sym} 280 560 0 0 {name=l43 lab=wl}
C {lab_pin.sym} 280 530 0 0 {name=l44 lab=cb}
C {lab_pin.sym} 280 590 0 0 {name=l45 lab=in}
T {MC: recharges the cap top to vdd in hold; off in track (gate = top); well on the top} 460 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 560 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 560 0 0 {name=l46 lab=g}
C {lab_pin.sym} 540 560 0 0 {name=l47 lab=ct}
C {lab_pin.sym} 540 530 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 540 590 0 0 {name=l49 lab=ct}
T {MT: cap top onto the gates in track; 4u: the gates follow the top down at hold start} 720 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 560 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 800 560 0 0 {name=l51 lab=ct}
C {lab_pin.sym} 800 530 0 0 {name=l52 lab=ct}
C {lab_pin.sym} 800 590 0 0 {name=l53 lab=g}
T {MRA: cap bottom to vss one gate delay after ck falls; the gates follow it down through MT} 980 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=MRA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 560 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1060 560 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1060 530 0 0 {name=l56 lab=cb}
C {lab_pin.sym} 1060 590 0 0 {name=l57 lab=vss}
T {MRB: cap bottom held at vss until three gate delays after ck rises; 6u keeps its dip within 0.1 V} 1240 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MRB l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 560 0 0 {name=l58 lab=ckdb}
C {lab_pin.sym} 1320 560 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1320 530 0 0 {name=l60 lab=cb}
C {lab_pin.sym} 1320 590 0 0 {name=l61 lab=vss}
T {MPU1, MPU2: MT off (pg = vdd) only when ck and ckd are both low, after the cap bottom has fallen} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 20 780 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 20 810 0 0 {name=l65 lab=pu}
T {MPU2: see MPU1} 200 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 780 0 0 {name=l66 lab=ckd}
C {lab_pin.sym} 280 780 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l68 lab=pu}
C {lab_pin.sym} 280 810 0 0 {name=l69 lab=pg}
T {MGN1: MT on as ck rises: pg to the cap bottom} 460 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MGN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 780 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 540 780 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 540 750 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 540 810 0 0 {name=l73 lab=cb}
T {MGN2: holds pg on the falling cap bottom until ckd falls, so MT stays on} 720 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=MGN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 780 0 0 {name=l74 lab=ckd}
C {lab_pin.sym} 800 780 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 800 750 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 800 810 0 0 {name=l77 lab=cb}
T {MGP: pg follows the cap bottom up to vdd in track} 980 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l78 lab=ckdb}
C {lab_pin.sym} 1060 780 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1060 750 0 0 {name=l80 lab=cb}
C {lab_pin.sym} 1060 810 0 0 {name=l81 lab=pg}
T {MD1: gate discharge, cascode at vdd: the boosted gate never meets a grounded node} 1240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 780 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1320 780 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1320 750 0 0 {name=l84 lab=g}
C {lab_pin.sym} 1320 810 0 0 {name=l85 lab=mid}
T {MD2B: gate discharge starts three gate delays after ck falls, when the gate has come down with the cap} 1500 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=MD2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 780 0 0 {name=l86 lab=ckdb}
C {lab_pin.sym} 1580 780 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1580 750 0 0 {name=l88 lab=mid}
C {lab_pin.sym} 1580 810 0 0 {name=l89 lab=md}
T {MD2A: discharge only while MT is off (pg high): no path from the cap top to vss} 1760 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 780 0 0 {name=MD2A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 780 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 1840 780 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1840 750 0 0 {name=l92 lab=md}
C {lab_pin.sym} 1840 810 0 0 {name=l93 lab=vss}
T {MDP: holds mid at vdd whenever the discharge is off, so MD1 sees at most the boost} -60 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=ckdb}
C {lab_pin.sym} 20 1000 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 970 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l97 lab=mid}
T {XI1: ckb for MRA; inv_4 for a 50 ps edge} 200 1050 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 260 1000 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 220 1000 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 300 1000 0 0 {name=l99 lab=ckb}
T {XI2: ckd = ck delayed two gates: MPU2, MGN2} 460 1050 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 1000 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 1000 0 0 {name=l100 lab=ckb}
C {lab_pin.sym} 560 1000 0 0 {name=l101 lab=ckd}
T {XI3: ckdb = ckb delayed two gates: MRB, MGP, MD2B, MDP, MWZ; inv_1 holds it within the rails} 720 1050 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 1000 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 1000 0 0 {name=l102 lab=ckd}
C {lab_pin.sym} 820 1000 0 0 {name=l103 lab=ckdb}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ck}
C {opin.sym} -400 -220 0 0 {name=p5 lab=o1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=o2}
C {opin.sym} -400 -180 0 0 {name=p7 lab=o3}
C {opin.sym} -400 -160 0 0 {name=p8 lab=o4}
C {opin.sym} -400 -140 0 0 {name=p9 lab=o5}
C {opin.sym} -400 -120 0 0 {name=p10 lab=o6}
C {opin.sym} -400 -100 0 0 {name=p11 lab=o7}
T {bootsw: one boost circuit driving the seven NMOS plate switches of one side while ck (p1) is high} -400 -400 0 0 0.25 0.25 {}
