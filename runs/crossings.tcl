# Runs each block's shortest bench, and the model and drift benches, at the crossings of
# runs/crossings.toml and writes runs/crossings.md.
# usage: tclsh runs/crossings.tcl ?JOBS? ?-only BENCH,...? ?-at CROSSING,...? ?-out FOLDER? ?-record FILE?

set usage "usage: tclsh runs/crossings.tcl ?JOBS? ?-only BENCH,...? ?-at CROSSING,...? ?-out FOLDER? ?-record FILE?"
set jobs 3
set only {}
set at {}
set out build/signoff
set record runs/crossings.md
set arguments $argv
if {[llength $arguments] > 0 && [string index [lindex $arguments 0] 0] ne "-"} {
    set jobs [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
}
if {![string is integer -strict $jobs] || $jobs < 1 || [llength $arguments] % 2 != 0} {
    puts stderr $usage
    exit 2
}
foreach {option value} $arguments {
    switch -- $option {
        -only { set only [split $value ,] }
        -at { set at [split $value ,] }
        -out { set out $value }
        -record { set record $value }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
cd [file dirname [file dirname [file normalize [info script]]]]
if {([llength $only] > 0 || [llength $at] > 0) && $record eq "runs/crossings.md"} {
    puts stderr "crossings: a partial run (-only, -at) must not overwrite runs/crossings.md; give -record"
    exit 2
}

set config runs/crossings.toml
set reference signoff/gumsleep.toml
set originals [list signoff/gumsleep.limits.toml $reference]

# crossings of each bench, longest runs first
set generic {ss_cold_typ ff_hot_3v0 ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot}
set kit_corners {tt_27 ss_27 ff_27 sf_27 fs_27}
set model_crossings [concat $generic ss_wcs_hot]
set plan [list \
    drift $model_crossings \
    line $kit_corners \
    osc [concat $generic {ss_cold_3v6 ff_hot_3v6}] \
    model $model_crossings \
    iface $generic \
    core $generic \
    shift [concat $generic $kit_corners {sf_cold sf_hot fs_cold fs_hot}] \
    comp $generic \
    startup $generic \
    stab $generic \
    npn $generic]

# benches in the order of the record, with the blocks that each one simulates
set whole {gs_igen gs_cap gs_comp gs_latch gs_iface}
set blocks [list \
    startup "gs_igen" gs_igen \
    stab "gs_igen" gs_igen \
    npn "the npn pair of gs_igen as kit devices" {} \
    comp "gs_comp loaded by gs_latch" {gs_comp gs_latch} \
    core "gs_cap, gs_latch and both comparators" {gs_cap gs_latch gs_comp} \
    shift "gs_iface up-shifters" gs_iface \
    iface "gs_iface" gs_iface \
    line "whole oscillator" $whole \
    osc "whole oscillator" $whole \
    drift "whole oscillator from -40 to 85 C" $whole \
    model "model parameters from block runs, then the whole oscillator at the calibrated code" $whole]

# a partial run keeps the benches and crossings asked for
if {[llength $only] > 0 || [llength $at] > 0} {
    set known [concat {*}[dict values $plan]]
    foreach name $only {
        if {![dict exists $plan $name]} {
            puts stderr "crossings: $name is not a bench of this script"
            exit 2
        }
    }
    foreach name $at {
        if {$name ni $known} {
            puts stderr "crossings: no bench of this script runs at $name"
            exit 2
        }
    }
    set kept {}
    foreach {bench crossings} $plan {
        if {[llength $only] > 0 && $bench ni $only} { continue }
        if {[llength $at] > 0} { set crossings [lmap crossing $crossings {expr {$crossing in $at ? $crossing : [continue]}}] }
        if {[llength $crossings] > 0} { lappend kept $bench $crossings }
    }
    set plan $kept
}

# ---- Configuration tables ---------------------------------------------------------------------

# Reads the [KIND] or [[KIND]] tables of a signoff file as dicts of raw values. It knows only the
# flat key = value lines that these files use.
proc read_tables {path kind} {
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set tables {}
    set inside 0
    set current {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend tables $current }
            set inside [expr {$line in [list "\[$kind\]" "\[\[$kind\]\]"]}]
            set current {}
            continue
        }
        if {!$inside} { continue }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"} $value -> text]} {
            set value $text
        } else {
            regsub {\s+#.*$} $value {} value
        }
        dict set current $key $value
    }
    if {$inside} { lappend tables $current }
    return $tables
}

proc same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a == $b}] }
    return [expr {$a eq $b}]
}

