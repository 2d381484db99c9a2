# gs_cap, drawn from the kit's device generators

drc off
cellname create gs_cap
load gs_cap

# Array pattern
#
# The banks share one array of 28 x 16 unit cap_cmim, in a ring of dummies with one more dummy
# column in the middle. Columns alternate A B A B ... A B | B A ... B A, mirrored about the
# middle, so each bank's columns are symmetric about the centre line and a gradient in x or y
# gives both banks the same capacitance. Every trim unit has a unit of the other bank on either
# side, at AC ground while its own bank ramps, so each unit of a bit sees the same neighbours.
# Bank A's outer columns face the side dummies and bank B's inner columns the middle one, which
# gives va and vb the same capacitance to VSS.
#
# Each bank's columns pair off by their distance from the centre. The innermost pair holds bits
# 0 to 4 and the centring unit, point-symmetric about the array's centre, with bit 0 and the
# centring unit in the middle rows. The next pair holds bit 5, the next two bit 6, and the outer
# three the fixed part. Bank B is bank A moved out by one column and turned upside down, since
# B's switches sit above the array and A's below.
#
# Bank B's bit 6 then trades places with its two outer fixed columns on each side, so that
# bit 6 of either bank stands between fixed columns of the other and the two bit 6 lines never
# meet. At a swap the bank just clamped takes the new code, and a bit that it switches off
# keeps part of its ramp on its plates and lets it go through its tie over some 50 ns, after the
# other bank is released. Beside the other bank's bit 6, 82 fF of plate edge carried that into
# the ramp and shortened the next half-period by 1.7 ns whenever the code had changed. A fixed
# column's plates are on VSS, and the bit line sees the same capacitance as before.
#
# Bits 5 and 6 fill whole columns, so their plates are bridged on Metal5 and reach their lines
# without passing under another net. A track under another bit's plates couples the two bits,
# which moves the step of every carry where they differ, so only the small bits take tracks,
# in the inner pair.

set pitch_x 8.71
set pitch_y 9.11
set track_pitch 0.8
set spine_pitch 1.0
set ring_gap 2.0
set columns 28
set rows 16

# ---- Drawing --------------------------------------------------------------------------------

proc um {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a straight wire between two centre points, carried 0.15 past each so that a via there is enclosed
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + 0.15}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - 0.15}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + 0.15}]
    }
}

# Vias are painted last, because metal painted over a via would split it.
set vias {}
proc via {type x y {size 0.2}} { lappend ::vias [list $type $x $y $size] }

# ---- Cells ----------------------------------------------------------------------------------

proc device {kind args} {
    set key [list $kind {*}$args]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    return $::cells($key)
}

proc outline {cell} {
    if {![info exists ::outlines($cell)]} {
        load $cell
        select top cell
        set ::outlines($cell) [box values]
        load gs_cap
    }
    return $::outlines($cell)
}

proc pin {cell name} {
    if {![info exists ::pins($cell,$name)]} {
        load $cell
        select top cell
        findlabel $name
        set ::pins($cell,$name) [lrange [box values] 0 1]
        load gs_cap
    }
    return $::pins($cell,$name)
}

# Puts the cell's lower-left corner at (x, y) and returns the shift from its coordinates to ours.
proc place {cell x y} {
    set box [outline $cell]
    box values 0 0 0 0
    getcell $cell
    move to [um $x] [um $y]
    list [expr {$x - [lindex $box 0]}] [expr {$y - [lindex $box 1]}]
}

# ---- Bands and drops ------------------------------------------------------------------------

# A band holds one Metal3 track for each net, stacked from y in the direction dir. A list entry
# names nets that share one track; their spans must not meet. A dash leaves a track empty.
set bands {}

proc band {name y dir nets} {
    set index 0
    foreach entry $nets {
        foreach net $entry {
            if {$net eq "-"} continue
            dict set ::tracks($name) $net [expr {$y + $dir * (0.4 + $::track_pitch * $index)}]
        }
        incr index
    }
    lappend ::bands $name
    set ::drops($name) {}
    return [expr {$y + $dir * $::track_pitch * $index}]
}

