# capdac: MDAC capacitors, both sides

`.subckt capdac vss topp h1p h2p h3p h4p h5p h6p bfp boffp topn h1n h2n h3n h4n h5n h6n bfn boffn`
(schematic `xschem/capdac.sch`).

cap_cmim only, one instance per capacitor, PLUS (top plate) on topp/topn (the summing nodes):
| caps per side | size | value (1.5 fF/um2 + 0.04 fF/um) | why |
|---|---|---|---|
| CH1..CH6 | 6.4u x 6.4u | 62.46 fF | DAC half-unit, one thermometer bit each |
| CFA, CFB | 6.4u x 6.4u each, both on bf | 124.9 fF | Cf = 2 Ch from unit cells: gain (6 Ch + Cf)/Cf = 4 by ratio |
| COFF | 4.6u x 4.6u | about 33 fF = 0.26 Cf | shifts the residue by -(Coff/Cf) x 1.0 V = -0.26 V against the ramp overshoot of the drawn core (3.36u, 0.14 Cf, on the schematic before the layout) |

18 capacitors, no MOSFET. Total per side about 0.53 pF (6 Ch + Cf + Coff). vss is kept as a port for the dummy
ring of the layout; nothing connects to it in the schematic.

## Measured (deck `benches/blocks/sampling_tb.sp`: bootsw x2, capdac, topsw, dacsw, cfsw x2)
Five conversions, inputs -0.95..+0.95 V differential through 50 ohm, codes D = +1, -2, +3, -3, 0 (each shown
after the previous cycle's code, as the comparators do), cfsw outputs held at 0.7 / 0.5 V. The summing nodes
at the end of p2 are compared with charge conservation using the nominal capacitances above plus the bench's
20 fF summing-node load (tops sampled at 0.35 V, plates at the input, then flipped).
| figure | tt (build/run/sampling_tt) | ss_cold (build/run/sampling_ss_cold) | ff_hot (build/run/sampling_ff_hot) |
|---|---|---|---|
| single-ended error, worst of 10 | 8.1 mV (-4.4..-8.1 mV, mostly the -8 mV pedestal) | 5.6 mV | 20.6 mV |
| single-ended error less the measured pedestal, worst | 8.9 mV | 3.4 mV | 30 mV |
| differential error, worst (at the largest swing, 0.61 V) | 9.0 mV | 2.3 mV | 31.7 mV |
| differential error as a gain term | -1.14 % (= 6.1 fF of unmodelled top-plate capacitance per side) | -0.34 % | -3.6 % |
The same deck at tt with reltol=1e-3 (build/run/sampling_tt_reltol1e-3) agrees within 0.1 mV.

At tt the differential error is proportional to the swing: the top plates carry ~6 fF more than counted
(switch junctions and overlaps), which changes the feedback factor but not the converged residue (the ZCD
forces the summing node back to its crossing level); with that term fitted, the remaining differential errors are within
2.0 mV (by hand from the five printed errors and predictions). At ff_hot the extra term is topsw leakage over the 12 ns hold (see the topsw note, Open points).

## Open points
- Common-centroid placement and the dummy ring are layout work; the ratio-mismatch row needs the layout.

## Layout
layout/capdac.tcl draws the array as eight columns by five rows of 8.4 um slots: six data columns, P and N
interleaved and each P column the mirror image of an N column about the axis, with Cf and Coff in the middle row,
and a ring of 22 dummy units whose plates are shorted through an outward tab and tied to vss through a metal5 ring.
Each data column's top plates share a TopMetal1 strip, which steps down to a metal3 bar above the array (one bar a
side, of equal length), and the bars leave on the axis. Each unit's bottom plate drops on metal4 under the units
below it to the array's bottom edge; only the Cf lines also run to the top edge, where the Cf switches are.
