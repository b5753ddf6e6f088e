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

generate pair sky130_fd_pr__nfet_01v8_lvt w 10 l 4.5 nf 1 guard 1 topc 0
generate load sky130_fd_pr__pfet_01v8_lvt w 8 l 20 nf 1 guard 1 topc 0 viagt 90
generate switch sky130_fd_pr__nfet_01v8_lvt w 1 l 0.5 nf 1 guard 1 botc 0
generate passp sky130_fd_pr__pfet_01v8_lvt w 3 l 0.35 nf 1 guard 1 topc 0
generate phasep sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 botc 0
generate phasen sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 botc 0
generate drive sky130_fd_pr__pfet_01v8_lvt w 2.3 l 4 nf 2 guard 1 topc 0 viagt 90
generate clamp sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 guard 1 topc 0 viagt 90
generate actp sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 guard 1 topc 0 viagt 90
generate idlep sky130_fd_pr__pfet_01v8 w 0.5 l 20 nf 1 guard 1 topc 0 viagt 90
generate bias sky130_fd_pr__nfet_01v8 w 6 l 4 nf 1 guard 1 botc 0 viagb 90
generate tail sky130_fd_pr__nfet_01v8 w 6 l 4 nf 2 guard 1 botc 0 viagb 90
generate sink sky130_fd_pr__nfet_01v8 w 5 l 4 nf 2 guard 1 botc 0 viagb 90
generate filtcap sky130_fd_pr__nfet_01v8 w 10 l 10 nf 2 guard 1 botc 0 viagb 90
generate idlen sky130_fd_pr__nfet_01v8_lvt w 1 l 1 nf 1 guard 1 botc 0 viagb 90
generate actn sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 1 botc 0 viagb 90
generate resistor sky130_fd_pr__res_high_po_0p35 w 0.35 l 50
generate miller sky130_fd_pr__cap_mim_m3_1 w 30 l 16.875
generate reservoir sky130_fd_pr__cap_mim_m3_1 w 30 l 30

# floor plan: the amplifier core to the left of the channel tracks, the output stage and the
# miller plates to their right
set left -41.0
set width 120.0
set height 41.8
set nmosfloor 1.45
set upperfloor 17.0
set track(IB) 49.85
set track(first) 50.45
set track(sink) 51.05
set track(OUT) 51.65
set zerox 54.25

# lines below the pair and chopper row; the two clock lines run between a VSS and a VDD shield,
# since a quiet line beside only one of them took a net charge from every phase change
set outline 9.5
set sinkline 10.2
set ibline 10.9
set vssline 11.6
set qnline 12.3
set qline 13.0
set vddline 13.7
set innline 14.4
set inpline 15.1
set gateline(a) 15.8
set gateline(b) 16.5

# buses over the pair and the output chopper, lines and buses under the load
set tailbus 18.9
set drainbus(a) 25.5
set drainbus(b) 26.2
set firstline 29.4
set mirrorline 30.1
set loadbus(b) 32.4
set loadbus(a) 33.1
set pairy 22.87
set loady 35.0

# rails
rect metal1 $left 0 $width 1.2
rect metal1 $left [expr {$height - 1.4}] $width $height

proc line {y x0 x1} {
    hwire metal2 $y $x0 $x1
}

proc drop {x y0 y1} {
    vwire metal1 $x $y0 $y1 0.23
}

# a stripe carried on metal1 to a line, with the via there
proc stripeto {instance index y} {
    lassign [stripe $instance $index] x y0 y1
    if {$y < $y0} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$y0 + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    }
    via via1 $x $y
    return $x
}

# a stripe tapped on a bus that runs over the device
proc stripetap {instance index y} {
    set x [lindex [stripe $instance $index] 0]
    via via1 $x $y
    return $x
}

