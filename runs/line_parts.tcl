# Splits gumsleep's period change from VDD 3.0 to 3.6 V by cause, written as Markdown on stdout.
# usage: tclsh runs/line_parts.tcl ?JOBS? > runs/line_parts.md   (make line-parts)
# JOBS runs go at a time, 2 by default, each on one ngspice thread.

set jobs 2
if {[llength $argv] > 1 || ([llength $argv] == 1
        && (![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 1))} {
    puts stderr "usage: tclsh runs/line_parts.tcl ?JOBS?"
    exit 2
}
if {[llength $argv] == 1} { set jobs [lindex $argv 0] }
cd [file dirname [file dirname [file normalize [info script]]]]
source benches/clockmeas.tcl

set config runs/line_parts.toml
set corners {tt 1.2 ff_27 1.32 sf_27 1.2}
set supplies {3.0 3.6}
set root build/line/parts

proc fail {message} {
    puts stderr "line_parts: $message"
    exit 1
}

proc first_after {times after} {
    foreach t $times { if {$t > $after} { return $t } }
    fail "no edge after [format %.3f [expr {$after * 1e6}]] us"
}

proc last_before {times before} {
    set found ""
    foreach t $times { if {$t < $before} { set found $t } }
    if {$found eq ""} { fail "no edge before [format %.3f [expr {$before * 1e6}]] us" }
    return $found
}

# logarithmic mean, so that L(a, b) (ln b - ln a) is exactly b - a
proc log_mean {a b} {
    if {$a == $b} { return $a }
    return [expr {($b - $a) / log($b / $a)}]
}

# ---- One run ----------------------------------------------------------------------------------

set device(ich) @n.xdut.xigen.xmcv.nsg13_hv_pmos\[ide\]
set device(is3) @n.xdut.xigen.xmn3.nsg13_hv_nmos\[ise\]
set device(avl_mn3) @n.xdut.xigen.xmn3.nsg13_hv_nmos\[iavl\]
set device(avl_mcc) @n.xdut.xigen.xmcc.nsg13_hv_pmos\[iavl\]
set device(mdc) @n.xdut.xigen.xmdc.nsg13_hv_pmos\[ide\]
set device(moc) @n.xdut.xigen.xmoc.nsg13_hv_pmos\[ide\]
set device(avl_mco) @n.xdut.xigen.xmco.nsg13_hv_pmos\[iavl\]
set device(avl_mcv) @n.xdut.xigen.xmcv.nsg13_hv_pmos\[iavl\]
set device(mp2) @n.xdut.xigen.xmp2.nsg13_hv_pmos\[ide\]

# Each bank's half of the last CLK period but one, as a dict of times, levels, charges and mean
# currents. The ramp runs from the clamp letting go (its gate at 10 % of VDD) to the crossing of
# vth, and the swap from the comparator output to the other bank's clamp letting go.
proc measure_run {path vdd vddl} {
    global device
    set table [clockmeas::read_table $path]
    set time [clockmeas::column $table time]
    set rises [clockmeas::crossings $time [clockmeas::column $table v(clk)] [expr {$vddl / 2.0}] rise]
    if {[llength $rises] < 5} { fail "$path: only [llength $rises] CLK rises" }
    set from [lindex $rises end-2]
    set to [lindex $rises end-1]
    set middle [expr {$vdd / 2.0}]
    set vth [clockmeas::column $table v(xdut.vth)]
    set legs [lrepeat [llength $time] 0.0]
    foreach switch {xs0 xs1 xs2} {
        set legs [lmap sum $legs value [clockmeas::column $table @n.xdut.xigen.$switch.nsg13_hv_pmos\[ide\]] {
            expr {$sum + abs($value)}
        }]
    }
    dict set table legs $legs
    foreach bank {a b} {
        set releases($bank) [clockmeas::crossings $time [clockmeas::column $table v(xdut.xcap.clamp$bank)] \
                [expr {0.1 * $vdd}] fall]
    }

    set result [dict create period [expr {$to - $from}]]
    # Every edge is the first of its kind after the crossing: at VDD/2 some come before the one
    # that drives them, since the next gate trips lower.
    foreach bank {a b} other {b a} q_edge {rise fall} drive {phn phbn} {
        set ramp [clockmeas::column $table v(xdut.v$bank)]
        set difference [lmap v $ramp t $vth {expr {$v - $t}}]
        set inside {}
        foreach t [clockmeas::crossings $time $difference 0.0 rise] {
            if {$t > $from && $t <= $to} { lappend inside $t }
        }
        if {[llength $inside] != 1} { fail "$path: bank $bank crosses vth [llength $inside] times in the period" }
        set crossing [lindex $inside 0]
        set release [last_before $releases($bank) $crossing]
        set duration [expr {$crossing - $release}]

        # ramp, charges and mean currents
        set half [dict create ramp $duration level [clockmeas::at $time $vth $crossing] \
                start [clockmeas::at $time $ramp $release]]
        foreach name {charge comparator clamp} column [list i(v.xdut.vich) i(v.xdut.vinp$bank) \
                @n.xdut.xcap.xmk$bank.nsg13_hv_nmos\[ide\]] {
            dict set half $name [expr {[clockmeas::mean $time [clockmeas::column $table $column] $release $crossing] * $duration}]
        }
        foreach name {ich is3 avl_mn3 avl_mcc mdc moc avl_mco avl_mcv mp2} {
            dict set half $name [expr {abs([clockmeas::mean $time [clockmeas::column $table $device($name)] $release $crossing])}]
        }
        dict set half legs [clockmeas::mean $time [dict get $table legs] $release $crossing]
        set bias [clockmeas::column $table @n.xdut.xigen.[expr {$bank eq "a" ? "xmo1" : "xmo2"}].nsg13_hv_nmos\[ide\]]
        dict set half ibc [expr {abs([clockmeas::mean $time $bias $release $crossing])}]

        # comparator
        set stage [first_after [clockmeas::crossings $time [clockmeas::column $table v(xdut.xcomp$bank.o3)] $middle rise] $crossing]
        set output [first_after [clockmeas::crossings $time [clockmeas::column $table v(xdut.c$bank)] $middle rise] $crossing]
        dict set half amplifier [expr {$stage - $crossing}]
        dict set half buffer [expr {$output - $stage}]

        # swap to the other bank's ramp
        set latch [first_after [clockmeas::crossings $time [clockmeas::column $table v(xdut.xlatch.q)] $middle $q_edge] $crossing]
        set delayed [first_after [clockmeas::crossings $time [clockmeas::column $table v(xdut.xlatch.qd)] $middle $q_edge] $crossing]
        set driven [first_after [clockmeas::crossings $time [clockmeas::column $table v(xdut.xcap.$drive)] $middle rise] $crossing]
        set next [first_after $releases($other) $crossing]
        dict set half latch [expr {$latch - $output}]
        dict set half qd [expr {$delayed - $latch}]
        dict set half drive [expr {$driven - $delayed}]
        dict set half fall [expr {$next - $driven}]
        dict set result $bank $half
    }
    return $result
}

# ---- Split ------------------------------------------------------------------------------------

# Parts of the period change from low to high, each in percent of the low period, as a dict.
#
# A ramp lasts Q / I, the charge that the I_ch ammeter passes from the release to the crossing
# over its mean current. So ln ramp = ln (vth / I_S3) + ln (Q / vth) - ln (I / I_S3) exactly, and
# I_S3, MN3's source current, divides out. Q is the comparator input's charge, the clamp's
# conduction after the release, and the bank's C (vth - v0) from its voltage v0 at the release.
# I / I_S3 is split to first order through
#   I_ch = M I_MDC + I_legs + avl(MCO) + avl(MCV),  I_MDC = I_S3 + avl(MN3) - avl(MCC),
# where M = I_MOC / I_MDC is the CTAT mirror's ratio and I_legs = (I_legs / I_P) I_P.
proc split_change {low high} {
    set period [dict get $low period]
    set parts [dict create]
    foreach name {tap comparator clamp start bank ip share legs avl_mn3 avl_mcc avl_out mirror lost
            linear amplifier buffer latch qd drive fall} {
        dict set parts $name 0.0
    }
    set scale [expr {100.0 / $period}]
    foreach bank {a b} {
        set one [dict get $low $bank]
        set two [dict get $high $bank]
        foreach name {ramp level start charge comparator clamp ich is3 avl_mn3 avl_mcc mdc moc avl_mco avl_mcv mp2 legs} {
            set x1($name) [dict get $one $name]
            set x2($name) [dict get $two $name]
            set xm($name) [expr {0.5 * ($x1($name) + $x2($name))}]
            set d($name) [expr {$x2($name) - $x1($name)}]
        }
        set weight [expr {$scale * [log_mean $x1(ramp) $x2(ramp)]}]

        # charge per volt of vth
        foreach k {1 2} values [list [array get x1] [array get x2]] {
            array set x $values
            set c($k) [expr {$x(charge) / $x(level)}]
            set c_comparator($k) [expr {$x(comparator) / $x(level)}]
            set c_clamp($k) [expr {$x(clamp) / $x(level)}]
            set fraction($k) [expr {1.0 - $x(start) / $x(level)}]
            set c_bank($k) [expr {($x(charge) - $x(comparator) - $x(clamp)) / $x(level) / $fraction($k)}]
            set current($k) [expr {$x(charge) / $x(ramp)}]
        }
        set cm [expr {0.5 * ($c(1) + $c(2))}]
        set charge [dict create \
            comparator [expr {($c_comparator(2) - $c_comparator(1)) / $cm}] \
            clamp [expr {($c_clamp(2) - $c_clamp(1)) / $cm}] \
            start [expr {0.5 * ($c_bank(1) + $c_bank(2)) * ($fraction(2) - $fraction(1)) / $cm}] \
            bank [expr {0.5 * ($fraction(1) + $fraction(2)) * ($c_bank(2) - $c_bank(1)) / $cm}]]

        # current against MN3's source current, with a rise counted against the ramp
        set m1 [expr {$x1(moc) / $x1(mdc)}]
        set m2 [expr {$x2(moc) / $x2(mdc)}]
        set m [expr {0.5 * ($m1 + $m2)}]
        set ich $xm(ich)
        set ln_is3 [expr {log($x2(is3) / $x1(is3))}]
        set causes [dict create \
            ip [expr {-$xm(legs) / $ich * log($x2(mp2) / $x1(mp2))}] \
            share [expr {-($m * $xm(is3) / $ich - 1.0) * $ln_is3}] \
            legs [expr {-$xm(legs) / $ich * log(($x2(legs) / $x2(mp2)) / ($x1(legs) / $x1(mp2)))}] \
            avl_mn3 [expr {-$m * $d(avl_mn3) / $ich}] \
            avl_mcc [expr {$m * $d(avl_mcc) / $ich}] \
            avl_out [expr {-($d(avl_mco) + $d(avl_mcv)) / $ich}] \
            mirror [expr {-$xm(mdc) * ($m2 - $m1) / $ich}] \
            lost [expr {-log(($current(2) / $x2(ich)) / ($current(1) / $x1(ich)))}]]

        set whole [expr {log($c(2) / $c(1)) - log(($current(2) / $x2(is3)) / ($current(1) / $x1(is3)))}]
        set sum 0.0
        dict for {name value} [dict merge $charge $causes] {
            dict set parts $name [expr {[dict get $parts $name] + $weight * $value}]
            set sum [expr {$sum + $value}]
        }
        dict set parts linear [expr {[dict get $parts linear] + $weight * ($whole - $sum)}]
        dict set parts tap [expr {[dict get $parts tap] + $weight * log(($x2(level) / $x2(is3)) / ($x1(level) / $x1(is3)))}]
        foreach name {amplifier buffer latch qd drive fall} {
            dict set parts $name [expr {[dict get $parts $name] + $scale * ([dict get $two $name] - [dict get $one $name])}]
        }
    }
    dict set parts period [expr {$scale * ([dict get $high period] - $period)}]
    return $parts
}

# sums and means of one run for the first table
proc summary {run} {
    set total [dict create period [dict get $run period]]
    foreach name {ramp amplifier buffer latch qd drive fall comparator clamp} {
        dict set total $name [expr {[dict get $run a $name] + [dict get $run b $name]}]
    }
    foreach name {level start mp2 ibc} {
        dict set total $name [expr {0.5 * ([dict get $run a $name] + [dict get $run b $name])}]
    }
    dict set total current [expr {([dict get $run a charge] + [dict get $run b charge])
            / ([dict get $run a ramp] + [dict get $run b ramp])}]
    dict set total tiles [expr {[dict get $total ramp] + [dict get $total amplifier] + [dict get $total buffer]
            + [dict get $total latch] + [dict get $total qd] + [dict get $total drive] + [dict get $total fall]}]
    return $total
}

# lines of the gumsleep subcircuit in a deck, continuations joined, comments and spacing dropped
proc top_lines {path} {
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        regsub -all {\s+} [string trim $line] " " line
        if {[string match -nocase ".subckt gumsleep *" $line]} { set inside 1 }
        if {$inside && $line ne "" && [string index $line 0] ne "*"} { lappend lines $line }
        if {[string match -nocase ".ends*" $line]} { set inside 0 }
    }
    return [lsort $lines]
}

