v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bdc: bit-decision comparator. Samples inp/inn on two 20 fF caps (tops on vrefn, p1e falls first = sampling instant), flips the bottoms to the ladder taps tp/tn when p1 falls (p2 is not used inside), a PMOS-input StrongARM strobed by stb compares the tops, a NOR SR latch holds t. t = 1 when (inp - inn) > (tp - tn).} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=tp}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=tn}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vrefn}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=p1e}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=p2}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=stb}
C {opin.sym} -400 -380 0 0 {name=p12 lab=t}
T {MP1B: p1 complement for the four TGs} 40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=p1b}
C {lab_pin.sym} -20 -460 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 20 -460 0 0 {name=l4 lab=vdd}
T {MN1B: half the PMOS width, balanced edges} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l5 lab=p1b}
C {lab_pin.sym} 20 -310 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -340 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 20 -340 0 0 {name=l8 lab=vss}
T {MPSB: stb complement: restores the reset within 0.1 ns of stb falling} 540 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -460 0 0 {name=MPSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -490 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 520 -430 0 0 {name=l10 lab=stbb}
C {lab_pin.sym} 480 -460 0 0 {name=l11 lab=stb}
C {lab_pin.sym} 520 -460 0 0 {name=l12 lab=vdd}
T {MNSB: wide: its fall turns the tail on, so it is in the decision time} 540 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=MNSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l13 lab=stbb}
C {lab_pin.sym} 520 -310 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 480 -340 0 0 {name=l15 lab=stb}
C {lab_pin.sym} 520 -340 0 0 {name=l16 lab=vss}
T {MNIP: input TG, NMOS half: tau with MRP about 50 ps, near the MDAC network} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=bp}
C {lab_pin.sym} -20 0 0 0 {name=l19 lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vss}
T {MPIP: PMOS half, twice the NMOS width} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 270 30 0 0 {name=l22 lab=bp}
C {lab_pin.sym} 230 0 0 0 {name=l23 lab=p1b}
C {lab_pin.sym} 270 0 0 0 {name=l24 lab=vdd}
T {MNIN: mirror of MNIP} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 520 30 0 0 {name=l26 lab=bn}
C {lab_pin.sym} 480 0 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=vss}
T {MPIN: mirror of MPIP} 790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 770 30 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 730 0 0 0 {name=l31 lab=p1b}
C {lab_pin.sym} 770 0 0 0 {name=l32 lab=vdd}
T {MNTP: tap TG on while p1 is low: 0.3 ns to settle before stb; wide, so the StrongARM kick meets low, near-equal plate impedances} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 1020 30 0 0 {name=l34 lab=bp}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=p1b}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=vss}
T {MPTP: PMOS half, 3x the NMOS: TG conductance near-symmetric about 0.6 V (taps 0.44..0.76 V)} 1290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=MPTP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l37 lab=tp}
C {lab_pin.sym} 1270 30 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 1230 0 0 0 {name=l39 lab=p1}
C {lab_pin.sym} 1270 0 0 0 {name=l40 lab=vdd}
T {MNTN: mirror of MNTP} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=tn}
C {lab_pin.sym} 1520 30 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 1480 0 0 0 {name=l43 lab=p1b}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=vss}
T {MPTN: mirror of MPTP} 1790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MPTN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l45 lab=tn}
C {lab_pin.sym} 1770 30 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 1730 0 0 0 {name=l47 lab=p1}
C {lab_pin.sym} 1770 0 0 0 {name=l48 lab=vdd}
T {CP: 20 fF (1.5 fF/um2 x 13 um2 + perimeter); top plate on the StrongARM gate} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CP model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l49 lab=xp}
C {lab_pin.sym} 0 330 0 0 {name=l50 lab=bp}
T {CN: 20 fF, mirror of CP; the MDAC budget counts 20 fF per side} 540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CN model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l51 lab=xn}
C {lab_pin.sym} 500 330 0 0 {name=l52 lab=bn}
T {MRP: top plate to vrefn in p1e: small for low charge; 0.73 V drive} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 1020 330 0 0 {name=l54 lab=vrefn}
C {lab_pin.sym} 980 300 0 0 {name=l55 lab=p1e}
C {lab_pin.sym} 1020 300 0 0 {name=l56 lab=vss}
T {MRN: mirror of MRP} 1540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l57 lab=xn}
C {lab_pin.sym} 1520 330 0 0 {name=l58 lab=vrefn}
C {lab_pin.sym} 1480 300 0 0 {name=l59 lab=p1e}
C {lab_pin.sym} 1520 300 0 0 {name=l60 lab=vss}
T {MT: tail switch: wide so the tail sits near VDD and the pair integrates fast} 740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 720 530 0 0 {name=l62 lab=tail}
C {lab_pin.sym} 680 500 0 0 {name=l63 lab=stbb}
C {lab_pin.sym} 720 500 0 0 {name=l64 lab=vdd}
T {M1: input pair: W x L sets Vt mismatch (2.2 mV um per device) against gate load on 20 fF} 440 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M1 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 420 730 0 0 {name=l66 lab=dp}
C {lab_pin.sym} 380 700 0 0 {name=l67 lab=xp}
C {lab_pin.sym} 420 700 0 0 {name=l68 lab=vdd}
T {M2: mirror of M1, separate instance for its own mismatch draw} 1040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M2 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 1020 730 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 980 700 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 1020 700 0 0 {name=l72 lab=vdd}
T {M3: cross-coupled PMOS: regeneration gain} 440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l73 lab=dp}
C {lab_pin.sym} 420 930 0 0 {name=l74 lab=op}
C {lab_pin.sym} 380 900 0 0 {name=l75 lab=on}
C {lab_pin.sym} 420 900 0 0 {name=l76 lab=vdd}
T {M4: mirror of M3} 1040 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 1020 930 0 0 {name=l78 lab=on}
C {lab_pin.sym} 980 900 0 0 {name=l79 lab=op}
C {lab_pin.sym} 1020 900 0 0 {name=l80 lab=vdd}
T {M5: cross-coupled NMOS: regeneration and rail-to-rail outputs} 440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M5 l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l81 lab=op}
C {lab_pin.sym} 420 1130 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l83 lab=on}
C {lab_pin.sym} 420 1100 0 0 {name=l84 lab=vss}
T {M6: mirror of M5} 1040 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=M6 l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 0 {name=l85 lab=on}
C {lab_pin.sym} 1020 1130 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 980 1100 0 0 {name=l87 lab=op}
C {lab_pin.sym} 1020 1100 0 0 {name=l88 lab=vss}
T {M7: reset op to vss while stb is low} 140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l89 lab=op}
C {lab_pin.sym} 120 1130 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 80 1100 0 0 {name=l91 lab=stbb}
C {lab_pin.sym} 120 1100 0 0 {name=l92 lab=vss}
T {M8: reset on to vss while stb is low} 1340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l93 lab=on}
C {lab_pin.sym} 1320 1130 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l95 lab=stbb}
C {lab_pin.sym} 1320 1100 0 0 {name=l96 lab=vss}
T {ML1: tb = NOR(op, t): outer PMOS on the StrongARM output} 40 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l98 lab=la}
C {lab_pin.sym} -20 1300 0 0 {name=l99 lab=op}
C {lab_pin.sym} 20 1300 0 0 {name=l100 lab=vdd}
T {ML2: inner PMOS on the late input} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1450 0 0 {name=ML2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 0 {name=l101 lab=la}
C {lab_pin.sym} 20 1480 0 0 {name=l102 lab=tb}
C {lab_pin.sym} -20 1450 0 0 {name=l103 lab=t}
C {lab_pin.sym} 20 1450 0 0 {name=l104 lab=vdd}
T {ML3: op high sets tb low} 340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l105 lab=tb}
C {lab_pin.sym} 320 1630 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l107 lab=op}
C {lab_pin.sym} 320 1600 0 0 {name=l108 lab=vss}
T {ML4: feedback hold} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l109 lab=tb}
C {lab_pin.sym} 20 1630 0 0 {name=l110 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l111 lab=t}
C {lab_pin.sym} 20 1600 0 0 {name=l112 lab=vss}
T {ML5: t = NOR(on, tb): outer PMOS on the StrongARM output; drives t and its 10 fF} 840 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=ML5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 820 1330 0 0 {name=l114 lab=lb}
C {lab_pin.sym} 780 1300 0 0 {name=l115 lab=on}
C {lab_pin.sym} 820 1300 0 0 {name=l116 lab=vdd}
T {ML6: inner PMOS on the late input} 840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1450 0 0 {name=ML6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1420 0 0 {name=l117 lab=lb}
C {lab_pin.sym} 820 1480 0 0 {name=l118 lab=t}
C {lab_pin.sym} 780 1450 0 0 {name=l119 lab=tb}
C {lab_pin.sym} 820 1450 0 0 {name=l120 lab=vdd}
T {ML7: on high sets t low} 1140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l121 lab=t}
C {lab_pin.sym} 1120 1630 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1080 1600 0 0 {name=l123 lab=on}
C {lab_pin.sym} 1120 1600 0 0 {name=l124 lab=vss}
T {ML8: feedback hold} 840 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l125 lab=t}
C {lab_pin.sym} 820 1630 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 780 1600 0 0 {name=l127 lab=tb}
C {lab_pin.sym} 820 1600 0 0 {name=l128 lab=vss}