# Rows copied into the configuration must still match their originals, and every original row on a
# bench run here must have its copy. Rows held to named corners (typical) and rows over mismatch
# samples are not judged here.
proc check_rows {config originals benches} {
    set problems {}
    set copies [read_tables $config spec]
    set sources {}
    foreach path $originals {
        foreach row [read_tables $path spec] { lappend sources [list $path $row] }
    }
    foreach copy $copies {
        set name [dict get $copy name]
        set found 0
        foreach source $sources {
            lassign $source path row
            if {[dict get $row name] ne $name} { continue }
            set found 1
            foreach key {figure min max cell} {
                set here [expr {[dict exists $copy $key] ? [dict get $copy $key] : "none"}]
                set there [expr {[dict exists $row $key] ? [dict get $row $key] : "none"}]
                if {![same_value $here $there]} {
                    lappend problems "$name has $key $here in $config but $there in $path."
                }
            }
        }
        if {!$found} { lappend problems "$name of $config has no original in [join $originals { or }]." }
    }
    set copied {}
    foreach copy $copies { lappend copied [dict get $copy name] }
    foreach source $sources {
        lassign $source path row
        set bench [lindex [split [dict get $row figure] .] 0]
        if {$bench ni $benches || [dict exists $row corners] || [dict exists $row samples]
                || [dict get $row name] in $copied} {
            continue
        }
        lappend problems "[dict get $row name] of $path ([dict get $row figure]) has no copy in $config,\
                so it was not judged at the crossings."
    }
    return $problems
}

# the netlists and solver settings must be those of the sign-off configuration
proc check_setup {config reference} {
    set problems {}
    set drawn [cell_tables $config]
    set original [cell_tables $reference]
    foreach name [lsort -unique [concat [dict keys $drawn] [dict keys $original]]] {
        if {![dict exists $drawn $name]} {
            lappend problems "\[\[cell\]\] $name of $reference has no copy in $config."
            continue
        }
        if {![dict exists $original $name]} {
            lappend problems "\[\[cell\]\] $name of $config is not in $reference."
            continue
        }
        set here [dict get $drawn $name]
        set there [dict get $original $name]
        foreach key [lsort -unique [concat [dict keys $here] [dict keys $there]]] {
            set mine [expr {[dict exists $here $key] ? [dict get $here $key] : "none"}]
            set theirs [expr {[dict exists $there $key] ? [dict get $there $key] : "none"}]
            if {[string map {" " ""} $mine] ne [string map {" " ""} $theirs]} {
                lappend problems "\[\[cell\]\] $name has $key $mine in $config but $theirs in $reference."
            }
        }
    }
    foreach {table keys} {library {cells schematic layout parasitics} spice {options include osdi init}} {
        set here [lindex [read_tables $config $table] 0]
        set there [lindex [read_tables $reference $table] 0]
        foreach key $keys {
            set mine [expr {[dict exists $here $key] ? [dict get $here $key] : "none"}]
            set theirs [expr {[dict exists $there $key] ? [dict get $there $key] : "none"}]
            if {[string map {" " ""} $mine] ne [string map {" " ""} $theirs]} {
                lappend problems "\[$table\] $key is $mine in $config but $theirs in $reference."
            }
        }
    }
    return $problems
}

