# Placement: fold devices into fingers, pair NMOS and PMOS fingers that share a
# gate net into gate columns, then order and flip the columns across the whole
# cell (not stage by stage) so that diffusion is shared wherever the nets allow.
# A large cell may also put an NMOS-only and a PMOS-only column of different
# gate nets into one split column: it has no gate contact of its own (the
# channel has room for one contact per column position, tech/template.tcl),
# its two gates are strapped in poly to the neighbouring columns that carry
# their nets' contacts, the NMOS gate in the low band on one side, the PMOS
# gate in the high band on the other.
# Positions are in half-sites (i); gates and contacts alternate, a shared
# contact sits between two gates 2 half-sites apart, a diffusion break costs 3.

namespace eval glimmet::place {
    namespace import ::glimmet::tpl::rule
    variable budget 400000
    variable exact_max 9      ;# exact branch and bound up to this many columns
    variable restarts 100     ;# randomised greedy beyond, then annealing
    variable anneal_moves 20000
    variable anneal_t0 3.0    ;# starting temperature of the first annealing
    variable tracks 5         ;# signal nets a vertical cut may carry before the placer pays for it
    variable separate {}      ;# storage-node pairs to keep apart (from the cell's hints)
    variable sep_target 12    ;# half-sites (2.76 um) wanted between such a pair's diffusions
    variable over_weight 1.0  ;# per half-site and net that a cut carries over the track count
    variable max_gaps 12      ;# sites of routing space the router may ask for in a large cell
    variable default_seed 11  ;# random seed of a large cell's greedy restarts and annealing (hint: seed)
    variable seed             ;# the seed of the cell being placed (run)
    variable split_moves 30000 ;# moves of the second annealing, which may split columns
    variable split_t0 0.5     ;# its starting temperature: it refines the first one's order
}

# Width of a column order (list of {col on op}).
proc glimmet::place::width_of {cols seq} {
    set state {-1 0 {} {}}
    foreach item $seq {
        lassign $item c on op
        lassign [step $state [coldict $cols $item] $on $op] state
    }
    return [lindex $state 0]
}

# The column of an order's item {c on op ?c2?}: column c, or the split column
# of NMOS-only column c and PMOS-only column c2 (gate: the NMOS gate, pgate:
# the PMOS gate).
proc glimmet::place::coldict {cols item} {
    set col [lindex $cols [lindex $item 0]]
    if {[llength $item] < 4} { return $col }
    set cp [lindex $cols [lindex $item 3]]
    return [dict create gate [dict get $col gate] pgate [dict get $cp gate] n [dict get $col n] p [dict get $cp p]]
}

# The gate nets of a column.
proc glimmet::place::gates {col} {
    if {[dict exists $col pgate]} { return [list [dict get $col gate] [dict get $col pgate]] }
    return [list [dict get $col gate]]
}

# The net whose gate contact a column carries ("" for a split column).
proc glimmet::place::padnet {col} {
    return [expr {[dict exists $col pgate] ? "" : [dict get $col gate]}]
}

# A split column is drawn only between two columns that carry the contacts of
# its two gate nets, one on each side: the sides {ln lp} of its NMOS and PMOS
# straps (-1 left, 1 right), or {} when its neighbours do not allow it.
proc glimmet::place::anchors {col left right} {
    set a [dict get $col gate]; set b [dict get $col pgate]
    set l [expr {$left eq "" ? "" : [padnet $left]}]
    set r [expr {$right eq "" ? "" : [padnet $right]}]
    if {$l eq $a && $r eq $b} { return {-1 1} }
    if {$l eq $b && $r eq $a} { return {1 -1} }
    return {}
}

