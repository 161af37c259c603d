# Sequential cells (positive-edge D flip-flop: CLK, D -> Q / Q_N); sourced by char.tcl.
# One DUT per ngspice process; every measurement is its own short transient in a .control
# script (sources re-drawn with alter), so no run pays for another's edges. Four processes
# run in parallel: CLK->Q tables; pin caps, input power, leakage, min pulse width;
# setup; hold. Setup, hold and pulse width are bisected inside ngspice.
foreach p {CLK D} { if {[lsearch -exact $inputs $p] < 0} { gc::die "$cell: seq cell without pin $p" } }
foreach p $inputs { if {$p ni {CLK D}} { gc::die "$cell: seq pin $p (set/reset) not supported yet" } }
set qpins {}
foreach o $outputs { if {$o eq "Q"} { lappend qpins [list Q 0] } elseif {$o eq "Q_N"} { lappend qpins [list Q_N 1] } else { gc::die "$cell: output $o unsupported" } }
set half [expr {$VDD/2}]; set lo [expr {0.2*$VDD}]; set hi [expr {0.8*$VDD}]
set DSLEW 0.05
set Q0 [lindex $qpins 0 0]; set Q0inv [lindex $qpins 0 1]
set qloads [dict create]
foreach qp $qpins { dict set qloads [lindex $qp 0] [gc::geom $gc::LOAD_MIN [gc::cmax $info [lindex $qp 0]] 7] }
set cslews [list 0.0100000 0.5000000 1.5000000]
# Bisection transients only decide pass/fail: 50 ps max step (tables 20 ps; 100 ps moved a
# CLK->Q delay by 1.8 %, 20 ps by 0.02 % against a 2 ps reference).
# Resolution 5 ps; a later table point starts from its neighbours' prediction +- BIS_NEAR;
# BIS_WIDE: the brackets (ns) of the first point and of the fall-back.
set BIS_RES 0.005
set BIS_NEAR 0.12
set BIS_WIDE [dict create s {-1.5 3.0} h {-3.0 2.0} wh {0.0 4.0} wl {0.0 4.0}]

# PWL points (seconds) of a source from v0 through {t50 value slew} transitions (t in ns)
proc spwl {v0 edges} {
    global VDD
    set s [list 0 [expr {$v0*$VDD}]]; set cur $v0
    foreach e $edges {
        lassign $e t v sl
        set T [expr {$sl/0.6}]
        lappend s [format %.6fe-9 [expr {$t - $T/2}]] [expr {$cur*$VDD}] [format %.6fe-9 [expr {$t + $T/2}]] [expr {$v*$VDD}]
        set cur $v
    }
    return $s
}
proc seq_deck {title} {
    global corner info VDD qpins
    set d [gc::deck_head $corner $title [dict get $info netfile]]
    set m [dict create VPWR vdd VPB vdd VGND 0 VNB 0 CLK c D d]
    append d "Vdd vdd 0 $VDD\nVc c 0 PWL(0 0 1n 0)\nVd d 0 PWL(0 0 1n 0)\n"
    foreach qp $qpins { set o [lindex $qp 0]; dict set m $o o_$o; append d "Cl_$o o_$o 0 1f\n" }
    foreach p [dict get $info netports] { if {![dict exists $m $p]} { dict set m $p nc_$p } }
    append d "[gc::inst dut $info $m]\n"
    set sv ".save v(c) v(d) i(vdd) i(vc) i(vd)"
    foreach qp $qpins { append sv " v(o_[lindex $qp 0])" }
    append d "$sv\n.option method=gear noinit\n.control\n"
    # a vector assigned while a transient's plot is current must already exist in the const plot
    append d "let lo = 0\nlet hi = 0\nlet lo0 = 0\nlet hi0 = 0\nlet x0 = 0\n"
    foreach a {0 1 2} { foreach dv {0 1} { append d "let at_${a}_$dv = 0\n" } }
    return $d
}
# one transient: clock and data edges, output loads (pF), length (ns), measurements
proc seq_run {clk d0 dedges loads tend meas {post ""}} {
    set s "alter @vc\[pwl\] = \[ [spwl 0 $clk] \]\nalter @vd\[pwl\] = \[ [spwl $d0 $dedges] \]\n"
    dict for {o c} $loads { append s "alter cl_$o = ${c}e-12\n" }
    append s "tran 2p ${tend}n 0 [expr {$tend > 100 ? "50n" : "20p"}]\n"
    foreach l $meas { append s "meas tran $l\n" }
    incr ::ncopies
    return "$s$post[seq_done]"
}
proc seq_done {} { return "destroy all\n" }
proc loadall {c} { global qpins; set l [dict create]; foreach qp $qpins { dict set l [lindex $qp 0] $c }; return $l }

