# Glimmet characterisation checks for one cell (one ngspice run per corner).
#  func : ngspice on the (pex) netlist over a random stimulus vs. the Verilog model under iverilog
#         (tie cells: values vs. the model, and DC levels under a resistive load)
#  arc  : first timing arc re-simulated at table point (3,3); cell_rise/fall and transitions within ARC_GATE
#         of the simulation. The same compare judges damaged Liberty copies (results damage_<fault>_<check>__<cell>):
#         cell_rise halved; each entry at (3,3) set to sim x 1.11 or 0.89 must fail, x 1.09 or 0.91
#         must pass; rise/fall tables swapped must fail where the two simulated values differ by more than the gate
#  dc   : tap/fill/decap/tie leakage vs. the stated leakage; decap capacitance measured and stated
# usage: tclsh char/check.tcl CELL [-dir D] [-build B] [-libs {tt F ss F}] [-netfile F] [-corners {tt ss}]
#                             [-results DIR] [-tag SUFFIX] [-what {func arc dc}] [-schematic-ok 1]
source [file join [file dirname [info script]] common.tcl]

set cell [lindex $argv 0]
set opt [dict create -dir cells/$cell -build build -libs {} -netfile "" -corners {tt ss} -results "" -tag "" -what {func arc dc} -schematic-ok 0]
foreach {k v} [lrange $argv 1 end] { if {![dict exists $opt $k]} { gc::die "bad option $k" }; dict set opt $k $v }
set build [dict get $opt -build]
set gc::BUILD $build
set results [dict get $opt -results]; if {$results eq ""} { set results $build/results }
set tag [dict get $opt -tag]
if {[dict get $opt -schematic-ok]} { set ::env(CHAR_REQUIRE_PEX) 0 }
set info [gc::cellinfo $cell [dict get $opt -dir] $build]
if {[dict get $opt -netfile] ne ""} {
    dict set info netfile [dict get $opt -netfile]
    dict set info netports [dict get [gc::read_subckt [dict get $opt -netfile] $cell] ports]
}
set class [dict get $info class]
set ver [dict get $info ver]
set inputs [dict get $ver inputs]
set outputs [dict get $ver outputs]
set funcs [dict get $ver funcs]
set what [dict get $opt -what]
set work $build/char/check/$cell$tag

set anyfail 0
proc result {check ok msg} {
    global results cell tag
    if {!$ok} { set ::anyfail 1 }
    set f $results/char_$check${tag}__$cell.txt
    gc::writefile $f "[expr {$ok ? "PASS" : "FAIL"}] $msg\n"
    puts "[expr {$ok ? "PASS" : "FAIL"}] char_$check${tag}__$cell: $msg"
}

