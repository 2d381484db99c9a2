# gs_igen, drawn from the kit's device generators and its own npn13G2 cell

drc off
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
cellname create gs_igen
load gs_igen

# Every device sits in a row above its band, where each net of the row has one Metal3 track.
# Terminals drop to their tracks on Metal2. A net found in more than one band climbs a Metal4
# spine, and the spines run between the resistor array and the MOS rows, under the MIM plates.
set track_pitch 0.8
set spine_pitch 1.0
set ring_gap 2.0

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
    load $cell
    select top cell
    set box [box values]
    load gs_igen
    return $box
}

proc pin {cell name} {
    load $cell
    select top cell
    findlabel $name
    set point [lrange [box values] 0 1]
    load gs_igen
    return $point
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

set bands {}
set right_edge 0

proc band {name y nets} {
    set index 0
    foreach net $nets {
        dict set ::tracks($name) $net [expr {$y + 0.4 + $::track_pitch * $index}]
        incr index
    }
    lappend ::bands $name
    set ::drops($name) {}
    return [expr {$y + $::track_pitch * $index}]
}

# a Metal2 drop from (x, y) to the net's track in the band; a terminal on Metal1 asks for a via1
proc drop {band net x y {via1 0}} {
    if {$net eq ""} return
    if {![dict exists $::tracks($band) $net]} { error "band $band has no track for $net" }
    lappend ::drops($band) [list $net $x $y]
    if {$via1} { via via1 $x $y }
}

# ---- MOS rows -------------------------------------------------------------------------------

# A row entry is a generator, a name, its sizes and the nets of its terminals (B only for a
# device with a well of its own; the others take their bulk from the row's rail).
proc row_nets {entries rail} {
    set nets [list $rail]
    foreach entry $entries {
        lassign $entry kind name sizes terminals
        foreach {terminal net} $terminals { lappend nets $net }
    }
    lsort -unique [lsearch -all -inline -not -exact $nets {}]
}

# The generator sets its guard ring by the thin-oxide rules, which leaves the hv gates short
# of pSD.i1 and pSD.j1. A diff_gate_space of 0.35 um moves the ring out to the 0.4 um they need.
proc mos_row {band x y rail entries} {
    set rail_y [expr {$y + 0.8}]
    set base [expr {$y + 1.6}]
    set top $base
    set start $x
    drop $band $rail [expr {$x - 0.8}] $rail_y 1
    foreach entry $entries {
        lassign $entry kind name sizes terminals
        if {$kind eq "gap"} {
            set x [expr {$x + $sizes}]
            continue
        }
        if {$kind eq "npn"} {
            lassign [npn_array $band $x $base $rail_y $terminals] width height
        } else {
            set cell [device $kind {*}$sizes topc 1 botc 0 guard 1 diff_gate_space 0.35]
            set box [outline $cell]
            lassign [place $cell $x $base] shift_x shift_y
            foreach {terminal net} $terminals {
                if {$terminal eq "B"} continue
                lassign [pin $cell $terminal] px py
                drop $band $net [expr {$px + $shift_x}] [expr {$py + $shift_y}]
            }
            # guard ring corner: the well's margin plus half the ring
            set margin [expr {$kind eq "sg13_hv_pmos" ? 0.77 : 0.46}]
            set corner_x [expr {$x + $margin}]
            set corner_y [expr {$base + $margin}]
            if {[dict exists $terminals B]} {
                rect metal1 [expr {$corner_x - 0.15}] [expr {$corner_y - 0.15}] \
                    [expr {$corner_x + 0.15}] [expr {$corner_y + 0.15}]
                drop $band [dict get $terminals B] $corner_x $corner_y 1
            } else {
                wire metal1 0.3 $corner_x $corner_y $corner_x $rail_y
            }
            set width [expr {[lindex $box 2] - [lindex $box 0]}]
            set height [expr {[lindex $box 3] - [lindex $box 1]}]
        }
        set top [expr {max($top, $base + $height)}]
        set x [expr {$x + $width + 1.0}]
    }
    wire metal1 0.5 [expr {$start - 1.2}] $rail_y [expr {$x - 1.0}] $rail_y
    set ::right_edge [expr {max($::right_edge, $x)}]
    return $top
}

# ---- npn array ------------------------------------------------------------------------------

# Q1 in the middle, the eight Q2 units around it, in a ring of substrate ties. Each unit's
# collector and base are strapped on Metal1 at its right, and its emitter leaves on Metal2 at
# its left. The higher a unit, the further out its drops lie, so that they pass the units below.
proc npn_array {band x y rail_y nets} {
    set pitch_x 6.6
    set pitch_y 7.0
    set box [outline npn13G2]
    set first_x [expr {$x + 1.35 + 3.35}]
    set first_y [expr {$y + 1.35 + 3.33}]
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set cx [expr {$first_x + $pitch_x * $column}]
            set cy [expr {$first_y + $pitch_y * $row}]
            place npn13G2 [expr {$cx + [lindex $box 0]}] [expr {$cy + [lindex $box 1]}]
            set net [dict get $nets [expr {$row == 1 && $column == 1 ? "Q1" : "Q2"}]]
            set reach [expr {1.5 + 0.6 * $row}]
            set xb [expr {$cx + $reach}]
            set xe [expr {$cx - $reach}]
            rect metal1 [expr {$cx + 0.6}] [expr {$cy - 1.26}] [expr {$cx + 0.9}] [expr {$cy + 1.25}]
            rect metal1 [expr {$cx + 0.6}] [expr {$cy - 1.29}] [expr {$xb + 0.15}] [expr {$cy - 0.99}]
            drop $band $net $xb [expr {$cy - 1.14}] 1
            rect metal2 [expr {$xe - 0.15}] [expr {$cy - 0.15}] [expr {$cx - 0.6}] [expr {$cy + 0.15}]
            drop $band [dict get $nets E] $xe $cy
        }
    }
    set x2 [expr {$first_x + 2 * $pitch_x + 3.35 + 1.35}]
    set y2 [expr {$first_y + 2 * $pitch_y + 3.78 + 1.35}]
    tap_ring $x $y $x2 $y2
    wire metal1 0.3 [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 0.15}] $rail_y
    list [expr {$x2 - $x}] [expr {$y2 - $y}]
}

