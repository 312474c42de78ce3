* stage_core: one 2.5-bit zero-crossing MDAC stage without its comparators (the block that is drawn).
* Flip-around MDAC per side: six half-units Ch and Cf = 2 Ch sample the input in phase 1 (top plates on vrefn,
* released first by p1e); in phase 2 half-unit j goes to vrefp if tj else vrefn (mirrored on the negative side),
* Cf's bottom plate goes to the output, and the offset unit flips. The outputs are preset to the rails, then the
* ramp drives them until the detector sees the summing nodes cross: residue = 4 vin - D Vref - (Coff/Cf) 1 V.
* The leaves are the xschem cells under netlist/; this level only wires them, with estimated wire loads.
.subckt stage_core vdd vss inp inn outp outn vrefp vrefn ibr ibz ck t1 t2 t3 t4 t5 t6 p1 p1e p2 stb
xpg vdd vss ck zc p1 p1e p2 pre stb ren zen phasegen
xbsp vdd vss inp p1 h1p h2p h3p h4p h5p h6p bfp bootsw
xbsn vdd vss inn p1 h1n h2n h3n h4n h5n h6n bfn bootsw
xtop vss vrefn vxp vxn p1e topsw
xcap vss vxp h1p h2p h3p h4p h5p h6p bfp boffp vxn h1n h2n h3n h4n h5n h6n bfn boffn capdac
xdac vdd vss p1 p2 t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn dacsw
xcfp vdd vss bfp outp p2 cfsw
xcfn vdd vss bfn outn p2 cfsw
xzcd vdd vss vxp vxn zen ibz zc zcd
xramp vdd vss outp outn ibr ren pre ramp
* wire-load estimates (metal over the array and to the detector, ~0.1 fF/um): summing nodes 60 um each,
* outputs 150 um each to the next stage and the comparators, bottom plates 20 um each
cwxp vxp vss 6f
cwxn vxn vss 6f
cwop outp vss 15f
cwon outn vss 15f
cwfp bfp vss 2f
cwfn bfn vss 2f
.ends stage_core
