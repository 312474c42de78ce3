v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ladder: 16 x 500 ohm rppd from vrefn (0.35 V) to vrefp (0.85 V), 31.25 mV a step, 62.5 uA; tpk is k steps above the middle tap t0 (0.6 V), tnk k steps below; 2 pF cmim to vss on each used tap.} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
C {opin.sym} -400 -540 0 0 {name=p4 lab=tp5}
C {opin.sym} -400 -520 0 0 {name=p5 lab=tp4}
C {opin.sym} -400 -500 0 0 {name=p6 lab=tp3}
C {opin.sym} -400 -480 0 0 {name=p7 lab=tp1}
C {opin.sym} -400 -460 0 0 {name=p8 lab=t0}
C {opin.sym} -400 -440 0 0 {name=p9 lab=tn1}
C {opin.sym} -400 -420 0 0 {name=p10 lab=tn3}
C {opin.sym} -400 -400 0 0 {name=p11 lab=tn4}
C {opin.sym} -400 -380 0 0 {name=p12 lab=tn5}
T {R1: 500 ohm: 70 ohm heads + 260 ohm/sq x 3.59/2.006 sq; w = 2u for 0.6 % matching} 40 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -960 0 0 {name=R1 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -990 0 0 {name=l1 lab=vrefn}
C {lab_pin.sym} 0 -930 0 0 {name=l2 lab=tn7}
T {R2: same as R1} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -840 0 0 {name=R2 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -870 0 0 {name=l3 lab=tn7}
C {lab_pin.sym} 0 -810 0 0 {name=l4 lab=tn6}
T {R3: same as R1} 40 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R3 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -750 0 0 {name=l5 lab=tn6}
C {lab_pin.sym} 0 -690 0 0 {name=l6 lab=tn5}
T {R4: same as R1} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R4 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l7 lab=tn5}
C {lab_pin.sym} 0 -570 0 0 {name=l8 lab=tn4}
T {R5: same as R1} 40 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R5 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -510 0 0 {name=l9 lab=tn4}
C {lab_pin.sym} 0 -450 0 0 {name=l10 lab=tn3}
T {R6: same as R1} 40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R6 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -390 0 0 {name=l11 lab=tn3}
C {lab_pin.sym} 0 -330 0 0 {name=l12 lab=tn2}
T {R7: same as R1} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R7 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l13 lab=tn2}
C {lab_pin.sym} 0 -210 0 0 {name=l14 lab=tn1}
T {R8: same as R1} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R8 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 0 {name=l15 lab=tn1}
C {lab_pin.sym} 0 -90 0 0 {name=l16 lab=t0}
T {R9: same as R1} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R9 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l17 lab=t0}
C {lab_pin.sym} 0 30 0 0 {name=l18 lab=tp1}
T {R10: same as R1} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R10 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l19 lab=tp1}
C {lab_pin.sym} 0 150 0 0 {name=l20 lab=tp2}
T {R11: same as R1} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R11 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l21 lab=tp2}
C {lab_pin.sym} 0 270 0 0 {name=l22 lab=tp3}
T {R12: same as R1} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R12 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l23 lab=tp3}
C {lab_pin.sym} 0 390 0 0 {name=l24 lab=tp4}
T {R13: same as R1} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R13 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l25 lab=tp4}
C {lab_pin.sym} 0 510 0 0 {name=l26 lab=tp5}
T {R14: same as R1} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R14 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l27 lab=tp5}
C {lab_pin.sym} 0 630 0 0 {name=l28 lab=tp6}
T {R15: same as R1} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=R15 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l29 lab=tp6}
C {lab_pin.sym} 0 750 0 0 {name=l30 lab=tp7}
T {R16: same as R1} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=R16 w=2u l=3.59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=l31 lab=tp7}
C {lab_pin.sym} 0 870 0 0 {name=l32 lab=vrefp}
T {Ctn5: 2 pF: holds the tap against bdc kicks (36.5 um square, 1.5 fF/um2)} 740 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -660 0 0 {name=Ctn5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -690 0 0 {name=l33 lab=tn5}
C {lab_pin.sym} 700 -630 0 0 {name=l34 lab=vss}
T {Ctn4: same as the first tap cap} 740 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -540 0 0 {name=Ctn4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -570 0 0 {name=l35 lab=tn4}
C {lab_pin.sym} 700 -510 0 0 {name=l36 lab=vss}
T {Ctn3: same as the first tap cap} 740 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -420 0 0 {name=Ctn3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -450 0 0 {name=l37 lab=tn3}
C {lab_pin.sym} 700 -390 0 0 {name=l38 lab=vss}
T {Ctn1: same as the first tap cap} 740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -180 0 0 {name=Ctn1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -210 0 0 {name=l39 lab=tn1}
C {lab_pin.sym} 700 -150 0 0 {name=l40 lab=vss}
T {Ct0: same as the first tap cap} 740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=Ct0 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l41 lab=t0}
C {lab_pin.sym} 700 -30 0 0 {name=l42 lab=vss}
T {Ctp1: same as the first tap cap} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=Ctp1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l43 lab=tp1}
C {lab_pin.sym} 700 90 0 0 {name=l44 lab=vss}
T {Ctp3: same as the first tap cap} 740 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=Ctp3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l45 lab=tp3}
C {lab_pin.sym} 700 330 0 0 {name=l46 lab=vss}
T {Ctp4: same as the first tap cap} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 420 0 0 {name=Ctp4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 390 0 0 {name=l47 lab=tp4}
C {lab_pin.sym} 700 450 0 0 {name=l48 lab=vss}
T {Ctp5: same as the first tap cap} 740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 540 0 0 {name=Ctp5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 510 0 0 {name=l49 lab=tp5}
C {lab_pin.sym} 700 570 0 0 {name=l50 lab=vss}
