v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: the bench's 20 uA enters ibias into the NMOS diode MREF; six equal NMOS mirrors sink 20 uA each from the} -400 -260 0 0 0.25 0.25 {}
T {ibias pins of the three ramps (i1..i3) and the three detectors (i4..i6), whose PMOS diodes sit ~0.6 V below vdd.} -400 -230 0 0 0.25 0.25 {}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -90 0 0 {name=p4 lab=i1}
C {iopin.sym} -400 -70 0 0 {name=p5 lab=i2}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=i3}
C {iopin.sym} -400 -30 0 0 {name=p7 lab=i4}
C {iopin.sym} -400 -10 0 0 {name=p8 lab=i5}
C {iopin.sym} -400 10 0 0 {name=p9 lab=i6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MREF: W/L = 4/1 um. L = 1 um and Vov ~ 0.2 V at 20 uA: mirrors match to ~1 % (sigma) and drain-voltage error stays small} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MO1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=i1}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {MO1: W/L = 4/1 um. equal to MREF, a separate instance: its own mismatch draw} 80 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MO2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 20 210 0 1 {name=l10 lab=i2}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
T {MO2: W/L = 4/1 um. equal to MREF, a separate instance: its own mismatch draw} 80 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MO3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=i3}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
T {MO3: W/L = 4/1 um. equal to MREF, a separate instance: its own mismatch draw} 80 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MO4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 20 450 0 1 {name=l18 lab=i4}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
T {MO4: W/L = 4/1 um. equal to MREF, a separate instance: its own mismatch draw} 80 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MO5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 20 570 0 1 {name=l22 lab=i5}
C {lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
T {MO5: W/L = 4/1 um. equal to MREF, a separate instance: its own mismatch draw} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MO6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 20 690 0 1 {name=l26 lab=i6}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vss}
T {MO6: W/L = 4/1 um. equal to MREF, a separate instance: its own mismatch draw} 80 710 0 0 0.2 0.2 {}
