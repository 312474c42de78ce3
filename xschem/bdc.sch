v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bdc: bit-decision comparator. t = 1 when (inp - inn) > (tp - tn) at the fall of p1e; t is held from one strobe to the next.} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=tp}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=tn}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vrefn}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=p1b}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=p1e}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=stbb}
C {opin.sym} -400 -380 0 0 {name=p12 lab=t}
T {RB: about 5 kohm into the p1b gates: the tap NMOS gates then ride the strobe kick with the plates, which keeps the kick common mode whatever drives p1b} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p1b}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=p1bi}
T {MNIP: input TG, NMOS half: 2u so the plate follows the previous stage's ramp closely; at 0.5u its level-dependent lag droops the held residue after the stop (p-p overshoot 8.8 against 3.0 mV)} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 520 30 0 0 {name=l4 lab=inp}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=p1}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
T {MPIP: PMOS half, twice the NMOS width} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 1020 30 0 0 {name=l8 lab=bp}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=p1bi}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=vdd}
T {MNIN: mirror of MNIP} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l11 lab=bn}
C {lab_pin.sym} 1520 30 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 1520 0 0 0 {name=l14 lab=vss}
T {MPIN: mirror of MPIP} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=bn}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=p1bi}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vdd}
T {MNTP: tap TG, on while p1 is low: settles 0.3 ns before the strobe} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l19 lab=bp}
C {lab_pin.sym} 520 230 0 0 {name=l20 lab=tp}
C {lab_pin.sym} 480 200 0 0 {name=l21 lab=p1bi}
C {lab_pin.sym} 520 200 0 0 {name=l22 lab=vss}
T {MPTP: 3x the NMOS: near-equal conductance over the taps (0.44..0.76 V)} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPTP l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l23 lab=tp}
C {lab_pin.sym} 1020 230 0 0 {name=l24 lab=bp}
C {lab_pin.sym} 980 200 0 0 {name=l25 lab=p1}
C {lab_pin.sym} 1020 200 0 0 {name=l26 lab=vdd}
T {MNTN: mirror of MNTP} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MNTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l27 lab=bn}
C {lab_pin.sym} 1520 230 0 0 {name=l28 lab=tn}
C {lab_pin.sym} 1480 200 0 0 {name=l29 lab=p1bi}
C {lab_pin.sym} 1520 200 0 0 {name=l30 lab=vss}
T {MPTN: mirror of MPTP} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPTN l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l31 lab=tn}
C {lab_pin.sym} 20 430 0 0 {name=l32 lab=bn}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=p1}
C {lab_pin.sym} 20 400 0 0 {name=l34 lab=vdd}
T {CP: 20 fF; top plate on the input pair gate} 540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CP model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l35 lab=xp}
C {lab_pin.sym} 500 430 0 0 {name=l36 lab=bp}
T {CN: mirror of CP} 1040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CN model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 1000 430 0 0 {name=l38 lab=bn}
T {MRP: top plate to vrefn in p1e: small for low charge} 1540 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 1520 430 0 0 {name=l40 lab=vrefn}
C {lab_pin.sym} 1480 400 0 0 {name=l41 lab=p1e}
C {lab_pin.sym} 1520 400 0 0 {name=l42 lab=vss}
T {MRN: mirror of MRP} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=xn}
C {lab_pin.sym} 20 630 0 0 {name=l44 lab=vrefn}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=p1e}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
T {MT: tail switch: wide so the pair integrates fast} 540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 480 600 0 0 {name=l49 lab=stbb}
C {lab_pin.sym} 520 600 0 0 {name=l50 lab=vdd}
T {M1: input pair: 0.6 um2 for 4 mV pair sigma against gate load on 20 fF} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M1 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1020 630 0 0 {name=l52 lab=dp}
C {lab_pin.sym} 980 600 0 0 {name=l53 lab=xp}
C {lab_pin.sym} 1020 600 0 0 {name=l54 lab=vdd}
T {M2: mirror of M1, own instance for its own mismatch draw} 1540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M2 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1520 630 0 0 {name=l56 lab=dn}
C {lab_pin.sym} 1480 600 0 0 {name=l57 lab=xn}
C {lab_pin.sym} 1520 600 0 0 {name=l58 lab=vdd}
T {M3: cross-coupled PMOS} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l59 lab=dp}
C {lab_pin.sym} 20 830 0 0 {name=l60 lab=op}
C {lab_pin.sym} -20 800 0 0 {name=l61 lab=on}
C {lab_pin.sym} 20 800 0 0 {name=l62 lab=vdd}
T {M4: mirror of M3} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l63 lab=dn}
C {lab_pin.sym} 520 830 0 0 {name=l64 lab=on}
C {lab_pin.sym} 480 800 0 0 {name=l65 lab=op}
C {lab_pin.sym} 520 800 0 0 {name=l66 lab=vdd}
T {M5: cross-coupled NMOS, L 0.15 for matching} 1040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M5 l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l67 lab=op}
C {lab_pin.sym} 1020 830 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l69 lab=on}
C {lab_pin.sym} 1020 800 0 0 {name=l70 lab=vss}
T {M6: mirror of M5} 1540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M6 l=0.15u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l71 lab=on}
C {lab_pin.sym} 1520 830 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l73 lab=op}
C {lab_pin.sym} 1520 800 0 0 {name=l74 lab=vss}
T {M7: reset while stbb is high} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l75 lab=op}
C {lab_pin.sym} 20 1030 0 0 {name=l76 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l77 lab=stbb}
C {lab_pin.sym} 20 1000 0 0 {name=l78 lab=vss}
T {M8: mirror of M7} 540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l79 lab=on}
C {lab_pin.sym} 520 1030 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 480 1000 0 0 {name=l81 lab=stbb}
C {lab_pin.sym} 520 1000 0 0 {name=l82 lab=vss}
T {MWT: writes t = 0; equal to MWB so op and on see the same load} 1040 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MWT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l83 lab=t}
C {lab_pin.sym} 1020 1030 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 980 1000 0 0 {name=l85 lab=on}
C {lab_pin.sym} 1020 1000 0 0 {name=l86 lab=vss}
T {MWB: writes t = 1 through tb} 1540 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MWB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l87 lab=tb}
C {lab_pin.sym} 1520 1030 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l89 lab=op}
C {lab_pin.sym} 1520 1000 0 0 {name=l90 lab=vss}
T {MHT: drives t high; narrow enough for MWT to win quickly} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MHT l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l92 lab=t}
C {lab_pin.sym} -20 1200 0 0 {name=l93 lab=tb}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=vdd}
T {MHB: holds tb high while t = 0} 540 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 520 1230 0 0 {name=l96 lab=tb}
C {lab_pin.sym} 480 1200 0 0 {name=l97 lab=t}
C {lab_pin.sym} 520 1200 0 0 {name=l98 lab=vdd}
