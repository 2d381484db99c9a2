package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches clockmeas.tcl]
source [file join $here .. model params.tcl]
set cases [file join $here cases]

proc sweep {from to step current} {
    set volts {}
    set amps {}
    for {set v $from} {$v <= $to + 1e-12} {set v [expr {$v + $step}]} {
        lappend volts $v
        lappend amps [apply $current $v]
    }
    return [list $volts $amps]
}

test ramp-flat {a flat current is its own ramp current} -body {
    lassign [sweep 0.0 0.7 0.01 {v {expr {0.36e-6}}}] volts amps
    format %.4e [params::ramp_current $volts $amps 0.46]
} -result 3.6000e-07

test ramp-sloped {a current rising from 0.3 to 0.4 uA over 0..0.46 V ramps at 0.1 uA / ln(4/3)} -body {
    lassign [sweep 0.0 0.7 0.001 {v {expr {0.3e-6 + 0.1e-6 * $v / 0.46}}}] volts amps
    expr {abs([params::ramp_current $volts $amps 0.46] / (0.1e-6 / log(4.0 / 3.0)) - 1.0) < 1e-5}
} -result 1

test ramp-falling {a falling current ramps slower than its mean} -body {
    lassign [sweep 0.0 0.7 0.001 {v {expr {0.4e-6 - 0.1e-6 * $v / 0.46}}}] volts amps
    expr {abs([params::ramp_current $volts $amps 0.46] / (0.1e-6 / log(4.0 / 3.0)) - 1.0) < 1e-5}
} -result 1

test ramp-short {a sweep that stops below vth fails} -body {
    lassign [sweep 0.0 0.4 0.01 {v {expr {0.36e-6}}}] volts amps
    params::ramp_current $volts $amps 0.46
} -returnCodes error -match glob -result {*does not span*}

test ramp-reversed {a current of the wrong sign fails} -body {
    lassign [sweep 0.0 0.7 0.01 {v {expr {-0.36e-6}}}] volts amps
    params::ramp_current $volts $amps 0.46
} -returnCodes error -match glob -result {*not positive*}

test ramp-empty {an empty sweep fails} -body {
    params::ramp_current {} {} 0.46
} -returnCodes error -match glob -result {*no points*}

test fit-exact {a line through three codes returns its own C0 and Cu} -body {
    set caps {}
    foreach code {0 64 127} { lappend caps [expr {9.4e-12 + $code * 7.3e-14}] }
    lassign [params::fit_line {0 64 127} $caps] c0 cu residual
    list [format %.4e $c0] [format %.4e $cu] [expr {$residual < 1e-20}]
} -result {9.4000e-12 7.3000e-14 1}

test fit-order {the codes in another order give the same line} -body {
    lassign [params::fit_line {127 0 64} [list [expr {9.4e-12 + 127 * 7.3e-14}] 9.4e-12 [expr {9.4e-12 + 64 * 7.3e-14}]]] c0 cu
    list [format %.4e $c0] [format %.4e $cu]
} -result {9.4000e-12 7.3000e-14}

test fit-bent {a unit of half its weight at bit 6 leaves a residual} -body {
    lassign [params::fit_line {0 64 127} [list 0.0 32.0 95.0]] c0 cu residual
    expr {$residual > 3.0 && abs($cu - 0.7473) < 0.001}
} -result 1

test fit-two {two codes are not enough} -body {
    params::fit_line {0 127} {1 2}
} -returnCodes error -match glob -result {*three or more*}

test fit-flat {equal codes fail} -body {
    params::fit_line {64 64 64} {1 2 3}
} -returnCodes error -match glob -result {*all equal*}

test halves-known {ramps and delays of a drawn core run} -body {
    set table [clockmeas::read_table [file join $cases model_core.txt]]
    set result {}
    foreach value [params::halves $table 1.65] { lappend result [format %.4f [expr {$value * 1e6}]] }
    set result
} -result {3.1167 0.3833 2.2500 1.3000}

test halves-no-crossing {a bank that never reaches vth fails} -body {
    set table [clockmeas::read_table [file join $cases model_core.txt]]
    dict set table v(va) [lrepeat [llength [dict get $table time]] 0.0]
    params::halves $table 1.65
} -returnCodes error -match glob -result {*no crossing of vth*}

test halves-no-edges {a run without two rises of ck fails} -body {
    set table [clockmeas::read_table [file join $cases model_core.txt]]
    dict set table v(ck) [lrepeat [llength [dict get $table time]] 0.0]
    params::halves $table 1.65
} -returnCodes error -match glob -result {*rises*}

test figures-parse {name = value lines are read, other lines are skipped} -body {
    params::figures "run starts\ncode = 59\n f_hz = 3.2768e4 \nerr = 0\n"
} -result {code 59 f_hz 3.2768e4 err 0}

test figures-garbled {a value that is no number fails} -body {
    params::figures "code = x59\n"
} -returnCodes error -match glob -result {*not a number*}

test figures-missing {a missing figure fails} -body {
    params::need [params::figures "code = 59\n"] {code err} "the run"
} -returnCodes error -match glob -result {*printed no err*}

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test log-clean {a log without warnings passes} -body {
    params::spice_failure "Note: No compatibility mode selected!\nNo. of Data Rows : 4559\n"
} -result {}

test log-stopped {the lines of a stop on a condition pass} -body {
    params::spice_failure "5 : condition met: stop  when v(ck) > 1.5\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n"
} -result {}

test log-recovered {a singular matrix at the power-on point that gmin stepping mends passes} -body {
    params::spice_failure [case_text model_log_recovered.txt]
} -result {}

test log-transient-op {a singular matrix that only the transient op gets past fails} -body {
    params::spice_failure [case_text model_log_transient_op.txt]
} -match glob -result {Warning: singular matrix:*no gmin or source stepping completed after it*}

test log-op-failed {a failed operating point fails on its first error} -body {
    params::spice_failure [case_text model_log_op_failed.txt]
} -result {Error: Transient op failed, timestep too small}

test log-late-singular {a singular matrix after the stepping completed fails} -body {
    params::spice_failure "Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\nWarning: singular matrix:  check node b\n"
} -result {Warning: singular matrix:  check node b (no gmin or source stepping completed after it)}

test log-timestep {a stopped transient fails even after a mended operating point} -body {
    params::spice_failure "Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\ndoAnalyses: TRAN:  Timestep too small; trouble with xdut.q1\n"
} -result {doAnalyses: TRAN:  Timestep too small; trouble with xdut.q1}

cleanupTests
