# input bootstrapped switch
proc draw_bootsw {} {
    lay::stdcells
    lay::block bootsw
    set x0 1.6
    set ys 0.22
    set y0 [expr {$ys + 6.5}]

    # plate switches in the isolated well
    lay::row n wl {{tap} {MS1 o1 g in 4 0.13 1} {MS2 o2 g in 4 0.13 1} {MS3 o3 g in 4 0.13 1} {MS4 o4 g in 4 0.13 1}
        {MS5 o5 g in 4 0.13 1} {MS6 o6 g in 4 0.13 1} {MS7 o7 g in 8 0.13 2} {MWI wl g in 1 0.13 1} {MB cb g in 2 0.13 1}}
    lay::row n vss {{tap} {MWZ wl ckdb vss 1 0.13 1} {MRA cb ckb vss 4 0.13 1} {MRB cb ckdb vss 6 0.13 1}
        {MGN1 pg ck cb 2 0.13 1} {MGN2 pg ckd cb 2 0.13 1} {MD1 g vdd mid 4 0.13 1} {MD2B mid ckdb md 4 0.13 1}
        {MD2A md pg vss 4 0.13 1}}
    lay::row p vdd {{tap} {MPU1 pu ck vdd 1 0.13 1} {MPU2 pg ckd pu 1 0.13 1} {MGP pg ckdb cb 1 0.13 1}
        {MDP mid ckdb vdd 0.5 0.13 1}}
    lay::row p ct {{tap} {MC ct g vdd 1 0.13 1} {MT g pg ct 4 0.13 1}}

    # ckb, ckd, ckdb and ct get spines as if ports, for the inverters and the cap; their port labels become plain ones
    set inner {ckb ckd ckdb ct}
    set B [lay::finish [list vdd vss in ck o1 o2 o3 o4 o5 o6 o7 {*}$inner] $x0 $y0]
    set sx [dict get $B portx]
    set ymax [dict get $B ymax]
    foreach n $inner {
        set x [dict get $sx $n]
        box [lay::snap [expr {$x - 0.1}]] [lay::snap [expr {$ymax - 0.3}]] [lay::snap [expr {$x + 0.1}]] [lay::snap $ymax]
        erase labels
        label $n c metal4
    }

    # deep n-well around the first row
    set a {1e9 1e9 -1e9 -1e9}
    foreach inst {MS1 MS2 MS3 MS4 MS5 MS6 MS7 MWI MB} {
        select cell $inst
        lassign [select bbox] x1 y1 x2 y2
        set a [list [expr {min([lindex $a 0], $x1)}] [expr {min([lindex $a 1], $y1)}] \
            [expr {max([lindex $a 2], $x2)}] [expr {max([lindex $a 3], $y2)}]]
    }
    select clear
    lassign $a x1 y1 x2 y2
    set ring [bootsw_isolbox [expr {$x0 + 0.5}] $y1 $x2 $y2]
    lassign $ring xm ym
    set xv [dict get $sx vdd]
    lay::rect metal1 [expr {min($xm, $xv) - 0.13}] [expr {$ym - 0.13}] [expr {max($xm, $xv) + 0.13}] [expr {$ym + 0.13}]
    bootsw_stack $xv $ym metal1 metal4

    # inverters below the rows
    bootsw_inverters $x0 $ys $sx $ymax

    # boot cap over the rows: bottom plate on cb, top plate on ct
    bootsw_cap $sx $ymax $y0
}