proc cell_tables {path} {
    set cells [dict create]
    foreach table [read_tables $path cell] { dict set cells [dict get $table name] $table }
    return $cells
}

# how a bench's blocks are simulated, from the [[cell]] tables of the configuration
proc netlists {cells drawn} {
    if {[llength $cells] == 0} { return "" }
    set extracted [lmap cell $cells {expr {[dict exists $drawn $cell] ? $cell : [continue]}}]
    set plural [expr {[llength $cells] > 1 ? "s" : ""}]
    if {[llength $extracted] == 0} { return ", schematic$plural" }
    if {[llength $extracted] == [llength $cells]} { return ", extracted" }
    return ", [join $extracted { and }] extracted and the rest schematics"
}

# gs_igen from build/layout/gs_igen.gds, extracted with capacitance only
proc extraction_text {drawn} {
    set parts {}
    dict for {name table} $drawn {
        set text "$name is extracted from `[dict get $table layout]`"
        if {[dict exists $table parasitics]} {
            append text [expr {[dict get $table parasitics] eq "c" ? " with capacitance only" : " with [dict get $table parasitics] parasitics"}]
        }
        lappend parts $text
    }
    return [join $parts {, }]
}

proc passives {corner} {
    set kinds {}
    foreach key {res cap hbt} {
        lappend kinds [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
    }
    if {[llength [lsort -unique $kinds]] == 1} { return [lindex $kinds 0] }
    return [join $kinds /]
}

proc vddl {corner} {
    if {[dict exists $corner params] && [regexp {vddl\s*=\s*([0-9.]+)} [dict get $corner params] -> value]} {
        return $value
    }
    return "?"
}

# ---- Runs ---------------------------------------------------------------------------------------

proc launch {} {
    global queue running jobs config output started out
    while {$running < $jobs && [llength $queue] > 0} {
        set pair [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $pair bench crossing
        set command [list signoff sim $config $bench --corner $crossing -j 1 \
                --out $out/crossings.sim.$bench.$crossing]
        set output($pair) ""
        set started($pair) [clock milliseconds]
        if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
            finish $pair 127 "cannot start signoff: $channel"
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $pair]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} { set ::finished 1 }
}

proc collect {channel pair} {
    global output running
    append output($pair) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    set note ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            set note $message
        }
    }
    incr running -1
    finish $pair $status $note
    launch
}

proc finish {pair status note} {
    global output started seconds exit_status done total out
    append output($pair) $note
    set seconds($pair) [expr {([clock milliseconds] - $started($pair)) / 1000.0}]
    set exit_status($pair) $status
    set folder $out/crossings.sim.[join $pair .]
    file mkdir $folder
    set channel [open $folder/signoff.log w]
    puts -nonewline $channel $output($pair)
    close $channel
    incr done
    puts stderr [format "\[%d/%d\] %s at %s: exit %s, %.0f s" $done $total {*}$pair $status $seconds($pair)]
}

# ---- Reading signoff's output -------------------------------------------------------------------

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Figures come on one line, "BENCH CROSSING: name=value, ...", a value printed more than once as
# least..greatest. Anything else on that line is signoff's account of a failed run.
proc parse {bench crossing text} {
    global number
    set result [dict create figures {} rows {} failure ""]
    if {![regexp -line "^$bench $crossing: (.*)$" $text -> summary]} {
        set lines [lsearch -all -inline -not [split [string trim $text] "\n"] {}]
        dict set result failure "signoff printed no figures: [join [lrange $lines end-4 end] { / }]"
        return $result
    }
    set figures {}
    foreach item [split $summary ","] {
        set item [string trim $item]
        if {![regexp "^(\[A-Za-z_\]\[A-Za-z0-9_.\]*)=(${number}(?:\\.\\.${number})?)$" $item -> name value]} {
            dict set result failure $summary
            return $result
        }
        lappend figures $name $value
    }
    if {[llength $figures] == 0} {
        dict set result failure "the bench printed nothing"
        return $result
    }
    dict set result figures $figures
    foreach {- name status detail} [regexp -all -inline -line {^row (\S+), ([^:]+): (.*)$} $text] {
        regsub { at \S+(;.*)?$} $detail {} detail
        dict lappend result rows [list $name $status $detail]
    }
    return $result
}

