# Clock figures from the waveforms that the oscillator benches write with wrdata.
#
# usage: tclsh benches/clockmeas.tcl MODE (osc untrim trim drift line ipd runt reenable stopped trimstep)
# The files are read from $SIGNOFF_DIR; logic levels are judged at half of $SIGNOFF_VDDL.
# Every figure is printed as "name = number"; anything missing or unreadable exits 1.

namespace eval clockmeas {
    variable nominal_hz 32768.0
    variable settle_tol 0.01
    variable step_tol 0.001
    variable step_settle_tol 0.0005
}

proc clockmeas::fail {message} {
    return -code error -errorcode CLOCKMEAS $message
}

# wrdata table with wr_singlescale and wr_vecnames: a header, then one row a time point
proc clockmeas::read_table {path} {
    if {![file readable $path]} { fail "no data file $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} { fail "$path holds no waveform" }
    set names [string tolower [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2 || [lindex $names 0] ne "time"} { fail "$path has no time column" }
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} { fail "$path line $row has [llength $line] fields, not $width" }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} { fail "$path line $row: '$value' is not a number" }
            lset columns $index end+1 $value
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns { dict set table $name $column }
    set time [dict get $table time]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} { fail "$path: time runs backwards at $t" }
        set previous $t
    }
    return $table
}

proc clockmeas::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} { fail "no column $name (have [dict keys $table])" }
    return [dict get $table $name]
}

# crossing times of level, interpolated; direction rise or fall
proc clockmeas::crossings {time values level direction} {
    set result {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        } else {
            fail "direction must be rise or fall, not $direction"
        }
        if {$hit} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# mean of a signal between two times, trapezoidal
proc clockmeas::mean {time values from to} {
    if {$to <= $from} { fail "empty window $from to $to" }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} { fail "window $from to $to lies outside the run" }
    set area 0.0
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# value at one time, linear between points
proc clockmeas::at {time values when} {
    if {$when < [lindex $time 0] || $when > [lindex $time end]} { fail "time $when lies outside the run" }
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $when} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $values end]
}

# Start of each ramp: the bank's line between 1 and 2 us after its clamp lets go (gate below 10 %
# of VDD), taken back to that moment, so clamp resistance and charge injection both count.
proc clockmeas::ramp_starts {table {fewest 4}} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not set"
    }
    set level [expr {0.1 * $::env(SIGNOFF_VDD)}]
    set time [column $table time]
    set starts {}
    foreach bank {a b} {
        set ramp [column $table v(xdut.v$bank)]
        foreach release [crossings $time [column $table v(xdut.xcap.clamp$bank)] $level fall] {
            if {$release + 2e-6 > [lindex $time end]} { continue }
            set first [at $time $ramp [expr {$release + 1e-6}]]
            set second [at $time $ramp [expr {$release + 2e-6}]]
            lappend starts [expr {2.0 * $first - $second}]
        }
    }
    if {[llength $starts] < $fewest} { fail "only [llength $starts] ramps to judge" }
    return $starts
}

proc clockmeas::threshold {} {
    if {![info exists ::env(SIGNOFF_VDDL)] || ![string is double -strict $::env(SIGNOFF_VDDL)]} {
        fail "SIGNOFF_VDDL is not set"
    }
    return [expr {$::env(SIGNOFF_VDDL) / 2.0}]
}

# Settled period is the last whole period. At least three rising edges are needed so that one
# whole period stands between the first edge and it; the second period already lies within
# 0.0002 % of the fourth at every locked corner (doc/design-notes.md).
proc clockmeas::settled_period {edges} {
    if {[llength $edges] < 3} { fail "only [llength $edges] rising CLK edges" }
    return [expr {[lindex $edges end] - [lindex $edges end-1]}]
}

proc clockmeas::frequency {table} {
    set edges [crossings [column $table time] [column $table v(clk)] [threshold] rise]
    return [expr {1.0 / [settled_period $edges]}]
}

