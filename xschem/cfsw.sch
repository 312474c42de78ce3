v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MS: Cf switch, bootstrapped on out: Ron ~115 ohm, varies < 80 ohm over 0.25..0.85 V} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=g}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=bf}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=out}
T {MH: helper: offsets the body-effect rise of MS Ron above ~0.5 V} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=p2b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 280 30 0 0 {name=l8 lab=bf}
T {CB: boot cap 180 fF, ~5x the gate load} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CB model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=ct}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=cb}
T {MB: cap bottom to out while on} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l11 lab=g}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=cb}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=out}
T {MC: recharges the cap top to vdd while off; well on the top} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l15 lab=g}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=ct}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l18 lab=ct}
T {MT: cap top onto the gate while on} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=ct}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=ct}
C {lab_pin.sym} 1320 30 0 0 {name=l22 lab=g}
T {MRA: cap bottom to vss when p2 falls} -60 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MRA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l23 lab=p2b}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=cb}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
T {MRB: keeps the cap bottom at vss until the gate has risen} 200 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MRB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l27 lab=p2db}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=cb}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vss}
T {MPU: MT off while p2 is low} 460 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l31 lab=p2}
C {lab_pin.sym} 540 220 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=pg}
T {MGN: MT on as p2 rises} 720 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 220 0 0 {name=l35 lab=p2}
C {lab_pin.sym} 800 220 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 800 250 0 0 {name=l38 lab=cb}
T {MGP: pg follows the cap bottom up to vdd} 980 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l39 lab=p2b}
C {lab_pin.sym} 1060 220 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=cb}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=pg}
T {MD1: gate discharge, cascode at vdd} 1240 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=g}
C {lab_pin.sym} 1320 250 0 0 {name=l46 lab=mid}
T {MD2B: discharge starts after the cap bottom is down} -60 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MD2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l47 lab=p2db}
C {lab_pin.sym} 20 440 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 20 470 0 0 {name=l50 lab=md}
T {MD2A: discharge only while MT is off} 200 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MD2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 440 0 0 {name=l51 lab=pg}
C {lab_pin.sym} 280 440 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=md}
C {lab_pin.sym} 280 470 0 0 {name=l54 lab=vss}
T {MDP: mid at vdd while the discharge is off} 460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 0 {name=l55 lab=p2db}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l58 lab=mid}
T {XI1: p2b} 720 490 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 780 440 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 740 440 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 820 440 0 0 {name=l60 lab=p2b}
T {XI2: delay} 980 490 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 440 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1000 440 0 0 {name=l61 lab=p2b}
C {lab_pin.sym} 1080 440 0 0 {name=l62 lab=p2d}
T {XI3: p2db = p2b two gates later} 1240 490 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 440 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 440 0 0 {name=l63 lab=p2d}
C {lab_pin.sym} 1340 440 0 0 {name=l64 lab=p2db}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=bf}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=p2}
T {cfsw: Cf bottom plate to the stage output while p2 is high; the boost circuit of bootsw with one switch} -400 -400 0 0 0.25 0.25 {}
