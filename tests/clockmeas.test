package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. benches clockmeas.tcl]]
source $script

set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] clockmeas-[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root

set cases [file normalize [file join [file dirname [info script]] cases]]
set env(SIGNOFF_VDDL) 1.2
set env(SIGNOFF_VDD) 3.3

# Square wave on CLK with the given rising edges, each high for half of the following period,
# EN rising at en_at, supply currents constant (VDD) and stepped at step_at (VDDL).
proc write_clock {path edges en_at vdd_amps vddl_amps {step_at 1e9} {vddl_after 0}} {
    set channel [open $path w]
    puts $channel "time v(en) v(clk) i(vvdd) i(vvddl) v(xdut.va) v(xdut.vb) v(xdut.xcap.clampa) v(xdut.xcap.clampb)"
    set points {0.0}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set fall [expr {$a + ($b - $a) / 2.0}]
        lappend points [expr {$a - 1e-9}] [expr {$a + 1e-9}] [expr {$fall - 1e-9}] [expr {$fall + 1e-9}]
    }
    set last [lindex $edges end]
    lappend points [expr {$last - 1e-9}] [expr {$last + 1e-9}] [expr {$last + 5e-6}]
    lappend points [expr {$en_at - 1e-9}] [expr {$en_at + 1e-9}]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        foreach release [list $a [expr {$a + ($b - $a) / 2.0}]] {
            lappend points [expr {$release + 10e-9}] [expr {$release + 20e-9}] [expr {$release + 3e-6}]
        }
    }
    foreach t [lsort -real -unique $points] {
        set clock 0.0
        foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
            if {$t >= $a && $t < $a + ($b - $a) / 2.0} { set clock 1.2 }
        }
        if {$t >= $last} { set clock 1.2 }
        set enable [expr {$t >= $en_at ? 1.2 : 0.0}]
        set low [expr {$t >= $step_at ? $vddl_after : $vddl_amps}]
        lassign [ramps $t $edges] va vb clampa clampb
        puts $channel [format "%.12e %g %g %g %g %g %g %g %g" $t $enable $clock [expr {-$vdd_amps}] [expr {-$low}] $va $vb $clampa $clampb]
    }
    close $channel
}

# Banks ramp at 30 mV/us from ramp_offset after each release; bank A is released at each CLK
# fall and bank B at each CLK rise. The clamp gate falls over 20 ns and passes 10 % of VDD 18 ns
# after the release, when the ramp starts.
set ramp_offset 0.0
proc ramps {t edges} {
    set releases {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend releases [list $a b] [list [expr {$a + ($b - $a) / 2.0}] a]
    }
    set va 0.0; set vb 0.0; set clampa 3.3; set clampb 3.3
    foreach release $releases {
        lassign $release when bank
        if {$t < $when} { continue }
        set ramp [expr {$::ramp_offset + 30e3 * ($t - $when - 18e-9)}]
        set gate [expr {$t < $when + 20e-9 ? 3.3 * (1.0 - ($t - $when) / 20e-9) : 0.0}]
        if {$bank eq "a"} { set va $ramp; set clampa $gate; set vb 0.0; set clampb 3.3 } else { set vb $ramp; set clampb $gate; set va 0.0; set clampa 3.3 }
    }
    return [list $va $vb $clampa $clampb]
}

proc edges_from {first periods} {
    set edges [list $first]
    foreach p $periods { lappend edges [expr {[lindex $edges end] + $p}] }
    return $edges
}

proc scratch {} {
    return [makeDirectory run[incr ::scratch_count]]
}

test crossings-rise-and-fall {rising and falling crossings are told apart and interpolated} -body {
    set time {0 1 2 3 4}
    set wave {0 1 1 0 0}
    list [clockmeas::crossings $time $wave 0.25 rise] [clockmeas::crossings $time $wave 0.25 fall]
} -result {0.25 2.75}

test mean-window {trapezoidal mean over part of a ramp} -body {
    format %.6f [clockmeas::mean {0 10} {0 10} 2 4]
} -result 3.000000