# ---- Runs, JOBS at a time ---------------------------------------------------------------------

set metered {}
foreach line [top_lines benches/line_parts.sp] {
    if {[string match -nocase "v*" $line]} { continue }
    lappend metered [string map {ich_meter ich va_meter va vb_meter vb} $line]
}
if {[lsort $metered] ne [top_lines spice/gumsleep.sp]} {
    fail "the top level in benches/line_parts.sp differs from spice/gumsleep.sp beyond its ammeters"
}
if {[catch {exec signoff validate $config 2>@1} message]} { fail "signoff validate $config failed\n$message" }
file delete -force $root
set waiting {}
foreach {corner vddl} $corners { lappend waiting $corner }
set running 0

proc launch {} {
    global waiting running root config output
    set corner [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    set command [list signoff sim $config line_parts --corner $corner -j 1 --out $root/$corner]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set output($corner) ""
    fileevent $channel readable [list apply {{corner channel} {
        append ::output($corner) [read $channel]
        if {![eof $channel]} { return }
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} { set ::status($corner) $message } else { set ::status($corner) ok }
        incr ::running -1
    }} $corner $channel]
    incr running
}

while {[llength $waiting] > 0 || $running > 0} {
    while {[llength $waiting] > 0 && $running < $jobs} { launch }
    vwait running
}
foreach {corner vddl} $corners {
    if {$status($corner) ne "ok"} { fail "signoff sim at $corner failed: $status($corner)\n$output($corner)" }
}