# substrate ties, 0.3 um of p+ with its contacts and Metal1
proc tap_ring {x1 y1 x2 y2} {
    foreach {ax ay bx by} [list $x1 $y1 $x2 [expr {$y1 + 0.3}]  $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + 0.3}] $y2  [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect psd $ax $ay $bx $by
        rect metal1 $ax $ay $bx $by
        rect psc [expr {$ax + 0.07}] [expr {$ay + 0.07}] [expr {$bx - 0.07}] [expr {$by - 0.07}]
    }
}

# ---- Resistor array -------------------------------------------------------------------------

# R_C and R_P share one array of rppd units with a dummy at each end, numbered from the right so
# that rc and pb end next to the spines. The series links alternate between the heads. R_C's run
# on Metal2 nearest the heads and R_P's one level further out, so that each crosses the other's
# Metal1 risers without touching them.
set rp_slots {4 12 19 28 35 43}
set slots 48

proc chain {first prefix count last {taps {}}} {
    set nodes [list $first]
    for {set i 1} {$i < $count} {incr i} { lappend nodes $prefix$i }
    lappend nodes $last
    foreach {index name} $taps { lset nodes $index $name }
    return $nodes
}

proc resistor_array {band x y} {
    set cell [device rppd w 1 l 174 bar 0 guard 0 vias 0]
    set box [outline $cell]
    lassign [pin $cell R2] bottom_x bottom_y
    lassign [pin $cell R1] top_x top_y
    set head_bottom [expr {$y + 2.6}]
    set head_top [expr {$head_bottom - $bottom_y + $top_y}]
    set unit_y [expr {$head_bottom - $bottom_y + [lindex $box 1]}]
    set level(1) [expr {$head_bottom - 1.0}]
    set level(2) [expr {$head_bottom - 1.8}]
    set level(3) [expr {$head_bottom - 2.6}]
    set top_level(1) [expr {$head_top + 1.0}]
    set top_level(2) [expr {$head_top + 1.8}]

    set rc_slots {}
    for {set slot 1} {$slot < $::slots - 1} {incr slot} {
        if {$slot ni $::rp_slots} { lappend rc_slots $slot }
    }
    for {set slot 0} {$slot < $::slots} {incr slot} {
        set xc($slot) [expr {$x + 1.0 + 2.0 * ($::slots - 1 - $slot)}]
        place $cell [expr {$xc($slot) + [lindex $box 0]}] $unit_y
    }

    # dummies, both heads on VSS
    foreach slot [list 0 [expr {$::slots - 1}]] side {1.0 -1.0} {
        set xd $xc($slot)
        set xo [expr {$xd + $side}]
        wire metal1 0.3 $xd $head_top $xo $head_top
        wire metal1 0.3 $xo $head_top $xo $level(3)
        wire metal1 0.3 $xo $level(3) $xd $level(3)
        wire metal1 0.3 $xd $head_bottom $xd $level(3)
        drop $band VSS $xd $level(3) 1
    }

    # unit i lies between node i-1 and node i, and odd units start at the bottom
    set rc [chain rc rc 40 VSS {10 vth}]
    set rp [chain pb rp 6 qb]
    foreach nodes [list $rc $rp] chain_slots [list $rc_slots $::rp_slots] lane {1 2} {
        set count [llength $chain_slots]
        for {set node 1} {$node < $count} {incr node} {
            set a $xc([lindex $chain_slots [expr {$node - 1}]])
            set b $xc([lindex $chain_slots $node])
            if {$node % 2} {
                set head $head_top
                set yl $top_level($lane)
            } else {
                set head $head_bottom
                set yl $level($lane)
            }
            wire metal1 0.3 $a $head $a $yl
            wire metal1 0.3 $b $head $b $yl
            wire metal2 0.3 $a $yl $b $yl
            via via1 $a $yl
            via via1 $b $yl
            if {[lindex $nodes $node] eq "vth"} {
                set xv [expr {$a + ($b > $a ? 1.0 : -1.0)}]
                via via1 $xv $yl
                wire metal1 0.3 $xv $yl $xv $level(3)
                drop $band vth $xv $level(3) 1
            }
        }
        foreach end [list 0 $count] slot [list [lindex $chain_slots 0] [lindex $chain_slots end]] {
            wire metal1 0.3 $xc($slot) $head_bottom $xc($slot) $level(3)
            drop $band [lindex $nodes $end] $xc($slot) $level(3) 1
        }
    }
    return [expr {$top_level(2) + 0.5}]
}