# ------------------------------------------------------------------ Liberty reading (own format, brace matching)
# the arc gate, the one home of its tolerance: |sim - lib| / |sim| of each compared table entry at most this
set ARC_GATE 0.10
# the scales of spec/faults.tsv lib-plus, lib-minus, lib-inside: a Liberty entry 11 % off the simulation
# must fail the gate and 9 % off must pass, so the damage cases also catch a gate that was widened or tightened
set LIB_FAULT_SCALE {lib-plus 1.11 lib-minus 0.89 lib-inside 1.09 lib-inside 0.91}
# offset of the brace closing the group whose header starts at text offset start
proc group_end {text start} {
    set j [string first "\{" $text $start]; set depth 0
    for {set k $j} {$k < [string length $text]} {incr k} {
        set c [string index $text $k]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return $k
}
proc group_body {text start} { return [string range $text [string first "\{" $text $start] [group_end $text $start]] }
proc lib_cell_block {libfile cell} {
    set d [gc::readfile $libfile]
    set i [string first "cell (\"$cell\")" $d]
    if {$i < 0} { return "" }
    return [string range $d $i [group_end $d $i]]
}
# offset in Liberty text d of the cell's first timing group with a cell_rise table (the checked arc), or -1
proc lib_first_arc_at {d cell} {
    set ci [string first "cell (\"$cell\")" $d]
    if {$ci < 0} { return -1 }
    set ce [group_end $d $ci]
    set i $ci
    while {1} {
        set i [string first "timing ()" $d [expr {$i+1}]]
        if {$i < 0 || $i > $ce} { return -1 }
        if {[string first "cell_rise (" [string range $d $i [group_end $d $i]]] >= 0} { return $i }
    }
}
# {start end} of table tb (header to closing brace) inside the arc group at offset ai
proc lib_table_span {d ai tb} {
    set k [string first "$tb (" $d $ai]
    if {$k < 0 || $k > [group_end $d $ai]} { error "no $tb table in the arc at offset $ai" }
    return [list $k [group_end $d $k]]
}
proc lib_first_arc {libfile cell} {
    set d [gc::readfile $libfile]
    set ai [lib_first_arc_at $d $cell]
    if {$ai < 0} { return "" }
    set t [group_body $d $ai]
    set a [dict create when "" related_pin "" sense ""]
    regexp {related_pin : "([^"]+)"} $t -> rp; dict set a related_pin $rp
    regexp {timing_sense : "([^"]+)"} $t -> s; dict set a sense $s
    if {[regexp {\n\s*when : "([^"]+)"} $t -> w]} { dict set a when $w }
    # output pin: the last 'pin ("X")' before the timing group
    set pre [string range $d [string first "cell (\"$cell\")" $d] $ai]
    set pins [regexp -all -inline {pin \("([^"]+)"\)} $pre]
    dict set a out [lindex $pins end]
    foreach tb {cell_rise cell_fall rise_transition fall_transition} {
        set k [string first "$tb (" $t]
        set g [group_body $t $k]
        regexp {index_1\("([^"]+)"\)} $g -> i1
        regexp {index_2\("([^"]+)"\)} $g -> i2
        regexp {values\((.*?)\);} $g -> vals
        set rows {}
        foreach r [regexp -all -inline {"[^"]+"} $vals] { lappend rows [split [string map {\" "" " " ""} $r] ,] }
        dict set a $tb [dict create i1 [split [string map {" " ""} $i1] ,] i2 [split [string map {" " ""} $i2] ,] v $rows]
    }
    return $a
}
# Liberty text d with entry (row r, column c) of the arc's table tb set to val, printed with the
# decimals the entry had
proc lib_set_entry {d cell tb r c val} {
    lassign [lib_table_span $d [lib_first_arc_at $d $cell] $tb] k ke
    set vi [string first "values(" $d $k]
    lassign [lindex [regexp -all -indices -inline {"[^"]*"} [string range $d $vi $ke]] $r] rs re
    set rs [expr {$vi + $rs + 1}]; set re [expr {$vi + $re - 1}]
    set f [split [string range $d $rs $re] ,]
    set old [string trim [lindex $f $c]]
    set nd 7; regexp {\.(\d+)$} $old -> fr; if {[info exists fr]} { set nd [string length $fr] }
    lset f $c [regsub {\S+} [lindex $f $c] [format %.${nd}f $val]]
    return "[string range $d 0 [expr {$rs-1}]][join $f ,][string range $d [expr {$re+1}] end]"
}
# Liberty text d with the bodies of the arc's tables ta and tb exchanged
proc lib_swap_tables {d cell ta tb} {
    set ai [lib_first_arc_at $d $cell]
    lassign [lib_table_span $d $ai $ta] a0 a1; set a0 [string first "\{" $d $a0]
    lassign [lib_table_span $d $ai $tb] b0 b1; set b0 [string first "\{" $d $b0]
    if {$a0 > $b0} { lassign [list $a0 $a1 $b0 $b1] b0 b1 a0 a1 }
    return "[string range $d 0 [expr {$a0-1}]][string range $d $b0 $b1][string range $d [expr {$a1+1}] [expr {$b0-1}]][string range $d $a0 $a1][string range $d [expr {$b1+1}] end]"
}
# every value of the arc's table tb halved
proc lib_halve_table {d cell tb} {
    lassign [lib_table_span $d [lib_first_arc_at $d $cell] $tb] k ke
    set vi [string first "values(" $d $k]; set ve [string first ");" $d $vi]
    set nt [regsub -all {[-0-9]+\.[0-9]+} [string range $d $vi $ve] {[expr {\0/2.0}]}]
    return "[string range $d 0 [expr {$vi-1}]][subst -nobackslashes -novariables $nt][string range $d [expr {$ve+1}] end]"
}
# the arc gate: which of the four entries at (3,3) of arc arcd are off the simulated values m by more than ARC_GATE
proc compare {arcd m} {
    set bad {}; set txt {}
    foreach tb {cell_rise cell_fall rise_transition fall_transition} {
        set tv [lindex [dict get $arcd $tb v] 3 3]
        set sv [dict get $m $tb]
        set err [expr {abs($sv - $tv) / max(abs($sv), 1e-4)}]
        lappend txt "$tb sim [format %.4f $sv] lib [format %.4f $tv] ([format %.1f [expr {100*$err}]] %)"
        if {$err > $::ARC_GATE} { lappend bad $tb }
    }
    return [list $bad [join $txt ", "]]
}
proc lib_attr {libfile cell attr} {
    set b [lib_cell_block $libfile $cell]
    if {[regexp "\\n\\s*$attr : (\[-0-9.eE\]+);" $b -> v]} { return $v }
    return ""
}

# ------------------------------------------------------------------ stimulus
proc lcg {} { global seed; set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]; return [expr {($seed >> 16) & 1}] }
set nin [llength $inputs]
set vectors {}
if {$class eq "logic"} {
    set seed 20240517
    # every input combination once, then random vectors (fixed seed)
    for {set v 0} {$v < (1 << $nin)} {incr v} {
        set r {}; for {set i 0} {$i < $nin} {incr i} { lappend r [expr {($v >> ($nin - 1 - $i)) & 1}] }; lappend vectors $r
    }
    set nrand [expr {max(24, 4 * (1 << $nin))}]
    for {set k 0} {$k < $nrand} {incr k} { set r {}; foreach p $inputs { lappend r [lcg] }; lappend vectors $r }
}
if {$class eq "seq"} {
    set seed 20240518
    for {set k 0} {$k < 32} {incr k} { lappend vectors [list [lcg]] }
    set inputs {D}
}
# ns per vector; a flip-flop's clock rises 2 ns into it and stays high PH ns (the extracted hardened
# flip-flops take up to 1.7 ns CLK->Q at ss: a 1 ns pulse in a 4 ns vector did not load them)
if {$class eq "seq"} { set P 8.0; set PH 4.0 } else { set P 4.0 }
set FSLEW 0.1

# Verilog reference with iverilog
proc iverilog_ref {} {
    global cell info vectors inputs outputs P work
    file mkdir $work
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    foreach p $inputs { append tb "  reg $p;\n" }
    if {$::class eq "seq"} { append tb "  reg CLK;\n  initial begin CLK = 0; #2; forever begin CLK = 1; #$::PH; CLK = 0; #[expr {$P - $::PH}]; end end\n" }
    foreach o $outputs { append tb "  wire $o;\n" }
    set conn {}; foreach p [concat $inputs $outputs] { lappend conn ".$p\($p\)" }
    if {$::class eq "seq"} { lappend conn ".CLK(CLK)" }
    append tb "  $cell dut ([join $conn ", "]);\n  initial begin\n"
    set k 0
    foreach v $vectors {
        foreach p $inputs b $v { append tb "    $p = 1'b$b;\n" }
        append tb "    #[expr {$P - 0.2}];\n"
        set fmt "V $k"; set args {}
        foreach o $outputs { append fmt " %b"; lappend args $o }
        if {[llength $outputs]} { append tb "    \$display(\"$fmt\", [join $args ", "]);\n" } else { append tb "    \$display(\"$fmt\");\n" }
        append tb "    #0.2;\n"
        incr k
    }
    if {![llength $vectors]} {
        append tb "    #1;\n"
        set fmt "V 0"; set args {}
        foreach o $outputs { append fmt " %b"; lappend args $o }
        append tb "    \$display(\"$fmt\", [join $args ", "]);\n"
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    gc::writefile $work/tb.v $tb
    set extra {}
    if {[regexp {udp_} [gc::readfile [dict get $info dir]/$cell.v]]} { lappend extra $gc::PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v }
    exec iverilog -g2012 -DUNIT_DELAY= -o $work/tb.vvp $work/tb.v [dict get $info dir]/$cell.v {*}$extra
    set out [exec vvp -n $work/tb.vvp]
    set ref [dict create]
    foreach l [split $out \n] { if {[regexp {^V (\d+) ?(.*)$} $l -> k vals]} { dict set ref $k $vals } }
    return $ref
}

# ------------------------------------------------------------------ damaged Liberty copies of the arc
# Each copy is written as a real Liberty file, re-read by lib_first_arc and judged by compare, with
# the simulation of the arc check (no further ngspice run). Verdicts per corner, one result per case.
set dmg [dict create]
proc dmg_note {fault check corner ok msg} {
    dict lappend ::dmg "$fault $check" [list $ok "$corner $msg"]
}
# write Liberty text d as damaged copy name, re-read it: {bad txt arc}
proc dmg_read {corner name d} {
    set f $::build/char/damage/$corner/$::cell.$name.lib
    gc::writefile $f $d
    set darc [lib_first_arc $f $::cell]
    return [list {*}[compare $darc $::m_sim] $darc]
}
proc at33 {arcd tb} { return [lindex [dict get $arcd $tb v] 3 3] }
proc arc_damage {corner libfile arc m bad} {
    set ::m_sim $m
    set d [gc::readfile $libfile]
    set all {cell_rise cell_fall rise_transition fall_transition}
    # every value of cell_rise halved
    lassign [dmg_read $corner delay-half [lib_halve_table $d $::cell cell_rise]] dbad dtxt
    if {"cell_rise" in $bad} { dmg_note lib-delay-half arc $corner 0 "undamaged copy already fails cell_rise" } \
    elseif {"cell_rise" ni $dbad} { dmg_note lib-delay-half arc $corner 0 "halved cell_rise NOT caught ($dtxt)" } \
    else { dmg_note lib-delay-half arc $corner 1 "halved cell_rise caught ($dtxt)" }
    # one entry at the checked point set to sim x the fault's scale: just outside and just inside the gate
    set G $::ARC_GATE
    foreach tb $all {
        set sv [dict get $m $tb]
        foreach {fault f} $::LIB_FAULT_SCALE {
            set val [expr {$sv*$f}]
            lassign [dmg_read $corner $fault-$tb-[format %.2f $f] [lib_set_entry $d $::cell $tb 3 3 $val]] dbad dtxt darc
            # the write must land on the checked entry and on no other
            set moved {}
            foreach o $all { if {$o ne $tb && [at33 $darc $o] != [at33 $arc $o]} { lappend moved $o } }
            set got [at33 $darc $tb]
            set what "$tb x[format %.2f $f] of sim [format %.5f $sv] = lib [format %.7f $got], err [format %.2f [expr {100*abs($sv-$got)/abs($sv)}]] %"
            if {abs($got - $val) > 1e-6 || [llength $moved]} {
                dmg_note $fault $tb $corner 0 "damaged copy not as intended: $what, changed also: $moved"
            } elseif {$fault eq "lib-inside"} {
                dmg_note $fault $tb $corner [expr {$tb ni $dbad}] "$what: [expr {$tb in $dbad ? "FAILS the gate of [expr {100*$G}] %" : "passes"}]"
            } elseif {$tb in $bad} {
                dmg_note $fault $tb $corner 0 "undamaged copy already fails $tb"
            } else {
                dmg_note $fault $tb $corner [expr {$tb in $dbad}] "$what: [expr {$tb in $dbad ? "caught" : "NOT caught"}]"
            }
        }
    }
    # rise and fall tables swapped: visible only where the cell's two simulated values differ by
    # more than the gate (a correct table swapped is then off by more than the gate)
    foreach {what ta tb} {delay-swap cell_rise cell_fall transition-swap rise_transition fall_transition} {
        set a [dict get $m $ta]; set b [dict get $m $tb]
        set diff [expr {abs($a-$b)/min(abs($a),abs($b))}]
        if {$diff <= $G} continue
        lassign [dmg_read $corner $what [lib_swap_tables $d $::cell $ta $tb]] dbad dtxt darc
        set caught [expr {$ta in $dbad || $tb in $dbad}]
        set txt "$ta/$tb sim [format %.4f $a]/[format %.4f $b] differ [format %.1f [expr {100*$diff}]] %; swapped copy lib [format %.4f [at33 $darc $ta]]/[format %.4f [at33 $darc $tb]]"
        if {[at33 $darc $ta] != [at33 $arc $tb] || [at33 $darc $tb] != [at33 $arc $ta]} { dmg_note lib-edge $what $corner 0 "tables not swapped: $txt" } \
        elseif {$ta in $bad || $tb in $bad} { dmg_note lib-edge $what $corner 0 "undamaged copy already fails $ta/$tb" } \
        else { dmg_note lib-edge $what $corner $caught "[expr {$caught ? "caught" : "NOT caught"}]: $txt" }
    }
}
proc dmg_results {} {
    global results cell tag
    dict for {k notes} $::dmg {
        lassign $k fault check
        set ok 1; set msg {}
        foreach n $notes { lassign $n o t; if {!$o} { set ok 0 }; lappend msg $t }
        if {!$ok} { set ::anyfail 1 }
        set v [expr {$ok ? "PASS" : "FAIL"}]
        gc::writefile $results/damage_${fault}_$check${tag}__$cell.txt "$v [join $msg "; "]\n"
        puts "$v damage_${fault}_$check${tag}__$cell: [join $msg "; "]"
    }
}

# ------------------------------------------------------------------ per corner deck
set funcfail {}; set funcmsg {}
set arcfail {}; set arcmsg {}
set dcfail {}; set dcmsg {}
set ref ""
if {"func" in $what && $class in {logic tie seq}} { set ref [iverilog_ref] }

foreach corner [dict get $opt -corners] {
    set C [dict get $gc::CORNERS $corner]
    set VDD [dict get $C vdd]
    set half [expr {$VDD/2}]; set lo [expr {0.2*$VDD}]; set hi [expr {0.8*$VDD}]
    set deck [gc::deck_head $corner "check $cell $corner" [dict get $info netfile]]
    append deck "Vhi vhi 0 $VDD\n"
    set TEND 1.0
    # --- function
    if {"func" in $what && $class in {logic seq}} {
        set nv [llength $vectors]
        append deck "Vdd_f vdd_f 0 $VDD\n"
        set m [dict create VPWR vdd_f VPB vdd_f VGND 0 VNB 0]
        set T [expr {$FSLEW/0.6}]
        foreach p $inputs {
            set idx [lsearch $inputs $p]
            set pwl "0 [expr {[lindex $vectors 0 $idx]*$VDD}]"
            for {set k 1} {$k < $nv} {incr k} {
                set t0 [expr {$k*$P}]
                append pwl " ${t0}n [expr {[lindex $vectors [expr {$k-1}] $idx]*$VDD}] [expr {$t0+$T}]n [expr {[lindex $vectors $k $idx]*$VDD}]"
            }
            append deck "Vf_$p fin_$p 0 PWL($pwl)\n"
            dict set m $p fin_$p
        }
        foreach o $outputs {
            dict set m $o fout_$o
            append deck "Cf_$o fout_$o 0 [lindex [gc::geom $gc::LOAD_MIN [gc::cmax $info $o] 7] 3]p\n"
        }
        if {$class eq "seq"} {
            # D changes at k*P (0.1 ns ramp); CLK rises at k*P+2, falls at k*P+2+PH
            set pwl "0 0"
            for {set k 0} {$k < $nv} {incr k} { set t [expr {$k*$P}]; set tf [expr {$t + 2 + $PH}]
                append pwl " [expr {$t+1.95}]n 0 [expr {$t+2.05}]n $VDD [expr {$tf-0.05}]n $VDD [expr {$tf+0.05}]n 0" }
            append deck "Vf_CLK fin_CLK 0 PWL($pwl)\n"
            dict set m CLK fin_CLK
        }
        foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_f_$p } }
        append deck "[gc::inst func $info $m]\n"
        for {set k 0} {$k < $nv} {incr k} {
            foreach o $outputs { append deck ".meas tran fs_${o}_$k find v(fout_$o) at=[expr {($k+1)*$P - 0.2}]n\n" }
        }
        set TEND [expr {max($TEND, $nv*$P)}]
    }
    # --- tie: DC levels, unloaded and under a resistive load (10 uA at the rail)
    if {$class eq "tie"} {
        append deck "Vdd_t vdd_t 0 $VDD\n"
        set m [dict create VPWR vdd_t VPB vdd_t VGND 0 VNB 0]
        foreach o $outputs { dict set m $o tout_$o }
        foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_t_$p } }
        append deck "[gc::inst tie $info $m]\n"
        append deck "Vdd_tl vdd_tl 0 $VDD\n"
        set m [dict create VPWR vdd_tl VPB vdd_tl VGND 0 VNB 0]
        set R [expr {$VDD / 10e-6}]
        foreach o $outputs {
            dict set m $o tlout_$o
            set c [gc::evalf [dict get $funcs $o] {}]
            append deck "Rl_$o tlout_$o [expr {$c ? 0 : "vhi"}] $R\n"
        }
        foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_tl_$p } }
        append deck "[gc::inst tiel $info $m]\n"
        foreach o $outputs {
            append deck ".meas tran ts_$o find v(tout_$o) at=0.9n\n.meas tran tl_$o find v(tlout_$o) at=0.9n\n"
        }
    }
    # --- arc at table point (3,3)
    set libfile ""
    if {[dict exists [dict get $opt -libs] $corner]} { set libfile [dict get [dict get $opt -libs] $corner] }
    set arc ""
    if {"arc" in $what && $class eq "seq"} {
        if {$libfile eq "" || ![file exists $libfile]} { gc::die "arc check needs -libs with $corner" }
        set arc [lib_first_arc $libfile $cell]
        if {$arc eq ""} { lappend arcfail $corner; lappend arcmsg "$corner: no CLK->Q arc in $libfile" } else {
            set o [dict get $arc out]
            set slew [lindex [dict get $arc cell_rise i1] 3]; set load [lindex [dict get $arc cell_rise i2] 3]
            set T [expr {$slew/0.6}]
            # CLK edges (50 %) at 3, 11, 21; D=1 from 6, D=0 from 16: edge 2 makes Q rise, edge 3 makes Q fall
            set pw "0 0"
            foreach {t v0 v1} {3 0 1 7 1 0 11 0 1 15 1 0 21 0 1 25 1 0} { append pw " [expr {$t-$T/2}]n [expr {$v0*$VDD}] [expr {$t+$T/2}]n [expr {$v1*$VDD}]" }
            append deck "Vdd_a vdd_a 0 $VDD\nVa ain 0 PWL($pw)\nVad adin 0 PWL(0 0 6n 0 6.05n $VDD 16n $VDD 16.05n 0)\n"
            set m [dict create VPWR vdd_a VPB vdd_a VGND 0 VNB 0 CLK ain D adin $o aout]
            foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_a_$p } }
            append deck "[gc::inst arc $info $m]\nCa aout 0 ${load}p\n"
            set inv [expr {$o eq "Q_N"}]
            set e1 [expr {$inv ? "fall" : "rise"}]; set e2 [expr {$inv ? "rise" : "fall"}]
            append deck ".meas tran ad1 trig v(ain) val=$half rise=2 targ v(aout) val=$half $e1=1 td=9n\n"
            append deck ".meas tran ad2 trig v(ain) val=$half rise=3 targ v(aout) val=$half $e2=1 td=19n\n"
            set tdr [expr {$inv ? "19n" : "9n"}]; set tdf [expr {$inv ? "9n" : "19n"}]
            append deck ".meas tran atr trig v(aout) val=$lo rise=1 td=$tdr targ v(aout) val=$hi rise=1 td=$tdr\n"
            append deck ".meas tran atf trig v(aout) val=$hi fall=1 td=$tdf targ v(aout) val=$lo fall=1 td=$tdf\n"
            dict set arc sense [expr {$inv ? "negative_unate" : "positive_unate"}]
            dict set arc related_pin CLK
            set TEND [expr {max($TEND, 30.0)}]
        }
    }
    if {"arc" in $what && $class eq "logic"} {
        if {$libfile eq "" || ![file exists $libfile]} { gc::die "arc check needs -libs with $corner" }
        set arc [lib_first_arc $libfile $cell]
        if {$arc eq ""} { lappend arcfail $corner; lappend arcmsg "$corner: no timing arc in $libfile" } else {
            set pin [dict get $arc related_pin]; set o [dict get $arc out]
            set slew [lindex [dict get $arc cell_rise i1] 3]; set load [lindex [dict get $arc cell_rise i2] 3]
            # side inputs: from 'when' if given, else the first sensitizing vector of the Verilog function
            set side [dict create]
            set others [lsearch -all -inline -not -exact $inputs $pin]
            if {[dict get $arc when] ne ""} {
                foreach t [split [dict get $arc when] &] { if {[string index $t 0] eq "!"} { dict set side [string range $t 1 end] 0 } else { dict set side $t 1 } }
            } else {
                set n [llength $others]
                for {set v 0} {$v < (1 << $n)} {incr v} {
                    set a [dict create]
                    for {set i 0} {$i < $n} {incr i} { dict set a [lindex $others $i] [expr {($v >> ($n-1-$i)) & 1}] }
                    dict set a $pin 0; set f0 [gc::evalf [dict get $funcs $o] $a]
                    dict set a $pin 1; set f1 [gc::evalf [dict get $funcs $o] $a]
                    if {$f0 != $f1 && (($f1 == 1) == ([dict get $arc sense] eq "positive_unate"))} { set side [dict remove $a $pin]; break }
                }
            }
            set ro [expr {[dict get $arc sense] eq "positive_unate"}]
            append deck "Vdd_a vdd_a 0 $VDD\n"
            set T [expr {$slew/0.6}]
            set ta 0.2; set tb 10.2
            append deck "Va ain 0 PWL(0 0 ${ta}n 0 [expr {$ta+$T}]n $VDD ${tb}n $VDD [expr {$tb+$T}]n 0)\n"
            set m [dict create VPWR vdd_a VPB vdd_a VGND 0 VNB 0 $pin ain $o aout]
            foreach q $others { dict set m $q [expr {[dict get $side $q] ? "vhi" : 0}] }
            foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_a_$p } }
            append deck "[gc::inst arc $info $m]\nCa aout 0 ${load}p\n"
            set e1 [expr {$ro ? "rise" : "fall"}]; set e2 [expr {$ro ? "fall" : "rise"}]
            append deck ".meas tran ad1 trig v(ain) val=$half rise=1 targ v(aout) val=$half $e1=1\n"
            append deck ".meas tran ad2 trig v(ain) val=$half fall=1 targ v(aout) val=$half $e2=1\n"
            append deck ".meas tran atr trig v(aout) val=$lo rise=1 targ v(aout) val=$hi rise=1\n"
            append deck ".meas tran atf trig v(aout) val=$hi fall=1 targ v(aout) val=$lo fall=1\n"
            set TEND [expr {max($TEND, 20.2)}]
        }
    }
    # --- DC leakage / decap capacitance (non-logic cells)
    if {"dc" in $what && $class in {tap fill decap tie}} {
        append deck "Vdd_l vdd_l 0 $VDD\n"
        set m [dict create VPWR vdd_l VPB vdd_l VGND 0 VNB 0]
        foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_l_$p } }
        append deck "[gc::inst leak $info $m]\n"
        append deck ".meas tran dcl avg i(Vdd_l) from=0.5n to=0.9n\n"
        # small-signal capacitance at VDD: supply step of 5 %
        set dv [expr {0.05*$VDD}]
        append deck "Vdd_c vdd_c 0 PWL(0 $VDD 1n $VDD 1.1n [expr {$VDD+$dv}])\n"
        set m [dict create VPWR vdd_c VPB vdd_c VGND 0 VNB 0]
        foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_c_$p } }
        append deck "[gc::inst capm $info $m]\n"
        append deck ".meas tran dcq integ i(Vdd_c) from=0.9n to=2.0n\n"
        set TEND [expr {max($TEND, 2.0)}]
    }
    append deck ".option method=gear\n.tran 2p ${TEND}n 0 20p\n.end\n"
    set res [gc::ngspice $deck $work/$corner]

    # --- evaluate function
    if {"func" in $what && $class in {logic seq}} {
        set bad 0; set first ""
        for {set k 0} {$k < [llength $vectors]} {incr k} {
            set exp [dict get $ref $k]
            if {[string match *x* $exp]} continue
            set got {}
            foreach o $outputs {
                set v [gc::get $res fs_${o}_$k]
                lappend got [expr {$v > $hi ? 1 : ($v < $lo ? 0 : "x")}]
            }
            if {[join $got " "] ne $exp} {
                incr bad
                if {$first eq ""} { set first "vector $k ([join $inputs ,]=[join [lindex $vectors $k] ""]): spice $got verilog $exp" }
            }
        }
        if {$bad} { lappend funcfail $corner; lappend funcmsg "$corner: $bad/[llength $vectors] vectors differ, first $first" } \
        else { lappend funcmsg "$corner: [llength $vectors] vectors match" }
    }
    if {"func" in $what && $class eq "tie"} {
        set bad {}
        foreach o $outputs {
            set exp [lindex [dict get $ref 0] [lsearch $outputs $o]]
            set vs [gc::get $res ts_$o]; set vl [gc::get $res tl_$o]
            set s [expr {$vs > $hi ? 1 : ($vs < $lo ? 0 : "x")}]
            if {$s ne $exp} { lappend bad "$o unloaded [format %.3f $vs] V, model $exp" }
            if {$exp eq "1" && $vl < 0.9*$VDD} { lappend bad "$o under 10 uA load [format %.3f $vl] V < 90 % VDD" }
            if {$exp eq "0" && $vl > 0.1*$VDD} { lappend bad "$o under 10 uA load [format %.3f $vl] V > 10 % VDD" }
            lappend funcmsg "$corner $o=[format %.3f $vs]/[format %.3f $vl] V"
        }
        if {[llength $bad]} { lappend funcfail $corner; lappend funcmsg {*}$bad }
    }
    # --- evaluate arc
    if {$arc ne ""} {
        set ro [expr {[dict get $arc sense] eq "positive_unate"}]
        set m [dict create]
        dict set m [expr {$ro ? "cell_rise" : "cell_fall"}] [expr {[gc::get $res ad1]*1e9}]
        dict set m [expr {$ro ? "cell_fall" : "cell_rise"}] [expr {[gc::get $res ad2]*1e9}]
        dict set m rise_transition [expr {[gc::get $res atr]*1e9}]
        dict set m fall_transition [expr {[gc::get $res atf]*1e9}]
        lassign [compare $arc $m] bad txt
        if {[llength $bad]} { lappend arcfail $corner }
        lappend arcmsg "$corner [dict get $arc related_pin]->[dict get $arc out] at slew [lindex [dict get $arc cell_rise i1] 3] load [lindex [dict get $arc cell_rise i2] 3]: $txt"
        arc_damage $corner $libfile $arc $m $bad
    }
    # --- evaluate dc
    if {"dc" in $what && $class in {tap fill decap tie}} {
        set pl [expr {-[gc::get $res dcl] * $VDD * 1e9}]
        set cm [expr {-[gc::get $res dcq] / (0.05*$VDD) * 1e15}]
        set stated ""
        if {$libfile ne "" && [file exists $libfile]} { set stated [lib_attr $libfile $cell cell_leakage_power] }
        if {$stated eq ""} { lappend dcfail $corner; lappend dcmsg "$corner: no cell_leakage_power for $cell in '$libfile'"; continue }
        set lim [expr {max(1.5*$stated, $stated + 0.05)}]
        set ok 1
        if {$pl > $lim} { set ok 0; lappend dcmsg "$corner: leakage [format %.4f $pl] nW exceeds stated [format %.4f $stated] nW" }
        if {$class ne "tie" && $stated > 1.0} { set ok 0; lappend dcmsg "$corner: stated leakage $stated nW > 1 nW for a $class cell (rail path)" }
        # expected gate capacitance of the schematic devices: W*L*Cox, Cox of the 1.8 V oxide
        set cexp 0.0
        foreach dv [dict get $info sch devices] {
            lassign $dv n nodes model params
            if {[dict exists $params w] && [dict exists $params l]} {
                set mm 1; if {[dict exists $params m]} { set mm [dict get $params m] }
                set cexp [expr {$cexp + [gc::parse_num [dict get $params w]]*[gc::parse_num [dict get $params l]]*$mm*8.3}]
            }
        }
        lappend dcmsg "$corner: leakage [format %.4f $pl] nW (stated [format %.4f $stated]), C(VPWR-VGND) [format %.3f $cm] fF (gate-oxide estimate [format %.3f $cexp] fF)"
        if {$class eq "decap" && ($cm < 0.4*$cexp || $cm > 2.5*$cexp || $cexp <= 0)} { set ok 0; lappend dcmsg "$corner: decap capacitance out of 0.4..2.5 x estimate" }
        if {!$ok} { lappend dcfail $corner }
    }
}
if {"func" in $what && $class in {logic tie seq}} { result func [expr {![llength $funcfail]}] [join $funcmsg "; "] }
if {"arc" in $what && $class in {logic seq}} {
    result arc [expr {![llength $arcfail]}] [join $arcmsg "; "]
    dmg_results
}
if {"dc" in $what && $class in {tap fill decap tie}} { result dc [expr {![llength $dcfail]}] [join $dcmsg "; "] }
# a failed check makes the exit code non-zero (make char-check must fail)
exit $anyfail
