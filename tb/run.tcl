# Icarus runs of gs_sar and gs_trim_hold
#
# usage: tclsh tb/run.tcl                  testbench and reset test: "failures = N", "reset_unknowns = N"
#        tclsh tb/run.tcl calibrate FILE   one calibration around the model: "code", "err", "f_hz"
# Products go to build/logic/. A failed compile or run, or a missing summary line, exits 1.

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl {rtl/gs_sar.sv rtl/gs_trim_hold.sv}
}

proc logic::fail {message} {
    return -code error -errorcode LOGIC $message
}

# Simulator messages that void a run even when it reaches $finish
proc logic::check_output {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(VVP ERROR|ERROR|FATAL|Error|internal error)\y} $line]} {
            fail "simulator reported: [string trim $line]"
        }
    }
}

# value of the one "name = N" line, N a count
proc logic::summary {text name} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} { lappend values $value }
    }
    if {[llength $values] == 0} { fail "no \"$name\" line" }
    if {[llength $values] > 1} { fail "\"$name\" printed [llength $values] times" }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} { fail "$name = $value is not a count" }
    return [scan $value %d]
}

# value of the one "name = X" line, X a number
proc logic::figure {text name} {
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} { lappend values $value }
    }
    if {[llength $values] != 1} { fail "\"$name\" printed [llength $values] times, not once" }
    set value [lindex $values 0]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} { fail "$name = $value is not a number" }
    return $value
}

proc logic::compile {name sources} {
    variable root
    set build [file join $root build logic]
    file mkdir $build
    set image [file join $build $name.vvp]
    file delete $image
    set paths {}
    foreach source $sources { lappend paths [file join $root $source] }
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        fail "iverilog $name: $message"
    }
    if {![file exists $image]} { fail "iverilog $name wrote no image" }
    return $image
}

# vvp with its whole output kept in build/logic/NAME.log
proc logic::simulate {name image args} {
    variable root
    set log [file join $root build logic $name.log]
    set failed [catch {exec vvp -n $image {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        set reason [lindex [split $output \n] end]
        foreach line [split $output \n] {
            if {[regexp {^\s*(FATAL|ERROR|VVP ERROR)} $line]} { set reason [string trim $line]; break }
        }
        fail "vvp $name failed (see $log): $reason"
    }
    check_output $output
    return $output
}

# case lines of a run, without the summary and the simulator's own closing line
proc logic::echo {text names} {
    foreach line [split $text "\n"] {
        if {[regexp {\$finish called} $line]} { continue }
        set summary 0
        foreach name $names {
            if {[regexp "^\\s*$name\\s*=" $line]} { set summary 1 }
        }
        if {!$summary && [string trim $line] ne ""} { puts $line }
    }
}

proc logic::bench {} {
    variable rtl
    set image [compile gs_tb [concat $rtl model/gumsleep.sv tb/gs_tb.sv]]
    set output [simulate gs_tb $image +cases=[file join $logic::root tests cases]]
    echo $output failures
    set failures [summary $output failures]

    set image [compile gs_reset_tb [concat $rtl tb/gs_reset_tb.sv]]
    set output [simulate gs_reset_tb $image]
    echo $output reset_unknowns
    set unknowns [summary $output reset_unknowns]

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

proc logic::calibrate {params} {
    variable rtl
    if {![file readable $params]} { fail "no parameter file $params" }
    set image [compile calibrate [concat $rtl model/gumsleep.sv tb/calibrate.sv]]
    set output [simulate calibrate $image +model_params=[file normalize $params]]
    set code [summary $output code]
    set err [summary $output err]
    set f_hz [figure $output f_hz]
    if {$code > 127 || $err > 1} { fail "code $code or err $err out of range" }
    puts "code = $code"
    puts "err = $err"
    puts "f_hz = $f_hz"
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    switch -- [llength $argv] {
        0 { set command {logic::bench} }
        2 {
            if {[lindex $argv 0] ne "calibrate"} { set command {} } else {
                set command [list logic::calibrate [lindex $argv 1]]
            }
        }
        default { set command {} }
    }
    if {$command eq {}} {
        puts stderr "usage: tclsh tb/run.tcl \[calibrate PARAMS\]"
        exit 2
    }
    if {[catch $command message]} {
        puts stderr "tb/run.tcl: $message"
        exit 1
    }
}