# Frequency of the first whole period after EN. It lies 0.012 to 0.014 % above the settled one at
# the three locked corners, alike at each, so ratios of such frequencies keep it out.
proc clockmeas::first_frequency {table} {
    set edges [crossings [column $table time] [column $table v(clk)] [threshold] rise]
    if {[llength $edges] < 2} { fail "only [llength $edges] rising CLK edges" }
    return [expr {1.0 / ([lindex $edges 1] - [lindex $edges 0])}]
}

# First rising edge whose own period (from the edge before) lies within 1% of the settled period
proc clockmeas::wake {table {which 0}} {
    variable settle_tol
    set level [threshold]
    set time [column $table time]
    set enable [crossings $time [column $table v(en)] $level rise]
    if {[llength $enable] <= $which} { fail "EN rises only [llength $enable] times" }
    set start [lindex $enable $which]
    set edges {}
    foreach edge [crossings $time [column $table v(clk)] $level rise] {
        if {$edge > $start} { lappend edges $edge }
    }
    set period [settled_period $edges]
    for {set k 1} {$k < [llength $edges]} {incr k} {
        set this [expr {[lindex $edges $k] - [lindex $edges [expr {$k - 1}]]}]
        if {abs($this / $period - 1.0) <= $settle_tol} {
            return [list [expr {[lindex $edges $k] - $start}] $k $edges]
        }
    }
    fail "no period settled"
}

proc clockmeas::supply_current {table from to} {
    set time [column $table time]
    set total 0.0
    foreach name {i(vvdd) i(vvddl)} {
        set total [expr {$total - [mean $time [column $table $name] $from $to]}]
    }
    return $total
}

proc clockmeas::error_pct {frequency} {
    variable nominal_hz
    return [expr {($frequency / $nominal_hz - 1.0) * 100.0}]
}