proc band_for {bands net} {
    foreach name $bands {
        if {[dict exists $::tracks($name) $net]} { return $name }
    }
    error "no band of $bands has a track for $net"
}

# A drop joins (x, y) to the net's track: m2 from a pin on Metal2, m1 from Metal1 through a via1,
# m4 from an array track on Metal4, and top from a TopMetal2 line through a stack of vias. A reach
# only carries the track out to x.
proc drop {band net x y {kind m2}} {
    if {$net eq ""} return
    if {![dict exists $::tracks($band) $net]} { error "band $band has no track for $net" }
    lappend ::drops($band) [list $net $x $y $kind]
}

# ---- MOS rows -------------------------------------------------------------------------------

# A row entry is a generator, a name, its sizes and the nets of its terminals, and optionally
# "near" for a gate contact on the band's side. Every device takes its bulk from the row's rail.
# With dir 1 the row stands above its band, with dir -1 it hangs below it, gate contacts away
# from the band unless near. A source or drain drop must leave its pin away from the gate
# contact, since it would pass the contact's Metal2 pad at 0.2 um.
#
# A near device also gets a Metal1 finger from its gate contact over the gate, between its
# source and drain pads, and a Metal2 line of the rail's net from between the pads to the last
# band, between the drops of its source and drain. The bare pads face each other across 0.58 um
# and coupled a latch's trim input into its stored node by 21 aF, which the finger cuts to about
# 1 aF. The line keeps the two drops apart over their run, and a gate drop there instead
# coupled the latch clock into the stored node by 1.4 fF, a third of the node, so a closing
# latch pulled its high gates down by over a volt.
#
# The generator sets its guard ring by the thin-oxide rules, which leaves the hv gates short
# of pSD.i1 and pSD.j1. A diff_gate_space of 0.35 um moves the ring out to the 0.4 um they need.
proc row_cell {entry dir} {
    lassign $entry kind name sizes terminals gate
    set far [expr {$gate eq "near" ? $dir < 0 : $dir > 0}]
    set contacts [expr {$far ? {topc 1 botc 0} : {topc 0 botc 1}}]
    device $kind {*}$sizes {*}$contacts guard 1 diff_gate_space 0.35
}

proc row_height {entries dir} {
    set height 0.0
    foreach entry $entries {
        lassign [outline [row_cell $entry $dir]] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

proc row_width {entries dir} {
    set width 0.0
    foreach entry $entries {
        lassign [outline [row_cell $entry $dir]] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + 1.0}]
    }
    return $width
}

proc row_nets {entries rail} {
    set nets [list $rail]
    foreach entry $entries {
        foreach {terminal net} [lindex $entry 3] { lappend nets $net }
    }
    lsort -unique $nets
}

# Returns the row's far edge from its band. A terminal drops to the first of the bands that has a
# track for its net, and the rail to the first band.
proc mos_row {bands x y dir rail entries} {
    set rail_y [expr {$y + $dir * 0.8}]
    set base [expr {$y + $dir * 1.6}]
    set far $base
    set start $x
    drop [lindex $bands 0] $rail [expr {$x - 0.8}] $rail_y m1
    foreach entry $entries {
        lassign $entry kind name sizes terminals
        set cell [row_cell $entry $dir]
        lassign [outline $cell] x1 y1 x2 y2
        set width [expr {$x2 - $x1}]
        set height [expr {$y2 - $y1}]
        lassign [place $cell $x [expr {$dir > 0 ? $base : $base - $height}]] shift_x shift_y
        foreach {terminal net} $terminals {
            lassign [pin $cell $terminal] px py
            set px [expr {$px + $shift_x}]
            set py [expr {$py + $shift_y}]
            if {$net eq $rail} {
                wire metal2 0.2 $px $py $px $rail_y
                via via1 $px $rail_y
            } else {
                drop [band_for $bands $net] $net $px $py
            }
            # The generator's source and drain pads on a 0.3 um finger are 0.063 um2 (M1.d).
            if {$terminal ne "G" && [dict get $sizes w] < 0.4} {
                rect metal1 [expr {$px - 0.15}] [expr {$py + 0.105 * $dir}] \
                    [expr {$px + 0.15}] [expr {$py - 0.25 * $dir}]
            }
        }
        # gate finger and shield of a near device
        if {[lindex $entry 4] eq "near"} {
            lassign [pin $cell G] gate_x gate_y
            set gate_x [expr {$gate_x + $shift_x}]
            set gate_y [expr {$gate_y + $shift_y}]
            set pad_y [expr {[lindex [pin $cell S] 1] + $shift_y}]
            set toward [expr {$gate_y > $pad_y ? 1 : -1}]
            rect metal1 [expr {$gate_x - 0.1}] $gate_y [expr {$gate_x + 0.1}] [expr {$pad_y - $toward * 0.25}]
            drop [lindex $bands end] $rail $gate_x [expr {$pad_y - $toward * 0.065}]
        }
        # guard ring corner: the well's margin plus half the ring
        set margin [expr {$kind eq "sg13_hv_pmos" ? 0.77 : 0.46}]
        set corner_x [expr {$x + $margin}]
        wire metal1 0.3 $corner_x [expr {$base + $dir * $margin}] $corner_x $rail_y
        set edge [expr {$base + $dir * $height}]
        set far [expr {$dir > 0 ? max($far, $edge) : min($far, $edge)}]
        set x [expr {$x + $width + 1.0}]
    }
    wire metal1 0.5 [expr {$start - 1.2}] $rail_y [expr {$x - 1.0}] $rail_y
    return $far
}

