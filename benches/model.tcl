#!/usr/bin/env tclsh

source [file join [file dirname [info script]] common.tcl]

proc analysis {args} {
    global python root
    if {[catch {exec env PYTHONPATH=$root $python -m analysis.model_fit {*}$args 2>@ stderr} result]} {
        fail "model_fit $args: $result"
    }
    return $result
}

cd $place
set vdd $env(SIGNOFF_VDD)

# output mode: a row's at = {vsel = 1} sets it, and the circuit deck reads the same parameter from the header
set select 0
if {[info exists env(SIGNOFF_VSEL)] && $env(SIGNOFF_VSEL) ne ""} {
    if {$env(SIGNOFF_VSEL) ni {0 1 0.0 1.0}} {
        fail "SIGNOFF_VSEL is $env(SIGNOFF_VSEL), not 0 or 1"
    }
    set select [expr {int($env(SIGNOFF_VSEL))}]
}
set common [list @HEADER@ $env(SIGNOFF_HEADER) @ROOT@ $root @VDD@ $vdd]

# blocks at the corner
deck model_core [concat $common @OUT@ core.dat]
simulate model_core core.dat
analysis core $place
deck model_mirror [concat $common @CORE@ core.inc @OUT@ mirror.dat @LINE@ mirror_line.dat]
simulate model_mirror {mirror.dat mirror_line.dat}
deck model_bias [concat $common @CORE@ core.inc @OUT@ bias.dat]
simulate model_bias bias.dat
puts [analysis fit $place --vdd $vdd --corner $env(SIGNOFF_CORNER)]

# the model over temperature, from a parameter set, into a table and its 27 C row
proc model_run {params table room} {
    global place root vdd select
    if {[catch {exec iverilog -g2012 -o model.vvp -DHALFVOLT_PARAMS="$params" -I $place -I [file join $root model] \
            [file join $root model halfvolt.sv] [file join $root benches model_tb.sv] 2>@ stderr} message]} {
        fail "iverilog: $message"
    }
    file delete -force $table $room
    if {[catch {exec vvp -n model.vvp +vdd=$vdd +vsel=$select +out=$table +room=$room 2>@ stderr} message]} {
        fail "vvp: $message"
    }
}

# the whole circuit, core extracted, by .dc with the phases held
deck model_circuit [concat $common @NETLIST@ $env(SIGNOFF_NETLIST) @OUT@ circuit.dat]
simulate model_circuit circuit.dat

# and as it runs, chopped by its own clock, at five temperatures on the model's 5 C grid
set clocked {-40 0 25 55 85}
foreach celsius $clocked {
    deck model_clocked [concat $common @NETLIST@ $env(SIGNOFF_NETLIST) @TEMP@ $celsius @OUT@ clocked_$celsius.dat]
    file rename -force model_clocked.sp model_clocked_$celsius.sp
    simulate model_clocked_$celsius clocked_$celsius.dat
}

# A1's residual with its own clock: the model without it and with a probe offset, then the fit to
# three of the clocked runs, which rewrites fit.svh
model_run fit.svh plain.dat plain_room.dat
model_run fit_probe.svh probe.dat probe_room.dat
puts [analysis residual $place]
model_run fit.svh model.dat model_room.dat

puts [analysis compare model.dat model_room.dat circuit.dat --clocked=[join $clocked ,] --held=plain.dat]