# gate bar carried on metal1 to a line, optionally sideways to x first
proc gateto {instance side y {x {}}} {
    lassign [gatebar $instance $side] left right level
    set centre [expr {($left + $right) / 2.0}]
    if {$x eq ""} {
        set x $centre
    } else {
        rect metal1 [expr {min($x, $centre) - 0.115}] [expr {$level - 0.115}] [expr {max($x, $centre) + 0.115}] [expr {$level + 0.115}]
    }
    drop $x $level $y
    via via1 $x $y
    return $x
}

# ring tie: a contact on the ring's bottom row, carried on metal1 to a line
proc ringtie {instance offset y} {
    global placed
    lassign [ring $instance] left bottom right top
    set x [expr {[lindex $placed($instance) 1] + $offset}]
    set level [expr {$bottom + 0.085}]
    via mcon $x $level
    drop $x $level $y
    via via1 $x $y
    return $x
}

proc floorplace {name instance x floor} {
    global geometry
    set bottom 1e9
    foreach box [dict get $geometry($name) psubdiffcont] {
        set bottom [expr {min($bottom, [lindex $box 1])}]
    }
    place $name $instance $x [expr {$floor - $bottom}]
}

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

# bias row: bias and sink at the left end, the tail under the pair
floorplace bias xbias -36.0 $nmosfloor
floorplace sink xsink -27.0 $nmosfloor
floorplace tail xtail 12.3 $nmosfloor
toground xbias {0}
toground xsink {1}
toground xtail {0 2}

# bias: diode to the gate bar, gate up to the ib line
via via1 [gatepad xbias top $ibline] $ibline
lassign [stripe xbias 1] x y0 y1
lassign [gatebar xbias top] left right y
rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.115}]
rect metal1 $right [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]

# sink: drains joined on metal2 and up to the output line, gate to the sink line
set drains {}
foreach index {0 2} {
    set x [lindex [stripe xsink $index] 0]
    via via1 $x 4.0
    lappend drains $x
}
hwire metal2 4.0 {*}$drains
vwire metal2 [lindex $drains 1] 4.0 $outline
via via1 [gatepad xsink top $sinkline] $sinkline

# tail: drain up to the tail bus over the pair, gate to the ib line
lassign [stripe xtail 1] x y0 y1
via via1 $x 4.5
vwire metal2 $x 4.5 9.0
via via1 $x 9.0
drop $x 9.0 $tailbus
via via1 $x $tailbus
gatepad xtail top $ibline 9.0
via via1 9.0 $ibline

line $outline [lindex $drains 1] 49.2
line $sinkline -27.0 49.2
line $ibline -36.0 $track(IB)

# output and sink lines hop the tracks on metal1
foreach y [list $outline $sinkline] net {OUT sink} {
    via via1 49.2 $y
    hwire metal1 $y 49.2 $track($net) 0.23
    via via1 $track($net) $y
}

# input pair, ABBA, gates along the bottom, sources and drains on buses over the devices
set pairs {xpaira_a xpairb_a xpairb_b xpaira_b}
set pairx {2.25 8.95 15.65 22.35}
foreach instance $pairs x $pairx side {a b b a} orient {{} {} h h} {
    place pair $instance $x $pairy $orient
    gateto $instance bottom $gateline($side)
}
foreach instance $pairs source {0 0 1 1} drain {1 1 0 0} side {a b b a} {
    stripetap $instance $source $tailbus
    stripetap $instance $drain $drainbus($side)
}
line $tailbus [lindex [stripe xpaira_a 0] 0] [lindex [stripe xpaira_b 1] 0]

# pair rings: joined along their bottom row and down to the tail's ring on li
lassign [ring xpaira_a] left bottom
set right [lindex [ring xpaira_b] 2]
rect li $left $bottom $right [expr {$bottom + 0.17}]
rect li 12.15 [expr {[lindex [ring xtail] 3] - 0.17}] 12.45 [expr {$bottom + 0.17}]