# ---- Capacitor array ------------------------------------------------------------------------

# Sites are the array's columns as drawn, with a dummy column at site 14 between the columns 13
# and 14 of the pattern, and bank B's bit 6 columns traded with its outer fixed ones.
array set traded {5 1 1 5 7 3 3 7 20 24 24 20 22 26 26 22}
proc site {c} {
    if {[info exists ::traded($c)]} { set c $::traded($c) }
    expr {$c + ($c >= 14)}
}
proc site_x {p} { expr {$::pitch_x * $p} }
proc column_x {c} { site_x [site $c] }
proc row_y {r} { expr {$::pitch_y * $r} }
proc bank_of {c} { expr {($c <= 13) == ($c % 2 == 0) ? "A" : "B"} }
proc b_column {c} { expr {$c <= 13 ? $c - 1 : $c + 1} }

# bank A's place for each unit, and bank B's by the same move
proc put {c r what} {
    set ::role($c,$r) $what
    set ::role([b_column $c],[expr {15 - $r}]) $what
}
# column 12 from row 0, and column 15 its point image with the centring unit for bit 0
set inner {1 2 2 3 3 3 3 0 4 4 4 4 4 4 4 4}
for {set r 0} {$r < $rows} {incr r} {
    set bit [lindex $inner $r]
    put 12 $r [list bit $bit]
    put 15 [expr {15 - $r}] [expr {$bit == 0 ? "centre" : [list bit $bit]}]
}
foreach {c bit} {10 5 17 5 6 6 8 6 19 6 21 6} {
    for {set r 0} {$r < $rows} {incr r} { put $c $r [list bit $bit] }
}
foreach c {0 2 4 23 25 27 1 3 13 14 24 26} {
    for {set r 0} {$r < $rows} {incr r} { set role($c,$r) fixed }
}
# Ten fixed places of each bank stay spare, so that code 64 of the extracted banks runs where the
# schematic's did. They sit at the end of their columns away from the bank's ramp line, where a
# spare's plate can reach the dummy row, mirrored in x. That moves each bank's fixed part by under
# a row in y, bank A's down and bank B's up, which a gradient of 0.1 % a millimetre turns into
# 0.1 fF between the banks.
foreach c {0 27 2 25 4 23} { set role($c,15) spare }
foreach c {0 27 2 25} { set role($c,14) spare }
foreach c {1 26 3 24 13 14} { set role($c,0) spare }
foreach c {1 26 3 24} { set role($c,1) spare }

set unit [device cap_cmim w 6.91 l 6.91]
set centre_unit [device cap_cmim w 5.31 l 5.31]

proc unit_at {cell x y} {
    set half [lindex [outline $cell] 2]
    place $cell [expr {$x - $half}] [expr {$y - $half}]
    return $half
}

