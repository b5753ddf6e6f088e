#!/usr/bin/env tclsh

source [file join [file dirname [info script]] common.tcl]

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# cells the netlist lacks, from their schematic files
set netlist [slurp $env(SIGNOFF_NETLIST)]
set cells {}
foreach path [lsort [glob -directory [file join $root cells] *.spice]] {
    set name [file rootname [file tail $path]]
    if {$name eq "halfvolt"} {
        continue
    }
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s" $netlist]} {
        lappend cells ".include $path"
    }
}

# a mismatch sample runs the block without its clock, in phase 1 until 60 us and then chopped by the
# bench at the slowest clock, since a power-up with the block's own clock costs about 40 times one
# without; the corners run the whole block
if {[regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} [slurp $env(SIGNOFF_HEADER)]]} {
    set dut ".param tchop=60u\n.include [file join $root benches chopped.inc]\nxdut vdd 0 en vsel trim0 trim1 trim2 vref ibias p1_s p2_s halfvolt_chopped"
} else {
    set dut "xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias halfvolt"
}

cd $place
deck powerup [list @ROOT@ $root @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
    @CELLS@ [join $cells \n] @DUT@ $dut]
simulate powerup powerup.dat

# figures that the deck printed, then those of the waveforms
foreach line [split [slurp powerup.log] \n] {
    if {[regexp {^(vref_mv|ibias_ua|idd_ua) = (\S+)$} $line -> name value]} {
        puts "$name = $value"
    }
}
if {[catch {exec env PYTHONPATH=$root SIGNOFF_DIR=$place $python -m analysis.post powerup 2>@ stderr} result]} {
    fail "post powerup: $result"
}
puts $result