# input chopper: inpa inna | innb inpb, the right half mirrored, so that each phase's pair of
# switches is the mirror image of the other's
set switchy [expr {$upperfloor + 1.215}]
foreach instance {xinpa xinna xinnb xinpb} x {-19.0 -16.0 -12.0 -9.0} orient {{} {} h h} {
    place switch $instance $x $switchy $orient
}
stripeto xinpa 0 $inpline
stripeto xinpa 1 $gateline(a)
stripeto xinna 0 $innline
stripeto xinna 1 $gateline(a)
stripeto xinnb 1 $innline
stripeto xinnb 0 $gateline(b)
stripeto xinpb 1 $inpline
stripeto xinpb 0 $gateline(b)
gateto xinpa top $qline -17.7
gateto xinna top $qnline -14.7
gateto xinnb top $qline -13.3
gateto xinpb top $qnline -10.3

lassign [ring xinpa] left bottom
set right [lindex [ring xinpb] 2]
rect li [expr {$left - 0.9}] $bottom $right [expr {$bottom + 0.17}]
via mcon [expr {$left - 0.6}] [expr {$bottom + 0.085}]
drop [expr {$left - 0.6}] 1.0 [expr {$bottom + 0.085}]
via via1 [expr {$left - 0.6}] $vssline

# inputs: pins at the bottom edge, up on metal1 to the reservoirs' plates
set inputx(INP) -6.8
set inputx(INN) -5.2
set islandy 18.9
foreach net {INP INN} y [list $inpline $innline] {
    set x $inputx($net)
    drop $x 1.6 $islandy
    via via1 $x $y
    via via1 $x $islandy
    via via2 $x $islandy
    via via3 $x $islandy
    rect metal3 [expr {$x - 0.4}] [expr {$islandy - 0.4}] [expr {$x + 0.4}] [expr {$islandy + 0.4}]
}
line $inpline [lindex [stripe xinpa 0] 0] $inputx(INP)
line $innline -18.0 $inputx(INN)
line $gateline(a) [lindex [stripe xinpa 1] 0] 22.35
line $gateline(b) [lindex [stripe xinpa 1] 0] 22.35

# input reservoirs, their metal3 plates joined on VSS above the islands and tied down at the left
set reservoiry 26.2
place reservoir xcinp -24.33 $reservoiry h
place reservoir xcinn 12.33 $reservoiry
rect metal3 -40.26 11.0 -8.4 41.4
rect metal3 -3.6 11.0 28.26 41.4
rect metal3 -8.4 31.4 -3.6 32.9
rect metal4 -9.0 [expr {$islandy - 0.3}] [expr {$inputx(INP) + 0.3}] [expr {$islandy + 0.3}]
rect metal4 [expr {$inputx(INN) - 0.3}] [expr {$islandy - 0.3}] -3.0 [expr {$islandy + 0.3}]
via via2 -39.5 21.4
via via1 -39.5 21.4
drop -39.5 1.0 21.4

# mirror load, ABBA, gates on one bar along the bottom, drains on buses over the devices
set loads {xloada_a xloadb_a xloadb_b xloada_b}
foreach instance $loads x {-29.5 -7.3 14.9 37.1} orient {{} {} h h} supply {0 0 1 1} {
    place load $instance $x $loady $orient
    tosupply $instance [list $supply]
}
rect nwell -40.48 30.08 48.08 39.92
lassign [gatebar xloada_a bottom] left right gatey
set right [lindex [gatebar xloada_b bottom] 1]
rect metal1 $left [expr {$gatey - 0.115}] $right [expr {$gatey + 0.115}]
set loaddrain(a) [list [stripetap xloada_a 1 $loadbus(a)] [stripetap xloada_b 0 $loadbus(a)]]
set loaddrain(b) [list [stripetap xloadb_a 1 $loadbus(b)] [stripetap xloadb_b 0 $loadbus(b)]]
line $loadbus(a) {*}$loaddrain(a)
line $loadbus(b) [lindex $loaddrain(b) 0] 12.3

