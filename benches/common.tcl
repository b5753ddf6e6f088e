# shared by the command benches: the run's folder, failure, decks from templates and ngspice runs

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "error: $name is not set"
        exit 1
    }
}
set place $env(SIGNOFF_DIR)
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# deck from its template, placeholders filled
proc deck {name fills} {
    global root place
    set in [open [file join $root benches $name.sp]]
    set text [read $in]
    close $in
    set out [open [file join $place $name.sp] w]
    puts -nonewline $out [string map $fills $text]
    close $out
}

# ngspice in batch; a run that errs or leaves no output fails the bench
proc simulate {name outputs} {
    global place
    foreach output $outputs {
        file delete -force [file join $place $output]
    }
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        fail "ngspice $name: $message (see $name.log)"
    }
    set in [open [file join $place $name.log]]
    set log [read $in]
    close $in
    foreach pattern {{Error} {error:} {could not} {Timestep too small}} {
        if {[string first $pattern $log] >= 0} {
            fail "ngspice $name: '$pattern' in $name.log"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $place $output]] || [file size [file join $place $output]] == 0} {
            fail "ngspice $name wrote no $output"
        }
    }
}
