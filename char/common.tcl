# Glimmet characterisation: shared procedures (tclsh 8.6).
# Parsing of cell sources (.spice, .v, .hints), corners, number formatting, ngspice runner.

namespace eval gc {
    variable PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    # build folder (the scripts set it from -build): the decks include its models/ (char/models.tcl)
    variable BUILD build
    # corner name -> {model-section VDD temperature liberty-name}; half = half period (ns) of the table
    # transients: at ss the rising output at Cmax needs > 10 ns to settle within 2 % (measured inv_4, buf_4)
    variable CORNERS [dict create \
        tt [dict create sect tt vdd 1.80 temp 25  name tt_025C_1v80 process 1.0 half 10.0] \
        ss [dict create sect ss vdd 1.60 temp 100 name ss_100C_1v60 process 1.0 half 20.0]]
    variable LIBPREFIX glimmet_sc7t
    variable POWER_PINS {VPWR VGND VPB VNB}
    variable ROW_HEIGHT 2.38
    # table axes: 7 input slews (ns, 20-80 %) geometric 0.01 .. 1.5 (what a router sees), 7 loads 0.0005 pF .. Cmax
    variable NSLEW 7
    variable SLEW_MIN 0.01
    variable SLEW_MAX 1.5
    variable LOAD_MIN 0.0005
    # max load per um of output pull-down width (pF/um); gives ~1.5 ns output slew at the table corner
    variable CMAX_PER_UM 0.28
}

proc gc::die {msg} { puts stderr "ERROR: $msg"; exit 2 }
proc gc::warn {msg} { puts stderr "WARNING: $msg" }

proc gc::readfile {f} { set h [open $f r]; set d [read $h]; close $h; return $d }
proc gc::writefile {f d} {
    file mkdir [file dirname $f]
    set h [open $f w]; fconfigure $h -translation lf; puts -nonewline $h $d; close $h
}

# fixed formatting of every number written to a Liberty file
proc gc::fmt {x} {
    set s [format %.7f $x]
    if {$s eq "-0.0000000"} { set s 0.0000000 }
    return $s
}
proc gc::fmtlist {l} { set o {}; foreach x $l { lappend o [fmt $x] }; return [join $o ", "] }

proc gc::geom {a b n} {
    set o {}
    for {set i 0} {$i < $n} {incr i} {
        lappend o [expr {$a * pow($b / double($a), $i / double($n - 1))}]
    }
    # round to the printed precision so that the simulated point equals the table point
    set r {}; foreach x $o { lappend r [format %.7f $x] }
    return $r
}

