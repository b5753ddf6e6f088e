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

set ports {A1O PG CG A R2T VR05 VR09 VREF IB2 IB3 ISH ISU SD1 CKI P1 P2 S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# floorplan: diodes and resistors beside the pmos row, a1 above both across a routing channel, the
# output filter over the resistors; a1's own origin lies 41 um in from its left edge
set size(hv_array) {85.8 96.12}
set size(hv_mirror) {52.63 131.6}
set size(hv_a1) {161.0 41.8}
lassign $size(hv_array) arrayw
lassign $size(hv_mirror) mirrorw mirrorh
lassign $size(hv_a1) a1w a1h
set gap 4.0
set tracks {A T0 TB R2T VR09 IB1}
set clocks {P2 P1}
set channel [expr {$mirrorh + 2.0}]
set pitch 1.6
set place(hv_array) {0 0}
set place(hv_mirror) [list [expr {$arrayw + $gap}] 0]
set place(hv_a1) [list 41.0 [expr {$channel + $pitch * ([llength $tracks] + [llength $clocks] + 2) + 1.0}]]
set width $a1w
set height [expr {[lindex $place(hv_a1) 1] + $a1h}]
foreach block {hv_array hv_mirror hv_a1} {
    lassign $place($block) x y
    getcell $block child 0 0 parent ${x}um ${y}um
    identify [string map {hv_ x} $block]
}

# pin centres in each block; the mirror's shared nets are tapped along their buses
set taps {
    hv_array {
        A {29.99 36.39} T0 {72.0 36.2} TB {54.2 30.2} R2T {75.4 78.0}
        VR05 {14.1 40.48} VR09 {82.5 24.4}
        S0 {69.915 27.6} S1 {67.985 27.6} S2 {66.055 27.6} S3 {64.125 27.6}
        S4 {62.195 27.6} S5 {60.265 27.6} S6 {58.335 27.6} S7 {56.405 27.6}
    }
    hv_mirror {
        PG {42.5 126.7} CG {36.5 129.8} A {30.985 125.1} T0 {27.555 125.1} VR09 {21.0 123.5}
        R2T {24.3 121.9} IB1 {13.835 125.1} IB2 {44.705 125.1} IB3 {10.405 125.1}
        ISH {17.265 125.1} ISU {48.135 125.1} SD1 {28.695 120.3} CKI {6.975 125.1}
    }
    hv_a1 {
        A {-5.2 0.5} TB {-6.8 0.5} IB1 {0.0 0.5} A1O {52.0 25.0}
    }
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
    dict set level $net [expr {$channel + $pitch * [lsearch $tracks $net]}]
}

# chopper phases: from a1's bottom edge down to a level of their own above the tracks, east past
# the pmos row on metal4 and down to the bottom edge there, clear of a1's inputs and the diodes.
# A VSS level on each side keeps them off the top track and a1's miller plates, which took charge
# from one phase only.
lassign $place(hv_a1) blockx blocky
set below [llength $tracks]
set above [expr {$below + [llength $clocks] + 1}]

# shields, tied to the VSS strap up the gap
foreach index [list $below $above] right {149.2 153.0} {
    set y [expr {$channel + $pitch * $index}]
    rect metal4 66.8 [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    via 87.2 $y metal1 metal4
}

foreach net $clocks eastx {150.0 152.0} {
    set y [expr {$channel + $pitch * ($below + 1 + [lsearch $clocks $net])}]
    set x [expr {$blockx + [dict get {P2 26.6 P1 47.8} $net]}]
    via $x [expr {$blocky + 0.5}] metal2 metal3
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$blocky + 0.9}]
    via $x $y metal3 metal4
    rect metal4 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$eastx + 0.4}] [expr {$y + 0.3}]
    via $eastx $y metal3 metal4
    rect metal3 [expr {$eastx - 0.3}] 0.0 [expr {$eastx + 0.3}] [expr {$y + 0.4}]
    pin $net metal3 [expr {$eastx - 0.4}] 0.0 [expr {$eastx + 0.4}] 0.8
}

# array nets that climb to the channel beside the filter: from their lowest tap along metal4 at the
# given height to a metal3 riser at the given x. Metal3 must keep 1.34 um from the plates (capm.11),
# which cover x = 0 to 74.6 from y = 47.6 up.
set jogs {A {44.0 77.0} TB {30.2 78.6} T0 {36.2 80.2}}