# Cost of an order: width, plus the routing demand it leaves: the most
# signal nets that any vertical cut of the cell has to carry (a 7-track row
# has about six horizontal tracks), and the summed net spans.
proc glimmet::place::cost_of {cols seq} {
    set state {-1 0 {} {}}
    array set lo {}; array set hi {}; array set xs {}
    foreach item $seq {
        lassign $item c on op
        set col [coldict $cols $item]
        lassign [step $state $col $on $op] state
        set g [lindex $state 0]
        set pts [lmap net [gates $col] {list $net $g}]
        foreach side {n p} o [list $on $op] {
            set d [dict get $col $side]
            if {$d eq ""} continue
            lassign [terms $d $o] l r
            lappend pts [list $l [expr {$g - 1}]] [list $r [expr {$g + 1}]]
            lappend xs($l) [expr {$g - 1}]; lappend xs($r) [expr {$g + 1}]
        }
        foreach pt $pts {
            lassign $pt net x
            if {$net in {VPWR VGND}} continue
            if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
            if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
        }
    }
    set w [lindex $state 0]
    # storage-node pairs whose joint upset flips a hardened latch: pay for
    # every half-site their diffusions are closer than sep_target
    set sep 0
    foreach pair $::glimmet::place::separate {
        lassign $pair a b
        if {![info exists xs($a)] || ![info exists xs($b)]} continue
        set d 1000
        foreach xa $xs($a) { foreach xb $xs($b) { set d [expr {min($d, abs($xa - $xb))}] } }
        set sep [expr {$sep + max(0, $::glimmet::place::sep_target - $d)}]
    }
    set ev {}
    set span 0
    foreach net [array names lo] {
        if {$hi($net) > $lo($net)} { lappend ev [list $lo($net) 1] [list $hi($net) -1]; incr span [expr {$hi($net) - $lo($net)}] }
    }
    # and how far the cuts over the track count stretch (half-sites x nets)
    set cut 0; set maxcut 0; set over 0; set x0 0
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 -decreasing $ev]] {
        set x [lindex $e 0]
        incr over [expr {($x - $x0) * max(0, $cut - $::glimmet::place::tracks)}]
        set x0 $x
        incr cut [lindex $e 1]
        if {$cut > $maxcut} { set maxcut $cut }
    }
    return [expr {$w + 6.0 * max(0, $maxcut - $::glimmet::place::tracks) + $::glimmet::place::over_weight * $over + 0.05 * $span + 0.5 * $sep}]
}

# An order item with the given halves flipped (a half the column lacks stays).
proc glimmet::place::flip {cols item args} {
    set col [coldict $cols $item]
    foreach side $args {
        set k [expr {$side eq "n" ? 1 : 2}]
        if {[dict get $col $side] ne ""} { lset item $k [expr {1 - [lindex $item $k]}] }
    }
    return $item
}

# The split column of two order items, an NMOS-only and a PMOS-only column of
# different gate nets, in either order; "" when they are not such.
proc glimmet::place::merge {cols x y} {
    if {[llength $x] > 3 || [llength $y] > 3} { return "" }
    set cx [lindex $cols [lindex $x 0]]; set cy [lindex $cols [lindex $y 0]]
    if {[dict get $cx p] eq "" && [dict get $cy n] eq ""} {
        lassign [list $x $y] in ip
    } elseif {[dict get $cx n] eq "" && [dict get $cy p] eq ""} {
        lassign [list $y $x] in ip
    } else { return "" }
    if {[dict get [lindex $cols [lindex $in 0]] gate] eq [dict get [lindex $cols [lindex $ip 0]] gate]} { return "" }
    return [list [lindex $in 0] [lindex $in 1] [lindex $ip 2] [lindex $ip 0]]
}

# The distance (half-sites) between the diffusions of each storage-node pair
# to keep apart, in the order of `separate`.
proc glimmet::place::pair_gaps {cols seq} {
    set state {-1 0 {} {}}
    array set xs {}
    foreach item $seq {
        lassign $item c on op
        set col [coldict $cols $item]
        lassign [step $state $col $on $op] state
        set g [lindex $state 0]
        foreach side {n p} o [list $on $op] {
            set d [dict get $col $side]
            if {$d eq ""} continue
            lassign [terms $d $o] l r
            lappend xs($l) [expr {$g - 1}]; lappend xs($r) [expr {$g + 1}]
        }
    }
    set res {}
    foreach pair $::glimmet::place::separate {
        lassign $pair a b
        set d 1000
        if {[info exists xs($a)] && [info exists xs($b)]} {
            foreach xa $xs($a) { foreach xb $xs($b) { set d [expr {min($d, abs($xa - $xb))}] } }
        }
        lappend res $d
    }
    return $res
}

# Whether no storage-node pair of an order is closer than in the order `keep`
# holds the gaps of.
proc glimmet::place::apart {cols seq keep} {
    foreach d [pair_gaps $cols $seq] k $keep { if {$d < $k} { return 0 } }
    return 1
}