# ---- MIM capacitors -------------------------------------------------------------------------

# The top plate leaves on TopMetal1 to a Metal5 island over its net's spine, and the bottom
# plate takes a via4 from its own spine.
proc mim {w l x y top bottom} {
    set cell [device cap_cmim w $w l $l]
    set box [outline $cell]
    place $cell $x $y
    set island [expr {$y + [lindex $box 3] - [lindex $box 1] + 2.0}]
    set xt $::spine($top)
    set xb $::spine($bottom)
    rect metal6 [expr {$xt - 0.9}] [expr {$y + 2.0}] [expr {$xt + 0.9}] [expr {$island + 2.8}]
    rect metal5 [expr {$xt - 0.9}] $island [expr {$xt + 0.9}] [expr {$island + 3.0}]
    via via5 $xt [expr {$island + 2.0}] 0.62
    via via4 $xt [expr {$island + 0.4}]
    via via4 $xb [expr {$y + 1.0}]
    foreach net [list $top $bottom] yv [list [expr {$island + 0.4}] [expr {$y + 1.0}]] {
        set ::spine_low($net) [expr {min($::spine_low($net), $yv)}]
        set ::spine_high($net) [expr {max($::spine_high($net), $yv)}]
    }
    return [expr {$island + 4.0}]
}

# ---- Devices --------------------------------------------------------------------------------

# The loop mirror, its cascodes and MN1/MN2 are interleaved A B B A, with a dummy at each end.
# A dummy has every terminal on its row's supply.
# MP1 is drawn as 2 fingers (MP1a, MP1b), each w=2u l=4u.
set mp {w 2 l 4}
set mc {w 4 l 2}
set mn {w 20 l 8}
set pdummy {D VDD S VDD G VDD}
set ndummy {D VSS S VSS G VSS}

set nmos1 [list \
    [list sg13_hv_nmos MNd1 $mn $ndummy] \
    [list sg13_hv_nmos MN1a $mn {D vgn G vgn S qa}] \
    [list sg13_hv_nmos MN2a $mn {D vgp G vgn S pb}] \
    [list sg13_hv_nmos MN2b $mn {D vgp G vgn S pb}] \
    [list sg13_hv_nmos MN1b $mn {D vgn G vgn S qa}] \
    [list sg13_hv_nmos MNd2 $mn $ndummy] \
    [list sg13_hv_nmos MN3a {w 17.5 l 4} {D vgc G vgn S rc}] \
    [list sg13_hv_nmos MN3b {w 17.5 l 4} {D vgc G vgn S rc}] \
    [list sg13_hv_nmos MNB {w 1 l 10} {D vbn G vbn S VSS}] \
    [list sg13_hv_nmos MO1 {w 1 l 10} {D ibc1 G vbn S VSS}] \
    [list sg13_hv_nmos MO2 {w 1 l 10} {D ibc2 G vbn S VSS}] \
    [list sg13_hv_nmos MV {w 1 l 10} {D vcp G vbn S VSS}] \
    [list sg13_hv_nmos MS1 {w 0.5 l 4} {D vgp G kick S VSS}] \
    [list sg13_hv_nmos MS2 {w 0.5 l 4} {D vcp G kick S VSS}] \
    [list sg13_hv_nmos ND1 {w 0.5 l 1} {D vgn G enb_hv S VSS}] \
    [list sg13_hv_nmos ND2 {w 0.5 l 1} {D vbn G enb_hv S VSS}] \
]

