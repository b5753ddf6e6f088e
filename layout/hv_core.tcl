units microns
snap internal
addpath build/mag
cellname create hv_core
load hv_core

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {layers x y} {
    foreach layer $layers {
        rect $layer [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# contacts as pads of both metals around a 0.4 um cut
proc via {x y from to} {
    set layers {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    for {set level [lsearch $layers $from]} {$level < [lsearch $layers $to]} {incr level} {
        pad [lrange $layers $level [expr {$level + 1}]] $x $y
        box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
        paint [lindex $cuts $level]
    }
}

set ports {A1O PG CG A R2T VREF IB2 IB3 ISH ISU SD1 S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# floorplan: diodes and resistors beside the pmos row, a1 above both across a routing channel
set size(hv_array) {71.4 96.12}
set size(hv_mirror) {49.2 131.6}
set size(hv_a1) {120.0 38.4}
lassign $size(hv_array) arrayw
lassign $size(hv_mirror) mirrorw mirrorh
lassign $size(hv_a1) a1w a1h
set gap 4.0
set margin 8.0
set tracks {A T0 TB R2T VREF IB1}
set channel [expr {$mirrorh + 2.0}]
set place(hv_array) {0 0}
set place(hv_mirror) [list [expr {$arrayw + $gap}] 0]
set place(hv_a1) [list $margin [expr {$channel + 1.6 * [llength $tracks] + 1.0}]]
set width [expr {$arrayw + $gap + $mirrorw + 6.4}]
set height [expr {[lindex $place(hv_a1) 1] + $a1h}]
foreach block {hv_array hv_mirror hv_a1} {
    lassign $place($block) x y
    getcell $block child 0 0 parent ${x}um ${y}um
    identify [string map {hv_ x} $block]
}

# pin centres in each block; the mirror's shared nets are tapped along their buses, and a1's
# left-edge pins, which stand one above another, are carried into the margin first
set taps {
    hv_array {
        A {22.79 36.39} T0 {64.8 36.2} TB {47.0 30.2} R2T {14.1 73.045} VREF {12.3 73.045}
        S0 {62.715 27.6} S1 {60.785 27.6} S2 {58.855 27.6} S3 {56.925 27.6}
        S4 {54.995 27.6} S5 {53.065 27.6} S6 {51.135 27.6} S7 {49.205 27.6}
    }
    hv_mirror {
        PG {42.5 126.7} CG {36.5 129.8} A {27.555 125.1} T0 {24.125 125.1} VREF {17.3 123.5}
        R2T {20.7 121.9} IB1 {10.405 125.1} IB2 {41.275 125.1} IB3 {6.975 125.1}
        ISH {13.835 125.1} ISU {44.705 125.1} SD1 {25.265 120.3}
    }
    hv_a1 {
        A {-6.5 24.4} TB {-4.5 11.25} IB1 {-2.5 9.75} A1O {52.0 25.0}
    }
}
lassign $place(hv_a1) blockx blocky
foreach {x y} {-6.5 24.4 -4.5 11.25 -2.5 9.75} {
    rect metal2 [expr {$blockx + $x - 0.4}] [expr {$blocky + $y - 0.5}] [expr {$blockx + 0.7}] [expr {$blocky + $y + 0.5}]
}

# taps of each net in the core's coordinates
set nets [dict create]
dict for {block list} $taps {
    lassign $place($block) blockx blocky
    dict for {net point} $list {
        lassign $point x y
        dict lappend nets $net [list [expr {$blockx + $x}] [expr {$blocky + $y}]]
    }
}

# one metal4 track for each shared net in the channel
set level [dict create]
foreach net $tracks {
    dict set level $net [expr {$channel + 1.6 * [lsearch $tracks $net]}]
}

# metal3 risers: to the net's track, and from its lowest tap to the core's bottom edge for a port
# (a1's output goes to the top edge instead)
set risers {}
dict for {net points} $nets {
    set points [lsort -real -index 1 $points]
    set port [expr {[lsearch $ports $net] >= 0}]
    if {!$port && ![dict exists $level $net]} {
        error "$net is neither a port nor on a track"
    }
    foreach point $points {
        lassign $point x y
        set ends [list $y]
        if {[dict exists $level $net]} {
            lappend ends [dict get $level $net]
        }
        if {$port} {
            lappend ends [expr {$net eq "A1O" ? $height - 0.4 : 0.4}]
        }
        set low [expr {[tcl::mathfunc::min {*}$ends] - 0.4}]
        set high [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
        foreach {other otherx otherlow otherhigh} $risers {
            if {$other ne $net && abs($otherx - $x) < 1.1 && $otherlow < $high && $otherhigh > $low} {
                error "risers of $net and $other collide at x = $x"
            }
        }
        lappend risers $net $x $low $high
        via $x $y metal2 metal3
        rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
        if {[dict exists $level $net]} {
            via $x [dict get $level $net] metal3 metal4
        }
        if {$port} {
            set end [lindex $ends end]
            pin $net metal3 [expr {$x - 0.4}] [expr {$end - 0.4}] [expr {$x + 0.4}] [expr {$end + 0.4}]
            set port 0
        }
    }
    if {[dict exists $level $net]} {
        set xs [lmap point $points {lindex $point 0}]
        set y [dict get $level $net]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.3}]
    }
}

# supplies: VSS along the bottom and up the gap to a1, VDD along the top and down the right edge
set a1y [lindex $place(hv_a1) 1]
rect metal1 0 0 $width 1.0
rect metal1 [expr {$arrayw + 1.0}] 0 [expr {$arrayw + $gap - 1.0}] [expr {$a1y + 1.2}]
pin VSS metal1 0 0 $width 1.0
rect metal1 [expr {$arrayw + $gap + $mirrorw}] [expr {$mirrorh - 1.2}] $width $mirrorh
rect metal1 [expr {$margin + $a1w}] [expr {$height - 1.4}] $width $height
rect metal1 [expr {$width - 2.0}] [expr {$mirrorh - 1.2}] $width $height
pin VDD metal1 0 [expr {$height - 1.4}] $width $height

# save
select clear
cellname filepath hv_core build/mag
writeall force hv_core
gds write build/gds/hv_core.gds
quit -noprompt
