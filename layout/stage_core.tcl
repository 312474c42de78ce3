# stage_core layout, drawn by Magic from the kit's generators (make layout)
set here [file dirname [file normalize [info script]]]
set out [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
set only [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : ""}]
file mkdir $out/mag
namespace eval lay { variable tmp; variable netlists }
set lay::tmp $out/mag
set lay::netlists [file join [file dirname $here] netlist]
source $here/draw.tcl

set blocks {topsw capdac bootsw dacsw cfsw zcd ramp phasegen}
set failed 0
set drawn {}
foreach b $blocks {
    if {$only ne "" && [lsearch -exact $only $b] < 0} { continue }
    if {![file exists $here/$b.tcl]} { puts stderr "layout: $b has no script yet"; set failed 1; continue }
    source $here/$b.tcl
    if {[catch {draw_$b} err]} {
        puts stderr "layout: $b failed: $err"
        set failed 1
        continue
    }
    lay::keep $b
    lappend drawn $b
}

# stage_core: the array between the switches below and the detector, ramp and phases above, turned over so
# that every block's pins face the array
proc draw_stage_core {} {
    set ports {vdd vss inp inn outp outn vrefp vrefn ibr ibz ck zcp xd t1 t2 t3 t4 t5 t6 p1 p1b p1e stbb}

    # the detector centred on the array's axis, which runs between the top-plate pins
    lassign [lay::pins capdac] pins box
    foreach pin $pins { if {[lindex $pin 0] in {topp topn}} { lappend tops [lindex $pin 1] } }
    set axis [expr {[tcl::mathop::+ {*}$tops] / [llength $tops] - [lindex $box 0]}]
    lassign [lindex [lay::pins zcd] 1] zx1 zy1 zx2 zy2
    set xc 100.0
    set xz [expr {$xc + $axis - ($zx2 - $zx1) / 2}]

    # the DAC switches centred under the array
    lassign [lindex [lay::pins dacsw] 1] dx1 dy1 dx2 dy2
    set xd [expr {$xc + ([lindex $box 2] - [lindex $box 0]) / 2 - ($dx2 - $dx1) / 2}]

    set rows {
        {
            {bootsw xbsp 0 {vdd vss inp p1 h1p h2p h3p h4p h5p h6p bfp} 0}
            {dacsw xdac 0 {vdd vss p1 p2d t1 t2 t3 t4 t5 t6 vrefp vrefn h1p h2p h3p h4p h5p h6p boffp h1n h2n h3n h4n h5n h6n boffn} XD}
            {bootsw xbsn 0 {vdd vss inn p1 h1n h2n h3n h4n h5n h6n bfn}}
        }
        {
            {capdac xcap 0 {vss vxp h1p h2p h3p h4p h5p h6p bfp boffp vxn h1n h2n h3n h4n h5n h6n bfn boffn} XC}
        }
        {
            {phasegen xpg 1 {vdd vss ck zc zcp p1 p1b p1e p2 pre stbb p2d zen xd} 0}
            {topsw xtop 1 {vss vrefn vxp vxn p1e} XT}
            {zcd xzcd 1 {vdd vss vxp vxn zen ibz zc zcb} XZ}
            {ramp xramp 1 {vdd vss outp outn ibr pre zen zc zcb}}
            {cfsw xcfp 1 {vdd vss bfp outp p2}}
            {cfsw xcfn 1 {vdd vss bfn outn p2}}
        }
    }
    lay::core stage_core $ports [string map [list XZ $xz XC $xc XD $xd XT [expr {$xz - 12}]] $rows] \
        {vdd vss vrefp vrefn} {vxp vxn outp outn inp inn}
}

# One GDS write a run, and layout/split.py cuts each block out of it: a second write of a cell in one Magic
# session gives other implants (seen on the rppd: pSD left off its body).
if {$failed} { exit 1 }
if {$only eq ""} {
    if {[catch {draw_stage_core} err]} {
        puts stderr "layout: stage_core failed: $err"
        exit 1
    }
    set top stage_core
} else {
    set x 0
    foreach b $drawn {
        lassign [lindex [lay::pins $b] 1] x1 y1 x2 y2
        load blocks -silent
        box $x 0 $x 0
        getcell $b
        set x [expr {$x + $x2 - $x1 + 20}]
    }
    set top blocks
}
# Magic exits with 0 after a script error, so every step below reports its own
if {[catch {
    lay::keep $top
    lay::writegds $top $out
} err]} {
    puts stderr "layout: writing $top failed: $err"
    exit 1
}
puts "layout: wrote $out/$top.gds"
quit -noprompt
