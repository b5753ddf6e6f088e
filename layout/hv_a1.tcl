units microns
snap internal
drc off

set magdir build/mag
file mkdir $magdir build/gds
load hv_a1
cellname filepath hv_a1 $magdir
set generated {}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set left [grid [expr {min($x0, $x1)}]]
    set right [grid [expr {max($x0, $x1)}]]
    set bottom [grid [expr {min($y0, $y1)}]]
    set top [grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    units internal
    sky130::${kind}_draw
    units microns
}

# device cells

proc shapes {cell} {
    global magdir
    set stream [open $magdir/$cell.mag]
    set layer ""
    set found [dict create]
    while {[gets $stream line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend found $layer [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        }
    }
    close $stream
    return $found
}

# gencell names the instance, and the cell gets the kit's name and a hash, so the cell is renamed
# with the block's prefix before anything else reads it
proc generate {name kind args} {
    global magdir generated geometry
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    cellname rename $cell hv_a1_$name
    cellname filepath hv_a1_$name $magdir
    writeall force hv_a1_$name
    lappend generated hv_a1_$name
    set geometry($name) [shapes hv_a1_$name]
}

# instances, their origins and mirrors
proc place {name instance x y {orient {}}} {
    global placed
    box values 0 0 0 0
    getcell hv_a1_$name {*}$orient child 0 0 parent [grid $x]um [grid $y]um
    identify $instance
    set placed($instance) [list $name [grid $x] [grid $y] [expr {$orient eq "h"}]]
}

proc absolute {instance box} {
    global placed
    lassign $placed($instance) name x y flip
    lassign $box x0 y0 x1 y1
    if {$flip} {
        return [list [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]]
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc layer_boxes {instance layers} {
    global placed geometry
    set name [lindex $placed($instance) 0]
    set boxes {}
    foreach layer $layers {
        if {[dict exists $geometry($name) $layer]} {
            foreach box [dict get $geometry($name) $layer] {
                lappend boxes [absolute $instance $box]
            }
        }
    }
    return [lsort -real -index 0 $boxes]
}

# source and drain stripes, left to right, as {x bottom top} of their metal1
proc stripes {instance} {
    set result {}
    foreach box [layer_boxes $instance {ndiffc pdiffc}] {
        lassign $box x0 y0 x1 y1
        lappend result [list [expr {($x0 + $x1) / 2.0}] [expr {$y0 - 0.06}] [expr {$y1 + 0.06}]]
    }
    return $result
}

proc stripe {instance index} {
    return [lindex [stripes $instance] $index]
}

# gate contacts on one side joined into one metal1 bar, as {x0 x1 y}
proc gatebar {instance side} {
    global placed
    set centre [lindex $placed($instance) 2]
    set left 1e9
    set right -1e9
    set level {}
    foreach box [layer_boxes $instance polycont] {
        lassign $box x0 y0 x1 y1
        set middle [expr {($y0 + $y1) / 2.0}]
        if {($side eq "top") == ($middle > $centre)} {
            set left [expr {min($left, $x0 - 0.03)}]
            set right [expr {max($right, $x1 + 0.03)}]
            set level $middle
        }
    }
    rect metal1 $left [expr {$level - 0.115}] $right [expr {$level + 0.115}]
    return [list $left $right $level]
}

# outer edges of the guard ring's contacts
proc ring {instance} {
    set boxes [layer_boxes $instance {psubdiffcont nsubdiffcont}]
    set left 1e9
    set right -1e9
    set bottom 1e9
    set top -1e9
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set right [expr {max($right, $x1)}]
        set bottom [expr {min($bottom, $y0)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

# the ring's metal1 strip from viagt or viagb, spread over the ring's width
proc ringbar {instance side} {
    lassign [ring $instance] left bottom right top
    if {$side eq "top"} {
        rect metal1 [expr {$left + 0.2}] [expr {$top - 0.2}] [expr {$right - 0.2}] [expr {$top + 0.03}]
        return [expr {$top - 0.085}]
    }
    rect metal1 [expr {$left + 0.2}] [expr {$bottom - 0.03}] [expr {$right - 0.2}] [expr {$bottom + 0.2}]
    return [expr {$bottom + 0.085}]
}

generate pair sky130_fd_pr__nfet_01v8_lvt w 10 l 5 nf 2 guard 1
generate load sky130_fd_pr__pfet_01v8_lvt w 10 l 10 nf 1 guard 1 topc 0 viagt 90
generate drive sky130_fd_pr__pfet_01v8_lvt w 3.35 l 4 nf 2 guard 1 topc 0 viagt 90
generate clamp sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 0 viagt 90
generate actp sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 0 viagt 90
generate idlep sky130_fd_pr__pfet_01v8 w 0.5 l 20 nf 1 guard 1 topc 0 viagt 90
generate bias sky130_fd_pr__nfet_01v8 w 6 l 4 nf 1 guard 1 botc 0 viagb 90
generate tail sky130_fd_pr__nfet_01v8 w 6 l 4 nf 4 guard 1 botc 0 viagb 90
generate sink sky130_fd_pr__nfet_01v8 w 5 l 4 nf 2 guard 1 botc 0 viagb 90
generate filtcap sky130_fd_pr__nfet_01v8 w 10 l 10 nf 2 guard 1 botc 0 viagb 90
generate idlen sky130_fd_pr__nfet_01v8_lvt w 1 l 1 nf 1 guard 1 botc 0 viagb 90
generate actn sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 1 botc 0 viagb 90
generate resistor sky130_fd_pr__res_high_po_0p35 w 0.35 l 50
generate miller sky130_fd_pr__cap_mim_m3_1 w 30 l 16.875

# floor plan
set width 120.0
set height 38.4
set pairy 17.97
set loady 31.12
set nmosfloor 1.45
set tailbus 13.67
set firstbus 20.47
set diodebus 22.27
set ibline 9.75
set inpline 11.25
set innline 24.4
set track(IB) 49.85
set track(first) 50.45
set track(sink) 51.05
set track(OUT) 51.65
set zerox 54.25

# rails
rect metal1 0 0 $width 1.2
rect metal1 0 [expr {$height - 1.4}] $width $height

# ring to rail and stripes to ring
proc toground {instance indices {rail 1}} {
    set level [ringbar $instance bottom]
    lassign [ring $instance] left bottom right top
    if {$rail} {
        rect metal1 [expr {$left + 0.2}] 1.0 [expr {$right - 0.2}] $level
    }
    foreach index $indices {
        lassign [stripe $instance $index] x y0 y1
        rect metal1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] [expr {$y0 + 0.1}]
    }
}

proc tosupply {instance indices} {
    global height
    set level [ringbar $instance top]
    lassign [ring $instance] left bottom right top
    rect metal1 [expr {$left + 0.2}] $level [expr {$right - 0.2}] [expr {$height - 1.3}]
    foreach index $indices {
        lassign [stripe $instance $index] x y0 y1
        rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.1}] [expr {$x + 0.115}] $level
    }
}

# gate bar with a metal1 pad running up or down to level
proc gatepad {instance side level {x {}}} {
    lassign [gatebar $instance $side] left right y
    if {$x eq ""} {
        set x [expr {($left + $right) / 2.0}]
    }
    if {$level > $y} {
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$level + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] $y
    }
    return $x
}

# bias row
proc floorplace {name instance x floor} {
    global geometry
    set bottom 1e9
    foreach box [dict get $geometry($name) psubdiffcont] {
        set bottom [expr {min($bottom, [lindex $box 1])}]
    }
    place $name $instance $x [expr {$floor - $bottom}]
}
floorplace bias xbias 4.855 $nmosfloor
floorplace tail xtail 17.49 $nmosfloor
floorplace sink xsink 32.27 $nmosfloor

toground xbias {0}
toground xtail {0 2 4}
toground xsink {1}

hwire metal1 $ibline 0.7 $track(IB)
gatepad xbias top $ibline
lassign [stripe xbias 1] x y0 y1
lassign [gatebar xbias top] left right y
rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.115}]
rect metal1 $right [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
gatepad xtail top $ibline [expr {[lindex [stripe xtail 2] 0] + 2.145}]

foreach index {1 3} {
    set x [lindex [stripe xtail $index] 0]
    via via1 $x 6.5
    vwire metal2 $x 6.5 $tailbus
}

# sink: drains outside, the gate leaves sideways above the drain's end
set drains {}
foreach index {0 2} {
    set x [lindex [stripe xsink $index] 0]
    via via1 $x 4.0
    lappend drains $x
}
hwire metal2 4.0 {*}$drains
hwire metal1 4.0 [lindex $drains 1] $track(OUT)
via via1 $track(OUT) 4.0
lassign [gatebar xsink top] left right y
hwire metal1 $y $left $track(sink) 0.23
via via1 $track(sink) $y

# input pair, ABBA, sources on the tail bus
set pairx {}
foreach index {0 1 2 3} instance {xinp_a xinn_a xinn_b xinp_b} {
    set x [expr {8.0 + 11.72 * $index}]
    lappend pairx $x
    place pair $instance $x $pairy
    foreach stripe {0 2} {
        via via1 [lindex [stripe $instance $stripe] 0] $tailbus
    }
}
hwire metal2 $tailbus [lindex [stripe xinp_a 0] 0] [lindex [stripe xinp_b 2] 0]

foreach instance {xinp_a xinp_b} {
    set x [lindex [stripe $instance 1] 0]
    via via1 $x $firstbus
    gatepad $instance bottom $inpline [expr {$x + 2.645}]
}
foreach instance {xinn_a xinn_b} {
    set x [lindex [stripe $instance 1] 0]
    via via1 $x $diodebus
    gatepad $instance top $innline [expr {$x + 2.645}]
}
hwire metal1 $inpline 0.7 [expr {[lindex $pairx 3] + 2.645}]
hwire metal1 $innline 0.7 [expr {[lindex $pairx 2] + 2.645}]
hwire metal2 $diodebus [lindex $pairx 1] [lindex $pairx 2]

# the pair's ring joins the bias row's ring on li
lassign [ring xinp_a] left bottom
set top [lindex [ring xbias] 3]
rect li $left [expr {$top - 0.17}] [expr {$left + 0.17}] [expr {$bottom + 0.17}]

# mirror load, ABBA, gates on one bar along the bottom
set loadx {}
foreach index {0 1 2 3} instance {xloadf_a xloadd_a xloadd_b xloadf_b} {
    set x [expr {8.435 + 11.43 * $index}]
    lappend loadx $x
    place load $instance $x $loady
    tosupply $instance {1}
}
lassign [gatebar xloadf_a bottom] left right gatey
set right [lindex [gatebar xloadf_b bottom] 1]
rect metal1 $left [expr {$gatey - 0.115}] $right [expr {$gatey + 0.115}]
foreach instance {xloadd_a xloadd_b} {
    lassign [stripe $instance 0] x y0 y1
    rect metal1 [expr {$x - 0.115}] [expr {$gatey - 0.1}] [expr {$x + 0.115}] [expr {$y0 + 0.1}]
}
set diodex [expr {([lindex $loadx 1] + [lindex $loadx 2]) / 2.0}]
vwire metal2 $diodex $diodebus $gatey
via via1 $diodex $gatey

set firstx {}
foreach instance {xloadf_a xloadf_b} {
    set x [lindex [stripe $instance 0] 0]
    lappend firstx $x
    via via1 $x 27.0
    vwire metal2 $x $firstbus 27.0
}
hwire metal2 $firstbus [lindex $firstx 0] 49.35
via via1 49.35 $firstbus
hwire metal1 $firstbus 49.35 $track(first)
via via1 $track(first) $firstbus

# pins on the left edge
foreach {name y index} [list INP $inpline 1 INN $innline 2 IB $ibline 4] {
    rect metal2 0.2 [expr {$y - 0.5}] 1.2 [expr {$y + 0.5}]
    via via1 0.7 $y
    box values 0.7um ${y}um 0.7um ${y}um
    label $name FreeSans 0.3um 0 0 0 c metal2
    port make $index
}
via via1 $track(IB) $ibline

# compensation and sink filter resistors, under the capacitor
set barx 87.26
set bary {2.0 3.48 4.96 6.44}
foreach instance {xfilter_a xfilter_b xnull_a xnull_b} y $bary {
    place resistor $instance $barx $y 90
}
set barend 26.0
set leftend [expr {$barx - $barend}]
set rightend [expr {$barx + $barend}]
foreach y $bary net {IB sink first zero} {
    hwire metal1 $y $leftend [expr {$net eq "zero" ? $zerox : $track($net)}]
    via via1 [expr {$net eq "zero" ? $zerox : $track($net)}] $y
}
vwire metal1 $rightend [lindex $bary 0] [lindex $bary 1]
vwire metal1 $rightend [lindex $bary 2] [lindex $bary 3]
foreach x {70.0 80.0 90.0 100.0} {
    via mcon $x [expr {[lindex $bary 0] - 0.74}]
}

# sink filter capacitor
place filtcap xfiltcap 68.945 13.315
toground xfiltcap {0 1 2} 0
foreach x {66.0 72.0} {
    vwire metal1 $x 1.0 7.7 0.5
}
set y [expr {[lindex [ring xfiltcap] 3] + 0.47}]
gatepad xfiltcap top $y
hwire metal1 $y $track(sink) 68.945
via via1 $track(sink) $y
set sinktop $y

# output stage and idle clamp
place drive xdrive 62.0 34.185
place clamp xclamp 68.395 35.36
place actp xactp 71.145 35.65
place idlep xidlep 83.645 35.61
rect nwell 56.875 31.59 94.625 36.78
tosupply xdrive {0 2}
tosupply xclamp {1}
tosupply xactp {1}
tosupply xidlep {1}

set firsty 31.3
set iby 30.7
set outy 30.0
gatepad xdrive bottom $firsty 60.0
hwire metal1 $firsty $track(first) 67.9
via via1 $track(first) $firsty
set x [lindex [stripe xdrive 1] 0]
via via1 $x 33.5
vwire metal2 $x 33.5 $outy
hwire metal2 $outy $track(OUT) $x
lassign [stripe xclamp 0] x
via via1 $x 35.5
vwire metal2 $x 35.5 $firsty
via via1 $x $firsty

lassign [gatebar xclamp bottom] left right y
via via1 68.5 $y
vwire metal2 68.5 $y 33.7
hwire metal2 33.7 68.5 84.5
lassign [stripe xactp 0] x
via via1 $x 35.83
vwire metal2 $x 35.83 33.7

gatepad xactp bottom 34.2 71.15
via via1 71.15 34.2
hwire metal2 34.2 71.15 89.0
lassign [stripe xidlep 0] x
via via1 $x 35.8
vwire metal2 $x 35.8 34.2

gatepad xidlep bottom $iby 90.0
hwire metal1 $iby $track(IB) 92.0
via via1 $track(IB) $iby

place actn xactn 86.0 25.0
place idlen xidlen 92.0 25.0
set y [expr {[lindex [ring xactn] 3] + 0.9}]
gatepad xactn top $y 86.0
via via1 86.0 $y
hwire metal2 $y 86.0 89.0
gatepad xidlen top $y 92.0
via via1 92.0 $y
via via1 92.0 $iby
vwire metal2 92.0 $y $iby
vwire metal2 89.0 34.2 24.7
lassign [stripe xidlen 0] x
via via1 $x 24.7
hwire metal2 24.7 89.0 $x
vwire metal2 84.5 33.7 24.7
lassign [stripe xactn 0] x
via via1 $x 24.7
hwire metal2 24.7 84.5 $x

foreach instance {xactn xidlen} {
    set level [ringbar $instance bottom]
    lassign [stripe $instance 1] x y0
    rect metal1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] [expr {$y0 + 0.1}]
    lassign [ring $instance] left bottom right
    rect metal1 [expr {$left + 0.2}] 23.3 [expr {$right - 0.2}] $level
}
rect metal1 85.0 23.1 93.0 23.6
vwire metal1 88.5 1.0 23.3 0.5