# Simulated annealing from the best order so far: swap two columns, move one,
# reverse a run (flipping every column in it) or flip one half; with split,
# also put an NMOS-only and a PMOS-only column that stand side by side into one
# split column, or part one, and never take an order with a split column whose
# neighbours do not carry its gates' contacts, or with a storage-node pair
# closer than in the order it starts from.
proc glimmet::place::anneal {cols moves T split} {
    variable best; variable bestseq
    set keep [expr {$split ? [pair_gaps $cols $bestseq] : {}}]
    set cur $bestseq; set curw [cost_of $cols $cur]; set bestc $curw
    for {set it 0} {$it < $moves} {incr it} {
        set new $cur
        set n [llength $new]
        set a [expr {int(rand() * $n)}]; set b [expr {int(rand() * $n)}]
        switch [expr {int(rand() * ($split ? 6 : 4))}] {
            0 { set t [lindex $new $a]; lset new $a [lindex $new $b]; lset new $b $t }
            1 { set t [lindex $new $a]; set new [linsert [lreplace $new $a $a] $b $t] }
            2 {
                if {$a > $b} { lassign [list $b $a] a b }
                set run {}
                foreach x [lreverse [lrange $new $a $b]] { lappend run [flip $cols $x n p] }
                set new [concat [lrange $new 0 [expr {$a - 1}]] $run [lrange $new [expr {$b + 1}] end]]
            }
            3 { lset new $a [flip $cols [lindex $new $a] [expr {rand() < 0.5 ? "n" : "p"}]] }
            4 {
                if {$a + 1 >= $n} continue
                set m [merge $cols [lindex $new $a] [lindex $new $a+1]]
                if {$m eq ""} continue
                set new [lreplace $new $a $a+1 $m]
            }
            5 {
                set x [lindex $new $a]
                if {[llength $x] < 4} continue
                lassign $x c on op c2
                set parts [list [list $c $on 0] [list $c2 0 $op]]
                if {rand() < 0.5} { set parts [lreverse $parts] }
                set new [lreplace $new $a $a {*}$parts]
            }
        }
        if {$split && (![anchored $cols $new] || ![apart $cols $new $keep])} continue
        set w [cost_of $cols $new]
        if {$w <= $curw || rand() < exp(($curw - $w) / $T)} {
            set cur $new; set curw $w
            if {$w < $bestc} { set bestc $w; set best [width_of $cols $new]; set bestseq $new }
        }
        set T [expr {max(0.05, $T * 0.9995)}]
    }
}

# Whether every split column of an order stands between the columns that
# carry its gates' contacts.
proc glimmet::place::anchored {cols seq} {
    set n [llength $seq]
    for {set k 0} {$k < $n} {incr k} {
        set item [lindex $seq $k]
        if {[llength $item] < 4} continue
        set l [expr {$k > 0 ? [coldict $cols [lindex $seq $k-1]] : ""}]
        set r [expr {$k < $n - 1 ? [coldict $cols [lindex $seq $k+1]] : ""}]
        if {![llength [anchors [coldict $cols $item] $l $r]]} { return 0 }
    }
    return 1
}

# After the search: put an NMOS-only and a PMOS-only column into one split
# column, moved in between two neighbouring columns that carry the contacts of
# its two gate nets, wherever that lowers the cost and keeps every
# storage-node pair as far apart, until none does.
proc glimmet::place::compact {cols} {
    variable best; variable bestseq
    set keep [pair_gaps $cols $bestseq]
    set cost [cost_of $cols $bestseq]
    set again 1
    while {$again} {
        set again 0
        set n [llength $bestseq]
        for {set i 0} {$i < $n && !$again} {incr i} {
            for {set j 0} {$j < $n && !$again} {incr j} {
                if {$i == $j} continue
                set m [merge $cols [lindex $bestseq $i] [lindex $bestseq $j]]
                if {$m eq ""} continue
                set rest [lreplace [lreplace $bestseq [expr {max($i, $j)}] [expr {max($i, $j)}]] [expr {min($i, $j)}] [expr {min($i, $j)}]]
                set col [coldict $cols $m]
                for {set k 1} {$k < [llength $rest]} {incr k} {
                    set l [coldict $cols [lindex $rest $k-1]]; set r [coldict $cols [lindex $rest $k]]
                    if {![llength [anchors $col $l $r]]} continue
                    foreach mm [list $m [flip $cols $m n p]] {
                        set new [linsert $rest $k $mm]
                        if {![apart $cols $new $keep]} continue
                        set c [cost_of $cols $new]
                        if {$c < $cost} { set cost $c; set bestseq $new; set again 1; break }
                    }
                    if {$again} break
                }
            }
        }
    }
    set best [width_of $cols $bestseq]
}

