# Glimmet characteriser: one cell at one corner -> Liberty cell group fragment.
# usage: tclsh char/char.tcl CELL CORNER OUT.frag [-dir CELLDIR] [-build BUILD]
# All 7x7 table points, pin capacitances and leakage states of a cell run as copies of the DUT
# in ONE ngspice transient (model loading dominates the run time).
source [file join [file dirname [info script]] common.tcl]

lassign $argv cell corner outfile
set dir cells/$cell; set build build
foreach {k v} [lrange $argv 3 end] {
    switch -- $k { -dir { set dir $v } -build { set build $v } default { gc::die "bad option $k" } }
}
if {![dict exists $gc::CORNERS $corner]} { gc::die "unknown corner $corner" }
set C [dict get $gc::CORNERS $corner]
set VDD [dict get $C vdd]
set gc::BUILD $build
set info [gc::cellinfo $cell $dir $build]
set class [dict get $info class]
set work $build/char/work/$corner/$cell
set ver [dict get $info ver]
set inputs [dict get $ver inputs]
set outputs [dict get $ver outputs]
set funcs [dict get $ver funcs]

# ------------------------------------------------------------------ common text
proc pgpins {} {
    return {        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
}
}
proc footprint {cell} { regsub {_[0-9]+$} $cell "" f; return $f }
proc whenstr {names vals} {
    set t {}
    foreach n $names v $vals { lappend t [expr {$v ? $n : "!$n"}] }
    return [join $t "&"]
}
proc table {name tmpl idx1 idx2 rows} {
    set s "                $name (\"$tmpl\") \{\n"
    append s "                    index_1(\"[gc::fmtlist $idx1]\");\n"
    if {[llength $idx2]} { append s "                    index_2(\"[gc::fmtlist $idx2]\");\n" }
    set r {}
    foreach row $rows { lappend r "\"[gc::fmtlist $row]\"" }
    append s "                    values([join $r ", \\\n                        "]);\n"
    append s "                \}\n"
    return $s
}

# ------------------------------------------------------------------ deck building
set TA 0.2
set H [dict get $C half]
set TB [expr {$TA + $H}]
set TEND [expr {$TA + 2*$H}]
set slews [gc::geom $gc::SLEW_MIN $gc::SLEW_MAX $gc::NSLEW]
set deck [gc::deck_head $corner "char $cell $corner" [dict get $info netfile]]
append deck "Vhi vhi 0 $VDD\n"
set meas {}
set ncopies 0
proc supply {name} {
    global deck VDD
    append deck "Vdd_$name vdd_$name 0 $VDD\n"
}
proc ramp {name node v0 v1 slew} {
    # linear ramp whose 20-80 % time equals slew
    global deck TA TB
    set T [expr {$slew / 0.6}]
    append deck "Vin_$name $node 0 PWL(0 $v0 ${TA}n $v0 [expr {$TA+$T}]n $v1 ${TB}n $v1 [expr {$TB+$T}]n $v0)\n"
}
# connections for copy: inputs dict pin->node
proc dut {name pinmap} {
    global deck info
    set m [dict create VPWR vdd_$name VPB vdd_$name VGND 0 VNB 0]
    foreach p [dict get $info netports] {
        if {![dict exists $m $p]} {
            if {[dict exists $pinmap $p]} { dict set m $p [dict get $pinmap $p] } else { dict set m $p "nc_${name}_$p" }
        }
    }
    append deck "[gc::inst $name $info $m]\n"
    incr ::ncopies
}
proc m {line} { global deck; append deck ".meas tran $line\n" }

if {$class eq "seq"} { source [file join [file dirname [info script]] seq.tcl] }

