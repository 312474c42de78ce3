v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bdcin: the sampling network of one bdc alone, a dummy load for the last stage's output.} -400 -700 0 0 0.2 0.2 {}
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
