package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. benches loopcut.tcl]]
source $script
set cases [file normalize [file join [file dirname [info script]] cases]]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test cut-both-fingers {both fingers on sp1 move, the mirror output and the cascode stay} -body {
    lassign [loopcut::cut [read_case loopcut_fingers.sp] gs_igen vgp sp1 vgpbreak] text count
    set moved [regexp -all -inline -line {^X\d+ .*} $text]
    list $count [lrange $moved 0 4]
} -result {2 {{X0 sp1 vgpbreak VDD VDD sg13_hv_pmos w=2u l=4u} {X1 VDD vgpbreak sp1 VDD sg13_hv_pmos w=2u l=4u} {X2 sp2 vgp VDD VDD sg13_hv_pmos w=4u l=4u} {X3 sp1 vcp VDD VDD sg13_hv_pmos w=1u l=1u} {X0 sp1 vgp VDD VDD sg13_hv_pmos w=2u l=4u}}}

test cut-adds-break {the choke, coupling and count are written} -body {
    lassign [loopcut::cut [read_case loopcut_fingers.sp] gs_igen vgp sp1 vgpbreak] text count
    list [regexp -line {^Lbreak vgp vgpbreak 1e9$} $text] [regexp -line {^Vcutcount cutcount 0 dc 2$} $text]
} -result {1 1}

test cut-nothing-found {a cell with no such device is cut zero times, and says so} -body {
    lindex [loopcut::cut [read_case loopcut_fingers.sp] gs_igen vgp nonet vgpbreak] 1
} -result 0

test cut-no-cell {a netlist without the cell fails} -body {
    loopcut::cut [read_case loopcut_fingers.sp] gs_cap vgp sp1 vgpbreak
} -returnCodes error -result {no subcircuit gs_cap}

test cut-command-missing-file {the command fails on a missing netlist} -body {
    exec tclsh $script /nonexistent/cells.spice [makeFile {} out.spice] gs_igen vgp sp1 vgpbreak
} -returnCodes error -match glob -result {*loopcut:*}

cleanupTests
