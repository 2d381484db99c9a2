package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. layout rules.tcl]]
set cases [file normalize [file join [file dirname [info script]] cases]]

set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules-[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root

# GDS writer, 1 nm database unit

proc record {type kind {body ""}} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $kind]$body
}

proc text {value} {
    if {[string length $value] % 2} { append value \0 }
    return $value
}

proc real {value} {
    if {$value == 0} { return [binary format W 0] }
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    return [binary format W [expr {($exponent << 56) | wide(round($value * 2**56))}]]
}

proc dbu {values} {
    return [lmap value $values { expr {round($value * 1000)} }]
}

proc placement {angle mirror} {
    set out {}
    if {$mirror || $angle != 0} { append out [record 26 1 [binary format Su [expr {$mirror ? 0x8000 : 0}]]] }
    if {$angle != 0} { append out [record 28 5 [real $angle]] }
    return $out
}

# A case is a list of cells. Each line is "LAYER DATATYPE X1 Y1 X2 Y2" (um), or one of
#   polygon LAYER DATATYPE X Y ...
#   path LAYER DATATYPE WIDTH X Y ...
#   sref CELL X Y ANGLE [mirror]
#   aref CELL X Y COLUMNS ROWS COLUMN_PITCH ROW_PITCH ANGLE [mirror]
# The last cell is the top cell. With reverse, the elements of each cell are written in
# the opposite order.
proc write_case {case path {reverse 0}} {
    set channel [open [file join $::cases $case.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set order {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[lindex $line 0] eq "cell"} {
            set top [lindex $line 1]
            lappend order $top
            set body($top) {}
            continue
        }
        lappend body($top) $line
    }

    set data [record 0 2 [binary format S 600]][record 1 2 [binary format S12 [lrepeat 12 0]]]
    append data [record 2 6 [text cases]][record 3 5 [real 0.001][real 1e-9]]
    foreach name $order {
        append data [record 5 2 [binary format S12 [lrepeat 12 0]]][record 6 6 [text $name]]
        set elements $body($name)
        if {$reverse} { set elements [lreverse $elements] }
        foreach line $elements {
            switch -- [lindex $line 0] {
                polygon {
                    set points [dbu [lrange $line 3 end]]
                    lappend points {*}[lrange $points 0 1]
                    append data [record 8 0][record 13 2 [binary format S [lindex $line 1]]] \
                        [record 14 2 [binary format S [lindex $line 2]]][record 16 3 [binary format I* $points]]
                }
                path {
                    append data [record 9 0][record 13 2 [binary format S [lindex $line 1]]] \
                        [record 14 2 [binary format S [lindex $line 2]]][record 33 2 [binary format S 0]] \
                        [record 15 3 [binary format I [dbu [lindex $line 3]]]] \
                        [record 16 3 [binary format I* [dbu [lrange $line 4 end]]]]
                }
                sref {
                    lassign $line - cell x y angle mirror
                    append data [record 10 0][record 18 6 [text $cell]][placement $angle [expr {$mirror eq "mirror"}]] \
                        [record 16 3 [binary format I* [dbu [list $x $y]]]]
                }
                aref {
                    lassign $line - cell x y columns rows column_pitch row_pitch angle mirror
                    set corners [list $x $y [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]
                    append data [record 11 0][record 18 6 [text $cell]][placement $angle [expr {$mirror eq "mirror"}]] \
                        [record 19 2 [binary format SS $columns $rows]][record 16 3 [binary format I* [dbu $corners]]]
                }
                default {
                    lassign $line layer datatype x1 y1 x2 y2
                    append data [record 8 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]] \
                        [record 16 3 [binary format I* [dbu [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]]
                }
            }
            append data [record 17 0]
        }
        append data [record 7 0]
    }
    append data [record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $top
}

# Running the script

proc run_rules {args} {
    set code 0
    if {[catch {exec tclsh $::script {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { return -options $options $output }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Exit code and figures of a case, the worst LU.b distance to 0.1 um
proc check {case {reverse 0}} {
    set path [file join [makeDirectory $case] $case.gds]
    set top [write_case $case $path $reverse]
    lassign [run_rules $path $top] code output
    set figures [list exit $code]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {$name eq "lub_worst_um"} { set value [format %.1f $value] }
        lappend figures $name $value
    }
    return $figures
}

proc violations {case} {
    set path [file join [makeDirectory $case] $case.gds]
    lassign [run_rules $path [write_case $case $path]] code output
    return [lsort [lmap line [split $output \n] { expr {[regexp {^(LU\.b|M\d\.[ef]|TM2\.bR) } $line] ? $line : [continue]} }]]
}

# LU.b

test lub-far {an N+ area 25 um from the only tie fails} -body {
    check rules_lub_far
} -result {exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 1 lub_worst_um 25.0 wide_pairs 0 wide_space_violations 0}

test lub-far-place {the violation names the area and its farthest corner} -body {
    violations rules_lub_far
} -match regexp -result {^\{LU\.b Activ 1/0: N\+ area x 0\.000\.\.2\.000 y 0\.000\.\.2\.000, its point \(0\.0\d\d, [0-9.]+\) is 25\.0[01]\d um from the nearest substrate tie\}$}

test lub-long {an N+ area that is near a tie only at one end fails} -body {
    check rules_lub_long
} -result {exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 1 lub_worst_um 25.0 wide_pairs 0 wide_space_violations 0}

test lub-bound {the worst distance is an upper bound within 10 nm} -body {
    set path [file join [makeDirectory bound] bound.gds]
    lassign [run_rules $path [write_case rules_lub_near $path]] code output
    regexp {lub_worst_um = (\S+)} $output -> worst
    list $code [expr {$worst >= 15.0 && $worst <= 15.01}]
} -result {0 1}

test lub-near {an N+ area 15 um from a tie passes} -body {
    check rules_lub_near
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 15.0 wide_pairs 0 wide_space_violations 0}

test lub-wells {N+ inside NWell and p+ Activ are not N+ areas} -body {
    check rules_lub_wells
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 0 wide_space_violations 0}

test lub-tie-in-well {p+ Activ inside NWell is no substrate tie} -body {
    check rules_lub_tie_in_well
} -result {exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 1 lub_worst_um 30.0 wide_pairs 0 wide_space_violations 0}

test lub-uncontacted {p+ Activ without a contact is no substrate tie} -body {
    check rules_lub_uncontacted
} -result {exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 1 lub_worst_um 30.0 wide_pairs 0 wide_space_violations 0}

test lub-both-orders {the worst of two areas is found whichever comes first} -body {
    list [dict get [check rules_lub_two] lub_worst_um] [dict get [check rules_lub_two 1] lub_worst_um]
} -result {18.0 18.0}

test datatypes {fill, nSD block and pin shapes are not read as drawn N+ or metal} -body {
    check rules_datatypes
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 0 wide_space_violations 0}

# Wide-metal spacing

test m1-close {Metal1 0.2 um beside a 0.5 um line over 2 um fails} -body {
    list [check rules_m1_close] [violations rules_m1_close]
} -result {{exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 1 wide_space_violations 1} {{M1.e Metal1 8/0: gap 0.200 um beside a wide line over 2.000 um, at x 10.500..10.700 y 10.000..12.000}}}

test m1-legal {Metal1 0.22 um beside a 0.5 um line passes} -body {
    check rules_m1_legal
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 1 wide_space_violations 0}

test m1-abutting {two abutting 0.25 um boxes make one wide line} -body {
    violations rules_m1_abutting
} -result {{M1.e Metal1 8/0: gap 0.200 um beside a wide line over 2.000 um, at x 10.500..10.700 y 10.000..12.000}}

test m1-narrow {lines exactly 0.3 um wide at 0.18 um are not judged} -body {
    check rules_m1_narrow
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 0 wide_space_violations 0}

test m1-short {a run of exactly 1 um is not judged} -body {
    dict get [check rules_m1_short] exit
} -result 0

test m2-close {Metal2 and Metal5 at 0.23 um fail, Metal4 at 0.24 um passes} -body {
    list [dict get [check rules_m2_close] wide_pairs] [violations rules_m2_close]
} -result {3 {{M2.e Metal2 10/0: gap 0.230 um beside a wide line over 2.000 um, at x 10.500..10.730 y 10.000..12.000} {M5.e Metal5 67/0: gap 0.230 um beside a wide line over 2.000 um, at x 30.500..30.730 y 10.000..12.000}}}

test m2-legal {Metal2 0.24 um beside a 0.5 um line passes} -body {
    check rules_m2_legal
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 1 wide_space_violations 0}

test m3-wide {12 um Metal3 lines at 0.5 um over 12 um fail the 0.6 um rule only} -body {
    list [check rules_m3_wide] [violations rules_m3_wide]
} -result {{exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 2 wide_space_violations 1} {{M3.f Metal3 30/0: gap 0.500 um beside a wide line over 12.000 um, at x 22.000..22.500 y 10.000..22.000}}}

test m3-legal {12 um Metal3 lines at 0.6 um pass} -body {
    check rules_m3_legal
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 2 wide_space_violations 0}

test tm2-close {6 um TopMetal2 lines at 4 um over 60 um fail} -body {
    list [check rules_tm2_close] [violations rules_tm2_close]
} -result {{exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 1 wide_space_violations 1} {{TM2.bR TopMetal2 134/0: gap 4.000 um beside a wide line over 60.000 um, at x 16.000..20.000 y 10.000..70.000}}}

test tm2-legal {6 um TopMetal2 lines at 5 um pass} -body {
    check rules_tm2_legal
} -result {exit 0 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 4.0 wide_pairs 1 wide_space_violations 0}

test shapes {a Manhattan polygon and a path are split into rectangles} -body {
    violations rules_shapes
} -result {{M1.e Metal1 8/0: gap 0.200 um beside a wide line over 3.000 um, at x 10.500..10.700 y 11.000..14.000} {M2.e Metal2 10/0: gap 0.230 um beside a wide line over 4.000 um, at x 20.250..20.480 y 10.000..14.000}}

test rough {a shape with a slanted edge is judged by its bounding box} -body {
    list [dict get [check rules_rough] non_manhattan_shapes] [violations rules_rough]
} -result {1 {{M1.e Metal1 8/0: gap 0.200 um beside a wide line over 2.000 um, at x 10.500..10.700 y 10.000..12.000}}}

# Hierarchy

test hier-figures {placements turned, mirrored and arrayed} -body {
    check rules_hier
} -result {exit 1 non_manhattan_shapes 0 nplus_areas 1 substrate_ties 1 lub_violations 0 lub_worst_um 12.0 wide_pairs 7 wide_space_violations 5}

test hier-places {each placed pair is reported where it lands} -body {
    violations rules_hier
} -result {{M2.e Metal2 10/0: gap 0.230 um beside a wide line over 3.000 um, at x 17.000..20.000 y 0.500..0.730} {M2.e Metal2 10/0: gap 0.230 um beside a wide line over 3.000 um, at x 40.000..43.000 y 10.500..10.730} {M2.e Metal2 10/0: gap 0.230 um beside a wide line over 3.000 um, at x 40.000..43.000 y 20.500..20.730} {M2.e Metal2 10/0: gap 0.230 um beside a wide line over 3.000 um, at x 45.000..48.000 y 10.500..10.730} {M2.e Metal2 10/0: gap 0.230 um beside a wide line over 3.000 um, at x 45.000..48.000 y 20.500..20.730}}

test hier-found-top {the only unplaced cell is taken as the top cell} -body {
    set path [file join [makeDirectory found] hier.gds]
    write_case rules_hier $path
    lassign [run_rules $path] code output
    list $code [regexp {wide_space_violations = 5} $output]
} -result {1 1}

# Inputs that must fail

test missing-file {a missing GDS fails} -body {
    run_rules [file join $scratch_root nothing.gds] gs_igen
} -result {2 {rules: no GDS file /tmp/rules-*/nothing.gds}} -match glob

test truncated {a GDS cut short fails} -body {
    set path [file join [makeDirectory cut] cut.gds]
    write_case rules_lub_near $path
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    run_rules $path lub_near
} -match regexp -result {^2 \{rules: .*(truncated|bad record).*\}$}

test garbled {a text file fails} -body {
    run_rules [file join $cases rules_lub_near.txt] lub_near
} -match glob -result {2 {rules: * is not a GDS stream*}}

test wrong-top {a top cell that the file lacks fails} -body {
    set path [file join [makeDirectory wrong] wrong.gds]
    write_case rules_lub_near $path
    run_rules $path gs_nothing
} -match glob -result {2 {rules: * has no cell named gs_nothing}}

test two-tops {two unplaced cells and no top cell named fails} -body {
    set path [file join [makeDirectory tops] tops.gds]
    write_case rules_two_tops $path
    run_rules $path
} -match glob -result {2 {rules: * has 2 top cells (left, right); name one}}

test no-metal {a layout without metal fails} -body {
    set path [file join [makeDirectory bare] bare.gds]
    run_rules $path [write_case rules_no_metal $path]
} -match glob -result {2 {*rules: no shapes on Metal1 to Metal5 or TopMetal2*}}

test no-nplus {a layout without N+ area fails} -body {
    set path [file join [makeDirectory tie] tie.gds]
    run_rules $path [write_case rules_no_nplus $path]
} -match glob -result {2 {*rules: no N+ Activ outside NWell*}}

test usage {bad arguments get the usage line} -body {
    list [run_rules] [run_rules a.gds top extra]
} -result {{2 {usage: tclsh layout/rules.tcl FILE.gds [TOPCELL]}} {2 {usage: tclsh layout/rules.tcl FILE.gds [TOPCELL]}}}

cleanupTests
file delete -force $scratch_root
