v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {XGP1: gp low = vrefp switch on: p2 and tj, and only once the vrefn switch gate is low (gnb high, on the input next to the output: it comes last): break before make} -60 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 0 0 0 {name=XGP1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 -40 0 0 {name=l1 lab=gnb1}
C {lab_pin.sym} -60 0 0 0 {name=l2 lab=t1}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=p2}
C {lab_pin.sym} 60 0 0 0 {name=l4 lab=gp1}
T {XGN1: gn high = vrefn switch on: p2 and not tj, and only once the vrefp switch is off (gpb low, next to the output); _2 for the slow three-PMOS pull-up} 200 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 260 0 0 0 {name=XGN1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 -40 0 0 {name=l5 lab=p2b}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=t1}
C {lab_pin.sym} 200 40 0 0 {name=l7 lab=gpb1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=gn1}
T {XIP1: gpb: negative side vrefn switch, and the interlock} 460 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 0 0 0 {name=XIP1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=gp1}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=gpb1}
T {XIN1: gnb: negative side vrefp switch, and the interlock} 720 50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 0 0 0 {name=XIN1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 0 0 0 {name=l11 lab=gn1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=gnb1}
T {MPP1: 8u: ~490 ohm at vrefp, equal to the NMOS: same IR drop for every code; tau 35 ps into 62.5 fF} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l13 lab=gp1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 lab=vrefp}
C {lab_pin.sym} 1060 30 0 0 {name=l16 lab=h1p}
T {MNP1: 3.5u: ~500 ohm at vrefn} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNP1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l17 lab=gn1}
C {lab_pin.sym} 1320 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=h1p}
C {lab_pin.sym} 1320 30 0 0 {name=l20 lab=vrefn}
T {MNN1: negative side: vrefn when tj} 1500 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MNN1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l21 lab=gpb1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=h1n}
C {lab_pin.sym} 1580 30 0 0 {name=l24 lab=vrefn}
T {MPN1: negative side: vrefp when not tj} 1760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l25 lab=gnb1}
C {lab_pin.sym} 1840 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1840 -30 0 0 {name=l27 lab=vrefp}
C {lab_pin.sym} 1840 30 0 0 {name=l28 lab=h1n}
T {XGP2: as XGP1} -60 310 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 260 0 0 {name=XGP2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 220 0 0 {name=l29 lab=gnb2}
C {lab_pin.sym} -60 260 0 0 {name=l30 lab=t2}
C {lab_pin.sym} -60 300 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 60 260 0 0 {name=l32 lab=gp2}
T {XGN2: as XGN1} 200 310 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 260 260 0 0 {name=XGN2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 220 0 0 {name=l33 lab=p2b}
C {lab_pin.sym} 200 260 0 0 {name=l34 lab=t2}
C {lab_pin.sym} 200 300 0 0 {name=l35 lab=gpb2}
C {lab_pin.sym} 320 260 0 0 {name=l36 lab=gn2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 260 0 0 {name=XIP2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 260 0 0 {name=l37 lab=gp2}
C {lab_pin.sym} 560 260 0 0 {name=l38 lab=gpb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 260 0 0 {name=XIN2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 260 0 0 {name=l39 lab=gn2}
C {lab_pin.sym} 820 260 0 0 {name=l40 lab=gnb2}
T {MPP2: as MPP1} 980 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 260 0 0 {name=l41 lab=gp2}
C {lab_pin.sym} 1060 260 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 230 0 0 {name=l43 lab=vrefp}
C {lab_pin.sym} 1060 290 0 0 {name=l44 lab=h2p}
T {MNP2: as MNP1} 1240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MNP2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 260 0 0 {name=l45 lab=gn2}
C {lab_pin.sym} 1320 260 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1320 230 0 0 {name=l47 lab=h2p}
C {lab_pin.sym} 1320 290 0 0 {name=l48 lab=vrefn}
T {MNN2: as MNN1} 1500 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MNN2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 260 0 0 {name=l49 lab=gpb2}
C {lab_pin.sym} 1580 260 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1580 230 0 0 {name=l51 lab=h2n}
C {lab_pin.sym} 1580 290 0 0 {name=l52 lab=vrefn}
T {MPN2: as MPN1} 1760 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=MPN2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 260 0 0 {name=l53 lab=gnb2}
C {lab_pin.sym} 1840 260 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1840 230 0 0 {name=l55 lab=vrefp}
C {lab_pin.sym} 1840 290 0 0 {name=l56 lab=h2n}
T {XGP3: as XGP1} -60 570 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 520 0 0 {name=XGP3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 480 0 0 {name=l57 lab=gnb3}
C {lab_pin.sym} -60 520 0 0 {name=l58 lab=t3}
C {lab_pin.sym} -60 560 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 60 520 0 0 {name=l60 lab=gp3}
T {XGN3: as XGN1} 200 570 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 260 520 0 0 {name=XGN3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 480 0 0 {name=l61 lab=p2b}
C {lab_pin.sym} 200 520 0 0 {name=l62 lab=t3}
C {lab_pin.sym} 200 560 0 0 {name=l63 lab=gpb3}
C {lab_pin.sym} 320 520 0 0 {name=l64 lab=gn3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 520 0 0 {name=XIP3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 520 0 0 {name=l65 lab=gp3}
C {lab_pin.sym} 560 520 0 0 {name=l66 lab=gpb3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 520 0 0 {name=XIN3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 520 0 0 {name=l67 lab=gn3}
C {lab_pin.sym} 820 520 0 0 {name=l68 lab=gnb3}
T {MPP3: as MPP1} 980 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=MPP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 0 {name=l69 lab=gp3}
C {lab_pin.sym} 1060 520 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1060 490 0 0 {name=l71 lab=vrefp}
C {lab_pin.sym} 1060 550 0 0 {name=l72 lab=h3p}
T {MNP3: as MNP1} 1240 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=MNP3 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 520 0 0 {name=l73 lab=gn3}
C {lab_pin.sym} 1320 520 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1320 490 0 0 {name=l75 lab=h3p}
C {lab_pin.sym} 1320 550 0 0 {name=l76 lab=vrefn}
T {MNN3: as MNN1} 1500 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=MNN3 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 520 0 0 {name=l77 lab=gpb3}
C {lab_pin.sym} 1580 520 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1580 490 0 0 {name=l79 lab=h3n}
C {lab_pin.sym} 1580 550 0 0 {name=l80 lab=vrefn}
T {MPN3: as MPN1} 1760 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 520 0 0 {name=MPN3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 520 0 0 {name=l81 lab=gnb3}
C {lab_pin.sym} 1840 520 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1840 490 0 0 {name=l83 lab=vrefp}
C {lab_pin.sym} 1840 550 0 0 {name=l84 lab=h3n}
T {XGP4: as XGP1} -60 830 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 780 0 0 {name=XGP4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 740 0 0 {name=l85 lab=gnb4}
C {lab_pin.sym} -60 780 0 0 {name=l86 lab=t4}
C {lab_pin.sym} -60 820 0 0 {name=l87 lab=p2}
C {lab_pin.sym} 60 780 0 0 {name=l88 lab=gp4}
T {XGN4: as XGN1} 200 830 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 260 780 0 0 {name=XGN4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 740 0 0 {name=l89 lab=p2b}
C {lab_pin.sym} 200 780 0 0 {name=l90 lab=t4}
C {lab_pin.sym} 200 820 0 0 {name=l91 lab=gpb4}
C {lab_pin.sym} 320 780 0 0 {name=l92 lab=gn4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 780 0 0 {name=XIP4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 780 0 0 {name=l93 lab=gp4}
C {lab_pin.sym} 560 780 0 0 {name=l94 lab=gpb4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 780 0 0 {name=XIN4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 780 0 0 {name=l95 lab=gn4}
C {lab_pin.sym} 820 780 0 0 {name=l96 lab=gnb4}
T {MPP4: as MPP1} 980 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MPP4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l97 lab=gp4}
C {lab_pin.sym} 1060 780 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1060 750 0 0 {name=l99 lab=vrefp}
C {lab_pin.sym} 1060 810 0 0 {name=l100 lab=h4p}
T {MNP4: as MNP1} 1240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MNP4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 780 0 0 {name=l101 lab=gn4}
C {lab_pin.sym} 1320 780 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1320 750 0 0 {name=l103 lab=h4p}
C {lab_pin.sym} 1320 810 0 0 {name=l104 lab=vrefn}
T {MNN4: as MNN1} 1500 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=MNN4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 780 0 0 {name=l105 lab=gpb4}
C {lab_pin.sym} 1580 780 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1580 750 0 0 {name=l107 lab=h4n}
C {lab_pin.sym} 1580 810 0 0 {name=l108 lab=vrefn}
T {MPN4: as MPN1} 1760 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 780 0 0 {name=MPN4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 780 0 0 {name=l109 lab=gnb4}
C {lab_pin.sym} 1840 780 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1840 750 0 0 {name=l111 lab=vrefp}
C {lab_pin.sym} 1840 810 0 0 {name=l112 lab=h4n}
T {XGP5: as XGP1} -60 1090 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1040 0 0 {name=XGP5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1000 0 0 {name=l113 lab=gnb5}
C {lab_pin.sym} -60 1040 0 0 {name=l114 lab=t5}
C {lab_pin.sym} -60 1080 0 0 {name=l115 lab=p2}
C {lab_pin.sym} 60 1040 0 0 {name=l116 lab=gp5}
T {XGN5: as XGN1} 200 1090 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 260 1040 0 0 {name=XGN5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 1000 0 0 {name=l117 lab=p2b}
C {lab_pin.sym} 200 1040 0 0 {name=l118 lab=t5}
C {lab_pin.sym} 200 1080 0 0 {name=l119 lab=gpb5}
C {lab_pin.sym} 320 1040 0 0 {name=l120 lab=gn5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 1040 0 0 {name=XIP5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 1040 0 0 {name=l121 lab=gp5}
C {lab_pin.sym} 560 1040 0 0 {name=l122 lab=gpb5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 1040 0 0 {name=XIN5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 1040 0 0 {name=l123 lab=gn5}
C {lab_pin.sym} 820 1040 0 0 {name=l124 lab=gnb5}
T {MPP5: as MPP1} 980 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1040 0 0 {name=MPP5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1040 0 0 {name=l125 lab=gp5}
C {lab_pin.sym} 1060 1040 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1060 1010 0 0 {name=l127 lab=vrefp}
C {lab_pin.sym} 1060 1070 0 0 {name=l128 lab=h5p}
T {MNP5: as MNP1} 1240 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1040 0 0 {name=MNP5 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1040 0 0 {name=l129 lab=gn5}
C {lab_pin.sym} 1320 1040 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1320 1010 0 0 {name=l131 lab=h5p}
C {lab_pin.sym} 1320 1070 0 0 {name=l132 lab=vrefn}
T {MNN5: as MNN1} 1500 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1040 0 0 {name=MNN5 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1040 0 0 {name=l133 lab=gpb5}
C {lab_pin.sym} 1580 1040 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1580 1010 0 0 {name=l135 lab=h5n}
C {lab_pin.sym} 1580 1070 0 0 {name=l136 lab=vrefn}
T {MPN5: as MPN1} 1760 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1040 0 0 {name=MPN5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1040 0 0 {name=l137 lab=gnb5}
C {lab_pin.sym} 1840 1040 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1840 1010 0 0 {name=l139 lab=vrefp}
C {lab_pin.sym} 1840 1070 0 0 {name=l140 lab=h5n}
T {XGP6: as XGP1} -60 1350 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 0 1300 0 0 {name=XGP6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1260 0 0 {name=l141 lab=gnb6}
C {lab_pin.sym} -60 1300 0 0 {name=l142 lab=t6}
C {lab_pin.sym} -60 1340 0 0 {name=l143 lab=p2}
C {lab_pin.sym} 60 1300 0 0 {name=l144 lab=gp6}
T {XGN6: as XGN1} 200 1350 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 260 1300 0 0 {name=XGN6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 200 1260 0 0 {name=l145 lab=p2b}
C {lab_pin.sym} 200 1300 0 0 {name=l146 lab=t6}
C {lab_pin.sym} 200 1340 0 0 {name=l147 lab=gpb6}
C {lab_pin.sym} 320 1300 0 0 {name=l148 lab=gn6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 1300 0 0 {name=XIP6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 1300 0 0 {name=l149 lab=gp6}
C {lab_pin.sym} 560 1300 0 0 {name=l150 lab=gpb6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 1300 0 0 {name=XIN6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 1300 0 0 {name=l151 lab=gn6}
C {lab_pin.sym} 820 1300 0 0 {name=l152 lab=gnb6}
T {MPP6: as MPP1} 980 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1300 0 0 {name=MPP6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1300 0 0 {name=l153 lab=gp6}
C {lab_pin.sym} 1060 1300 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1060 1270 0 0 {name=l155 lab=vrefp}
C {lab_pin.sym} 1060 1330 0 0 {name=l156 lab=h6p}
T {MNP6: as MNP1} 1240 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MNP6 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1300 0 0 {name=l157 lab=gn6}
C {lab_pin.sym} 1320 1300 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1320 1270 0 0 {name=l159 lab=h6p}
C {lab_pin.sym} 1320 1330 0 0 {name=l160 lab=vrefn}
T {MNN6: as MNN1} 1500 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1300 0 0 {name=MNN6 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1300 0 0 {name=l161 lab=gpb6}
C {lab_pin.sym} 1580 1300 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1580 1270 0 0 {name=l163 lab=h6n}
C {lab_pin.sym} 1580 1330 0 0 {name=l164 lab=vrefn}
T {MPN6: as MPN1} 1760 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1300 0 0 {name=MPN6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1300 0 0 {name=l165 lab=gnb6}
C {lab_pin.sym} 1840 1300 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1840 1270 0 0 {name=l167 lab=vrefp}
C {lab_pin.sym} 1840 1330 0 0 {name=l168 lab=h6n}
T {XI2: p2b for the NOR gates and the offset unit} -60 1610 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1560 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1560 0 0 {name=l169 lab=p2}
C {lab_pin.sym} 40 1560 0 0 {name=l170 lab=p2b}
T {XI1: p1b for the offset unit} 200 1610 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 1560 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 220 1560 0 0 {name=l171 lab=p1}
C {lab_pin.sym} 300 1560 0 0 {name=l172 lab=p1b}
T {MOPN: offset unit P: vrefn in p1; 1u into 17.5 fF} 460 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1560 0 0 {name=l173 lab=p1}
C {lab_pin.sym} 540 1560 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 540 1530 0 0 {name=l175 lab=boffp}
C {lab_pin.sym} 540 1590 0 0 {name=l176 lab=vrefn}
T {MOPP: offset unit P: vrefp in p2 (p1, p2 never overlap)} 720 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1560 0 0 {name=MOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1560 0 0 {name=l177 lab=p2b}
C {lab_pin.sym} 800 1560 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 800 1530 0 0 {name=l179 lab=vrefp}
C {lab_pin.sym} 800 1590 0 0 {name=l180 lab=boffp}
T {MONP: offset unit N: vrefp in p1} 980 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1560 0 0 {name=MONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1560 0 0 {name=l181 lab=p1b}
C {lab_pin.sym} 1060 1560 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1060 1530 0 0 {name=l183 lab=vrefp}
C {lab_pin.sym} 1060 1590 0 0 {name=l184 lab=boffn}
T {MONN: offset unit N: vrefn in p2} 1240 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1560 0 0 {name=MONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1560 0 0 {name=l185 lab=p2}
C {lab_pin.sym} 1320 1560 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1320 1530 0 0 {name=l187 lab=boffn}
C {lab_pin.sym} 1320 1590 0 0 {name=l188 lab=vrefn}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=p1}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=p2}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=t1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=t2}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=t3}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=t4}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=t5}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=t6}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vrefp}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=vrefn}
C {opin.sym} -400 -60 0 0 {name=p13 lab=h1p}
C {opin.sym} -400 -40 0 0 {name=p14 lab=h2p}
C {opin.sym} -400 -20 0 0 {name=p15 lab=h3p}
C {opin.sym} -400 0 0 0 {name=p16 lab=h4p}
C {opin.sym} -400 20 0 0 {name=p17 lab=h5p}
C {opin.sym} -400 40 0 0 {name=p18 lab=h6p}
C {opin.sym} -400 60 0 0 {name=p19 lab=boffp}
C {opin.sym} -400 80 0 0 {name=p20 lab=h1n}
C {opin.sym} -400 100 0 0 {name=p21 lab=h2n}
C {opin.sym} -400 120 0 0 {name=p22 lab=h3n}
C {opin.sym} -400 140 0 0 {name=p23 lab=h4n}
C {opin.sym} -400 160 0 0 {name=p24 lab=h5n}
C {opin.sym} -400 180 0 0 {name=p25 lab=h6n}
C {opin.sym} -400 200 0 0 {name=p26 lab=boffn}
T {dacsw: half-unit bottom plates to vrefp or vrefn in p2 by the thermometer bits, interlocked; offset units flip vrefn to vrefp} -400 -400 0 0 0.25 0.25 {}
