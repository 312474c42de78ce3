v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {phasegen: one stage's phases from its clock (phase 1 while ck is high), made of kit cells.} -400 -200 0 0 0.3 0.3 {}
T {Delays quoted are the kit cells' own at tt into 5 fF (0.10..0.21 ns for dlygate4sd1, 0.33..0.48 ns for dlygate4sd3 from ff_hot to ss_cold).} -400 -170 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=zc}
C {opin.sym} -400 -20 0 0 {name=p5 lab=p1}
C {opin.sym} -400 0 0 0 {name=p6 lab=p1e}
C {opin.sym} -400 20 0 0 {name=p7 lab=p2}
C {opin.sym} -400 40 0 0 {name=p8 lab=pre}
C {opin.sym} -400 60 0 0 {name=p9 lab=stb}
C {opin.sym} -400 80 0 0 {name=p10 lab=ren}
C {opin.sym} -400 100 0 0 {name=p11 lab=zen}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 0 0 0 {name=XDCK VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=ckdl}
T {XDCK: ck delayed ~0.37 ns (tt): extends phase 2 past the edge so the next stage samples first} 120 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 150 0 0 {name=XCKD VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 130 0 0 {name=l3 lab=ck}
C {lab_pin.sym} -60 170 0 0 {name=l4 lab=ckdl}
C {lab_pin.sym} 60 150 0 1 {name=l5 lab=ckd}
T {XCKD: ckd rises late (extension) and falls with ck (phase 2 starts early)} 120 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=XP2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 280 0 0 {name=l6 lab=ckd}
C {lab_pin.sym} -60 320 0 0 {name=l7 lab=p1g}
C {lab_pin.sym} 60 300 0 1 {name=l8 lab=p2i}
T {XP2: phase 2 = not ckd and not p1 (non-overlap with phase 1)} 120 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 450 0 0 {name=XP2B VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 450 0 0 {name=l9 lab=p2i}
C {lab_pin.sym} 40 450 0 1 {name=l10 lab=p2}
T {XP2B: drives the DAC and Cf switch logic and 6 comparators' tap gates (~100 fF)} 120 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=XP2N VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 600 0 0 {name=l11 lab=p2}
C {lab_pin.sym} 40 600 0 1 {name=l12 lab=p2n}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 750 0 0 {name=XG1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 750 0 0 {name=l13 lab=p2n}
C {lab_pin.sym} 40 750 0 1 {name=l14 lab=p2ng}
T {XG1: non-overlap gap p2 down to p1e up, ~0.14 ns (tt)} 120 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 900 0 0 {name=XP1E VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 880 0 0 {name=l15 lab=ck}
C {lab_pin.sym} -60 920 0 0 {name=l16 lab=p2ng}
C {lab_pin.sym} 60 900 0 1 {name=l17 lab=p1ei}
T {XP1E: p1e falls one gate after ck: the sampling instant} 120 890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 1050 0 0 {name=XP1EB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1050 0 0 {name=l18 lab=p1ei}
C {lab_pin.sym} 40 1050 0 1 {name=l19 lab=p1e}
T {XP1EB: drives the summing-node switches and 6 comparators' top switches} 120 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 1200 0 0 {name=XP1A VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1200 0 0 {name=l20 lab=p1e}
C {lab_pin.sym} 40 1200 0 1 {name=l21 lab=p1a}
T {XP1A: p1 follows p1e by ~0.1 ns: bottom plates open after the top plates} 120 1190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 1350 0 0 {name=XP1B VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1350 0 0 {name=l22 lab=p1a}
C {lab_pin.sym} 40 1350 0 1 {name=l23 lab=p1}
T {XP1B: drives both bootstrapped switches and 6 comparators' input gates} 120 1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 1500 0 0 {name=XG2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1500 0 0 {name=l24 lab=p1}
C {lab_pin.sym} 40 1500 0 1 {name=l25 lab=p1g}
T {XG2: non-overlap gap p1 down to p2 up, ~0.14 ns (tt)} 120 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 1650 0 0 {name=XSD VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1650 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 40 1650 0 1 {name=l27 lab=stbi}
T {XSD: strobe ~0.14 ns after p2: comparator bottom plates settled on their taps} 120 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 1800 0 0 {name=XSB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1800 0 0 {name=l28 lab=stbi}
C {lab_pin.sym} 40 1800 0 1 {name=l29 lab=stb}
T {XSB: drives 6 StrongARM clock inputs} 120 1790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 1950 0 0 {name=XR1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1950 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 40 1950 0 1 {name=l31 lab=r1}
T {XR1..XR6: six delay cells: preset lasts ~2.3 ns (tt, ~3 ns ss_cold) into phase 2, past the comparator's} 120 1940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 2100 0 0 {name=XR2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2100 0 0 {name=l32 lab=r1}
C {lab_pin.sym} 40 2100 0 1 {name=l33 lab=r2}
T {XR2: decision (1 ns at ss_cold), the DAC switch logic and settling (1.4 ns) and the detector's recovery (0.6 ns)} 120 2090 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 2250 0 0 {name=XR3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2250 0 0 {name=l34 lab=r2}
C {lab_pin.sym} 40 2250 0 1 {name=l35 lab=r3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 2400 0 0 {name=XARM VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2380 0 0 {name=l36 lab=p2}
C {lab_pin.sym} -60 2420 0 0 {name=l37 lab=r6}
C {lab_pin.sym} 60 2400 0 1 {name=l38 lab=p2d}
T {XARM: armed: rises ~2.3 ns (tt) after p2, falls with p2} 120 2390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 2550 0 0 {name=XPRE VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2550 0 0 {name=l39 lab=p2d}
C {lab_pin.sym} 40 2550 0 1 {name=l40 lab=pre}
T {XPRE: pre = not armed: presets the outputs from the end of phase 2 until armed} 120 2540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2700 0 0 {name=XQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2680 0 0 {name=l41 lab=pre}
C {lab_pin.sym} -60 2720 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 60 2700 0 1 {name=l43 lab=q}
T {XQ: crossing latch, NOR pair, reset-dominant: q stays 0 while pre is high} 120 2690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 2850 0 0 {name=XQB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2830 0 0 {name=l44 lab=zc}
C {lab_pin.sym} -60 2870 0 0 {name=l45 lab=q}
C {lab_pin.sym} 60 2850 0 1 {name=l46 lab=qb}
T {XQB: sets at once if zc is already high when pre ends (over-range: ramp never runs)} 120 2840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_2.sym} 0 3000 0 0 {name=XREN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2960 0 0 {name=l47 lab=pre}
C {lab_pin.sym} -60 3000 0 0 {name=l48 lab=zc}
C {lab_pin.sym} -60 3040 0 0 {name=l49 lab=q}
C {lab_pin.sym} 60 3000 0 1 {name=l50 lab=ren}
T {XREN: ren = armed and not crossed; zc stops the ramp through this one gate} 120 2990 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 0 3150 0 0 {name=XZEN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 3130 0 0 {name=l51 lab=q}
C {lab_pin.sym} -60 3170 0 0 {name=l52 lab=p2}
C {lab_pin.sym} 60 3150 0 1 {name=l53 lab=zen}
T {XZEN: detector on from phase 2 start until the latched crossing} 120 3140 0 0 0.2 0.2 {}
T {XP2N: smallest inverter: it only feeds the gap delay cell} 120 590 0 0 0.2 0.2 {}
T {XR3: three cells (1.1 ns tt) were too short at ss_cold: staircase 4.1 LSB there (design notes)} 120 2240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 2550 0 0 {name=XR4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 2550 0 0 {name=lr4a lab=r3}
C {lab_pin.sym} 440 2550 0 1 {name=lr4b lab=r4}
T {XR4: preset delay, as XR1} 520 2540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 2700 0 0 {name=XR5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 2700 0 0 {name=lr5a lab=r4}
C {lab_pin.sym} 440 2700 0 1 {name=lr5b lab=r5}
T {XR5: preset delay, as XR1} 520 2690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 2850 0 0 {name=XR6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 2850 0 0 {name=lr6a lab=r5}
C {lab_pin.sym} 440 2850 0 1 {name=lr6b lab=r6}
T {XR6: preset delay, as XR1} 520 2840 0 0 0.2 0.2 {}
