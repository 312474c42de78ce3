# feedback-capacitor switch: kit inverters at the bottom, device rows above, boot cap at the right

proc cfsw_via1 {x y} {
    lay::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc cfsw_strap {x ya yb} {
    lay::rect metal2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] [expr {$yb + 0.15}]
    lay::rect via2 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
}


# net names of row items through an alias map
proc cfsw_alias {alias items} {
    lmap it $items {
        lmap field $it { expr {[dict exists $alias $field] ? [dict get $alias $field] : $field} }
    }
}

proc draw_cfsw {} {
    lay::stdcells

    lay::block cfsw

    # XI1 inv_2 (p2 -> p2b), XI2 inv_1 (p2b -> p2d), XI3 inv_1 (p2d -> p2db), abutted
    set cells {{XI1 sg13g2_inv_2 0} {XI2 sg13g2_inv_1 1.92} {XI3 sg13g2_inv_1 3.36}}
    foreach c $cells {
        lassign $c inst name x
        box [lay::snap $x] 0 [lay::snap $x] 0
        getcell $name child 0 0
        identify $inst
    }

    # substrate tie on the VSS rail at the left, well tie on the VDD rail at the right
    lay::rect metal1 -0.73 -0.22 0 0.22
    lay::tap -0.6 0 n
    lay::rect metal1 4.8 3.56 5.53 4.0
    lay::tap 5.4 3.78 p
    lay::rect nwell 4.5 1.75 5.95 4.62

    # channel above the cells, one metal3 track a net
    set nets {vss vdd p2 p2b p2d p2db}
    set i 0
    foreach n $nets { dict set ty $n [expr {5.0 + $i * 0.5}]; incr i }
    set pins [list \
        [list p2 0.445] [list p2b 1.23] [list p2b 2.3875] [list p2d 2.89] [list p2d 3.8275] [list p2db 4.33]]
    foreach p $pins {
        lassign $p n x
        cfsw_via1 $x 1.685
        cfsw_strap $x 1.535 [dict get $ty $n]
        dict lappend tx $n $x
    }
    cfsw_strap -0.6 0 [dict get $ty vss]
    dict lappend tx vss -0.6
    cfsw_strap 5.4 3.5 [dict get $ty vdd]
    dict lappend tx vdd 5.4
    set y0 [expr {[dict get $ty p2db] + 0.35}]

    # device rows. Spines and tracks come in the order of their nets' names: vss goes by an alias
    # that puts it beside bf, away from g, and cb and ct by ones that put them last, beside the cap.
    set alias {vss c_vss cb zb ct zt}
    lay::row n c_vss [cfsw_alias $alias {{tap} {MS bf g out 8 0.13 2} {MB cb g out 1 0.13 1}
        {MRA cb p2b vss 1.5 0.13 1} {MRB cb p2db vss 1.5 0.13 1} {tap} {MGN pg p2 cb 1 0.13 1}
        {MD1 g vdd mid 2 0.13 1} {MD2B mid p2db md 2 0.13 1} {MD2A md pg vss 2 0.13 1}}]
    lay::row p vdd [cfsw_alias $alias {{tap} {MH bf p2b out 4 0.13 2} {MPU pg p2 vdd 0.5 0.13 1}
        {MGP pg p2b cb 0.5 0.13 1} {MDP mid p2db vdd 0.5 0.13 1}}]
    # XMC and XMT sit in their own well, tied to ct
    lay::row p zt [cfsw_alias $alias {{tap} {MC ct g vdd 0.5 0.13 1} {MT g pg ct 2 0.13 1}}]
    set B [lay::finish [lindex [cfsw_alias $alias {{bf cb ct out p2 p2b p2db vdd vss}}] 0] 0 $y0]
    set sx {}
    set back [lreverse $alias]
    dict for {n x} [dict get $B portx] {
        if {[dict exists $back $n]} { set n [dict get $back $n] }
        dict set sx $n $x
    }
    set ytop [dict get $B ymax]
    set xs [dict get $B xmax]
    box 0 0 [lay::snap $xs] [lay::snap $ytop]
    erase labels

    # inverter tracks onto the spines, which run down to them
    dict for {n xl} $tx {
        set y [dict get $ty $n]
        set xa [tcl::mathfunc::min {*}$xl]
        if {[dict exists $sx $n]} {
            set x [dict get $sx $n]
            lay::rect metal3 [expr {$xa - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
            lay::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lay::rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] $ytop
        } else {
            set xb [tcl::mathfunc::max {*}$xl]
            lay::rect metal3 [expr {$xa - 0.15}] [expr {$y - 0.1}] [expr {$xb + 0.15}] [expr {$y + 0.1}]
        }
    }

    # boot cap right of the spines; cb reaches its metal5 plate, ct its top plate through
    # a metal5 island, via5 and a TopMetal1 strap
    set cap [lay::mimdef 11 11]
    load cfsw -silent
    set xi [expr {$xs + 0.5}]
    set xc [expr {$xi + 1.0 + 1.2 + 6.1}]
    set yc [expr {$ytop - 0.5 - 6.1}]
    box [lay::snap $xc] [lay::snap $yc] [lay::snap $xc] [lay::snap $yc]
    getcell $cap child 0 0
    identify XCB
    set ycb [expr {$ytop - 3.8}]
    set xcb [dict get $sx cb]
    lay::rect via4 [expr {$xcb - 0.1}] [expr {$ycb - 0.1}] [expr {$xcb + 0.1}] [expr {$ycb + 0.1}]
    lay::rect metal5 [expr {$xcb - 0.15}] [expr {$ycb - 0.25}] [expr {$xc - 5.0}] [expr {$ycb + 0.25}]
    set yct [expr {$ytop - 2.2}]
    set xct [dict get $sx ct]
    lay::rect via4 [expr {$xct - 0.1}] [expr {$yct - 0.1}] [expr {$xct + 0.1}] [expr {$yct + 0.1}]
    lay::rect metal5 [expr {$xct - 0.15}] [expr {$yct - 0.1}] [expr {$xi + 0.5}] [expr {$yct + 0.1}]
    lay::rect metal5 $xi [expr {$yct - 0.5}] [expr {$xi + 1.0}] [expr {$yct + 0.5}]
    lay::rect via5 [expr {$xi + 0.19}] [expr {$yct - 0.31}] [expr {$xi + 0.81}] [expr {$yct + 0.31}]
    lay::rect metal6 [expr {$xi - 0.32}] [expr {$yct - 0.82}] [expr {$xc - 4.0}] [expr {$yct + 0.82}]

    # port labels in the netlist's order
    foreach n {vdd vss bf out p2} {
        set x [dict get $sx $n]
        box [lay::snap [expr {$x - 0.1}]] [lay::snap [expr {$ytop - 0.3}]] [lay::snap [expr {$x + 0.1}]] [lay::snap $ytop]
        label $n c metal4
        port make
    }
}
