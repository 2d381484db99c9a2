# Splits gumsleep's period into its parts at VDD 3.0 and 3.6 V, written as Markdown on stdout.
# usage: tclsh runs/line_parts.tcl > runs/line_parts.md   (make line-parts)
#
# benches/line_parts.sp runs the line bench's two outer supplies at each corner of
# runs/line_parts.toml (the locked corners at 27 C), all three at once, one ngspice thread each.
# In the last CLK period but one (the run stops at a CLK rise) each bank's half is split into
#   ramp        from its clamp letting go (gate below 10 % of VDD) to its crossing of vth,
#   comparator  from that crossing to the comparator output passing VDD/2,
#   swap        from there to the other bank's clamp letting go (latch, qd delay and release).
# The sum of the six parts is one period.

cd [file dirname [file dirname [file normalize [info script]]]]
source benches/clockmeas.tcl

set config runs/line_parts.toml
set corners {tt 1.2 ss_27 1.08 ff_27 1.32}
set supplies {3.0 3.6}
set root build/line_parts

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

# parts of the last period but one of a run, as a dict
proc split_period {path vdd vddl} {
    set table [clockmeas::read_table $path]
    set time [clockmeas::column $table time]
    set rises [clockmeas::crossings $time [clockmeas::column $table v(clk)] [expr {$vddl / 2.0}] rise]
    if {[llength $rises] < 5} { fail "$path: only [llength $rises] CLK rises" }
    set from [lindex $rises end-2]
    set to [lindex $rises end-1]
    set vth [clockmeas::column $table v(xdut.vth)]
    set releases {}
    foreach bank {a b} {
        dict set releases $bank [clockmeas::crossings $time \
                [clockmeas::column $table v(xdut.xcap.clamp$bank)] [expr {0.1 * $vdd}] fall]
    }
    set parts [dict create period [expr {$to - $from}] ramp 0.0 comparator 0.0 swap 0.0 vth 0.0 slope 0.0]
    foreach bank {a b} other {b a} {
        set ramp [clockmeas::column $table v(xdut.v$bank)]
        set difference [lmap v $ramp t $vth {expr {$v - $t}}]
        set inside {}
        foreach t [clockmeas::crossings $time $difference 0.0 rise] {
            if {$t > $from && $t <= $to} { lappend inside $t }
        }
        if {[llength $inside] != 1} { fail "$path: bank $bank crosses vth [llength $inside] times in the period" }
        set crossing [lindex $inside 0]
        set release [last_before [dict get $releases $bank] $crossing]
        set output [first_after [clockmeas::crossings $time [clockmeas::column $table v(xdut.c$bank)] \
                [expr {$vdd / 2.0}] rise] $crossing]
        set next [first_after [dict get $releases $other] $output]
        set level [clockmeas::at $time $vth $crossing]
        set early [expr {$release + 0.25 * ($crossing - $release)}]
        set late [expr {$release + 0.75 * ($crossing - $release)}]
        set slope [expr {([clockmeas::at $time $ramp $late] - [clockmeas::at $time $ramp $early]) / ($late - $early)}]
        dict set parts ramp [expr {[dict get $parts ramp] + $crossing - $release}]
        dict set parts comparator [expr {[dict get $parts comparator] + $output - $crossing}]
        dict set parts swap [expr {[dict get $parts swap] + $next - $output}]
        dict set parts vth [expr {[dict get $parts vth] + $level / 2.0}]
        dict set parts slope [expr {[dict get $parts slope] + $slope / 2.0}]
    }
    return $parts
}

# ---- Runs, all corners at once ---------------------------------------------------------------

if {[catch {exec signoff validate $config 2>@1} message]} { fail "signoff validate $config failed\n$message" }
file delete -force $root
set running 0
foreach {corner vddl} $corners {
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
while {$running > 0} { vwait running }
foreach {corner vddl} $corners {
    if {$status($corner) ne "ok"} { fail "signoff sim at $corner failed: $status($corner)\n$output($corner)" }
}

# ---- Record -----------------------------------------------------------------------------------

if {![regexp {\.param tc = (\d+)} [read [set pins [open benches/pins.inc]]] -> tc]} { error "benches/pins.inc sets no TC code" }
close $pins

puts "# Parts of the period against VDD"
puts ""
puts "Generated by `runs/line_parts.tcl` (`make line-parts`) from `benches/line_parts.sp`, the line"
puts "bench's runs at 3.0 and 3.6 V with more nodes saved, at the locked corners taken to 27 C"
puts "(`runs/line_parts.toml`): gs_igen extracted and the other blocks on their schematics, trim"
puts "code 64 and TC code $tc. The last CLK period but one of each run is split, for each bank, into its"
puts "ramp (clamp lets go to vth crossing), the comparator delay and the swap (comparator output to"
puts "the other bank's clamp letting go), summed over both banks."
puts ""
puts "| corner | VDD (V) | period (us) | ramps (us) | comparators (ns) | swaps (ns) | vth (mV) | ramp slope (V/ms) |"
puts "|---|---|---|---|---|---|---|---|"
foreach {corner vddl} $corners {
    foreach vdd $supplies {
        set parts [split_period $root/$corner/spec/line_parts/$corner/parts_$vdd.txt $vdd $vddl]
        set result($corner,$vdd) $parts
        set sum [expr {[dict get $parts ramp] + [dict get $parts comparator] + [dict get $parts swap]}]
        if {abs($sum / [dict get $parts period] - 1.0) > 0.002} {
            fail "$corner at $vdd V: the parts add up to [format %.4f [expr {$sum * 1e6}]] us, not one period"
        }
        puts [format "| %s | %s | %.4f | %.4f | %.1f | %.1f | %.2f | %.3f |" $corner $vdd \
                [expr {[dict get $parts period] * 1e6}] [expr {[dict get $parts ramp] * 1e6}] \
                [expr {[dict get $parts comparator] * 1e9}] [expr {[dict get $parts swap] * 1e9}] \
                [expr {[dict get $parts vth] * 1e3}] [expr {[dict get $parts slope] * 1e-3}]]
    }
}
puts ""
puts "Change from 3.0 to 3.6 V. The period and its parts are in percent of the period at 3.0 V, so"
puts "the parts add up to the period's change; f moves by its negative. vth and the slope are in"
puts "percent of their own values."
puts ""
puts "| corner | period | ramps | comparators | swaps | vth | ramp slope |"
puts "|---|---|---|---|---|---|---|"
foreach {corner vddl} $corners {
    set low $result($corner,3.0)
    set high $result($corner,3.6)
    set period [dict get $low period]
    set row "| $corner |"
    foreach part {period ramp comparator swap} {
        append row [format " %+.4f |" [expr {100.0 * ([dict get $high $part] - [dict get $low $part]) / $period}]]
    }
    foreach part {vth slope} {
        append row [format " %+.4f |" [expr {100.0 * ([dict get $high $part] / [dict get $low $part] - 1.0)}]]
    }
    puts $row
}
