# Model parameters from the block runs: charging current, bank capacitance, comparator delay.
# Sourced by model/bench.tcl and tests/model.test; needs benches/clockmeas.tcl for its waveform procs.

namespace eval params {}

proc params::fail {message} {
    return -code error -errorcode PARAMS $message
}

# Effective charging current of a ramp from 0 V to vth: the ramp takes C vth / I_eff when the
# current follows I(V) = dQ/dt, so 1 / I_eff is the mean of 1 / I over 0..vth.
proc params::ramp_current {volts amps vth} {
    if {[llength $volts] != [llength $amps] || [llength $volts] < 2} { fail "current sweep has no points" }
    if {$vth <= 0} { fail "threshold $vth V is not positive" }
    set v0 [lindex $volts 0]
    if {$v0 > 0.0 || [lindex $volts end] < $vth} { fail "sweep from $v0 to [lindex $volts end] V does not span 0 to $vth V" }
    set integral 0.0
    set i0 [lindex $amps 0]
    foreach v1 [lrange $volts 1 end] i1 [lrange $amps 1 end] {
        if {$v1 < $v0} { fail "sweep voltage falls at $v1 V" }
        if {$i0 <= 0 || $i1 <= 0} { fail "charging current is not positive near $v1 V" }
        set lo [expr {max($v0, 0.0)}]
        set hi [expr {min($v1, $vth)}]
        if {$hi > $lo && $v1 > $v0} {
            # 1/I linear between samples, taken over the part inside 0..vth
            set a [expr {1.0 / $i0 + (1.0 / $i1 - 1.0 / $i0) * ($lo - $v0) / ($v1 - $v0)}]
            set b [expr {1.0 / $i0 + (1.0 / $i1 - 1.0 / $i0) * ($hi - $v0) / ($v1 - $v0)}]
            set integral [expr {$integral + 0.5 * ($a + $b) * ($hi - $lo)}]
        }
        set v0 $v1
        set i0 $i1
    }
    return [expr {$vth / $integral}]
}

# Least-squares line through (code, capacitance): returns {c0 cu rms_residual}
proc params::fit_line {codes caps} {
    set n [llength $codes]
    if {$n < 3 || $n != [llength $caps]} { fail "fit needs three or more codes, got $n" }
    set sx 0.0; set sy 0.0
    foreach x $codes y $caps { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $codes y $caps {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} { fail "fit codes are all equal" }
    set cu [expr {$sxy / $sxx}]
    set c0 [expr {$my - $cu * $mx}]
    set squares 0.0
    foreach x $codes y $caps { set squares [expr {$squares + ($y - $c0 - $cu * $x) ** 2}] }
    return [list $c0 $cu [expr {sqrt($squares / $n)}]]
}

# The two whole halves of a core run: bank B ramps from the first rise of ck to its fall, bank A
# from that fall to the second rise. Returns {ramp_b delay_b ramp_a delay_a}, where a ramp runs
# from the ck edge that starts it to its bank's crossing of vth, and a delay from that crossing to
# the next ck edge.
proc params::halves {table level} {
    set time [clockmeas::column $table time]
    set ck [clockmeas::column $table v(ck)]
    set rises [clockmeas::crossings $time $ck $level rise]
    set falls [clockmeas::crossings $time $ck $level fall]
    if {[llength $rises] < 2 || [llength $falls] < 1} { fail "core run has [llength $rises] rises and [llength $falls] falls of ck" }
    lassign $rises rise1 rise2
    set fall1 ""
    foreach t $falls { if {$t > $rise1} { set fall1 $t; break } }
    if {$fall1 eq "" || $fall1 > $rise2} { fail "no fall of ck between its first two rises" }
    set vth [clockmeas::column $table v(vth)]
    set result {}
    foreach bank {v(vb) v(va)} from [list $rise1 $fall1] to [list $fall1 $rise2] {
        set ramp [bank_crossing $time [clockmeas::column $table $bank] $vth $from $to]
        lappend result [expr {$ramp - $from}] [expr {$to - $ramp}]
    }
    return $result
}

# The line of an ngspice log that voids its run, or "" when there is none. A singular matrix is
# forgiven once gmin or source stepping completes after it, because the operating point was found
# after all. Only ngspice's stderr keeps its order in the log (stdout is buffered), so the table
# of the initial solution cannot mark where the transient starts. Every stop on a condition
# prints "interrupted" and "too many iterations", and those pass.
proc params::spice_failure {text} {
    set pending ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^error|timestep too small} $line]} { return $line }
        if {[regexp -nocase {singular matrix} $line]} {
            if {$pending eq ""} { set pending $line }
        } elseif {[regexp -nocase {(gmin|source) stepping completed} $line]} {
            set pending ""
        }
    }
    if {$pending ne ""} { return "$pending (no gmin or source stepping completed after it)" }
    return ""
}

# last upward crossing of the threshold node by a bank within (from, to)
proc params::bank_crossing {time bank vth from to} {
    set difference {}
    foreach b $bank v $vth { lappend difference [expr {$b - $v}] }
    set found ""
    foreach t [clockmeas::crossings $time $difference 0.0 rise] {
        if {$t > $from && $t < $to} { set found $t }
    }
    if {$found eq ""} { fail "no crossing of vth between $from and $to s" }
    return $found
}

# "name = value" lines of a run's output, as a dict; a value that is no number fails
proc params::figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { fail "$name = $value is not a number" }
            dict set result $name $value
        }
    }
    return $result
}

proc params::need {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$source printed no $name" }
    }
}
