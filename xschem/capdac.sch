v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CH1P: Ch 62.5 fF (6.4u square, 1.5 fF/um2 + 0.04 fF/um): half-unit} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CH1P model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=topp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=h1p}
T {CH2P: Ch, as CH1} 140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CH2P model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=topp}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=h2p}
T {CH3P: Ch, as CH1} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CH3P model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=topp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=h3p}
T {CH4P: Ch, as CH1} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CH4P model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=topp}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=h4p}
T {CH5P: Ch, as CH1} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CH5P model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=topp}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=h5p}
T {CH6P: Ch, as CH1} 940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CH6P model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=topp}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=h6p}
T {CFAP: Cf = two Ch units in parallel: gain 4 by unit ratio} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CFAP model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=topp}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=bfp}
T {CFBP: second Cf unit} 1340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CFBP model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=topp}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=bfp}
T {COFFP: Coff ~33 fF = 0.26 Cf: shifts the residue by -0.26 V against the ramp overshoot of the drawn core (0.14 Cf on the schematic before)} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=COFFP model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=topp}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=boffp}
T {CH1N: Ch 62.5 fF (6.4u square, 1.5 fF/um2 + 0.04 fF/um): half-unit} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CH1N model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l19 lab=topn}
C {lab_pin.sym} 0 270 0 0 {name=l20 lab=h1n}
T {CH2N: Ch, as CH1} 140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 0 0 {name=CH2N model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=l21 lab=topn}
C {lab_pin.sym} 200 270 0 0 {name=l22 lab=h2n}
T {CH3N: Ch, as CH1} 340 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 240 0 0 {name=CH3N model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l23 lab=topn}
C {lab_pin.sym} 400 270 0 0 {name=l24 lab=h3n}
T {CH4N: Ch, as CH1} 540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=CH4N model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=l25 lab=topn}
C {lab_pin.sym} 600 270 0 0 {name=l26 lab=h4n}
T {CH5N: Ch, as CH1} 740 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 240 0 0 {name=CH5N model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l27 lab=topn}
C {lab_pin.sym} 800 270 0 0 {name=l28 lab=h5n}
T {CH6N: Ch, as CH1} 940 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 240 0 0 {name=CH6N model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 210 0 0 {name=l29 lab=topn}
C {lab_pin.sym} 1000 270 0 0 {name=l30 lab=h6n}
T {CFAN: Cf = two Ch units in parallel: gain 4 by unit ratio} 1140 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 240 0 0 {name=CFAN model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 210 0 0 {name=l31 lab=topn}
C {lab_pin.sym} 1200 270 0 0 {name=l32 lab=bfn}
T {CFBN: second Cf unit} 1340 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 240 0 0 {name=CFBN model=cap_cmim w=6.4u l=6.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 210 0 0 {name=l33 lab=topn}
C {lab_pin.sym} 1400 270 0 0 {name=l34 lab=bfn}
T {COFFN: Coff ~33 fF = 0.26 Cf: shifts the residue by -0.26 V against the ramp overshoot of the drawn core (0.14 Cf on the schematic before)} 1540 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 240 0 0 {name=COFFN model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l35 lab=topn}
C {lab_pin.sym} 1600 270 0 0 {name=l36 lab=boffn}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=topp}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=h1p}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=h2p}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=h3p}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=h4p}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=h5p}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=h6p}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=bfp}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=boffp}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=topn}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=h1n}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=h2n}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=h3n}
C {iopin.sym} -400 -20 0 0 {name=p15 lab=h4n}
C {iopin.sym} -400 0 0 0 {name=p16 lab=h5n}
C {iopin.sym} -400 20 0 0 {name=p17 lab=h6n}
C {iopin.sym} -400 40 0 0 {name=p18 lab=bfn}
C {iopin.sym} -400 60 0 0 {name=p19 lab=boffn}
T {capdac: MDAC capacitors of both sides, top plates (PLUS) on the summing nodes; vss kept for the dummy ring the layout adds} -400 -400 0 0 0.25 0.25 {}
