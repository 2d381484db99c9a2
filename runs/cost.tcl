# CPU time of every whole-circuit bench at each locked corner, written as Markdown on stdout.
# usage: tclsh runs/cost.tcl [JOBS] > runs/cost.md   (make cost)
#
# Each bench runs alone at one corner through signoff sim, under /usr/bin/time, JOBS at a time
# (default 4); untrim runs its 30 samples two at a time and counts as two jobs. The simulated
# time of a run is the sum of the end times of the waveform files it wrote (the model bench's
# whole-oscillator run alone), and a simulated period is the settled period that the osc bench
# gives at that corner. The osc and stopped decks of the tt runs are then run once more with
# ngspice's statistics, and runs/ci_time.md, when it exists, gives the CPU of a whole .ci/run.

set benches {stopped osc trim drift line ipd runt reenable trimstep model}
set corners {tt ss_cold ff_hot}
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 4}]
if {![string is integer -strict $jobs] || $jobs < 2} {
    puts stderr "usage: tclsh runs/cost.tcl ?JOBS?   (JOBS at least 2)"
    exit 2
}
cd [file dirname [file dirname [file normalize [info script]]]]
set root build/cost
file delete -force $root
file mkdir $root
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no -- . :!runs/*.md] ne ""} { append commit " with local changes" }

# ---- Runs ---------------------------------------------------------------------------------------

proc finished {key channel} {
    global results running output weight
    set text [dict get $output $key][read $channel]
    if {[catch {close $channel} message]} {
        # signoff sim exits 1 when a row is missed; such a run is whole and timed, and its
        # missed rows are listed below the table
        set missed [regexp -all -inline -line {^row \S+, missed.*$} $text]
        if {[llength $missed] > 0} {
            dict set results $key output $text
            dict set results $key missed $missed
        } else {
            dict set results $key failed "$text\n$message"
        }
    } else {
        dict set results $key output $text
    }
    incr running -[dict get $weight $key]
}

set queue {}
foreach bench $benches {
    foreach corner $corners { lappend queue [list $bench $corner] }
    if {$bench eq "osc"} { lappend queue {untrim tt} }
}
set results {}
set output {}
set weight {}
set running 0
foreach item $queue {
    lassign $item bench corner
    set size [expr {$bench eq "untrim" ? 2 : 1}]
    while {$running + $size > $jobs} { vwait running }
    set out [file join $root ${bench}_$corner]
    set command [list /usr/bin/time -o $out.cpu -f "cpu %U %S" \
            signoff sim signoff/gumsleep.toml $bench --corner $corner --out $out]
    if {$bench eq "untrim"} { lappend command -j 2 }
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    dict set output $item ""
    dict set weight $item $size
    fileevent $channel readable [list apply {{key channel} {
        if {[eof $channel]} { finished $key $channel } else { dict append ::output $key [read $channel] }
    }} $item $channel]
    incr running $size
}
while {$running > 0} { vwait running }

# simulated time of one run folder, from the last line of each waveform file in it
proc simulated {folder {pattern *.txt}} {
    set total 0.0
    set files [glob -nocomplain -directory $folder $pattern]
    if {[llength $files] == 0} { return -code error "no waveform in $folder" }
    foreach path $files {
        set channel [open $path]
        set last ""
        while {[gets $channel line] >= 0} { if {[string trim $line] ne ""} { set last $line } }
        close $channel
        if {![string is double -strict [lindex $last 0]]} { return -code error "$path ends without a time" }
        set total [expr {$total + [lindex $last 0]}]
    }
    return $total
}

set failures {}
set missed {}
set table {}
foreach item $queue {
    lassign $item bench corner
    set entry [dict get $results $item]
    if {[dict exists $entry missed]} {
        foreach line [dict get $entry missed] { lappend missed "$bench at $corner: $line" }
    }
    if {[dict exists $entry failed]} {
        lappend failures "$bench at $corner: [string trim [dict get $entry failed]]"
        continue
    }
    set text [dict get $entry output]
    set out [file join $root ${bench}_$corner]
    if {[catch {set channel [open $out.cpu]; set times [read $channel]; close $channel}] ||
            ![regexp {cpu ([0-9.]+) ([0-9.]+)} $times -> user system]} {
        lappend failures "$bench at $corner: no CPU time in $out.cpu"
        continue
    }
    if {[regexp -line {^.*(?:no value|not measured|ngspice:).*$} $text line]} {
        lappend failures "$bench at $corner: $line"
    }

    # one run folder a sample, named by the corner and any setting the row adds (temp=27)
    set folders [glob -nocomplain -type d -directory [file join $out spec $bench] *]
    set expected [expr {$bench eq "untrim" ? 30 : 1}]
    if {[llength $folders] != $expected} {
        lappend failures "$bench at $corner: [llength $folders] run folders under [file join $out spec $bench], not $expected"
        continue
    }
    set seconds 0.0
    set pattern [expr {$bench eq "model" ? "osc.txt" : "*.txt"}]
    if {[catch {
        foreach folder $folders { set seconds [expr {$seconds + [simulated $folder $pattern]}] }
    } message]} {
        lappend failures "$bench at $corner: $message"
        continue
    }
    dict set table $bench $corner [list [expr {$user + $system}] $seconds $folders]
    if {$bench eq "osc" && [regexp {period_us=([0-9.eE+-]+)} $text -> period]} {
        dict set periods $corner [expr {$period * 1e-6}]
    }
}
foreach corner $corners {
    if {![info exists periods] || ![dict exists $periods $corner]} {
        lappend failures "no osc period at $corner"
        dict set periods $corner 0.0
    }
}

# ---- Statistics of the tt decks -----------------------------------------------------------------

# The deck that signoff wrote, run again with ngspice's statistics after each transient
set statistics {}
set names {
    iterations {Transient iterations}
    points {Transient timepoints}
    accepted {Accepted timepoints}
    rejected {Rejected timepoints}
    load {Matrix load time}
    factor {Matrix factor time}
    solve {Matrix solve time}
    analysis {Total analysis time \(seconds\)}
}
foreach bench {osc stopped} {
    if {![dict exists $table $bench tt]} { continue }
    set source [lindex [dict get $table $bench tt] 2 0]
    set dir [file join $root stats_$bench]
    file mkdir $dir
    foreach name {run.sp cells.spice} { file copy [file join $source $name] $dir }
    file copy [file join $root ${bench}_tt spice .spiceinit] $dir
    set channel [open [file join $dir run.sp]]
    set deck [read $channel]
    close $channel
    set count [regsub -all -line {^(wrdata .*)$} $deck "rusage all\n\\1" deck]
    if {$count == 0} {
        lappend failures "$bench at tt: no wrdata line to put the statistics before"
        continue
    }
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$failed} {
        lappend failures "$bench statistics run: $message"
        continue
    }
    set channel [open [file join $dir run.log]]
    set log [read $channel]
    close $channel
    set sums {}
    foreach {key label} $names {
        set values [regexp -all -inline -line "^$label = (\[0-9.eE+-\]+)\\s*\$" $log]
        # a wrdata line inside a loop writes, and so reports, once a pass
        if {[llength $values] < 2 * $count} {
            lappend failures "$bench statistics: [expr {[llength $values] / 2}] values of '$label', fewer than $count"
            dict set sums $key 0.0
            continue
        }
        set sum 0.0
        foreach {-> value} $values { set sum [expr {$sum + $value}] }
        dict set sums $key $sum
    }
    dict set statistics $bench $sums
}

# ---- Record -------------------------------------------------------------------------------------

puts "# Simulation cost"
puts ""
puts "Generated by `runs/cost.tcl` (`make cost`) at commit $commit: every whole-circuit bench of"
puts "`signoff/gumsleep.toml` at each locked corner, run alone by `signoff sim` under /usr/bin/time,"
puts "$jobs at a time, on this machine ([exec nproc] cores, one ngspice thread a run), with gs_igen"
puts "extracted as `signoff/gumsleep.toml` gives it. Simulated time is what the run's waveform files"
puts "span (the model bench's whole-oscillator run alone; its CPU includes its block runs and the"
puts "calibration), and a period is the osc bench's settled period at that corner. untrim is its 30"
puts "mismatch samples at tt, timed together."
puts ""
puts "| bench | corner | CPU s | simulated us | periods | CPU s a simulated period |"
puts "|---|---|---|---|---|---|"
set total 0.0
set periods_total 0.0
set longest {0 {}}
set worst_rate {0 {}}
foreach item $queue {
    lassign $item bench corner
    if {![dict exists $table $bench $corner]} {
        puts "| $bench | $corner | failed | | | |"
        continue
    }
    lassign [dict get $table $bench $corner] cpu seconds
    set period [dict get $periods $corner]
    set count [expr {$period > 0 ? $seconds / $period : 0}]
    set rate [expr {$count > 0 ? $cpu / $count : 0}]
    puts [format "| %s | %s | %.1f | %.0f | %.1f | %.2f |" $bench $corner $cpu [expr {$seconds * 1e6}] $count $rate]
    set total [expr {$total + $cpu}]
    set periods_total [expr {$periods_total + $count}]
    set single [expr {$bench eq "untrim" ? $cpu / 30.0 : $cpu}]
    if {$single > [lindex $longest 0]} { set longest [list $single "$bench at $corner"] }
    if {$rate > [lindex $worst_rate 0]} { set worst_rate [list $rate "$bench at $corner"] }
}
puts ""
puts "| quantity | value |"
puts "|---|---|"
puts [format "| CPU of the runs above | %.0f s (%.1f min) |" $total [expr {$total / 60.0}]]
puts [format "| simulated periods | %.0f |" $periods_total]
puts [format "| CPU a simulated period, over all of them | %.2f s (target 10 s) |" [expr {$periods_total > 0 ? $total / $periods_total : 0}]]
puts [format "| highest CPU a simulated period | %.2f s (%s) |" [lindex $worst_rate 0] [lindex $worst_rate 1]]
puts [format "| longest single run | %.0f s (%s) |" [lindex $longest 0] [lindex $longest 1]]

if {[dict size $statistics]} {
    puts ""
    puts "ngspice's statistics (`rusage all` after each transient) of the tt decks, run again alone:"
    puts ""
    puts "| deck | accepted points | rejected points | Newton iterations | iterations a point | device evaluation s | matrix factor and solve s | analysis s |"
    puts "|---|---|---|---|---|---|---|---|"
    dict for {bench sums} $statistics {
        dict with sums {
            puts [format "| %s | %.0f | %.0f | %.0f | %.2f | %.1f | %.1f | %.1f |" $bench $accepted $rejected \
                $iterations [expr {$points > 0 ? $iterations / $points : 0}] $load [expr {$factor + $solve}] $analysis]
        }
    }
}

if {[file exists runs/ci_time.md]} {
    set channel [open runs/ci_time.md]
    set ci [read $channel]
    close $channel
    if {[regexp {\| commit \| (\S+) \|} $ci -> ci_commit] && [regexp {\| CPU, user and system \| ([0-9.]+) min \|} $ci -> ci_cpu]
            && [regexp {\| wall time \| ([0-9.]+) min \|} $ci -> ci_wall]} {
        puts ""
        puts "A whole `.ci/run` of commit $ci_commit in a clean clone (`runs/ci_time.md`, `make ci-time`) took"
        puts "$ci_wall min of wall time and $ci_cpu CPU-min, every process counted."
    } else {
        lappend failures "runs/ci_time.md lacks its commit, CPU or wall time"
    }
}

if {[llength $missed]} {
    puts ""
    puts "Rows these runs missed (the runs themselves finished and are timed above). `signoff sim` judges"
    puts "each row of a bench at the corner it runs, so rows held to tt alone (osc_tt, iactive) show as"
    puts "missed at the other corners:"
    puts ""
    foreach line $missed { puts "- $line" }
}
if {[llength $failures]} {
    puts ""
    puts "Runs that failed or gave no figure:"
    puts ""
    foreach failure $failures { puts "- $failure" }
    exit 1
}
