# Adds EXTBlock (111/0) to every rppd cell of a GDS file that Magic wrote, in place
#
# Magic writes rppd without EXTBlock, which the kit's DRC deck expects over the whole resistor.
# The kit's own rppd draws it on the outline of the resistor's pSD, so each pSD (14/0)
# boundary of an rppd cell is copied to 111/0.

set path [lindex $argv 0]
set file [open $path rb]
set data [read $file]
close $file

set size [string length $data]
set output {}
set position 0
set cell ""
set element {}
set added {}
set count 0

while {$position < $size} {
    if {[binary scan $data "@${position}Sucucu" length type datatype] != 3 || $length < 4} {
        error "$path: unreadable record at byte $position"
    }
    set record [string range $data $position [expr {$position + $length - 1}]]
    incr position $length

    switch -- $type {
        6 { set cell [string trimright [string range $record 4 end] "\0"] }
        8 { set element [list $record]; continue }
        7 {
            foreach copy $added { lappend output {*}$copy; incr count }
            set added {}
        }
        17 {
            lappend element $record
            lappend output {*}$element
            if {[string match rppd_* $cell]} {
                set layer -1
                set kind -1
                foreach part $element {
                    binary scan $part "@2cu" part_type
                    if {$part_type == 13} { binary scan $part "@4S" layer }
                    if {$part_type == 14} { binary scan $part "@4S" kind }
                }
                if {$layer == 14 && $kind == 0} {
                    lappend added [lmap part $element {
                        binary scan $part "@2cu" part_type
                        if {$part_type == 13} { binary format SucucuS 6 13 2 111 } else { set part }
                    }]
                }
            }
            set element {}
            continue
        }
    }
    if {[llength $element]} {
        lappend element $record
    } else {
        lappend output $record
    }
    if {$type == 4} {
        lappend output [string range $data $position end]
        break
    }
}

if {$count == 0} { error "$path: no rppd pSD found, so no EXTBlock was added" }
set file [open $path wb]
puts -nonewline $file [join $output ""]
close $file
puts "extblock: $count EXTBlock shapes added to $path"