foreach {corner vddl} $corners {
    foreach vdd $supplies {
        set run($corner,$vdd) [measure_run $root/$corner/spec/line_parts/$corner/parts_$vdd.txt $vdd $vddl]
        set total($corner,$vdd) [summary $run($corner,$vdd)]
        set tiles [dict get $total($corner,$vdd) tiles]
        if {abs($tiles / [dict get $total($corner,$vdd) period] - 1.0) > 0.002} {
            fail "$corner at $vdd V: the parts add up to [format %.4f [expr {$tiles * 1e6}]] us, not one period"
        }
    }
    set parts($corner) [split_change $run($corner,3.0) $run($corner,3.6)]
}

# ---- Record -----------------------------------------------------------------------------------

if {![regexp {\.param tc = (\d+)} [read [set pins [open benches/pins.inc]]] -> tc]} { error "benches/pins.inc sets no TC code" }
close $pins
set commit [exec git rev-parse --short HEAD]
set changed [lsort [lmap line [split [exec git status --porcelain -- spice] "\n"] {
    if {$line eq ""} { continue }
    string range $line 3 end
}]]
set tree "commit $commit"
if {[llength $changed] > 0} { append tree " with the working tree's [join $changed {, }]" }
set names {tt tt ff_27 ff sf_27 sf}

