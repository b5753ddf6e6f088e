units microns
snap internal
box values 0 0 0 0
file mkdir build/mag build/gds
load hv_array

proc device {generator name args} {
    magic::gencell $generator scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    cellname rename $cell $name
    cellname filepath $name build/mag
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# contact procs want the box in internal units
proc cut {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    units internal
    sky130::${kind}_draw
    units microns
}

proc via {x y} {
    cut via1 $x $y 0.26
}

proc pin {name layer x y half index} {
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    paint $layer
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# m2 wire along a list of points
proc route {width args} {
    set half [expr {$width / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        rect metal2 [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
}

# device cells
device sky130::sky130_fd_pr__res_high_po_1p41 hv_array_unit w 1.41 l 20 guard 0
device sky130::sky130_fd_pr__res_high_po_1p41 hv_array_piece w 1.41 l 1.44 guard 0
device sky130::sky130_fd_pr__nfet_01v8_lvt hv_array_switch w 8 l 0.5 nf 1 guard 1 viagt 90
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 scratch
set pnp [instance list celldef scratch]
select cell scratch
delete

# floorplan
set pitch 1.8
set slots 47
set width [expr {1.5 + ($slots - 1) * $pitch + 1.5}]
set rowy {13.4 59.58 84.04}
set piecey 42.2
set switchy 33.2
set switchx0 69.915
set switchpitch 1.93
set diodex 20.2
set diodey 26.6
set diodepitch 6.44

proc slotx {slot} {
    expr {1.5 + $slot * $::pitch}
}

# head of a unit (full) or trim piece (short): metal1 rectangle
proc head {slot y side {short 0}} {
    set x [slotx $slot]
    if {$short} {set near 0.665; set far 2.77} else {set near 9.945; set far 12.05}
    if {$side eq "top"} {
        return [list [expr {$x - 0.655}] [expr {$y + $near}] [expr {$x + 0.655}] [expr {$y + $far}]]
    }
    return [list [expr {$x - 0.655}] [expr {$y - $far}] [expr {$x + 0.655}] [expr {$y - $near}]]
}

proc headmid {slot y side {short 0}} {
    lassign [head $slot $y $side $short] x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

proc flip {side} {
    expr {$side eq "top" ? "bottom" : "top"}
}

# serpentine through the slots in order, entering on one side; returns the exit side
proc chain {y order entry {short 0}} {
    set side $entry
    set previous ""
    foreach slot $order {
        if {$previous ne ""} {
            lassign [head $previous $y $side $short] ax0 ay0 ax1 ay1
            lassign [head $slot $y $side $short] bx0 by0 bx1 by1
            rect metal1 [expr {min($ax0, $bx0)}] $ay0 [expr {max($ax1, $bx1)}] $ay1
        }
        set side [flip $side]
        set previous $slot
    }
    return $side
}

proc span {first last} {
    set slots {}
    set step [expr {$last >= $first ? 1 : -1}]
    for {set slot $first} {$slot != $last + $step} {incr slot $step} {
        lappend slots $slot
    }
    return $slots
}

# m2 link between two heads
proc link {slota ya sidea slotb yb sideb} {
    lassign [headmid $slota $ya $sidea] xa ya
    lassign [headmid $slotb $yb $sideb] xb yb
    via $xa $ya
    via $xb $yb
    route 0.4 $xa $ya $xb $yb
}

# metal1 bridge between a row's top head and the bottom head of the row above
proc stack {slot lower upper} {
    lassign [head $slot $lower top] x0 y0 x1 y1
    lassign [head $slot $upper bottom] u0 v0 u1 v1
    rect metal1 $x0 $y0 $x1 $v1
}

# dummy piece: both heads joined over its body on m2
proc short {slot} {
    lassign [headmid $slot $::piecey bottom 1] x ya
    lassign [headmid $slot $::piecey top 1] x yb
    via $x $ya
    via $x $yb
    route 0.4 $x $ya $x $yb
}

lassign $rowy row1 row2 row3

# resistor rows, a dummy at each end
foreach y $rowy {
    for {set slot 0} {$slot < $slots} {incr slot} {
        place hv_array_unit [slotx $slot] $y
    }
}

# VSS rail and side straps, which also short the dummies
set top [expr {$row3 + 12.05}]
rect metal1 0 0 $width 1.0
rect metal1 0 0 1.0 $top
rect metal1 [expr {$width - 1.0}] 0 $width $top

# R2: row 3, right half of row 2, bridge over R1, left half, row 1
chain $row3 [span 11 36] bottom
stack 36 $row2 $row3
chain $row2 [span 36 26] top
chain $row2 [span 21 10] bottom
chain $row1 [span 10 36] top
lassign [head 36 $row1 bottom] x0 y0 x1 y1
rect metal1 $x0 0.5 $x1 $y0

link 26 $row2 bottom 21 $row2 bottom
link 10 $row2 bottom 10 $row1 top

# string R3 + R4 inside R5: left sections down, across row 1, right sections up
chain $row3 [span 10 5] bottom
stack 5 $row2 $row3
chain $row2 [span 5 9] top
chain $row1 [span 9 5] top
chain $row1 [span 37 41] bottom
chain $row2 [span 41 37] bottom
stack 37 $row2 $row3
chain $row3 [span 37 41] bottom

link 9 $row2 bottom 9 $row1 top
link 5 $row1 bottom 37 $row1 bottom
link 41 $row1 top 41 $row2 bottom

# R4 ends on the side strap past R5
lassign [headmid 41 $row3 top] x y
via $x $y
via [expr {$width - 0.5}] $y
route 0.4 $x $y [expr {$width - 0.5}] $y

# R5 at both ends of the rows: VR09 on the right, up the right block, across above R2, down the
# left block
chain $row1 [span 45 42] top
link 42 $row1 top 42 $row2 bottom
chain $row2 [span 42 45] bottom
link 45 $row2 bottom 45 $row3 bottom
chain $row3 [span 45 42] bottom
lassign [headmid 42 $row3 bottom] xa ya
lassign [headmid 4 $row3 bottom] xb yb
via $xa $ya
via $xb $yb
route 0.4 $xa $ya $xa 88.0 $xb 88.0 $xb $yb
chain $row3 [span 4 1] bottom
stack 1 $row2 $row3
chain $row2 [span 1 4] top
link 4 $row2 top 4 $row1 top
chain $row1 [span 4 1] top

# R1 at the centre of row 2, r1_base on slot 25, E2 on slot 22
chain $row2 [span 25 22] bottom

# piece row: R5's six pieces on slots 2 to 7, trim pieces on slots 25 to 37, a dummy at each end
foreach slot [concat [span 1 8] [span 24 38]] {
    place hv_array_piece [slotx $slot] $piecey
}

# trim ladder: piece j on slot 37 - j, T0 at the bottom of piece 0, r1_base on top of piece 12
set pieces [span 37 25]
chain $piecey $pieces bottom 1
lassign [head 25 $piecey top 1] x0 y0 x1 y1
lassign [head 25 $row2 bottom] u0 v0 u1 v1
rect metal1 $x0 $y1 $x1 $v0

# R5's pieces from r5_base at the end of row 1 to VR05
chain $piecey [span 2 7] bottom 1
lassign [headmid 1 $row1 top] xa ya
lassign [headmid 2 $piecey bottom 1] xb yb
via $xa $ya
via $xb $yb
route 0.4 $xa $ya $xa 33.0 $xb 33.0 $xb $yb

# dummy pieces: on VSS from the side strap and the collector line, and the last one on T0, whose
# route passes its via
foreach slot {1 8 24 38} {
    short $slot
}
lassign [head 1 $piecey bottom 1] x0 y0 x1 y1
rect metal1 0.5 $y0 $x1 $y1
foreach slot {8 24} {
    lassign [head $slot $piecey bottom 1] x0 y0 x1 y1
    rect metal1 $x0 26.0 $x1 $y1
}
lassign [head 37 $piecey bottom 1] x0 y0 x1 y1
lassign [head 38 $piecey bottom 1] u0 v0 u1 v1
rect metal1 $x0 $y0 $u1 $y1

# switches share their guard rings
for {set k 0} {$k < 8} {incr k} {
    place hv_array_switch [expr {$switchx0 - $k * $switchpitch}] $switchy
}
set ringtop [expr {$switchy + 4.785}]
rect metal1 [expr {$switchx0 - 7 * $switchpitch - 0.85}] [expr {$ringtop - 0.15}] $width [expr {$ringtop + 0.15}]

# switch k: drain to tap Tk, gate to Sk, source on the TB bus
set drainy [expr {$switchy + 3.0}]
set sourcey [expr {$switchy - 3.0}]
set gatey [expr {$switchy - 4.4}]
set jogy [expr {$switchy + 5.4}]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$switchx0 - $k * $switchpitch}]
    set drainx [expr {$x - 0.395}]
    via $drainx $drainy
    via [expr {$x + 0.395}] $sourcey
    via $x $gatey
    route 0.4 $x $gatey $x 27.6
    pin S$k metal2 $x 27.6 0.6 [expr {7 + $k}]
    if {$k == 0} {
        lassign [headmid 37 $piecey bottom 1] tapx tapy
        via $tapx $tapy
        route 0.4 $tapx $tapy $drainx $tapy $drainx $drainy
        continue
    }
    set side [expr {$k % 2 ? "top" : "bottom"}]
    lassign [headmid [expr {38 - $k}] $piecey $side 1] tapx tapy
    set tapx [expr {$tapx - $pitch / 2.0}]
    via $tapx $tapy
    route 0.4 $tapx $tapy $tapx $jogy $drainx $jogy $drainx $drainy
}
route 0.4 54.2 $sourcey [expr {$switchx0 + 0.395}] $sourcey
pin TB metal2 54.2 $sourcey 0.6 3
route 0.4 [expr {$switchx0 - 0.395}] $drainy 72.0 $drainy
pin T0 metal2 72.0 $drainy 0.6 2

# pnp array: D1 in the centre, D2 on the edges, dummies at the corners
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x [expr {$diodex + $i * $diodepitch}]
        set y [expr {$diodey + $j * $diodepitch}]
        place $pnp $x $y
        # base ring to collector ring, and on the dummies also the emitter
        set reach [expr {($i != 1 && $j != 1) ? 1.7 : 1.0}]
        rect locali [expr {$x + 0.5}] [expr {$y + 3.2}] [expr {$x + $reach}] [expr {$y + 3.5}]
    }
}
set diodew [expr {2 * $diodepitch + 6.7}]
rect metal1 0 25.85 $width 26.45
rect metal1 [expr {$diodex + 0.2}] 26.3 [expr {$diodex + $diodew - 0.2}] [expr {$diodey + 0.52}]
for {set i 0} {$i < 3} {incr i} {
    foreach c {0.865 2.215 3.565 4.915 5.815} {
        cut mcon [expr {$diodex + $i * $diodepitch + $c}] [expr {$diodey + 0.375}] 0.17
    }
}

set cx [expr {$diodex + $diodepitch + 3.35}]
set cy [expr {$diodey + $diodepitch + 3.35}]
set west [expr {$cx - $diodepitch}]
set east [expr {$cx + $diodepitch}]
set south [expr {$cy - $diodepitch}]
set north [expr {$cy + $diodepitch}]
route 0.5 $west $south $east $south $east $north $west $north $west $south
foreach {x y} [list $cx $north $cx $south $west $cy $east $cy] {
    via $x $y
}
via $cx $cy
pin A metal2 $cx $cy 0.6 1

# E2 from the end of R1 down to the ring
lassign [head 22 $row2 bottom] x0 y0 x1 y1
set e2x [slotx 22]
set e2y 45.6
rect metal1 [expr {$e2x - 0.3}] [expr {$e2y - 0.3}] [expr {$e2x + 0.3}] $y0
via $e2x $e2y
route 0.5 $e2x $e2y $e2x $north $east $north

# R2T over row 3 to the corridor right of the filter
lassign [headmid 11 $row3 bottom] x y
via $x $y
route 0.4 $x $y $x 78.0 75.4 78.0
pin R2T metal2 75.4 78.0 0.6 4

# VR05 from the top of R3 down to the end of R5's pieces, clear of the links on slots 9 and 10
lassign [headmid 10 $row3 bottom] x y
lassign [headmid 7 $piecey bottom 1] xb yb
via $x $y
via $xb $yb
route 0.4 $x $y $x 60.0 $xb 60.0 $xb $yb
pin VR05 metal2 $xb $yb 0.6 5

lassign [headmid 45 $row1 top] x y
via $x $y
pin VR09 metal2 $x $y 0.6 6

box values 0 0 ${width}um 1.0um
label VSS FreeSans 0.3um 0 0 0 c metal1
port make 15

# save
select top cell
puts "hv_array bbox [box values]"
cellname filepath hv_array build/mag
writeall force hv_array hv_array_unit hv_array_piece hv_array_switch
gds write build/gds/hv_array.gds
quit -noprompt
