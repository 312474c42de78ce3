v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dacsw: plate switches of the six half-units and the offset unit, per side. In p2 hjp goes to vrefp if tj else vrefn, hjn the other way; all off while p2 is low.} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=p1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=p2}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=t1}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=t2}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=t3}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=t4}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=t5}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=t6}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vrefp}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vrefn}
C {opin.sym} -400 -360 0 0 {name=p13 lab=h1p}
C {opin.sym} -400 -340 0 0 {name=p14 lab=h2p}
C {opin.sym} -400 -320 0 0 {name=p15 lab=h3p}
C {opin.sym} -400 -300 0 0 {name=p16 lab=h4p}
C {opin.sym} -400 -280 0 0 {name=p17 lab=h5p}
C {opin.sym} -400 -260 0 0 {name=p18 lab=h6p}
C {opin.sym} -400 -240 0 0 {name=p19 lab=boffp}
C {opin.sym} -400 -220 0 0 {name=p20 lab=h1n}
C {opin.sym} -400 -200 0 0 {name=p21 lab=h2n}
C {opin.sym} -400 -180 0 0 {name=p22 lab=h3n}
C {opin.sym} -400 -160 0 0 {name=p23 lab=h4n}
C {opin.sym} -400 -140 0 0 {name=p24 lab=h5n}
C {opin.sym} -400 -120 0 0 {name=p25 lab=h6n}
C {opin.sym} -400 -100 0 0 {name=p26 lab=boffn}
T {MGPU1: gp = not tj in p2: fast rise turns the vrefp switch off first} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MGPU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=gp1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=t1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MGPD1: source on p2b, so gp can fall only in p2} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MGPD1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=gp1}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=p2b}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=t1}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {MGPK1: holds gp high outside p2 and lifts it at the end of p2} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MGPK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=gp1}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=p2}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {MGND1: gn = p2 and not tj: fast fall turns the vrefn switch off first} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MGND1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=gn1}
C {lab_pin.sym} 1520 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {MGNU1: source on p2, so gn can rise only in p2} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MGNU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=p2}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=gn1}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {MGNK1: holds gn low outside p2} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MGNK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=gn1}
C {lab_pin.sym} 520 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l23 lab=p2b}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=vss}
T {MIPU1: gpb = not gp; slow rise turns the hjn vrefn switch on last} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MIPU1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l26 lab=gpb1}
C {lab_pin.sym} 980 200 0 0 {name=l27 lab=gp1}
C {lab_pin.sym} 1020 200 0 0 {name=l28 lab=vdd}
T {MIPD1: fast fall turns it off first} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MIPD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=gpb1}
C {lab_pin.sym} 1520 230 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l31 lab=gp1}
C {lab_pin.sym} 1520 200 0 0 {name=l32 lab=vss}
T {MINU1: gnb = not gn; fast rise turns the hjn vrefp switch off first} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MINU1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=gnb1}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=gn1}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {MIND1: slow fall turns it on last} 540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MIND1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=gnb1}
C {lab_pin.sym} 520 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l39 lab=gn1}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=vss}
T {MPP1: about 490 ohm at vrefp, equal to the NMOS: the same IR drop for every code} 1040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=vrefp}
C {lab_pin.sym} 1020 430 0 0 {name=l42 lab=h1p}
C {lab_pin.sym} 980 400 0 0 {name=l43 lab=gp1}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=vdd}
T {MNP1: about 500 ohm at vrefn} 1540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNP1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l45 lab=h1p}
C {lab_pin.sym} 1520 430 0 0 {name=l46 lab=vrefn}
C {lab_pin.sym} 1480 400 0 0 {name=l47 lab=gn1}
C {lab_pin.sym} 1520 400 0 0 {name=l48 lab=vss}
T {MNN1: as MNP1} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNN1 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=h1n}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=vrefn}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=gpb1}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {MPN1: as MPP1} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l53 lab=vrefp}
C {lab_pin.sym} 520 630 0 0 {name=l54 lab=h1n}
C {lab_pin.sym} 480 600 0 0 {name=l55 lab=gnb1}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=vdd}
T {MGPU2: as MGPU1} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MGPU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l58 lab=gp2}
C {lab_pin.sym} 980 600 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 1020 600 0 0 {name=l60 lab=vdd}
T {MGPD2: as MGPD1} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MGPD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=gp2}
C {lab_pin.sym} 1520 630 0 0 {name=l62 lab=p2b}
C {lab_pin.sym} 1480 600 0 0 {name=l63 lab=t2}
C {lab_pin.sym} 1520 600 0 0 {name=l64 lab=vss}
T {MGPK2: as MGPK1} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MGPK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l66 lab=gp2}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=p2}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
T {MGND2: as MGND1} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MGND2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l69 lab=gn2}
C {lab_pin.sym} 520 830 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 480 800 0 0 {name=l71 lab=t2}
C {lab_pin.sym} 520 800 0 0 {name=l72 lab=vss}
T {MGNU2: as MGNU1} 1040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MGNU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l73 lab=p2}
C {lab_pin.sym} 1020 830 0 0 {name=l74 lab=gn2}
C {lab_pin.sym} 980 800 0 0 {name=l75 lab=t2}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=vdd}
T {MGNK2: as MGNK1} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MGNK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l77 lab=gn2}
C {lab_pin.sym} 1520 830 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l79 lab=p2b}
C {lab_pin.sym} 1520 800 0 0 {name=l80 lab=vss}
T {MIPU2: as MIPU1} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MIPU2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l82 lab=gpb2}
C {lab_pin.sym} -20 1000 0 0 {name=l83 lab=gp2}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vdd}
T {MIPD2: as MIPD1} 540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MIPD2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l85 lab=gpb2}
C {lab_pin.sym} 520 1030 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=l87 lab=gp2}
C {lab_pin.sym} 520 1000 0 0 {name=l88 lab=vss}
T {MINU2: as MINU1} 1040 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MINU2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1020 1030 0 0 {name=l90 lab=gnb2}
C {lab_pin.sym} 980 1000 0 0 {name=l91 lab=gn2}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=vdd}
T {MIND2: as MIND1} 1540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MIND2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l93 lab=gnb2}
C {lab_pin.sym} 1520 1030 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l95 lab=gn2}
C {lab_pin.sym} 1520 1000 0 0 {name=l96 lab=vss}
T {MPP2: as MPP1} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=vrefp}
C {lab_pin.sym} 20 1230 0 0 {name=l98 lab=h2p}
C {lab_pin.sym} -20 1200 0 0 {name=l99 lab=gp2}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
T {MNP2: as MNP1} 540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNP2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l101 lab=h2p}
C {lab_pin.sym} 520 1230 0 0 {name=l102 lab=vrefn}
C {lab_pin.sym} 480 1200 0 0 {name=l103 lab=gn2}
C {lab_pin.sym} 520 1200 0 0 {name=l104 lab=vss}
T {MNN2: as MNN1} 1040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNN2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 lab=h2n}
C {lab_pin.sym} 1020 1230 0 0 {name=l106 lab=vrefn}
C {lab_pin.sym} 980 1200 0 0 {name=l107 lab=gpb2}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 lab=vss}
T {MPN2: as MPN1} 1540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPN2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l109 lab=vrefp}
C {lab_pin.sym} 1520 1230 0 0 {name=l110 lab=h2n}
C {lab_pin.sym} 1480 1200 0 0 {name=l111 lab=gnb2}
C {lab_pin.sym} 1520 1200 0 0 {name=l112 lab=vdd}
T {MGPU3: as MGPU1} 40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MGPU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1430 0 0 {name=l114 lab=gp3}
C {lab_pin.sym} -20 1400 0 0 {name=l115 lab=t3}
C {lab_pin.sym} 20 1400 0 0 {name=l116 lab=vdd}
T {MGPD3: as MGPD1} 540 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MGPD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l117 lab=gp3}
C {lab_pin.sym} 520 1430 0 0 {name=l118 lab=p2b}
C {lab_pin.sym} 480 1400 0 0 {name=l119 lab=t3}
C {lab_pin.sym} 520 1400 0 0 {name=l120 lab=vss}
T {MGPK3: as MGPK1} 1040 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MGPK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1020 1430 0 0 {name=l122 lab=gp3}
C {lab_pin.sym} 980 1400 0 0 {name=l123 lab=p2}
C {lab_pin.sym} 1020 1400 0 0 {name=l124 lab=vdd}
T {MGND3: as MGND1} 1540 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MGND3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l125 lab=gn3}
C {lab_pin.sym} 1520 1430 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1480 1400 0 0 {name=l127 lab=t3}
C {lab_pin.sym} 1520 1400 0 0 {name=l128 lab=vss}
T {MGNU3: as MGNU1} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MGNU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l129 lab=p2}
C {lab_pin.sym} 20 1630 0 0 {name=l130 lab=gn3}
C {lab_pin.sym} -20 1600 0 0 {name=l131 lab=t3}
C {lab_pin.sym} 20 1600 0 0 {name=l132 lab=vdd}
T {MGNK3: as MGNK1} 540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MGNK3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l133 lab=gn3}
C {lab_pin.sym} 520 1630 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 480 1600 0 0 {name=l135 lab=p2b}
C {lab_pin.sym} 520 1600 0 0 {name=l136 lab=vss}
T {MIPU3: as MIPU1} 1040 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MIPU3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1020 1630 0 0 {name=l138 lab=gpb3}
C {lab_pin.sym} 980 1600 0 0 {name=l139 lab=gp3}
C {lab_pin.sym} 1020 1600 0 0 {name=l140 lab=vdd}
T {MIPD3: as MIPD1} 1540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MIPD3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l141 lab=gpb3}
C {lab_pin.sym} 1520 1630 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l143 lab=gp3}
C {lab_pin.sym} 1520 1600 0 0 {name=l144 lab=vss}
T {MINU3: as MINU1} 40 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MINU3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l146 lab=gnb3}
C {lab_pin.sym} -20 1800 0 0 {name=l147 lab=gn3}
C {lab_pin.sym} 20 1800 0 0 {name=l148 lab=vdd}
T {MIND3: as MIND1} 540 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MIND3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l149 lab=gnb3}
C {lab_pin.sym} 520 1830 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 480 1800 0 0 {name=l151 lab=gn3}
C {lab_pin.sym} 520 1800 0 0 {name=l152 lab=vss}
T {MPP3: as MPP1} 1040 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MPP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l153 lab=vrefp}
C {lab_pin.sym} 1020 1830 0 0 {name=l154 lab=h3p}
C {lab_pin.sym} 980 1800 0 0 {name=l155 lab=gp3}
C {lab_pin.sym} 1020 1800 0 0 {name=l156 lab=vdd}
T {MNP3: as MNP1} 1540 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MNP3 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l157 lab=h3p}
C {lab_pin.sym} 1520 1830 0 0 {name=l158 lab=vrefn}
C {lab_pin.sym} 1480 1800 0 0 {name=l159 lab=gn3}
C {lab_pin.sym} 1520 1800 0 0 {name=l160 lab=vss}
T {MNN3: as MNN1} 40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNN3 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l161 lab=h3n}
C {lab_pin.sym} 20 2030 0 0 {name=l162 lab=vrefn}
C {lab_pin.sym} -20 2000 0 0 {name=l163 lab=gpb3}
C {lab_pin.sym} 20 2000 0 0 {name=l164 lab=vss}
T {MPN3: as MPN1} 540 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MPN3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l165 lab=vrefp}
C {lab_pin.sym} 520 2030 0 0 {name=l166 lab=h3n}
C {lab_pin.sym} 480 2000 0 0 {name=l167 lab=gnb3}
C {lab_pin.sym} 520 2000 0 0 {name=l168 lab=vdd}
T {MGPU4: as MGPU1} 1040 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MGPU4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1020 2030 0 0 {name=l170 lab=gp4}
C {lab_pin.sym} 980 2000 0 0 {name=l171 lab=t4}
C {lab_pin.sym} 1020 2000 0 0 {name=l172 lab=vdd}
T {MGPD4: as MGPD1} 1540 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MGPD4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l173 lab=gp4}
C {lab_pin.sym} 1520 2030 0 0 {name=l174 lab=p2b}
C {lab_pin.sym} 1480 2000 0 0 {name=l175 lab=t4}
C {lab_pin.sym} 1520 2000 0 0 {name=l176 lab=vss}
T {MGPK4: as MGPK1} 40 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MGPK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l178 lab=gp4}
C {lab_pin.sym} -20 2200 0 0 {name=l179 lab=p2}
C {lab_pin.sym} 20 2200 0 0 {name=l180 lab=vdd}
T {MGND4: as MGND1} 540 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MGND4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l181 lab=gn4}
C {lab_pin.sym} 520 2230 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 480 2200 0 0 {name=l183 lab=t4}
C {lab_pin.sym} 520 2200 0 0 {name=l184 lab=vss}
T {MGNU4: as MGNU1} 1040 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2200 0 0 {name=MGNU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l185 lab=p2}
C {lab_pin.sym} 1020 2230 0 0 {name=l186 lab=gn4}
C {lab_pin.sym} 980 2200 0 0 {name=l187 lab=t4}
C {lab_pin.sym} 1020 2200 0 0 {name=l188 lab=vdd}
T {MGNK4: as MGNK1} 1540 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MGNK4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=l189 lab=gn4}
C {lab_pin.sym} 1520 2230 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1480 2200 0 0 {name=l191 lab=p2b}
C {lab_pin.sym} 1520 2200 0 0 {name=l192 lab=vss}
T {MIPU4: as MIPU1} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MIPU4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l194 lab=gpb4}
C {lab_pin.sym} -20 2400 0 0 {name=l195 lab=gp4}
C {lab_pin.sym} 20 2400 0 0 {name=l196 lab=vdd}
T {MIPD4: as MIPD1} 540 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=MIPD4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l197 lab=gpb4}
C {lab_pin.sym} 520 2430 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 480 2400 0 0 {name=l199 lab=gp4}
C {lab_pin.sym} 520 2400 0 0 {name=l200 lab=vss}
T {MINU4: as MINU1} 1040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MINU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1020 2430 0 0 {name=l202 lab=gnb4}
C {lab_pin.sym} 980 2400 0 0 {name=l203 lab=gn4}
C {lab_pin.sym} 1020 2400 0 0 {name=l204 lab=vdd}
T {MIND4: as MIND1} 1540 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MIND4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l205 lab=gnb4}
C {lab_pin.sym} 1520 2430 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1480 2400 0 0 {name=l207 lab=gn4}
C {lab_pin.sym} 1520 2400 0 0 {name=l208 lab=vss}
T {MPP4: as MPP1} 40 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPP4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l209 lab=vrefp}
C {lab_pin.sym} 20 2630 0 0 {name=l210 lab=h4p}
C {lab_pin.sym} -20 2600 0 0 {name=l211 lab=gp4}
C {lab_pin.sym} 20 2600 0 0 {name=l212 lab=vdd}
T {MNP4: as MNP1} 540 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=MNP4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l213 lab=h4p}
C {lab_pin.sym} 520 2630 0 0 {name=l214 lab=vrefn}
C {lab_pin.sym} 480 2600 0 0 {name=l215 lab=gn4}
C {lab_pin.sym} 520 2600 0 0 {name=l216 lab=vss}
T {MNN4: as MNN1} 1040 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2600 0 0 {name=MNN4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l217 lab=h4n}
C {lab_pin.sym} 1020 2630 0 0 {name=l218 lab=vrefn}
C {lab_pin.sym} 980 2600 0 0 {name=l219 lab=gpb4}
C {lab_pin.sym} 1020 2600 0 0 {name=l220 lab=vss}
T {MPN4: as MPN1} 1540 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=MPN4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l221 lab=vrefp}
C {lab_pin.sym} 1520 2630 0 0 {name=l222 lab=h4n}
C {lab_pin.sym} 1480 2600 0 0 {name=l223 lab=gnb4}
C {lab_pin.sym} 1520 2600 0 0 {name=l224 lab=vdd}
T {MGPU5: as MGPU1} 40 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MGPU5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 2830 0 0 {name=l226 lab=gp5}
C {lab_pin.sym} -20 2800 0 0 {name=l227 lab=t5}
C {lab_pin.sym} 20 2800 0 0 {name=l228 lab=vdd}
T {MGPD5: as MGPD1} 540 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2800 0 0 {name=MGPD5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2770 0 0 {name=l229 lab=gp5}
C {lab_pin.sym} 520 2830 0 0 {name=l230 lab=p2b}
C {lab_pin.sym} 480 2800 0 0 {name=l231 lab=t5}
C {lab_pin.sym} 520 2800 0 0 {name=l232 lab=vss}
T {MGPK5: as MGPK1} 1040 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2800 0 0 {name=MGPK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1020 2830 0 0 {name=l234 lab=gp5}
C {lab_pin.sym} 980 2800 0 0 {name=l235 lab=p2}
C {lab_pin.sym} 1020 2800 0 0 {name=l236 lab=vdd}
T {MGND5: as MGND1} 1540 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=MGND5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 0 {name=l237 lab=gn5}
C {lab_pin.sym} 1520 2830 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1480 2800 0 0 {name=l239 lab=t5}
C {lab_pin.sym} 1520 2800 0 0 {name=l240 lab=vss}
T {MGNU5: as MGNU1} 40 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MGNU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l241 lab=p2}
C {lab_pin.sym} 20 3030 0 0 {name=l242 lab=gn5}
C {lab_pin.sym} -20 3000 0 0 {name=l243 lab=t5}
C {lab_pin.sym} 20 3000 0 0 {name=l244 lab=vdd}
T {MGNK5: as MGNK1} 540 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3000 0 0 {name=MGNK5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=l245 lab=gn5}
C {lab_pin.sym} 520 3030 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 480 3000 0 0 {name=l247 lab=p2b}
C {lab_pin.sym} 520 3000 0 0 {name=l248 lab=vss}
T {MIPU5: as MIPU1} 1040 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3000 0 0 {name=MIPU5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1020 3030 0 0 {name=l250 lab=gpb5}
C {lab_pin.sym} 980 3000 0 0 {name=l251 lab=gp5}
C {lab_pin.sym} 1020 3000 0 0 {name=l252 lab=vdd}
T {MIPD5: as MIPD1} 1540 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=MIPD5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 0 {name=l253 lab=gpb5}
C {lab_pin.sym} 1520 3030 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1480 3000 0 0 {name=l255 lab=gp5}
C {lab_pin.sym} 1520 3000 0 0 {name=l256 lab=vss}
T {MINU5: as MINU1} 40 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MINU5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 20 3230 0 0 {name=l258 lab=gnb5}
C {lab_pin.sym} -20 3200 0 0 {name=l259 lab=gn5}
C {lab_pin.sym} 20 3200 0 0 {name=l260 lab=vdd}
T {MIND5: as MIND1} 540 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3200 0 0 {name=MIND5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l261 lab=gnb5}
C {lab_pin.sym} 520 3230 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 480 3200 0 0 {name=l263 lab=gn5}
C {lab_pin.sym} 520 3200 0 0 {name=l264 lab=vss}
T {MPP5: as MPP1} 1040 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=MPP5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=l265 lab=vrefp}
C {lab_pin.sym} 1020 3230 0 0 {name=l266 lab=h5p}
C {lab_pin.sym} 980 3200 0 0 {name=l267 lab=gp5}
C {lab_pin.sym} 1020 3200 0 0 {name=l268 lab=vdd}
T {MNP5: as MNP1} 1540 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=MNP5 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=l269 lab=h5p}
C {lab_pin.sym} 1520 3230 0 0 {name=l270 lab=vrefn}
C {lab_pin.sym} 1480 3200 0 0 {name=l271 lab=gn5}
C {lab_pin.sym} 1520 3200 0 0 {name=l272 lab=vss}
T {MNN5: as MNN1} 40 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MNN5 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l273 lab=h5n}
C {lab_pin.sym} 20 3430 0 0 {name=l274 lab=vrefn}
C {lab_pin.sym} -20 3400 0 0 {name=l275 lab=gpb5}
C {lab_pin.sym} 20 3400 0 0 {name=l276 lab=vss}
T {MPN5: as MPN1} 540 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3400 0 0 {name=MPN5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 3370 0 0 {name=l277 lab=vrefp}
C {lab_pin.sym} 520 3430 0 0 {name=l278 lab=h5n}
C {lab_pin.sym} 480 3400 0 0 {name=l279 lab=gnb5}
C {lab_pin.sym} 520 3400 0 0 {name=l280 lab=vdd}
T {MGPU6: as MGPU1} 1040 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3400 0 0 {name=MGPU6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1020 3430 0 0 {name=l282 lab=gp6}
C {lab_pin.sym} 980 3400 0 0 {name=l283 lab=t6}
C {lab_pin.sym} 1020 3400 0 0 {name=l284 lab=vdd}
T {MGPD6: as MGPD1} 1540 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3400 0 0 {name=MGPD6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3370 0 0 {name=l285 lab=gp6}
C {lab_pin.sym} 1520 3430 0 0 {name=l286 lab=p2b}
C {lab_pin.sym} 1480 3400 0 0 {name=l287 lab=t6}
C {lab_pin.sym} 1520 3400 0 0 {name=l288 lab=vss}
T {MGPK6: as MGPK1} 40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MGPK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 20 3630 0 0 {name=l290 lab=gp6}
C {lab_pin.sym} -20 3600 0 0 {name=l291 lab=p2}
C {lab_pin.sym} 20 3600 0 0 {name=l292 lab=vdd}
T {MGND6: as MGND1} 540 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3600 0 0 {name=MGND6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3570 0 0 {name=l293 lab=gn6}
C {lab_pin.sym} 520 3630 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 480 3600 0 0 {name=l295 lab=t6}
C {lab_pin.sym} 520 3600 0 0 {name=l296 lab=vss}
T {MGNU6: as MGNU1} 1040 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3600 0 0 {name=MGNU6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3570 0 0 {name=l297 lab=p2}
C {lab_pin.sym} 1020 3630 0 0 {name=l298 lab=gn6}
C {lab_pin.sym} 980 3600 0 0 {name=l299 lab=t6}
C {lab_pin.sym} 1020 3600 0 0 {name=l300 lab=vdd}
T {MGNK6: as MGNK1} 1540 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=MGNK6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 0 {name=l301 lab=gn6}
C {lab_pin.sym} 1520 3630 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 1480 3600 0 0 {name=l303 lab=p2b}
C {lab_pin.sym} 1520 3600 0 0 {name=l304 lab=vss}
T {MIPU6: as MIPU1} 40 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MIPU6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 20 3830 0 0 {name=l306 lab=gpb6}
C {lab_pin.sym} -20 3800 0 0 {name=l307 lab=gp6}
C {lab_pin.sym} 20 3800 0 0 {name=l308 lab=vdd}
T {MIPD6: as MIPD1} 540 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3800 0 0 {name=MIPD6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3770 0 0 {name=l309 lab=gpb6}
C {lab_pin.sym} 520 3830 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 480 3800 0 0 {name=l311 lab=gp6}
C {lab_pin.sym} 520 3800 0 0 {name=l312 lab=vss}
T {MINU6: as MINU1} 1040 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3800 0 0 {name=MINU6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1020 3830 0 0 {name=l314 lab=gnb6}
C {lab_pin.sym} 980 3800 0 0 {name=l315 lab=gn6}
C {lab_pin.sym} 1020 3800 0 0 {name=l316 lab=vdd}
T {MIND6: as MIND1} 1540 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3800 0 0 {name=MIND6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3770 0 0 {name=l317 lab=gnb6}
C {lab_pin.sym} 1520 3830 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1480 3800 0 0 {name=l319 lab=gn6}
C {lab_pin.sym} 1520 3800 0 0 {name=l320 lab=vss}
T {MPP6: as MPP1} 40 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPP6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l321 lab=vrefp}
C {lab_pin.sym} 20 4030 0 0 {name=l322 lab=h6p}
C {lab_pin.sym} -20 4000 0 0 {name=l323 lab=gp6}
C {lab_pin.sym} 20 4000 0 0 {name=l324 lab=vdd}
T {MNP6: as MNP1} 540 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4000 0 0 {name=MNP6 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=l325 lab=h6p}
C {lab_pin.sym} 520 4030 0 0 {name=l326 lab=vrefn}
C {lab_pin.sym} 480 4000 0 0 {name=l327 lab=gn6}
C {lab_pin.sym} 520 4000 0 0 {name=l328 lab=vss}
T {MNN6: as MNN1} 1040 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4000 0 0 {name=MNN6 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=l329 lab=h6n}
C {lab_pin.sym} 1020 4030 0 0 {name=l330 lab=vrefn}
C {lab_pin.sym} 980 4000 0 0 {name=l331 lab=gpb6}
C {lab_pin.sym} 1020 4000 0 0 {name=l332 lab=vss}
T {MPN6: as MPN1} 1540 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4000 0 0 {name=MPN6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=l333 lab=vrefp}
C {lab_pin.sym} 1520 4030 0 0 {name=l334 lab=h6n}
C {lab_pin.sym} 1480 4000 0 0 {name=l335 lab=gnb6}
C {lab_pin.sym} 1520 4000 0 0 {name=l336 lab=vdd}
T {MI2P: p2b inverter} 40 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MI2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 20 4230 0 0 {name=l338 lab=p2b}
C {lab_pin.sym} -20 4200 0 0 {name=l339 lab=p2}
C {lab_pin.sym} 20 4200 0 0 {name=l340 lab=vdd}
T {MI2N: wide: p2b is the source rail of the six gp pull-downs} 540 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4200 0 0 {name=MI2N l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4170 0 0 {name=l341 lab=p2b}
C {lab_pin.sym} 520 4230 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 480 4200 0 0 {name=l343 lab=p2}
C {lab_pin.sym} 520 4200 0 0 {name=l344 lab=vss}
T {MI1P: p1b inverter, one gate load} 1040 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4200 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4170 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1020 4230 0 0 {name=l346 lab=p1b}
C {lab_pin.sym} 980 4200 0 0 {name=l347 lab=p1}
C {lab_pin.sym} 1020 4200 0 0 {name=l348 lab=vdd}
T {MI1N: p1b inverter} 1540 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4200 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4170 0 0 {name=l349 lab=p1b}
C {lab_pin.sym} 1520 4230 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 1480 4200 0 0 {name=l351 lab=p1}
C {lab_pin.sym} 1520 4200 0 0 {name=l352 lab=vss}
T {MOPN: offset unit (17.5 fF) to vrefn in p1} 40 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MOPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 0 {name=l353 lab=boffp}
C {lab_pin.sym} 20 4430 0 0 {name=l354 lab=vrefn}
C {lab_pin.sym} -20 4400 0 0 {name=l355 lab=p1}
C {lab_pin.sym} 20 4400 0 0 {name=l356 lab=vss}
T {MOPP: to vrefp in p2} 540 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 4400 0 0 {name=MOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 4370 0 0 {name=l357 lab=vrefp}
C {lab_pin.sym} 520 4430 0 0 {name=l358 lab=boffp}
C {lab_pin.sym} 480 4400 0 0 {name=l359 lab=p2b}
C {lab_pin.sym} 520 4400 0 0 {name=l360 lab=vdd}
T {MONP: negative side mirrored: vrefp in p1} 1040 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4400 0 0 {name=MONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4370 0 0 {name=l361 lab=vrefp}
C {lab_pin.sym} 1020 4430 0 0 {name=l362 lab=boffn}
C {lab_pin.sym} 980 4400 0 0 {name=l363 lab=p1b}
C {lab_pin.sym} 1020 4400 0 0 {name=l364 lab=vdd}
T {MONN: vrefn in p2} 1540 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4400 0 0 {name=MONN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4370 0 0 {name=l365 lab=boffn}
C {lab_pin.sym} 1520 4430 0 0 {name=l366 lab=vrefn}
C {lab_pin.sym} 1480 4400 0 0 {name=l367 lab=p2}
C {lab_pin.sym} 1520 4400 0 0 {name=l368 lab=vss}