set risers {}
proc riser {net x ends} {
    set low [expr {[tcl::mathfunc::min {*}$ends] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    foreach {other otherx otherlow otherhigh} $::risers {
        if {$other ne $net && abs($otherx - $x) < 1.1 && $otherlow < $high && $otherhigh > $low} {
            error "risers of $net and $other collide at x = $x"
        }
    }
    lappend ::risers $net $x $low $high
    rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
}

# metal3 risers: to the net's track, and from its lowest tap to the core's bottom edge for a port
# (a1's output goes to the top edge instead)
dict for {net points} $nets {
    set points [lsort -real -index 1 $points]
    set port [expr {[lsearch $ports $net] >= 0}]
    set track [dict exists $level $net]
    if {!$port && !$track} {
        error "$net is neither a port nor on a track"
    }
    set xs {}
    set jog [dict exists $jogs $net]
    foreach point $points {
        lassign $point x y
        set ends [list $y]
        if {$jog} {
            lassign [dict get $jogs $net] jogy jogx
            lappend ends $jogy
        } elseif {$track} {
            lappend ends [dict get $level $net]
        }
        if {$port} {
            lappend ends [expr {$net eq "A1O" ? $height - 0.4 : 0.4}]
        }
        riser $net $x $ends
        via $x $y metal2 metal3
        if {$port} {
            set end [lindex $ends end]
            pin $net metal3 [expr {$x - 0.4}] [expr {$end - 0.4}] [expr {$x + 0.4}] [expr {$end + 0.4}]
            set port 0
        }
        if {$jog} {
            via $x $jogy metal3 metal4
            rect metal4 [expr {$x - 0.4}] [expr {$jogy - 0.3}] [expr {$jogx + 0.4}] [expr {$jogy + 0.3}]
            via $jogx $jogy metal3 metal4
            riser $net $jogx [list $jogy [dict get $level $net]]
            set x $jogx
            set jog 0
        }
        if {$track} {
            via $x [dict get $level $net] metal3 metal4
            lappend xs $x
        }
    }
    if {$track} {
        set y [dict get $level $net]
        rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.3}]
    }
}

# output filter: four plates over the resistor rows, the left column mirrored so that the bottom
# plates' contacts face outwards
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w 35 l 35 wmax 40 lmax 40
set generated [instance list celldef scratch]
select cell scratch
delete
cellname rename $generated hv_core_filter
set platex {18.5 56.16}
set platey {65.3 101.5}
set index 1
foreach y $platey {
    getcell hv_core_filter h child 0 0 parent [lindex $platex 0]um ${y}um
    identify xfilter$index
    incr index
    getcell hv_core_filter child 0 0 parent [lindex $platex 1]um ${y}um
    identify xfilter$index
    incr index
}

# bottom plates joined on metal3 and tied to the array's VSS strap, top plates on metal4 over the
# plates and out above them to VREF's riser
rect metal3 0.07 47.6 74.59 119.2
via 0.5 83.5 metal1 metal3
rect metal4 1.925 47.995 72.735 118.805
set vrefx 84.1
rect metal4 70.0 118.0 72.735 120.6
rect metal4 70.0 119.8 [expr {$vrefx + 0.4}] 120.6
via $vrefx 120.2 metal3 metal4
riser VREF $vrefx {120.2 0.4}
pin VREF metal3 [expr {$vrefx - 0.4}] 0.0 [expr {$vrefx + 0.4}] 0.8

# supplies: VSS along the bottom and up the gap to a1, VDD along the top, down a1's right edge and
# on metal2 across its VSS rail to the pmos row
set a1y [lindex $place(hv_a1) 1]
rect metal1 0 0 $width 1.0
rect metal1 [expr {$arrayw + 1.0}] 0 [expr {$arrayw + $gap - 1.0}] [expr {$a1y + 1.2}]
pin VSS metal1 0 0 $width 1.0
rect metal1 [expr {$arrayw + $gap + $mirrorw}] [expr {$mirrorh - 1.2}] $width $mirrorh
via [expr {$width - 0.4}] [expr {$a1y + 2.0}] metal1 metal2
rect metal2 [expr {$width - 0.8}] [expr {$mirrorh - 1.2}] $width [expr {$a1y + 2.0}]
via [expr {$width - 0.4}] [expr {$mirrorh - 0.6}] metal1 metal2
pin VDD metal1 0 [expr {$height - 1.4}] $width $height

# save
select clear
cellname filepath hv_core build/mag
cellname filepath hv_core_filter build/mag
writeall force hv_core hv_core_filter
gds write build/gds/hv_core.gds
quit -noprompt