# a bridge across the gap between two neighbouring plates, given their centres
proc bridge {layer x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) + 3.9}] [expr {$y1 - 1.0}] [expr {max($x1, $x2) - 3.9}] [expr {$y1 + 1.0}]
    } else {
        rect $layer [expr {$x1 - 1.0}] [expr {min($y1, $y2) + 3.9}] [expr {$x1 + 1.0}] [expr {max($y1, $y2) - 3.9}]
    }
}

# A run of units on one net is bridged on Metal5. Its unit nearest the band takes a via4 in the
# gap towards the band, 0.9 um clear of its MIM, and a Metal4 track from there to the net's line.
proc landing {band x r half net} {
    set dir [expr {$band eq "A" ? -1 : 1}]
    set edge [expr {[row_y $r] + $dir * $half}]
    set y [expr {[row_y $r] + $dir * (4.055 + 0.4)}]
    rect metal5 [expr {$x - 0.15}] [expr {$edge - $dir * 0.15}] [expr {$x + 0.15}] [expr {$y + $dir * 0.15}]
    via via4 $x $y
    drop $band $net $x $y m4
    return $y
}

proc plate_net {c r} {
    set what $::role($c,$r)
    switch -- [lindex $what 0] {
        bit { return [string tolower [bank_of $c]][lindex $what 1] }
        centre { return VSS }
    }
    return ""
}

# ---- Trim switches, latches and steering ------------------------------------------------------

# Steering and clamp nearest the spines, then each bit's group: latch for the switch gate,
# switch, tie, latch for the tie gate. The latches take their trim and complement on their outer
# pins, so no latch source stands beside a bit line's or the ramp's diffusion. Their gate
# contacts face the array, so the latch clock reaches them from the bank band and their source
# and drain drop to the latch band.
proc bank_row {s} {
    set ramp v$s
    set latch latch$s
    set phase [expr {$s eq "a" ? "ph" : "phb"}]
    set entries [list \
        [list sg13_hv_nmos MS$s {w 0.5 l 1} [list D ich G $phase S $ramp]] \
        [list sg13_hv_nmos MK$s {w 4 l 0.5} [list D $ramp G clamp$s S VSS]]]
    foreach k {6 5 3 1 0 2 4} {
        set switch [switch $k {6 {list w 2 l 0.5} 5 {list w 1 l 0.5} default {list w 0.5 l 0.5}}]
        lappend entries \
            [list sg13_hv_nmos MLS$k$s {w 0.5 l 0.5} [list D trim_hv$k G $latch S s$k$s] near] \
            [list sg13_hv_nmos MT$k$s $switch [list D $s$k G s$k$s S VSS]] \
            [list sg13_hv_nmos MR$k$s {w 0.5 l 0.5} [list D $s$k G r$k$s S $ramp]] \
            [list sg13_hv_nmos MLR$k$s {w 0.5 l 0.5} [list D r$k$s G $latch S tb$k] near]
    }
    return $entries
}

