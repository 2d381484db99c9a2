# Draws the datasheet's curves into doc/*.png from the run folders of one `signoff run
# signoff/gumsleep.toml` (make plots RUN=path/to/build/signoff/gumsleep). Needs gnuplot.
#
# The PNGs are generated files: rerun this script after the run that the datasheet quotes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clockmeas.tcl]
source [file join $root model params.tcl]

set run [lindex $argv 0]
if {$run eq "" || ![file isdirectory [file join $run spec]]} {
    puts stderr "usage: tclsh doc/plots.tcl RUN   (RUN is build/signoff/gumsleep of a whole run)"
    exit 2
}
set spec [file join $run spec]
set work [file join $root build plots]
file mkdir $work
set corners {tt ss_cold ff_hot}

proc slurp {path} {
    if {![file readable $path]} { error "no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figures {path} {
    return [params::figures [slurp $path]]
}

proc gnuplot {script} {
    global work
    spill [file join $work plot.gp] $script
    exec gnuplot [file join $work plot.gp] 2>@1
}

set style {
set terminal pngcairo size 640,400 font "Sans,10"
set grid
set key top right
}

# drift against temperature, from each corner's drift runs
set data ""
foreach corner $corners {
    set values [figures [file join $spec drift $corner post.log]]
    append data "# $corner\n"
    foreach temp {-40 -10 27 55 85} {
        set name [format "drift_at_%s_pct" [string map {- m} $temp]]
        if {![dict exists $values $name]} { error "drift at $corner printed no $name" }
        append data "$temp [dict get $values $name]\n"
    }
    append data "\n\n"
}
spill [file join $work drift.dat] $data
gnuplot "$style
set output '[file join $root doc f_temperature.png]'
set xlabel 'temperature (C)'
set ylabel 'f(T) / f(27 C) - 1 (%)'
set xrange \[-45:90\]
plot '[file join $work drift.dat]' index 0 with linespoints title 'tt', \\
     '' index 1 with linespoints title 'ss\\_cold', \\
     '' index 2 with linespoints title 'ff\\_hot'
"

# f against trim code: the model of each corner, with the transistor runs at codes 0, 64 and 127
# and at the calibrated code
set curves ""
set points ""
foreach corner $corners {
    set parameters [dict create]
    foreach line [split [slurp [file join $spec model $corner model.params]] "\n"] {
        if {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} { dict set parameters $name $value }
    }
    dict with parameters {
        append curves "# $corner, model\n"
        for {set code 0} {$code <= 127} {incr code} {
            set period [expr {2.0 * (($c0 + $code * $cu) * $vth / $ich + $td)}]
            append curves "$code [expr {1e-3 / $period}]\n"
        }
        append curves "\n\n"
    }
    set osc [figures [file join $spec osc $corner post.log]]
    set trim [figures [file join $spec trim $corner post.log]]
    set model [figures [file join $spec model $corner command.log]]
    set f64 [expr {32.768 * (1.0 + [dict get $osc f_err_pct] / 100.0)}]
    append points "# $corner, transistors\n"
    append points "0 [expr {$f64 * (1.0 + [dict get $trim reach_up_pct] / 100.0)}]\n"
    append points "64 $f64\n"
    append points "127 [expr {$f64 * (1.0 - [dict get $trim reach_down_pct] / 100.0)}]\n"
    append points "[dict get $model cal_code] [expr {[dict get $model f_osc_hz] / 1e3}]\n\n\n"
}
spill [file join $work code_model.dat] $curves
spill [file join $work code_spice.dat] $points
gnuplot "$style
set output '[file join $root doc f_code.png]'
set xlabel 'TRIM code'
set ylabel 'f (kHz)'
set xrange \[0:127\]
plot '[file join $work code_model.dat]' index 0 with lines lc 1 title 'tt, model', \\
     '' index 1 with lines lc 2 title 'ss\\_cold, model', \\
     '' index 2 with lines lc 3 title 'ff\\_hot, model', \\
     '[file join $work code_spice.dat]' index 0 with points pt 7 lc 1 title 'tt, transistors', \\
     '' index 1 with points pt 7 lc 2 title 'ss\\_cold, transistors', \\
     '' index 2 with points pt 7 lc 3 title 'ff\\_hot, transistors', \\
     32.768 with lines dt 2 lc rgb 'black' title '32.768 kHz'
"

# wake-up at tt: EN, CLK and both banks
set table [clockmeas::read_table [file join $spec osc tt osc.txt]]
set data ""
foreach t [dict get $table time] en [dict get $table v(en)] clk [dict get $table v(clk)] \
        va [dict get $table v(xdut.va)] vb [dict get $table v(xdut.vb)] {
    append data "[expr {$t * 1e6}] $en $clk $va $vb\n"
}
spill [file join $work wake.dat] $data
gnuplot "$style
set terminal pngcairo size 640,480 font 'Sans,10'
set output '[file join $root doc wake.png]'
set multiplot layout 2,1
set ylabel 'V'
set xrange \[0:*\]
plot '[file join $work wake.dat]' using 1:2 with lines title 'EN', '' using 1:3 with lines title 'CLK'
set xlabel 'time (us)'
plot '[file join $work wake.dat]' using 1:4 with lines title 'bank A', '' using 1:5 with lines title 'bank B'
unset multiplot
"