test osc-known-answer {frequency, wake and current of a clock with a slow first period} -body {
    set dir [scratch]
    # EN at 5 us, first edge at 60 us, one long period, then 30.5 us periods
    set period 30.5e-6
    write_clock [file join $dir osc.txt] [edges_from 60e-6 [list 40e-6 $period $period $period $period]] 5e-6 3e-6 0.5e-6
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 SIGNOFF_VDD=3.3 tclsh $::script osc]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        lappend figures $name [format %.4f $value]
    }
    set figures
} -result {f_err_pct 0.0576 period_us 30.5000 wake_us 125.5000 iactive_ua 3.5000 ramp_start_mv 0.0000}

test osc-ramp-start {a ramp that starts 0.7 mV high is reported as 0.7 mV} -body {
    set dir [scratch]
    set ::ramp_offset 0.7e-3
    write_clock [file join $dir osc.txt] [edges_from 60e-6 [lrepeat 5 30.5e-6]] 5e-6 1e-6 0
    set ::ramp_offset 0.0
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 SIGNOFF_VDD=3.3 tclsh $::script osc]
    regexp {ramp_start_mv = ([0-9.e+-]+)} $out -> start
    format %.3f $start
} -result 0.700

test osc-wake-not-first-edge {the long first period is not taken as settled} -body {
    set dir [scratch]
    write_clock [file join $dir osc.txt] [edges_from 60e-6 {40e-6 30e-6 30e-6 30e-6 30e-6}] 5e-6 1e-6 0
    set table [clockmeas::read_table [file join $dir osc.txt]]
    lassign [clockmeas::wake $table] wake index
    list [format %.1f [expr {$wake * 1e6}]] $index
} -result {125.0 2}

test untrim-first-period {a mismatch sample's frequency comes from its first whole period} -body {
    set dir [scratch]
    write_clock [file join $dir untrim.txt] [edges_from 60e-6 {30.6e-6 30.5e-6}] 5e-6 1e-6 0
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 SIGNOFF_VDD=3.3 tclsh $::script untrim]
    regexp {f_err_pct = ([0-9.e+-]+)\nramp_start_mv = ([0-9.e+-]+)} $out -> error start
    list [format %.4f $error] [format %.4f $start]
} -result {-0.2694 0.0000}

test untrim-one-edge {a sample that never completes a period fails} -body {
    set dir [scratch]
    write_clock [file join $dir untrim.txt] [list 60e-6] 5e-6 1e-6 0
    clockmeas::untrim $dir
} -returnCodes error -match glob -result {*only 1 rising CLK edges*}

test trim-both-orders {the reach is the smaller side whichever side it is} -body {
    set results {}
    foreach {up down} {0.60 0.30 0.40 0.20} {
        set dir [scratch]
        set period 30e-6
        foreach code {0 64 127} scale [list [expr {1.0 / (1.0 + $up)}] 1.0 [expr {1.0 / (1.0 - $down)}]] {
            set p [expr {$period * $scale}]
            write_clock [file join $dir trim_$code.txt] [edges_from 10e-6 [lrepeat 5 $p]] 1e-6 1e-6 0
        }
        set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script trim]
        regexp {reach_pct = ([0-9.]+)} $out -> reach
        lappend results [format %.1f $reach]
    }
    set results
} -result {30.0 20.0}

test spread-both-orders {the spread of frequencies is the same in either order} -body {
    set dir [scratch]
    write_clock [file join $dir a.txt] [edges_from 10e-6 [lrepeat 5 30e-6]] 1e-6 1e-6 0
    write_clock [file join $dir b.txt] [edges_from 10e-6 [lrepeat 5 30.3e-6]] 1e-6 1e-6 0
    list [format %.3f [lindex [clockmeas::spread [list $dir/a.txt $dir/b.txt]] 0]] \
         [format %.3f [lindex [clockmeas::spread [list $dir/b.txt $dir/a.txt]] 0]]
} -result {1.000 1.000}

test ipd-window {power-down current is taken over the last 20 us only} -body {
    set dir [scratch]
    # 5 uA while running, 4 nA on VDDL after 100 us, run to 135 us
    write_clock [file join $dir ipd.txt] [edges_from 10e-6 [lrepeat 2 30e-6]] 1e-6 0 5e-6 100e-6 4e-9
    set channel [open [file join $dir ipd.txt] a]
    puts $channel "100.001e-6 0 0 0 -4e-9 0 0 3.3 3.3"
    puts $channel "130e-6 0 0 0 -4e-9 0 0 3.3 3.3"
    puts $channel "135e-6 0 0 0 -4e-9 0 0 3.3 3.3"
    close $channel
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script ipd]
    regexp {ipd_na = ([0-9.e+-]+)} $out -> current
    format %.2f $current
} -result 4.00

