# phase generator

# rppd def from the kit's generator, with the centres of its two heads
proc phasegen_resdef {l} {
    set g [lay::keep [magic::gencell_makecell sg13g2::rppd w 0.5 l $l bar 0]]
    set f [file join $::lay::tmp $g]
    set scale 0.01
    set layer ""
    set low {1e9 1e9 -1e9 -1e9}
    set high $low
    set fh [open $f.mag]
    while {[gets $fh line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "via1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set side [expr {$b < 0 ? "low" : "high"}]
            lassign [set $side] x1 y1 x2 y2
            set $side [list [expr {min($x1, $a)}] [expr {min($y1, $b)}] [expr {max($x2, $c)}] [expr {max($y2, $d)}]]
        }
    }
    close $fh

    # the cell is centred on its body: one head below, one above
    set heads {}
    foreach r [list $low $high] {
        lassign $r x1 y1 x2 y2
        lappend heads [list [expr {($x1 + $x2) / 2.0 * $scale}] [expr {($y1 + $y2) / 2.0 * $scale}]]
    }
    return [dict create name $g heads $heads]
}

# metal4 spine at x stretched to cover y
proc phasegen_reach {x y ytop} {
    box [lay::snap [expr {$x - 0.05}]] -100 [lay::snap [expr {$x + 0.05}]] [lay::snap [expr {$ytop + 100}]]
    select clear
    select area metal4
    lassign [select bbox] x1 y1 x2 y2
    select clear
    lay::rect metal4 [expr {$x - 0.1}] [expr {min($y - 0.15, $y1)}] [expr {$x + 0.1}] [expr {max($y + 0.15, $y2)}]
    lay::rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# spine of a net that is no port: its label goes, and it ends at its highest track
proc phasegen_unport {x ytop} {
    box [lay::snap [expr {$x - 0.1}]] [lay::snap [expr {$ytop - 0.3}]] [lay::snap [expr {$x + 0.1}]] [lay::snap $ytop]
    erase labels
    box [lay::snap [expr {$x - 0.05}]] -100 [lay::snap [expr {$x + 0.05}]] [lay::snap $ytop]
    select clear
    select area via3
    set y [lindex [select bbox] 3]
    select clear
    box [lay::snap [expr {$x - 0.1}]] [lay::snap [expr {$y + 0.05}]] [lay::snap [expr {$x + 0.1}]] [lay::snap $ytop]
    erase metal4
}

# resistor head at (x, y) to the spine at xs: vias stepped left up to a metal5 strap
proc phasegen_head {x y xs ytop} {
    lay::rect metal2 [expr {$x - 0.18}] [expr {$y - 0.225}] [expr {$x + 0.18}] [expr {$y + 0.225}]
    lay::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lay::rect metal3 [expr {$x - 0.65}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lay::rect via3 [expr {$x - 0.6}] [expr {$y - 0.1}] [expr {$x - 0.4}] [expr {$y + 0.1}]
    lay::rect metal4 [expr {$x - 1.15}] [expr {$y - 0.15}] [expr {$x - 0.35}] [expr {$y + 0.15}]
    lay::rect via4 [expr {$x - 1.1}] [expr {$y - 0.1}] [expr {$x - 0.9}] [expr {$y + 0.1}]
    lay::rect metal5 [expr {$xs - 0.15}] [expr {$y - 0.2}] [expr {$x - 0.85}] [expr {$y + 0.2}]
    phasegen_reach $xs $y $ytop
}

# MIM centred at (x, y), right of the spines: bottom plate on metal5 to the vss spine, top plate on metal6
# to a via5 pad just left of its own spine
proc phasegen_mim {inst w x y topnet B} {
    set g [lay::mimdef $w $w]
    lay::place [dict create name $g] $inst $x $y
    set sx [dict get $B portx]
    set ytop [dict get $B ymax]

    set xs [dict get $sx vss]
    set yb [expr {$y - $w / 2.0 + 0.5}]
    lay::rect metal5 [expr {$xs - 0.15}] [expr {$yb - 0.2}] [expr {$x - $w / 2.0}] [expr {$yb + 0.2}]
    phasegen_reach $xs $yb $ytop

    set xs [dict get $sx $topnet]
    lay::rect metal6 [expr {$xs - 1.2}] [expr {$y - 0.82}] $x [expr {$y + 0.82}]
    lay::rect metal5 [expr {$xs - 0.87}] [expr {$y - 0.31}] [expr {$xs + 0.15}] [expr {$y + 0.31}]
    lay::rect via5 [expr {$xs - 0.87}] [expr {$y - 0.31}] [expr {$xs - 0.25}] [expr {$y + 0.31}]
    phasegen_reach $xs $y $ytop
}

proc draw_phasegen {} {
    lay::block phasegen

    # clock and crossing delays, p1e, p1b, p1
    set n1 {
        {tap}
        {XMXN ckr ck vss 1 0.13 1} {XMZN zr zcp vss 0.5 0.13 1} {XMZ2N zd zdb vss 1 0.13 1}
        {XME1N p1e ckbd vss 4 0.13 1} {XME2N p1e zd vss 4 0.13 1} {XMAN p1n p1e vss 4 0.13 1}
        {XMBN p1b p1e vss 4 0.13 2} {XMDN p1 p1n vss 10 0.13 2} {XMGN p1off p1 vss 1 0.13 1}
        {tap}
    }
    set p1 {
        {tap}
        {XMXP ckbd ck vdd 3 0.13 1} {XMZP zdb zcp vdd 0.5 0.13 1} {XMZ2P zd zdb vdd 2 0.13 1}
        {XME1P e1 ckbd vdd 1.5 0.13 1} {XME2P p1e zd e1 1.5 0.13 1} {XMAP p1n p1e vdd 4 0.13 1}
        {XMBP p1b p1e vdd 6 0.13 2} {XMDP p1 p1n vdd 14 0.13 2} {XMGP p1off p1 vdd 2 0.13 1}
        {tap}
    }

    # p2 NAND, p2 and stbb drivers, pre delay
    set n2 {
        {tap}
        {XMN1N p2n ckbd n1 4 0.13 1} {XMN2N n1 p1off vss 4 0.13 1} {XMPN p2 p2n vss 8 0.13 4}
        {XMMN stb p2n vss 2 0.13 1} {XMSN stbb stb vss 3 0.13 2} {XMU1N pa p2n vss 4 0.13 1}
        {XMV1N pu pa vss 2 0.13 1} {XMU2N pc pu vss 1 0.13 1} {XMV2N pre pc vss 1.5 0.13 1}
        {tap}
    }
    set p2 {
        {tap}
        {XMN1P p2n ckbd vdd 4 0.13 1} {XMN2P p2n p1off vdd 1 0.13 1} {XMPP p2 p2n vdd 12 0.13 4}
        {XMMP stb p2n vdd 3 0.13 1} {XMSP stbb stb vdd 4 0.13 2} {XMU1P ra p2n vdd 4 0.13 1}
        {XMV1P pu pa vdd 12 0.13 1} {XMU2P rc pu vdd 4 0.13 1} {XMV2P pre pc vdd 6 0.13 1}
        {tap}
    }

    # crossing latch, DAC enable and zen
    set n3 {
        {tap}
        {XMQ1N xd pre vss 0.5 0.13 1} {XMQ2N xd qb vss 0.5 0.13 1} {XMB1N qb zc vss 2 0.13 1}
        {XMB2N qb xd vss 1 0.13 1} {XMDAN p2d pu vss 6 0.13 2}
        {XMZE1N zen p2n vss 1 0.13 1} {XMZE2N zen xd vss 1 0.13 1}
        {tap}
    }
    set p3 {
        {tap}
        {XMQ1P q1 pre vdd 8 0.13 1} {XMQ2P xd qb q1 8 0.13 1} {XMB1P b1 zc vdd 2 0.13 1}
        {XMB2P qb xd b1 2 0.13 1} {XMDAP p2d pu vdd 12 0.13 2}
        {XMZE1P e2 p2n vdd 3 0.13 1} {XMZE2P zen xd e2 3 0.13 1}
        {tap}
    }

    # the p1 rows on top, so that the spines of the fast outputs are short
    lay::row n vss $n3
    lay::row p vdd $p3
    lay::row n vss $n2
    lay::row p vdd $p2
    lay::row n vss $n1
    lay::row p vdd $p1

    # The far ends of the resistors have a single track each, so they are given spines as if they were
    # ports, and their labels are taken off again.
    set ports {vdd vss ck zc zcp p1 p1b p1e p2 pre stbb p2d zen xd}
    set ends {ckr zr ra rc}
    set B [lay::finish [concat $ports $ends]]
    set sx [dict get $B portx]
    set ytop [dict get $B ymax]
    foreach n $ends { phasegen_unport [dict get $sx $n] $ytop }

    # resistors upright right of the spines, staggered so that no two heads share a height
    set x0 [expr {[dict get $B xmax] + 1.6}]
    set x $x0
    set y 0.5
    set heads {}
    set ytall 0
    foreach {inst l low high} {XRU1 14 ra pa XRU2 11 rc pc XRX 4.5 ckr ckbd XRZ 4 zr zdb} {
        set def [phasegen_resdef $l]
        set yc [expr {$y + $l / 2.0 + 1.0}]
        lay::place $def $inst $x $yc
        foreach head [dict get $def heads] n [list $low $high] {
            lassign $head hx hy
            phasegen_head [expr {$x + $hx}] [expr {$yc + $hy}] [dict get $sx $n] $ytop
            lappend heads [expr {$yc + $hy}]
        }
        if {$l < 40} { set ytall [expr {max($ytall, $yc + $l / 2.0 + 1.0)}] }
        set x [expr {$x + 2.6}]
        set y [expr {$y + 1.2}]
    }

    # MIMs stacked above the short resistors, clear of the head straps
    set y [expr {$ytall + 0.6}]
    foreach {inst w n} {XCX 3.6 ckbd XCZ 3.6 zdb XCU1 5 pa XCU2 5 pc} {
        set yc [expr {$y + $w / 2.0 + 0.6}]
        while {1} {
            set clear 1
            foreach h $heads {
                if {abs($h - $yc) < 1.2 || abs($h - ($yc - $w / 2.0 + 0.5)) < 1.0} { set clear 0 }
            }
            if {$clear} { break }
            set yc [expr {$yc + 0.1}]
        }
        phasegen_mim $inst $w [expr {$x0 + 6.9}] $yc $n $B
        set y [expr {$yc + $w / 2.0 + 0.6 + 1.8}]
    }
}