# via stack from metal BOT to metal TOP centred at x y
proc bootsw_stack {x y bot top} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set i [lsearch $layers $bot]
    set j [lsearch $layers $top]
    for {set k $i} {$k < $j} {incr k} {
        lay::rect via[expr {$k + 1}] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lay::rect [lindex $layers [expr {$k + 1}]] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    if {$i == 0} { lay::rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
}

# isolated p-well drawn as the kit's isolbox: n-well ring 1.05 um wide, nBuLay 0.4 um inside its outer edge,
# n+ tie ring 0.24 um inside the ring's edges; the p-well's active keeps 1.24 um from the nBuLay edge (nmosi.b)
# returns the centre of the tie ring's right side
proc bootsw_isolbox {x1 y1 x2 y2} {
    set e 0.6
    set ix1 [lay::snap [expr {$x1 - $e}]]; set iy1 [lay::snap [expr {$y1 - $e}]]
    set ix2 [lay::snap [expr {$x2 + $e}]]; set iy2 [lay::snap [expr {$y2 + $e}]]
    set w 1.05
    set ox1 [expr {$ix1 - $w}]; set oy1 [expr {$iy1 - $w}]
    set ox2 [expr {$ix2 + $w}]; set oy2 [expr {$iy2 + $w}]
    tech unlock *
    lay::rect dnwell [expr {$ox1 + 0.4}] [expr {$oy1 + 0.4}] [expr {$ox2 - 0.4}] [expr {$oy2 - 0.4}]
    lay::rect pwell $ix1 $iy1 $ix2 $iy2
    foreach {layer d} {nwell 0 nsd 0.24 nsc 0.445 metal1 0.395} {
        set t [expr {$w - 2 * $d}]
        set a1 [expr {$ox1 + $d}]; set b1 [expr {$oy1 + $d}]
        set a2 [expr {$ox2 - $d}]; set b2 [expr {$oy2 - $d}]
        lay::rect $layer $a1 $b1 $a2 [expr {$b1 + $t}]
        lay::rect $layer $a1 [expr {$b2 - $t}] $a2 $b2
        lay::rect $layer $a1 $b1 [expr {$a1 + $t}] $b2
        lay::rect $layer [expr {$a2 - $t}] $b1 $a2 $b2
    }
    tech revert
    puts "bootsw: isolbox l=[format %.3f [expr {$ox2 - $ox1}]] w=[format %.3f [expr {$oy2 - $oy1}]]"
    return [list [expr {$ox2 - $w / 2}] [expr {($oy1 + $oy2) / 2}]]
}

# XI1..XI3 as kit cells in one row, pins taken up on metal2 to one metal3 track a net
proc bootsw_inverters {x0 ys sx ymax} {
    set cells {{XI1 sg13g2_inv_4 0} {XI2 sg13g2_inv_1 2.88} {XI3 sg13g2_inv_1 4.32}}
    foreach c $cells {
        lassign $c inst name dx
        box [lay::snap [expr {$x0 + $dx}]] $ys [lay::snap [expr {$x0 + $dx}]] $ys
        getcell $name child 0 0
        identify $inst
    }
    # pins: x offset, y, net
    set pins {{0.8 1.71 ck} {2.39 1.7 ckb} {3.345 1.685 ckb} {3.85 1.7 ckd} {4.785 1.685 ckd} {5.29 1.7 ckdb}}
    set nets {ck ckb ckd ckdb}
    set left [dict create]
    set i 0
    foreach n $nets { dict set ty $n [expr {$ys + 4.5 + $i * 0.5}]; incr i }
    foreach p $pins {
        lassign $p dx y n
        set x [expr {$x0 + $dx}]
        set yt [dict get $ty $n]
        lay::rect via1 [expr {$x - 0.1}] [expr {$ys + $y - 0.1}] [expr {$x + 0.1}] [expr {$ys + $y + 0.1}]
        lay::rect metal2 [expr {$x - 0.1}] [expr {$ys + $y - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
        lay::rect via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        if {![dict exists $left $n]} { dict set left $n $x }
    }
    foreach n $nets {
        set yt [dict get $ty $n]
        set xs [dict get $sx $n]
        lay::rect metal3 [expr {[dict get $left $n] - 0.15}] [expr {$yt - 0.1}] [expr {$xs + 0.15}] [expr {$yt + 0.1}]
        lay::rect via3 [expr {$xs - 0.1}] [expr {$yt - 0.1}] [expr {$xs + 0.1}] [expr {$yt + 0.1}]
        lay::rect metal4 [expr {$xs - 0.1}] [expr {$yt - 0.15}] [expr {$xs + 0.1}] $ymax
    }
    # rails: metal1 carried past the row's end, then up to their spines on metal3
    set xe [expr {$x0 + 5.76}]
    foreach {n y} [list vss $ys vdd [expr {$ys + 3.78}]] {
        set xs [dict get $sx $n]
        lay::rect metal1 [expr {$xe - 0.2}] [expr {$y - 0.22}] [expr {$xe + 0.8}] [expr {$y + 0.22}]
        bootsw_stack [expr {$xe + 0.5}] $y metal1 metal3
        lay::rect metal3 [expr {$xe + 0.35}] [expr {$y - 0.1}] [expr {$xs + 0.15}] [expr {$y + 0.1}]
        lay::rect via3 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
        lay::rect metal4 [expr {$xs - 0.1}] [expr {$y - 0.15}] [expr {$xs + 0.1}] $ymax
    }
}

proc bootsw_cap {sx ymax y0} {
    set c [lay::mimdef 20 20]
    set h 10.6
    set xb [dict get $sx cb]
    set xt [dict get $sx ct]
    set xp [expr {max(0, $xb + 0.6 - 2 * $h)}]
    set yc [lay::snap [expr {max($y0 + 3 + $h, $ymax - $h - 0.3)}]]
    set xc [lay::snap [expr {$xp + $h}]]
    box $xc $yc $xc $yc
    getcell $c child 0 0
    identify CB
    # bottom plate: via4 on the cb spine
    lay::rect metal4 [expr {$xb - 0.1}] $y0 [expr {$xb + 0.1}] $ymax
    lay::rect via4 [expr {$xb - 0.1}] [expr {$yc - 0.1}] [expr {$xb + 0.1}] [expr {$yc + 0.1}]
    # top plate: TopMetal1 down to a metal5 island on the ct spine below the plate
    set yb [expr {$yc - $h}]
    set yi [expr {$yb - 1.8}]
    lay::rect metal4 [expr {$xt - 0.1}] [expr {$yi - 0.7}] [expr {$xt + 0.1}] $ymax
    lay::rect metal5 [expr {$xt - 0.45}] [expr {$yi - 0.8}] [expr {$xt + 0.45}] [expr {$yi + 0.8}]
    lay::rect via4 [expr {$xt - 0.1}] [expr {$yi - 0.6}] [expr {$xt + 0.1}] [expr {$yi - 0.4}]
    lay::rect via5 [expr {$xt - 0.31}] [expr {$yi - 0.11}] [expr {$xt + 0.31}] [expr {$yi + 0.51}]
    lay::rect metal6 [expr {$xt - 0.82}] [expr {$yi - 0.45}] [expr {$xt + 0.82}] [expr {$yb + 2.64}]
    set xa [expr {min($xt - 0.82, $xc)}]
    lay::rect metal6 $xa [expr {$yb + 0.8}] [expr {max($xt + 0.82, $xc)}] [expr {$yb + 2.64}]
}