# clamp, steering phases, trim complements and the latch clocks
set inverters [list \
    [list sg13_hv_nmos MIAN {w 0.5 l 1} {D phn G ph S VSS}] \
    [list sg13_hv_nmos MIBN {w 0.5 l 1} {D phbn G phb S VSS}] \
    [list sg13_hv_nmos MRSN {w 0.5 l 0.5} {D rstb G rst S VSS}] \
]
set inverters_p [list \
    [list sg13_hv_pmos MIAP {w 0.5 l 1} {D phn G ph S VDD}] \
    [list sg13_hv_pmos MIBP {w 0.5 l 1} {D phbn G phb S VDD}] \
    [list sg13_hv_pmos MRSP {w 0.5 l 0.5} {D rstb G rst S VDD}] \
]
foreach k {6 5 4 3 2 1 0} {
    lappend inverters [list sg13_hv_nmos MI${k}N {w 0.5 l 0.5} [list D tb$k G trim_hv$k S VSS]]
    lappend inverters_p [list sg13_hv_pmos MI${k}P {w 0.5 l 0.5} [list D tb$k G trim_hv$k S VDD]]
}
set clamp_a [list \
    [list sg13_hv_nmos MCAN1 {w 0.3 l 16} {D clampa G ph S stacka}] \
    [list sg13_hv_nmos MCAN2 {w 0.3 l 16} {D stacka G phbn S VSS}] \
    [list sg13_hv_nmos MLAN1 {w 1 l 0.5} {D latcha G ph S lstacka}] \
    [list sg13_hv_nmos MLAN2 {w 1 l 0.5} {D lstacka G rstb S VSS}] \
]
set clamp_b [list \
    [list sg13_hv_nmos MCBN1 {w 0.3 l 16} {D clampb G phb S stackb}] \
    [list sg13_hv_nmos MCBN2 {w 0.3 l 16} {D stackb G phn S VSS}] \
    [list sg13_hv_nmos MLBN1 {w 1 l 0.5} {D latchb G phb S lstackb}] \
    [list sg13_hv_nmos MLBN2 {w 1 l 0.5} {D lstackb G rstb S VSS}] \
]
set pull_ups [list \
    [list sg13_hv_pmos MCAP1 {w 0.5 l 1} {D clampa G ph S VDD}] \
    [list sg13_hv_pmos MCAP2 {w 0.5 l 1} {D clampa G phbn S VDD}] \
    [list sg13_hv_pmos MCBP1 {w 0.5 l 1} {D clampb G phb S VDD}] \
    [list sg13_hv_pmos MCBP2 {w 0.5 l 1} {D clampb G phn S VDD}] \
    [list sg13_hv_pmos MLAP1 {w 1 l 0.5} {D latcha G ph S VDD}] \
    [list sg13_hv_pmos MLAP2 {w 1 l 0.5} {D latcha G rstb S VDD}] \
    [list sg13_hv_pmos MLBP1 {w 1 l 0.5} {D latchb G phb S VDD}] \
    [list sg13_hv_pmos MLBP2 {w 1 l 0.5} {D latchb G rstb S VDD}] \
]

# ---- Floorplan ------------------------------------------------------------------------------

# the array, with unit (0, 0) at the origin and the dummy rows at -1 and 16
set middle_x [site_x 14]
set array_bottom [expr {[row_y -1] - 4.055}]
set array_top [expr {[row_y 16] + 4.055}]

# Each bank has two bands. The bank band, between the array and the MOS row, holds the bit lines
# nearest the array, then ich, the clamp, the ramp and the latch clock. The latch band, beyond
# the row, holds the latched gates nearest the row and a VSS shield, then the trim nets with
# each complement beside its bit. TRIM toggles while a bank ramps, and with its tracks and drops
# on the far side of the row nothing of TRIM runs beside a ramp or bit-line wire.
proc bank_nets {s} {
    list ${s}6 VSS ${s}5 - ${s}4 - ${s}3 - ${s}2 - ${s}1 - ${s}0 - ich \
        [expr {$s eq "a" ? "ph" : "phb"}] clamp$s - v$s - latch$s
}

proc latch_nets {s} {
    set locals {}
    foreach k {6 5 4 3 2 1 0} { lappend locals s$k$s r$k$s }
    set nets [list $locals VSS]
    foreach k {6 5 4 3 2 1 0} { lappend nets trim_hv$k tb$k }
    return $nets
}

# the groups of bits 5 to 0 centred under the middle, below the columns that hold those bits
set entries [bank_row a]
set lead [row_width [lrange $entries 0 5] -1]
set groups [row_width [lrange $entries 6 29] -1]
set bank_x [expr {$middle_x - $lead - ($groups - 1.0) / 2.0}]
foreach {s dir edge} [list a -1 $array_bottom b 1 $array_top] {
    set name [string toupper $s]
    set y [band $name [expr {$edge + $dir * 0.85}] $dir [bank_nets $s]]
    set far [expr {$y + $dir * (1.6 + [row_height [bank_row $s] $dir])}]
    band L$name [expr {$far + $dir * 0.85}] $dir [latch_nets $s]
    mos_row [list $name L$name] $bank_x $y $dir VSS [bank_row $s]
    drop L$name VSS [expr {$bank_x + $lead + $groups}] $far reach
}