test runt-cut-pulse {a CLK pulse cut by power-down is found, as a share of the half-period} -body {
    set dir [scratch]
    write_clock [file join $dir runt_base.txt] [edges_from 60e-6 {30e-6 30e-6 30e-6}] 5e-6 1e-6 0
    set channel [open [file join $dir runt_cut.txt] w]
    puts $channel "time v(en) v(clk)"
    foreach {t en clk} {0 0 0  5e-6 0 0  5.001e-6 1.2 0  60e-6 1.2 0  60.001e-6 1.2 1.2
                        62e-6 1.2 1.2  62.001e-6 0 1.2  63e-6 0 1.2  63.001e-6 0 0  150e-6 0 0} {
        puts $channel "$t $en $clk"
    }
    close $channel
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script runt]
    regexp {clk_min_high_frac = ([0-9.e+-]+)\npd_late_rises = ([0-9]+)} $out -> share late
    list [format %.4f $share] $late
} -result {0.2000 0}

test runt-base-one-rise {a base run without a whole period fails} -body {
    set dir [scratch]
    write_clock [file join $dir runt_base.txt] [list 60e-6] 5e-6 1e-6 0
    write_clock [file join $dir runt_on.txt] [edges_from 60e-6 {30e-6}] 5e-6 1e-6 0
    clockmeas::runt $dir
} -returnCodes error -match glob -result {*runt_base.txt: only 1 rising CLK edges*}

test runt-late-rise {a clock that keeps running after EN fell is counted} -body {
    set dir [scratch]
    write_clock [file join $dir runt_base.txt] [edges_from 60e-6 {30e-6 30e-6 30e-6}] 5e-6 1e-6 0
    write_clock [file join $dir runt_on.txt] [edges_from 60e-6 {30e-6 30e-6 30e-6 30e-6}] 5e-6 1e-6 0
    # EN falls once at 61 us and the clock runs on
    set lines [split [string trim [read [set channel [open [file join $dir runt_on.txt]]]]] "\n"]
    close $channel
    set channel [open [file join $dir runt_on.txt] w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] > 61e-6} { lset line 1 0 }
        puts $channel $line
    }
    puts $channel "250e-6 0 0 0 0 0 0 3.3 3.3"
    close $channel
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script runt]
    regexp {pd_late_rises = ([0-9]+)} $out -> late
    set late
} -result 3

# EN falls at 100 us; the supply draws 5 uA before 150 us and the given current after it
proc write_stopped {path after_amps {clk_after 0.0} {end 205e-6}} {
    set channel [open $path w]
    puts $channel "time v(en) v(clk) i(vvdd) i(vvddl) v(xdut.en_hv)"
    foreach t [list 0 5e-6 5.001e-6 100e-6 100.001e-6 150e-6 150.001e-6 $end] {
        set enable [expr {$t >= 5.001e-6 && $t < 100.001e-6 ? 1.2 : 0.0}]
        set drawn [expr {$t > 150e-6 ? $after_amps : 5e-6}]
        set clock [expr {$t > 150e-6 ? $clk_after : 1.2}]
        set internal [expr {$t >= 5.001e-6 && $t <= 150e-6 ? 3.3 : 0.0}]
        puts $channel [format "%.12e %g %g %g %g %g" $t $enable $clock [expr {-0.75 * $drawn}] [expr {-0.25 * $drawn}] $internal]
    }
    close $channel
}

test stopped-both-orders {the worse of the two held-clock runs is reported, in either order} -body {
    set results {}
    foreach {first second} {3e-9 7e-9 7e-9 3e-9} {
        set dir [scratch]
        write_stopped [file join $dir stopped_1.txt] $first
        write_stopped [file join $dir stopped_2.txt] $second 0.02
        set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script stopped]
        regexp {stopped_ipd_na = ([0-9.e+-]+)\nstopped_clk_mv = ([0-9.e+-]+)} $out -> current level
        lappend results [format %.2f $current] [format %.1f $level]
    }
    set results
} -result {7.00 20.0 7.00 20.0}