puts "# Parts of the period against VDD"
puts ""
puts "Generated by `runs/line_parts.tcl` (`make line-parts`) from `benches/line_parts.sp`, the line"
puts "bench's runs at 3.0 and 3.6 V with ammeters in I_ch and the comparator inputs and more nodes and"
puts "device currents saved, at 27 C (`runs/line_parts.toml`): typical, fast MOS with the fast passives"
puts "of the locked ff_hot corner, and slow NMOS with fast PMOS (the kit's sf) with typical passives."
puts "Every block is its schematic, gs_igen included, so the figures differ a little from those of the"
puts "line bench, which simulates gs_igen's extraction. Trim code 64 and TC code $tc. The netlists are"
puts "those of $tree."
puts ""
puts "The last CLK period but one of each run is split, for each bank, into its ramp, the comparator"
puts "and the swap. A ramp runs from its clamp letting go (the clamp gate at 10 % of VDD) to its"
puts "crossing of vth. The comparator runs from there to its starved stage's output o3 at VDD/2"
puts "(amplifier) and on to its output at VDD/2 (buffer). The swap runs from the comparator output to q"
puts "of the latch, its delayed copy qd and the release drive (phn or phbn), each at VDD/2, and to the"
puts "other bank's clamp gate at 10 % of VDD. Each edge is taken as the first of its kind after the"
puts "crossing, and a stage can come out negative because the next gate trips below VDD/2. Charges"
puts "are integrals over the ramp, and currents are means over it."
puts ""
puts "| corner | VDD (V) | period (us) | ramps (us) | amplifiers (ns) | buffers (ns) | latch (ns) | qd (ns) | drive (ns) | clamp fall (ns) | vth (mV) | bank at release (mV) | I_ch (nA) | comparator input (fC) | clamp after release (fC) | I_P (nA) | comparator bias (nA) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach {corner name} $names {
    foreach vdd $supplies {
        set t $total($corner,$vdd)
        puts [format "| %s | %s | %.4f | %.4f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.2f | %.3f | %.2f | %.2f | %.2f | %.2f | %.2f |" \
                $name $vdd [expr {[dict get $t period] * 1e6}] [expr {[dict get $t ramp] * 1e6}] \
                [expr {[dict get $t amplifier] * 1e9}] [expr {[dict get $t buffer] * 1e9}] \
                [expr {[dict get $t latch] * 1e9}] [expr {[dict get $t qd] * 1e9}] \
                [expr {[dict get $t drive] * 1e9}] [expr {[dict get $t fall] * 1e9}] \
                [expr {[dict get $t level] * 1e3}] [expr {[dict get $t start] * 1e3}] \
                [expr {[dict get $t current] * 1e9}] [expr {[dict get $t comparator] * 1e15}] \
                [expr {[dict get $t clamp] * 1e15}] [expr {[dict get $t mp2] * 1e9}] [expr {[dict get $t ibc] * 1e9}]]
    }
}

