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
proc write_trimstep {path first halves down up} {
    set clock_edges [list $first]
    foreach half $halves { lappend clock_edges [expr {[lindex $clock_edges end] + $half}] }
    set trim_edges [list $down $up]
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

# Half-periods for a run at code 64, a step down in the high half after the third rise and a step
# up in the low half five periods later: two periods at 30 us, the given periods at code 0 (the
# first split 14 us high), then the given periods at code 64 (the first 10 us high). The steps
# land at 70 % of their halves.
proc trimstep_case {path low_periods high_periods} {
    set halves {15e-6 15e-6 15e-6 15e-6}
    set first_low [lindex $low_periods 0]
    lappend halves 14e-6 [expr {$first_low - 14e-6}]
    foreach period [lrange $low_periods 1 end] { lappend halves [expr {$period / 2.0}] [expr {$period / 2.0}] }
    set first_high [lindex $high_periods 0]
    lappend halves 10e-6 [expr {$first_high - 10e-6}]
    foreach period [lrange $high_periods 1 end] { lappend halves [expr {$period / 2.0}] [expr {$period / 2.0}] }
    set start 40e-6
    set down [expr {$start + 60e-6 + 0.7 * 14e-6}]
    set up_fall [expr {$start + 60e-6 + [tcl::mathop::+ {*}$low_periods] + 10e-6}]
    set up [expr {$up_fall + 0.7 * ($first_high - 10e-6)}]
    write_trimstep $path $start $halves $down $up
}

proc trimstep_figures {dir} {
    set out [exec env SIGNOFF_DIR=$dir SIGNOFF_VDDL=1.2 tclsh $::script trimstep]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        lappend figures $name [format %.4g $value]
    }
    return $figures
}

test trimstep-known-answer {a step down stretched 20 % then 0.2 %, a step up into a mixed period} -body {
    set dir [scratch]
    trimstep_case [file join $dir trimstep.txt] {24e-6 20.04e-6 20e-6 20e-6 20e-6} {25e-6 30e-6 30e-6 30e-6 30e-6}
    trimstep_figures $dir
} -result {disturbed_periods 2 worst_pct 20 down_half_us 14 down_elapsed_us 9.8 up_half_us 15 up_elapsed_us 10.5 half64_us 15 half0_us 10}

test trimstep-late-period {a stretched period after a good one still counts, with every period before it} -body {
    set dir [scratch]
    trimstep_case [file join $dir trimstep.txt] {24e-6 20e-6 20.03e-6 20e-6 20e-6} {30e-6 30e-6 30e-6 30e-6 30e-6}
    dict get [trimstep_figures $dir] disturbed_periods
} -result 3

test trimstep-both-orders {count and worst are each the larger of the two steps, whichever step it is} -body {
    set results {}
    foreach {low high} {
        {24e-6 20.06e-6 20e-6 20e-6 20e-6} {21e-6 30e-6 30e-6 30e-6 30e-6}
        {26e-6 20e-6 20e-6 20e-6 20e-6} {24e-6 30.09e-6 30e-6 30e-6 30e-6}
    } {
        set dir [scratch]
        trimstep_case [file join $dir trimstep.txt] $low $high
        set figures [trimstep_figures $dir]
        lappend results [dict get $figures disturbed_periods] [dict get $figures worst_pct]
    }
    set results
} -result {2 30 2 30}

test trimstep-short-run {a run that ends three periods after the step up fails} -body {
    set dir [scratch]
    trimstep_case [file join $dir trimstep.txt] {24e-6 20e-6 20e-6 20e-6 20e-6} {25e-6 30e-6 30e-6}
    clockmeas::trimstep $dir
} -returnCodes error -match glob -result {*only 3 CLK periods at code 64*}

test trimstep-unsettled {a code whose last two periods still differ fails} -body {
    set dir [scratch]
    trimstep_case [file join $dir trimstep.txt] {24e-6 20e-6 20e-6 20e-6 20.02e-6} {25e-6 30e-6 30e-6 30e-6 30e-6}
    clockmeas::trimstep $dir
} -returnCodes error -match glob -result {*code 0 has not settled*}

test trimstep-no-step-back {a TRIM6 that never rises again fails} -body {
    set dir [scratch]
    trimstep_case [file join $dir trimstep.txt] {24e-6 20e-6 20e-6 20e-6 20e-6} {25e-6 30e-6 30e-6 30e-6 30e-6}
    set channel [open [file join $dir trimstep.txt]]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open [file join $dir trimstep.txt] w]
    foreach line $lines {
        if {[string is double -strict [lindex $line 0]] && [lindex $line 0] > 200e-6} { lset line 2 0 }
        puts $channel $line
    }
    close $channel
    clockmeas::trimstep $dir
} -returnCodes error -match glob -result {*falls 1 and rises 0 times while CLK runs*}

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
