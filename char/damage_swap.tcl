# Damage test for the function check: swap the first two inputs of a cell INSIDE its netlist body
# (port line unchanged, as a wiring error in the layout would do) and require char_func to FAIL.
# usage: tclsh char/damage_swap.tcl CELL -dir D -build B [-results R]
source [file join [file dirname [info script]] common.tcl]
set cell [lindex $argv 0]
set opt [dict create -dir cells/$cell -build build -results ""]
foreach {k v} [lrange $argv 1 end] { dict set opt $k $v }
set build [dict get $opt -build]
set gc::BUILD $build
set results [dict get $opt -results]; if {$results eq ""} { set results $build/results }
set ::env(CHAR_REQUIRE_PEX) 0
set info [gc::cellinfo $cell [dict get $opt -dir] $build]
lassign [dict get $info ver inputs] a b
set out $results/char_damage_swap__$cell.txt
if {$b eq ""} { gc::writefile $out "FAIL $cell has fewer than two inputs\n"; puts [gc::readfile $out]; exit 1 }
set src [dict get $info netfile]
set lines {}; set in 0
foreach l [split [gc::readfile $src] \n] {
    set t [string trim $l]
    if {[string match -nocase ".subckt $cell *" $t]} { set in 1; lappend lines $l; continue }
    if {$in && [string match -nocase ".ends*" $t]} { set in 0 }
    if {$in && ![string match "\\**" $t]} {
        set w {}
        foreach x $l { lappend w [expr {$x eq $a ? $b : ($x eq $b ? $a : $x)}] }
        set l [join $w " "]
    }
    lappend lines $l
}
set dmg $build/char/damage/swap/$cell.spice
gc::writefile $dmg [join $lines \n]
set tmp $build/char/damage/swap/results
file mkdir $tmp
set r [catch {exec tclsh [file join [file dirname [info script]] check.tcl] $cell -dir [dict get $opt -dir] -build $build \
    -netfile $dmg -what func -corners tt -results $tmp -tag _swapped -schematic-ok 1 2>@1} msg]
set f $tmp/char_func_swapped__$cell.txt
if {![file exists $f]} { gc::writefile $out "FAIL check did not run on the damaged netlist: $msg\n"; puts [gc::readfile $out]; exit 1 }
set v [gc::readfile $f]
if {[string match "FAIL*" $v]} {
    gc::writefile $out "PASS inputs $a and $b swapped in $dmg: function check caught it ([string trim [string range $v 5 end]])\n"
} else {
    gc::writefile $out "FAIL inputs $a and $b swapped in $dmg but the function check still passed\n"
}
puts -nonewline [gc::readfile $out]
exit [string match "FAIL*" [gc::readfile $out]]
