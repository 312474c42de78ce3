# stage_core: the drawn core

`.subckt stage_core vdd vss inp inn outp outn vrefp vrefn ibr ibz ck zcp xd t1 .. t6 p1 p1b p1e stbb`.
Schematic `spice/stage_core.spice`, layout `layout/stage_core.tcl` (Magic, `make layout`), its own configuration
`signoff/stage_core.toml`, core bench `benches/core.sp`. Every stage of the converter uses this one drawing.

## How it is drawn
Magic runs one script, layout/stage_core.tcl. It sources layout/draw.tcl, which holds the placement and strap
procedures, and one file a block (topsw, capdac, bootsw, dacsw, cfsw, zcd, ramp, phasegen). Every transistor,
capacitor and resistor is a kit device from Magic's sg13g2 generators; the script places them and draws its own
straps. A block is a stack of rows of one device type. Below each row runs its source/drain channel and above it its
gate channel, one metal3 track a net, reached from every terminal by a metal2 stub. Tracks of one net in several
channels meet on a metal4 spine beside the rows, and a block's pins are the spines' ends at its top edge. Tracks and
spines sit on a 1 um pitch.

stage_core stacks the blocks in three rows with the capacitor array in the middle:

| row | blocks | pins face |
|---|---|---|
| bottom | bootstrapped switch (P), DAC switches (centred under the array), bootstrapped switch (N) | up, to the array |
| middle | capacitor array | both edges: the bottom-plate lines run through it |
| top (turned over) | phase generator, top-plate switches, detector (on the array's axis), ramp, Cf switches (P, N) | down, to the array |

Between two rows runs a channel with one metal3 track a net. A net that no block carries through from one channel to
the other, and every port, gets a metal4 spine on the side of the core nearer its pins. Supplies and references have
1 um tracks and spines. The core measures 345 x 300 um.

## Matching
- Array: six P and six N columns interleaved (P N P N P N from the left), each P column the mirror image of an N
  column about the array's axis, with Cf and Coff in the middle row and a ring of dummy units all round, their
  plates shorted and on vss. Top plates run as a TopMetal1 strip a column to two metal3 bars of equal length, and
  leave on the axis. Bottom plates run on metal4 under the array to its edges.
- Detector: its input pair is sixteen two-finger pieces, ABBA ABBA ABBA ABBA, in its own n-well tied to the common
  source, and the detector is placed with the pair on the array's axis.
- Ramp: both mirrors are rows of unit devices with dummies at the ends, the output devices' units spread round
  the reference and replica units.

## The isolated p-well
The bootstrapped switches' devices sit in an isolated p-well (the kit's isolbox). Magic extracts no isolbox, and in
a hierarchical extraction it gives every device in the well a body net of its own, so `make layout` extracts
bootsw and stage_core itself: flattened (layout/extract.tcl), with layout/extracted.py adding one isolbox a drawn
ring (its outer size, 18.7 x 7.85 um) and the schematic's net names. Both configurations take that netlist as the
cells' `extracted`, and signoff's pex check matches it with the schematic. signoff's LVS of the two cells stops at
the isolbox (a 'tool:' row in signoff/pending); netgen matches the same netlist with the schematic in
tests/test_layout.py.

## Wiring against the estimates
Extracted wiring capacitance of the core's nodes (Magic, capacitance only, couplings to every other net included),
from `make layout` on the commit that closes this cut, against the wire-load estimates that stood in the schematic
before:

| node | estimate | extracted | largest part |
|---|---|---|---|
| vxp / vxn (summing nodes) | 6 fF | 48.9 / 47.2 fF | to each other 12 fF; the detector's own 10 fF a side; the top-plate switches' 6.5 fF |
| outp / outn | 15 fF | 92.6 / 85.5 fF | the ramp's own 38 fF a side, the Cf switches' 15 fF |
| bfp / bfn (Cf bottom plates) | 2 fF | 84.7 / 91.2 fF | the array's Cf lines through it (25 fF), the tracks to both switches |
| inp / inn | (comparators, in stage) | 65.0 / 53.7 fF | the input tracks to the bootstrapped switches |
| h1p .. h6p (bottom plates) | none | 46 .. 57 fF | the DAC switches' and bootstrapped switches' own 11 to 14 fF each |
| p2 / p2d | (phase generator bench) | 84.8 / 160.4 fF | p2d runs from the phase generator above the array to the DAC switches below it |

The summing nodes carry about 9 % of the array's capacitance (550 fF a side) in wiring. In the noise bench the
detector, ramp,
array and switches are the extracted blocks, and only the wiring between them is added from this netlist.

## Design failures
The failures met while drawing the core are in doc/design_notes.rst (notes 11 to 15): the generator's rule breaks,
the second GDS write that dropped the resistors' implant, the split isolated well, the crossing deadline missed by
the first drawn core, and a block's drawing coming back from an earlier run.