# Randomised greedy over the whole cell: repeatedly extend the row with the
# column and orientation that adds the fewest half-sites (ties broken at
# random, and a little noise so restarts explore); keep the narrowest.
proc glimmet::place::greedy {cols} {
    variable best; variable bestseq
    expr {srand($::glimmet::place::seed)}
    set n [llength $cols]
    for {set r 0} {$r < $::glimmet::place::restarts} {incr r} {
        set used [lrepeat $n 0]
        set state {-1 0 {} {}}
        set seq {}
        set noise [expr {$r ? 1.5 : 0.0}]
        for {set k 0} {$k < $n} {incr k} {
            set bestc 1e9; set pick {}
            set tried {}
            for {set c 0} {$c < $n} {incr c} {
                if {[lindex $used $c]} continue
                set col [lindex $cols $c]
                set sg [sig $col]
                if {$sg in $tried} continue
                lappend tried $sg
                foreach oo [orients $col] {
                    lassign [step $state $col {*}$oo] nst sh
                    set cost [expr {[lindex $nst 0] - [lindex $state 0] - 0.5 * $sh + $noise * rand()}]
                    if {$cost < $bestc} { set bestc $cost; set pick [list $c $oo $nst] }
                }
            }
            lassign $pick c oo state
            lset used $c 1
            lappend seq [list $c {*}$oo]
            if {[lindex $state 0] >= $best} break
        }
        if {[llength $seq] == $n && [lindex $state 0] < $best} { set best [lindex $state 0]; set bestseq $seq }
    }
}

# Split devices wider than w_max into near-equal fingers on the 5 nm grid.
proc glimmet::place::fold {devs} {
    set out {}
    set wmax(n) $::glimmet::tpl::wn_max; set wmax(p) $::glimmet::tpl::wp_max
    foreach d $devs {
        set wi [expr {int(round([dict get $d w] / 0.005))}]
        set nf [expr {int(ceil($wi / ($wmax([dict get $d type]) / 0.005) - 1e-9))}]
        set base [expr {$wi / $nf}]; set extra [expr {$wi % $nf}]
        for {set f 0} {$f < $nf} {incr f} {
            set fw [expr {($base + ($f < $extra ? 1 : 0)) * 0.005}]
            lappend out [dict replace $d w $fw finger $f]
        }
    }
    return $out
}

proc glimmet::place::columns {devs} {
    set gates {}
    foreach d $devs { dict lappend gates [dict get $d g] $d }
    set cols {}
    dict for {g ds} $gates {
        set ns {}; set ps {}
        foreach d $ds { if {[dict get $d type] eq "n"} { lappend ns $d } else { lappend ps $d } }
        # pair the NMOS and PMOS fingers that share a source/drain net (the
        # output of a stage), so that a column's two halves meet the same
        # neighbours; equal widths next
        while {[llength $ns] && [llength $ps]} {
            set best -1; set bi 0; set bj 0
            for {set i 0} {$i < [llength $ns]} {incr i} {
                set a [lindex $ns $i]
                for {set j 0} {$j < [llength $ps]} {incr j} {
                    set b [lindex $ps $j]
                    set sc 0
                    foreach t [list [dict get $a s] [dict get $a d]] {
                        if {$t in [list [dict get $b s] [dict get $b d]]} { incr sc 10 }
                    }
                    if {abs([dict get $a w] - [dict get $b w]) < 1e-6} { incr sc }
                    if {$sc > $best} { set best $sc; set bi $i; set bj $j }
                }
            }
            # in a large cell, halves that share no net gain nothing from one
            # column: leave them single-sided, free to sit where their row
            # wants them (small cells are searched exactly, paired)
            set a [lindex $ns $bi]; set b [lindex $ps $bj]
            set rails [expr {[dict get $a s] in {VGND VPWR} && [dict get $a d] in {VGND VPWR} && [dict get $b s] in {VGND VPWR} && [dict get $b d] in {VGND VPWR}}]
            if {$best < 10 && !$rails && [llength $devs] > $::glimmet::place::exact_max} break
            lappend cols [dict create gate $g n [lindex $ns $bi] p [lindex $ps $bj]]
            set ns [lreplace $ns $bi $bi]; set ps [lreplace $ps $bj $bj]
        }
        foreach d $ns { lappend cols [dict create gate $g n $d p ""] }
        foreach d $ps { lappend cols [dict create gate $g n "" p $d] }
    }
    return $cols
}