test stopped-still-running {a run whose supply current never falls reports it} -body {
    set dir [scratch]
    write_stopped [file join $dir stopped_1.txt] 5e-6
    write_stopped [file join $dir stopped_2.txt] 2e-9
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script stopped]
    regexp {stopped_ipd_na = ([0-9.e+-]+)} $out -> current
    format %.0f $current
} -result 5000

test stopped-too-short {a run that ends before 100 us after EN fell fails} -body {
    set dir [scratch]
    write_stopped [file join $dir stopped_1.txt] 3e-9 0.0 180e-6
    write_stopped [file join $dir stopped_2.txt] 3e-9
    clockmeas::stopped $dir
} -returnCodes error -match glob -result {*outside the run*}

# Two held-clock runs from tests/cases: the internal enable falls 30 us and 45 us after EN, with
# a single-point current peak of 2.5 and 3 uA while waiting and 50 uA 50 ns before the enable falls
proc stopped_cases {first second} {
    set dir [scratch]
    file copy [file join $::cases clockmeas_stopped_$first.txt] [file join $dir stopped_1.txt]
    file copy [file join $::cases clockmeas_stopped_$second.txt] [file join $dir stopped_2.txt]
    return $dir
}

test stopped-entry-both-orders {the later entry and the higher waiting peak are reported, in either order} -body {
    set results {}
    foreach {first second} {early late late early} {
        set out [exec env SIGNOFF_DIR=[stopped_cases $first $second] SIGNOFF_VDDL=1.2 SIGNOFF_VDD=3.3 tclsh $::script stopped]
        foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
            lappend results $name [format %.4f $value]
        }
    }
    set results
} -result {stopped_ipd_na 3.0000 stopped_clk_mv 0.0000 pd_entry_t 1.4746 wait_peak_ua 3.0000 stopped_ipd_na 3.0000 stopped_clk_mv 0.0000 pd_entry_t 1.4746 wait_peak_ua 3.0000}

test stopped-entry-held {a run whose internal enable never falls fails} -body {
    clockmeas::stopped [stopped_cases early held]
} -returnCodes error -match glob -result {*stopped_2.txt: the internal enable never falls*}

test stopped-entry-no-column {a run without the internal enable fails} -body {
    clockmeas::stopped [stopped_cases no_enable late]
} -returnCodes error -match glob -result {*no column v(xdut.en_hv)*}

test stopped-entry-no-supply {SIGNOFF_VDD is needed to judge the internal enable} -body {
    exec env -u SIGNOFF_VDD SIGNOFF_DIR=[stopped_cases early late] SIGNOFF_VDDL=1.2 tclsh $::script stopped
} -returnCodes error -match glob -result {*SIGNOFF_VDD is not set*}

test drift-known-answer {drift is the largest change from 27 C, with the sign kept per temperature} -body {
    set dir [scratch]
    foreach celsius {-40 27 85} period {30.3e-6 30e-6 29.85e-6} {
        write_clock [file join $dir drift_$celsius.txt] [edges_from 10e-6 [lrepeat 5 $period]] 1e-6 1e-6 0
    }
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script drift]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        lappend figures $name [format %.3f $value]
    }
    set figures
} -result {drift_at_m40_pct -0.990 drift_at_27_pct 0.000 drift_at_85_pct 0.503 drift_pct 0.990}

test drift-first-period {drift compares the first whole periods, which is all a run to the second rise holds} -body {
    set dir [scratch]
    foreach celsius {-40 27 85} periods {{30.3e-6 29e-6} {30e-6 31e-6} {29.85e-6 30e-6}} {
        write_clock [file join $dir drift_$celsius.txt] [edges_from 10e-6 $periods] 1e-6 1e-6 0
    }
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script drift]
    regexp {drift_pct = ([0-9.e+-]+)} $out -> drift
    format %.3f $drift
} -result 0.990

test drift-missing-end {a drift run without 85 C fails} -body {
    set dir [scratch]
    foreach celsius {-40 27} {
        write_clock [file join $dir drift_$celsius.txt] [edges_from 10e-6 [lrepeat 5 30e-6]] 1e-6 1e-6 0
    }
    clockmeas::drift $dir
} -returnCodes error -match glob -result {*no drift run at 85 C*}

