package require tcltest
namespace import ::tcltest::*

source [file normalize [file join [file dirname [info script]] .. flow figures.tcl]]
set cases [file normalize [file join [file dirname [info script]] cases]]

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-4}]
}

# one corner
test corner-slacks-in-ns {slacks are read in seconds and given in ns} -body {
    set corner [flowfig::read_corner [case flow_corner_slow.txt]]
    list [near [dict get $corner setup_ns] 18.7567] [near [dict get $corner hold_ns] 0.29176] \
        [dict get $corner max_slew] [dict get $corner max_capacitance] [dict get $corner max_fanout]
} -result {1 1 0 0 0}

test corner-negative-and-counts {negative slacks keep their sign and each count its own name} -body {
    set corner [flowfig::read_corner [case flow_corner_failing.txt]]
    list [near [dict get $corner setup_ns] -0.25] [near [dict get $corner hold_ns] -0.04] \
        [dict get $corner max_slew] [dict get $corner max_capacitance] [dict get $corner max_fanout]
} -result {1 1 2 1 3}

test corner-leakage-in-nw {leakage is read in W and given in nW} -body {
    near [dict get [flowfig::read_corner [case flow_corner_slow.txt]] leakage_nw] 77.9552
} -result 1

test corner-leakage-missing {output without its leakage fails} -body {
    flowfig::read_corner [regsub -line {^figure leakage_w .*$} [case flow_corner_slow.txt] {}]
} -returnCodes error -match glob -result {*leakage_w missing*}

test corner-leakage-negative {a negative leakage fails} -body {
    flowfig::read_corner [regsub -line {^figure leakage_w .*$} [case flow_corner_slow.txt] {figure leakage_w -1e-8}]
} -returnCodes error -match glob -result {*not a leakage power*}

test corner-garbled {a figure that is no number fails} -body {
    flowfig::read_corner [case flow_corner_garbled.txt]
} -returnCodes error -match glob -result {*hold_s*}

test corner-missing {a missing figure fails} -body {
    flowfig::read_corner [case flow_corner_missing.txt]
} -returnCodes error -result {figure max_fanout missing}

test corner-unconstrained {an infinite slack means nothing was timed, and fails} -body {
    flowfig::read_corner [case flow_corner_unconstrained.txt]
} -returnCodes error -match glob -result {*no path was timed*}

test corner-twice {a figure printed twice fails} -body {
    flowfig::read_corner "[case flow_corner_slow.txt]figure max_slew 4\n"
} -returnCodes error -result {figure max_slew printed twice}

test corner-empty {output without figures fails} -body {
    flowfig::read_corner "Error: no such file\n"
} -returnCodes error -match glob -result {*missing}

# the router's metrics
test route-final-counts {the final DRC count and the last antenna check are read} -body {
    flowfig::read_route [file join $cases flow_route.json]
} -result {drc 3 antenna 2}

test route-missing {a metrics file without the antenna count fails} -body {
    flowfig::read_route [file join $cases flow_route_missing.json]
} -returnCodes error -match glob -result {*detailedroute__antenna__violating__nets*}

test route-garbled {a cut-off metrics file fails} -body {
    flowfig::read_route [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*not JSON*}

test route-absent {a metrics file that is not there fails} -body {
    flowfig::read_route [file join $cases flow_route_none.json]
} -returnCodes error -match glob -result {*no such file*}

# both designs and corners
set clean [flowfig::read_corner [case flow_corner_slow.txt]]
set failing [flowfig::read_corner [case flow_corner_failing.txt]]
set routed [flowfig::read_route [file join $cases flow_route.json]]

test summary-sum {violations add up over routes and corners} -body {
    dict get [flowfig::summarise [list $clean $failing] [list $routed {drc 0 antenna 0}]] violations
} -result 11

test summary-worst-either-order {the worst slacks are picked whichever corner comes first} -body {
    set first [flowfig::summarise [list $clean $failing] [list $routed]]
    set second [flowfig::summarise [list $failing $clean] [list $routed]]
    list [near [dict get $first setup_ns] -0.25] [near [dict get $second setup_ns] -0.25] \
        [near [dict get $first hold_ns] -0.04] [near [dict get $second hold_ns] -0.04]
} -result {1 1 1 1}

test summary-setup-and-hold-apart {setup and hold are worst at different corners} -body {
    set early [dict replace $clean hold_ns 0.05]
    set summary [flowfig::summarise [list $early [dict replace $clean setup_ns 3.0]] [list $routed]]
    list [near [dict get $summary setup_ns] 3.0] [near [dict get $summary hold_ns] 0.05]
} -result {1 1}

test summary-empty {nothing timed fails} -body {
    flowfig::summarise {} [list $routed]
} -returnCodes error -result {nothing to summarise}

cleanupTests