# logic rows to the left of the spines, each above its band
set logic_rows {inverters VSS clamp_a VSS clamp_b VSS inverters_p VDD pull_ups VDD}
set spine_right -16.0
set logic_width 0
foreach {name rail} $logic_rows {
    set logic_width [expr {max($logic_width, [row_width [set $name] 1])}]
}
foreach {name rail} $logic_rows { lappend plan $name [row_nets [set $name] $rail] $rail }

# spines for the nets found in more than one band
set band_nets [list A [bank_nets a] B [bank_nets b] LA [latch_nets a] LB [latch_nets b]]
foreach {name nets rail} $plan { lappend band_nets $name $nets }
foreach {name nets} $band_nets {
    foreach net [lsort -unique $nets] { if {$net ne "-"} { incr bands_of($net) } }
}
set spine_nets {VSS ich}
foreach net [lsort [array names bands_of]] {
    if {[llength $net] == 1 && $bands_of($net) > 1 && $net ni $spine_nets} { lappend spine_nets $net }
}
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_right - $spine_pitch * $index}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr index
}
set logic_x [expr {$spine_right - $spine_pitch * $index - 3.0 - $logic_width}]

set y 20.0
foreach {name nets rail} $plan {
    set top [band $name $y 1 $nets]
    set y [expr {[mos_row $name [expr {$logic_x + 1.2}] $top 1 $rail [set $name]] + 1.0}]
}

# ---- Units ----------------------------------------------------------------------------------

set dummy_sites [list -1 14 [expr {$columns + 1}]]
for {set p -1} {$p <= $columns + 1} {incr p} {
    set c [expr {$p - ($p > 14)}]
    for {set r -1} {$r <= $rows} {incr r} {
        set dummy [expr {$p in $dummy_sites || $r < 0 || $r >= $rows}]
        set cell [expr {!$dummy && $role($c,$r) eq "centre" ? $centre_unit : $unit}]
        set half [unit_at $cell [site_x $p] [row_y $r]]
        if {!$dummy} { set plate_half($c,$r) $half }
    }
}

# Bits 5 and 6 carry a Metal2 strip under their own columns, which adds to their plates'
# capacitance to the substrate what the small bits' tracks and lines add to theirs, so that the
# carries step by one LSB. Widths in um, set from the extracted carries. Bank B's bit 6 line runs
# out to its traded columns and needs less.
array set ballast {a5 3.8 b5 3.8 a6 4.3 b6 2.1}

# the small bits' tracks in a column, longest in the middle
set lanes {0 1.6 -1.6 3.0 -3.0}

foreach c {6 8 10 12 15 17 19 21 5 7 9 11 16 18 20 22} {
    set bank [bank_of $c]
    set dir [expr {$bank eq "A" ? -1 : 1}]
    set runs {}
    set previous ""
    for {set step 0} {$step < $rows} {incr step} {
        set r [expr {$bank eq "A" ? $step : 15 - $step}]
        set net [plate_net $c $r]
        if {$net eq $previous} {
            bridge metal5 [column_x $c] [row_y [expr {$r + $dir}]] [column_x $c] [row_y $r]
        } else {
            lappend runs [list $net $r $step]
        }
        set previous $net
    }
    set x [column_x $c]
    if {[llength $runs] == 1} {
        lassign [lindex $runs 0] net r
        set y [landing $bank $x $r $plate_half($c,$r) $net]
        set width $ballast($net)
        via via3 $x [expr {$y + $dir * 0.6}]
        wire metal3 0.3 $x [expr {$y + $dir * 0.6}] $x [expr {$y + $dir * 1.2}]
        via via2 $x [expr {$y + $dir * 1.2}]
        rect metal2 [expr {$x - $width / 2.0}] [expr {$y + $dir * 1.35}] \
            [expr {$x + $width / 2.0}] [expr {[row_y [expr {15 - $r}]] - $dir * 4.0}]
        continue
    }
    set rank 0
    foreach run [lsort -integer -decreasing -index 2 $runs] {
        lassign $run net r
        landing $bank [expr {$x + [lindex $lanes $rank]}] $r $plate_half($c,$r) $net
        incr rank
    }
}