# drains from the pair's buses up to the load's
vwire metal2 12.3 $drainbus(b) $loadbus(b)
set hop [expr {$drainbus(b) + 0.7}]
via via1 19.0 $drainbus(a)
drop 19.0 $drainbus(a) $hop
via via1 19.0 $hop
vwire metal2 19.0 $hop $loadbus(a)

# output chopper: pfet switches, the right half mirrored, so that phase one's switches are the
# mirror image of phase two's
set chopper {
    xmirrora 30.62 {} a mirror q
    xfirsta 33.12 {} a first qn
    xfirstb 42.08 h b first q
    xmirrorb 44.58 h b mirror qn
}
foreach {instance x orient side net gate} $chopper {
    place passp $instance $x 25.9 $orient
    set outer [expr {$orient eq "h" ? 1 : 0}]
    stripetap $instance $outer $drainbus($side)
    stripeto $instance [expr {1 - $outer}] [set ${net}line]
    gateto $instance bottom [set ${gate}line]
    ringtie $instance [expr {$outer ? 0.6 : -0.6}] $vddline
}
rect nwell 29.2 23.48 34.5 28.32
rect nwell 40.7 23.48 46.0 28.32
# drain_a runs on past its last tap so that it crosses a q gate and a qn gate, as drain_b crosses
# two of each
line $drainbus(a) [lindex [stripe xpaira_a 1] 0] [lindex [stripe xfirsta 1] 0]
line $drainbus(b) [lindex [stripe xpairb_a 1] 0] [lindex [stripe xmirrorb 1] 0]
line $mirrorline [lindex [stripe xmirrora 1] 0] [lindex [stripe xmirrorb 0] 0]
line $firstline [lindex [stripe xfirsta 1] 0] 49.2
via via1 37.6 $mirrorline
drop 37.6 $mirrorline $gatey
via via1 49.2 $firstline
hwire metal1 $firstline 49.2 $track(first) 0.23
via via1 $track(first) $firstline

# supplies of the lower rows: VDD down from the top rail, hopping the load's gate bar, VSS down
# to the bottom rail
drop 26.0 [expr {$gatey + 0.8}] [expr {$height - 1.3}]
via via1 26.0 [expr {$gatey + 0.8}]
vwire metal2 26.0 [expr {$gatey - 0.6}] [expr {$gatey + 0.8}]
via via1 26.0 [expr {$gatey - 0.6}]
drop 26.0 2.3 [expr {$gatey - 0.6}]
via via1 26.0 $vddline
via via1 26.0 2.3
line $vddline -20.0 48.2
drop 25.0 1.0 $vssline
via via1 25.0 $vssline
line $vssline -20.65 48.2

# local phases: an inverter and a pull-up and pull-down pair for each phase, the qn half mirrored
# about x = 37.2
set phases {
    xqdown phasen 28.0 {}
    xphase2n phasen 30.2 {}
    xphase2p phasep 32.7 {}
    xqup phasep 34.9 {}
    xqnup phasep 39.5 h
    xphase1p phasep 41.7 h
    xphase1n phasen 44.2 h
    xqndown phasen 46.4 h
}
set phasefloor 4.2
foreach {instance kind x orient} $phases {
    set bottom 1e9
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $geometry($kind) $layer]} {
            foreach box [dict get $geometry($kind) $layer] {
                set bottom [expr {min($bottom, [lindex $box 1])}]
            }
        }
    }
    place $kind $instance $x [expr {$phasefloor - $bottom}] $orient
}
rect nwell 31.6 4.0 36.0 6.8
rect nwell 38.4 4.0 42.8 6.8

set localvdd 2.3
set localq 3.0
set strapy 3.6
set p2line 7.3
set p1line 7.3
set p1nline 8.0
set p2nline 8.7

