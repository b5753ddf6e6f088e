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
set slots 39
set width [expr {1.5 + ($slots - 1) * $pitch + 1.5}]
set rowy {13.4 59.58 84.04}
set piecey 42.2
set switchy 33.2
set switchx0 62.715
set switchpitch 1.93
set diodex 13.0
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
chain $row3 [span 7 32] bottom
stack 32 $row2 $row3
chain $row2 [span 32 22] top
chain $row2 [span 17 6] bottom
chain $row1 [span 6 32] top
lassign [head 32 $row1 bottom] x0 y0 x1 y1
rect metal1 $x0 0.5 $x1 $y0

link 22 $row2 bottom 17 $row2 bottom
link 6 $row2 bottom 6 $row1 top

# string R3 + R4: left sections down, across row 1, right sections up
chain $row3 [span 6 1] bottom
stack 1 $row2 $row3
chain $row2 [span 1 5] top
chain $row1 [span 5 1] top
chain $row1 [span 33 37] bottom
chain $row2 [span 37 33] bottom
stack 33 $row2 $row3
chain $row3 [span 33 37] bottom
chain $row3 {37 38} bottom

link 5 $row2 bottom 5 $row1 top
link 1 $row1 bottom 33 $row1 bottom
link 37 $row1 top 37 $row2 bottom

# R1 at the centre of row 2, r1_base on slot 21, E2 on slot 18
chain $row2 [span 21 18] bottom

# trim ladder: piece j on slot 33 - j, T0 at the bottom of piece 0, r1_base on top of piece 12
set pieces {}
for {set j 0} {$j < 13} {incr j} {
    place hv_array_piece [slotx [expr {33 - $j}]] $piecey
    lappend pieces [expr {33 - $j}]
}
chain $piecey $pieces bottom 1
lassign [head 21 $piecey top 1] x0 y0 x1 y1
lassign [head 21 $row2 bottom] u0 v0 u1 v1
rect metal1 $x0 $y1 $x1 $v0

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
    pin S$k metal2 $x 27.6 0.6 [expr {6 + $k}]
    if {$k == 0} {
        lassign [headmid 33 $piecey bottom 1] tapx tapy
        via $tapx $tapy
        route 0.4 $tapx $tapy $drainx $tapy $drainx $drainy
        continue
    }
    set side [expr {$k % 2 ? "top" : "bottom"}]
    lassign [headmid [expr {34 - $k}] $piecey $side 1] tapx tapy
    set tapx [expr {$tapx - $pitch / 2.0}]
    via $tapx $tapy
    route 0.4 $tapx $tapy $tapx $jogy $drainx $jogy $drainx $drainy
}
route 0.4 47.0 $sourcey [expr {$switchx0 + 0.395}] $sourcey
pin TB metal2 47.0 $sourcey 0.6 3
route 0.4 [expr {$switchx0 - 0.395}] $drainy 64.8 $drainy
pin T0 metal2 64.8 $drainy 0.6 2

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
lassign [head 18 $row2 bottom] x0 y0 x1 y1
set e2x [slotx 18]
set e2y 45.6
rect metal1 [expr {$e2x - 0.3}] [expr {$e2y - 0.3}] [expr {$e2x + 0.3}] $y0
via $e2x $e2y
route 0.5 $e2x $e2y $e2x $north $east $north

# ports on row 3
lassign [headmid 7 $row3 bottom] x y
via $x $y
pin R2T metal2 $x $y 0.6 4
lassign [headmid 6 $row3 bottom] x y
via $x $y
pin VREF metal2 $x $y 0.6 5

box values 0 0 ${width}um 1.0um
label VSS FreeSans 0.3um 0 0 0 c metal1
port make 14

# save
select top cell
puts "hv_array bbox [box values]"
cellname filepath hv_array build/mag
writeall force hv_array hv_array_unit hv_array_piece hv_array_switch
gds write build/gds/hv_array.gds
quit -noprompt
