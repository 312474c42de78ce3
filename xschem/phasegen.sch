v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {phasegen: one stage's phases from its clock, with its track phase ended early by the previous stage's crossing} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -420 0 0 {name=p4 lab=zc}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=zcp}
C {opin.sym} -400 -380 0 0 {name=p6 lab=p1}
C {opin.sym} -400 -360 0 0 {name=p7 lab=p1b}
C {opin.sym} -400 -340 0 0 {name=p8 lab=p1e}
C {opin.sym} -400 -320 0 0 {name=p9 lab=p2}
C {opin.sym} -400 -300 0 0 {name=p10 lab=pre}
C {opin.sym} -400 -280 0 0 {name=p11 lab=stbb}
C {opin.sym} -400 -260 0 0 {name=p12 lab=p2d}
C {opin.sym} -400 -240 0 0 {name=p13 lab=zen}
C {opin.sym} -400 -220 0 0 {name=p14 lab=xd}
T {track end} -400 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MXP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 1 {name=l1 lab=ck}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ckbd}
T {MXP: ckbd back high ~50 ps after ck falls: the clock-edge sampling path} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 1 {name=l5 lab=ck}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=ckr}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=vss}
T {MXN: with RX, discharges CX after ck rises; 1u so that p2 ends ~0.55 ns after ck (tt) and the next stage tracks early} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RX w=0.5u l=4.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=ckbd}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=ckr}
T {RX: 2.3 kohm into CX and ~28 fF of drawn wiring: ckbd falls slowly, which ends p2 after ck rises and after the next stage has sampled} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CX model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=ckbd}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=vss}
T {CX: 19 fF} 820 -60 0 0 0.15 0.15 {}
T {previous crossing, delayed by Dz} -400 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MZP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 1 {name=l13 lab=zcp}
C {lab_pin.sym} 20 240 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 210 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l16 lab=zdb}
T {MZP: zdb back high at once when zcp falls} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=MZN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 240 0 1 {name=l17 lab=zcp}
C {lab_pin.sym} 280 240 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 280 210 0 0 {name=l19 lab=zr}
C {lab_pin.sym} 280 270 0 0 {name=l20 lab=vss}
T {MZN: with RZ, discharges CZ after zcp rises} 300 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RZ w=0.5u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 210 0 0 {name=l21 lab=zdb}
C {lab_pin.sym} 520 270 0 0 {name=l22 lab=zr}
T {RZ: 2.1 kohm into CZ and ~27 fF of drawn wiring: Dz ~0.8 ns at tt, after the previous ramp has stopped} 560 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 240 0 0 {name=CZ model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l23 lab=zdb}
C {lab_pin.sym} 780 270 0 0 {name=l24 lab=vss}
T {CZ: 19 fF} 820 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 240 0 0 {name=MZ2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 240 0 1 {name=l25 lab=zdb}
C {lab_pin.sym} 1060 240 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1060 210 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 270 0 0 {name=l28 lab=zd}
T {MZ2P: restores zdb; 2u for ~28 fF of drawn wiring on zd} 1080 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MZ2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 240 0 1 {name=l29 lab=zdb}
C {lab_pin.sym} 1320 240 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1320 210 0 0 {name=l31 lab=zd}
C {lab_pin.sym} 1320 270 0 0 {name=l32 lab=vss}
T {MZ2N: half the PMOS} 1340 180 0 0 0.15 0.15 {}
T {sampling phase p1e: neither ckbd nor zd} -400 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=ME1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 1 {name=l33 lab=ckbd}
C {lab_pin.sym} 20 480 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 450 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l36 lab=e1}
T {ME1P: weak series pull-up: on the slow ckbd fall p1e trips below the p2 NAND, so p1e rises after p2 has fallen} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=ME2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 480 0 1 {name=l37 lab=zd}
C {lab_pin.sym} 280 480 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 280 450 0 0 {name=l39 lab=e1}
C {lab_pin.sym} 280 510 0 0 {name=l40 lab=p1e}
T {ME2P: as ME1P} 300 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=ME1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 480 0 1 {name=l41 lab=ckbd}
C {lab_pin.sym} 540 480 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 540 450 0 0 {name=l43 lab=p1e}
C {lab_pin.sym} 540 510 0 0 {name=l44 lab=vss}
T {ME1N: sampling edge on the clock, into the gates, the p1b driver and ~70 fF of stage wiring} 560 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=ME2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 480 0 1 {name=l45 lab=zd}
C {lab_pin.sym} 800 480 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 800 450 0 0 {name=l47 lab=p1e}
C {lab_pin.sym} 800 510 0 0 {name=l48 lab=vss}
T {ME2N: sampling edge Dz after the previous crossing} 820 420 0 0 0.15 0.15 {}
T {p1b and p1} -400 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MBP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 1 {name=l49 lab=p1e}
C {lab_pin.sym} 20 720 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l52 lab=p1b}
T {MBP: p1b driver, 90 fF: driven from p1e beside p1n, so p1b leads p1 by only ~50 ps} 40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MBN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 720 0 1 {name=l53 lab=p1e}
C {lab_pin.sym} 280 720 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 280 690 0 0 {name=l55 lab=p1b}
C {lab_pin.sym} 280 750 0 0 {name=l56 lab=vss}
T {MBN: as MBP} 300 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 1 {name=l57 lab=p1e}
C {lab_pin.sym} 540 720 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 540 690 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 750 0 0 {name=l60 lab=p1n}
T {MAP: p1 follows p1e by ~0.14 ns (tt) into the wider p1 driver} 560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=MAN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 720 0 1 {name=l61 lab=p1e}
C {lab_pin.sym} 800 720 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 800 690 0 0 {name=l63 lab=p1n}
C {lab_pin.sym} 800 750 0 0 {name=l64 lab=vss}
T {MAN: 4u: p1 rises soon after p1e, so the next stage's sampling network is on well before this stage's preset ends} 820 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MDP l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l65 lab=p1n}
C {lab_pin.sym} 1060 720 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1060 690 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 750 0 0 {name=l68 lab=p1}
T {MDP: p1 driver, 90 fF of gates and ~140 fF of stage wiring} 1080 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=MDN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 720 0 1 {name=l69 lab=p1n}
C {lab_pin.sym} 1320 720 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1320 690 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 1320 750 0 0 {name=l72 lab=vss}
T {MDN: 10u: p1 falls ~0.22 ns after p1e at ss_cold, the first step from the clock edge to p2} 1340 660 0 0 0.15 0.15 {}
T {p2 once ckbd is high and p1 has fallen} -400 820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 1 {name=l73 lab=p1}
C {lab_pin.sym} 20 960 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 990 0 0 {name=l76 lab=p1off}
T {MGP: p2 waits for p1 to fall; 2u against the drawn wiring on p1off, and no wider, so that p1 is ~0.18 ns down at ff_hot} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 960 0 1 {name=l77 lab=p1}
C {lab_pin.sym} 280 960 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 280 930 0 0 {name=l79 lab=p1off}
C {lab_pin.sym} 280 990 0 0 {name=l80 lab=vss}
T {MGN: as MGP} 300 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MN1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 960 0 1 {name=l81 lab=ckbd}
C {lab_pin.sym} 540 960 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 540 930 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 990 0 0 {name=l84 lab=p2n}
T {MN1P: strong: the NAND trips high on the slow ckbd fall, ahead of p1e; 4u against the 4u NMOS pair} 560 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 960 0 1 {name=l85 lab=p1off}
C {lab_pin.sym} 800 960 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 800 930 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 800 990 0 0 {name=l88 lab=p2n}
T {MN2P: p2 ends on ckbd, so 1u is enough here} 820 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MN1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 960 0 1 {name=l89 lab=ckbd}
C {lab_pin.sym} 1060 960 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1060 930 0 0 {name=l91 lab=p2n}
C {lab_pin.sym} 1060 990 0 0 {name=l92 lab=n1}
T {MN1N: 4u in series: p2n falls fast into the p2 driver, the preset units and the strobe inverter} 1080 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MN2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 960 0 1 {name=l93 lab=p1off}
C {lab_pin.sym} 1320 960 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1320 930 0 0 {name=l95 lab=n1}
C {lab_pin.sym} 1320 990 0 0 {name=l96 lab=vss}
T {MN2N: as MN1N} 1340 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPP l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 1 {name=l97 lab=p2n}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l100 lab=p2}
T {MPP: p2 driver, 100 fF of gates and ~200 fF of stage wiring} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MPN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1200 0 1 {name=l101 lab=p2n}
C {lab_pin.sym} 280 1200 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 280 1170 0 0 {name=l103 lab=p2}
C {lab_pin.sym} 280 1230 0 0 {name=l104 lab=vss}
T {MPN: as MPP} 300 1140 0 0 0.15 0.15 {}
T {strobe} -400 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MMP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 1 {name=l105 lab=p2n}
C {lab_pin.sym} 20 1440 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 20 1410 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1470 0 0 {name=l108 lab=stb}
T {MMP: stbb falls ~0.12 ns after p2 rises (tt), so the decisions are in before p2d} 40 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=MMN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1440 0 1 {name=l109 lab=p2n}
C {lab_pin.sym} 280 1440 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 280 1410 0 0 {name=l111 lab=stb}
C {lab_pin.sym} 280 1470 0 0 {name=l112 lab=vss}
T {MMN: as MMP} 300 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MSP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1440 0 1 {name=l113 lab=stb}
C {lab_pin.sym} 540 1440 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 540 1410 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 540 1470 0 0 {name=l116 lab=stbb}
T {MSP: stbb driver, 70 fF (six StrongARM tails and resets)} 560 1380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=MSN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1440 0 1 {name=l117 lab=stb}
C {lab_pin.sym} 800 1440 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 800 1410 0 0 {name=l119 lab=stbb}
C {lab_pin.sym} 800 1470 0 0 {name=l120 lab=vss}
T {MSN: as MSP} 820 1380 0 0 0.15 0.15 {}
T {preset: two units, each an RC inverter and an inverter, slow only on the p2-rise edge} -400 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MU1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1680 0 1 {name=l121 lab=p2n}
C {lab_pin.sym} 20 1680 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 1650 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1710 0 0 {name=l124 lab=ra}
T {MU1P: on resistance small against RU1} 40 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 1680 0 0 {name=RU1 w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1650 0 0 {name=l125 lab=ra}
C {lab_pin.sym} 260 1710 0 0 {name=l126 lab=pa}
T {RU1: 7.3 kohm into CU1 and ~21 fF of drawn wiring: p2d rises ~0.95 ns after p2 (tt), 1.3 ns at ss_cold, after the comparators' decisions} 300 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1680 0 0 {name=MU1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1680 0 1 {name=l127 lab=p2n}
C {lab_pin.sym} 540 1680 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 540 1650 0 0 {name=l129 lab=pa}
C {lab_pin.sym} 540 1710 0 0 {name=l130 lab=vss}
T {MU1N: 4u: resets pa at once when p2 falls, so p2d falls ~0.13 ns after p2 (tt) and the DAC is off before p1 rises} 560 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 1680 0 0 {name=CU1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1650 0 0 {name=l131 lab=pa}
C {lab_pin.sym} 780 1710 0 0 {name=l132 lab=vss}
T {CU1: 37 fF} 820 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1680 0 0 {name=MV1P l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1680 0 1 {name=l133 lab=pa}
C {lab_pin.sym} 1060 1680 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1060 1650 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1060 1710 0 0 {name=l136 lab=pu}
T {MV1P: 12u / 2u: trips high on the rising pa, which offsets the slower devices at ss_cold and the faster ones at ff_hot; drives the p2d driver} 1080 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1680 0 0 {name=MV1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1680 0 1 {name=l137 lab=pa}
C {lab_pin.sym} 1320 1680 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1320 1650 0 0 {name=l139 lab=pu}
C {lab_pin.sym} 1320 1710 0 0 {name=l140 lab=vss}
T {MV1N: as MV1P} 1340 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MU2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1920 0 1 {name=l141 lab=pu}
C {lab_pin.sym} 20 1920 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 20 1890 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1950 0 0 {name=l144 lab=rc}
T {MU2P: second unit, as the first} 40 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 1920 0 0 {name=RU2 w=0.5u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1890 0 0 {name=l145 lab=rc}
C {lab_pin.sym} 260 1950 0 0 {name=l146 lab=pc}
T {RU2: 5.7 kohm: pre falls ~0.6 ns after p2d (tt), 0.85 ns at ss_cold, once the DAC has settled and the next stage's sampling network has drawn its charge} 300 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=MU2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1920 0 1 {name=l147 lab=pu}
C {lab_pin.sym} 540 1920 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 540 1890 0 0 {name=l149 lab=pc}
C {lab_pin.sym} 540 1950 0 0 {name=l150 lab=vss}
T {MU2N: as MU1N} 560 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 1920 0 0 {name=CU2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1890 0 0 {name=l151 lab=pc}
C {lab_pin.sym} 780 1950 0 0 {name=l152 lab=vss}
T {CU2: as CU1} 820 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1920 0 0 {name=MV2P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1920 0 1 {name=l153 lab=pc}
C {lab_pin.sym} 1060 1920 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1060 1890 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1060 1950 0 0 {name=l156 lab=pre}
T {MV2P: pre driver, 20 fF; trips high as MV1P} 1080 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1920 0 0 {name=MV2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1920 0 1 {name=l157 lab=pc}
C {lab_pin.sym} 1320 1920 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1320 1890 0 0 {name=l159 lab=pre}
C {lab_pin.sym} 1320 1950 0 0 {name=l160 lab=vss}
T {MV2N: as MV2P} 1340 1860 0 0 0.15 0.15 {}
T {crossing latch, reset while pre is high} -400 2020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MQ1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2160 0 1 {name=l161 lab=pre}
C {lab_pin.sym} 20 2160 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 20 2130 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 2190 0 0 {name=l164 lab=q1}
T {MQ1P: 8u in series: xd rises ~0.18 ns after zc (tt) into the gates and ~70 fF of stage wiring} 40 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2160 0 0 {name=MQ2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2160 0 1 {name=l165 lab=qb}
C {lab_pin.sym} 280 2160 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 280 2130 0 0 {name=l167 lab=q1}
C {lab_pin.sym} 280 2190 0 0 {name=l168 lab=xd}
T {MQ2P: as MQ1P} 300 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MQ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2160 0 1 {name=l169 lab=pre}
C {lab_pin.sym} 540 2160 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 540 2130 0 0 {name=l171 lab=xd}
C {lab_pin.sym} 540 2190 0 0 {name=l172 lab=vss}
T {MQ1N: reset: xd has the whole preset to fall} 560 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=MQ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2160 0 1 {name=l173 lab=qb}
C {lab_pin.sym} 800 2160 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 800 2130 0 0 {name=l175 lab=xd}
C {lab_pin.sym} 800 2190 0 0 {name=l176 lab=vss}
T {MQ2N: as MQ1N} 820 2100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 1 {name=l177 lab=zc}
C {lab_pin.sym} 20 2400 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 20 2370 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l180 lab=b1}
T {MB1P: 2u in series: qb drives two gates and its wiring} 40 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=MB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2400 0 1 {name=l181 lab=xd}
C {lab_pin.sym} 280 2400 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 280 2370 0 0 {name=l183 lab=b1}
C {lab_pin.sym} 280 2430 0 0 {name=l184 lab=qb}
T {MB2P: as MB1P} 300 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MB1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2400 0 1 {name=l185 lab=zc}
C {lab_pin.sym} 540 2400 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 540 2370 0 0 {name=l187 lab=qb}
C {lab_pin.sym} 540 2430 0 0 {name=l188 lab=vss}
T {MB1N: 2u: qb falls fast after zc rises} 560 2340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=MB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2400 0 1 {name=l189 lab=xd}
C {lab_pin.sym} 800 2400 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 800 2370 0 0 {name=l191 lab=qb}
C {lab_pin.sym} 800 2430 0 0 {name=l192 lab=vss}
T {MB2N: as MB1N} 820 2340 0 0 0.15 0.15 {}
T {DAC enable: p2 held back by the first preset unit, so the DAC never drives the previous code} -400 2500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MDAP l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2640 0 1 {name=l193 lab=pu}
C {lab_pin.sym} 20 2640 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 20 2610 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2670 0 0 {name=l196 lab=p2d}
T {MDAP: p2d driver: the DAC's gate drive and its p2b inverter, and the strap to the switches below the array} 40 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2640 0 0 {name=MDAN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2640 0 1 {name=l197 lab=pu}
C {lab_pin.sym} 280 2640 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 280 2610 0 0 {name=l199 lab=p2d}
C {lab_pin.sym} 280 2670 0 0 {name=l200 lab=vss}
T {MDAN: as MDAP} 300 2580 0 0 0.15 0.15 {}
T {detector enable: p2 and not xd} -400 2740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MZE1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2880 0 1 {name=l217 lab=p2n}
C {lab_pin.sym} 20 2880 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 20 2850 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2910 0 0 {name=l220 lab=e2}
T {MZE1P: 3u in series: zen rises into ~70 fF of stage wiring} 40 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2880 0 0 {name=MZE2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2880 0 1 {name=l221 lab=xd}
C {lab_pin.sym} 280 2880 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 280 2850 0 0 {name=l223 lab=e2}
C {lab_pin.sym} 280 2910 0 0 {name=l224 lab=zen}
T {MZE2P: as MZE1P} 300 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2880 0 0 {name=MZE1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2880 0 1 {name=l225 lab=p2n}
C {lab_pin.sym} 540 2880 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 540 2850 0 0 {name=l227 lab=zen}
C {lab_pin.sym} 540 2910 0 0 {name=l228 lab=vss}
T {MZE1N: zen falls ~0.15 ns after xd rises} 560 2820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2880 0 0 {name=MZE2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 2880 0 1 {name=l229 lab=xd}
C {lab_pin.sym} 800 2880 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 800 2850 0 0 {name=l231 lab=zen}
C {lab_pin.sym} 800 2910 0 0 {name=l232 lab=vss}
T {MZE2N: as MZE1N} 820 2820 0 0 0.15 0.15 {}
