v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clkbuf: the converter's complementary clock buffer, kit cells. Stages 1, 3 run on ck; stage 2 and the flash on ckb.} -400 -200 0 0 0.25 0.25 {}
T {Skew between ck and ckb is about one small inverter delay (~30 ps at tt); the stage-to-stage edge order needs only 0.1 ns.} -400 -170 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -40 0 0 {name=p4 lab=ck}
C {opin.sym} -400 -20 0 0 {name=p5 lab=ckb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=XA1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=n1}
T {XA1: true path, two inverters: ck follows clk} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 150 0 0 {name=XA2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 150 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 40 150 0 1 {name=l4 lab=ck}
T {XA2: drives two phase generators' clock inputs (~15 fF)} 120 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=XB1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 40 300 0 1 {name=l6 lab=m1}
T {XB1: complement path, three inverters, the first small so its delay is near the true path's two} 120 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 450 0 0 {name=XB2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 450 0 0 {name=l7 lab=m1}
C {lab_pin.sym} 40 450 0 1 {name=l8 lab=m2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 600 0 0 {name=XB3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 600 0 0 {name=l9 lab=m2}
C {lab_pin.sym} 40 600 0 1 {name=l10 lab=ckb}
T {XB3: drives two phase generators' clock inputs} 120 590 0 0 0.2 0.2 {}
T {XB2: middle of the complement path, sized between its neighbours} 120 440 0 0 0.2 0.2 {}