# a failed run's own errors from its ngspice log (a command bench's own log), where signoff's
# message leaves them out
proc log_errors {bench crossing message} {
    global out
    set folder $out/crossings.sim.$bench.$crossing/spec/$bench/$crossing
    set lines {}
    foreach name {run.log command.log} {
        if {![file readable $folder/$name]} { continue }
        set channel [open $folder/$name r]
        lappend lines {*}[split [read $channel] "\n"]
        close $channel
    }
    if {[llength $lines] == 0} { return "" }
    set errors [lsearch -all -inline -regexp -nocase $lines {error|too small|abort|singular|no convergence}]
    set unseen {}
    foreach line [lsort -unique $errors] {
        set line [string trim $line]
        if {[string first $line $message] < 0} { lappend unseen $line }
    }
    if {[llength $unseen] == 0} { return "" }
    return " The log also has: [join [lrange $unseen 0 2] { / }]"
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    return "[join $parts { and }]$unit"
}

# ---- Main -----------------------------------------------------------------------------------------

if {[catch {exec signoff validate $config 2>@1} message]} {
    puts stderr "crossings: signoff validate $config failed\n$message"
    exit 1
}
set corners [dict create]
foreach corner [read_tables $config corner] { dict set corners [dict get $corner name] $corner }
set drawn [cell_tables $config]
set rows [read_tables $config spec]
foreach {bench crossings} $plan {
    foreach crossing $crossings {
        if {![dict exists $corners $crossing]} {
            puts stderr "crossings: $crossing is not a corner of $config"
            exit 1
        }
    }
}
if {[catch {check_setup $config $reference} problems]} {
    set problems [list "The netlists and solver settings could not be compared: $problems"]
}
if {[catch {check_rows $config $originals [dict keys $plan]} found]} {
    set found [list "The rows could not be compared: $found"]
}
lappend problems {*}$found
set typical_only {}
set sampled {}
foreach path $originals {
    catch {
        foreach row [read_tables $path spec] {
            if {[dict exists $row corners] && [lindex [split [dict get $row figure] .] 0] in [dict keys $plan]} {
                lappend typical_only [dict get $row name]
            }
            if {[dict exists $row samples] && [lindex [split [dict get $row figure] .] 0] in [dict keys $plan]} {
                lappend sampled [dict get $row name]
            }
        }
    }
}

file mkdir $out
foreach folder [glob -nocomplain -directory $out crossings.sim.*] { file delete -force $folder }
set queue {}
foreach {bench crossings} $plan {
    foreach crossing $crossings { lappend queue [list $bench $crossing] }
}
set total [llength $queue]
set done 0
set running 0
set begun [clock milliseconds]
launch
if {$running > 0} { vwait finished }
set wall_minutes [expr {([clock milliseconds] - $begun) / 60000.0}]

set commit "an unknown commit"
set changed {}
if {![catch {exec git rev-parse --short HEAD} head]} {
    set commit "commit $head"
    catch {
        foreach line [split [exec git status --porcelain -- spice layout benches model rtl tb $config] "\n"] {
            if {$line ne ""} { lappend changed [string range $line 3 end] }
        }
    }
}

