# Model bench: block runs at one corner give the model its parameters, gs_sar calibrates around the
# model in Icarus, and the whole oscillator on transistors checks the model at the calibrated code.
#
# usage: tclsh model/bench.tcl   (run by signoff in the project's root, with $SIGNOFF_* set)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clockmeas.tcl]
source [file join $root model params.tcl]

namespace eval bench {
    variable root
    variable fit_codes {0 64 127}

    variable nominal_hz 32768.0
}
set bench::root $root

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { params::fail "$name is not set" }
    return $::env($name)
}

proc bench::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc bench::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice in batch, voided by what params::spice_failure finds in its log
proc bench::spice {dir name} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        params::fail "ngspice $name.sp failed: [lindex [split $message \n] 0] (see $log)"
    }
    set text [slurp $log]
    set failure [params::spice_failure $text]
    if {$failure ne ""} { params::fail "ngspice $name.sp: $failure" }
    return $text
}

proc bench::preamble {title} {
    return "* $title\n.include [setting SIGNOFF_HEADER]\n.include [setting SIGNOFF_NETLIST]\n"
}

# TC and TRIM of the whole-circuit benches
proc bench::pins_code {name} {
    variable root
    set text [slurp [file join $root benches pins.inc]]
    if {[regexp -all -line "^\\.param $name = (\\d+)\\s*$" $text] != 1} {
        params::fail "benches/pins.inc sets $name not exactly once"
    }
    regexp -line "^\\.param $name = (\\d+)\\s*$" $text -> value
    return $value
}

proc bench::bits {code width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

# gs_igen loaded by both comparators' bias inputs, ich swept from 0 to 0.7 V once the loop settled
proc bench::igen {dir tc} {
    set deck [preamble "gumsleep model: gs_igen currents and threshold"]
    append deck {
Vdd vdd 0 pwl(0 0 1u {vdd})
Ven en_src 0 pwl(0 0 2u 0 2.01u {vdd})
Venb enb_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.01u 0)
Ren en_src en_hv 1k
Renb enb_src enb_hv 1k
}
    foreach bit [bits $tc 3] index {2 1 0} {
        append deck "Vtc$index tc${index}_src 0 pwl(0 0 1u \{vdd*$bit\})\nRtc$index tc${index}_src tc_hv$index 1k\n"
    }
    append deck {
* ich held by the sweep source: 0 V while the loop starts, then 0 to 0.7 V at 17 mV/us
Vich ich_src 0 pwl(0 0 40u 0 80u 0.7)
Vichm ich ich_src 0

* comparator bias inputs through ammeters, inputs at rest
Vbc1m ibc1 biasa 0
Vbc2m ibc2 biasb 0
XCA vdd 0 en_hv 0 vth biasa outa gs_comp
XCB vdd 0 en_hv 0 vth biasb outb gs_comp

* bias-good input, charged to VDD as after the delay
XCBG ibg 0 cap_cmim w=8.5u l=8.5u

XDUT vdd 0 en_hv enb_hv tc_hv2 tc_hv1 tc_hv0 ich ibc1 ibc2 ibg vth gs_igen

Xw_ich ich 0 cparasitic c=30f
Xw_vth vth 0 cparasitic c=40f
Xw_ibc1 ibc1 0 cparasitic c=20f
Xw_ibc2 ibc2 0 cparasitic c=20f

* Every source starts at 0 V, so the run starts from the discharged state with uic. The
* extracted npn13G2 units run with the kit's self-heating, and above about 65 C the operating
* point search meets a NaN in it and a singular matrix before gmin stepping mends it.
.control
set wr_singlescale
set wr_vecnames
save v(ich_src) i(vichm) v(vth) i(vbc1m) i(vbc2m)
tran 50n 80u 0 20n uic
wrdata igen.txt v(ich_src) i(vichm) v(vth) i(vbc1m) i(vbc2m)
.endc
.end
}
    write [file join $dir igen.sp] $deck
    spice $dir igen
    set table [clockmeas::read_table [file join $dir igen.txt]]
    set time [clockmeas::column $table time]

    # threshold and bias currents settled at 40 us, the threshold steady over the sweep
    set vth [clockmeas::mean $time [clockmeas::column $table v(vth)] 38e-6 40e-6]
    set late [clockmeas::mean $time [clockmeas::column $table v(vth)] 78e-6 80e-6]
    if {abs($late / $vth - 1.0) > 0.002} { params::fail "vth moves from $vth to $late V over the ich sweep" }
    # bias currents flow from the comparators' diodes into gs_igen, against the ammeters
    set ibc1 [expr {-[clockmeas::mean $time [clockmeas::column $table i(vbc1m)] 38e-6 40e-6]}]
    set ibc2 [expr {-[clockmeas::mean $time [clockmeas::column $table i(vbc2m)] 38e-6 40e-6]}]
    if {$ibc1 <= 0 || $ibc2 <= 0} { params::fail "comparator bias currents $ibc1 and $ibc2 A do not sink" }

    set volts {}
    set amps {}
    foreach t $time v [clockmeas::column $table v(ich_src)] i [clockmeas::column $table i(vichm)] {
        if {$t >= 40e-6} { lappend volts $v; lappend amps $i }
    }
    set ich [params::ramp_current $volts $amps $vth]
    return [list $vth $ich $ibc1 $ibc2]
}

