v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ramp: P source and N sink of 180 uA each, on only from phase 2 start (the preset window, into the presets) to the crossing; plain cascodes, no loop} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=pre}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=zen}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=zc}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=zcb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR l=0.2u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=xr}
T {MPR: P reference, takes the 20 uA sunk from ibias; L 0.2u keeps the gate line at ~0.4 ns so it settles inside the preset window} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPRC l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l5 lab=vbpc}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=xr}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=ibias}
T {MPRC: replica of MPC at its current density: MPR sits at MPO's drain voltage, so the 6:1 ratio holds at every corner} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPX l=0.2u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l12 lab=xx}
T {MPX: copy of MPR feeding the N reference, cascoded like the reference so In tracks Ip} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPXC l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 1 {name=l13 lab=vbpc}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=xx}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=vbn}
T {MPXC: cascode of MPX} 820 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPY l=0.2u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l20 lab=vbnc}
T {MPY: 20 uA into the N cascode bias stack} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNR l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=xnr}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=vss}
T {MNR: N reference; L 0.4u for output resistance (a 0.2u sink moved 8 % over the span)} 1340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNRC l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 1 {name=l25 lab=vbnc}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=xnr}
T {MNRC: replica of MNC at its current density} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNX l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 280 220 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=vbpc}
C {lab_pin.sym} 280 250 0 0 {name=l32 lab=vss}
T {MNX: 20 uA out of the P cascode bias stack} 300 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MNXS l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 540 250 0 0 {name=l36 lab=vss}
T {MNXS: start-up leak of about 1 uA: without it the cascoded references can rest at zero current (vbpc at vdd)} 560 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MPB1 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 1 {name=l37 lab=vbpc}
C {lab_pin.sym} 800 220 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 800 190 0 0 {name=l39 lab=spb}
C {lab_pin.sym} 800 250 0 0 {name=l40 lab=vbpc}
T {MPB1: P cascode bias: diode at MPC's current density} 820 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MPB2 l=0.3u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l41 lab=vbpc}
C {lab_pin.sym} 1060 220 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l44 lab=spb}
T {MPB2: triode device under MPB1: sets xp about 0.2 V under vdd and tracks the main device's saturation voltage over corners} 1080 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MNB1 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 1 {name=l45 lab=vbnc}
C {lab_pin.sym} 1320 220 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=vbnc}
C {lab_pin.sym} 1320 250 0 0 {name=l48 lab=snb}
T {MNB1: N cascode bias: diode at MNC's current density} 1340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNB2 l=0.3u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 1 {name=l49 lab=vbnc}
C {lab_pin.sym} 20 440 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=snb}
C {lab_pin.sym} 20 470 0 0 {name=l52 lab=vss}
T {MNB2: triode device under MNB1, sets xn about 0.15 V} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MPO l=0.2u w=59.4u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 1 {name=l53 lab=ibias}
C {lab_pin.sym} 280 440 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 280 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l56 lab=xp}
T {MPO: main P source, 9 fingers of MPR: 180 uA; the drawn wiring of the next stage's bottom plates slows the ramp by about a quarter (7 fingers were enough before)} 300 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MPS l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 1 {name=l57 lab=zc}
C {lab_pin.sym} 540 440 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 540 410 0 0 {name=l59 lab=xp}
C {lab_pin.sym} 540 470 0 0 {name=l60 lab=yp}
T {MPS: stop switch on zc, beside the main device: when zc falls again after the detector is disabled, only xp and yp move} 560 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MPE l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 1 {name=l61 lab=zenb}
C {lab_pin.sym} 800 440 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 800 410 0 0 {name=l63 lab=yp}
C {lab_pin.sym} 800 470 0 0 {name=l64 lab=wp}
T {MPE: enable switch, on from phase 2 start to the latched crossing; beside the cascode so the output sees one switch edge a cycle} 820 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MPC l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 1 {name=l65 lab=vbpc}
C {lab_pin.sym} 1060 440 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1060 410 0 0 {name=l67 lab=wp}
C {lab_pin.sym} 1060 470 0 0 {name=l68 lab=outp}
T {MPC: P cascode: about 0.1 V saturation voltage, outp reaches 0.85 V at tt with the current within 2 %} 1080 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MNO l=0.4u w=34.47u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 440 0 1 {name=l69 lab=vbn}
C {lab_pin.sym} 1320 440 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1320 410 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 1320 470 0 0 {name=l72 lab=vss}
T {MNO: main N sink, 8.6:1 to MNR (9 units of 3.83u): trimmed from 9:1 so In matches Ip at tt} 1340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 1 {name=l73 lab=zcb}
C {lab_pin.sym} 20 660 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=yn}
C {lab_pin.sym} 20 690 0 0 {name=l76 lab=xn}
T {MNS: stop switch on zcb, the detector's threshold stage itself} 40 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MNE l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 660 0 1 {name=l77 lab=zen}
C {lab_pin.sym} 280 660 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 280 630 0 0 {name=l79 lab=wn}
C {lab_pin.sym} 280 690 0 0 {name=l80 lab=yn}
T {MNE: enable switch, beside the cascode} 300 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MNC l=0.25u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 660 0 1 {name=l81 lab=vbnc}
C {lab_pin.sym} 540 660 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 540 630 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 540 690 0 0 {name=l84 lab=wn}
T {MNC: N cascode, L 0.25u for output resistance} 560 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MPRE l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 660 0 1 {name=l85 lab=pre}
C {lab_pin.sym} 800 660 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 800 630 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 800 690 0 0 {name=l88 lab=vss}
T {MPRE: preset outp to vss; 16u: it also sinks the source current, and the next stage's plates when it starts tracking, which must be gone before the ramp starts} 820 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MPREP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 660 0 1 {name=l89 lab=preb}
C {lab_pin.sym} 1060 660 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1060 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 690 0 0 {name=l92 lab=outn}
T {MPREP: preset outn to vdd; 40u: the next stage's boot capacitor and well charge from outn when it starts tracking} 1080 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=MPIP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 660 0 1 {name=l93 lab=pre}
C {lab_pin.sym} 1320 660 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1320 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 690 0 0 {name=l96 lab=preb}
T {MPIP: pre inverter for MPREP; 8u for its 40u gate, so outn is let go soon after outp} 1340 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MPIN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 1 {name=l97 lab=pre}
C {lab_pin.sym} 20 880 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l99 lab=preb}
C {lab_pin.sym} 20 910 0 0 {name=l100 lab=vss}
T {MPIN: pre inverter pull-down; 4u, half of MPIP, as an NMOS is about twice as strong: MPREP turns on as p2 ends, after the next stage has sampled, which is not the critical edge} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=MZIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 880 0 1 {name=l101 lab=zen}
C {lab_pin.sym} 280 880 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 280 850 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 280 910 0 0 {name=l104 lab=zenb}
T {MZIP: zen inverter for MPE} 300 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MZIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 880 0 1 {name=l105 lab=zen}
C {lab_pin.sym} 540 880 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 540 850 0 0 {name=l107 lab=zenb}
C {lab_pin.sym} 540 910 0 0 {name=l108 lab=vss}
T {MZIN: zen inverter pull-down} 560 820 0 0 0.15 0.15 {}