# Logic level at time t of a signal that starts at low or high and toggles at each of the given
# times, with 2 ns edges
proc toggled {t start times} {
    set value $start
    foreach edge $times {
        if {$t >= $edge + 1e-9} {
            set value [expr {1.2 - $value}]
        } elseif {$t > $edge - 1e-9} {
            set share [expr {($t - $edge + 1e-9) / 2e-9}]
            return [expr {$value + (1.2 - 2.0 * $value) * $share}]
        }
    }
    return $value
}

# CLK rising first at first and then toggling after each half-period of halves (a high half
# first), TRIM6 falling at down and rising at up
proc write_trimstep {path first halves trim_edges} {
    set clock_edges [list $first]
    foreach half $halves { lappend clock_edges [expr {[lindex $clock_edges end] + $half}] }
    set points {0.0}
    foreach edge [concat $clock_edges $trim_edges] {
        lappend points [expr {$edge - 1e-9}] $edge [expr {$edge + 1e-9}]
    }
    lappend points [expr {[lindex $clock_edges end] + 2e-6}]
    set channel [open $path w]
    puts $channel "time v(clk) v(trim6)"
    foreach t [lsort -real -unique $points] {
        puts $channel [format "%.12e %.9g %.9g" $t [toggled $t 0.0 $clock_edges] [toggled $t 1.2 $trim_edges]]
    }
    close $channel
}

# A run of half-periods in microseconds from a CLK rise at 40 us: the code 64 period before the
# first step, then the halves of each code segment, each beginning with the half that its step
# lands in at 70 %. Steps 64 to 0 and 64 to 63 land in high halves, 0 to 64 and 63 to 64 in low
# ones, so the segments after the first hold 7, 7, 7 and 5 halves in a whole run.
proc trimstep_case {path segments} {
    set start 40e-6
    set halves {}
    set steps {}
    set t $start
    set index 0
    foreach segment $segments {
        set first 1
        foreach half $segment {
            if {$first && $index > 0} { lappend steps [expr {$t + 0.7 * $half * 1e-6}] }
            set first 0
            set t [expr {$t + $half * 1e-6}]
            lappend halves [expr {$half * 1e-6}]
        }
        incr index
    }
    write_trimstep $path $start $halves $steps
}

proc trimstep_figures {dir} {
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script trimstep]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        if {abs($value) < 1e-9} { set value 0 }
        lappend figures $name [format %.4g $value]
    }
    return $figures
}

# a clean run: 15 us halves at code 64, 10 us at code 0 and 14.8 us at code 63
set clean {{15 15} {15 10 10 10 10 10 10} {10 15 15 15 15 15 15} {15 14.8 14.8 14.8 14.8 14.8 14.8} {14.8 15 15 15 15}}

test trimstep-clean {halves that follow their codes exactly give no disturbed half} -body {
    set dir [scratch]
    trimstep_case [file join $dir trimstep.txt] $clean
    trimstep_figures $dir
} -result {disturbed_periods 1 worst_pct 33.33 disturbed_halves 0 landing_half_pct 0 half_worst_pct 0 half64_us 15 half63_us 14.8 half0_us 10}

test trimstep-known-answer {a landing half 0.02 % long and a later half 0.2 % long} -body {
    set dir [scratch]
    set segments $clean
    lset segments 1 0 15.003
    lset segments 3 1 14.8296
    trimstep_case [file join $dir trimstep.txt] $segments
    trimstep_figures $dir
} -result {disturbed_periods 1 worst_pct 33.33 disturbed_halves 1 landing_half_pct 0.02 half_worst_pct 0.2 half64_us 15 half63_us 14.8 half0_us 10}

