v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MS1: plate switch, 4u: Ron 200-230 ohm over 0.25..0.9 V at tt into 62.5 fF} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=g}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=o1}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=in}
T {MS2: as MS1} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=g}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=o2}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=in}
T {MS3: as MS1} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=g}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=o3}
C {lab_pin.sym} 540 30 0 0 {name=l12 lab=in}
T {MS4: as MS1} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=g}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=o4}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=in}
T {MS5: as MS1} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=g}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=o5}
C {lab_pin.sym} 1060 30 0 0 {name=l20 lab=in}
T {MS6: as MS1} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MS6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=g}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=o6}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=in}
T {MS7: Cf switch, twice MS1: same RC into 125 fF} 1500 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MS7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=g}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1580 -30 0 0 {name=l27 lab=o7}
C {lab_pin.sym} 1580 30 0 0 {name=l28 lab=in}
T {MH1: helper, 2u: conducts above ~0.5 V where body effect raises MS1 Ron; flatness 13 % at tt} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} 20 260 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=in}
C {lab_pin.sym} 20 290 0 0 {name=l32 lab=o1}
T {MH2: as MH1} 200 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 260 0 0 {name=l33 lab=ckb}
C {lab_pin.sym} 280 260 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 280 230 0 0 {name=l35 lab=in}
C {lab_pin.sym} 280 290 0 0 {name=l36 lab=o2}
T {MH3: as MH1} 460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 260 0 0 {name=l37 lab=ckb}
C {lab_pin.sym} 540 260 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 540 230 0 0 {name=l39 lab=in}
C {lab_pin.sym} 540 290 0 0 {name=l40 lab=o3}
T {MH4: as MH1} 720 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MH4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 260 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} 800 260 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l43 lab=in}
C {lab_pin.sym} 800 290 0 0 {name=l44 lab=o4}
T {MH5: as MH1} 980 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MH5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 260 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 1060 260 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1060 230 0 0 {name=l47 lab=in}
C {lab_pin.sym} 1060 290 0 0 {name=l48 lab=o5}
T {MH6: as MH1} 1240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MH6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 260 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} 1320 260 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1320 230 0 0 {name=l51 lab=in}
C {lab_pin.sym} 1320 290 0 0 {name=l52 lab=o6}
T {MH7: twice MH1, as MS7} 1500 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MH7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 260 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1580 230 0 0 {name=l55 lab=in}
C {lab_pin.sym} 1580 290 0 0 {name=l56 lab=o7}
T {CB: boot cap 600 fF, ~5x the gate load: Vgs 1.02 V at tt, Ron flat within 13 %; PLUS on the boosted node} -60 610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 560 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l57 lab=ct}
C {lab_pin.sym} 0 590 0 0 {name=l58 lab=cb}
T {MB: lifts the cap bottom to in while tracking; 2u to follow rail-preset steps} 200 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 560 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 560 0 0 {name=l59 lab=g}
C {lab_pin.sym} 280 560 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 280 530 0 0 {name=l61 lab=cb}
C {lab_pin.sym} 280 590 0 0 {name=l62 lab=in}
T {MC: recharges the cap top to vdd in hold; off in track (gate = top); well on the top} 460 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 560 0 0 {name=MC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 560 0 0 {name=l63 lab=g}
C {lab_pin.sym} 540 560 0 0 {name=l64 lab=ct}
C {lab_pin.sym} 540 530 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 540 590 0 0 {name=l66 lab=ct}
T {MT: cap top onto the gates in track; 4u: gate keeps up with the top when the bottom falls at hold start} 720 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 560 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 560 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 800 560 0 0 {name=l68 lab=ct}
C {lab_pin.sym} 800 530 0 0 {name=l69 lab=ct}
C {lab_pin.sym} 800 590 0 0 {name=l70 lab=g}
T {MRA: cap bottom to vss from one gate delay after ck falls; 3u: top and gate follow it down, no pair over 1.45 V} 980 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 560 0 0 {name=MRA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 560 0 0 {name=l71 lab=ckb}
C {lab_pin.sym} 1060 560 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1060 530 0 0 {name=l73 lab=cb}
C {lab_pin.sym} 1060 590 0 0 {name=l74 lab=vss}
T {MRB: keeps the cap bottom at vss until three gate delays after ck rises, while the gate charges} 1240 610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 560 0 0 {name=MRB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 560 0 0 {name=l75 lab=ckdb}
C {lab_pin.sym} 1320 560 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1320 530 0 0 {name=l77 lab=cb}
C {lab_pin.sym} 1320 590 0 0 {name=l78 lab=vss}
T {MPU: MT off in hold (pg = vdd)} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l79 lab=ck}
C {lab_pin.sym} 20 780 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 810 0 0 {name=l82 lab=pg}
T {MGN: MT on as ck rises: pg to the cap bottom; 2u for a fast gate rise} 200 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=MGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 780 0 0 {name=l83 lab=ck}
C {lab_pin.sym} 280 780 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 280 750 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 280 810 0 0 {name=l86 lab=cb}
T {MGP: with MGN, pg follows the cap bottom up to vdd: MT sees only the boost} 460 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 780 0 0 {name=l87 lab=ckb}
C {lab_pin.sym} 540 780 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 540 750 0 0 {name=l89 lab=cb}
C {lab_pin.sym} 540 810 0 0 {name=l90 lab=pg}
T {MD1: gate discharge, cascode at vdd: the boosted gate never meets a grounded node} 720 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=MD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 780 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 800 780 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 800 750 0 0 {name=l93 lab=g}
C {lab_pin.sym} 800 810 0 0 {name=l94 lab=mid}
T {MD2B: gate discharge starts three gate delays after ck falls, when the gate has come down with the cap} 980 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MD2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l95 lab=ckdb}
C {lab_pin.sym} 1060 780 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1060 750 0 0 {name=l97 lab=mid}
C {lab_pin.sym} 1060 810 0 0 {name=l98 lab=md}
T {MD2A: discharge only while MT is off (pg high): no path from the cap top to vss} 1240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MD2A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 780 0 0 {name=l99 lab=pg}
C {lab_pin.sym} 1320 780 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1320 750 0 0 {name=l101 lab=md}
C {lab_pin.sym} 1320 810 0 0 {name=l102 lab=vss}
T {MDP: holds mid at vdd whenever the discharge is off, so MD1 sees at most the boost} -60 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l103 lab=ckdb}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l106 lab=mid}
T {XI1: ckb: helpers (16 um of gate), MRA, MGP; inv_4 for an 50 ps edge} 200 1050 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 260 1000 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 220 1000 0 0 {name=l107 lab=ck}
C {lab_pin.sym} 300 1000 0 0 {name=l108 lab=ckb}
T {XI2: delay} 460 1050 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 1000 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 1000 0 0 {name=l109 lab=ckb}
C {lab_pin.sym} 560 1000 0 0 {name=l110 lab=ckd}
T {XI3: ckdb = ckb delayed two gates: MRB, MD2B, MDP} 720 1050 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 1000 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 1000 0 0 {name=l111 lab=ckd}
C {lab_pin.sym} 820 1000 0 0 {name=l112 lab=ckdb}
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