# results, bench by bench
set failures {}
set misses {}
set sections {}
set missed_runs 0
foreach {bench about cells} $blocks {
    if {![dict exists $plan $bench]} { continue }
    set crossings [dict get $plan $bench]
    set columns {}
    set judged {}
    foreach row $rows {
        if {[lindex [split [dict get $row figure] .] 0] eq $bench} {
            lappend judged $row
            set column [lindex [split [dict get $row figure] .] 1]
            if {$column ni $columns} { lappend columns $column }
        }
    }
    foreach crossing $crossings {
        set result($bench,$crossing) [parse $bench $crossing $output([list $bench $crossing])]
        foreach {name value} [dict get $result($bench,$crossing) figures] {
            if {$name ni $columns} { lappend columns $name }
        }
    }

    set lines {}
    lappend lines "## $bench ($about[netlists $cells $drawn])" ""
    if {[llength $judged] > 0} {
        set texts [lmap row $judged {format "%s (%s, %s)" [dict get $row name] [lindex [split [dict get $row figure] .] 1] [limit_text $row]}]
        lappend lines "Rows: [join $texts {, }]." ""
    } else {
        lappend lines "No row judges this bench, so its figures are recorded only." ""
    }
    lappend lines "| [join [concat crossing $columns result {{run (s)}}] { | }] |"
    lappend lines "|[string repeat ---| [expr {[llength $columns] + 3}]]"
    foreach crossing $crossings {
        set pair [list $bench $crossing]
        set parsed $result($bench,$crossing)
        set status $exit_status($pair)
        set figures [dict get $parsed figures]
        set missed {}
        set outcome "met"
        if {[llength $judged] == 0} { set outcome "no row" }
        set seen {}
        foreach entry [dict get $parsed rows] {
            lassign $entry name state detail
            lappend seen $name
            if {[string match "met*" $state]} { continue }
            if {[string match "missed*" $state]} {
                lappend missed $name
                lappend misses "`$bench` at $crossing: $name missed, $detail."
            } else {
                lappend failures "`$bench` at $crossing: row $name $state, $detail."
                set outcome "failed"
            }
        }
        if {[dict get $parsed failure] eq ""} {
            foreach row $judged {
                if {[dict get $row name] ni $seen} {
                    lappend failures "`$bench` at $crossing: signoff gave no verdict on row [dict get $row name]."
                    set outcome "failed"
                }
            }
        }
        if {[dict get $parsed failure] ne ""} {
            set message [dict get $parsed failure]
            lappend failures "`$bench` at $crossing (signoff exit $status): $message[log_errors $bench $crossing $message]"
            set outcome "failed"
        } elseif {$status != 0 && [llength $missed] == 0 && $outcome ne "failed"} {
            set text [string trim $output($pair)]
            lappend failures "`$bench` at $crossing: signoff exited $status with no missed row: [join [split $text \n] { / }]"
            set outcome "failed"
        }
        if {[llength $missed] > 0 && $outcome ne "failed"} {
            set outcome "missed [join $missed {, }]"
            incr missed_runs
        }
        set cells {}
        foreach column $columns {
            if {[dict exists $figures $column]} {
                set cell [dict get $figures $column]
                foreach row $judged {
                    if {[dict get $row figure] eq "$bench.$column" && [dict get $row name] in $missed} {
                        set cell "**[dict get $figures $column]**"
                    }
                }
            } else {
                set cell ""
            }
            lappend cells $cell
            set cell_of($pair,$column) $cell
        }
        set outcome_of($pair) $outcome
        lappend lines "| [join [concat [list $crossing] $cells [list $outcome [format %.0f $seconds($pair)]]] { | }] |"
    }
    lappend sections [join $lines "\n"]
}

