# Figures of the stock-flow runs: per-corner timing from sta.tcl and the router's metrics
package require json

namespace eval flowfig {}

# "figure NAME VALUE" lines of sta.tcl; slacks come in seconds and leave in ns, leakage comes in W
# and leaves in nW
proc flowfig::read_corner {text} {
    set slacks {setup_s setup_ns hold_s hold_ns}
    set counts {max_slew max_capacitance max_fanout}
    set found {}
    foreach line [split $text \n] {
        if {![string match "figure *" $line]} { continue }
        if {![regexp {^figure (\w+) (\S+)$} [string trimright $line] -> name value]} {
            error "unparsed figure line: $line"
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        if {[dict exists $slacks $name]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            # OpenSTA gives about 1e30 when nothing is constrained
            if {abs($value) > 1e-6} {
                error "figure $name is $value s, so no path was timed"
            }
            dict set found $name [expr {$value * 1e9}]
        } elseif {$name eq "leakage_w"} {
            if {![string is double -strict $value] || $value < 0 || $value > 1e-3} {
                error "figure $name is not a leakage power: $value"
            }
            dict set found $name [expr {$value * 1e9}]
        } elseif {$name in $counts} {
            if {![string is entier -strict $value] || $value < 0} {
                error "figure $name is not a count: $value"
            }
            dict set found $name $value
        } else {
            error "unknown figure $name"
        }
    }
    set result {}
    dict for {name unit_name} $slacks {
        if {![dict exists $found $name]} { error "figure $name missing" }
        dict set result $unit_name [dict get $found $name]
    }
    foreach name $counts {
        if {![dict exists $found $name]} { error "figure $name missing" }
        dict set result $name [dict get $found $name]
    }
    if {![dict exists $found leakage_w]} { error "figure leakage_w missing" }
    dict set result leakage_nw [dict get $found leakage_w]
    return $result
}

# DRC errors and antenna violations that detailed routing left, from its metrics file
proc flowfig::read_route {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics]} {
        error "$path is not JSON: $metrics"
    }
    set result {}
    foreach {name key} {
        drc detailedroute__route__drc_errors
        antenna detailedroute__antenna__violating__nets
    } {
        if {![dict exists $metrics $key]} {
            error "$path has no $key"
        }
        set value [dict get $metrics $key]
        if {![string is entier -strict $value] || $value < 0} {
            error "$key in $path is not a count: $value"
        }
        dict set result $name $value
    }
    return $result
}

# violations over every route and corner, and the worst slacks
proc flowfig::summarise {corners routes} {
    if {[llength $corners] == 0 || [llength $routes] == 0} {
        error "nothing to summarise"
    }
    set violations 0
    foreach route $routes {
        incr violations [expr {[dict get $route drc] + [dict get $route antenna]}]
    }
    set setup {}
    set hold {}
    foreach corner $corners {
        foreach name {max_slew max_capacitance max_fanout} {
            incr violations [dict get $corner $name]
        }
        lappend setup [dict get $corner setup_ns]
        lappend hold [dict get $corner hold_ns]
    }
    return [dict create violations $violations \
        setup_ns [tcl::mathfunc::min {*}$setup] \
        hold_ns [tcl::mathfunc::min {*}$hold]]
}
