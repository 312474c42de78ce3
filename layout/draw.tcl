# Placement and straps shared by the blocks of stage_core (sourced by layout/stage_core.tcl)
# Devices come from the kit's generators; a block is rows of devices, each row with its S/D channel below
# and its gate channel above (one metal3 track a net), joined by metal4 spines at the block's right edge.

namespace eval lay {
    variable pitch 1.0
    variable defs [dict create]
    variable B
}

proc lay::snap {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc lay::rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# device def from the kit's generator, and its terminals read from the def itself
# The generator breaks three rules that we mend here. Neighbouring gate pads of several fingers sit 0.08 um apart
# (M1.b), so the gates are joined. On fingers under 0.58 um the gate via lands too close to the S/D metal2 (M2.b), so
# a wrapper cell draws it 0.15 um higher and 0.21 um clear of the S/D metal2. A finger of 0.3 um or less leaves its
# S/D metal1 under the minimum area (M1.d), so it gets more metal1 and a shorter gate pad.
proc lay::devdef {type w l nf} {
    set key "$type $w $l $nf"
    if {[dict exists $::lay::defs $key]} { return [dict get $::lay::defs $key] }
    set wf [expr {double($w) / $nf}]
    set small [expr {$wf < 0.58}]
    set narrow [expr {$wf < 0.35}]
    set g [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $wf l $l nf $nf botc 0 \
        conn_gates [expr {$nf > 1}] viagate [expr {$small ? 0 : 100}] polycov [expr {$narrow ? 50 : 100}]]
    set top [cellname list self]
    keep $g
    load $g -silent
    set f [file join $::lay::tmp $g]

    # columns, gate pads and metal2 ends from the saved def
    set cols {}; set gates {}; set m2 {}
    set ymin 1e9; set ymax -1e9
    set layer ""
    set fh [open $f.mag]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set r [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
            if {$layer eq "checkpaint"} { continue }
            set ymin [expr {min($ymin, [lindex $r 1])}]; set ymax [expr {max($ymax, [lindex $r 3])}]
            switch -- $layer {
                ndiffc - pdiffc { lappend cols $r }
                polycont { lappend gates $r }
                metal2 - via1 { lappend m2 $r }
            }
        }
    }
    close $fh
    set cx {}
    foreach r $cols { lappend cx [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
    set cx [lsort -real -unique $cx]
    set gx {}
    foreach r $gates { lappend gx [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
    set gx [lsort -real -unique $gx]
    set cb {}
    set ctop -1e9
    foreach x $cx {
        set lo 1e9
        foreach r $m2 {
            if {[lindex $r 0] < $x && [lindex $r 2] > $x} {
                set lo [expr {min($lo, [lindex $r 1])}]
                set ctop [expr {max($ctop, [lindex $r 3])}]
            }
        }
        lappend cb $lo
    }

    # gate vias: the kit's own, or lifted ones in a wrapper
    set gt {}
    if {$small} {
        file delete [file join $::lay::tmp ${g}_g.mag]
        load ${g}_g -silent
        box 0 0 0 0
        getcell $g child 0 0
        foreach x $gx {
            set hi -1e9
            foreach r $gates { if {[lindex $r 0] < $x && [lindex $r 2] > $x} { set hi [expr {max($hi, [lindex $r 3])}] } }
            set yv [expr {max($hi + 0.15, $ctop + 0.47)}]
            lay::rect metal1 [expr {$x - 0.13}] [expr {$hi - 0.1}] [expr {$x + 0.13}] [expr {$yv + 0.05}]
            lay::rect via1 [expr {$x - 0.1}] [expr {$yv - 0.2}] [expr {$x + 0.1}] $yv
            lay::rect metal2 [expr {$x - 0.1}] [expr {$yv - 0.26}] [expr {$x + 0.1}] [expr {$yv + 0.05}]
            lappend gt [expr {$yv + 0.05}]
            set ymax [expr {max($ymax, $yv + 0.05)}]
        }

        # a narrow finger's S/D metal1 is under the minimum area (M1.d)
        if {$narrow} {
            foreach r $cols {
                lassign $r xa ya xb yb
                set x [expr {($xa + $xb) / 2.0}]
                lay::rect metal1 [expr {$x - 0.15}] [expr {$ya - 0.25}] [expr {$x + 0.15}] [expr {$yb + 0.025}]
            }
        }
        set g [keep ${g}_g]
    } else {
        foreach x $gx {
            set hi -1e9
            foreach r $m2 { if {[lindex $r 0] < $x && [lindex $r 2] > $x} { set hi [expr {max($hi, [lindex $r 3])}] } }
            lappend gt $hi
        }
    }
    if {$top ne ""} { load $top -silent }
    set d [dict create name $g cx $cx cb $cb gx $gx gt $gt ymin $ymin ymax $ymax \
        xmin [expr {[lindex $cx 0] - 0.35}] xmax [expr {[lindex $cx end] + 0.35}]]
    dict set ::lay::defs $key $d
    return $d
}

# a def saved where getcell finds it; 'save PATH' would rename the cell to the path, so the path is set apart
proc lay::keep {g} {
    set top [cellname list self]
    cellname filepath $g $::lay::tmp
    load $g -silent
    save
    addpath $::lay::tmp
    if {$top ne "" && $top ne $g} { load $top -silent }
    return $g
}

# MIM def from the kit's generator (guard 0: guard 1 would make it an rfcmim)
proc lay::mimdef {w l} {
    variable defs
    set key "mim $w $l"
    if {![dict exists $defs $key]} { dict set defs $key [keep [magic::gencell_makecell sg13g2::cap_cmim w $w l $l guard 0]] }
    return [dict get $defs $key]
}

# the kit's standard cells, read once with their own layers
proc lay::stdcells {} {
    if {[lsearch -exact [cellname list allcells] sg13g2_inv_1] >= 0} { return }
    set top [cellname list self]
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    if {$top ne ""} { load $top -silent }
}

# a track's extent: the span of key in the caller's dict grows to take x
proc lay::widen {spanvar key x} {
    upvar $spanvar span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

# ---- block: rows of devices and taps, then channels and spines ----

proc lay::block {name} {
    variable B
    # a .mag left by an earlier run would be loaded back under the new drawing
    file delete -force [file join $::lay::tmp $name.mag]
    load $name -silent
    select top cell
    catch {delete}
    set B [dict create name $name rows {} terms {} nrow 0]
}

# one row: type n|p, well net (body), then items {inst d g s w l nf} or {tap}
# devices alternate drain and source columns starting with the drain on the left
proc lay::row {type body items {gap 0.4}} {
    variable B
    dict set B row_[dict get $B nrow] [dict create type $type body $body items $items gap $gap]
    dict incr B nrow
}

proc lay::tap {x y type} {
    # substrate or well tie: 0.8 um tall diffusion with a contact column, metal1 and via1
    set h 0.8
    if {$type eq "n"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d [expr {$x - 0.23}] [expr {$y - $h / 2 - 0.07}] [expr {$x + 0.23}] [expr {$y + $h / 2 + 0.07}]
    rect $c [expr {$x - 0.08}] [expr {$y - $h / 2}] [expr {$x + 0.08}] [expr {$y + $h / 2}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $h / 2 - 0.05}] [expr {$x + 0.13}] [expr {$y + $h / 2 + 0.05}]
    rect via1 [expr {$x - 0.1}] [expr {$y - $h / 2 + 0.02}] [expr {$x + 0.1}] [expr {$y + $h / 2 - 0.02}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - $h / 2 - 0.03}] [expr {$x + 0.1}] [expr {$y + $h / 2 + 0.03}]
    return [expr {$y - $h / 2 - 0.03}]
}

proc lay::place {def inst x y} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    getcell [dict get $def name] child 0 0
    identify $inst
}

# draws the block: rows from the bottom up, each with its S/D channel below and gate channel above
proc lay::finish {ports {x0 0} {y0 0}} {
    variable B
    variable pitch
    set y $y0
    set terms {}
    set xright $x0
    set rowboxes {}
    for {set r 0} {$r < [dict get $B nrow]} {incr r} {
        set R [dict get $B row_$r]
        set type [dict get $R type]
        set items [dict get $R items]
        # measure the row
        set defsr {}; set hmin 1e9; set hmax -1e9
        foreach it $items {
            if {[lindex $it 0] eq "tap"} { lappend defsr {}; continue }
            lassign $it inst d gn s w l nf
            set def [devdef $type $w $l $nf]
            lappend defsr $def
            set hmin [expr {min($hmin, [dict get $def ymin])}]
            set hmax [expr {max($hmax, [dict get $def ymax])}]
        }
        set hmin [expr {min($hmin, -0.6)}]; set hmax [expr {max($hmax, 0.6)}]
        # nets of the low (S/D) and high (gate) channels
        set lo {}; set hi {}
        foreach it $items {
            if {[lindex $it 0] eq "tap"} { lappend lo [dict get $R body]; continue }
            lassign $it inst d gn s
            lappend lo $d $s; lappend hi $gn
        }
        set lo [lsort -unique $lo]; set hi [lsort -unique $hi]
        set nlo [llength $lo]; set nhi [llength $hi]
        set ylo0 [expr {$y + 0.35}]
        set yrow [expr {$ylo0 + ($nlo - 1) * $pitch + 0.5 - $hmin}]
        set yhi0 [expr {$yrow + $hmax + 0.5}]
        set i 0
        foreach n $lo { dict set trk $r lo $n [expr {$ylo0 + ($nlo - 1 - $i) * $pitch}]; incr i }
        set i 0
        foreach n $hi { dict set trk $r hi $n [expr {$yhi0 + $i * $pitch}]; incr i }
        # place
        set x [expr {$x0 + 0.5}]
        foreach it $items def $defsr {
            if {[lindex $it 0] eq "tap"} {
                set xt [expr {$x + 0.3}]
                set yb [tap $xt $yrow $type]
                lappend terms [list [dict get $R body] lo $r $xt $yb]
                set x [expr {$xt + 0.3 + [dict get $R gap]}]
                continue
            }
            lassign $it inst d gn s
            set xc [expr {$x - [dict get $def xmin]}]
            place $def $inst $xc $yrow
            set k 0
            foreach cx [dict get $def cx] cb [dict get $def cb] {
                set n [expr {$k % 2 ? $s : $d}]
                lappend terms [list $n lo $r [expr {$xc + $cx}] [expr {$yrow + $cb}]]
                incr k
            }
            foreach gx [dict get $def gx] gt [dict get $def gt] {
                lappend terms [list $gn hi $r [expr {$xc + $gx}] [expr {$yrow + $gt}]]
            }
            set x [expr {$xc + [dict get $def xmax] + [dict get $R gap]}]
        }
        set xright [expr {max($xright, $x)}]
        lappend rowboxes [list $r $type [dict get $R body] [expr {$x0 + 0.2}] [expr {$yrow + $hmin}] [expr {$x - [dict get $R gap] + 0.2}] [expr {$yrow + $hmax}]]
        set y [expr {$yhi0 + ($nhi - 1) * $pitch + 0.35}]
    }
    set ytop $y
    # wells over the p rows
    foreach rb $rowboxes {
        lassign $rb r type body xa ya xb yb
        if {$type eq "p"} { rect nwell [expr {$xa - 0.1}] [expr {$ya - 0.45}] [expr {$xb + 0.1}] [expr {$yb + 0.1}] }
    }
    # stubs: metal2 from each terminal to its track, via2 on the track
    set span [dict create]
    foreach t $terms {
        lassign $t n ch r x yend
        set yt [dict get $trk $r $ch $n]
        if {$ch eq "lo"} { rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] $yend } \
        else { rect metal2 [expr {$x - 0.1}] $yend [expr {$x + 0.1}] [expr {$yt + 0.15}] }
        rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        widen span "$r $ch $n" $x
    }
    # which nets need a spine: more than one track, or a port
    set count [dict create]
    dict for {k v} $span { dict incr count [lindex $k 2] }
    set spines {}
    foreach n [lsort [dict keys $count]] {
        if {[dict get $count $n] > 1 || [lsearch -exact $ports $n] >= 0} { lappend spines $n }
    }
    foreach p $ports { if {![dict exists $count $p]} { error "port $p has no terminal in [dict get $B name]" } }
    set xs0 [expr {$xright + 0.8}]
    set i 0
    foreach n $spines { dict set sx $n [expr {$xs0 + $i * $pitch}]; incr i }
    # tracks
    set named [dict create]
    dict for {k v} $span {
        lassign $k r ch n
        lassign $v a b
        set yt [dict get $trk $r $ch $n]
        if {[dict exists $sx $n]} { set b [dict get $sx $n] }
        if {$b - $a < 0.5} { set a [expr {($a + $b) / 2 - 0.25}]; set b [expr {$a + 0.5}] }
        rect metal3 [expr {$a - 0.15}] [expr {$yt - 0.1}] [expr {$b + 0.15}] [expr {$yt + 0.1}]
        if {[dict exists $sx $n]} {
            rect via3 [expr {$b - 0.1}] [expr {$yt - 0.1}] [expr {$b + 0.1}] [expr {$yt + 0.1}]
            dict lappend sy $n $yt
        }
        # inner nets carry their schematic name too, so that an extraction names them as the schematic does
        if {[lsearch -exact $ports $n] < 0 && ![dict exists $named $n]} {
            box [snap $a] [snap [expr {$yt - 0.1}]] [snap [expr {$a + 0.2}]] [snap [expr {$yt + 0.1}]]
            label $n c metal3
            dict set named $n 1
        }
    }
    # spines; ports run to the top edge and carry their label there
    foreach n $spines {
        set ys [lsort -real [dict get $sy $n]]
        set ya [expr {[lindex $ys 0] - 0.15}]
        set yb [expr {[lindex $ys end] + 0.15}]
        if {[lsearch -exact $ports $n] >= 0} { set yb $ytop }
        if {$yb - $ya < 0.8} { set ya [expr {$yb - 0.8}] }
        set x [dict get $sx $n]
        rect metal4 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
        if {[lsearch -exact $ports $n] >= 0} {
            box [snap [expr {$x - 0.1}]] [snap [expr {$yb - 0.3}]] [snap [expr {$x + 0.1}]] [snap $yb]
            label $n c metal4
            port make
        }
    }
    dict set B xmax [expr {$xs0 + [llength $spines] * $pitch}]
    dict set B ymax $ytop
    dict set B portx $sx
    return $B
}

proc lay::writegds {cell dir} {
    load $cell -silent
    select top cell
    gds write [file join $dir $cell.gds]
}

# ---- stage level: rows of blocks, a channel between rows, spines at the sides ----

# pins of a saved block: {net x y} of its metal4 port labels, and its bounding box
proc lay::pins {cell} {
    set f [file join $::lay::tmp $cell.mag]
    set fh [open $f]
    set scale 0.01
    set pins {}
    set last {}
    while {[gets $fh line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        # a label is a pin only when a port line follows it
        if {[string match "port *" $line] && $last ne ""} { lappend pins $last }
        set last {}
        if {[regexp {^[rf]label metal4 (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> x1 y1 x2 y2 n]} {
            set last [list $n [expr {($x1 + $x2) / 2.0 * $scale}] [expr {($y1 + $y2) / 2.0 * $scale}]]
        }
    }
    close $fh
    load $cell -silent
    select top cell
    set bb [box values]
    return [list $pins $bb]
}

proc lay::subckt_ports {cell} {
    set fh [open [file join $::lay::netlists $cell.spice]]
    set text [read $fh]
    close $fh
    regexp -line "^\\.subckt $cell (.*)\$" $text -> ports
    return $ports
}

# rows: bottom-up lists of {cell inst flip nets}; flip 1 turns a block upside down so its pins face down
# wide nets get 1 um tracks and spines; each pair in apart is kept at the two ends of a channel and of the spines
proc lay::core {name ports rows {wide {}} {apart {}}} {
    set space 0.6
    load $name -silent
    select top cell
    catch {delete}
    set gap 4.0
    set y 0
    set chan {}
    set nrow [llength $rows]
    # first pass: block sizes and pins
    foreach row $rows {
        foreach it $row {
            lassign $it cell inst flip nets
            if {![info exists info($cell)]} { set info($cell) [pins $cell] }
        }
    }
    load $name -silent
    # channels are numbered by the row below them: channel -1 under row 0
    set ch_pins [dict create]
    set rowy {}
    set x0 0
    set xmax 0
    set k 0
    # row heights, then place bottom-up with each channel sized by its nets
    set rowh {}
    foreach row $rows {
        set h 0
        foreach it $row {
            lassign $info([lindex $it 0]) p bb
            set h [expr {max($h, [lindex $bb 3] - [lindex $bb 1])}]
        }
        lappend rowh $h
    }
    # pins a channel will hold
    set r 0
    foreach row $rows {
        set x $x0
        foreach it $row {
            lassign $it cell inst flip nets xat
            if {$xat ne ""} { set x $xat }
            lassign $info($cell) p bb
            lassign $bb bx1 by1 bx2 by2
            set map [dict create]
            foreach pn [subckt_ports $cell] n $nets { dict set map $pn $n }
            foreach pin $p {
                lassign $pin pn px py
                if {![dict exists $map $pn]} { error "$inst: pin $pn not in its netlist" }
                set up [expr {abs($py - $by2) < abs($py - $by1)}]
                if {$flip} { set up [expr {!$up}] }
                set c [expr {$up ? $r : $r - 1}]
                set dx [expr {$px - $bx1}]
                dict lappend ch_pins $c [list [dict get $map $pn] $inst $dx [expr {$up ? "below" : "above"}]]
            }
            dict set place $inst [list $cell $flip $x $bb]
            set x [expr {$x + ($bx2 - $bx1) + $gap}]
        }
        set xmax [expr {max($xmax, $x)}]
        incr r
    }
    # track order: nets reached only from below sit lowest, only from above highest
    set trk [dict create]
    set chy [dict create]
    set y 0
    for {set c -1} {$c < $nrow} {incr c} {
        set below {}; set above {}
        if {[dict exists $ch_pins $c]} {
            foreach pp [dict get $ch_pins $c] {
                lassign $pp n inst dx side
                if {$side eq "below"} { lappend below $n } else { lappend above $n }
            }
        }
        set nets [lsort -unique [concat $below $above]]
        set lo {}; set mid {}; set hi {}
        foreach n $nets {
            set b [expr {[lsearch -exact $below $n] >= 0}]
            set a [expr {[lsearch -exact $above $n] >= 0}]
            if {$b && !$a} { lappend lo $n } elseif {$a && !$b} { lappend hi $n } else { lappend mid $n }
        }
        set order [concat $lo $mid $hi]
        foreach {a b} $apart {
            if {$a in $order && $b in $order} {
                set order [concat [list $a] [lsearch -all -inline -not -regexp $order "^($a|$b)\$"] [list $b]]
            }
        }
        set yt [expr {$y + 1.0}]
        foreach n $order {
            set w [expr {[lsearch -exact $wide $n] >= 0 ? 1.0 : 0.2}]
            set yt [expr {$yt + $w / 2}]
            dict set trk $c $n [list $yt $w]
            set yt [expr {$yt + $w / 2 + $space}]
        }
        set y [expr {$yt + 0.8}]
        dict set chy $c $y
        if {$c + 1 < $nrow} { set y [expr {$y + 0.4}]; dict set rowbase [expr {$c + 1}] $y; set y [expr {$y + [lindex $rowh [expr {$c + 1}]] + 0.4}] }
    }
    set ytop $y
    # place blocks
    for {set r 0} {$r < $nrow} {incr r} {
        foreach it [lindex $rows $r] {
            lassign $it cell inst flip nets
            lassign [dict get $place $inst] cell flip x bb
            lassign $bb bx1 by1 bx2 by2
            set yb [dict get $rowbase $r]
            box [snap $x] [snap $yb] [snap $x] [snap $yb]
            if {$flip} { getcell $cell v } else { getcell $cell }
            identify $inst
            # getcell puts the lower-left corner at the box
            dict set place $inst [list $cell $flip $x $bb $yb]
        }
    }
    # stubs from pins to tracks
    set span [dict create]
    set stubs {}
    dict for {c plist} $ch_pins {
        foreach pp $plist {
            lassign $pp n inst dx side
            lassign [dict get $place $inst] cell flip x bb yb
            lassign $bb bx1 by1 bx2 by2
            set px [expr {$x + $dx}]
            if {$side eq "below"} { set pe [expr {$yb + ($by2 - $by1)}] } else { set pe $yb }
            lassign [dict get $trk $c $n] yt w
            set ya [expr {min($pe, $yt - $w / 2 - 0.05)}]
            set yz [expr {max($pe, $yt + $w / 2 + 0.05)}]
            foreach s $stubs {
                lassign $s sn sxp sa sz
                if {$sn ne $n && abs($sxp - $px) < 0.45 && $sa < $yz + 0.25 && $sz > $ya - 0.25} {
                    error "stubs of $sn and $n collide at x=$px in channel $c"
                }
            }
            lappend stubs [list $n $px $ya $yz]
            rect metal4 [expr {$px - 0.1}] $ya [expr {$px + 0.1}] $yz
            rect via3 [expr {$px - 0.1}] [expr {$yt - 0.1}] [expr {$px + 0.1}] [expr {$yt + 0.1}]
            widen span "$c $n" $px
        }
    }
    # spines for nets whose channels no block joins (a block with the net's pins on both edges is a
    # feedthrough), and for the ports
    set chans [dict create]
    dict for {k v} $span { dict lappend chans [lindex $k 1] [lindex $k 0] }
    set through [dict create]
    dict for {c plist} $ch_pins {
        foreach pp $plist {
            lassign $pp n inst
            dict lappend through "$n $inst" $c
        }
    }
    set count [dict create]
    dict for {n cs} $chans {
        set groups [lmap c $cs {list $c}]
        dict for {key cl} $through {
            if {[lindex $key 0] ne $n} { continue }
            set cl [lsort -unique $cl]
            if {[llength $cl] < 2} { continue }
            set joined {}; set rest {}
            foreach g $groups {
                if {[llength [lmap c $g {expr {[lsearch -exact $cl $c] >= 0 ? $c : [continue]}}]]} { lappend joined {*}$g } else { lappend rest $g }
            }
            set groups [concat $rest [list $joined]]
        }
        dict set count $n [llength $groups]
    }
    set spines {}
    foreach n [lsort [dict keys $count]] {
        if {[dict get $count $n] > 1 || [lsearch -exact $ports $n] >= 0} { lappend spines $n }
    }
    foreach p $ports { if {![dict exists $count $p]} { error "port $p reaches no block" } }
    foreach {a b} $apart {
        if {$b in $spines} { set spines [concat [lsearch -all -inline -not -exact $spines $b] [list $b]] }
    }

    # each spine on the side nearer the middle of its pins, so that its tracks stay short
    set mid {}
    dict for {k v} $span { dict lappend mid [lindex $k 1] [expr {([lindex $v 0] + [lindex $v 1]) / 2.0}] }
    set xr [expr {$xmax + 2.0}]
    set xl -2.0
    foreach n $spines {
        set w [expr {[lsearch -exact $wide $n] >= 0 ? 1.0 : 0.2}]
        set centre [expr {[tcl::mathop::+ {*}[dict get $mid $n]] / [llength [dict get $mid $n]]}]
        if {$centre < $xmax / 2.0} {
            set xl [expr {$xl - $w / 2}]
            dict set sx $n [list $xl $w]
            set xl [expr {$xl - $w / 2 - $space}]
        } else {
            set xr [expr {$xr + $w / 2}]
            dict set sx $n [list $xr $w]
            set xr [expr {$xr + $w / 2 + $space}]
        }
    }
    set xs $xr
    dict for {k v} $span {
        lassign $k c n
        lassign $v a b
        lassign [dict get $trk $c $n] yt w
        if {[dict exists $sx $n]} {
            set xsn [lindex [dict get $sx $n] 0]
            set a [expr {min($a, $xsn)}]
            set b [expr {max($b, $xsn)}]
        }
        if {$b - $a < 0.8} { set b [expr {$a + 0.8}] }
        rect metal3 [expr {$a - 0.15}] [expr {$yt - $w / 2}] [expr {$b + 0.15}] [expr {$yt + $w / 2}]
        if {[dict exists $sx $n]} {
            lassign [dict get $sx $n] xsn ws
            set hx [expr {max(0.1, $ws / 2 - 0.05)}]
            set hy [expr {max(0.1, $w / 2 - 0.05)}]
            rect via3 [expr {$xsn - $hx}] [expr {$yt - $hy}] [expr {$xsn + $hx}] [expr {$yt + $hy}]
            dict lappend sy $n $yt
        }
    }
    foreach n $spines {
        lassign [dict get $sx $n] x w
        set ys [lsort -real [dict get $sy $n]]
        set ya [expr {[lindex $ys 0] - 0.6}]
        set yb [expr {[lindex $ys end] + 0.6}]
        if {[lsearch -exact $ports $n] >= 0} { set yb $ytop }
        if {$yb - $ya < 0.8} { set ya [expr {$yb - 0.8}] }
        rect metal4 [expr {$x - $w / 2}] $ya [expr {$x + $w / 2}] $yb
        if {[lsearch -exact $ports $n] >= 0} {
            box [snap [expr {$x - $w / 2}]] [snap [expr {$yb - 0.4}]] [snap [expr {$x + $w / 2}]] [snap $yb]
            label $n c metal4
            port make
        }
    }
    return [list $xs $ytop]
}
