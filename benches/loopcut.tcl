# Opens the self-biased loop of gs_igen in a copy of a flat or hierarchical netlist.
#
# usage: tclsh benches/loopcut.tcl IN OUT CELL GATE CHANNEL BREAK
# Every MOS of CELL with GATE on its gate and CHANNEL on its drain or source gets BREAK on its
# gate instead, and CELL gets a 1 GH choke from GATE to BREAK and a 1 F coupling from an AC
# source, so the operating point is kept and the cut gate is driven in AC. The count of moved
# devices goes into OUT as the value of a source Vcutcount, so the deck can print it and hold it
# against the drawn fingers. Devices are found by their terminals, because an extracted netlist
# renames them.

namespace eval loopcut {}

proc loopcut::fail {message} {
    return -code error -errorcode LOOPCUT $message
}

# netlist lines with continuations joined, keeping the original text of each card
proc loopcut::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc loopcut::is_mos {model} {
    return [regexp {^sg13_(lv|hv)_(n|p)mos$} [string tolower $model]]
}

# MOS instance card: name d g s b model params...
proc loopcut::terminals {card} {
    set words [regexp -all -inline {\S+} $card]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} { break }
        lappend nodes $word
    }
    if {[llength $nodes] != 5 || ![is_mos [lindex $nodes end]]} { return {} }
    return [lrange $nodes 0 3]
}

proc loopcut::cut {text cell gate channel break} {
    set out {}
    set inside 0
    set found 0
    set count 0
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            lappend out $card "Lbreak $gate $break 1e9" "Cbreak $break inject 1" "Vinject inject 0 dc 0 ac 1"
            continue
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[xm]*} $first]} {
            set nodes [terminals $card]
            if {[llength $nodes] == 4} {
                lassign $nodes drain gatenode source bulk
                if {$gatenode eq $gate && ($drain eq $channel || $source eq $channel)} {
                    lset words 2 $break
                    set card [join $words " "]
                    incr count
                }
            }
        }
        lappend out $card
    }
    if {!$found} { fail "no subcircuit $cell" }
    lappend out "Vcutcount cutcount 0 dc $count"
    return [list [join $out "\n"] $count]
}

if {[info exists argv0] && [file tail $argv0] eq "loopcut.tcl"} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh benches/loopcut.tcl IN OUT CELL GATE CHANNEL BREAK"
        exit 2
    }
    lassign $argv in out cell gate channel break
    if {[catch {
        set channel_in [open $in r]
        set text [read $channel_in]
        close $channel_in
        lassign [loopcut::cut $text $cell $gate $channel $break] result count
        set channel_out [open $out w]
        puts $channel_out $result
        close $channel_out
    } message]} {
        puts stderr "loopcut: $message"
        exit 1
    }
    puts "loopcut: $count devices of $cell moved from $gate to $break"
}
