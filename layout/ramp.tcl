# current ramp

# common-centroid row: one letter a unit, D a dummy tied to the rail; units maps a letter to {inst drain}
proc ramp_mirror {pattern units gate rail w l} {
    set items {{tap}}
    set count [dict create]
    set d 0
    foreach c [split $pattern {}] {
        if {$c eq "D"} {
            lappend items [list XD${rail}_$d $rail $rail $rail $w $l 1]
            incr d
            continue
        }
        lassign [dict get $units $c] inst drain uw
        dict incr count $c
        set k [dict get $count $c]
        lappend items [list ${inst}_$k $drain $gate $rail $uw $l 1]
    }
    lappend items {tap}
    return $items
}

proc draw_ramp {} {
    lay::block ramp

    # vbn mirror: MNR and MNX one unit each, MNO nine units of 3.83u
    set nmirror [ramp_mirror DOOOROOOXOOOD \
        {O {XMNO xn 3.83} R {XMNR xnr 4} X {XMNX vbpc 4}} vbn vss 4 0.4]

    # cascodes, bias diodes and the output switches of the N side
    set nother {
        {tap}
        {XMNRC vbn vbnc xnr 4 0.25 1} {XMNB1 vbnc vbnc snb 4 0.25 1} {XMNB2 snb vbnc vss 0.7 0.3 1}
        {XMNXS vbpc vdd vss 0.15 4 1} {XMNS yn zcb xn 10 0.13 2} {XMNE wn zen yn 10 0.13 2}
        {tap}
        {XMNC outn vbnc wn 24 0.25 2} {XMPRE outp pre vss 16 0.13 4} {XMPIN preb pre vss 4 0.13 2}
        {XMZIN zenb zen vss 2 0.13 1}
        {tap}
    }

    # cascodes, bias diode and the output switches of the P side
    set pother {
        {tap}
        {XMPRC ibias vbpc xr 6.6 0.13 1} {XMPXC vbn vbpc xx 6.6 0.13 1} {XMPB1 vbpc vbpc spb 6.6 0.13 1}
        {XMPB2 spb vbpc vdd 1.8 0.3 1} {XMPS yp zc xp 20 0.13 4} {XMPE wp zenb yp 20 0.13 4}
        {tap}
        {XMPC outp vbpc wp 40 0.13 4} {XMPREP outn preb vdd 40 0.13 8} {XMPIP preb pre vdd 8 0.13 4}
        {XMZIP zenb zen vdd 4 0.13 2}
        {tap}
    }

    # ibias mirror: MPR, MPX, MPY one unit each, MPO nine; MPO and the MPR, MPX pair share the centre
    set pmirror [ramp_mirror DOOOYOROXODOOOD \
        {O {XMPO xp 6.6} R {XMPR xr 6.6} X {XMPX xx 6.6} Y {XMPY vbnc 6.6}} ibias vdd 6.6 0.2]

    lay::row n vss $nmirror
    lay::row n vss $nother
    lay::row p vdd $pother
    lay::row p vdd $pmirror
    lay::finish {vdd vss outp outn ibias pre zen zc zcb}
}