set nmos2 [list \
    [list npn Q {} {Q1 qa Q2 qb E VSS}] \
    [list sg13_hv_nmos IN0 {w 0.5 l 0.5} {D tcb0 G tc_hv0 S VSS}] \
    [list sg13_hv_nmos IN1 {w 0.5 l 0.5} {D tcb1 G tc_hv1 S VSS}] \
    [list sg13_hv_nmos IN2 {w 0.5 l 0.5} {D tcb2 G tc_hv2 S VSS}] \
    [list sg13_hv_nmos MSR {w 0.5 l 2} {D ready G enb_hv S VSS}] \
    [list sg13_hv_nmos NN1 {w 0.5 l 2} {D kick G ready S VSS}] \
    [list sg13_hv_nmos NN2 {w 0.5 l 2} {D kick G enb_hv S VSS}] \
]

set pmos1 [list \
    [list sg13_hv_pmos MPd1 $mp $pdummy] \
    [list sg13_hv_pmos MP1a $mp {D sp1 G vgp S VDD}] \
    [list sg13_hv_pmos MP2a $mp {D sp2 G vgp S VDD}] \
    [list sg13_hv_pmos MP2b $mp {D sp2 G vgp S VDD}] \
    [list sg13_hv_pmos MP1b $mp {D sp1 G vgp S VDD}] \
    [list sg13_hv_pmos MPd2 $mp $pdummy] \
    [list sg13_hv_pmos MPB {w 4 l 4} {D spb G vgp S VDD}] \
    [list sg13_hv_pmos MD1 {w 4 l 4} {D vd1 G vd1 S VDD}] \
    [list sg13_hv_pmos MG {w 2 l 4} {D ibgs G vgp S VDD}] \
    [list sg13_hv_pmos MCd1 $mc $pdummy] \
    [list sg13_hv_pmos MC1a $mc {D vgn G vcp S sp1}] \
    [list sg13_hv_pmos MC2a $mc {D vgp G vcp S sp2}] \
    [list sg13_hv_pmos MC2b $mc {D vgp G vcp S sp2}] \
    [list sg13_hv_pmos MC1b $mc {D vgn G vcp S sp1}] \
    [list sg13_hv_pmos MCd2 $mc $pdummy] \
    [list sg13_hv_pmos MCB {w 8 l 2} {D vbn G vcp S spb}] \
    [list sg13_hv_pmos MCC {w 2 l 2} {D vgc G vcp S sdc}] \
    [list sg13_hv_pmos MCO {w 2 l 2} {D mid G vcp S sum}] \
    [list sg13_hv_pmos MCV {w 2 l 2} {D ich G vbn S mid}] \
]

# MD2 has a well of its own on vd1, set apart from the VDD wells.
set pmos2 [list \
    [list sg13_hv_pmos MDCa {w 12 l 12} {D sdc G vgc S VDD}] \
    [list sg13_hv_pmos MOCa {w 12 l 12} {D sum G vgc S VDD}] \
    [list sg13_hv_pmos MOCb {w 12 l 12} {D sum G vgc S VDD}] \
    [list sg13_hv_pmos MDCb {w 12 l 12} {D sdc G vgc S VDD}] \
    [list sg13_hv_pmos MSC {w 0.5 l 8} {D ready G vgp S VDD}] \
    [list sg13_hv_pmos NP1 {w 0.5 l 2} {D nor1 G ready S VDD}] \
    [list sg13_hv_pmos NP2 {w 0.5 l 2} {D kick G enb_hv S nor1}] \
    [list sg13_hv_pmos PD1 {w 0.5 l 1} {D vgp G en_hv S VDD}] \
    [list sg13_hv_pmos PD2 {w 0.5 l 1} {D vgc G en_hv S VDD}] \
    [list sg13_hv_pmos PD3 {w 0.5 l 1} {D vcp G en_hv S VDD}] \
    [list sg13_hv_pmos S0 {w 0.5 l 1} {D sum G tcb0 S l0}] \
    [list sg13_hv_pmos S1 {w 0.5 l 1} {D sum G tcb1 S l1}] \
    [list sg13_hv_pmos S2 {w 0.5 l 1} {D sum G tcb2 S l2}] \
    [list sg13_hv_pmos IP0 {w 0.5 l 0.5} {D tcb0 G tc_hv0 S VDD}] \
    [list sg13_hv_pmos IP1 {w 0.5 l 0.5} {D tcb1 G tc_hv1 S VDD}] \
    [list sg13_hv_pmos IP2 {w 0.5 l 0.5} {D tcb2 G tc_hv2 S VDD}] \
    [list sg13_hv_pmos MGS {w 1 l 0.5} {D ibg G kick S ibgs}] \
    [list gap {} 3.0 {}] \
    [list sg13_hv_pmos MD2 {w 24 l 1} {D vcp G vcp S vd1 B vd1}] \
]

