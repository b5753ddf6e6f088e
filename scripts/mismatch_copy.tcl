#!/usr/bin/env tclsh
# tclsh scripts/mismatch_copy.tcl FOLDER CELL ...: a copy of the project in FOLDER, with the kit's
# mismatch switched off inside each CELL

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize [lindex $argv 0]]
set silenced [lrange $argv 1 end]
if {[string first $root/build/ $folder] != 0} {
    puts stderr "error: the copy must go into a folder under $root/build"
    exit 1
}

# project copy
file delete -force $folder
file mkdir $folder
foreach entry [glob -directory $root -tails *] {
    if {$entry ne "build"} {
        file copy [file join $root $entry] [file join $folder $entry]
    }
}

proc rewrite {path lines} {
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
}

# mismatch off
# ngspice scopes the parameter by subcircuit, and the kit still draws its random numbers, so the
# other devices keep their draws
foreach cell $silenced {
    set path [file join $folder cells $cell.spice]
    if {![file exists $path]} {
        puts stderr "error: no cell file $path"
        exit 1
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set found [lsearch -all -regexp $lines "^\\.subckt\\s+$cell\\s"]
    if {[llength $found] != 1} {
        puts stderr "error: $path holds [llength $found] .subckt lines for $cell, not one"
        exit 1
    }
    set at [expr {[lindex $found 0] + 1}]
    rewrite $path [linsert $lines $at ".param MC_MM_SWITCH=0"]
}

# bench includes
# signoff already supplies every cell; the deck's second copy of a cell that holds a .param is not
# ignored cleanly by ngspice, which stops with a formula error, so the copy's benches leave it out
set path [file join $folder benches dut.inc]
set in [open $path]
set lines [split [read $in] \n]
close $in
foreach cell $silenced {
    set lines [lsearch -all -inline -not -exact $lines ".include ../cells/$cell.spice"]
}
rewrite $path $lines
