# Gather the cells' LEF (Magic lef write) into one library LEF:
#   tclsh synth/merge_lef.tcl OUT.lef CELL.lef...
# Signal pins keep only their met1 shapes: Magic writes the li1 the pin's net touches as
# pin geometry too, and a router that lands an mcon there cannot see the cell's own mcons
# (found: a block mcon abutting a cell mcon on Q of the C2MOS flip-flop, ct.1 / Magic's
# "can't abut between subcells"). Those li1 shapes become obstructions.
# A signal pin's met1 is its pin bar (the labelled segment with two via1 landings, read from the
# cell's .mag beside its LEF) and the met1 of its net within one m1.2 space of the bar; the rest of
# the net's met1 becomes an obstruction too (found: in a block of hardened flip-flops the router
# landed vias on inner wires of a D or CLK net under the cell's met2, 195 DRT violations).
# the macro's lines with RECT lines obs added to its OBS on layer
proc with_obs {lines layer obs} {
    if {![llength $obs]} { return $lines }
    set i [lsearch -exact $lines "  OBS"]
    if {$i < 0} { return [linsert $lines end-1 "  OBS" "      LAYER $layer ;" {*}$obs "  END"] }
    return [linsert $lines [expr {$i + 1}] "      LAYER $layer ;" {*}$obs]
}

proc bar_rects {mag} {
    set bars [dict create]
    set fh [open $mag]; set lines [split [read $fh] "\n"]; close $fh
    set scale 0.005
    foreach l $lines { if {[regexp {^magscale (\d+) (\d+)} $l -> a b]} { set scale [expr {0.01 * $a / $b}] } }
    for {set k 0} {$k < [llength $lines] - 1} {incr k} {
        set w [regexp -all -inline {\S+} [lindex $lines $k]]
        if {[lindex $w 0] eq "rlabel" && [lindex $w 1] eq "metal1" && [regexp {signal} [lindex $lines $k+1]]} {
            dict set bars [lindex $w 7] [lmap v [lrange $w 2 5] {expr {$v * $scale}}]
        }
    }
    return $bars
}
# rect a minus box b: up to four pieces
proc rect_minus {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    if {$bx0 >= $ax1 || $bx1 <= $ax0 || $by0 >= $ay1 || $by1 <= $ay0} { return [list $a] }
    set out {}
    if {$ay0 < $by0} { lappend out [list $ax0 $ay0 $ax1 $by0] }
    if {$ay1 > $by1} { lappend out [list $ax0 $by1 $ax1 $ay1] }
    set y0 [expr {max($ay0, $by0)}]; set y1 [expr {min($ay1, $by1)}]
    if {$ax0 < $bx0} { lappend out [list $ax0 $y0 $bx0 $y1] }
    if {$ax1 > $bx1} { lappend out [list $bx1 $y0 $ax1 $y1] }
    return $out
}
proc rect_and {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    set r [list [expr {max($ax0,$bx0)}] [expr {max($ay0,$by0)}] [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}]]
    lassign $r x0 y0 x1 y1
    return [expr {$x0 < $x1 && $y0 < $y1 ? [list $r] : {}}]
}
proc fmt {r} { return "        RECT [join [lmap v $r {format %.3f $v}] { }] ;" }
# one pass over the macro: signal li1 and the signal met1 away from the pin bars become OBS
proc signal_pins {macro bars} {
    set out {}; set obs_li {}; set obs_m1 {}
    set pin ""; set use ""; set inport 0; set layer ""
    foreach l [split $macro "\n"] {
        set w [regexp -all -inline {\S+} $l]
        set sig [expr {$inport && $use eq "SIGNAL"}]
        switch -- [lindex $w 0] {
            PIN { set pin [lindex $w 1]; set use ""; set inport 0 }
            USE { set use [lindex $w 1] }
            PORT { set inport 1 }
            LAYER { set layer [lindex $w 1]; if {$sig && $layer eq "li1"} continue }
            END { if {[lindex $w 1] eq ""} { set inport 0 } }
            RECT {
                if {$sig && $layer eq "li1"} { lappend obs_li $l; continue }
                if {$sig && $layer eq "met1" && [dict exists $bars $pin]} {
                    lassign [dict get $bars $pin] x0 y0 x1 y1
                    # within one m1.2 space (0.14 um) of the bar the net's met1 stays pin
                    set near [list [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]]
                    set r [lrange $w 1 4]
                    foreach p [rect_and $r $near] { lappend out [fmt $p] }
                    foreach p [rect_minus $r $near] { lappend obs_m1 [fmt $p] }
                    continue
                }
            }
        }
        lappend out $l
    }
    return [join [with_obs [with_obs $out li1 $obs_li] met1 $obs_m1] "\n"]
}

set out [lindex $argv 0]
set body ""
foreach f [lsort [lrange $argv 1 end]] {
    set fh [open $f]; set t [read $fh]; close $fh
    set a [string first "MACRO " $t]
    set b [string last "END LIBRARY" $t]
    if {$a < 0 || $b < 0} { puts stderr "ERROR $f: no MACRO ... END LIBRARY"; exit 1 }
    set mag [file rootname $f].mag
    if {![file exists $mag]} { puts stderr "ERROR $f: no $mag beside it (pin bars)"; exit 1 }
    append body [signal_pins [string trimright [string range $t $a [expr {$b - 1}]]] [bar_rects $mag]] "\n"
}
set fh [open $out w]
puts -nonewline $fh "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n$body"
puts $fh "END LIBRARY"
close $fh
