# top-plate switches
proc draw_topsw {} {
    lay::block topsw
    lay::row n vss {{tap} {MTP vxp p1e vrefn 12 0.13 3} {MTN vxn p1e vrefn 12 0.13 3}}
    lay::finish {vss vrefn vxp vxn p1e}
}