test trimstep-both-orders {each figure is the worst of the four steps, whichever step it is} -body {
    set results {}
    foreach {first last} {15.006 14.8 15.003 14.803} {
        set dir [scratch]
        set segments $clean
        lset segments 1 0 $first
        lset segments 4 0 $last
        trimstep_case [file join $dir trimstep.txt] $segments
        lappend results [dict get [trimstep_figures $dir] landing_half_pct]
    }
    foreach {early late} {10.02 14.9 10.05 14.81} {
        set dir [scratch]
        set segments $clean
        lset segments 1 1 $early
        lset segments 3 1 $late
        trimstep_case [file join $dir trimstep.txt] $segments
        set figures [trimstep_figures $dir]
        lappend results [dict get $figures half_worst_pct] [dict get $figures disturbed_halves]
    }
    set results
} -result {0.04 0.02027 0.6757 2 0.5 1}

test trimstep-short-run {a run that ends one period after the last step fails} -body {
    set dir [scratch]
    set segments $clean
    lset segments 4 {14.8 15 15}
    trimstep_case [file join $dir trimstep.txt] $segments
    clockmeas::trimstep $dir
} -returnCodes error -match glob -result {*only 2 CLK periods at code 64*}

test trimstep-unsettled {a code whose last two periods still differ fails} -body {
    set dir [scratch]
    set segments $clean
    lset segments 1 5 10.02
    trimstep_case [file join $dir trimstep.txt] $segments
    clockmeas::trimstep $dir
} -returnCodes error -match glob -result {*code 0 has not settled*}

test trimstep-no-step-back {a run without the last step back fails} -body {
    set dir [scratch]
    trimstep_case [file join $dir trimstep.txt] [lrange $clean 0 3]
    clockmeas::trimstep $dir
} -returnCodes error -match glob -result {*moves 3 times while CLK runs (fall, rise, fall)*}

test trimstep-missing {a missing trim step waveform fails} -body {
    set dir [scratch]
    exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script trimstep
} -returnCodes error -match glob -result {*no data file*}

test trimstep-garbled {a trim step waveform with a word in it fails} -body {
    set dir [scratch]
    file copy [file join $cases clockmeas_trimstep_garbled.txt] [file join $dir trimstep.txt]
    exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script trimstep
} -returnCodes error -match glob -result {*is not a number*}

test trimstep-no-trim {a trim step waveform without TRIM6 fails} -body {
    set dir [scratch]
    file copy [file join $cases clockmeas_trimstep_no_trim.txt] [file join $dir trimstep.txt]
    exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script trimstep
} -returnCodes error -match glob -result {*no column v(trim6)*}

# Dither waveform from CLK rising at 40 us, one period a {high_code low_code} pair of periods,
# halves of 15.2 and 15.3 us at code 63 and 15.3 and 15.4 us at code 64 (high, low) scaled by
# the factors in scales ({half_index factor} pairs). TRIM moves 5 ns after each CLK edge to the
# code of the half that the next edge starts. The window is high from 100 ns after the fall
# before each {first last} pair of rises to 100 ns after the fall that follows the last, or to
# the end of the run where last is "end". Columns named in drop are left out.
proc write_dither {path periods windows {scales {}} {drop {}}} {
    set length(63,high) 15.2e-6
    set length(63,low) 15.3e-6
    set length(64,high) 15.3e-6
    set length(64,low) 15.4e-6
    set halves {}
    set codes {}
    foreach pair $periods {
        foreach code $pair name {high low} {
            lappend codes $code
            if {[info exists length($code,$name)]} {
                lappend halves $length($code,$name)
            } else {
                lappend halves $length(64,$name)
            }
        }
    }
    foreach {index factor} $scales { lset halves $index [expr {[lindex $halves $index] * $factor}] }
    set edges [list 40e-6]
    foreach half $halves { lappend edges [expr {[lindex $edges end] + $half}] }
    set end [expr {[lindex $edges end] + 2e-9}]

    set toggles {}
    foreach span $windows {
        lassign $span first last
        lappend toggles [expr {[lindex $edges [expr {2 * $first - 1}]] + 100e-9}]
        if {$last ne "end"} { lappend toggles [expr {[lindex $edges [expr {2 * $last + 1}]] + 100e-9}] }
    }
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set moves($bit) {}
        set start($bit) [expr {1.2 * (([lindex $codes 0] >> $bit) & 1)}]
        foreach edge [lrange $edges 0 end-2] old [lrange $codes 0 end-1] new [lrange $codes 1 end] {
            if {(($old ^ $new) >> $bit) & 1} { lappend moves($bit) [expr {$edge + 5e-9}] }
        }
    }

    set points {0.0}
    foreach edge $edges {
        foreach offset {-1e-9 1e-9 4e-9 6e-9} { lappend points [expr {$edge + $offset}] }
    }
    foreach toggle $toggles { lappend points [expr {$toggle - 1e-9}] [expr {$toggle + 1e-9}] }
    set names {time v(clk) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(window)}
    set kept {}
    foreach name $names { if {$name ni $drop} { lappend kept $name } }
    set channel [open $path w]
    puts $channel [join $kept " "]
    foreach t [lsort -real -unique $points] {
        if {$t > $end} { continue }
        set value(time) [format %.12e $t]
        set value(v(clk)) [format %.9g [toggled $t 0.0 $edges]]
        for {set bit 6} {$bit >= 0} {incr bit -1} {
            set value(v(trim$bit)) [format %.9g [toggled $t $start($bit) $moves($bit)]]
        }
        set value(v(window)) [format %.9g [toggled $t 0.0 $toggles]]
        set row {}
        foreach name $kept { lappend row $value($name) }
        puts $channel [join $row " "]
    }
    close $channel
}