# Terminal nets of a column side for orientation bit o: {left right}.
proc glimmet::place::terms {dev o} {
    if {$dev eq ""} { return {} }
    set a [dict get $dev s]; set b [dict get $dev d]
    return [expr {$o ? [list $b $a] : [list $a $b]}]
}

# Gate position of a column given the state of both diffusion rows.
# state: {lastg run nstate pstate}; side state {pos rightnet} or {}.
proc glimmet::place::step {state col on op} {
    lassign $state lastg run ns ps
    set g [expr {$lastg < 0 ? $::glimmet::tpl::edge_cont_i + 1 : $lastg + 2}]
    set sh 0
    foreach side {n p} o [list $on $op] st [list $ns $ps] {
        set dev [dict get $col $side]
        if {$dev eq "" || $st eq ""} continue
        lassign [terms $dev $o] l r
        lassign $st pos rnet wprev
        # a shared contact between fingers of unequal width needs one more
        # half-site, so that the wider finger keeps poly.7 (0.25 overhang)
        set pitch [expr {abs($wprev - [dict get $dev w]) < 1e-6 ? 2 : 3}]
        if {$rnet eq $l} { set g [expr {max($g, $pos + $pitch)}]; incr sh } else { set g [expr {max($g, $pos + 2 + $::glimmet::tpl::break_halfcols)}] }
    }
    if {$lastg >= 0 && $g == $lastg + 2} {
        if {$run + 1 > $::glimmet::tpl::pad_run_max} { incr g; set run 1 } else { set run [expr {$run + 1}] }
    } else { set run 1 }
    # a split column has no gate contact: the next one starts a new run
    if {[dict exists $col pgate]} { set run 0 }
    set nst $ns; set pst $ps
    if {[dict get $col n] ne ""} { set nst [list $g [lindex [terms [dict get $col n] $on] 1] [dict get $col n w]] }
    if {[dict get $col p] ne ""} { set pst [list $g [lindex [terms [dict get $col p] $op] 1] [dict get $col p w]] }
    return [list [list $g $run $nst $pst] $sh]
}

proc glimmet::place::orients {col} {
    set res {}
    foreach on [expr {[dict get $col n] eq "" ? {0} : {0 1}}] {
        foreach op [expr {[dict get $col p] eq "" ? {0} : {0 1}}] { lappend res [list $on $op] }
    }
    return $res
}

# Column signature: identical columns are interchangeable (prune symmetric orders).
proc glimmet::place::sig {col} {
    set s [dict get $col gate]
    foreach side {n p} {
        set d [dict get $col $side]
        if {$d eq ""} { append s "|-" } else { append s "|[lsort [list [dict get $d s] [dict get $d d]]]:[dict get $d w]" }
    }
    return $s
}

proc glimmet::place::dfs {cols used seq state} {
    variable best; variable bestseq; variable nodes
    if {[incr nodes] > $::glimmet::place::budget} return
    set n [llength $cols]
    set k [llength $seq]
    set lastg [lindex $state 0]
    if {$k == $n} {
        if {$lastg < $best} { set best $lastg; set bestseq $seq }
        return
    }
    if {$lastg + 2 * ($n - $k) >= $best} return
    set tried {}
    set cands {}
    for {set c 0} {$c < $n} {incr c} {
        if {[lindex $used $c]} continue
        set col [lindex $cols $c]
        set s [sig $col]
        if {$s in $tried} continue
        lappend tried $s
        foreach oo [orients $col] {
            lassign [step $state $col {*}$oo] nst sh
            lappend cands [list [lindex $nst 0] [expr {-$sh}] $c $oo $nst]
        }
    }
    foreach cd [lsort -index 0 -integer [lsort -index 1 -integer $cands]] {
        lassign $cd g - c oo nst
        dfs $cols [lreplace $used $c $c 1] [concat $seq [list [list $c {*}$oo]]] $nst
    }
}