# Banks, comparators and latch at one trim code, fed by the measured current, threshold and
# biases: runs from the release of rst to the second rise of ck.
proc bench::core {dir code vth ich ibc1 ibc2} {
    set deck [preamble "gumsleep model: banks, comparators and latch at trim code $code"]
    append deck [format {
Vdd vdd 0 {vdd}
Ven en_hv 0 {vdd}
Vrst rst_src 0 pwl(0 {vdd} 2u {vdd} 2.02u 0)
Rrst rst_src rst 1k

* charging current and threshold tap of gs_igen, 100 kohm and 1 pF as at its vth node
ICH 0 ich %.6e
VREF ref 0 %.6f
RREF ref vth 100k
XCVTH vth 0 cap_cmim w=25.8u l=25.8u

* comparator bias sinks
ISA biasa 0 %.6e
ISB biasb 0 %.6e
} $ich $vth $ibc1 $ibc2]
    foreach bit [bits $code 7] index {6 5 4 3 2 1 0} {
        append deck "Vt$index t${index}_src 0 \{vdd*$bit\}\nRt$index t${index}_src t$index 1k\n"
    }
    append deck {
XCAP vdd 0 ich ph phb t6 t5 t4 t3 t2 t1 t0 va vb gs_cap
XCMPA vdd 0 en_hv va vth biasa ca gs_comp
XCMPB vdd 0 en_hv vb vth biasb cb gs_comp
XLATCH vdd 0 ca cb rst ph phb ck gs_latch

* ck load: the down-shifter's input inverter
XLN ckn ck 0 0 sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP ckn ck vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xw_ich ich 0 cparasitic c=30f
Xw_vth vth 0 cparasitic c=40f
Xw_va va 0 cparasitic c=20f
Xw_vb vb 0 cparasitic c=20f
Xw_ck ck 0 cparasitic c=15f

.control
set wr_singlescale
set wr_vecnames
save v(ck) v(va) v(vb) v(vth)
let half = @vdd[dc] / 2
stop when v(ck) gt $&half
tran 50n 200u 0 20n
delete all
stop when v(ck) lt $&half
resume
delete all
stop when v(ck) gt $&half
resume
wrdata core.txt v(ck) v(va) v(vb) v(vth)
.endc
.end
}
    set name core_$code
    write [file join $dir $name.sp] [string map [list core.txt $name.txt] $deck]
    spice $dir $name
    set table [clockmeas::read_table [file join $dir $name.txt]]
    return [params::halves $table [expr {[setting SIGNOFF_VDD] / 2.0}]]
}

# SAR calibration around the model in Icarus
proc bench::calibrate {dir} {
    variable root
    set sources [list [file join $root tb calibrate.sv] [file join $root rtl gs_sar.sv] \
        [file join $root rtl gs_trim_hold.sv] [file join $root model gumsleep.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $dir calibrate.vvp] {*}$sources 2>@1} message]} {
        params::fail "iverilog: $message"
    }
    if {[catch {exec vvp -n [file join $dir calibrate.vvp] +model_params=[file join $dir model.params] 2>@1} output]} {
        params::fail "calibration run: $output"
    }
    write [file join $dir calibrate.log] $output
    set figures [params::figures $output]
    params::need $figures {code err f_hz} "the calibration run"
    return $figures
}

