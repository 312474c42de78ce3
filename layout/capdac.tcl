# capacitor array: P and N columns interleaved about the detector's axis, dummies all round
proc draw_capdac {} {
    lay::block capdac
    set unit 6.4
    set small 4.6
    set px 8.4
    set py 8.4

    # slot centres: columns 0..7, rows 0..4, with room for the top-plate bars under row 4
    for {set c 0} {$c < 8} {incr c} { set x($c) [expr {$c * $px}] }
    for {set r 0} {$r < 4} {incr r} { set y($r) [expr {$r * $py}] }
    set y(4) [expr {3 * $py + $py + 4.0}]
    set axis [expr {3.5 * $px}]
    set ybot -7.0
    set ytop [expr {$y(4) + 5.4}]

    # column c holds P (odd c) or N (even c); each P unit's mirror about the axis is its N twin
    set slots {
        1 {XCH1P h1p XCFAP bfp XCH4P h4p}
        3 {XCH2P h2p XCOFFP boffp XCH5P h5p}
        5 {XCH3P h3p XCFBP bfp XCH6P h6p}
        6 {XCH1N h1n XCFAN bfn XCH4N h4n}
        4 {XCH2N h2n XCOFFN boffn XCH5N h5n}
        2 {XCH3N h3n XCFBN bfn XCH6N h6n}
    }

    # data capacitors and their bottom-plate lines (metal4, under the other rows)
    set lines {}
    foreach {c list} $slots {
        set r 1
        foreach {inst net} $list {
            set w [expr {[string match XCOFF* $inst] ? $small : $unit}]
            lay::place [dict create name [lay::mimdef $w $w]] $inst $x($c) $y($r)
            set xl [expr {$x($c) + ($r - 2) * 1.2}]
            lay::rect via4 [expr {$xl - 0.1}] [expr {$y($r) - 0.1}] [expr {$xl + 0.1}] [expr {$y($r) + 0.1}]
            # the DAC switches sit below the array and the Cf switches above it, so only bf runs through
            set yl [expr {[string match bf* $net] ? $ytop : $y($r) + 0.3}]
            lay::rect metal4 [expr {$xl - 0.1}] $ybot [expr {$xl + 0.1}] $yl
            lappend lines $net $xl
            incr r
        }
    }

    # feedback capacitors: two units a side, joined under the array
    foreach {net yb} {bfp -5.6 bfn -6.4} {
        set xs {}
        foreach {n xl} $lines { if {$n eq $net} { lappend xs $xl } }
        set xs [lsort -real $xs]
        lay::rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$yb - 0.1}] [expr {[lindex $xs end] + 0.2}] [expr {$yb + 0.1}]
        foreach xl $xs { lay::rect via3 [expr {$xl - 0.1}] [expr {$yb - 0.1}] [expr {$xl + 0.1}] [expr {$yb + 0.1}] }
    }

    # top plates: a TopMetal1 strip a column, down to metal3 bars above row 3
    set ybar(p) [expr {$y(3) + 6.1}]
    set ybar(n) [expr {$y(3) + 7.5}]
    set xv 29.4
    foreach {c list} $slots {
        set side [expr {$c % 2 ? "p" : "n"}]
        set xs [expr {$side eq "p" ? $x($c) + 2.2 : $x($c) - 2.2}]
        set xa [expr {min($x($c) - 1.0, $xs - 0.63)}]
        set xb [expr {max($x($c) + 1.0, $xs + 0.63)}]
        lay::rect metal6 [expr {$x($c) - 1.0}] $y(1) [expr {$x($c) + 1.0}] [expr {$y(3) + 4.0}]
        lay::rect metal6 $xa [expr {$y(3) + 4.0 - 1.7}] $xb [expr {$y(3) + 5.34}]
        lay::rect metal5 [expr {$xs - 0.4}] [expr {$y(3) + 4.1}] [expr {$xs + 0.4}] [expr {$y(3) + 5.6}]
        lay::rect via5 [expr {$xs - 0.31}] [expr {$y(3) + 4.2}] [expr {$xs + 0.31}] [expr {$y(3) + 4.82}]
        lay::rect via4 [expr {$xs - 0.1}] [expr {$y(3) + 5.3}] [expr {$xs + 0.1}] [expr {$y(3) + 5.5}]
        lay::rect metal4 [expr {$xs - 0.1}] [expr {$y(3) + 5.2}] [expr {$xs + 0.1}] [expr {$ybar($side) + 0.15}]
        lay::rect via3 [expr {$xs - 0.1}] [expr {$ybar($side) - 0.1}] [expr {$xs + 0.1}] [expr {$ybar($side) + 0.1}]
        lappend bar($side) $xs
    }
    foreach side {p n} {
        set xs [lsort -real $bar($side)]
        lay::rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$ybar($side) - 0.1}] [expr {[lindex $xs end] + 0.2}] [expr {$ybar($side) + 0.1}]
        set xp [expr {$side eq "p" ? $axis - 1.5 : $axis + 1.5}]
        lay::rect via3 [expr {$xp - 0.1}] [expr {$ybar($side) - 0.1}] [expr {$xp + 0.1}] [expr {$ybar($side) + 0.1}]
        lay::rect metal4 [expr {$xp - 0.1}] [expr {$ybar($side) - 0.15}] [expr {$xp + 0.1}] $ytop
        lappend lines top$side $xp
    }

    # dummies: plates shorted through an outward tab, all on vss through the metal5 ring
    set dummies {}
    for {set c 0} {$c < 8} {incr c} { lappend dummies $c 0 0 -1 $c 4 0 1 }
    for {set r 1} {$r < 4} {incr r} { lappend dummies 0 $r -1 0 7 $r 1 0 }
    set k 0
    foreach {c r dx dy} $dummies {
        lay::place [dict create name [lay::mimdef $unit $unit]] XDUM$k $x($c) $y($r)
        incr k
        set xc $x($c); set yc $y($r)
        if {$dy != 0} {
            lay::rect metal5 [expr {$xc - 1.0}] [expr {$yc + $dy * 3.7}] [expr {$xc + 1.0}] [expr {$yc + $dy * 5.1}]
            lay::rect via5 [expr {$xc - 0.31}] [expr {$yc + $dy * 4.13}] [expr {$xc + 0.31}] [expr {$yc + $dy * 4.75}]
            lay::rect metal6 [expr {$xc - 1.0}] [expr {$yc + $dy * 2.0}] [expr {$xc + 1.0}] [expr {$yc + $dy * 5.07}]
        } else {
            lay::rect metal5 [expr {$xc + $dx * 3.7}] [expr {$yc - 1.0}] [expr {$xc + $dx * 5.1}] [expr {$yc + 1.0}]
            lay::rect via5 [expr {$xc + $dx * 4.13}] [expr {$yc - 0.31}] [expr {$xc + $dx * 4.75}] [expr {$yc + 0.31}]
            lay::rect metal6 [expr {$xc + $dx * 2.0}] [expr {$yc - 1.0}] [expr {$xc + $dx * 5.07}] [expr {$yc + 1.0}]
        }
    }
    set h 3.8
    lay::rect metal5 [expr {$x(0) - $h}] [expr {$y(0) - $h}] [expr {$x(7) + $h}] [expr {$y(0) - $h + 1.0}]
    lay::rect metal5 [expr {$x(0) - $h}] [expr {$y(4) + $h - 1.0}] [expr {$x(7) + $h}] [expr {$y(4) + $h}]
    lay::rect metal5 [expr {$x(0) - $h}] [expr {$y(0) - $h}] [expr {$x(0) - $h + 1.0}] [expr {$y(4) + $h}]
    lay::rect metal5 [expr {$x(7) + $h - 1.0}] [expr {$y(0) - $h}] [expr {$x(7) + $h}] [expr {$y(4) + $h}]
    lay::rect via4 [expr {$x(0) - 0.1}] [expr {$y(4) - 0.1}] [expr {$x(0) + 0.1}] [expr {$y(4) + 0.1}]
    lay::rect metal4 [expr {$x(0) - 0.1}] [expr {$y(4) - 0.3}] [expr {$x(0) + 0.1}] $ytop
    lappend lines vss $x(0)

    # pins: top plates, vss and bf at the top edge, bottom plates at the bottom edge
    foreach {net xl} $lines {
        if {![string match h* $net] && ![string match boff* $net]} {
            box [lay::snap [expr {$xl - 0.1}]] [lay::snap [expr {$ytop - 0.3}]] [lay::snap [expr {$xl + 0.1}]] [lay::snap $ytop]
            label $net c metal4
            port make
        }
        if {$net ne "vss" && ![string match top* $net]} {
            box [lay::snap [expr {$xl - 0.1}]] [lay::snap $ybot] [lay::snap [expr {$xl + 0.1}]] [lay::snap [expr {$ybot + 0.3}]]
            label $net c metal4
            port make
        }
    }
}