# channel tracks
vwire metal2 $track(IB) [lindex $bary 0] $iby
vwire metal2 $track(first) [lindex $bary 2] $firsty
vwire metal2 $track(sink) [lindex $bary 1] $sinktop
vwire metal2 $track(OUT) 4.0 $outy

# miller plates, bottom-plate contacts turned outwards
set platex {70.93 103.59}
set platey {10.6375 29.5125}
set index 1
foreach y $platey {
    place miller xmiller$index [lindex $platex 0] $y h
    incr index
    place miller xmiller$index [lindex $platex 1] $y
    incr index
}

# bottom plates joined on metal3, top plates on metal4 over the plates
rect metal3 55.0 2.0 119.52 38.15
rect metal4 56.855 2.395 117.665 37.755

# top plate down to metal2 beside the capacitor, 1.34 um from the plates
rect metal4 53.55 19.775 56.9 20.375
rect metal3 53.55 19.575 54.55 20.575
via via3 53.85 20.075
via via2 $zerox 20.075
vwire metal2 $zerox [lindex $bary 3] 20.075

# bottom plate down to the output track
via via2 56.09 $outy

# ports on the output track and the rails
rect metal2 [expr {$track(OUT) - 0.15}] 24.5 [expr {$track(OUT) + 0.85}] 25.5
box values [expr {$track(OUT) + 0.35}]um 25.0um [expr {$track(OUT) + 0.35}]um 25.0um
label OUT FreeSans 0.3um 0 0 0 c metal2
port make 3
box values 0.6um [expr {$height - 0.7}]um 0.6um [expr {$height - 0.7}]um
label VDD FreeSans 0.3um 0 0 0 c metal1
port make 5
box values 0.6um 0.6um 0.6um 0.6um
label VSS FreeSans 0.3um 0 0 0 c metal1
port make 6

cellname filepath hv_a1 $magdir
writeall force hv_a1 {*}$generated
gds write build/gds/hv_a1.gds
quit -noprompt