# The whole oscillator at the calibrated code, as the osc bench runs it
proc bench::oscillator {dir code} {
    variable root
    set pins [slurp [file join $root benches pins.inc]]
    regsub -line {^\.param code = \d+\s*$} $pins ".param code = $code" pins
    write [file join $dir pins.inc] $pins

    set deck [slurp [file join $root benches osc.sp]]
    set includes "[preamble {gumsleep model: whole oscillator at the calibrated code}]"
    append includes ".include [file join [setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append includes ".include [file join $root spice gumsleep.sp]\n.include [file join $dir pins.inc]\n"
    set count [regsub -all -line {^\.include (spice/gumsleep\.sp|benches/pins\.inc)\s*$} $deck {} deck]
    if {$count != 2} { params::fail "benches/osc.sp no longer includes gumsleep.sp and pins.inc as expected" }
    set deck [join [lrange [split $deck "\n"] 1 end] "\n"]
    write [file join $dir osc.sp] "$includes$deck"
    spice $dir osc
    return [clockmeas::frequency [clockmeas::read_table [file join $dir osc.txt]]]
}

proc bench::run {} {
    variable fit_codes
    variable nominal_hz
    set dir [setting SIGNOFF_DIR]
    setting SIGNOFF_VDDL

    lassign [igen $dir [pins_code tc]] vth ich ibc1 ibc2

    # The comparator is slower on the steeper ramps of low codes. Its delay at code 64 is t_d, and
    # the rest of each half-period is charge on the bank, so the delay's change with the slope
    # goes into C0 and Cu, which the line through three codes takes up.
    set halves {}
    set delays {}
    foreach code $fit_codes {
        lassign [core $dir $code $vth $ich $ibc1 $ibc2] ramp_b delay_b ramp_a delay_a
        dict set halves $code [expr {0.5 * ($ramp_a + $delay_a + $ramp_b + $delay_b)}]
        dict set delays $code [expr {0.5 * ($delay_a + $delay_b)}]
    }
    set td [dict get $delays 64]
    set caps {}
    dict for {code half} $halves { lappend caps [expr {$ich * ($half - $td) / $vth}] }
    lassign [params::fit_line $fit_codes $caps] c0 cu residual
    set spread [expr {[tcl::mathfunc::max {*}[dict values $delays]] - [tcl::mathfunc::min {*}[dict values $delays]]}]

    bench::write [file join $dir model.params] [format \
        "# gumsleep model parameters at %s, from the block runs in this folder\nc0 %.6e\ncu %.6e\nvth %.6f\nich %.6e\ntd %.6e\n" \
        [setting SIGNOFF_CORNER] $c0 $cu $vth $ich $td]

    set calibration [calibrate $dir]
    set code [dict get $calibration code]
    set f_model [dict get $calibration f_hz]
    set f_osc [oscillator $dir $code]

    clockmeas::emit c0_pf [expr {$c0 * 1e12}]
    clockmeas::emit cu_ff [expr {$cu * 1e15}]
    clockmeas::emit fit_residual_ff [expr {$residual * 1e15}]
    clockmeas::emit vth_v $vth
    clockmeas::emit ich_ua [expr {$ich * 1e6}]
    clockmeas::emit td_ns [expr {$td * 1e9}]
    clockmeas::emit td_spread_ns [expr {$spread * 1e9}]
    clockmeas::emit cal_code $code
    clockmeas::emit cal_failed [dict get $calibration err]
    clockmeas::emit cal_err_pct [expr {($f_model / $nominal_hz - 1.0) * 100.0}]
    clockmeas::emit f_model_hz $f_model
    clockmeas::emit f_osc_hz $f_osc
    clockmeas::emit agree_pct [expr {abs($f_model / $f_osc - 1.0) * 100.0}]
}

if {[info exists argv0] && [file tail $argv0] eq "bench.tcl"} {
    if {[catch bench::run message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
