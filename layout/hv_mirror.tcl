set root [file normalize [file join [file dirname [info script]] ..]]
set magdir $root/build/mag
set gdsdir $root/build/gds
file mkdir $magdir $gdsdir

units microns
snap internal
cellname create hv_mirror
load hv_mirror

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    units internal
    sky130::via1_draw
    units microns
}

set ports {PG CG A T0 VREF R2T IB1 IB2 IB3 ISH ISU SD1 CKI VDD VSS}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

proc generate {name type args} {
    box values 0 0 0 0
    magic::gencell $type scratch {*}$args
    set generated [instance list celldef scratch]
    select cell scratch
    delete
    cellname rename $generated $name
}

# device cells
generate hv_mirror_pfet sky130::sky130_fd_pr__pfet_01v8 \
    w 20 l 2 nf 1 guard 1 topc 1 botc 0 viagt 90
generate hv_mirror_res sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 100 guard 1 viagb 90

# unit order, dummies at the ends: drain net and gate net
set units {
    {VDD VDD} {CKI PG} {IB3 PG} {IB1 PG} {ISH PG} {VREF CG} {R2T CG} {T0 PG}
    {A PG} {VREF PG} {R2T CG} {VREF CG} {IB2 PG} {ISU PG} {VDD VDD}
}
# at this pitch neighbouring guard rings land on each other, so the row shares one n-well
set pitch 3.43
set first 2.4
set count [llength $units]
set width [expr {$first + ($count - 1) * $pitch + 2.21}]

# rows and tracks
set rescentre 53.76
set mosc 118.12
set stripebottom [expr {$mosc - 10.18}]
set stripetop [expr {$mosc + 9.82}]
set gatey [expr {$mosc + 10.14}]
set ringtop [expr {$mosc + 10.54}]
set height 131.6
set restop [expr {$rescentre + 50.0}]
set resbottom [expr {$rescentre - 52.05}]
set track(PG) 126.2
set track(pin) 124.6
set track(VREF) 123.0
set track(R2T) 121.4
set track(SD1) 119.8
set track(CG) 129.3
set track(VDD) 2.2
set offset 1.145

proc column {index} {
    expr {$::first + $index * $::pitch}
}

# devices
for {set index 0} {$index < $count} {incr index} {
    set xc [column $index]
    getcell hv_mirror_pfet child 0 0 parent ${xc}um ${mosc}um
    identify mp$index
    getcell hv_mirror_res child 0 0 parent [expr {$xc - $offset}]um ${rescentre}um
    identify mr$index
}

# rails, with the well ties and the ring joins
rect metal1 0 0 $width 1.2
rect metal1 0 $ringtop $width $height
pin VSS metal1 0 0 $width 1.2
pin VDD metal1 0 [expr {$height - 1.2}] $width $height

# sources down to the resistors
for {set index 0} {$index < $count} {incr index} {
    set xs [expr {[column $index] - $offset}]
    rect metal1 [expr {$xs - 0.115}] [expr {$restop + 0.7}] [expr {$xs + 0.115}] [expr {$stripebottom + 0.1}]
}

# resistor ends to VDD along the bottom
for {set index 0} {$index < $count} {incr index} {
    via1 [expr {[column $index] - $offset}] [expr {$resbottom + 1.0}]
}
set left [expr {[column 0] - $offset - 0.5}]
set right [expr {[column [expr {$count - 1}]] - $offset + 0.5}]
rect metal2 $left $track(VDD) $right [expr {$track(VDD) + 1.0}]

# dummies: everything on VDD, and their straps carry VDD to the bottom
foreach index [list 0 [expr {$count - 1}]] {
    set xc [column $index]
    rect metal1 [expr {$xc - 1.26}] [expr {$stripetop - 0.2}] [expr {$xc + 1.26}] $ringtop
    set xs [expr {$xc - $offset}]
    rect metal1 [expr {$xs - 0.2}] [expr {$resbottom}] [expr {$xs + 0.2}] [expr {$restop + 1.0}]
}

# gates
set spans {}
for {set index 1} {$index < $count - 1} {incr index} {
    set xc [column $index]
    set gate [lindex $units $index 1]
    via1 $xc $gatey
    if {$gate eq "PG"} {
        rect metal2 [expr {$xc - 0.15}] [expr {$track(PG) + 0.5}] [expr {$xc + 0.15}] [expr {$gatey + 0.18}]
    } else {
        rect metal2 [expr {$xc - 0.15}] [expr {$gatey - 0.18}] [expr {$xc + 0.15}] [expr {$track(CG) + 0.5}]
    }
    dict lappend spans $gate $xc
}

# drains
for {set index 1} {$index < $count - 1} {incr index} {
    set xd [expr {[column $index] + $offset}]
    set drain [lindex $units $index 0]
    if {[info exists track($drain)]} {
        via1 $xd [expr {$track($drain) + 0.5}]
        dict lappend spans $drain $xd
    } else {
        via1 $xd [expr {$track(pin) + 0.5}]
        rect metal2 [expr {$xd - 0.5}] $track(pin) [expr {$xd + 0.5}] [expr {$track(pin) + 1.0}]
        pin $drain metal2 [expr {$xd - 0.5}] $track(pin) [expr {$xd + 0.5}] [expr {$track(pin) + 1.0}]
    }
}

# shared nets, pin at the middle of each bus
foreach net {PG CG VREF R2T} {
    set xs [dict get $spans $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect metal2 $x0 $track($net) $x1 [expr {$track($net) + 1.0}]
    set xm [expr {round(($x0 + $x1) * 100) / 200.0}]
    pin $net metal2 [expr {$xm - 0.5}] $track($net) [expr {$xm + 0.5}] [expr {$track($net) + 1.0}]
}

# D1 source
set xs [expr {[column [lsearch -index 0 $units A]] - $offset}]
via1 $xs [expr {$track(SD1) + 0.5}]
rect metal2 [expr {$xs - 0.5}] $track(SD1) [expr {$xs + 0.5}] [expr {$track(SD1) + 1.0}]
pin SD1 metal2 [expr {$xs - 0.5}] $track(SD1) [expr {$xs + 0.5}] [expr {$track(SD1) + 1.0}]

# save
select clear
cellname filepath hv_mirror_pfet $magdir
cellname filepath hv_mirror_res $magdir
cellname filepath hv_mirror $magdir
writeall force hv_mirror_pfet hv_mirror_res hv_mirror
gds write $gdsdir/hv_mirror.gds
quit -noprompt