# run the decks, at most CHAR_JOBS at a time (default all four: one flip-flop alone on an idle
# machine; the Makefile sets 1 when make runs many cells in parallel, as more ngspice processes
# than cores slowed each one down several times); results merged into one dict
proc seq_ngspice {decks} {
    global work
    set jobs [expr {[info exists ::env(CHAR_JOBS)] && $::env(CHAR_JOBS) > 0 ? $::env(CHAR_JOBS) : 4}]
    set t0 [clock milliseconds]
    set pids {}; set running {}
    foreach {name deck} $decks {
        set dir $work/$name
        file mkdir $dir
        file delete -force $dir/rc
        gc::writefile $dir/deck.spice "$deck.endc\n.end\n"
        while {[llength $running] >= $jobs} {
            set running [lmap d $running {expr {[file exists $d/rc] && [file size $d/rc] > 0 ? [continue] : $d}}]
            if {[llength $running] >= $jobs} { after 100 }
        }
        exec sh -c "cd '$dir' && ngspice -b deck.spice > deck.log 2>&1; echo \$? > rc" <@stdin 2>@stderr >@stdout &
        lappend pids $dir; lappend running $dir
    }
    set res [dict create]
    foreach dir $pids {
        while {![file exists $dir/rc] || [file size $dir/rc] == 0} { after 100 }
        set log [gc::readfile $dir/deck.log]
        set res [dict merge $res [gc::meas_results $log]]
        foreach l [split $log \n] {
            if {[regexp {^RES (\S+) (\S+) (\S+)} $l -> k a b]} { dict set res bis_$k [list $a $b] }
            if {[regexp {^ERROR} $l]} { gc::die "ngspice: $l (see $dir/deck.log)" }
        }
    }
    dict set res _time [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $res
}
set ncopies 0

# ---------------- CLK->Q tables: fast CLK pulse at 0.3 .. 2.3 loads Q=0 (2 ns: the extracted PDFF-SE,
# SATG-SE and Quatro-Hazucha flip-flops at ss were not loaded by 1 ns, their CLK->Q is 1.2-1.7 ns);
# D 1 at 1.3, while CLK is high (1 ns after the loading edge: the longest hold at fast slews is 0.44 ns,
# PDFF-SE at ss); capture edges (slew under test) rise 5, fall 10, rise 15; D 0 at 11. The master opens at
# 2.3 and gets 2.7 ns before the capture: with 1.7 ns (capture at 4) Quatro-Hazucha's master had not
# settled at ss, and its CLK->Q came out 3.9 % and its Q transition 15 % above a capture one ns later.
# Windows: edge - 1 .. edge + 4.5.
set dk [seq_deck "char $cell $corner: CLK->Q tables"]
for {set i 0} {$i < 7} {incr i} {
    set cs [lindex $slews $i]
    for {set j 0} {$j < 7} {incr j} {
        set nm q_${i}_$j
        set ld [dict create]; set ms {}
        foreach qp $qpins {
            lassign $qp o inv
            dict set ld $o [lindex [dict get $qloads $o] $j]
            set e1 [expr {$inv ? "fall" : "rise"}]; set e2 [expr {$inv ? "rise" : "fall"}]
            lappend ms "d1_${nm}_$o trig v(c) val=$half rise=2 targ v(o_$o) val=$half $e1=1 td=4n" \
                       "d2_${nm}_$o trig v(c) val=$half rise=3 targ v(o_$o) val=$half $e2=1 td=14n"
            foreach k {1 2} e [list $e1 $e2] td {4n 14n} {
                if {$e eq "rise"} { lappend ms "t${k}_${nm}_$o trig v(o_$o) val=$lo rise=1 td=$td targ v(o_$o) val=$hi rise=1 td=$td" } \
                else { lappend ms "t${k}_${nm}_$o trig v(o_$o) val=$hi fall=1 td=$td targ v(o_$o) val=$lo fall=1 td=$td" }
            }
            lappend ms "s1_${nm}_$o find v(o_$o) at=9.5n" "s2_${nm}_$o find v(o_$o) at=19.5n"
        }
        lappend ms "q1_$nm integ i(vdd) from=4n to=9.5n" "q2_$nm integ i(vdd) from=14n to=19.5n"
        append dk [seq_run [list [list 0.3 1 0.01] [list 2.3 0 0.01] [list 5 1 $cs] [list 10 0 $cs] [list 15 1 $cs]] \
            0 [list [list 1.3 1 $DSLEW] [list 11 0 $DSLEW]] $ld 19.6 $ms]
    }
}
set decks [list tables $dk]

# ---------------- input caps and power per slew, leakage states, min pulse width
set dk [seq_deck "char $cell $corner: pins, leakage, pulse width"]
set cmin [loadall $gc::LOAD_MIN]
for {set i 0} {$i < 7} {incr i} {
    set sl [lindex $slews $i]
    # CLK toggling with D=0 (Q=0)
    # (edges 1.3 and 3.8 are over before the first window at the slowest slew)
    append dk [seq_run [list [list 1.3 1 $sl] [list 3.8 0 $sl] [list 6.5 1 $sl] [list 11.5 0 $sl]] 0 {} $cmin 16 \
        [list "qcr_pc_$i integ i(vc) from=5.5n to=11n" "qcf_pc_$i integ i(vc) from=11n to=16n" \
              "ecr_pc_$i integ i(vdd) from=5.5n to=11n" "ecf_pc_$i integ i(vdd) from=11n to=16n"]]
    # D toggling with CLK=0
    append dk [seq_run {} 0 [list [list 6.5 1 $sl] [list 11.5 0 $sl]] $cmin 16 \
        [list "qcr_pd_$i integ i(vd) from=5.5n to=11n" "qcf_pd_$i integ i(vd) from=11n to=16n" \
              "ecr_pd_$i integ i(vdd) from=5.5n to=11n" "ecf_pd_$i integ i(vdd) from=11n to=16n"]]
}
# leakage states (CLK, D, Q): load Q by a clock pulse, then set CLK and D
set lstates {}
foreach c {0 1} { foreach d {0 1} { foreach q {0 1} {
    set nm lk_$c$d$q
    set ce [list [list 1 1 0.05] [list 3 0 0.05]]
    if {$c} { lappend ce [list 5 1 0.05] }
    # the internal nodes settle for microseconds (c2mos, tt, one state: 5.2 nA at 11 ns, 0.74 nA at
    # 29 ns, 26 pA at 1 us, 25 pA at 5 us): 5 us with steps up to 50 ns, average over the last 0.5 us
    append dk [seq_run $ce $q [list [list 7 $d 0.05]] $cmin 5000 \
        [list "il_$nm avg i(vdd) from=4500n to=5000n" "lq_$nm find v(o_$Q0) at=4990n"]]
    lappend lstates [list $nm $c $d $q]
} } }

# Bisection of key k over x in [l, h] (l fails, h passes; smaller = harder). setx is control
# code that draws the stimulus for x (vector x) and runs the transient; pass is an expression of
# the measured vector vb. The bracket is kept in lo0/hi0: an end that is never left means the
# bracket was wrong (narrow: fall back to the wide one; wide: reported).
proc bisect {k l h setx at pass {span ""}} {
    global BIS_RES
    if {$span eq ""} { set span [expr {$h - $l}] }
    set n [expr {max(1, int(ceil(log($span / $BIS_RES) / log(2))))}]
    set s "let lo = $l\nlet hi = $h\nlet lo0 = lo\nlet hi0 = hi\nlet n = 0\nwhile n < $n\n  let x = (lo + hi) / 2\n$setx"
    append s "  meas tran vb find v(o_$::Q0) at=$at\n  if $pass\n    let hi = x\n  else\n    let lo = x\n  end\n  [seq_done]  let n = n + 1\nend\n"
    incr ::ncopies $n
    return "${s}echo RES $k \$&lo \$&hi\n"
}
# A pulse width cannot be shorter than its own ramps (setx clamps x to them): the floor is tried
# first, and only a floor that fails is bisected (at 0.5 and 1.5 ns slews the floor passes).
proc bisect_floor {k l h setx at pass} {
    incr ::ncopies
    return "let x = $l\n$setx  meas tran vb find v(o_$::Q0) at=$at\nif $pass\n  [seq_done]  echo RES $k $l $l\nelse\n  [seq_done][bisect $k $l $h $setx $at $pass]end\n"
}
# the stimulus of one bisection step as control code: PWL points may be vectors (let names)
proc vpwl {src pts} { return "  alter @$src\[pwl\] = \[ [join $pts] \]\n" }
proc vedge {pts cur t v sl} {
    # t: a let expression (ns); appends ramp points through t50 = t
    upvar $pts p
    global VDD
    set T [expr {$sl/0.6}]
    set a e[llength $p]a; set b e[llength $p]b
    lappend p \$&$a [expr {$cur*$VDD}] \$&$b [expr {$v*$VDD}]
    return "  let $a = ($t - [expr {$T/2}]) * 1e-9\n  let $b = ($t + [expr {$T/2}]) * 1e-9\n"
}
# The bisected runs load the old state with a fast CLK pulse (rise 0.3, fall 1.5), so that only
# the edge under test carries the table's slew; capture edge at TE.
set TE 5.5
set initclk [list [list 0.3 1 0.01] [list 1.5 0 0.01]]
# mpw: wh = high pulse of width x at TE loads Q=1 (D=1 from 2); wl = low pulse of width x ending
# at 6 with CLK high from 0.3 (Q=0), D=1 at 1. Width between 50 % points, at least one ramp.
for {set a 0} {$a < 3} {incr a} {
    set cs [lindex $cslews $a]; set T [expr {$cs/0.6}]
    foreach kind {wh wl} {
        set code "  let w = x\n  if w < [expr {$T + 0.001}]\n    let w = [expr {$T + 0.001}]\n  end\n"
        if {$kind eq "wh"} {
            set p [spwl 0 $initclk]
            append code [vedge p 0 $TE 1 $cs] [vedge p 1 "$TE + w" 0 $cs]
            set dp [spwl 0 [list [list 2 1 0.05]]]
            set at [expr {$TE + 4 + 2.5}]
        } else {
            set p [spwl 0 [list [list 0.3 1 0.01]]]
            append code [vedge p 1 "6 - w" 0 $cs] [vedge p 0 6 1 $cs]
            set dp [spwl 0 [list [list 1 1 0.05]]]
            set at 8.5
        }
        append code [vpwl vc $p] [vpwl vd $dp] "  alter cl_$Q0 = [lindex [dict get $qloads $Q0] 3]e-12\n  tran 2p [expr {$at + 0.2}]n 0 50p\n"
        append dk [bisect_floor ${kind}_$a {*}[dict get $BIS_WIDE $kind] $code ${at}n "vb [expr {$Q0inv ? "<" : ">"}] $half"]
    }
}
lappend decks pins $dk

# ---------------- setup (D edge at TE - x, pass = Q right at TE + 1.1 x nominal delay) and
# hold (D edge at TE + x, pass = Q keeps the old value at TE + 2.5). Each point starts from the
# neighbours' prediction +- BIS_NEAR, and falls back to the wide bracket when an end is not left.
proc r {a b} { upvar kind kind dv dv; return r_${kind}_${a}_${b}_$dv }
foreach kind {s h} title {setup hold} {
    set dk [seq_deck "char $cell $corner: $title"]
    if {$kind eq "s"} {
        # nominal CLK->Q at each clock slew and D value
        for {set a 0} {$a < 3} {incr a} { foreach dv {1 0} {
            set cs [lindex $cslews $a]
            set e [expr {($dv ^ $Q0inv) ? "rise" : "fall"}]
            append dk [seq_run [concat $initclk [list [list $TE 1 $cs]]] [expr {1-$dv}] \
                [list [list 2 $dv 0.05]] [loadall [lindex [dict get $qloads $Q0] 3]] [expr {$TE + 3}] \
                [list "dn_${a}_$dv trig v(c) val=$half rise=2 targ v(o_$Q0) val=$half $e=1 td=[expr {$TE - 1}]n"] \
                "let at_${a}_$dv = ${TE}e-9 + 1.1 * dn_${a}_$dv\n"]
        } }
    }
    foreach dv {1 0} {
        for {set a 0} {$a < 3} {incr a} { for {set b 0} {$b < 3} {incr b} {
            set cs [lindex $cslews $a]; set ds [lindex $cslews $b]
            set old [expr {1 - $dv}]
            set p [spwl 0 [concat $initclk [list [list $TE 1 $cs]]]]
            set dp [list 0 [expr {$old*$VDD}]]
            set code [vedge dp $old [expr {$kind eq "s" ? "$TE - x" : "$TE + x"}] $dv $ds]
            append code [vpwl vc $p] [vpwl vd $dp] "  alter cl_$Q0 = [lindex [dict get $qloads $Q0] 3]e-12\n"
            append code "  tran 2p [expr {$TE + 3}]n 0 50p\n"
            if {$kind eq "s"} { set at "\$&at_${a}_$dv"; set want $dv } else { set at [expr {$TE + 2.5}]n; set want $old }
            set pass "vb [expr {($want ^ $Q0inv) ? ">" : "<"}] $half"
            set wide [dict get $BIS_WIDE $kind]
            set k ${kind}_${a}_${b}_$dv
            # prediction from the neighbours already found (a plane through three, or a line through two)
            set pred ""
            if {$a > 0 && $b > 0} { set pred "[r $a [expr {$b-1}]] + [r [expr {$a-1}] $b] - [r [expr {$a-1}] [expr {$b-1}]]" } \
            elseif {$b > 1} { set pred "2 * [r $a 1] - [r $a 0]" } elseif {$b == 1} { set pred [r $a 0] } \
            elseif {$a > 1} { set pred "2 * [r 1 0] - [r 0 0]" } elseif {$a == 1} { set pred [r 0 0] }
            if {$pred ne ""} {
                # a copied neighbour is a poorer guess than an extrapolation: twice the bracket
                set nr [expr {[llength $pred] == 1 ? 2*$BIS_NEAR : $BIS_NEAR}]
                append dk "let x0 = $pred\n"
                append dk [bisect ${k}_near "x0 - $nr" "x0 + $nr" $code $at $pass [expr {2*$nr}]] "if lo = lo0 or hi = hi0\n" [bisect $k {*}$wide $code $at $pass] "else\necho RES $k \$&lo \$&hi\nend\n"
            } else {
                append dk [bisect $k {*}$wide $code $at $pass]
            }
            append dk "let r_$k = hi\n"
        } }
    }
    lappend decks $title $dk
}
set res [seq_ngspice $decks]
set simtime [dict get $res _time]
proc val {k} { global res; return [gc::get $res $k] }
proc bisval {k} {
    global res cell BIS_WIDE
    if {![dict exists $res bis_$k]} { gc::die "$cell: bisection $k gave no result (see $::work/*/deck.log)" }
    lassign [dict get $res bis_$k] l h
    # the wide brackets: a result at an end that was never left is outside the bracket
    set kind [lindex [split $k _] 0]
    set wide [dict get $BIS_WIDE $kind]
    if {$h == [lindex $wide 1]} { gc::die "$cell $k: upper bracket [lindex $wide 1] ns fails - widen the bracket" }
    if {$kind in {s h} && $l == [lindex $wide 0]} { gc::die "$cell $k: lower bracket [lindex $wide 0] ns passes - widen the bracket" }
    return $h
}

# ---------------- Liberty
proc tbl1 {name tmpl idx vals} {
    return "                $name (\"$tmpl\") \{\n                    index_1(\"[gc::fmtlist $idx]\");\n                    values(\"[gc::fmtlist $vals]\");\n                \}\n"
}
set L "    cell (\"$cell\") \{\n"
set leaks {}
foreach ls $lstates {
    lassign $ls nm c d q
    set qv [expr {[val lq_$nm] > $half}]
    if {$qv != ($q ^ $Q0inv)} { gc::die "$cell leakage state $nm: Q not loaded as intended" }
    set p [expr {max(0.0, -[val il_$nm] * $VDD * 1e9)}]
    lappend leaks $p
    append L "        leakage_power () \{\n            value : [gc::fmt $p];\n            when : \"[whenstr [list CLK D IQ] [list $c $d $q]]\";\n        \}\n"
}
set avg 0.0; foreach p $leaks { set avg [expr {$avg + $p}] }; set avg [expr {$avg / [llength $leaks]}]
append L "        area : [gc::fmt [dict get $info area]];\n"
append L "        cell_footprint : \"[footprint $cell]\";\n"
append L "        cell_leakage_power : [gc::fmt $avg];\n"
append L "        driver_waveform_fall : \"ramp\";\n        driver_waveform_rise : \"ramp\";\n"
append L "        ff (\"IQ\",\"IQ_N\") \{\n            clocked_on : \"CLK\";\n            next_state : \"D\";\n        \}\n"
append L [pgpins]
foreach p {CLK D} {
    set k [expr {$p eq "CLK" ? "pc" : "pd"}]
    set cr {}; set cf {}; set er {}; set ef {}
    for {set i 0} {$i < 7} {incr i} {
        lappend cr [expr {-[val qcr_${k}_$i] / $VDD * 1e12}]
        lappend cf [expr {[val qcf_${k}_$i] / $VDD * 1e12}]
        lappend er [expr {-[val ecr_${k}_$i] * $VDD * 1e12}]
        lappend ef [expr {-[val ecf_${k}_$i] * $VDD * 1e12}]
    }
    set crm [lindex $cr 2]; set cfm [lindex $cf 2]
    append L "        pin (\"$p\") \{\n"
    append L "            capacitance : [gc::fmt [expr {($crm+$cfm)/2}]];\n"
    append L "            clock : \"[expr {$p eq "CLK" ? "true" : "false"}]\";\n            direction : \"input\";\n"
    append L "            fall_capacitance : [gc::fmt $cfm];\n"
    append L "            internal_power () \{\n"
    append L [tbl1 fall_power power_inputs_1 $slews $ef]
    append L [tbl1 rise_power power_inputs_1 $slews $er]
    append L "            \}\n"
    append L "            max_transition : [gc::fmt $gc::SLEW_MAX];\n"
    append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append L "            rise_capacitance : [gc::fmt $crm];\n"
    if {$p eq "CLK"} {
        set wh {}; set wl {}
        for {set a 0} {$a < 3} {incr a} {
            set T [expr {[lindex $cslews $a]/0.6}]
            lappend wh [expr {max([bisval wh_$a], $T)}]; lappend wl [expr {max([bisval wl_$a], $T)}]
        }
        append L "            timing () \{\n"
        append L [tbl1 fall_constraint constraint_3_0_1 $cslews $wl]
        append L "                related_pin : \"CLK\";\n"
        append L [tbl1 rise_constraint constraint_3_0_1 $cslews $wh]
        append L "                timing_type : \"min_pulse_width\";\n            \}\n"
    } else {
        foreach kind {s h} tt {setup_rising hold_rising} {
            set rr {}; set ff {}
            for {set a 0} {$a < 3} {incr a} {
                set r1 {}; set f1 {}
                for {set b 0} {$b < 3} {incr b} { lappend r1 [bisval ${kind}_${a}_${b}_1]; lappend f1 [bisval ${kind}_${a}_${b}_0] }
                lappend rr $r1; lappend ff $f1
            }
            append L "            timing () \{\n"
            append L [table fall_constraint vio_3_3_1 $cslews $cslews $ff]
            append L "                related_pin : \"CLK\";\n"
            append L [table rise_constraint vio_3_3_1 $cslews $cslews $rr]
            append L "                timing_type : \"$tt\";\n            \}\n"
        }
    }
    append L "        \}\n"
}
set maxtr 0.0
foreach qp $qpins {
    lassign $qp o inv
    set ld [dict get $qloads $o]
    foreach q {cr cf trr trf pr pf} { set $q {} }
    for {set i 0} {$i < 7} {incr i} {
        foreach q {rcr rcf rtr rtf rpr rpf} { set $q {} }
        for {set j 0} {$j < 7} {incr j} {
            set nm q_${i}_$j
            set c [lindex $ld $j]
            set s1 [val s1_${nm}_$o]; set s2 [val s2_${nm}_$o]
            if {($s1 > $half) != !$inv || ($s2 > $half) != $inv} { gc::die "$cell $nm: Q did not follow D" }
            set d1 [expr {[val d1_${nm}_$o]*1e9}]; set d2 [expr {[val d2_${nm}_$o]*1e9}]
            set t1 [expr {[val t1_${nm}_$o]*1e9}]; set t2 [expr {[val t2_${nm}_$o]*1e9}]
            set e1 [expr {-[val q1_$nm] * $VDD * 1e12 - 0.5*$c*$VDD*$VDD}]
            set e2 [expr {-[val q2_$nm] * $VDD * 1e12 - 0.5*$c*$VDD*$VDD}]
            if {!$inv} { lappend rcr $d1; lappend rtr $t1; lappend rpr $e1; lappend rcf $d2; lappend rtf $t2; lappend rpf $e2 } \
            else { lappend rcf $d1; lappend rtf $t1; lappend rpf $e1; lappend rcr $d2; lappend rtr $t2; lappend rpr $e2 }
            foreach t [list $t1 $t2] { if {$t > $maxtr} { set maxtr $t } }
        }
        lappend cr $rcr; lappend cf $rcf; lappend trr $rtr; lappend trf $rtf; lappend pr $rpr; lappend pf $rpf
    }
    append L "        pin (\"$o\") \{\n            direction : \"output\";\n"
    append L "            function : \"[expr {$inv ? "IQ_N" : "IQ"}]\";\n"
    append L "            internal_power () \{\n"
    append L [table fall_power power_outputs_1 $slews $ld $pf]
    append L "                related_pin : \"CLK\";\n"
    append L [table rise_power power_outputs_1 $slews $ld $pr]
    append L "            \}\n"
    append L "            max_capacitance : [gc::fmt [lindex $ld end]];\n"
    append L "            max_transition : [gc::fmt $maxtr];\n"
    append L "            power_down_function : \"(!VPWR + VGND)\";\n"
    append L "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append L "            timing () \{\n"
    append L [table cell_fall del_1_7_7 $slews $ld $cf]
    append L [table cell_rise del_1_7_7 $slews $ld $cr]
    append L [table fall_transition del_1_7_7 $slews $ld $trf]
    append L "                related_pin : \"CLK\";\n"
    append L [table rise_transition del_1_7_7 $slews $ld $trr]
    append L "                timing_sense : \"non_unate\";\n                timing_type : \"rising_edge\";\n            \}\n"
    append L "        \}\n"
}
append L "    \}\n"
gc::writefile $outfile $L
gc::writefile [file rootname $outfile].stats "cell $cell corner $corner class seq netlist [dict get $info netkind] runs_max $ncopies tablepoints [expr {49*[llength $qpins]}] ngspice_s $simtime\n"
puts "char $cell $corner: class seq, [dict get $info netkind] netlist, up to $ncopies transient runs in 4 processes, ngspice ${simtime}s"
exit 0
