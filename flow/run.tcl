#!/usr/bin/env tclsh
# gs_sar and gs_trim_hold through the stock flow, then timed at each corner alone

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow figures.tcl]

set designs {gs_sar gs_trim_hold}
set platform ihp-sg13g2
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# tools and sources
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the stock flow"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
foreach design $designs {
    foreach path [list rtl/$design.sv flow/$design.mk flow/$design.sdc] {
        if {![file isfile [file join $root $path]]} { fail "$path is missing" }
    }
}
set libs [file join $env(FLOW_HOME) platforms $platform lib]

# Yosys's abc hangs on a long TMPDIR. A make above us must not hand the flow its jobs or flags.
set env(TMPDIR) /tmp
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }

# stock flow, both designs side by side
proc copy_output {design pipe log} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set ::status($design) [catch {close $pipe} message]
    if {$::status($design)} { puts $log $message }
    close $log
    incr ::running -1
}

set started [clock seconds]
set running 0
foreach design $designs {
    set work [file join $root build flow $design]
    file delete -force $work
    file mkdir $work
    set log [open [file join $work flow.log] w]
    set command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow $design.mk] WORK_HOME=$work finish]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list copy_output $design $pipe $log]
    incr running
}
while {$running > 0} { vwait running }
foreach design $designs {
    if {$status($design)} { fail "the flow failed on $design (build/flow/$design/flow.log)" }
}
set flow_seconds [expr {[clock seconds] - $started}]

# every corner on its own, on the final netlist and its parasitics
set timed {}
set routes {}
foreach design $designs {
    set work [file join $root build flow $design]
    set results [file join $work results $platform $design base]
    set route_metrics [file join $work logs $platform $design base 5_2_route.json]
    foreach path [list $results/6_final.odb $results/6_final.spef $route_metrics] {
        if {![file isfile $path]} { fail "the flow left no [file tail $path] for $design" }
    }
    if {[catch {flowfig::read_route $route_metrics} route]} { fail $route }
    lappend routes $route
    puts "$design route: DRC errors [dict get $route drc], antenna violations [dict get $route antenna]"

    foreach {corner lib} $corners {
        set env(FLOW_ODB) $results/6_final.odb
        set env(FLOW_SPEF) $results/6_final.spef
        set env(FLOW_LIB) [file join $libs $lib]
        set env(FLOW_SDC) [file join $root flow $design.sdc]
        set failed [catch {
            exec openroad -exit -no_init -no_splash [file join $root flow sta.tcl] 2>@1
        } output]
        set channel [open [file join $work sta_$corner.log] w]
        puts $channel $output
        close $channel
        if {$failed} { fail "timing $design at $corner failed (build/flow/$design/sta_$corner.log)" }
        if {[catch {flowfig::read_corner $output} figures]} { fail "$design at $corner: $figures" }
        lappend timed $figures
        puts [format "%s %s: setup %.3f ns, hold %.3f ns, max slew %d, max capacitance %d, max fanout %d, leakage %.1f nW" \
            $design $corner [dict get $figures setup_ns] [dict get $figures hold_ns] \
            [dict get $figures max_slew] [dict get $figures max_capacitance] \
            [dict get $figures max_fanout] [dict get $figures leakage_nw]]
    }
}

if {[catch {flowfig::summarise $timed $routes} summary]} { fail $summary }
puts "flow and timing took [expr {[clock seconds] - $started}] s, the flow alone $flow_seconds s"
puts "violations = [dict get $summary violations]"
puts [format "setup_slack_ns = %.3f" [dict get $summary setup_ns]]
puts [format "hold_slack_ns = %.3f" [dict get $summary hold_ns]]