proc clockmeas::emit {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc clockmeas::osc {dir} {
    set table [read_table [file join $dir osc.txt]]
    lassign [wake $table] wake_time index edges
    set period [settled_period $edges]
    set from [lindex $edges $index]
    set to [lindex $edges end]
    if {$to - $from < 0.999 * $period} { fail "no whole settled period to average the current over" }
    emit f_err_pct [error_pct [expr {1.0 / $period}]]
    emit period_us [expr {$period * 1e6}]
    emit wake_us [expr {$wake_time * 1e6}]
    emit iactive_ua [expr {[supply_current $table $from $to] * 1e6}]
    set worst 0.0
    foreach start [ramp_starts $table] { set worst [expr {max($worst, abs($start))}] }
    emit ramp_start_mv [expr {$worst * 1e3}]
}

# Untrimmed frequency of a mismatch sample from its first whole period, and the starts of the three
# ramps before its end
proc clockmeas::untrim {dir} {
    set table [read_table [file join $dir untrim.txt]]
    emit f_err_pct [error_pct [first_frequency $table]]
    set worst 0.0
    foreach start [ramp_starts $table 3] { set worst [expr {max($worst, abs($start))}] }
    emit ramp_start_mv [expr {$worst * 1e3}]
}

proc clockmeas::trim {dir} {
    foreach code {0 64 127} {
        set f($code) [frequency [read_table [file join $dir trim_$code.txt]]]
    }
    set up [expr {($f(0) / $f(64) - 1.0) * 100.0}]
    set down [expr {(1.0 - $f(127) / $f(64)) * 100.0}]
    emit reach_up_pct $up
    emit reach_down_pct $down
    emit reach_pct [expr {min($up, $down)}]
}

# largest relative change between any two of the files
proc clockmeas::spread {files} {
    set values {}
    foreach path $files { lappend values [frequency [read_table $path]] }
    set worst 0.0
    foreach a $values {
        foreach b $values {
            set worst [expr {max($worst, abs($a / $b - 1.0))}]
        }
    }
    return [list [expr {$worst * 100.0}] $values]
}

proc clockmeas::drift {dir} {
    set files [lsort [glob -nocomplain -directory $dir drift_*.txt]]
    set temps {}
    foreach path $files {
        if {![regexp {^drift_(-?[0-9]+)\.txt$} [file tail $path] -> degrees]} {
            fail "$path is not named drift_TEMP.txt"
        }
        lappend temps $degrees
    }
    foreach needed {-40 27 85} {
        if {$needed ni $temps} { fail "no drift run at $needed C" }
    }
    set reference [first_frequency [read_table [file join $dir drift_27.txt]]]
    set worst 0.0
    foreach path $files temp $temps {
        set f [first_frequency [read_table $path]]
        set change [expr {($f / $reference - 1.0) * 100.0}]
        emit [format "drift_at_%s_pct" [string map {- m} $temp]] $change
        set worst [expr {max($worst, abs($change))}]
    }
    emit drift_pct $worst
}

proc clockmeas::line {dir} {
    set files {}
    foreach name {line_3.0.txt line_3.3.txt line_3.6.txt} { lappend files [file join $dir $name] }
    lassign [spread $files] worst
    emit line_pct $worst
}

# Power-down: mean supply current in the window the deck names, banks and CLK in that window
proc clockmeas::ipd {dir} {
    set table [read_table [file join $dir ipd.txt]]
    set time [column $table time]
    set to [lindex $time end]
    set from [expr {$to - 20e-6}]
    set vdd_current [expr {-[mean $time [column $table i(vvdd)] $from $to]}]
    set vddl_current [expr {-[mean $time [column $table i(vvddl)] $from $to]}]
    set highest 0.0
    foreach name {v(clk) v(xdut.va) v(xdut.vb)} {
        foreach t $time v [column $table $name] {
            if {$t >= $from} { set highest [expr {max($highest, abs($v))}] }
        }
    }
    emit ipd_na [expr {($vdd_current + $vddl_current) * 1e9}]
    emit ipd_vdd_na [expr {$vdd_current * 1e9}]
    emit ipd_vddl_na [expr {$vddl_current * 1e9}]
    emit pd_level_mv [expr {$highest * 1e3}]
}

# Power-down entered near a CLK rise. The half-period comes from the first whole period of
# runt_base.txt, which never powers down; every other runt_*.txt drops EN once. Each CLK high pulse must be whole, and no CLK
# rise may come later than one period after EN fell.
proc clockmeas::runt {dir} {
    set level [threshold]
    set base [read_table [file join $dir runt_base.txt]]
    set rises [crossings [column $base time] [column $base v(clk)] $level rise]
    if {[llength $rises] < 2} { fail "runt_base.txt: only [llength $rises] rising CLK edges" }
    set half [expr {([lindex $rises 1] - [lindex $rises 0]) / 2.0}]
    set files [lsearch -all -inline -not [lsort [glob -nocomplain -directory $dir runt_*.txt]] */runt_base.txt]
    if {[llength $files] == 0} { fail "no power-down runs runt_*.txt" }
    set shortest Inf
    set late 0
    foreach path $files {
        set table [read_table $path]
        set time [column $table time]
        set clock [column $table v(clk)]
        set falls [crossings $time $clock $level fall]
        set off [crossings $time [column $table v(en)] $level fall]
        if {[llength $off] != 1} { fail "$path: EN falls [llength $off] times, not once" }
        foreach rise [crossings $time $clock $level rise] {
            set fall ""
            foreach candidate $falls {
                if {$candidate > $rise} { set fall $candidate; break }
            }
            if {$fall eq ""} { fail "$path: CLK still high at the end of the run" }
            set shortest [expr {min($shortest, ($fall - $rise) / $half)}]
            if {$rise > [lindex $off 0] + 2.0 * $half} { incr late }
        }
    }
    if {$shortest == Inf} { fail "no CLK pulse in the power-down runs" }
    emit clk_min_high_frac $shortest
    emit pd_late_rises $late
}

# Wake from the second rise of EN: EN low 1 us while running, back before the next CLK fall, so
# the clock runs on; and an EN rise just behind an entry that waited for the CLK fall
proc clockmeas::reenable {dir} {
    lassign [wake [read_table [file join $dir reenable.txt]] 1] wake_time
    emit reenable_wake_us [expr {$wake_time * 1e6}]
    lassign [wake [read_table [file join $dir reenable_late.txt]] 1] wake_time
    emit late_wake_us [expr {$wake_time * 1e6}]
}

# Power-down with the clock held from outside, the worst of the runs stopped_1.txt and
# stopped_2.txt: supply current and CLK over the 10 us that end 100 us after EN fell, the time
# from the fall of EN to the fall of the internal enable as a share of the nominal period, and
# the highest supply current in between. That peak leaves out the last 100 ns before the enable
# falls, where the timer's own trip switches the enable flop and the bias.
proc clockmeas::stopped {dir} {
    variable nominal_hz
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        fail "SIGNOFF_VDD is not set"
    }
    set level [threshold]
    set core_level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set current 0.0
    set highest 0.0
    set entry 0.0
    set peak 0.0
    foreach run {1 2} {
        set table [read_table [file join $dir stopped_$run.txt]]
        set time [column $table time]
        set off [crossings $time [column $table v(en)] $level fall]
        if {[llength $off] != 1} { fail "stopped_$run.txt: EN falls [llength $off] times, not once" }
        set off [lindex $off 0]
        set to [expr {$off + 100e-6}]
        set from [expr {$to - 10e-6}]
        set drawn [expr {-[mean $time [column $table i(vvdd)] $from $to] - [mean $time [column $table i(vvddl)] $from $to]}]
        set current [expr {max($current, $drawn)}]
        set clock [column $table v(clk)]
        foreach t [list $from $to] {
            set highest [expr {max($highest, abs([at $time $clock $t]))}]
        }
        foreach t $time v $clock {
            if {$t >= $from && $t <= $to} { set highest [expr {max($highest, abs($v))}] }
        }

        # entry
        set down ""
        foreach t [crossings $time [column $table v(xdut.en_hv)] $core_level fall] {
            if {$t > $off} { set down $t; break }
        }
        if {$down eq ""} { fail "stopped_$run.txt: the internal enable never falls after EN" }
        set entry [expr {max($entry, ($down - $off) * $nominal_hz)}]

        # peak while waiting
        set first [expr {$off + 1e-6}]
        set last [expr {$down - 100e-9}]
        if {$last <= $first} { fail "stopped_$run.txt: the internal enable fell within 1 us of EN" }
        foreach t $time a [column $table i(vvdd)] b [column $table i(vvddl)] {
            if {$t >= $first && $t <= $last} { set peak [expr {max($peak, -$a - $b)}] }
        }
    }
    emit stopped_ipd_na [expr {$current * 1e9}]
    emit stopped_clk_mv [expr {$highest * 1e3}]
    emit pd_entry_t $entry
    emit wait_peak_ua [expr {$peak * 1e6}]
}