set pmos3 [list \
    [list sg13_hv_pmos L0 {w 0.5 l 34} {D l0 G vgp S VDD}] \
    [list sg13_hv_pmos L1a {w 0.5 l 34} {D l1 G vgp S VDD}] \
    [list sg13_hv_pmos L1b {w 0.5 l 34} {D l1 G vgp S VDD}] \
]

set pmos4 [list \
    [list sg13_hv_pmos L2a {w 0.5 l 34} {D l2 G vgp S VDD}] \
    [list sg13_hv_pmos L2b {w 0.5 l 34} {D l2 G vgp S VDD}] \
    [list sg13_hv_pmos L2c {w 0.5 l 34} {D l2 G vgp S VDD}] \
    [list sg13_hv_pmos L2d {w 0.5 l 34} {D l2 G vgp S VDD}] \
]

# ---- Floorplan ------------------------------------------------------------------------------

# bands from the bottom, with their rows' supplies
set plan [list res {VSS pb qb rc vth}]
foreach {name rail} {nmos1 VSS nmos2 VSS pmos1 VDD pmos2 VDD pmos3 VDD pmos4 VDD} {
    lappend plan $name [row_nets [set $name] $rail]
    set rail_of($name) $rail
}

# spines, the capacitors' nets first so that they lie under the plates
set spine_nets {VSS VDD vth vgp ready}
foreach {name nets} $plan { foreach net $nets { incr bands_of($net) } }
foreach net [lsort [array names bands_of]] {
    if {$bands_of($net) > 1 && $net ni $spine_nets} { lappend spine_nets $net }
}
set array_x [expr {$ring_gap + 1.0}]
set spine_x [expr {$array_x + 2.0 * $slots + 2.0}]
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x + 0.5 + $spine_pitch * $index}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr index
}
set row_x [expr {$spine_x + max($spine_pitch * $index, 28.0) + 3.0}]

# resistor array over the bottom band, MOS rows to the right of the spines
set y [band res [expr {$ring_gap + 0.5}] [dict get $plan res]]
set array_top [resistor_array res $array_x [expr {$y + 0.6}]]
foreach name {nmos1 nmos2 pmos1 pmos2 pmos3 pmos4} {
    set top [band $name $y [dict get $plan $name]]
    set y [expr {[mos_row $name $row_x $top $rail_of($name) [set $name]] + 1.0}]
}

# ---- Tracks ---------------------------------------------------------------------------------

foreach name $bands {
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
        lassign $entry net x y0
        set track_y [dict get $tracks($name) $net]
        wire metal2 0.2 $x $y0 $x $track_y
        via via2 $x $track_y
    }
}

# ---- Capacitors, ring and spines ------------------------------------------------------------

set cap_y [expr {$ring_gap + 12.0}]
set cap_y [mim 26 26 $spine_x $cap_y vth VSS]
set cap_y [mim 18 18 $spine_x $cap_y VDD vgp]
set cap_y [mim 8 8 $spine_x $cap_y ready VSS]

set right [expr {$right_edge + $ring_gap}]
set top [expr {max($y, $array_top, $cap_y) + $ring_gap}]
tap_ring 0 0 $right $top

# VSS spine down to the ring
set x $spine(VSS)
set spine_low(VSS) 1.15
via via1 $x 0.15
wire metal2 0.3 $x 0.15 $x 0.65
via via2 $x 0.65
wire metal3 0.3 $x 0.65 $x 1.15
via via3 $x 1.15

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
foreach net {VDD VSS en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth
             vgp sp1 vgn vcp qa qb pb rc kick} {
    lassign $label_at($net) x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c metal3
}

select top cell
file mkdir build/layout
gds write build/layout/gs_igen.gds
quit -noprompt