puts ""
puts "The change from 3.0 to 3.6 V by cause, each part in percent of the period at 3.0 V, so that the"
puts "parts add up to the period's change and f moves by its negative. A ramp lasts its charge over"
puts "I_ch. vth and I_S3, the source current of MN3 that sets both vth and the CTAT part of I_ch,"
puts "rise together and divide out, so the ramp parts are the charge per volt of vth and what moves"
puts "I_ch other than I_S3. A current that rises with VDD shortens the ramps."
puts ""
puts "| part | cause | [join [dict values $names] { | }] |"
puts "|---|---|---|---|---|"
set rows {
    tap         "ramps"       "vth against I_S3 (the R_C tap)"
    comparator  "ramps"       "charge into the comparator input"
    clamp       "ramps"       "charge through the clamp after it lets go"
    start       "ramps"       "bank voltage at the release"
    bank        "ramps"       "bank capacitance"
    ip          "ramps"       "I_P (MN2's drain on vgp) through the PTAT legs"
    share       "ramps"       "PTAT legs against I_S3's rise (MN3's offset divides out of I_C only)"
    legs        "ramps"       "PTAT legs' own mirror ratio to MP2"
    avl_mn3     "ramps"       "impact ionisation in MN3"
    avl_mcc     "ramps"       "impact ionisation in MCC"
    avl_out     "ramps"       "impact ionisation in the I_ch cascodes MCO and MCV"
    mirror      "ramps"       "I_ch mirror MDC to MOC (output resistance)"
    lost        "ramps"       "I_ch between MCV's drain and the banks"
    linear      "ramps"       "first-order residue of the ramp split"
    amplifier   "comparators" "vth crossing to o3"
    buffer      "comparators" "o3 to the comparator output"
    latch       "swaps"       "comparator output to q"
    qd          "swaps"       "qd delay"
    drive       "swaps"       "qd to phn or phbn"
    fall        "swaps"       "release drive to the clamp gate at 10 % of VDD"
}
foreach {key group text} $rows {
    set row "| $group | $text |"
    foreach {corner name} $names { append row [format " %+.4f |" [dict get $parts($corner) $key]] }
    puts $row
}
foreach {label members} {
    "ramps" {tap comparator clamp start bank ip share legs avl_mn3 avl_mcc avl_out mirror lost linear}
    "comparators" {amplifier buffer}
    "swaps" {latch qd drive fall}
} {
    set row "| **$label** | sum |"
    foreach {corner name} $names {
        set sum 0.0
        foreach key $members { set sum [expr {$sum + [dict get $parts($corner) $key]}] }
        append row [format " %+.4f |" $sum]
    }
    puts $row
}
set row "| **period** | measured between CLK rises |"
foreach {corner name} $names { append row [format " %+.4f |" [dict get $parts($corner) period]] }
puts $row
set row "| residue | period less the sum of the parts |"
foreach {corner name} $names {
    set sum 0.0
    dict for {key value} $parts($corner) { if {$key ne "period"} { set sum [expr {$sum + $value}] } }
    append row [format " %+.4f |" [expr {[dict get $parts($corner) period] - $sum}]]
}
puts $row

puts ""
puts "What moves with VDD, in percent of each quantity's value at 3.0 V, as means over both ramps."
puts ""
puts "| quantity | [join [dict values $names] { | }] |"
puts "|---|---|---|---|"
foreach {label key} {vth level "I_S3 (MN3's source)" is3 "I_P (MP2)" mp2 "PTAT legs" legs "I_ch (MCV's drain)" ich
        "comparator bias" ibc "comparator input charge" comparator} {
    set row "| $label |"
    foreach {corner name} $names {
        set change 0.0
        foreach bank {a b} {
            set change [expr {$change + 50.0 * ([dict get $run($corner,3.6) $bank $key] / [dict get $run($corner,3.0) $bank $key] - 1.0)}]
        }
        append row [format " %+.4f |" $change]
    }
    puts $row
}
set row "| PTAT legs' share of I_ch at 3.0 V |"
foreach {corner name} $names {
    append row [format " %.4f |" [expr {[dict get $run($corner,3.0) a legs] / [dict get $run($corner,3.0) a ich]}]]
}
puts $row