# Periods from rise first to rise last after a trim step. The settled period is the mean of the
# last two. Every period up to the last one off by more than step_tol counts, because that is how
# many the trim controller must discard even if one in between happens to fit.
proc clockmeas::step_periods {rises first last code} {
    variable step_tol
    variable step_settle_tol
    set periods {}
    for {set k $first} {$k < $last} {incr k} {
        lappend periods [expr {[lindex $rises [expr {$k + 1}]] - [lindex $rises $k]}]
    }
    if {[llength $periods] < 4} {
        fail "only [llength $periods] CLK periods at code $code after the step, not 4"
    }
    set a [lindex $periods end-1]
    set b [lindex $periods end]
    if {abs($b / $a - 1.0) > $step_settle_tol} {
        fail [format "code %s has not settled: its last two periods differ by %.4f %%" $code [expr {($b / $a - 1.0) * 100.0}]]
    }
    set settled [expr {($a + $b) / 2.0}]
    set count 0
    set worst 0.0
    set index 0
    foreach period $periods {
        incr index
        set off [expr {abs($period / $settled - 1.0)}]
        if {$off > $step_tol} { set count $index }
        set worst [expr {max($worst, $off)}]
    }
    return [list $settled $count [expr {$worst * 100.0}]]
}

# index of the rise that starts the period holding time t
proc clockmeas::landing {rises t} {
    set found -1
    set index 0
    foreach rise $rises {
        if {$rise <= $t} { set found $index }
        incr index
    }
    if {$found < 0 || $found + 1 >= [llength $rises]} { fail "no whole CLK period around the trim step at $t" }
    return $found
}