# ---------------------------------------------------------------- SPICE
# returns dict: ports {..} devices {{name nodes model params}..} body {raw lines}
proc gc::read_subckt {file cell} {
    set lines {}
    foreach l [split [readfile $file] \n] {
        set l [string trimright $l]
        if {[string match "+*" $l] && [llength $lines]} {
            set last [lindex $lines end]
            lset lines end "$last [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0; set ports {}; set devs {}; set body {}
    foreach l $lines {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set lt [string tolower $t]
        if {!$in && [string match ".subckt *" $lt] && [lindex $t 1] eq $cell} {
            set in 1
            foreach w [lrange $t 2 end] { if {[string first = $w] < 0} { lappend ports $w } }
            continue
        }
        if {$in && [string match ".ends*" $lt]} { set in 0; break }
        if {$in} {
            lappend body $t
            set c [string tolower [string index $t 0]]
            if {$c eq "x" || $c eq "m"} {
                set nodes {}; set params {}; set model ""
                foreach w [lrange $t 1 end] {
                    if {[string first = $w] >= 0} {
                        lassign [split $w =] k v
                        dict set params [string tolower $k] $v
                    } else { lappend nodes $w }
                }
                set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
                lappend devs [list [lindex $t 0] $nodes $model $params]
            }
        }
    }
    if {![llength $ports]} { die "subckt $cell not found in $file" }
    return [dict create ports $ports devices $devs body $body]
}

proc gc::parse_num {v} {
    set v [string tolower $v]
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    foreach s {meg f p n u m k} {
        if {[regexp "^(\[-+0-9.eE\]+)$s\$" $v -> n]} { return [expr {$n * [dict get $m $s]}] }
    }
    return [expr {double($v)}]
}

# ---------------------------------------------------------------- Verilog
# Returns dict: inputs {..} outputs {..} funcs {out expr} seq 0/1 ff {...}
# Expressions are in Liberty syntax (! & | ^ with parentheses), which Tcl expr also evaluates on 0/1.
proc gc::read_verilog {file cell} {
    set src [readfile $file]
    regsub -all {//[^\n]*} $src "" src
    regsub -all {/\*.*?\*/} $src "" src
    # preprocess: take the branch where USE_POWER_PINS is NOT defined
    set out {}; set stack {}
    foreach l [split $src \n] {
        set t [string trim $l]
        if {[regexp {^`ifdef\s+(\S+)} $t -> m]} { lappend stack 0; continue ;# nothing is defined }
        if {[regexp {^`ifndef\s+(\S+)} $t -> m]} { lappend stack 1; continue }
        if {[regexp {^`else} $t]} { lset stack end [expr {![lindex $stack end]}]; continue }
        if {[regexp {^`endif} $t]} { set stack [lrange $stack 0 end-1]; continue }
        if {[string index $t 0] eq "`"} continue
        set on 1; foreach s $stack { if {!$s} { set on 0 } }
        if {$on} { lappend out $l }
    }
    set src [join $out \n]
    if {![regexp "module\\s+$cell\\s*\\((.*?)\\)\\s*;(.*?)endmodule" $src -> plist body]} {
        die "module $cell not found in $file"
    }
    set inputs {}; set outputs {}; set drv [dict create]; set seq 0; set ffd [dict create]
    if {[regexp {\malways\M} $body] || [regexp -nocase {udp_dff} $body]} { set seq 1 }
    foreach st [split $body ";"] {
        set st [string trim [regsub -all {\s+} $st " "]]
        if {$st eq ""} continue
        if {[regexp {^(input|output|inout|wire|reg|supply0|supply1)\s+(.*)$} $st -> kw names]} {
            set names [regsub -all {\[[^\]]*\]} $names ""]
            regsub {^(reg|wire)\s+} $names "" names
            foreach n [split $names ","] {
                set n [string trim $n]; if {$n eq ""} continue
                if {[lsearch $gc::POWER_PINS $n] >= 0} continue
                if {$kw eq "input"} { lappend inputs $n }
                if {$kw eq "output"} { lappend outputs $n }
            }
            continue
        }
        if {[regexp {^assign\s+(\S+)\s*=\s*(.*)$} $st -> lhs rhs]} {
            dict set drv $lhs [vexpr $rhs]; continue
        }
        if {[regexp {^(\S+)\s*(\S*)\s*\((.*)\)$} $st -> prim iname args]} {
            set a {}; foreach x [split $args ","] { lappend a [string trim $x] }
            set o [lindex $a 0]; set ins [lrange $a 1 end]
            switch -- $prim {
                not  { dict set drv $o "!([lindex $ins 0])" }
                buf  { dict set drv $o "([lindex $ins 0])" }
                and  { dict set drv $o "([join $ins {&}])" }
                or   { dict set drv $o "([join $ins {|}])" }
                xor  { dict set drv $o "([join $ins {^}])" }
                nand { dict set drv $o "!([join $ins {&}])" }
                nor  { dict set drv $o "!([join $ins {|}])" }
                xnor { dict set drv $o "!([join $ins {^}])" }
                pullup   { dict set drv $o "1" }
                pulldown { dict set drv $o "0" }
                default {
                    if {[string match -nocase "*pwrgood*" $prim]} { dict set drv $o "([lindex $ins 0])" } \
                    elseif {[string match -nocase "*dff*" $prim]} { set seq 1; dict set ffd $o $ins } \
                    else { warn "$file: unknown instance '$prim' ignored" }
                }
            }
        }
    }
    set funcs [dict create]
    if {!$seq} {
        foreach o $outputs { dict set funcs $o [resolve $o $drv $inputs 0] }
    }
    return [dict create inputs $inputs outputs $outputs funcs $funcs seq $seq drv $drv ffd $ffd]
}

proc gc::vexpr {e} {
    set e [string map {~ ! "1'b1" 1 "1'b0" 0 "&&" & "||" |} $e]
    return "($e)"
}

# substitute internal nets until only inputs remain
proc gc::resolve {net drv inputs depth} {
    if {$depth > 50} { die "combinational loop at $net" }
    if {[lsearch -exact $inputs $net] >= 0} { return $net }
    if {![dict exists $drv $net]} { die "net $net has no driver in the Verilog model" }
    set e [dict get $drv $net]
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $e]
    set map {}
    foreach t [lsort -unique $toks] {
        if {[lsearch -exact $inputs $t] < 0} { lappend map $t [resolve $t $drv $inputs [incr depth]] }
    }
    if {[llength $map]} {
        # token-wise substitution
        set r ""
        foreach piece [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*|[^A-Za-z_]+} $e] {
            if {[dict exists $map $piece]} { append r [dict get $map $piece] } else { append r $piece }
        }
        set e $r
    }
    return $e
}