# top plates: one TopMetal1 strap down each column, the spares' plates onto the dummy beside
for {set c 0} {$c < $columns} {incr c} {
    set used {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$role($c,$r) ne "spare"} { lappend used $r }
    }
    wire metal6 2.0 [column_x $c] [row_y [lindex $used 0]] [column_x $c] [row_y [lindex $used end]]
}
for {set c 0} {$c < $columns} {incr c} {
    foreach r {14 15} {
        if {$role($c,$r) eq "spare"} { wire metal6 2.0 [column_x $c] [row_y $r] [column_x $c] [row_y 16] }
    }
    foreach r {0 1} {
        if {$role($c,$r) eq "spare"} { wire metal6 2.0 [column_x $c] [row_y $r] [column_x $c] [row_y -1] }
    }
}

# fixed columns: bottom plates bridged into the dummy rows
foreach c {0 2 4 23 25 27 1 3 13 14 24 26} {
    for {set r -1} {$r < $rows} {incr r} {
        bridge metal5 [column_x $c] [row_y $r] [column_x $c] [row_y [expr {$r + 1}]]
    }
}

# Dummy ring and middle column, both plates tied throughout. The middle column gives bank B's
# inner columns the same dummy beside them that bank A's outer columns have.
for {set p -1} {$p <= $columns} {incr p} {
    foreach r {-1 16} {
        set x1 [site_x $p]
        set x2 [site_x [expr {$p + 1}]]
        bridge metal5 $x1 [row_y $r] $x2 [row_y $r]
        wire metal6 2.0 $x1 [row_y $r] $x2 [row_y $r]
    }
}
foreach p $dummy_sites {
    set x [site_x $p]
    for {set r -1} {$r < $rows} {incr r} {
        bridge metal5 $x [row_y $r] $x [row_y [expr {$r + 1}]]
        wire metal6 2.0 $x [row_y $r] $x [row_y [expr {$r + 1}]]
    }
}

# Each corner dummy ties its top plate to its bottom plate through a TopVia1 1.3 um clear of its
# Vmim, and its bottom plate to the band's VSS line.
foreach {c r band} {-1 -1 A 28 -1 A -1 16 B 28 16 B} {
    set s [expr {$band eq "A" ? -1 : 1}]
    set x [column_x $c]
    set y [row_y $r]
    rect metal6 [expr {$x - 0.95}] [expr {$y + $s * 3.0}] [expr {$x + 0.95}] [expr {$y + $s * 5.55}]
    rect metal5 [expr {$x - 0.5}] [expr {$y + $s * 3.9}] [expr {$x + 0.5}] [expr {$y + $s * 7.4}]
    via via5 $x [expr {$y + $s * 4.9}] 0.62
    via via4 $x [expr {$y + $s * 7.1}]
    drop $band VSS $x [expr {$y + $s * 7.1}] m4
}

# ramp nodes: TopMetal2 along row 0 for va and row 15 for vb, down to the bands beside the middle
foreach r {0 15} {
    rect metal7 [expr {[column_x 0] - 1.0}] [expr {[row_y $r] - 1.0}] \
        [expr {[column_x 27] + 1.0}] [expr {[row_y $r] + 1.0}]
}
for {set c 0} {$c < $columns} {incr c} {
    set r [expr {[bank_of $c] eq "A" ? 0 : 15}]
    via via6 [column_x $c] [row_y $r] 1.9
}
drop A va $middle_x [row_y 0] top
drop B vb $middle_x [row_y 15] top

# ---- Tracks ---------------------------------------------------------------------------------

# from a band's track up or down to a TopMetal2 line at y
proc stack {x ty y} {
    set s [expr {$y > $ty ? 1 : -1}]
    via via3 $x $ty
    wire metal4 0.3 $x $ty $x [expr {$ty + $s * 0.6}]
    via via4 $x [expr {$ty + $s * 0.6}]
    rect metal5 [expr {$x - 0.31}] [expr {$ty + $s * 0.45}] [expr {$x + 0.31}] [expr {$ty + $s * 1.71}]
    via via5 $x [expr {$ty + $s * 1.4}] 0.62
    rect metal6 [expr {$x - 0.95}] [expr {$ty + $s * 0.77}] [expr {$x + 0.95}] [expr {$ty + $s * 3.95}]
    via via6 $x [expr {$ty + $s * 3.0}] 1.9
    rect metal7 [expr {$x - 1.0}] [expr {$ty + $s * 2.0}] [expr {$x + 1.0}] $y
}