# arcs of combinational outputs
set arcs {}
if {$class eq "logic"} {
    foreach o $outputs {
        set f [dict get $funcs $o]
        foreach p $inputs {
            set others [lsearch -all -inline -not -exact $inputs $p]
            set n [llength $others]
            set pos {}; set neg {}
            for {set v 0} {$v < (1 << $n)} {incr v} {
                set a [dict create]; set vals {}
                for {set i 0} {$i < $n} {incr i} {
                    set b [expr {($v >> ($n - 1 - $i)) & 1}]
                    dict set a [lindex $others $i] $b; lappend vals $b
                }
                dict set a $p 0; set f0 [gc::evalf $f $a]
                dict set a $p 1; set f1 [gc::evalf $f $a]
                if {$f0 != $f1} {
                    if {$f1} { if {![llength $pos]} { set pos $vals } } else { if {![llength $neg]} { set neg $vals } }
                }
            }
            set haspos 0; set hasneg 0
            for {set v 0} {$v < (1 << $n)} {incr v} {
                set a [dict create]
                for {set i 0} {$i < $n} {incr i} { dict set a [lindex $others $i] [expr {($v >> ($n - 1 - $i)) & 1}] }
                dict set a $p 0; set f0 [gc::evalf $f $a]
                dict set a $p 1; set f1 [gc::evalf $f $a]
                if {$f0 != $f1} { if {$f1} { set haspos 1 } else { set hasneg 1 } }
            }
            set nonunate [expr {$haspos && $hasneg}]
            if {$haspos} { lappend arcs [dict create out $o pin $p others $others vec $pos sense positive_unate when [expr {$nonunate ? [whenstr $others $pos] : ""}]] }
            if {$hasneg} { lappend arcs [dict create out $o pin $p others $others vec $neg sense negative_unate when [expr {$nonunate ? [whenstr $others $neg] : ""}]] }
        }
    }
}

# loads per output
set loads [dict create]
foreach o $outputs { dict set loads $o [gc::geom $gc::LOAD_MIN [gc::cmax $info $o] 7] }

set ai 0
foreach arc $arcs {
    set o [dict get $arc out]; set p [dict get $arc pin]
    set pm [dict create]
    foreach q [dict get $arc others] b [dict get $arc vec] { dict set pm $q [expr {$b ? "vhi" : "0"}] }
    set rise_out [expr {[dict get $arc sense] eq "positive_unate"}]
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set nm a${ai}_${i}_$j
            supply $nm
            ramp $nm in_$nm 0 $VDD [lindex $slews $i]
            dict set pm $p in_$nm
            dict set pm $o out_$nm
            dut $nm $pm
            append deck "Cl_$nm out_$nm 0 [lindex [dict get $loads $o] $j]p\n"
            # input rising edge -> output edge e1, falling -> e2
            set e1 [expr {$rise_out ? "rise" : "fall"}]; set e2 [expr {$rise_out ? "fall" : "rise"}]
            set half [expr {$VDD/2}]; set lo [expr {0.2*$VDD}]; set hi [expr {0.8*$VDD}]
            m "d1_$nm trig v(in_$nm) val=$half rise=1 targ v(out_$nm) val=$half $e1=1"
            m "d2_$nm trig v(in_$nm) val=$half fall=1 targ v(out_$nm) val=$half $e2=1"
            foreach k {1 2} e [list $e1 $e2] {
                if {$e eq "rise"} { m "t${k}_$nm trig v(out_$nm) val=$lo rise=1 targ v(out_$nm) val=$hi rise=1" } \
                else { m "t${k}_$nm trig v(out_$nm) val=$hi fall=1 targ v(out_$nm) val=$lo fall=1" }
            }
            m "q1_$nm integ i(Vdd_$nm) from=${TA}n to=${TB}n"
            m "q2_$nm integ i(Vdd_$nm) from=${TB}n to=${TEND}n"
            m "s1_$nm find v(out_$nm) at=[expr {$TB-0.05}]n"
            m "s2_$nm find v(out_$nm) at=[expr {$TEND-0.05}]n"
        }
    }
    incr ai
}

# input pin capacitance copies (logic cells): first sensitizing vector of the pin
set capslew [lindex $slews 2]
foreach p $inputs {
    set pm [dict create]
    set found 0
    foreach arc $arcs {
        if {[dict get $arc pin] eq $p} {
            foreach q [dict get $arc others] b [dict get $arc vec] { dict set pm $q [expr {$b ? "vhi" : "0"}] }
            set found 1; break
        }
    }
    if {!$found} { foreach q $inputs { if {$q ne $p} { dict set pm $q 0 } } }
    set nm cap_$p
    supply $nm
    ramp $nm in_$nm 0 $VDD $capslew
    dict set pm $p in_$nm
    foreach o $outputs { dict set pm $o out_${nm}_$o; append deck "Cl_${nm}_$o out_${nm}_$o 0 ${gc::LOAD_MIN}p\n" }
    dut $nm $pm
    m "qcr_$p integ i(Vin_$nm) from=${TA}n to=${TB}n"
    m "qcf_$p integ i(Vin_$nm) from=${TB}n to=${TEND}n"
}