# figures as printed, to six digits
proc dither_figures {dir} {
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script dither]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        if {abs($value) < 1e-9} { set value 0 }
        lappend figures $name $value
    }
    return $figures
}

# Reference periods at 63 (rises 2 to 4) and at 64 (6 to 8), and eight periods dithered from
# rise 10, alternating as gs_trim_hold's accumulator does. Each code runs the low half after the
# rise that sets it and the high half after the next one.
set dither_periods {{64 63} {63 63} {63 63} {63 63} {63 64} {64 64} {64 64} {64 64} {64 64}
                    {64 63} {63 64} {64 63} {63 64} {64 63} {63 64} {64 63} {63 64} {64 63}}
set dither_windows {{2 4} {6 8} {10 end}}

test dither-clean {halves that follow their codes exactly give the mean of the two periods} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] $dither_periods $dither_windows
    dither_figures $dir
} -result {dither_ppm 0 half_off_pct 0 period63_us 30.5 period64_us 30.7 reference_step_ppm 0 reference63_periods 2 reference64_periods 2 dithered_periods 8 dithered63_halves 8 dithered64_halves 8}

test dither-known-answer {low halves at 64 0.05 % long and one high half at 63 0.03 % short} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] $dither_periods $dither_windows {21 1.0005 25 1.0005 29 1.0005 33 1.0005 20 0.9997}
    lrange [dither_figures $dir] 0 3
} -result {dither_ppm 107.19 half_off_pct 0.05}

test dither-both-orders {the worst half is found early or late, long or short, and the average keeps its sign} -body {
    set results {}
    foreach scales {{20 1.0003 33 0.9998} {20 1.0002 33 0.9997}} {
        set dir [scratch]
        write_dither [file join $dir dither.txt] $dither_periods $dither_windows $scales
        lappend results {*}[lrange [dither_figures $dir] 0 3]
    }
    set results
} -result {dither_ppm 6.04575 half_off_pct 0.03 dither_ppm -6.45425 half_off_pct 0.03}

test dither-references-either-order {the reference codes come from TRIM, whichever window holds which} -body {
    set dir [scratch]
    set periods {{64 64} {64 64} {64 64} {64 64} {64 63} {63 63} {63 63} {63 63} {63 63}
                 {63 63} {63 64} {64 63} {63 64} {64 63} {63 64} {64 63} {63 64} {64 63}}
    write_dither [file join $dir dither.txt] $periods $dither_windows {5 1.0001}
    lrange [dither_figures $dir] 0 13
} -result {dither_ppm -12.5815 half_off_pct 0.00499975 period63_us 30.5 period64_us 30.7008 reference_step_ppm 50.1604 reference63_periods 2 reference64_periods 2}

test dither-reference-halves {each dithered half is judged against its own code and level} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] $dither_periods $dither_windows {4 1.001 5 0.999}
    set figures [dither_figures $dir]
    list {*}[lrange $figures 0 3] {*}[lrange $figures 8 9]
} -result {dither_ppm 0.816994 half_off_pct 0.050025 reference_step_ppm 3.2787}

