v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ramp (third cut): static cascoded mirrors of ibias (120 uA per side), regulated (gain-boosted) cascodes, current steered under the cascodes between the outputs (while pre or ren) and a shared dump node (hold); pre presets the outputs to the rails} -400 -340 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -160 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ren}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=pre}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vbb}
T {MPB: ~2 uA from the P reference into MNB; its own leg so the P boosters start without vbn} 40 -60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=vbb}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vbb}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
T {MNB: diode; vbb biases the NMOS sinks of both P boosters} 340 -60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPR l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=xr}
T {MPR: P reference, 20 uA; 1/6 of MPO; W/L 20 keeps VSDsat ~0.1 V} 640 -60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPRC l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 1 {name=l13 lab=gpr}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=xr}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=ibias}
T {MPRC: reference cascode, 1/6 of MPOC; the ibias sink draws 20 uA through it (diode through the cascode)} 940 -60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=BFR l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 1 {name=l17 lab=xr}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=sbr}
T {BFR: booster follower, shifts xr down by one VGS (unit of BFO)} 1240 -60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=BIR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 1 {name=l21 lab=vbb}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=sbr}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=vss}
T {BIR: ~2 uA follower sink} 1540 -60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=BBR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 1 {name=l25 lab=sbr}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l28 lab=gpr}
T {BBR: booster gain device: VDD - xr = VSG(BBR) - VGS(BFR) = ~0.14 V at tt} 40 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=BLR l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l29 lab=vbb}
C {lab_pin.sym} 320 220 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 320 190 0 0 {name=l31 lab=gpr}
C {lab_pin.sym} 320 250 0 0 {name=l32 lab=vss}
T {BLR: ~2 uA load of BBR} 340 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MPC l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 620 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 250 0 0 {name=l36 lab=xc}
T {MPC: copy of MPR, 20 uA into the N reference} 640 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MPCC l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 220 0 1 {name=l37 lab=gpr}
C {lab_pin.sym} 920 220 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 920 190 0 0 {name=l39 lab=xc}
C {lab_pin.sym} 920 250 0 0 {name=l40 lab=vbn}
T {MPCC: on the reference cascode gate, so xc follows xr} 940 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNRC l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 220 0 1 {name=l41 lab=gnr}
C {lab_pin.sym} 1220 220 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1220 190 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=yr}
T {MNRC: N reference cascode, 1/6 of MNOC; diode through the cascode} 1240 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MNR l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 220 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 1520 220 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1520 190 0 0 {name=l47 lab=yr}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=vss}
T {MNR: N reference, 20 uA; 1/6 of MNO} 1540 160 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=NFR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 1 {name=l49 lab=yr}
C {lab_pin.sym} 20 440 0 0 {name=l50 lab=snr}
C {lab_pin.sym} 20 410 0 0 {name=l51 lab=snr}
C {lab_pin.sym} 20 470 0 0 {name=l52 lab=vss}
T {NFR: booster follower, shifts yr up by one VSG (bulk on its source: no body effect)} 40 380 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=NIR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 440 0 1 {name=l53 lab=ibias}
C {lab_pin.sym} 320 440 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 320 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 470 0 0 {name=l56 lab=snr}
T {NIR: ~2 uA follower source} 340 380 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=NBR l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 440 0 1 {name=l57 lab=snr}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 620 410 0 0 {name=l59 lab=gnr}
C {lab_pin.sym} 620 470 0 0 {name=l60 lab=vss}
T {NBR: booster gain device, long: yr = VGS(NBR) - VSG(NFR) = ~0.15 V at tt} 640 380 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=NLR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 440 0 1 {name=l61 lab=ibias}
C {lab_pin.sym} 920 440 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 920 410 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 470 0 0 {name=l64 lab=gnr}
T {NLR: ~2 uA load of NBR} 940 380 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MPO l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 440 0 1 {name=l65 lab=ibias}
C {lab_pin.sym} 1220 440 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=l68 lab=xo}
T {MPO: P source, 6x MPR = 120 uA, always on} 1240 380 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 440 0 0 {name=SPA l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 440 0 1 {name=l69 lab=hold}
C {lab_pin.sym} 1520 440 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1520 410 0 0 {name=l71 lab=xo}
C {lab_pin.sym} 1520 470 0 0 {name=l72 lab=xa}
T {SPA: steers MPO current to the output cascode while pre or ren (gate hold low); ~40 mV drop} 1540 380 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=SPD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 1 {name=l73 lab=s}
C {lab_pin.sym} 20 660 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=xo}
C {lab_pin.sym} 20 690 0 0 {name=l76 lab=xd}
T {SPD: steers it to the dump cascode in the hold} 40 600 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=MPOC l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 660 0 1 {name=l77 lab=gpoo}
C {lab_pin.sym} 320 660 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l79 lab=xa}
C {lab_pin.sym} 320 690 0 0 {name=l80 lab=outp}
T {MPOC: output cascode, its drain is outp; wide for ~0.1 V VSD at the top of the span (ss_cold)} 340 600 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=MPDC l=0.3u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 660 0 1 {name=l81 lab=gpo}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l83 lab=xd}
C {lab_pin.sym} 620 690 0 0 {name=l84 lab=dmp}
T {MPDC: dump cascode, same size as MPOC, so xo and gpo stay put when the current is steered} 640 600 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=BFO l=0.5u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 660 0 1 {name=l85 lab=xo}
C {lab_pin.sym} 920 660 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 920 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 920 690 0 0 {name=l88 lab=sbo}
T {BFO: booster follower, 12 units of BFR (same current density: xo = xr)} 940 600 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=BIO l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 660 0 1 {name=l89 lab=vbb}
C {lab_pin.sym} 1220 660 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1220 630 0 0 {name=l91 lab=sbo}
C {lab_pin.sym} 1220 690 0 0 {name=l92 lab=vss}
T {BIO: ~24 uA follower sink, 12 units of BIR} 1240 600 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=BBO l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 660 0 1 {name=l93 lab=sbo}
C {lab_pin.sym} 1520 660 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1520 630 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1520 690 0 0 {name=l96 lab=gpo}
T {BBO: booster gain device, 12 units of BBR; 24 uA for speed (gpo tracks the ramp)} 1540 600 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=BLO l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 1 {name=l97 lab=vbb}
C {lab_pin.sym} 20 880 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 850 0 0 {name=l99 lab=gpo}
C {lab_pin.sym} 20 910 0 0 {name=l100 lab=vss}
T {BLO: load of BBO, 12 units of BLR} 40 820 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MNO l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 880 0 1 {name=l101 lab=vbn}
C {lab_pin.sym} 320 880 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 320 850 0 0 {name=l103 lab=yo}
C {lab_pin.sym} 320 910 0 0 {name=l104 lab=vss}
T {MNO: N sink, 6x MNR = 120 uA, always on} 340 820 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=SNA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 880 0 1 {name=l105 lab=s}
C {lab_pin.sym} 620 880 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 850 0 0 {name=l107 lab=ya}
C {lab_pin.sym} 620 910 0 0 {name=l108 lab=yo}
T {SNA: steers MNO current to the output cascode while pre or ren} 640 820 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=SND l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 880 0 1 {name=l109 lab=hold}
C {lab_pin.sym} 920 880 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 920 850 0 0 {name=l111 lab=yd}
C {lab_pin.sym} 920 910 0 0 {name=l112 lab=yo}
T {SND: steers it to the dump cascode in the hold} 940 820 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MNOC l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 880 0 1 {name=l113 lab=gnoo}
C {lab_pin.sym} 1220 880 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1220 850 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 1220 910 0 0 {name=l116 lab=ya}
T {MNOC: output cascode, drain outn} 1240 820 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MNDC l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 880 0 1 {name=l117 lab=gno}
C {lab_pin.sym} 1520 880 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1520 850 0 0 {name=l119 lab=dmp}
C {lab_pin.sym} 1520 910 0 0 {name=l120 lab=yd}
T {MNDC: dump cascode, same size as MNOC} 1540 820 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=NFO l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 1 {name=l121 lab=yo}
C {lab_pin.sym} 20 1100 0 0 {name=l122 lab=sno}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=sno}
C {lab_pin.sym} 20 1130 0 0 {name=l124 lab=vss}
T {NFO: booster follower, 6 units of NFR} 40 1040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=NIO l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1100 0 1 {name=l125 lab=ibias}
C {lab_pin.sym} 320 1100 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 320 1070 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 320 1130 0 0 {name=l128 lab=sno}
T {NIO: ~12 uA follower source, 6 units of NIR} 340 1040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=NBO l=5u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 1 {name=l129 lab=sno}
C {lab_pin.sym} 620 1100 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 620 1070 0 0 {name=l131 lab=gno}
C {lab_pin.sym} 620 1130 0 0 {name=l132 lab=vss}
T {NBO: booster gain device, 6 units of NBR} 640 1040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=NLO l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1100 0 1 {name=l133 lab=ibias}
C {lab_pin.sym} 920 1100 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 920 1070 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 920 1130 0 0 {name=l136 lab=gno}
T {NLO: load of NBO, 6 units of NLR} 940 1040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=LP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 1 {name=l137 lab=pre}
C {lab_pin.sym} 1220 1100 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1220 1070 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1220 1130 0 0 {name=l140 lab=ln1}
T {LP1: hold = NOR(pre, ren); wide: hold must rise fast when ren falls} 1240 1040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=LP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 1 {name=l141 lab=ren}
C {lab_pin.sym} 1520 1100 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1520 1070 0 0 {name=l143 lab=ln1}
C {lab_pin.sym} 1520 1130 0 0 {name=l144 lab=hold}
T {LP2: NOR series pull-up} 1540 1040 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=LN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 1 {name=l145 lab=pre}
C {lab_pin.sym} 20 1320 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 20 1290 0 0 {name=l147 lab=hold}
C {lab_pin.sym} 20 1350 0 0 {name=l148 lab=vss}
T {LN1: NOR pull-down} 40 1260 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=LN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1320 0 1 {name=l149 lab=ren}
C {lab_pin.sym} 320 1320 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 320 1290 0 0 {name=l151 lab=hold}
C {lab_pin.sym} 320 1350 0 0 {name=l152 lab=vss}
T {LN2: NOR pull-down} 340 1260 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=LIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1320 0 1 {name=l153 lab=hold}
C {lab_pin.sym} 620 1320 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 620 1290 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 620 1350 0 0 {name=l156 lab=s}
T {LIP: s = not hold, drives SPD, SNA, GPP, GPU, CPA} 640 1260 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=LIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1320 0 1 {name=l157 lab=hold}
C {lab_pin.sym} 920 1320 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 920 1290 0 0 {name=l159 lab=s}
C {lab_pin.sym} 920 1350 0 0 {name=l160 lab=vss}
T {LIN: inverter pull-down} 940 1260 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=GPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1320 0 1 {name=l161 lab=s}
C {lab_pin.sym} 1220 1320 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1220 1290 0 0 {name=l163 lab=gpoo}
C {lab_pin.sym} 1220 1350 0 0 {name=l164 lab=gpo}
T {GPP: output cascode gate on the booster while pre or ren (gpo 0.3..0.7 V: NMOS pass)} 1240 1260 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1320 0 0 {name=GPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1320 0 1 {name=l165 lab=s}
C {lab_pin.sym} 1520 1320 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1520 1290 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1520 1350 0 0 {name=l168 lab=gpoo}
T {GPU: output cascode gate to VDD in the hold: no leakage into the held outp} 1540 1260 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=GNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 1 {name=l169 lab=hold}
C {lab_pin.sym} 20 1540 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} 20 1510 0 0 {name=l171 lab=gno}
C {lab_pin.sym} 20 1570 0 0 {name=l172 lab=gnoo}
T {GNP: N output cascode gate on its booster while pre or ren (gno ~0.6 V: PMOS pass)} 40 1480 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=GNU l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1540 0 1 {name=l173 lab=hold}
C {lab_pin.sym} 320 1540 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 320 1510 0 0 {name=l175 lab=gnoo}
C {lab_pin.sym} 320 1570 0 0 {name=l176 lab=vss}
T {GNU: N output cascode gate to VSS in the hold} 340 1480 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=CPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1540 0 1 {name=l177 lab=s}
C {lab_pin.sym} 620 1540 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 620 1510 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 620 1570 0 0 {name=l180 lab=xa}
T {CPA: holds xa at VDD in the hold, so the gate step cannot lift it above VDD and leak into outp} 640 1480 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=CNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1540 0 1 {name=l181 lab=hold}
C {lab_pin.sym} 920 1540 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 920 1510 0 0 {name=l183 lab=ya}
C {lab_pin.sym} 920 1570 0 0 {name=l184 lab=vss}
T {CNA: holds ya at VSS in the hold} 940 1480 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=DHP l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1540 0 1 {name=l185 lab=dmp}
C {lab_pin.sym} 1220 1540 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1220 1510 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1220 1570 0 0 {name=l188 lab=dmp}
T {DHP: with DHN a self-biased pair holding the dump node near VDD/2; only the P/N current difference flows here} 1240 1480 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1540 0 0 {name=DHN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1540 0 1 {name=l189 lab=dmp}
C {lab_pin.sym} 1520 1540 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1520 1510 0 0 {name=l191 lab=dmp}
C {lab_pin.sym} 1520 1570 0 0 {name=l192 lab=vss}
T {DHN: lower half of the dump holder} 1540 1480 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MPRE l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1760 0 1 {name=l193 lab=pre}
C {lab_pin.sym} 20 1760 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 20 1730 0 0 {name=l195 lab=outp}
C {lab_pin.sym} 20 1790 0 0 {name=l196 lab=vss}
T {MPRE: preset outp to VSS; also sinks the 120 uA ramp current while pre is high (~10 mV)} 40 1700 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=MPREP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1760 0 1 {name=l197 lab=preb}
C {lab_pin.sym} 320 1760 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 320 1730 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 320 1790 0 0 {name=l200 lab=outn}
T {MPREP: preset outn to VDD, 2.5x the NMOS width for the same pull} 340 1700 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MPIP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1760 0 1 {name=l201 lab=pre}
C {lab_pin.sym} 620 1760 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 620 1730 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 620 1790 0 0 {name=l204 lab=preb}
T {MPIP: pre inverter, drives the 20u preset PMOS} 640 1700 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=MPIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1760 0 1 {name=l205 lab=pre}
C {lab_pin.sym} 920 1760 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 920 1730 0 0 {name=l207 lab=preb}
C {lab_pin.sym} 920 1790 0 0 {name=l208 lab=vss}
T {MPIN: pre inverter pull-down} 940 1700 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=CDP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l209 lab=ibias}
C {lab_pin.sym} 0 2010 0 0 {name=l210 lab=vdd}
T {CDP: 1 pF on the P mirror gate: ripple of the 20 uA sink and the booster kicks} 40 1920 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 300 1980 0 0 {name=CDN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1950 0 0 {name=l211 lab=vbn}
C {lab_pin.sym} 300 2010 0 0 {name=l212 lab=vss}
T {CDN: 1 pF on the N mirror gate (the N reference loop rang without it)} 340 1920 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 600 1980 0 0 {name=CGP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1950 0 0 {name=l213 lab=gpr}
C {lab_pin.sym} 600 2010 0 0 {name=l214 lab=vdd}
T {CGP: 0.1 pF, dominant pole of the P reference booster} 640 1920 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 900 1980 0 0 {name=CGR model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1950 0 0 {name=l215 lab=gnr}
C {lab_pin.sym} 900 2010 0 0 {name=l216 lab=vss}
T {CGR: 0.1 pF, dominant pole of the N reference booster} 940 1920 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1980 0 0 {name=CGNO model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1950 0 0 {name=l217 lab=gno}
C {lab_pin.sym} 1200 2010 0 0 {name=l218 lab=vss}
T {CGNO: 0.1 pF, dominant pole of the N output booster (it rang at ~4 ns without)} 1240 1920 0 0 0.12 0.12 {}