# leakage: every input state (a single state for cells without inputs)
set nin [llength $inputs]
set leaknames {}
for {set v 0} {$v < (1 << $nin)} {incr v} {
    set pm [dict create]; set vals {}
    for {set i 0} {$i < $nin} {incr i} {
        set b [expr {($v >> ($nin - 1 - $i)) & 1}]
        dict set pm [lindex $inputs $i] [expr {$b ? "vhi" : "0"}]; lappend vals $b
    }
    set nm lk$v
    supply $nm
    foreach o $outputs { dict set pm $o out_${nm}_$o; append deck "Cl_${nm}_$o out_${nm}_$o 0 ${gc::LOAD_MIN}p\n" }
    dut $nm $pm
    m "il_$nm avg i(Vdd_$nm) from=[expr {$TEND-1.0}]n to=${TEND}n"
    lappend leaknames [list $nm $vals]
}


append deck ".option method=gear\n"
append deck ".tran 2p ${TEND}n 0 20p\n.end\n"

set res [gc::ngspice $deck $work]
set simtime [dict get $res _time]

# ------------------------------------------------------------------ results -> Liberty
proc val {k} { global res; return [gc::get $res $k] }
set L ""
append L "    cell (\"$cell\") \{\n"
set leaks {}
foreach ln $leaknames {
    lassign $ln nm vals
    set p [expr {-[val il_$nm] * $VDD * 1e9}]
    if {$p < 0} { set p 0.0 }
    lappend leaks $p
    if {$nin} {
        append L "        leakage_power () \{\n            value : [gc::fmt $p];\n            when : \"[whenstr $inputs $vals]\";\n        \}\n"
    }
}
set avg 0.0; foreach p $leaks { set avg [expr {$avg + $p}] }; set avg [expr {$avg / [llength $leaks]}]
append L "        area : [gc::fmt [dict get $info area]];\n"
append L "        cell_footprint : \"[footprint $cell]\";\n"
append L "        cell_leakage_power : [gc::fmt $avg];\n"
switch -- $class {
    tap   { append L "        dont_touch : true;\n        dont_use : true;\n" }
    fill  { append L "        dont_touch : true;\n        dont_use : true;\n        is_filler_cell : true;\n" }
    decap { append L "        dont_touch : true;\n        dont_use : true;\n        is_decap_cell : true;\n" }
}
if {$class eq "logic"} { append L "        driver_waveform_fall : \"ramp\";\n        driver_waveform_rise : \"ramp\";\n" }
append L [pgpins]