# Returns a placement dict: width (half-sites), cols (each with g, gate, n, p,
# on, op; a split column also pgate, an, ap), contacts (side i0 i1 net),
# islands per side. seed: the random seed of a large cell's search (another
# seed, another placement; small cells are searched exactly and do not use it).
proc glimmet::place::run {devs {separate {}} {seed ""}} {
    variable best; variable bestseq; variable nodes
    set ::glimmet::place::separate $separate
    set ::glimmet::place::seed [expr {$seed eq "" ? $::glimmet::place::default_seed : $seed}]
    set cols [columns [fold $devs]]
    set best 1000000; set bestseq {}; set nodes 0
    if {[llength $cols] > $::glimmet::place::exact_max} {
        greedy $cols
        anneal $cols $::glimmet::place::anneal_moves $::glimmet::place::anneal_t0 0
        # split columns only where they make the cell narrower: a placement of
        # the same width but lower cost may route wider
        lassign [list $best $bestseq] w0 seq0
        anneal $cols $::glimmet::place::split_moves $::glimmet::place::split_t0 1
        compact $cols
        if {$best >= $w0} { lassign [list $w0 $seq0] best bestseq }
    } elseif {[llength $cols]} {
        dfs $cols [lrepeat [llength $cols] 0] {} {-1 0 {} {}}
    }
    return [layout $cols $bestseq {}]
}

# One more site of routing space where the router's conflicts (their x, in
# half-sites) crowd most: before the first column right of that spot.
proc glimmet::place::widen {pl hot} {
    set best -1; set x 0
    foreach i [lsort -integer -unique $hot] {
        set n 0
        foreach h $hot { if {abs($h - $i) <= 3} { incr n } }
        if {$n > $best} { set best $n; set x $i }
    }
    set gaps [dict get $pl gaps]
    set cand {}
    set k 0
    foreach c [dict get $pl cols] {
        if {$k ni $gaps} { lappend cand [list [expr {abs([dict get $c g] - 1 - $x)}] $k] }
        incr k
    }
    if {![llength $cand]} { return $pl }
    lappend gaps [lindex [lsort -real -index 0 $cand] 0 1]
    return [layout [dict get $pl colset] [dict get $pl seq] $gaps]
}

# Positions of a column order; gaps: the order's indices before which a site
# of routing space is left (the router asks for them where it is congested).
proc glimmet::place::layout {cols seq gaps} {
    set state {-1 0 {} {}}
    set placed {}
    set k 0
    foreach item $seq {
        lassign $item c on op
        set col [coldict $cols $item]
        if {$k in $gaps} { lset state 0 [expr {[lindex $state 0] + 2}] }
        lassign [step $state $col $on $op] state
        lappend placed [dict merge $col [dict create g [lindex $state 0] on $on op $op]]
        incr k
    }
    # a split column's straps: the gate position of the column that carries
    # the contact of its NMOS gate (an) and of its PMOS gate (ap)
    set n [llength $placed]
    for {set k 0} {$k < $n} {incr k} {
        set col [lindex $placed $k]
        if {![dict exists $col pgate]} continue
        set l [expr {$k > 0 ? [lindex $placed $k-1] : ""}]
        set r [expr {$k < $n - 1 ? [lindex $placed $k+1] : ""}]
        set sides [anchors $col $l $r]
        if {![llength $sides]} { error "split column of [dict get $col gate] and [dict get $col pgate] without neighbours carrying their contacts" {} GLIMMET }
        foreach side {n p} s $sides {
            dict set col a$side [dict get [expr {$s < 0 ? $l : $r}] g]
        }
        lset placed $k $col
    }
    set lastg [expr {[llength $placed] ? [lindex $state 0] : 0}]
    set width [expr {$lastg + 3}]
    if {$width % 2} { incr width }
    return [dict create width $width cols $placed maxcut [maxcut $placed] colset $cols seq $seq gaps $gaps {*}[diffusion $placed]]
}

