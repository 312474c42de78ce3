v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MTP: 12u: the tops jump about 0.6 V above vrefn when the stage starts tracking a rail preset; 4u took ~3 ns back at ss_cold and drew on the previous stage's ramp; source and drain at vrefn when p1e falls: injection independent of the input} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTP l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=p1e}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vxp}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vrefn}
T {MTN: as MTP: equal injection on both sides, only a common-mode step} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MTN l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=p1e}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vxn}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vrefn}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vxp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=vxn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=p1e}
T {topsw: summing nodes to vrefn while p1e is high (p1e falls first: the sampling instant)} -400 -400 0 0 0.25 0.25 {}
