* stage_core: one zero-crossing MDAC stage without its comparators (the drawn block)
.subckt stage_core vdd vss inp inn outp outn vrefp vrefn ibr ibz ck zcp xd t1 t2 t3 t4 t5 t6 p1 p1b p1e stbb
xpg vdd vss ck zc zcp p1 p1b p1e p2 pre stbb p2d zen xd phasegen

* sampling network and array
xbsp vdd vss inp p1 h1p h2p h3p h4p h5p h6p bfp bootsw
xbsn vdd vss inn p1 h1n h2n h3n h4n h5n h6n bfn bootsw
xtop vss vrefn vxp vxn p1e topsw
xcap vss vxp h1p h2p h3p h4p h5p h6p bfp boffp vxn h1n h2n h3n h4n h5n h6n bfn boffn capdac

* amplify phase
xdac vdd vss p1 p2d t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn dacsw
xcfp vdd vss bfp outp p2 cfsw
xcfn vdd vss bfn outn p2 cfsw
xzcd vdd vss vxp vxn zen ibz zc zcb zcd
xramp vdd vss outp outn ibr pre zen zc zcb ramp

.ends stage_core