test dither-settling-both-orders {the larger step between reference periods is found in either window} -body {
    set results {}
    foreach scales {{6 1.0001 14 1.0002} {6 1.0002 14 1.0001}} {
        set dir [scratch]
        write_dither [file join $dir dither.txt] $dither_periods $dither_windows $scales
        lappend results [lrange [dither_figures $dir] 8 9]
    }
    set results
} -result {{reference_step_ppm 99.6743} {reference_step_ppm 99.6721}}

test dither-too-few {six dithered periods fail} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] [lrange $dither_periods 0 end-2] $dither_windows
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*6 dithered periods, not an even number of 8 or more*}

test dither-odd {an odd number of dithered periods fails} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] [concat $dither_periods {{63 64}}] $dither_windows
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*9 dithered periods*}

test dither-other-code {a dithered half at code 65 fails} -body {
    set dir [scratch]
    set periods $dither_periods
    lset periods 13 {64 65}
    lset periods 14 {65 64}
    write_dither [file join $dir dither.txt] $periods $dither_windows
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*dithered low half at 1.54e-05 s is at code 65*}

test dither-mixed-reference {a reference window whose halves change code fails} -body {
    set dir [scratch]
    set periods $dither_periods
    lset periods 2 {63 64}
    lset periods 3 {64 63}
    write_dither [file join $dir dither.txt] $periods $dither_windows
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*reference window holds codes 63 and 64*}

test dither-one-reference {a reference window of one period fails} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] $dither_periods {{2 3} {6 8} {10 end}}
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*only 1 reference periods in a window, not 2*}

test dither-two-windows {a run without the dithered window fails} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] $dither_periods {{2 4} {6 8}}
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*the window opens 2 times and closes 2 times*}

test dither-no-trim {a dither waveform without TRIM3 fails} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] $dither_periods $dither_windows {} {v(trim3)}
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*no column v(trim3)*}

test dither-no-window {a dither waveform without the window fails} -body {
    set dir [scratch]
    write_dither [file join $dir dither.txt] $dither_periods $dither_windows {} {v(window)}
    clockmeas::dither $dir
} -returnCodes error -match glob -result {*no column v(window)*}

test dither-garbled {a dither waveform with a word in it fails} -body {
    set dir [scratch]
    set path [file join $dir dither.txt]
    write_dither $path $dither_periods $dither_windows
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    lset lines 100 [lreplace [lindex $lines 100] 3 3 high]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script dither
} -returnCodes error -match glob -result {*line 101: 'high' is not a number*}

test dither-missing {a missing dither waveform fails} -body {
    set dir [scratch]
    exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script dither
} -returnCodes error -match glob -result {*no data file*}

test missing-file {a missing waveform fails} -body {
    set dir [scratch]
    exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 SIGNOFF_VDD=3.3 tclsh $::script osc
} -returnCodes error -match glob -result {*no data file*}

test garbled-line {a line with a word in it fails} -body {
    clockmeas::read_table [file join $cases clockmeas_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test short-line {a line with a field missing fails} -body {
    clockmeas::read_table [file join $cases clockmeas_short.txt]
} -returnCodes error -match glob -result {*fields*}

test no-clock {a run with too few edges fails} -body {
    set dir [scratch]
    write_clock [file join $dir osc.txt] [edges_from 60e-6 {30e-6}] 5e-6 1e-6 0
    clockmeas::osc $dir
} -returnCodes error -match glob -result {*only 2 rising CLK edges*}

test settled-last-period {with three edges the second period is the settled one, in either order} -body {
    list [format %.2f [expr {[clockmeas::settled_period [edges_from 0 {30.15e-6 30e-6}]] * 1e6}]] \
         [format %.2f [expr {[clockmeas::settled_period [edges_from 0 {30e-6 30.15e-6}]] * 1e6}]]
} -result {30.00 30.15}

test no-threshold {without SIGNOFF_VDDL nothing is judged} -body {
    set saved $env(SIGNOFF_VDDL)
    unset env(SIGNOFF_VDDL)
    set code [catch {clockmeas::threshold} message]
    set env(SIGNOFF_VDDL) $saved
    list $code $message
} -result {1 {SIGNOFF_VDDL is not set}}

cleanupTests
file delete -force $scratch_root