# cal, agree and drift side by side at the crossings of the model and drift benches
set summary {}
set summed {}
foreach bench {model drift} {
    if {![dict exists $plan $bench]} { continue }
    foreach crossing [dict get $plan $bench] {
        if {$crossing ni $summed} { lappend summed $crossing }
    }
}
if {[llength $summed] > 0} {
    lappend summary "## Model and drift" ""
    lappend summary "| crossing | cal (%) | agree (%) | drift (%) |" "|---|---|---|---|"
    foreach crossing $summed {
        set cells {}
        foreach {bench column} {model cal_err_pct model agree_pct drift drift_pct} {
            set pair [list $bench $crossing]
            if {![info exists outcome_of($pair)]} {
                lappend cells "not run"
            } elseif {$outcome_of($pair) eq "failed"} {
                lappend cells "failed"
            } elseif {[info exists cell_of($pair,$column)] && $cell_of($pair,$column) ne ""} {
                lappend cells $cell_of($pair,$column)
            } else {
                lappend cells "not printed"
            }
        }
        lappend summary "| [join [concat [list $crossing] $cells] { | }] |"
    }
}

# ---- Record -------------------------------------------------------------------------------------

set channel [open $record.new w]
puts $channel "# Crossings"
puts $channel ""
set source "of $commit"
if {[llength $changed] > 0} { append source " with uncommitted changes in [join $changed {, }]" }
if {[dict size $drawn] > 0} {
    set source "those $source. [extraction_text $drawn], and the other blocks are the schematics\
            `spice/{cell}.sp`"
} else {
    set source "the schematics `spice/{cell}.sp` $source"
}
set intro "Generated by `runs/crossings.tcl` (`make crossings`). Each bench below ran once at its\
crossings of the specification's ranges, which `$config` defines as corners, with\
`signoff sim $config BENCH --corner CROSSING`. Each run has one ngspice thread and $jobs ran at a\
time, $total runs in [format %.0f $wall_minutes] min of wall time. The netlists are $source.\
signoff judged each figure against its copy of the project's row (from [join $originals { and }]),\
and a missed figure is set in bold."
if {[llength $typical_only] > 0} {
    append intro " The rows held to named corners ([join $typical_only {, }]) are not judged here."
}
if {[llength $sampled] > 0} {
    append intro " Each crossing is one run without mismatch, so the rows over mismatch samples\
            ([join $sampled {, }]) are not judged here either."
}
if {[llength $only] > 0 || [llength $at] > 0} {
    append intro " This is a partial run of [join [dict keys $plan] {, }] at [join [lsort -unique [concat {*}[dict values $plan]]] {, }]."
}
puts $channel $intro
puts $channel ""
puts $channel "The crossings are below. The line and shift benches set their own supplies (3.0, 3.3 and\
3.6 V, and 3.6 V with 1.08 V), and the line is taken at 27 C. The drift bench sweeps the temperature\
from -40 to 85 C itself, so a crossing's own temperature does not enter its figure."
puts $channel ""
puts $channel "| crossing | MOS | VDD (V) | VDDL (V) | temp (C) | res, cap, hbt | benches |"
puts $channel "|---|---|---|---|---|---|---|"
dict for {name corner} $corners {
    set used {}
    foreach {bench crossings} $plan {
        if {$name in $crossings} { lappend used $bench }
    }
    if {[llength $used] == 0} { continue }
    puts $channel [format "| %s | %s | %s | %s | %s | %s | %s |" $name [dict get $corner process] \
            [dict get $corner vdd] [vddl $corner] [dict get $corner temp] [passives $corner] [join [lsort $used] {, }]]
}
puts $channel ""
foreach section $sections {
    puts $channel $section
    puts $channel ""
}
if {[llength $summary] > 0} {
    puts $channel [join $summary "\n"]
    puts $channel ""
}
puts $channel "## Misses and failed runs"
puts $channel ""
if {[llength $misses] + [llength $failures] + [llength $problems] == 0} {
    puts $channel "Every run printed its figures and met its rows."
}
foreach line $misses { puts $channel "- Missed: $line" }
foreach line $failures { puts $channel "- Failed: $line" }
foreach line $problems { puts $channel "- Configuration: $line" }
close $channel
file rename -force $record.new $record

puts stderr "crossings: $total runs, $missed_runs with a missed row, [llength $failures] failed,\
        [llength $problems] configuration problems; written to $record"