foreach name $bands {
    set spans {}
    foreach net [lsort -unique [lmap entry $drops($name) {lindex $entry 0}]] {
        set track_y [dict get $tracks($name) $net]
        set xs [lmap entry $drops($name) {
            if {[lindex $entry 0] ne $net} continue
            lindex $entry 1
        }]
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via via3 $spine($net) $track_y
            set spine_low($net) [expr {min($spine_low($net), $track_y)}]
            set spine_high($net) [expr {max($spine_high($net), $track_y)}]
        }
        # at least 0.6 um long, for the Metal3 minimum area
        set low [tcl::mathfunc::min {*}$xs]
        set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.3)}]
        foreach {other other_low other_high} [dict get [dict merge [dict create $track_y {}] $spans] $track_y] {
            if {$low < $other_high + 0.6 && $other_low < $high + 0.6} {
                error "band $name: $net and $other meet on one track"
            }
        }
        dict lappend spans $track_y $net $low $high
        wire metal3 0.3 $low $track_y $high $track_y
        # a label between the two leftmost drops, clear of their vias
        set sorted [lsort -real -unique $xs]
        if {[llength $sorted] > 1} {
            set label_x [expr {([lindex $sorted 0] + [lindex $sorted 1]) / 2.0}]
        } else {
            set label_x [expr {$low + 0.2}]
        }
        if {![info exists label_at($net)]} { set label_at($net) [list $label_x $track_y] }
    }
    foreach entry $drops($name) {
        lassign $entry net x y kind
        set track_y [dict get $tracks($name) $net]
        switch -- $kind {
            m1 { via via1 $x $y; wire metal2 0.2 $x $y $x $track_y; via via2 $x $track_y }
            m2 { wire metal2 0.2 $x $y $x $track_y; via via2 $x $track_y }
            m4 { wire metal4 0.3 $x $y $x $track_y; via via3 $x $track_y }
            top { stack $x $track_y $y }
            reach {}
        }
    }
}

# ---- Ring and spines ------------------------------------------------------------------------

# substrate ties, 0.3 um of p+ with its contacts and Metal1
proc tap_ring {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x2 [expr {$y1 + 0.3}]  $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + 0.3}] $y2  [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect psd $ax $ay $bx $by
        rect metal1 $ax $ay $bx $by
        rect psc [expr {$ax + 0.07}] [expr {$ay + 0.07}] [expr {$bx - 0.07}] [expr {$by - 0.07}]
    }
}

select top cell
lassign [box values] left bottom right top
set left [expr {$left - $ring_gap}]
set bottom [expr {$bottom - $ring_gap}]
tap_ring $left $bottom [expr {$right + $ring_gap}] [expr {$top + $ring_gap}]

# VSS spine down to the ring
set x $spine(VSS)
set spine_low(VSS) [expr {$bottom + 1.15}]
via via1 $x [expr {$bottom + 0.15}]
wire metal2 0.3 $x [expr {$bottom + 0.15}] $x [expr {$bottom + 0.65}]
via via2 $x [expr {$bottom + 0.65}]
wire metal3 0.3 $x [expr {$bottom + 0.65}] $x [expr {$bottom + 1.15}]
via via3 $x [expr {$bottom + 1.15}]

foreach net $spine_nets {
    wire metal4 0.3 $spine($net) $spine_low($net) $spine($net) $spine_high($net)
}

foreach entry $vias {
    lassign $entry type x y size
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---- Labels and output ----------------------------------------------------------------------

# the ports, then the inner nets that benches probe
foreach net {VDD VSS ich ph phb rst trim_hv6 trim_hv5 trim_hv4 trim_hv3 trim_hv2 trim_hv1 trim_hv0
             va vb clampa clampb} {
    lassign $label_at($net) x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
}

select top cell
file mkdir build/layout
gds write build/layout/gs_cap.gds
quit -noprompt
