# zero-crossing detector

# lowest point of the metal4 spine at x
proc zcd_spinebottom {x ytop} {
    box [lay::snap [expr {$x - 0.05}]] 0 [lay::snap [expr {$x + 0.05}]] [lay::snap $ytop]
    select clear
    select area metal4
    set b [select bbox]
    select clear
    return [lindex $b 1]
}

# MIM of w x l um with its lower left plate corner at (x, y). The bottom plate runs out on metal5 at ybotstrap
# to its spine, the top plate on metal6 at ytopstrap to a via5 pad just right of its own spine, and both
# spines are stretched down to meet them. A metal5 strap must pass under no stretched spine of another net.
proc zcd_mim {inst w l x y topnet botnet ytopstrap ybotstrap B} {
    set g [lay::mimdef $w $l]
    set xc [expr {$x + $w / 2.0 + 0.6}]
    set yc [expr {$y + $l / 2.0 + 0.6}]
    lay::place [dict create name $g] $inst $xc $yc
    set sx [dict get $B portx]
    set ymax [dict get $B ymax]

    # bottom plate
    set xs [dict get $sx $botnet]
    set yb [zcd_spinebottom $xs $ymax]
    lay::rect metal5 [expr {$xc + $w / 2.0}] [expr {$ybotstrap - 0.2}] [expr {$xs + 0.15}] [expr {$ybotstrap + 0.2}]
    lay::rect via4 [expr {$xs - 0.1}] [expr {$ybotstrap - 0.1}] [expr {$xs + 0.1}] [expr {$ybotstrap + 0.1}]
    lay::rect metal4 [expr {$xs - 0.1}] [expr {$ybotstrap - 0.15}] [expr {$xs + 0.1}] [expr {$yb + 0.2}]

    # top plate
    set xs [dict get $sx $topnet]
    set yb [zcd_spinebottom $xs $ymax]
    lay::rect metal6 [expr {$xc - 0.82}] [expr {$ytopstrap - 0.82}] [expr {$xs + 1.2}] [expr {$ytopstrap + 0.82}]
    lay::rect metal5 [expr {$xs - 0.15}] [expr {$ytopstrap - 0.31}] [expr {$xs + 0.87}] [expr {$ytopstrap + 0.31}]
    lay::rect via5 [expr {$xs + 0.25}] [expr {$ytopstrap - 0.31}] [expr {$xs + 0.87}] [expr {$ytopstrap + 0.31}]
    lay::rect via4 [expr {$xs - 0.1}] [expr {$ytopstrap - 0.1}] [expr {$xs + 0.1}] [expr {$ytopstrap + 0.1}]
    lay::rect metal4 [expr {$xs - 0.1}] [expr {$ytopstrap - 0.15}] [expr {$xs + 0.1}] [expr {$yb + 0.2}]
}

proc draw_zcd {} {
    lay::block zcd

    # mirror load, reset, second stage and enable inverter
    set load {
        {tap}
        {XMN1 dm dm vss 4 0.26 2} {XMN2 po dm vss 4 0.26 2} {XMR po enb vss 1 0.13 1}
        {XMN3 zcb po vss 3.2 0.26 1} {XMI2N zc zcb vss 2 0.13 1} {XMEN enb en vss 0.5 0.13 1}
        {tap}
    }

    # tail, its switch, bias and output pull-ups
    set tail {
        {tap}
        {XMS st enb vdd 40 0.13 10} {XMT cs ibias st 40 0.26 20}
        {tap}
        {XMP3 zcb ibias st 10 0.26 5} {XMB ibias ibias sb 2 0.26 1} {XMBS sb vss vdd 2 0.13 1}
        {XMEP enb en vdd 1 0.13 1} {XMPU zcb en vdd 0.5 0.13 1} {XMI2P zc zcb vdd 4 0.13 1}
        {tap}
    }

    # input pair in its own well tied to cs: two-finger pieces ABBA ABBA ABBA ABBA
    set pair {{tap}}
    for {set i 0} {$i < 4} {incr i} {
        lappend pair [list XM1_[expr {2 * $i}] dm vxp cs 4 0.13 2] \
            [list XM2_[expr {2 * $i}] po vxn cs 4 0.13 2] \
            [list XM2_[expr {2 * $i + 1}] po vxn cs 4 0.13 2] \
            [list XM1_[expr {2 * $i + 1}] dm vxp cs 4 0.13 2]
    }
    lappend pair {tap}

    lay::row n vss $load
    lay::row p vdd $tail
    lay::row p cs $pair 0.2

    # room below the rows for the MIMs
    set B [lay::finish {vdd vss vxp vxn en ibias zc zcb} 0 23]

    # XCB out past the rows' left edge, so far that the block's bounding box is centred on the input pair.
    # Strap heights keep every strap clear of other spines.
    select clear
    select cell XM1_0
    set left [lindex [select bbox] 0]
    select cell XM1_7
    set right [lindex [select bbox] 2]
    select top cell
    set xmax [lindex [select bbox] 2]
    select clear
    set x [expr {$left + $right - $xmax}]
    zcd_mim XCB 20 20 $x 0.5 vdd ibias 11 21 $B
}
