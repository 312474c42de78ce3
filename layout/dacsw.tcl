# DAC bottom-plate switches: six identical bit slices, then the p1/p2 inverters and offset switches

# one piece of the block drawn by lay::finish at x0; returns its dict
proc dacsw_piece {rows ports x0} {
    dict set lay::B nrow 0
    foreach r $rows { lay::row {*}$r }
    return [lay::finish $ports $x0 0]
}

# rows of bit k; nets other than the shared ones have the same name in every slice, so
# the channel tracks and spines come out in the same order and every slice is the same
proc dacsw_bit {k} {
    return [list \
        [list n vss [list {tap} \
            [list MGPD$k gp t p2b 1.5 0.13 1] [list MGND$k gn t vss 1.5 0.13 1] \
            [list MGNK$k gn p2b vss 0.3 0.13 1] [list MIPD$k gpb gp vss 3 0.13 1] \
            [list MIND$k gnb gn vss 1.2 0.13 1] [list MNP$k hp gn vrefn 3.5 0.13 1] \
            [list MNN$k hn gpb vrefn 3.5 0.13 1]]] \
        [list p vdd [list {tap} \
            [list MGPU$k gp t vdd 2 0.13 1] [list MGPK$k gp p2 vdd 1 0.13 1] \
            [list MGNU$k gn t p2 1 0.13 1] [list MIPU$k gpb gp vdd 1.5 0.13 1] \
            [list MINU$k gnb gn vdd 4 0.13 1] [list MPP$k hp gp vrefp 8 0.13 1] \
            [list MPN$k hn gnb vrefp 8 0.13 1]]]]
}

proc draw_dacsw {} {
    set shared {p2 p2b vdd vrefn vrefp vss}

    lay::block dacsw

    # bit slices, bit 1 at the left
    set x0 0
    set pieces {}
    for {set k 1} {$k <= 6} {incr k} {
        set B [dacsw_piece [dacsw_bit $k] [concat $shared {t hp hn}] $x0]
        lappend pieces [list $k $B]
        set x0 [expr {[dict get $B xmax] + 0.5}]
    }

    # p1, p2 inverters and offset-plate switches
    set rows {
        {n vss {{tap} {MI2N p2b p2 vss 6 0.13 1} {MI1N p1b p1 vss 0.3 0.13 1}
                {MOPN boffp p1 vrefn 1 0.13 1} {MONN boffn p2 vrefn 1 0.13 1}}}
        {p vdd {{tap} {MI2P p2b p2 vdd 3 0.13 1} {MI1P p1b p1 vdd 0.6 0.13 1}
                {MOPP boffp p2b vrefp 2 0.13 1} {MONP boffn p1b vrefp 2 0.13 1}}}
    }
    set B [dacsw_piece $rows [concat $shared {p1 boffp boffn}] $x0]
    lappend pieces [list off $B]
    set xmax [dict get $B xmax]

    # the pieces' own labels go; the block's are put at its top edge below
    set ytop 0
    foreach pc $pieces { set ytop [expr {max($ytop, [dict get [lindex $pc 1] ymax])}] }
    box 0 0 [lay::snap $xmax] [lay::snap $ytop]
    erase labels

    # shared buses above the pieces, one metal3 track a net, via3 onto each piece's spine
    set ybus [expr {$ytop + 0.5}]
    set i 0
    foreach n $shared { dict set busy $n [expr {$ybus + $i * 0.5}]; incr i }
    set yedge [expr {$ybus + [llength $shared] * 0.5 + 0.2}]
    set xa $xmax
    foreach n $shared { set xa [expr {min($xa, [dict get [dict get [lindex $pieces 0 1] portx] $n])}] }
    foreach n $shared {
        set y [dict get $busy $n]
        lay::rect metal3 [expr {$xa - 0.15}] [expr {$y - 0.1}] [expr {$xmax - 0.2}] [expr {$y + 0.1}]
    }

    # spines up to the buses, or to the top edge for the block's ports
    set labels {}
    foreach pc $pieces {
        lassign $pc k B
        set yb [dict get $B ymax]
        dict for {n x} [dict get $B portx] {
            if {[lsearch -exact $shared $n] >= 0} {
                set y [dict get $busy $n]
                lay::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                if {$k eq "off" && $n ne "p2b"} {
                    lay::rect metal4 [expr {$x - 0.1}] [expr {$yb - 0.3}] [expr {$x + 0.1}] $yedge
                    dict set labels $n $x
                } else {
                    lay::rect metal4 [expr {$x - 0.1}] [expr {$yb - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.15}]
                }
                continue
            }
            switch -- $n {
                t { set name t$k }
                hp { set name h${k}p }
                hn { set name h${k}n }
                default { set name $n }
            }
            if {[lsearch -exact {p1 boffp boffn} $n] < 0 && $k eq "off"} { continue }
            if {![string match {[th]*} $name] && $k ne "off"} { continue }
            lay::rect metal4 [expr {$x - 0.1}] [expr {$yb - 0.3}] [expr {$x + 0.1}] $yedge
            dict set labels $name $x
        }
    }

    # port labels in the netlist's order
    foreach n {vdd vss p1 p2 t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp
               h1n h2n h3n h4n h5n h6n boffn} {
        set x [dict get $labels $n]
        box [lay::snap [expr {$x - 0.1}]] [lay::snap [expr {$yedge - 0.3}]] [lay::snap [expr {$x + 0.1}]] [lay::snap $yedge]
        label $n c metal4
        port make
    }
}