# sources to the rails, each with a contact to its ring on the way
foreach {instance index} {xqdown 0 xphase2n 0 xphase1n 1 xqndown 1} {
    lassign [stripe $instance $index] x y0
    drop $x 1.0 [expr {$y0 + 0.1}]
    via mcon $x [expr {[lindex [ring $instance] 1] + 0.085}]
}
foreach {instance index} {xphase2p 1 xqup 0 xqnup 1 xphase1p 0} {
    lassign [stripe $instance $index] x y0
    drop $x [expr {$localvdd - 0.16}] [expr {$y0 + 0.1}]
    via via1 $x $localvdd
    via mcon $x [expr {[lindex [ring $instance] 1] + 0.085}]
}
line $localvdd 26.0 [lindex [stripe xphase1p 0] 0]

# outputs: q on the left half, qn on the right, each up to its line at the centre
foreach {instance index} {xqdown 1 xqup 1 xqndown 0 xqnup 0} {
    stripeto $instance $index $localq
}
line $localq [lindex [stripe xqdown 1] 0] 36.8
line $localq 37.8 [lindex [stripe xqndown 0] 0]
foreach x {36.8 37.8} y [list $qline $qnline] {
    via via1 $x $localq
    drop $x $localq $y
    via via1 $x $y
}

# inverter outputs: joined under the rings, then up between them and across to the other
# half's pull-up
foreach {west east y} [list xphase2n xphase2p $p2nline xphase1p xphase1n $p1nline] {
    lassign [stripe $west 1] a y0
    drop $a $strapy [expr {$y0 + 0.1}]
    lassign [stripe $east 0] b y0
    drop $b $strapy [expr {$y0 + 0.1}]
    hwire metal1 $strapy $a $b 0.23
    set x [expr {($a + $b) / 2.0}]
    drop $x $strapy $y
    via via1 $x $y
    set riser($y) $x
}
line $p2nline $riser($p2nline) [gateto xqnup top $p2nline]
line $p1nline [gateto xqup top $p1nline] $riser($p1nline)

# clock gates
foreach {instance y} [list xqdown $p2line xphase2n $p2line xphase2p $p2line \
    xphase1p $p1line xphase1n $p1line xqndown $p1line] {
    gateto $instance top $y
}
line $p2line 26.6 32.7
line $p1line 41.7 47.8
foreach x {26.6 47.8} y [list $p2line $p1line] {
    drop $x 1.6 $y
    via via1 $x $y
}
line $qline -17.7 44.58
line $qnline -17.7 44.58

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
vwire metal2 $track(OUT) $outline $outy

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


# ports: inputs, bias and phases at the bottom edge, the output on its track, the rails
set ports {INP INN OUT IB P1 P2 VDD VSS}
proc pin {name x} {
    rect metal2 [expr {$x - 0.4}] 0.1 [expr {$x + 0.4}] 1.9
    via via1 $x 1.6
    box values ${x}um 0.5um ${x}um 0.5um
    label $name FreeSans 0.3um 0 0 0 c metal2
    port make [expr {[lsearch $::ports $name] + 1}]
}
pin INP $inputx(INP)
pin INN $inputx(INN)
pin IB 0.0
pin P2 26.6
pin P1 47.8
drop 0.0 1.6 $ibline
via via1 0.0 $ibline

rect metal2 [expr {$track(OUT) - 0.15}] 24.5 [expr {$track(OUT) + 0.85}] 25.5
box values [expr {$track(OUT) + 0.35}]um 25.0um [expr {$track(OUT) + 0.35}]um 25.0um
label OUT FreeSans 0.3um 0 0 0 c metal2
port make 3
rect metal1 [expr {$width - 0.8}] 1.6 $width [expr {$height - 1.3}]
box values [expr {$left + 0.6}]um [expr {$height - 0.7}]um [expr {$left + 0.6}]um [expr {$height - 0.7}]um
label VDD FreeSans 0.3um 0 0 0 c metal1
port make 7
box values [expr {$left + 0.6}]um 0.6um [expr {$left + 0.6}]um 0.6um
label VSS FreeSans 0.3um 0 0 0 c metal1
port make 8

cellname filepath hv_a1 $magdir
writeall force hv_a1 {*}$generated
gds write build/gds/hv_a1.gds
quit -noprompt