set stats [dict create sims [expr {$ncopies}] time $simtime points [expr {[llength $arcs]*49}]]
if {$class eq "logic"} {
    foreach p $inputs {
        set cr [expr {-[val qcr_$p] / $VDD * 1e12}]
        set cf [expr {[val qcf_$p] / $VDD * 1e12}]
        append L "        pin (\"$p\") \{\n"
        append L "            capacitance : [gc::fmt [expr {($cr+$cf)/2}]];\n"
        append L "            clock : \"false\";\n            direction : \"input\";\n"
        append L "            fall_capacitance : [gc::fmt $cf];\n"
        append L "            max_transition : [gc::fmt $gc::SLEW_MAX];\n"
        append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append L "            rise_capacitance : [gc::fmt $cr];\n"
        append L "        \}\n"
    }
}
foreach o $outputs {
    append L "        pin (\"$o\") \{\n            direction : \"output\";\n"
    set f [dict get $funcs $o]
    if {$class eq "tie"} {
        set c [gc::evalf $f {}]
        append L "            function : \"$c\";\n"
        append L "            max_capacitance : [gc::fmt [lindex [dict get $loads $o] end]];\n"
        append L "            max_transition : [gc::fmt $gc::SLEW_MAX];\n"
        append L "            power_down_function : \"[expr {$c ? "!VPWR" : "VGND"}]\";\n"
        append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n        \}\n"
        continue
    }
    append L "            function : \"[gc::libfunc $f]\";\n"
    set ld [dict get $loads $o]
    set ip ""; set tm ""; set maxtr 0.0
    set ai 0
    foreach arc $arcs {
        if {[dict get $arc out] ne $o} { incr ai; continue }
        set rise_out [expr {[dict get $arc sense] eq "positive_unate"}]
        foreach q {cr cf trr trf pr pf} { set $q {} }
        for {set i 0} {$i < 7} {incr i} {
            foreach q {rcr rcf rtr rtf rpr rpf} { set $q {} }
            for {set j 0} {$j < 7} {incr j} {
                set nm a${ai}_${i}_$j
                set c [lindex $ld $j]
                foreach k {1 2} { set s [val s${k}_$nm]
                    set want [expr {($k == 1) == $rise_out ? $VDD : 0.0}]
                    if {abs($s - $want) > 0.02*$VDD} { gc::die "$cell $nm: output not settled ($s V, expected $want) - lengthen the half period" } }
                set d1 [expr {[val d1_$nm]*1e9}]; set d2 [expr {[val d2_$nm]*1e9}]
                set t1 [expr {[val t1_$nm]*1e9}]; set t2 [expr {[val t2_$nm]*1e9}]
                # internal energy (pJ) = supply energy - 1/2 C V^2
                set e1 [expr {-[val q1_$nm] * $VDD * 1e12 - 0.5*$c*$VDD*$VDD}]
                set e2 [expr {-[val q2_$nm] * $VDD * 1e12 - 0.5*$c*$VDD*$VDD}]
                if {$rise_out} { lappend rcr $d1; lappend rtr $t1; lappend rpr $e1; lappend rcf $d2; lappend rtf $t2; lappend rpf $e2 } \
                else { lappend rcf $d1; lappend rtf $t1; lappend rpf $e1; lappend rcr $d2; lappend rtr $t2; lappend rpr $e2 }
                foreach t [list $t1 $t2] { if {$t > $maxtr} { set maxtr $t } }
            }
            lappend cr $rcr; lappend cf $rcf; lappend trr $rtr; lappend trf $rtf; lappend pr $rpr; lappend pf $rpf
        }
        set w [dict get $arc when]
        append ip "            internal_power () \{\n"
        append ip [table fall_power power_outputs_1 $slews $ld $pf]
        append ip "                related_pin : \"[dict get $arc pin]\";\n"
        append ip [table rise_power power_outputs_1 $slews $ld $pr]
        if {$w ne ""} { append ip "                when : \"$w\";\n" }
        append ip "            \}\n"
        append tm "            timing () \{\n"
        append tm [table cell_fall del_1_7_7 $slews $ld $cf]
        append tm [table cell_rise del_1_7_7 $slews $ld $cr]
        append tm [table fall_transition del_1_7_7 $slews $ld $trf]
        append tm "                related_pin : \"[dict get $arc pin]\";\n"
        append tm [table rise_transition del_1_7_7 $slews $ld $trr]
        if {$w ne ""} { append tm "                sdf_cond : \"[string map {& " & " ! "!"} $w]\";\n" }
        append tm "                timing_sense : \"[dict get $arc sense]\";\n"
        append tm "                timing_type : \"combinational\";\n"
        if {$w ne ""} { append tm "                when : \"$w\";\n" }
        append tm "            \}\n"
        incr ai
    }
    append L $ip
    append L "            max_capacitance : [gc::fmt [lindex $ld end]];\n"
    append L "            max_transition : [gc::fmt $maxtr];\n"
    append L "            power_down_function : \"(!VPWR + VGND)\";\n"
    append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append L $tm
    append L "        \}\n"
}
append L "    \}\n"
gc::writefile $outfile $L
gc::writefile [file rootname $outfile].stats "cell $cell corner $corner class $class netlist [dict get $info netkind] copies $ncopies tablepoints [dict get $stats points] ngspice_s $simtime\n"
puts "char $cell $corner: class $class, [dict get $info netkind] netlist, $ncopies DUT copies, [dict get $stats points] table points, ngspice ${simtime}s"
