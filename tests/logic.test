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

test calibration-fine {the fine figures of a calibration are read with its code} -body {
    logic::calibration [read_case logic_calibrate_fine.txt]
} -result {code 61 err 0 f_hz 32737.3916 fine_full_ppm -28.7464 fine_track_ppm -28.7464 track_err 0}

test calibration-fine-cut {a run cut before its tracking average fails} -body {
    logic::calibration [read_case logic_calibrate_fine_cut.txt]
} -returnCodes error -result {"fine_track_ppm" printed 0 times, not once}

test calibration-fine-garbled {a fine average that is no number fails} -body {
    logic::calibration [read_case logic_calibrate_fine_garbled.txt]
} -returnCodes error -result {fine_full_ppm = -28.7 ppm is not a number}

test calibration-no-fine {a calibration without the fine mode fails} -body {
    logic::calibration [read_case logic_calibrate.txt]
} -returnCodes error -result {"fine_full_ppm" printed 0 times, not once}

test calibration-track-err {a track_err other than 0 or 1 fails} -body {
    logic::calibration [string map {"track_err = 0" "track_err = 2"} [read_case logic_calibrate_fine.txt]]
} -returnCodes error -result {code 61, err 0 or track_err 2 out of range}

test command-missing-params {the calibration fails on a missing parameter file} -body {
    exec tclsh $script calibrate /nonexistent/missing.params
} -returnCodes error -match glob -result {*no parameter file*}

test command-k-share {the model refuses k_share like any unknown parameter} -body {
    exec tclsh $script calibrate [file join $cases logic_k_share.params]
} -returnCodes error -match glob -result {*unknown parameter k_share*}

test command-usage {an unknown mode exits with its usage} -body {
    exec tclsh $script sweep
} -returnCodes error -match glob -result {*usage*}

cleanupTests
