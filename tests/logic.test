package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. tb run.tcl]]
source $script
set cases [file normalize [file join [file dirname [info script]] cases]]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test summary-known {the failure count is read past the case lines} -body {
    logic::summary [read_case logic_bench.txt] failures
} -result 2

test summary-cut {a run cut before its summary fails} -body {
    logic::summary [read_case logic_bench_cut.txt] failures
} -returnCodes error -result {no "failures" line}

test summary-garbled {a count that is no number fails} -body {
    logic::summary [read_case logic_bench_garbled.txt] failures
} -returnCodes error -result {failures = 2x is not a count}

test summary-negative {a negative count fails} -body {
    logic::summary "failures = -1\n" failures
} -returnCodes error -result {failures = -1 is not a count}

test summary-twice-both-orders {two summaries fail whichever comes first} -body {
    list [catch {logic::summary "failures = 0\nfailures = 3\n" failures}] \
        [catch {logic::summary "failures = 3\nfailures = 0\n" failures}]
} -result {1 1}

test summary-other-name {reset_unknowns is told apart from failures} -body {
    logic::summary "failures = 4\nreset_unknowns = 0\n" reset_unknowns
} -result 0

test output-clean {a clean run passes the simulator check} -body {
    logic::check_output [read_case logic_bench.txt]
} -result {}

test output-vvp-error {a VVP ERROR voids a run that still printed its summary} -body {
    logic::check_output [read_case logic_bench_vvp_error.txt]
} -returnCodes error -match glob -result {simulator reported: VVP ERROR*}

test calibrate-known {code, err and f_hz of a calibration} -body {
    set text [read_case logic_calibrate.txt]
    list [logic::summary $text code] [logic::summary $text err] [logic::figure $text f_hz]
} -result {61 0 32740.2157}

test calibrate-no-frequency {an f_hz that is no number fails} -body {
    logic::figure [read_case logic_calibrate_no_f.txt] f_hz
} -returnCodes error -result {f_hz = nan is not a number}

test command-missing-params {the calibration fails on a missing parameter file} -body {
    exec tclsh $script calibrate /nonexistent/missing.params
} -returnCodes error -match glob -result {*no parameter file*}

test command-usage {an unknown mode exits with its usage} -body {
    exec tclsh $script sweep
} -returnCodes error -match glob -result {*usage*}

cleanupTests
