# Gather the cells' LEF (Magic lef write) into one library LEF:
#   tclsh synth/merge_lef.tcl OUT.lef CELL.lef...
# Signal pins keep only their met1 shapes: Magic writes the li1 the pin's net touches as
# pin geometry too, and a router that lands an mcon there cannot see the cell's own mcons
# (found: a block mcon abutting a cell mcon on Q of the C2MOS flip-flop, ct.1 / Magic's
# "can't abut between subcells"). Those li1 shapes become obstructions.
proc signal_li1_to_obs {macro} {
    set out {}; set obs {}
    set use ""; set inport 0; set layer ""
    foreach l [split $macro "\n"] {
        set w [regexp -all -inline {\S+} $l]
        switch -- [lindex $w 0] {
            PIN { set use ""; set inport 0 }
            USE { set use [lindex $w 1] }
            PORT { set inport 1 }
            LAYER { set layer [lindex $w 1]; if {$inport && $use eq "SIGNAL" && $layer eq "li1"} continue }
            END { if {[lindex $w 1] eq ""} { set inport 0 } }
            RECT { if {$inport && $use eq "SIGNAL" && $layer eq "li1"} { lappend obs $l; continue } }
        }
        lappend out $l
    }
    if {![llength $obs]} { return $macro }
    set i [lsearch -exact $out "  OBS"]
    if {$i < 0} {
        set i [expr {[llength $out] - 1}]
        set out [linsert $out $i "  OBS" "      LAYER li1 ;" {*}$obs "  END"]
    } else {
        set out [linsert $out [expr {$i + 1}] "      LAYER li1 ;" {*}$obs]
    }
    return [join $out "\n"]
}

set out [lindex $argv 0]
set body ""
foreach f [lsort [lrange $argv 1 end]] {
    set fh [open $f]; set t [read $fh]; close $fh
    set a [string first "MACRO " $t]
    set b [string last "END LIBRARY" $t]
    if {$a < 0 || $b < 0} { puts stderr "ERROR $f: no MACRO ... END LIBRARY"; exit 1 }
    append body [signal_li1_to_obs [string trimright [string range $t $a [expr {$b - 1}]]]] "\n"
}
set fh [open $out w]
puts -nonewline $fh "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n$body"
puts $fh "END LIBRARY"
close $fh
