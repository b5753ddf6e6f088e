#!/usr/bin/env tclsh
# writes hv_resistors.spice: the R1 ladder, R2 and the string as repeated units

set unit "sky130_fd_pr__res_high_po w=1.41 l=20"
set fine "sky130_fd_pr__res_high_po w=1.41 l=1.44"
set counts {r1 4 r2 76 r3 16 r4 15 r5 24}

proc chain {out prefix count top bottom model} {
    set nodes [list $top]
    for {set index 1} {$index < $count} {incr index} {
        lappend nodes ${prefix}_n$index
    }
    lappend nodes $bottom
    for {set index 0} {$index < $count} {incr index} {
        puts $out "x${prefix}_$index [lindex $nodes $index] [lindex $nodes [expr {$index + 1}]] VSS $model"
    }
}

set out [open [file join [file dirname [info script]] hv_resistors.spice] w]
puts $out "* written by hv_resistors.tcl"
puts $out ".subckt hv_resistors T0 T1 T2 T3 T4 T5 T6 T7 E2 R2T VR05 VR09 VSS"
puts $out ""
puts $out "* R1 body, four units above D2"
chain $out r1 [dict get $counts r1] r1_base E2 $unit
puts $out ""
puts $out "* R1 trim ladder, one eighth of a unit a step, about 2.5% of R1"
chain $out r1f 6 T7 r1_base $fine
set taps {T0 T1 T2 T3 T4 T5 T6 T7}
for {set index 0} {$index < 7} {incr index} {
    puts $out "xr1t_$index [lindex $taps $index] [lindex $taps [expr {$index + 1}]] VSS $fine"
}
puts $out ""
puts $out "* R2, fifteen point two times R1"
chain $out r2 [dict get $counts r2] R2T VSS $unit
puts $out ""
puts $out "* output string R3 + R4, the 0.5 V tap at its top"
chain $out r3 [dict get $counts r3] VR05 r34 $unit
chain $out r4 [dict get $counts r4] r34 VSS $unit
puts $out ""
puts $out "* R5 above the tap, 24.75 units for 0.9 V at the top"
chain $out r5 [dict get $counts r5] VR09 r5_base $unit
chain $out r5f 6 r5_base VR05 $fine
puts $out ".ends"
close $out