# the CLK half-period holding time t, as its length and the time from its first edge to t
proc clockmeas::landing_half {edges t} {
    set before ""
    set after ""
    foreach edge $edges {
        if {$edge <= $t} { set before $edge } elseif {$after eq ""} { set after $edge }
    }
    if {$before eq "" || $after eq ""} { fail "no CLK edge on both sides of the trim step at $t" }
    return [list [expr {$after - $before}] [expr {$t - $before}]]
}

# Trim code 64 to 0 and back while a bank ramps. TRIM6 is the only pin that moves between the
# two codes, so its crossings once the clock runs time both steps. It also rises with the
# supplies at power-on.
proc clockmeas::trimstep {dir} {
    set table [read_table [file join $dir trimstep.txt]]
    set level [threshold]
    set time [column $table time]
    set clock [column $table v(clk)]
    set trim [column $table v(trim6)]
    set rises [crossings $time $clock $level rise]
    if {[llength $rises] == 0} { fail "CLK never rises" }
    set edges [lsort -real [concat $rises [crossings $time $clock $level fall]]]
    set down {}
    set up {}
    foreach t [crossings $time $trim $level fall] {
        if {$t > [lindex $rises 0]} { lappend down $t }
    }
    foreach t [crossings $time $trim $level rise] {
        if {$t > [lindex $rises 0]} { lappend up $t }
    }
    if {[llength $down] != 1 || [llength $up] != 1} {
        fail "TRIM6 falls [llength $down] and rises [llength $up] times while CLK runs, not once each"
    }
    set down [lindex $down 0]
    set up [lindex $up 0]
    if {$up <= $down} { fail "TRIM6 rises before it falls" }

    # down to code 0 up to the period of the second step, then up to code 64 to the end
    set down_first [landing $rises $down]
    set up_first [landing $rises $up]
    lassign [step_periods $rises $down_first $up_first 0] period0 down_count down_worst
    lassign [step_periods $rises $up_first [expr {[llength $rises] - 1}] 64] period64 up_count up_worst
    lassign [landing_half $edges $down] down_half down_elapsed
    lassign [landing_half $edges $up] up_half up_elapsed

    emit disturbed_periods [expr {max($down_count, $up_count)}]
    emit worst_pct [expr {max($down_worst, $up_worst)}]
    emit down_half_us [expr {$down_half * 1e6}]
    emit down_elapsed_us [expr {$down_elapsed * 1e6}]
    emit up_half_us [expr {$up_half * 1e6}]
    emit up_elapsed_us [expr {$up_elapsed * 1e6}]
    emit half64_us [expr {$period64 / 2.0 * 1e6}]
    emit half0_us [expr {$period0 / 2.0 * 1e6}]
}

if {[info exists argv0] && [file tail $argv0] eq "clockmeas.tcl"} {
    set modes {osc untrim trim drift line ipd runt reenable stopped trimstep}
    if {[llength $argv] != 1 || [lindex $argv 0] ni $modes} {
        puts stderr "usage: tclsh benches/clockmeas.tcl ([join $modes |])"
        exit 2
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "clockmeas: SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {clockmeas::[lindex $argv 0] $env(SIGNOFF_DIR)} message]} {
        puts stderr "clockmeas: $message"
        exit 1
    }
}