# evaluate a Liberty/Tcl boolean expression with an assignment dict
proc gc::evalf {e assign} {
    set r ""
    foreach piece [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*|[^A-Za-z_]+} $e] {
        if {[dict exists $assign $piece]} { append r [dict get $assign $piece] } else { append r $piece }
    }
    return [expr "($r) ? 1 : 0"]
}

# simplify the printed Liberty function a little: remove redundant outer parentheses
proc gc::libfunc {e} {
    set e [string map {" " ""} $e]
    while {[regsub -all {\(([A-Za-z_][A-Za-z0-9_]*|[01])\)} $e {\1} e2] && $e2 ne $e} { set e $e2 }
    while {[regexp {^\((.*)\)$} $e -> inner] && [balanced $inner]} { set e $inner }
    return "($e)"
}
proc gc::balanced {s} {
    set d 0
    foreach c [split $s ""] { if {$c eq "("} { incr d } elseif {$c eq ")"} { incr d -1; if {$d < 0} { return 0 } } }
    return [expr {$d == 0}]
}

# ---------------------------------------------------------------- hints
proc gc::read_hints {file} {
    set h [dict create class "" lines {}]
    if {![file exists $file]} { return $h }
    set first 1
    foreach l [split [readfile $file] \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {$first && [regexp {^class\s+(\S+)} $t -> c]} { dict set h class $c; set first 0; continue }
        set first 0
        dict lappend h lines $t
    }
    return $h
}

# all information about one cell
proc gc::cellinfo {cell dir build} {
    set sch $dir/$cell.spice
    set ver $dir/$cell.v
    foreach f [list $sch $ver] { if {![file exists $f]} { die "missing $f" } }
    set s [read_subckt $sch $cell]
    set v [read_verilog $ver $cell]
    set h [read_hints $dir/$cell.hints]
    set class [dict get $h class]
    if {$class eq ""} {
        if {[dict get $v seq]} { set class seq } \
        elseif {[llength [dict get $v inputs]] && [llength [dict get $v outputs]]} { set class logic } \
        elseif {[llength [dict get $v outputs]]} { set class tie } \
        else { set class fill }
    }
    # function override by hint lines: "function Y !A"
    foreach l [dict get $h lines] {
        if {[regexp {^function\s+(\S+)\s+(.+)$} $l -> o e]} { dict set v funcs $o "([string map {~ !} $e])" }
    }
    foreach p [concat [dict get $v inputs] [dict get $v outputs]] {
        if {[lsearch -exact [dict get $s ports] $p] < 0} { die "$cell: pin $p of the Verilog model is not a port of $sch" }
    }
    set pex $build/cells/$cell/${cell}_pex.spice
    set strict [expr {[info exists ::env(CHAR_REQUIRE_PEX)] && $::env(CHAR_REQUIRE_PEX) ne "0"}]
    if {[file exists $pex]} {
        set net $pex; set netkind pex
    } else {
        if {$strict} { die "$cell: extracted netlist $pex missing (CHAR_REQUIRE_PEX set)" }
        warn "!!!!!!!! $cell: $pex NOT FOUND - using the SCHEMATIC $sch (no parasitics). Results are NOT sign-off. !!!!!!!!"
        set net $sch; set netkind schematic
    }
    set ps [read_subckt $net $cell]
    foreach p [dict get $s ports] {
        if {[lsearch -exact [dict get $ps ports] $p] < 0} { die "$cell: port $p missing from $net" }
    }
    return [dict create cell $cell dir $dir class $class sch $s ver $v netfile $net netkind $netkind \
        netports [dict get $ps ports] area [cellarea $cell $build]]
}