# The most signal nets that cross one vertical cut of a placement.
proc glimmet::place::maxcut {placed} {
    array set lo {}; array set hi {}
    foreach c $placed {
        set g [dict get $c g]
        set pts [lmap net [gates $c] {list $net $g}]
        foreach side {n p} {
            set d [dict get $c $side]
            if {$d eq ""} continue
            lassign [terms $d [dict get $c o$side]] l r
            lappend pts [list $l [expr {$g - 1}]] [list $r [expr {$g + 1}]]
        }
        foreach pt $pts {
            lassign $pt net x
            if {$net in {VPWR VGND}} continue
            if {![info exists lo($net)] || $x < $lo($net)} { set lo($net) $x }
            if {![info exists hi($net)] || $x > $hi($net)} { set hi($net) $x }
        }
    }
    set ev {}
    foreach net [array names lo] {
        if {$hi($net) > $lo($net)} { lappend ev [list $lo($net) 1] [list $hi($net) -1] }
    }
    set cut 0; set m 0
    foreach e [lsort -integer -index 0 [lsort -integer -index 1 -decreasing $ev]] {
        incr cut [lindex $e 1]
        set m [expr {max($m, $cut)}]
    }
    return $m
}

# Walk each row: islands of shared diffusion and the contacts on them.
proc glimmet::place::diffusion {placed} {
    set contacts {}; set islands {n {} p {}}; set breaks 0; set rows {}
    foreach side {n p} {
        set prev {}
        set isl {}
        foreach col $placed {
            set dev [dict get $col $side]
            if {$dev eq ""} continue
            lassign [terms $dev [dict get $col o$side]] l r
            set g [dict get $col g]
            if {$prev ne "" && [lindex $prev 1] eq $l} {
                # shared: one contact region spanning from the previous gate's
                # right contact to this gate's left contact
                set i0 [expr {[lindex $prev 0] + 1}]; set i1 [expr {$g - 1}]
                if {$i1 - $i0 >= 2} {
                    # continuous diffusion under a column without this side:
                    # one contact is enough
                    lappend contacts [list $side $i0 $i0 $l]
                } else {
                    lappend contacts [list $side $i0 $i1 $l]
                }
                lset isl end 1 [expr {$g + 1}]
            } else {
                if {$prev ne ""} {
                    lappend contacts [list $side [expr {[lindex $prev 0] + 1}] [expr {[lindex $prev 0] + 1}] [lindex $prev 1]]
                }
                lappend contacts [list $side [expr {$g - 1}] [expr {$g - 1}] $l]
                lappend isl [list [expr {$g - 1}] [expr {$g + 1}]]
            }
            set prev [list $g $r]
        }
        if {$prev ne ""} {
            lappend contacts [list $side [expr {[lindex $prev 0] + 1}] [expr {[lindex $prev 0] + 1}] [lindex $prev 1]]
        }
        dict set islands $side $isl
        dict set rows $side [expr {max(0, [llength $isl] - 1)}]
        incr breaks [dict get $rows $side]
    }
    return [list contacts $contacts islands $islands breaks $breaks row_breaks $rows]
}

# Lower bound on diffusion breaks per row ({n N p P}): each connected
# component of a row's diffusion graph needs max(1, odd/2) chains; chains - 1
# breaks.
proc glimmet::place::break_bound {devs} {
    set rows {}
    foreach side {n p} {
        dict set rows $side 0
        set adj {}; set deg {}
        foreach d [fold $devs] {
            if {[dict get $d type] ne $side} continue
            set a [dict get $d s]; set b [dict get $d d]
            dict incr deg $a; dict incr deg $b
            dict lappend adj $a $b; dict lappend adj $b $a
        }
        if {![dict size $deg]} continue
        set seen {}; set chains 0
        foreach v [dict keys $deg] {
            if {[dict exists $seen $v]} continue
            set stack [list $v]; dict set seen $v 1; set odd 0
            while {[llength $stack]} {
                set u [lindex $stack end]; set stack [lrange $stack 0 end-1]
                if {[dict get $deg $u] % 2} { incr odd }
                foreach w [dict get $adj $u] {
                    if {![dict exists $seen $w]} { dict set seen $w 1; lappend stack $w }
                }
            }
            incr chains [expr {max(1, $odd / 2)}]
        }
        dict set rows $side [expr {$chains - 1}]
    }
    return $rows
}
