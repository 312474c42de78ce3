v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {zcd: PMOS-input preamplifier with NMOS mirror load, second gain stage matched to the mirror, and output inverter; zc rises when vxp - vxn rises through zero, zcb is its complement from the threshold stage; zc low while en is low} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=vxp}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=vxn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 -80 0 0 {name=p7 lab=zc}
C {opin.sym} -400 -60 0 0 {name=p8 lab=zcb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=enb}
T {MEP: enable inverter: en comes from a kit cell, enb drives the tail switch and the output reset} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l5 lab=en}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=vss}
T {MEN: enable inverter pull-down, half the PMOS width} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MB l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 540 -30 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 540 30 0 0 {name=l12 lab=ibias}
T {MB: bias diode, takes the 20 uA sunk out of ibias; 1/20 of MT at equal L} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=sb}
T {MBS: always-on replica of MS at 1/20 width: the diode sees the same source drop as the tail} 820 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=ibias}
T {CB: 0.6 pF holds the tail gate against the tail-source step when the switch closes} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MS l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 1 {name=l19 lab=enb}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=st}
T {MS: tail switch: about 15 ohm, ~6 mV drop; opening the source keeps the tail gate quiet} 1340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MT l=0.26u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 1 {name=l23 lab=ibias}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=st}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=cs}
T {MT: tail, 20x MB (350 uA at tt, 250 at ss_cold where it nears triode); wide for a small saturation voltage} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M1 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 1 {name=l27 lab=vxp}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=cs}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=cs}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=dm}
T {M1: input, ~175 uA: gm 2.1 mS at tt (1.84 ss_cold, 1.98 ff_hot), bulk on the source to lower Vsg; matched to M2, separate instance} 300 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 1 {name=l31 lab=vxn}
C {lab_pin.sym} 540 220 0 0 {name=l32 lab=cs}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=cs}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=po}
T {M2: input, matched to M1 (interdigitated in layout)} 560 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MN1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 1 {name=l35 lab=dm}
C {lab_pin.sym} 800 220 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=dm}
C {lab_pin.sym} 800 250 0 0 {name=l38 lab=vss}
T {MN1: mirror diode: small to keep the mirror pole high; L 0.26u for matching} 820 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MN2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l39 lab=dm}
C {lab_pin.sym} 1060 220 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=po}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=vss}
T {MN2: mirror output, matched to MN1; po rises when vxp - vxn rises} 1080 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 1 {name=l43 lab=enb}
C {lab_pin.sym} 1320 220 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=po}
C {lab_pin.sym} 1320 250 0 0 {name=l46 lab=vss}
T {MR: holds po low while en is low, so zc is low (not crossed) while disabled} 1340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP3 l=0.26u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 1 {name=l47 lab=ibias}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=st}
C {lab_pin.sym} 20 470 0 0 {name=l50 lab=zcb}
T {MP3: second-stage load: a quarter of the tail, same finger as MT, switched by MS with it} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MN3 l=0.26u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 1 {name=l51 lab=po}
C {lab_pin.sym} 280 440 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=zcb}
C {lab_pin.sym} 280 470 0 0 {name=l54 lab=vss}
T {MN3: threshold stage (zcb also stops the ramp's N sink directly): 0.8x MN1 at half its current, so zcb sits at the output inverter trip when po balances; tracks MN1 over corners} 300 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 1 {name=l55 lab=en}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l58 lab=zcb}
T {MPU: holds zcb high (zc low) while en is low} 560 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MI2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 440 0 1 {name=l59 lab=zcb}
C {lab_pin.sym} 800 440 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 800 470 0 0 {name=l62 lab=zc}
T {MI2P: output inverter: drives the ramp's 20u stop switch (~35 fF) and the crossing latch} 820 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 440 0 1 {name=l63 lab=zcb}
C {lab_pin.sym} 1060 440 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1060 410 0 0 {name=l65 lab=zc}
C {lab_pin.sym} 1060 470 0 0 {name=l66 lab=vss}
T {MI2N: output buffer pull-down} 1080 380 0 0 0.15 0.15 {}