# cell area from the cell LEF (build) or merged LEF
proc gc::cellarea {cell build} {
    foreach f [list $build/cells/$cell/$cell.lef lef/$gc::LIBPREFIX.lef] {
        if {![file exists $f]} continue
        set d [readfile $f]
        if {[regexp "MACRO\\s+$cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)" $d -> w hh]} {
            return [expr {$w * $hh}]
        }
    }
    if {[info exists ::env(CHAR_REQUIRE_PEX)] && $::env(CHAR_REQUIRE_PEX) ne "0"} { die "$cell: no LEF with a SIZE found (CHAR_REQUIRE_PEX set)" }
    warn "!!!!!!!! $cell: no LEF with a SIZE found - area 0 written. Not sign-off. !!!!!!!!"
    return 0.0
}

# maximum load: proportional to the pull-down width that drives the output in the schematic
proc gc::cmax {info out} {
    set w 0.0
    foreach d [dict get $info sch devices] {
        lassign $d name nodes model params
        if {![string match *nfet* $model]} continue
        if {[lindex $nodes 0] eq $out || [lindex $nodes 2] eq $out} {
            set ww [parse_num [dict get $params w]]
            if {[dict exists $params mult]} { set ww [expr {$ww * [dict get $params mult]}] }
            if {[dict exists $params m]} { set ww [expr {$ww * [dict get $params m]}] }
            set w [expr {$w + $ww}]
        }
    }
    if {$w <= 0} { set w 0.42 }
    return [expr {$gc::CMAX_PER_UM * $w}]
}

# instance line of the cell netlist, ports mapped by name
proc gc::inst {name info map} {
    set l "X$name"
    foreach p [dict get $info netports] {
        if {![dict exists $map $p]} { die "no connection for port $p" }
        append l " [dict get $map $p]"
    }
    return "$l [dict get $info cell]"
}

proc gc::deck_head {corner title {netfile ""}} {
    set c [dict get $gc::CORNERS $corner]
    set s "* $title\n"
    set models $gc::BUILD/models/sky130_[dict get $c sect].spice
    if {![file readable $models]} { die "$models missing (make models)" }
    append s ".include [file normalize $models]\n"
    if {$netfile ne ""} { append s ".include [file normalize $netfile]\n" }
    # KLU: half the transient time of the default Sparse 1.3 solver on extracted flip-flops, same results.
    # num_threads=1: ngspice starts a second OpenMP thread for device evaluation whatever OMP_NUM_THREADS
    # says; on a cell it gains nothing (same wall time) but spins a whole core, so make -jN ran 2N busy
    # threads on N cores and each deck became many times slower
    append s ".temp [dict get $c temp]\n.option temp=[dict get $c temp] tnom=25 klu num_threads=1\n"
    return $s
}

# run ngspice; return dict of .meas results
proc gc::ngspice {deck workdir} {
    file mkdir $workdir
    # save only the vectors that .meas uses (saving every node costs more than the analysis)
    set vecs {}
    foreach l [split $deck \n] {
        if {[string match ".meas*" $l]} { foreach v [regexp -all -inline {[vi]\([^)]+\)} $l] { lappend vecs $v } }
    }
    if {[llength $vecs]} {
        set vecs [lsort -unique $vecs]
        set sv ""
        foreach v $vecs { append sv "\n.save $v" }
        set deck [string map [list "\n.end\n" "$sv\n.end\n"] $deck]
    }
    writefile $workdir/deck.spice $deck
    set t0 [clock milliseconds]
    if {[catch {exec ngspice -b $workdir/deck.spice > $workdir/deck.log 2>@1} err]} {
        # ngspice may return non-zero on warnings; inspect the log
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set log [readfile $workdir/deck.log]
    set res [meas_results $log]
    if {[regexp -line {^Error.*$} $log e] || ![regexp {Total analysis time|Simulation interrupted|simulation} $log]} {
        if {[info exists e]} { puts stderr "ngspice: $e" }
    }
    dict set res _time $dt
    return $res
}

# .meas results of an ngspice log: name -> value, or FAILED (batch .meas and control-mode meas)
proc gc::meas_results {log} {
    set res [dict create]
    foreach l [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set res [string tolower $k] $v }
        if {[regexp {^(\w+)\s+=\s+failed} $l -> k] || [regexp {^\s*meas tran (\w+) .*failed!} $l -> k]} {
            dict set res [string tolower $k] FAILED
        }
    }
    return $res
}

proc gc::get {res key} {
    set key [string tolower $key]
    if {![dict exists $res $key]} { die "measurement $key missing (see ngspice log)" }
    set v [dict get $res $key]
    if {$v eq "FAILED"} { die "measurement $key failed (see ngspice log)" }
    return $v
}
